* Preamp OTA
.subckt lecbio_ota_pre VDD VSS PLUS MINUS OUT MODE_BUF MODE_INV VTAIL VCASN VCASP

* tail
* twelve copies of the 20 nA bias diode, weak inversion saturates near 0.1 V
XMT TAIL VTAIL VDD VDD sg13_lv_pmos w=8u l=16u m=12

* input pair
* 1500 um2 each for flicker, 120 nA puts it in deep weak inversion
* Four fingers only, because the model's gate resistance sits beside the TOhm input nodes, and with
* 40 fingers its conductance cancels in double precision and the operating point often fails.
XM1 DP PLUS TAIL TAIL sg13_hv_pmos w=1000u l=1.5u ng=4
XM2 DM MINUS TAIL TAIL sg13_hv_pmos w=1000u l=1.5u ng=4

* input side diodes
* Units of 24 nA at L = 150 um. Mirror flicker falls as 1/L^2, and this
* length keeps the diode node poles near 25 kHz.
XM3 DP DP VSS VSS sg13_lv_nmos w=0.9u l=150u m=5
XM4 DM DM VSS VSS sg13_lv_nmos w=0.9u l=150u m=5

* NMOS output leg
* one fixed unit and four enabled by MODE
XM5 NX DP VSS VSS sg13_lv_nmos w=0.9u l=150u m=1
XM6 NX NSW VSS VSS sg13_lv_nmos w=0.9u l=150u m=4
* weak inversion, saturated at about 0.1 V
XM7 OUT VCASN NX VSS sg13_lv_nmos w=10u l=2u

* NMOS gate line switch
* The idle pull-down is thick oxide. A thin-oxide device here leaked enough at
* fast_hot for its shot noise to exceed the input pair's.
XS1 NSW MODE_BUF DP VSS sg13_lv_nmos w=0.15u l=1u
XS2 NSW MODE_INV VSS VSS sg13_hv_nmos w=0.3u l=1u

* crossing leg
* cascoded like the output leg so both copies see the same VDS
XM8 NY DM VSS VSS sg13_lv_nmos w=0.9u l=150u m=5
XM9 PD VCASN NY VSS sg13_lv_nmos w=10u l=2u

* PMOS mirror
* units of 24 nA, length set by flicker against the PD node pole
XM10 PD PD VDD VDD sg13_lv_pmos w=1u l=90u m=5
XM11 PX PD VDD VDD sg13_lv_pmos w=1u l=90u m=1
XM12 PX PSW VDD VDD sg13_lv_pmos w=1u l=90u m=4
* weak inversion, saturated at about 0.12 V
XM13 OUT VCASP PX VDD sg13_lv_pmos w=10u l=2u

* PMOS gate line switch
XS3 PSW MODE_INV PD VDD sg13_lv_pmos w=0.15u l=1u
XS4 PSW MODE_BUF PD VSS sg13_lv_nmos w=0.15u l=1u
XS5 PSW MODE_BUF VDD VDD sg13_hv_pmos w=0.3u l=1u

* wire loads
XC1 OUT VSS cparasitic c=50f
XC2 PLUS VSS cparasitic c=20f
XC3 MINUS VSS cparasitic c=20f
XC4 TAIL VSS cparasitic c=20f
XC5 DP VSS cparasitic c=10f
XC6 DM VSS cparasitic c=10f
XC7 PD VSS cparasitic c=10f
.ends lecbio_ota_pre
