lecbio small-signal response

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

* low mode
alter @vmode[dc] = 0
alias measured_analysis ac dec 20 10u 10k
.include benches/rest.ctl
let gain = db(v(out)/(v(ep)-v(en)))
meas ac gain_low_db max gain
let edge = gain_low_db - 3
set low_edge = "$&edge"
meas ac fhp_hz when gain=$low_edge rise=1
meas ac fh_low_hz when gain=$low_edge fall=last

* high mode
alter @vmode[dc] = $supply
alias measured_analysis ac dec 20 10u 10k
.include benches/rest.ctl
let gain = db(v(out)/(v(ep)-v(en)))
meas ac gain_high_db max gain
set high_gain = "$&gain_high_db"
let edge = gain_high_db - 3
meas ac fhp_high_hz when gain=$&edge rise=1
meas ac fh_high_hz when gain=$&edge fall=last

* supply rejection at 50 Hz
alter @vp[acmag] = 0
alter @vn[acmag] = 0
alter @vdd[acmag] = 1
alias measured_analysis ac lin 1 50 50
.include benches/rest.ctl
let supply_gain = db(v(out)/v(vdd))
let psrr_db = $high_gain - supply_gain
echo "psrr_db = $&psrr_db"

* high-pass corner with gmin lowered a thousandfold
alter @vdd[acmag] = 0
alter @vp[acmag] = 0.5
alter @vn[acmag] = 0.5
alter @vmode[dc] = 0
option gmin = 1e-19
alias measured_analysis ac dec 20 10u 1
.include benches/rest.ctl
let gain = db(v(out)/(v(ep)-v(en)))
meas ac fhp_lowgmin_hz when gain=$low_edge rise=1
.endc
.end
