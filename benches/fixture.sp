* Front-end test fixture

* blocks above the leaf cells, and the pseudo-resistor that stage 2 takes
.include spice/lecbio_pseudores.sp
.include spice/lecbio_stage2.sp
.include spice/lecbio_frontend.sp

* supply and bench reference current
VDD vdd 0 {vdd}
IREF vdd iref 100n

* pins held by the bench, high mode, VCTRL at its default of VSS and gain code 01
* The gain pins take a waveform too, so that a transient can change the code through 1 kOhm.
Vmode mode 0 {vdd}
Vctrl vctrl 0 0
Vgain1 gain1_drive 0 dc 0 pwl(0 0)
Vgain0 gain0_drive 0 dc {vdd} pwl(0 {vdd})
Rgain1 gain1_drive gain1 1k
Rgain0 gain0_drive gain0 1k

* electrodes as 51 kOhm parallel 47 nF each
* the electrode resistors are noiseless, so the noise figures are the amplifier's own
Rep ep inp 51k noisy=0
Cep ep inp 47n
Ren en inn 51k noisy=0
Cen en inn 47n

* device under test and the ADC sampling load
Xdut vdd 0 inp inn out mode vctrl iref gain1 gain0 lecbio_frontend
XCadc out 0 cap_cmim w=51.6u l=51.6u
