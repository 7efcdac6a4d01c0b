* Front-end test fixture

* blocks above the leaf cells, and the pseudo-resistor that stage 2 takes
.include spice/lecbio_pseudores.sp
.include spice/lecbio_stage2.sp
.include spice/lecbio_frontend.sp

* supply and bench reference current
VDD vdd 0 {vdd}
IREF vdd iref 100n

* pins held by the bench, high mode and VCTRL at its default of VSS
Vmode mode 0 {vdd}
Vctrl vctrl 0 0

* electrodes as 51 kOhm parallel 47 nF each
* the electrode resistors are noiseless, so the noise figures are the amplifier's own
Rep ep inp 51k noisy=0
Cep ep inp 47n
Ren en inn 51k noisy=0
Cen en inn 47n

* device under test and the ADC sampling load
Xdut vdd 0 inp inn out mode vctrl iref lecbio_frontend
XCadc out 0 cap_cmim w=51.6u l=51.6u
