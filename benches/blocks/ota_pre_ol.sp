* ota_pre open-loop gain, transconductance and input capacitance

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

* gain copy, output held at VREF by a DC servo and loaded with 25 pF
xga vdd vss gplus gminus gout mode_buf mode_inv vtail vcasn vcasp lecbio_ota_pre
lgplus vref gplus 1e18
cgplus gplus gsig 1
vgsig gsig 0 dc 0 ac 1
lgservo gout gminus 1e18
cgminus gminus 0 1
xgload gout vss cap_cmim w=129u l=129u

* transconductance copy, output shorted to AC ground through a probe
xgm vdd vss mplus mminus mout mode_buf mode_inv vtail vcasn vcasp lecbio_ota_pre
lmplus vref mplus 1e18
cmplus mplus msigp 1
vmsigp msigp 0 dc 0 ac 1
lmservo mout mminus 1e18
cmminus mminus msigm 1
vmsigm msigm 0 dc 0 ac 0
vmprobe mout mshort 0
cmshort mshort 0 1

* test currents into the mirror nodes of the transconductance copy
ipoledp 0 xgm.dp dc 0 ac 0
ipoledm 0 xgm.dm dc 0 ac 0
ipolepd 0 xgm.pd dc 0 ac 0

.control
set wr_singlescale
save v(gout) v(vref) i(vmprobe) i(vmsigp) i(vmsigm) v(xgm.dp) v(xgm.dm) v(xgm.pd)

* high mode
op
echo "vout_high = $&v(gout)"
echo "vref_high = $&v(vref)"
ac dec 10 1e-4 1e6
let gain = db(v(gout))
meas ac gain_ol_high_db find gain at=1e-4
let gm = mag(i(vmprobe))
meas ac gm_high find gm at=10
let gm_high_us = gm_high*1e6
let phase = 180/pi*cph(i(vmprobe))
meas ac gm_phase_high_deg find phase at=2e4
let cin = imag(i(vmsigp))/(2*pi*real(frequency))
meas ac cin_plus find cin at=100
let cin_plus_pf = -cin_plus*1e12
echo "gain_ol_high_db = $&gain_ol_high_db"
echo "gm_high_us = $&gm_high_us"
echo "gm_phase_high_deg = $&gm_phase_high_deg"
echo "cin_plus_pf = $&cin_plus_pf"
set gmh = $&gm_high
alter @vmsigp[acmag] = 0
alter @vmsigm[acmag] = 1
ac lin 1 100 100
let cin_minus_pf = -imag(i(vmsigm))/(2*pi*100)*1e12
echo "cin_minus_pf = $&cin_minus_pf"
alter @vmsigm[acmag] = 0

* mirror node poles, where the node impedance falls by 3 dB
alter @vmsigp[acmag] = 0
alter @ipoledp[acmag] = 1
ac dec 20 100 1e7
let z = db(v(xgm.dp))
meas ac pole_dp_hz when z=z[0]-3
echo "pole_dp_hz = $&pole_dp_hz"
alter @ipoledp[acmag] = 0
alter @ipoledm[acmag] = 1
ac dec 20 100 1e7
let z = db(v(xgm.dm))
meas ac pole_dm_hz when z=z[0]-3
echo "pole_dm_hz = $&pole_dm_hz"
alter @ipoledm[acmag] = 0
alter @ipolepd[acmag] = 1
ac dec 20 100 1e7
let z = db(v(xgm.pd))
meas ac pole_pd_hz when z=z[0]-3
echo "pole_pd_hz = $&pole_pd_hz"
alter @ipolepd[acmag] = 0
alter @vmsigp[acmag] = 1

* low mode
alter vmode dc=0
op
echo "vout_low = $&v(gout)"
ac dec 10 1e-4 1e6
let gain = db(v(gout))
meas ac gain_ol_low_db find gain at=1e-4
let gm = mag(i(vmprobe))
meas ac gm_low find gm at=10
let gm_low_us = gm_low*1e6
let gm_ratio = $gmh/gm_low
let phase = 180/pi*cph(i(vmprobe))
meas ac gm_phase_low_deg find phase at=2e4
echo "gain_ol_low_db = $&gain_ol_low_db"
echo "gm_low_us = $&gm_low_us"
echo "gm_ratio = $&gm_ratio"
echo "gm_phase_low_deg = $&gm_phase_low_deg"
.endc
.end
