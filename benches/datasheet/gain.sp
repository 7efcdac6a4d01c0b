lecbio gain against frequency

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
.include benches/settle.ctl
alias measured_analysis ac dec 50 10m 10k
.include benches/rest.ctl
let gain_db = db(v(out)/(v(ep)-v(en)))
meas ac gain_low_db max gain_db
let edge = gain_low_db - 3
meas ac fhp_low_hz when gain_db=$&edge rise=1
meas ac fh_low_hz when gain_db=$&edge fall=last
wrdata gain_low.txt gain_db

* high mode
alter @vmode[dc] = $supply
.include benches/settle.ctl
alias measured_analysis ac dec 50 10m 10k
.include benches/rest.ctl
let gain_db = db(v(out)/(v(ep)-v(en)))
meas ac gain_high_db max gain_db
let edge = gain_high_db - 3
meas ac fhp_high_hz when gain_db=$&edge rise=1
meas ac fh_high_hz when gain_db=$&edge fall=last
wrdata gain_high.txt gain_db

* high mode at the other gain codes
set code = "00"
alter @vgain0[dc] = 0
.include benches/datasheet/gain_code.ctl
set code = "10"
alter @vgain1[dc] = $supply
.include benches/datasheet/gain_code.ctl
set code = "11"
alter @vgain0[dc] = $supply
.include benches/datasheet/gain_code.ctl
.endc
.end
