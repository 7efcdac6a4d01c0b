* Two-stage Miller OTA
.subckt lecbio_ota_miller VDD VSS PLUS MINUS OUT IB

* reference diode
* two units take the 20 nA so that one unit copies 10 nA
XMPB1 IB IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMPB2 IB IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1

* NMOS bias leg, 10 nA
XMPN NB IB VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XMNB NB NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1

* tail, two units for 20 nA
XMNT TAIL NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=2

* input pair
* A small gate area keeps the tunnelling current into the high-impedance input under a few fA.
XM1 D1 MINUS TAIL VSS sg13_lv_nmos w=0.5u l=1u ng=1
XM2 X PLUS TAIL VSS sg13_lv_nmos w=0.5u l=1u ng=1

* mirror load
XM3 D1 D1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XM4 X D1 VDD VDD sg13_lv_pmos w=1u l=1u ng=1

* class-A output, about 80 nA
* six units of each kind, because the NMOS copies run about 20 % high at their larger drain voltage
XM6 OUT X VDD VDD sg13_lv_pmos w=1u l=1u ng=1 m=6
XM7 OUT NB VSS VSS sg13_lv_nmos w=1u l=4u ng=1 m=6

* Miller capacitor with nulling resistor
* 650 kOhm, above 1/gm of the output device, puts the zero in the left half-plane
XRZ X Z VSS rhigh w=0.5u l=200u
* 1.5 pF sets about 36 kHz of unity gain, the bottom plate faces the output
XCC Z OUT cap_cmim w=31.6u l=31.6u

* wire loads
XCWX X VSS cparasitic c=5f
XCWO OUT VSS cparasitic c=10f
.ends lecbio_ota_miller
