* Miller OTA open loop and supply current
.include spice/lecbio_ota_miller.sp

* supplies and bias
VDD vdd 0 {vdd}
IB ib 0 20n
VCM vcm 0 {vdd/2}

* unity feedback closed at DC through a bench inductor
VIN plus vcm dc 0 ac 1
LSRV out minus 1e9
CSRV minus 0 1
XDUT vdd 0 plus minus out ib lecbio_ota_miller
XCL out 0 cap_cmim w=51.6u l=51.6u

.control
* supply current beyond the 20 nA reference
op
let iota = -i(vdd)*1e9 - 20
echo "iota_na = $&iota"
let vx = v(xdut.x)
echo "first_stage_out_v = $&vx"
let vib = v(ib)
echo "ib_level_v = $&vib"

* open-loop gain and phase margin into 4 pF
ac dec 20 0.1 10meg
let g = vdb(out)
let ph = 180/pi*cph(out)
meas ac a0_db find g at=1
meas ac fu_hz when g=0
meas ac phase_at_fu find ph when g=0
let pm = 180 + phase_at_fu
echo "pm_unity_deg = $&pm"
.endc
.end
