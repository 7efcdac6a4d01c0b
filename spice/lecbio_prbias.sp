* Pseudo-resistor gate bias

* floor source, 2 um by 80 um
.subckt lecbio_prbias_floor D G S B
XU1 D G N1 B sg13_hv_pmos w=2u l=10u
XU2 N1 G N2 B sg13_hv_pmos w=2u l=10u
XU3 N2 G N3 B sg13_hv_pmos w=2u l=10u
XU4 N3 G N4 B sg13_hv_pmos w=2u l=10u
XU5 N4 G N5 B sg13_hv_pmos w=2u l=10u
XU6 N5 G N6 B sg13_hv_pmos w=2u l=10u
XU7 N6 G N7 B sg13_hv_pmos w=2u l=10u
XU8 N7 G S B sg13_hv_pmos w=2u l=10u
.ends lecbio_prbias_floor

* reference sink, 1 um by 24 um
.subckt lecbio_prbias_sink D G S B
XU1 D G N1 B sg13_hv_nmos w=1u l=8u
XU2 N1 G N2 B sg13_hv_nmos w=1u l=8u
XU3 N2 G S B sg13_hv_nmos w=1u l=8u
.ends lecbio_prbias_sink

* pA mirror device, 0.3 um by 20 um
.subckt lecbio_prbias_mirror D G S B
XU1 D G N1 B sg13_hv_pmos w=0.3u l=10u
XU2 N1 G S B sg13_hv_pmos w=0.3u l=10u
.ends lecbio_prbias_mirror

.subckt lecbio_prbias VDD VSS VCTRL VREF VCM IPR GAIN1 GAIN0 VG1 VG2

* IPR reference diode
XMP0 IPR IPR VDD VDD sg13_hv_pmos w=2u l=4u m=10   $ ten 1 nA units in weak inversion

* tuning tail and floor
XMPT TAIL IPR VDD VDD sg13_hv_pmos w=2u l=4u m=2   $ two units, 2 nA tail
XMPF NT IPR VDD VDD lecbio_prbias_floor            $ twenty unit lengths, 50 pA floor

* tuning pair against VCM
* VCTRL at VSS, the default, sends the whole tail to VSS and leaves the floor alone.
* VCTRL at VDD adds the tail to the floor, 41 times the floor current. Leakage holds the hot
* resistance at the default low, and a 1 nA tail tuned the front end's high-pass only 13 times there.
XMPA VSS VCTRL TAIL TAIL sg13_hv_pmos w=20u l=1u ng=2   $ wide, tail keeps 0.1 V at 1.08 V
XMPB NT VCM TAIL TAIL sg13_hv_pmos w=20u l=1u ng=2      $ matches XMPA

* tuning current diode
XMNT NT NT VSS VSS sg13_hv_nmos w=1u l=4u m=8      $ eight units against the pA sink

* reference paths
XMNS RB NT VSS VSS lecbio_prbias_sink              $ 1/48 of the diode, 1 pA at the default
XMPRD RB RB VDD VDD lecbio_prbias_mirror           $ narrow and long, 0.2 V or more at 1 pA
XMPRM1 SB1 RB VDD VDD lecbio_prbias_mirror         $ matches XMPRD
XMPRM2 SB2 RB VDD VDD lecbio_prbias_mirror         $ matches XMPRD
* These diodes copy the replica sense diodes at the same current.
* Hot on the fast corner a sense diode sits below 3 UT and its mirror gains, and the same gain here cancels it.
XMNRD1 SB1 SB1 VSS VSS sg13_hv_nmos w=4u l=2u      $ matches XMND1
XMNRD2 SB2 SB2 VSS VSS sg13_hv_nmos w=4u l=2u      $ matches XMND2
* Each dummy replica is held off and leaks from its drain junction as its replica does.
* Hot, that leakage is as large as the preamp replica channel current, so the loop subtracts it.
XMDR1 SB1 VDD VREF VREF sg13_hv_pmos w=45.6u l=4u ng=152   $ matches XMR1
XMDR2 SB2 VDD VCM VCM sg13_hv_pmos w=9.6u l=4u ng=32        $ matches XMR2A to XMR2D

* preamp replica loop
XMR1 D1 VG1 VREF VREF sg13_hv_pmos w=45.6u l=4u ng=152   $ 152 fingers of 0.3 um, 16 TOhm a pair
XMND1 D1 D1 VSS VSS sg13_hv_nmos w=4u l=2u         $ wide, D1 stays 0.1 V below VREF at slow_cold
XMNM1 P1 D1 VSS VSS sg13_hv_nmos w=4u l=2u         $ matches XMND1
XMPD1 P1 P1 VDD VDD lecbio_prbias_mirror           $ matches XMPRD
XMPM1 VG1 P1 VDD VDD lecbio_prbias_mirror          $ replica current into VG1
XMNRM1 VG1 SB1 VSS VSS sg13_hv_nmos w=4u l=2u      $ reference current out of VG1
XC1 VREF VG1 cap_cmim w=25.8u l=25.8u              $ 1 pF dominant pole, VG1 follows VREF ripple

