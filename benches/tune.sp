lecbio high-pass tuning range

.include benches/fixture.sp

Vp ep 0 dc 0 ac 0.5
Vn en 0 dc 0 ac 0.5 180

.control
set noaskquit
set core = xdut.xcore
set stage2 = xdut.xstage2
let vsup = @vdd[dc]
set supply = "$&vsup"

* VCTRL at VSS, the default and the low end of its range
* The sweep reaches 1 kHz so that the peak it takes is the passband's even with the corner
* near 3 Hz at the high end of VCTRL.
alter @vctrl[dc] = 0
alias measured_analysis ac dec 20 10u 1k
.include benches/rest.ctl
let gain = db(v(out)/(v(ep)-v(en)))
meas ac gain_a max gain
let edge = gain_a - 3
meas ac fhp_a_hz when gain=$&edge rise=1
set corner_a = "$&fhp_a_hz"

* VCTRL at VDD, the high end
alter @vctrl[dc] = $supply
alias measured_analysis ac dec 20 10u 1k
.include benches/rest.ctl
let gain = db(v(out)/(v(ep)-v(en)))
meas ac gain_b max gain
let edge = gain_b - 3
meas ac fhp_b_hz when gain=$&edge rise=1

let fhp_ratio = $corner_a/fhp_b_hz
if fhp_ratio < 1
  let fhp_ratio = 1/fhp_ratio
end
echo "fhp_ratio = $&fhp_ratio"
.endc
.end
