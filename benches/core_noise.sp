lecbio preamp core input-referred noise

.include spice/lecbio_bias.sp
.include spice/lecbio_prbias.sp

* supply and bench reference current
VDD vdd 0 {vdd}
IREF vdd iref 100n

* high mode, VCTRL at its default of VSS, gain code 01
Vmode mode 0 {vdd}
Vctrl vctrl 0 0
Vgain1 gain1 0 0
Vgain0 gain0 0 {vdd}

* electrodes as 51 kOhm parallel 47 nF each, noiseless
Rep ep inp 51k noisy=0
Cep ep inp 47n
Ren en inn 51k noisy=0
Cen en inn 47n

* signal on the INP electrode alone
Vp ep 0 dc 0 ac 1
Vn en 0 dc 0

* bias and pseudo-resistor gates as transistors
Xbias vdd 0 iref mode vref vcm ipr ib2 mode_buf mode_inv vtail vcasn vcasp lecbio_bias
Xprbias vdd 0 vctrl vref vcm ipr gain1 gain0 vg1 vg2 lecbio_prbias

* stage-2 bias sink, taken by a diode as the second stage's reference would take it
XLib2 ib2 ib2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=2

* preamp core, feedback returned on its own output
Xcore vdd 0 inp inn vpre vpre vref vg1 mode_buf mode_inv vtail vcasn vcasp 0 vdd 0 vdd lecbio_preamp_core

* next stage as load, C_Lx and the 16 pF input of stage 2 to its virtual ground
XCL vpre 0 cap_cmim w=19.8u l=19.8u
XCI1 vpre 0 cap_cmim w=51.6u l=51.6u
XCI2 vpre 0 cap_cmim w=51.6u l=51.6u
XCI3 vpre 0 cap_cmim w=51.6u l=51.6u
XCI4 vpre 0 cap_cmim w=51.6u l=51.6u

.control
set noaskquit
set core = xcore

* high mode, 1 to 150 Hz
* The noise analysis takes its own operating point, and this bench has no schematic device on a
* pseudo-resistor node to read it back from, so a transient fallback there is caught only by the
* sign-off's note and not by benches/rest.ctl.
.include benches/settle.ctl
* The integrated noise is read from the current plot, because its plot name moves
* when an earlier operating point fell back to a transient.
noise v(vpre) vp dec 50 1 150
let noise_uvrms = inoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
