* ota_pre input-referred noise in high mode

* supplies and reference
vdd vdd 0 {vdd}
vss vss 0 0
iref vdd iref 100n
vmode mode_src 0 {vdd}
rmode mode_src mode 10k

* bias with stand-ins for the IPR and IB2 loads
xbias vdd vss iref mode vref vcm ipr ib2 mode_buf mode_inv vtail vcasn vcasp lecbio_bias
xlpr ipr ipr vdd vdd sg13_lv_pmos w=1u l=10u
xlib2 ib2 ib2 vdd vdd sg13_lv_pmos w=2u l=10u

* OTA with its output held at VREF by a DC servo, 25 pF load
* The inductors and coupling capacitors are noiseless and keep the bias noise off the inputs.
xota vdd vss plus minus out mode_buf mode_inv vtail vcasn vcasp lecbio_ota_pre
lplus vref plus 1e18
cplus plus sig 1
vsig sig 0 dc 0 ac 1
lservo out minus 1e18
cminus minus 0 1
xload out vss cap_cmim w=129u l=129u

.control
op
noise v(out) vsig dec 20 1 150
setplot noise1
let density = inoise_spectrum
* points 0 and 40 of the sweep are 1 Hz and 100 Hz
let density_1hz = density[0]
let density_100hz = density[40]
let density_1hz_nv = density_1hz*1e9
let density_100hz_nv = density_100hz*1e9
echo "density_1hz_nv = $&density_1hz_nv"
echo "density_100hz_nv = $&density_100hz_nv"
setplot noise2
let noise_uvrms = inoise_total*1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
