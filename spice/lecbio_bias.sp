* Bias

* NMOS cascode gate diode, 0.15 um by 80 um
.subckt lecbio_bias_casn_diode D G S B
XU1 D G N1 B sg13_lv_nmos w=0.15u l=10u
XU2 N1 G N2 B sg13_lv_nmos w=0.15u l=10u
XU3 N2 G N3 B sg13_lv_nmos w=0.15u l=10u
XU4 N3 G N4 B sg13_lv_nmos w=0.15u l=10u
XU5 N4 G N5 B sg13_lv_nmos w=0.15u l=10u
XU6 N5 G N6 B sg13_lv_nmos w=0.15u l=10u
XU7 N6 G N7 B sg13_lv_nmos w=0.15u l=10u
XU8 N7 G S B sg13_lv_nmos w=0.15u l=10u
.ends lecbio_bias_casn_diode

* PMOS cascode gate diode, 0.18 um by 50 um
.subckt lecbio_bias_casp_diode D G S B
XU1 D G N1 B sg13_lv_pmos w=0.18u l=10u
XU2 N1 G N2 B sg13_lv_pmos w=0.18u l=10u
XU3 N2 G N3 B sg13_lv_pmos w=0.18u l=10u
XU4 N3 G N4 B sg13_lv_pmos w=0.18u l=10u
XU5 N4 G S B sg13_lv_pmos w=0.18u l=10u
.ends lecbio_bias_casp_diode

* VCM divider diode, 0.15 um by 100 um
.subckt lecbio_bias_vcm_diode D G S B
XU1 D G N1 B sg13_lv_pmos w=0.15u l=10u
XU2 N1 G N2 B sg13_lv_pmos w=0.15u l=10u
XU3 N2 G N3 B sg13_lv_pmos w=0.15u l=10u
XU4 N3 G N4 B sg13_lv_pmos w=0.15u l=10u
XU5 N4 G N5 B sg13_lv_pmos w=0.15u l=10u
XU6 N5 G N6 B sg13_lv_pmos w=0.15u l=10u
XU7 N6 G N7 B sg13_lv_pmos w=0.15u l=10u
XU8 N7 G N8 B sg13_lv_pmos w=0.15u l=10u
XU9 N8 G N9 B sg13_lv_pmos w=0.15u l=10u
XU10 N9 G S B sg13_lv_pmos w=0.15u l=10u
.ends lecbio_bias_vcm_diode

.subckt lecbio_bias VDD VSS IREF MODE VREF VCM IPR IB2 MODE_BUF MODE_INV VTAIL VCASN VCASP

* reference diode
* Ten units of 10 nA. The mirror is thick oxide because its Early voltage is
* near 60 V, where the LV NMOS gives 5 V and every sink would need a cascode.
* Every unit is 0.5 um by 20 um as two 10 um devices in series.
XN0A IREF IREF N0 VSS sg13_hv_nmos w=0.5u l=10u m=10
XN0B N0 IREF VSS VSS sg13_hv_nmos w=0.5u l=10u m=10

* sinks for other blocks
XN1A IPR IREF N1 VSS sg13_hv_nmos w=0.5u l=10u m=1
XN1B N1 IREF VSS VSS sg13_hv_nmos w=0.5u l=10u m=1
XN3A IB2 IREF N3 VSS sg13_hv_nmos w=0.5u l=10u m=2
XN3B N3 IREF VSS VSS sg13_hv_nmos w=0.5u l=10u m=2

* tail gate
* one tail unit at 20 nA, large area keeps its flicker off the tail
XN5A VTAIL IREF N5 VSS sg13_hv_nmos w=0.5u l=10u m=2
XN5B N5 IREF VSS VSS sg13_hv_nmos w=0.5u l=10u m=2
* stacked as one tail unit of ota_pre
XP5A VTAIL VTAIL P5 VDD sg13_lv_pmos w=8u l=8u
XP5B P5 VTAIL VDD VDD sg13_lv_pmos w=8u l=8u

* NMOS cascode gate
* long diode whose overdrive leaves the output mirrors' top devices 5 mV or more in saturation
* and the cascodes 19 mV or more, the two ends meeting at fast 0 C and slow 70 C
XP6A VCASN VTAIL P6 VDD sg13_lv_pmos w=8u l=8u
XP6B P6 VTAIL VDD VDD sg13_lv_pmos w=8u l=8u
XN6 VCASN VCASN VSS VSS lecbio_bias_casn_diode

* PMOS cascode gate
* sized to share the PMOS headroom at fast_hot: 12 mV or more for the mirror top devices
* and for the cascodes, which meet at fast 0 C and 70 C
XN7A VCASP IREF N7 VSS sg13_hv_nmos w=0.5u l=10u m=2
XN7B N7 IREF VSS VSS sg13_hv_nmos w=0.5u l=10u m=2
XP7 VCASP VCASP VDD VDD lecbio_bias_casp_diode

* VREF replica of the input device
* 60 nA at 46 times the input pair's current density puts VSG 0.15 V above it
XN8A VREF IREF N8 VSS sg13_hv_nmos w=0.5u l=10u m=6
XN8B N8 IREF VSS VSS sg13_hv_nmos w=0.5u l=10u m=6
XP8 VREF VREF VDD VDD sg13_hv_pmos w=11u l=1.5u ng=2

* VCM divider
* two matched diodes, wells on their sources, a few nA
XP9 VCM VCM VDD VDD lecbio_bias_vcm_diode
XP10 VSS VSS VCM VCM lecbio_bias_vcm_diode

* mode buffer
XP11 MODE_INV MODE VDD VDD sg13_lv_pmos w=0.15u l=1u
XN11 MODE_INV MODE VSS VSS sg13_lv_nmos w=0.15u l=1u
XP12 MODE_BUF MODE_INV VDD VDD sg13_lv_pmos w=0.15u l=1u
XN12 MODE_BUF MODE_INV VSS VSS sg13_lv_nmos w=0.15u l=1u

* wire loads
XC1 VREF VSS cparasitic c=20f
XC2 VCM VSS cparasitic c=20f
XC3 VTAIL VSS cparasitic c=20f
XC4 VCASN VSS cparasitic c=20f
XC5 VCASP VSS cparasitic c=20f
.ends lecbio_bias
