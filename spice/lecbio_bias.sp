* Bias
.subckt lecbio_bias VDD VSS IREF MODE VREF VCM IPR IB2 MODE_BUF MODE_INV VTAIL VCASN VCASP

* reference diode
* Ten units of 10 nA. The mirror is thick oxide because its Early voltage is
* near 60 V, where the LV NMOS gives 5 V and every sink would need a cascode.
XN0 IREF IREF VSS VSS sg13_hv_nmos w=0.5u l=20u m=10

* sinks for other blocks
XN1 IPR IREF VSS VSS sg13_hv_nmos w=0.5u l=20u m=1
XN3 IB2 IREF VSS VSS sg13_hv_nmos w=0.5u l=20u m=2

* tail gate
* one tail unit at 20 nA, large area keeps its flicker off the tail
XN5 VTAIL IREF VSS VSS sg13_hv_nmos w=0.5u l=20u m=2
XP5 VTAIL VTAIL VDD VDD sg13_lv_pmos w=8u l=16u

* NMOS cascode gate
* long diode whose overdrive sets the mirror VDS near VDSAT plus 80 mV
XP6 VCASN VTAIL VDD VDD sg13_lv_pmos w=8u l=16u
XN6 VCASN VCASN VSS VSS sg13_lv_nmos w=0.15u l=70u

* PMOS cascode gate
* sized to share the PMOS headroom at fast_hot
XN7 VCASP IREF VSS VSS sg13_hv_nmos w=0.5u l=20u m=2
XP7 VCASP VCASP VDD VDD sg13_lv_pmos w=0.2u l=40u

* VREF replica of the input device
* 60 nA at 46 times the input pair's current density puts VSG 0.15 V above it
XN8 VREF IREF VSS VSS sg13_hv_nmos w=0.5u l=20u m=6
XP8 VREF VREF VDD VDD sg13_hv_pmos w=11u l=1.5u

* VCM divider
* two matched diodes, wells on their sources, a few nA
XP9 VCM VCM VDD VDD sg13_lv_pmos w=0.15u l=100u
XP10 VSS VSS VCM VCM sg13_lv_pmos w=0.15u l=100u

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
