lecbio response at the gain codes 00, 10 and 11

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

* code 00, 46 dB
set code = "00"
alter @vgain1[dc] = 0
alter @vgain0[dc] = 0
.include benches/gain_code.ctl

* code 10, 58 dB
set code = "10"
alter @vgain1[dc] = $supply
alter @vgain0[dc] = 0
.include benches/gain_code.ctl

* code 11, 64 dB
set code = "11"
alter @vgain1[dc] = $supply
alter @vgain0[dc] = $supply
.include benches/gain_code.ctl
.endc
.end
