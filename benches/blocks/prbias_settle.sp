* Gate bias settling after power-up and a VCTRL step

* supplies and bias stand-ins, ramped up in 1 ms
VDD VDD 0 pwl 0 0 1m {vdd}
* VREF stand-in, VDD less 0.15 V less the VSG of the preamp input device
VX VX 0 pwl 0 0 1m {vdd-0.15}
XMREF VR0 VR0 VX VX sg13_hv_pmos w=1000u l=1.5u ng=100
IREF0 VR0 0 dc 120n
EREF VR1 0 VR0 0 1
RREF VR1 VREF 100k
ECM VC1 0 VDD 0 0.5
RCM VC1 VCM 100k
* the bias block sinks 10 nA at IPR
IPR IPR 0 pwl 0 0 1m 10n
* VCTRL from VSS to VDD at 3 s and back at 6 s
VCTL VC0 0 pwl 0 0 3 0 3.001 {vdd} 6 {vdd} 6.001 0
RCTL VC0 VCTRL 10k

* block under test
XB VDD 0 VCTRL VREF VCM IPR 0 VDD VG1 VG2 lecbio_prbias

* gate loads of two preamp pairs and two second-stage pairs
X1 VREF VREF VG1 VREF lecbio_pseudores
X2 VREF VREF VG1 VREF lecbio_pseudores
X3 VCM VCM VG2 VCM lecbio_pseudores
X4 VCM VCM VG2 VCM lecbio_pseudores

.option method=gear reltol=1e-4
.control
save v(vg1) v(vg2) v(vref) v(vcm)
tran 1m 9 0 2m

* final values before each step
meas tran vg1_end1 find v(vg1) at=2.99
meas tran vg2_end1 find v(vg2) at=2.99
meas tran vg1_end2 find v(vg1) at=5.99
meas tran vg2_end2 find v(vg2) at=5.99
meas tran vg1_end3 find v(vg1) at=8.99
meas tran vg2_end3 find v(vg2) at=8.99

* distance from the final value after power-up, in mV
let e1 = 1000*abs(v(vg1) - vg1_end1)
let e2 = 1000*abs(v(vg2) - vg2_end1)
meas tran vg1_err_0p5s_mv find e1 at=0.5
meas tran vg1_err_1s_mv find e1 at=1
meas tran vg2_err_0p5s_mv find e2 at=0.5
meas tran vg2_err_1s_mv find e2 at=1

* step to VDD and back, error 1 s after each
let e3 = 1000*abs(v(vg1) - vg1_end2)
let e4 = 1000*abs(v(vg2) - vg2_end2)
let e5 = 1000*abs(v(vg1) - vg1_end3)
let e6 = 1000*abs(v(vg2) - vg2_end3)
meas tran vg1_err_up_1s_mv find e3 at=4
meas tran vg2_err_up_1s_mv find e4 at=4
meas tran vg1_err_down_1s_mv find e5 at=7
meas tran vg2_err_down_1s_mv find e6 at=7
meas tran vg1_min_up min v(vg1) from=3 to=6
meas tran vg2_min_up min v(vg2) from=3 to=6
meas tran vg1_max_down max v(vg1) from=6 to=9
meas tran vg2_max_down max v(vg2) from=6 to=9

* overshoot beyond the final value, in mV
let os1 = 1000*(vg1_end2 - vg1_min_up)
let os2 = 1000*(vg2_end2 - vg2_min_up)
let os3 = 1000*(vg1_max_down - vg1_end3)
let os4 = 1000*(vg2_max_down - vg2_end3)
echo "vg1_overshoot_up_mv = $&os1"
echo "vg2_overshoot_up_mv = $&os2"
echo "vg1_overshoot_down_mv = $&os3"
echo "vg2_overshoot_down_mv = $&os4"
.endc
.end