* gain decode for the second-stage replica
* Group B is in use at codes 01, 10 and 11, C at 10 and 11, D at 11 alone.
XPO1 NOR2 GAIN1 PO1 VDD sg13_lv_pmos w=0.15u l=1u
XPO2 PO1 GAIN0 VDD VDD sg13_lv_pmos w=0.15u l=1u
XNO1 NOR2 GAIN1 VSS VSS sg13_lv_nmos w=0.15u l=1u
XNO2 NOR2 GAIN0 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPB ENB NOR2 VDD VDD sg13_lv_pmos w=0.15u l=1u
XNB ENB NOR2 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPC1 G1N GAIN1 VDD VDD sg13_lv_pmos w=0.15u l=1u
XNC1 G1N GAIN1 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPC2 ENC G1N VDD VDD sg13_lv_pmos w=0.15u l=1u
XNC2 ENC G1N VSS VSS sg13_lv_nmos w=0.15u l=1u
XPA1 NAND2 GAIN1 VDD VDD sg13_lv_pmos w=0.15u l=1u
XPA2 NAND2 GAIN0 VDD VDD sg13_lv_pmos w=0.15u l=1u
XNA1 NAND2 GAIN1 NA1 VSS sg13_lv_nmos w=0.15u l=1u
XNA2 NA1 GAIN0 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPD END NAND2 VDD VDD sg13_lv_pmos w=0.15u l=1u
XND END NAND2 VSS VSS sg13_lv_nmos w=0.15u l=1u

* second-stage replica loop
* The replica grows with the gain code in groups of 4, 4, 8 and 16 fingers of 0.3 um, 4 at code 00 up
* to 32 at code 11, so a pair runs 0.44, 0.89, 1.8 or 3.6 TOhm and PR2 times the C_f2 in use stays put.
* A group out of use takes its gate from VDD, since at 70 C a group with its gate on VCM leaks more
* than the pA reference. Its drain stays on D2, so the dummy matches the junctions of all 32 fingers
* at every code, and no switch touches the pA node.
XMR2A D2 VG2 VCM VCM sg13_hv_pmos w=1.2u l=4u ng=4
XMR2B D2 GB VCM VCM sg13_hv_pmos w=1.2u l=4u ng=4
XMR2C D2 GC VCM VCM sg13_hv_pmos w=2.4u l=4u ng=8
XMR2D D2 GD VCM VCM sg13_hv_pmos w=4.8u l=4u ng=16

* group gate switches, thick oxide so that VG2 takes no tunnelling current
* The pull-up is 10 um long, so that the current it passes with the switch while an enable line
* crosses mid-rail stays near 10 nA for the few ns of the crossing and barely moves VG2.
XMSB GB ENB VG2 VSS sg13_hv_nmos w=0.3u l=0.45u
XMOB GB ENB VDD VDD sg13_hv_pmos w=0.3u l=10u
XMSC GC ENC VG2 VSS sg13_hv_nmos w=0.3u l=0.45u
XMOC GC ENC VDD VDD sg13_hv_pmos w=0.3u l=10u
XMSD GD END VG2 VSS sg13_hv_nmos w=0.3u l=0.45u
XMOD GD END VDD VDD sg13_hv_pmos w=0.3u l=10u

* second-stage sense and mirror
XMND2 D2 D2 VSS VSS sg13_hv_nmos w=4u l=2u         $ as XMND1
XMNM2 P2 D2 VSS VSS sg13_hv_nmos w=4u l=2u         $ matches XMND2
XMPD2 P2 P2 VDD VDD lecbio_prbias_mirror           $ matches XMPRD
XMPM2 VG2 P2 VDD VDD lecbio_prbias_mirror          $ replica current into VG2
XMNRM2 VG2 SB2 VSS VSS sg13_hv_nmos w=4u l=2u      $ reference current out of VG2
XC2 VCM VG2 cap_cmim w=25.8u l=25.8u               $ 1 pF dominant pole, VG2 follows VCM

* wire loads
XCP1 VG1 VSS cparasitic c=10f
XCP2 VG2 VSS cparasitic c=10f
XCP3 D1 VSS cparasitic c=2f
XCP4 D2 VSS cparasitic c=2f
XCP5 P1 VSS cparasitic c=2f
XCP6 P2 VSS cparasitic c=2f
XCP7 NT VSS cparasitic c=2f
XCP8 TAIL VSS cparasitic c=2f
XCP9 RB VSS cparasitic c=2f
XCP10 SB1 VSS cparasitic c=2f
XCP11 SB2 VSS cparasitic c=2f
XCP12 GB VSS cparasitic c=2f
XCP13 GC VSS cparasitic c=2f
XCP14 GD VSS cparasitic c=2f
.ends lecbio_prbias
