lecbio loop gains

* the blocks are wired as in lecbio_frontend, with a probe at each feedback return
.include spice/lecbio_pseudores.sp
.include spice/lecbio_stage2.sp

* supply, reference and pins
VDD vdd 0 {vdd}
IREF vdd iref 100n
Vmode mode 0 0
Vctrl vctrl 0 0
Vgain1 gain1 0 0
Vgain0 gain0 0 {vdd}

* electrodes at rest
Rep 0 inp 51k
Cep 0 inp 47n
Ren 0 inn 51k
Cen 0 inn 47n

* front end with its two feedback returns opened by probes
Xbias vdd 0 iref mode vref vcm ipr ib2 mode_buf mode_inv vtail vcasn vcasp lecbio_bias
Xprbias vdd 0 vctrl vref vcm ipr gain1 gain0 vg1 vg2 lecbio_prbias
Xcore vdd 0 inp inn vpre pre_fb vref vg1 mode_buf mode_inv vtail vcasn vcasp 0 vdd 0 vdd lecbio_preamp_core
XCL vpre 0 cap_cmim w=19.8u l=19.8u
Xstage2 vdd 0 vpre out out_fb vcm vg2 ib2 gain1 gain0 0 vdd 0 vdd lecbio_stage2
XWpre vpre 0 cparasitic c=50f
XWout out 0 cparasitic c=50f
XCadc out 0 cap_cmim w=51.6u l=51.6u

* probes for Tian's method, a voltage and a current injection at each return
Vpre pre_fb vpre dc 0 ac 0
Ipre 0 pre_fb dc 0 ac 0
Vout out_fb out dc 0 ac 0
Iout 0 out_fb dc 0 ac 0

.control
set noaskquit
set core = xcore
set stage2 = xstage2
let vsup = @vdd[dc]

* preamp loop, low mode
alter @vpre[acmag] = 1
alias measured_analysis ac dec 20 1 1meg
.include benches/rest.ctl
let tv = -v(vpre)/v(pre_fb)
set voltage_run = $curplot
alter @vpre[acmag] = 0
alter @ipre[acmag] = 1
alias measured_analysis ac dec 20 1 1meg
.include benches/rest.ctl
let ti = i(vpre)/(1 - i(vpre))
let tv = {$voltage_run}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac fc_pre_low_hz when loop_mag=1 fall=last
meas ac phase_pre_low find loop_phase at=$&fc_pre_low_hz
let pm_pre_low_deg = 180 + phase_pre_low
echo "pm_pre_low_deg = $&pm_pre_low_deg"
alter @ipre[acmag] = 0

* preamp loop, high mode
alter @vmode[dc] = $&vsup
alter @vpre[acmag] = 1
alias measured_analysis ac dec 20 1 1meg
.include benches/rest.ctl
let tv = -v(vpre)/v(pre_fb)
set voltage_run = $curplot
alter @vpre[acmag] = 0
alter @ipre[acmag] = 1
alias measured_analysis ac dec 20 1 1meg
.include benches/rest.ctl
let ti = i(vpre)/(1 - i(vpre))
let tv = {$voltage_run}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac fc_pre_high_hz when loop_mag=1 fall=last
meas ac phase_pre_high find loop_phase at=$&fc_pre_high_hz
let pm_pre_high_deg = 180 + phase_pre_high
echo "pm_pre_high_deg = $&pm_pre_high_deg"
alter @ipre[acmag] = 0

* second-stage loop with the ADC load at every gain code, high mode
* The feedback factor is largest at code 00, so the worst margin is printed as pm_stage2_deg.
* Each analysis at rest retakes its own operating point, so a code needs no settle step of its own.
set code = "01"
.include benches/stage2_margin.ctl
set worst_margin = "$&margin"

set code = "00"
alter @vgain0[dc] = 0
.include benches/stage2_margin.ctl
if margin < $worst_margin
  set worst_margin = "$&margin"
end

set code = "10"
alter @vgain1[dc] = $&vsup
.include benches/stage2_margin.ctl
if margin < $worst_margin
  set worst_margin = "$&margin"
end

set code = "11"
alter @vgain0[dc] = $&vsup
.include benches/stage2_margin.ctl
if margin < $worst_margin
  set worst_margin = "$&margin"
end
echo "pm_stage2_deg = $worst_margin"
.endc
.end
