lecbio model check, high-pass corner of the whole front end at VCTRL = VDD

.include benches/fixture.sp

* differential drive of 1 V across the electrodes
Vp ep 0 dc 0 ac 0.5
Vn en 0 dc 0 ac 0.5 180

.control
set noaskquit
set core = xdut.xcore
set stage2 = xdut.xstage2
let vsup = @vdd[dc]
set supply = "$&vsup"

* VCTRL at VDD in high mode, which the fixture ties, as the tune bench takes it
* The sweep reaches 1 kHz so that the peak it takes is the passband's.
alter @vctrl[dc] = $supply
.include benches/settle.ctl
alias measured_analysis ac dec 20 10u 1k
.include benches/rest.ctl
let gain = db(v(out)/(v(ep)-v(en)))
meas ac gain_tuned_db max gain
let edge = gain_tuned_db - 3
meas ac fhp_tuned_hz when gain=$&edge rise=1
.endc
.end
