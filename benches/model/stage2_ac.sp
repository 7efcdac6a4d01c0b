lecbio model fit, second stage with the loads of lecbio_frontend

* bias blocks as in lecbio_frontend
VDD vdd 0 {vdd}
IREF vdd iref 100n
Vmode mode 0 {vdd}
Vctrl vctrl 0 0
Vgain1 gain1 0 0
Vgain0 gain0 0 {vdd}
Xbias vdd 0 iref mode vref vcm ipr ib2 mode_buf mode_inv vtail vcasn vcasp lecbio_bias
Xprbias vdd 0 vctrl vref vcm ipr gain1 gain0 vg1 vg2 lecbio_prbias

* preamp output as a source at the preamp's rest level, near VREF
Vpre vpre vref dc 0 ac 0

* second stage, its loop closed at ac by a follower that can be turned off
* Vfbd drives FB on its own once the follower is off.
Xs2 vdd 0 vpre out fb vcm vg2 ib2 gain1 gain0 0 vdd 0 vdd lecbio_stage2
Lbreak out fb 1e12
Cfb fb fb_drive 1
Efb fb_drive fb_source out 0 1
Vfbd fb_source 0 dc 0 ac 0

* current injection into the summing node
Iinject 0 xs2.inv dc 0 ac 0

* ADC sampling load
XCadc out 0 cap_cmim w=51.6u l=51.6u

* capacitors of lecbio_frontend on the preamp output and OUT
LOADS

.control
set noaskquit
set stage2 = xs2
let vsup = @vdd[dc]
set supply = "$&vsup"

* each gain code at the default VCTRL, GAIN1 the first digit
set setting = default
set code = "00"
alter @vgain1[dc] = 0
alter @vgain0[dc] = 0
.include benches/model/stage2_code.ctl
set code = "01"
alter @vgain0[dc] = $supply
.include benches/model/stage2_code.ctl
set code = "10"
alter @vgain1[dc] = $supply
alter @vgain0[dc] = 0
.include benches/model/stage2_code.ctl
set code = "11"
alter @vgain0[dc] = $supply
.include benches/model/stage2_code.ctl

* each gain code with VCTRL at VDD, the feedback pair's conductance alone
* Each analysis checks that it took its own operating point at rest, so these take none before.
set setting = tuned
alter @vctrl[dc] = $supply
set code = "00"
alter @vgain1[dc] = 0
alter @vgain0[dc] = 0
.include benches/model/stage2_admittance.ctl
set code = "01"
alter @vgain0[dc] = $supply
.include benches/model/stage2_admittance.ctl
set code = "10"
alter @vgain1[dc] = $supply
alter @vgain0[dc] = 0
.include benches/model/stage2_admittance.ctl
set code = "11"
alter @vgain0[dc] = $supply
.include benches/model/stage2_admittance.ctl
.endc
.end
