lecbio common-mode rejection at 50 Hz

.include benches/fixture.sp

* differential drive first
Vp ep 0 dc 0 ac 0.5
Vn en 0 dc 0 ac 0.5 180

.control
set noaskquit

* operating point at rest
set core = xdut.xcore
set stage2 = xdut.xstage2

* differential gain
alias measured_analysis ac lin 1 50 50
.include benches/rest.ctl
let diff_gain = mag(v(out)/(v(ep)-v(en)))
set differential = "$&diff_gain"

* common-mode gain
alter @vn[acphase] = 0
alias measured_analysis ac lin 1 50 50
.include benches/rest.ctl
let cm_gain = mag(v(out)/v(ep))
let cmrr_db = db($differential/cm_gain)
echo "cmrr_db = $&cmrr_db"
.endc
.end
