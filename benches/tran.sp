lecbio electrode transient

.include benches/fixture.sp

* electrode signals
* 1 mVpp at 10 Hz across the electrodes, 300 mV of electrode offset on INN,
* 20 mVpp of 50 Hz mains common to both
Vmains cm 0 dc 0 sin(0 10m 50)
Vp ep cm dc 0 sin(0 0.25m 10)
Vn en cm dc 0.3 sin(0.3 0.25m 10 0 0 180)

.control
set noaskquit
set core = xdut.xcore
set stage2 = xdut.xstage2
option method=gear reltol=1e-4

.include benches/settle.ctl

* high mode, three periods of the 10 Hz signal
alias measured_analysis tran 20u 0.3 0 50u
.include benches/rest.ctl

* 10 Hz components over the last period
linearize v(out) v(ep) v(en) v(xdut.vcm)
let window = time ge 0.2
let span = mean(window)
let w10 = 2*pi*10
let out_sin = 2*mean(v(out)*sin(w10*time)*window)/span
let out_cos = 2*mean(v(out)*cos(w10*time)*window)/span
let in_sin = 2*mean((v(ep)-v(en))*sin(w10*time)*window)/span
let in_cos = 2*mean((v(ep)-v(en))*cos(w10*time)*window)/span
let gain_db = db(sqrt(out_sin^2 + out_cos^2)/sqrt(in_sin^2 + in_cos^2))
echo "gain_db = $&gain_db"

* output level against the common-mode reference
let out_mean = mean(v(out)*window)/span
let vcm_mean = mean(v(xdut.vcm)*window)/span
let out_vcm_mv = (out_mean - vcm_mean)*1e3
echo "out_vcm_mv = $&out_vcm_mv"
.endc
.end
