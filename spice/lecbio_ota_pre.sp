* Preamp OTA

* NMOS mirror unit
* 0.9 um by 150 um as fifteen 10 um devices in series
.subckt lecbio_ota_pre_nunit D G S B
XU1 D G N1 B sg13_lv_nmos w=0.9u l=10u
XU2 N1 G N2 B sg13_lv_nmos w=0.9u l=10u
XU3 N2 G N3 B sg13_lv_nmos w=0.9u l=10u
XU4 N3 G N4 B sg13_lv_nmos w=0.9u l=10u
XU5 N4 G N5 B sg13_lv_nmos w=0.9u l=10u
XU6 N5 G N6 B sg13_lv_nmos w=0.9u l=10u
XU7 N6 G N7 B sg13_lv_nmos w=0.9u l=10u
XU8 N7 G N8 B sg13_lv_nmos w=0.9u l=10u
XU9 N8 G N9 B sg13_lv_nmos w=0.9u l=10u
XU10 N9 G N10 B sg13_lv_nmos w=0.9u l=10u
XU11 N10 G N11 B sg13_lv_nmos w=0.9u l=10u
XU12 N11 G N12 B sg13_lv_nmos w=0.9u l=10u
XU13 N12 G N13 B sg13_lv_nmos w=0.9u l=10u
XU14 N13 G N14 B sg13_lv_nmos w=0.9u l=10u
XU15 N14 G S B sg13_lv_nmos w=0.9u l=10u
.ends lecbio_ota_pre_nunit

* PMOS mirror unit
* 1 um by 90 um as nine 10 um devices in series
.subckt lecbio_ota_pre_punit D G S B
XU1 D G N1 B sg13_lv_pmos w=1u l=10u
XU2 N1 G N2 B sg13_lv_pmos w=1u l=10u
XU3 N2 G N3 B sg13_lv_pmos w=1u l=10u
XU4 N3 G N4 B sg13_lv_pmos w=1u l=10u
XU5 N4 G N5 B sg13_lv_pmos w=1u l=10u
XU6 N5 G N6 B sg13_lv_pmos w=1u l=10u
XU7 N6 G N7 B sg13_lv_pmos w=1u l=10u
XU8 N7 G N8 B sg13_lv_pmos w=1u l=10u
XU9 N8 G S B sg13_lv_pmos w=1u l=10u
.ends lecbio_ota_pre_punit

.subckt lecbio_ota_pre VDD VSS PLUS MINUS OUT MODE_BUF MODE_INV VTAIL VCASN VCASP

* tail
* twelve copies of the 20 nA bias diode, weak inversion saturates near 0.1 V
* two 8 um devices in series, as the bias replica is stacked
XMTA TAIL VTAIL TMID VDD sg13_lv_pmos w=8u l=8u m=12
XMTB TMID VTAIL VDD VDD sg13_lv_pmos w=8u l=8u m=12

* input pair
* 1500 um2 each for flicker, 120 nA puts it in deep weak inversion
* One instance of 100 fingers each. Written as one instance per finger, as Magic extracts it, the
* gate resistances beside the TOhm input nodes leave no operating point, so the extracted core is
* simulated with each half's fingers merged back into one instance.
XM1 DP PLUS TAIL TAIL sg13_hv_pmos w=1000u l=1.5u ng=100
XM2 DM MINUS TAIL TAIL sg13_hv_pmos w=1000u l=1.5u ng=100

* input side diodes
* Units of 24 nA at L = 150 um. Mirror flicker falls as 1/L^2, and this
* length keeps the diode node poles near 25 kHz.
XM3A DP DP VSS VSS lecbio_ota_pre_nunit
XM3B DP DP VSS VSS lecbio_ota_pre_nunit
XM3C DP DP VSS VSS lecbio_ota_pre_nunit
XM3D DP DP VSS VSS lecbio_ota_pre_nunit
XM3E DP DP VSS VSS lecbio_ota_pre_nunit
XM4A DM DM VSS VSS lecbio_ota_pre_nunit
XM4B DM DM VSS VSS lecbio_ota_pre_nunit
XM4C DM DM VSS VSS lecbio_ota_pre_nunit
XM4D DM DM VSS VSS lecbio_ota_pre_nunit
XM4E DM DM VSS VSS lecbio_ota_pre_nunit

* NMOS output leg
* one fixed unit and four enabled by MODE
XM5 NX DP VSS VSS lecbio_ota_pre_nunit
XM6A NX NSW VSS VSS lecbio_ota_pre_nunit
XM6B NX NSW VSS VSS lecbio_ota_pre_nunit
XM6C NX NSW VSS VSS lecbio_ota_pre_nunit
XM6D NX NSW VSS VSS lecbio_ota_pre_nunit
* weak inversion, saturated at about 0.1 V
XM7 OUT VCASN NX VSS sg13_lv_nmos w=10u l=2u

* NMOS gate line switch
* The idle pull-down is thick oxide. A thin-oxide device here leaked enough at
* fast_hot for its shot noise to exceed the input pair's.
XS1 NSW MODE_BUF DP VSS sg13_lv_nmos w=0.15u l=1u
XS2 NSW MODE_INV VSS VSS sg13_hv_nmos w=0.3u l=1u

* crossing leg
* cascoded like the output leg so both copies see the same VDS
XM8A NY DM VSS VSS lecbio_ota_pre_nunit
XM8B NY DM VSS VSS lecbio_ota_pre_nunit
XM8C NY DM VSS VSS lecbio_ota_pre_nunit
XM8D NY DM VSS VSS lecbio_ota_pre_nunit
XM8E NY DM VSS VSS lecbio_ota_pre_nunit
XM9 PD VCASN NY VSS sg13_lv_nmos w=10u l=2u

* PMOS mirror
* units of 24 nA, length set by flicker against the PD node pole
XM10A PD PD VDD VDD lecbio_ota_pre_punit
XM10B PD PD VDD VDD lecbio_ota_pre_punit
XM10C PD PD VDD VDD lecbio_ota_pre_punit
XM10D PD PD VDD VDD lecbio_ota_pre_punit
XM10E PD PD VDD VDD lecbio_ota_pre_punit
XM11 PX PD VDD VDD lecbio_ota_pre_punit
XM12A PX PSW VDD VDD lecbio_ota_pre_punit
XM12B PX PSW VDD VDD lecbio_ota_pre_punit
XM12C PX PSW VDD VDD lecbio_ota_pre_punit
XM12D PX PSW VDD VDD lecbio_ota_pre_punit
* weak inversion, saturated at about 0.12 V
XM13 OUT VCASP PX VDD sg13_lv_pmos w=10u l=2u

* PMOS gate line switch
XS3 PSW MODE_INV PD VDD sg13_lv_pmos w=0.15u l=1u
XS4 PSW MODE_BUF PD VSS sg13_lv_nmos w=0.15u l=1u
XS5 PSW MODE_BUF VDD VDD sg13_hv_pmos w=0.3u l=1u

.ends lecbio_ota_pre
