* Saturation detector

* quarter reference sink, 2.5 nA
* four reference units in series, so the stack copies a quarter of the unit's 10 nA
.subckt lecbio_satdet_qsink D G S B
XU1 D G N1 B sg13_hv_nmos w=0.5u l=10u
XU2 N1 G N2 B sg13_hv_nmos w=0.5u l=10u
XU3 N2 G N3 B sg13_hv_nmos w=0.5u l=10u
XU4 N3 G N4 B sg13_hv_nmos w=0.5u l=10u
XU5 N4 G N5 B sg13_hv_nmos w=0.5u l=10u
XU6 N5 G N6 B sg13_hv_nmos w=0.5u l=10u
XU7 N6 G N7 B sg13_hv_nmos w=0.5u l=10u
XU8 N7 G S B sg13_hv_nmos w=0.5u l=10u
.ends lecbio_satdet_qsink

.subckt lecbio_satdet VDD VSS IREF VPRE VREF OUT SAT

* reference copy and PMOS bias
* one unit of the bias block's diode sinks 10 nA; the PMOS diode is four units of 2.5 nA
XNA PB IREF NB VSS sg13_hv_nmos w=0.5u l=10u
XNB NB IREF VSS VSS sg13_hv_nmos w=0.5u l=10u
XPB PB PB VDD VDD sg13_lv_pmos w=1u l=10u m=4

* VPRE high comparator, trips at VREF + 0.3 V
* Only thick-oxide gates touch VPRE: the preamp output is high impedance, and a thin-oxide
* gate's tunnelling current would load it. The trip point is built as a level Y1 on a driven node.
* own bias: a quarter sink into one PMOS unit, closer to 2.5 nA than PB from a single unit
XN1P PB1 IREF VSS VSS lecbio_satdet_qsink
XP1P PB1 PB1 VDD VDD sg13_lv_pmos w=1u l=10u

* level Y1 = VREF + VSG(thick) - VSG(thin)
* 5 nA into X1: 2.5 nA in the thick-oxide follower of VREF, 2.5 nA down the thin-oxide diode.
* Wells on X1 keep both free of body effect. Two units each keep X1 83 mV or more below VDD;
* the diode's length sets the level near 0.31 V over corners, falling with temperature.
XP1T X1 PB1 VDD VDD sg13_lv_pmos w=1u l=10u m=2
XP1F VSS VREF X1 X1 sg13_hv_pmos w=8u l=4u m=2
XP1Y Y1 Y1 X1 X1 sg13_lv_pmos w=10u l=1.7u m=2
XN1Y Y1 IREF VSS VSS lecbio_satdet_qsink

* matched pair, VPRE against Y1
* Thick-oxide NMOS: a PMOS pair's common source would need to sit above VDD at slow_cold.
* Long devices for matching. The mirror diode sits on the Y1 side, so a low VPRE only lifts O1.
XN1A G1 Y1 S1 VSS sg13_hv_nmos w=8u l=8u
XN1B O1 VPRE S1 VSS sg13_hv_nmos w=8u l=8u
XN1T S1 IREF VSS VSS lecbio_satdet_qsink
* small mirror and gain stage gates keep the delay and the release under 10 us
XP1A G1 G1 VDD VDD sg13_lv_pmos w=2u l=4u
XP1B O1 G1 VDD VDD sg13_lv_pmos w=2u l=4u
* gain stage, off at rest
XP1C F1 O1 VDD VDD sg13_lv_pmos w=1u l=2u
XN1C F1 IREF VSS VSS lecbio_satdet_qsink

* VPRE low comparator, trips at VREF - 0.3 V
* A thin-oxide device on VREF and a thick-oxide one on VPRE: the trip point sits the difference
* of their VSG below VREF at equal currents. Wells on the common source avoid body effect.
* The mirror diode sits on the VREF side, so a high VPRE only pulls O2 down and never trips this side.
* Thick-oxide mirror: a thin-oxide NMOS leaks some nA at fast_hot.
XP2T S2 PB VDD VDD sg13_lv_pmos w=1u l=10u
XP2A G2 VREF S2 S2 sg13_lv_pmos w=10u l=2u
XP2B O2 VPRE S2 S2 sg13_hv_pmos w=8u l=4u
XN2A G2 G2 VSS VSS sg13_hv_nmos w=4u l=4u
XN2B O2 G2 VSS VSS sg13_hv_nmos w=4u l=4u
* gain stage, off at rest
XN2C F2 O2 VSS VSS sg13_hv_nmos w=1u l=2u
XP2C F2 PB VDD VDD sg13_lv_pmos w=1u l=10u

* OUT low comparator, trips near VSS + 70 mV
* weak-inversion pair at five times the density on the VSS side
* long devices raise S3 so that the mirror below keeps the pair saturated
XP3T S3 PB VDD VDD sg13_lv_pmos w=1u l=10u
XP3A G3 VSS S3 S3 sg13_hv_pmos w=1u l=8u
XP3B O3 OUT S3 S3 sg13_hv_pmos w=1u l=8u m=5
XN3A G3 G3 VSS VSS sg13_hv_nmos w=4u l=4u
XN3B O3 G3 VSS VSS sg13_hv_nmos w=4u l=4u
XN3C F3 O3 VSS VSS sg13_hv_nmos w=1u l=2u
XP3C F3 PB VDD VDD sg13_lv_pmos w=1u l=10u

* OUT high comparator, trips near VDD - 70 mV
* the mirror image: thick-oxide NMOS pair, eight times the density on the VDD side,
* where body effect makes the same ratio give less
XN4T S4 IREF VSS VSS lecbio_satdet_qsink
XN4A D4A VDD S4 VSS sg13_hv_nmos w=2u l=4u
XN4B D4B OUT S4 VSS sg13_hv_nmos w=2u l=4u m=8
XP4A D4A D4A VDD VDD sg13_lv_pmos w=2u l=10u
XP4B D4B D4A VDD VDD sg13_lv_pmos w=2u l=10u
* two load units against the 2.5 nA sink
XP4C F4 D4B VDD VDD sg13_lv_pmos w=2u l=10u m=2
XN4C F4 IREF VSS VSS lecbio_satdet_qsink

* output logic
* F1 and F4 rise, F2 and F3 fall when their window trips; all thick oxide for pA leakage
XP4D F4B F4 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XN4D F4B F4 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XP1D F1B F1 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XN1D F1B F1 VSS VSS sg13_hv_nmos w=0.3u l=0.45u
XP6A SATX F1B VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XP6B SATX F2 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XP6C SATX F3 VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XP6D SATX F4B VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XN6A SATX F1B N6A VSS sg13_hv_nmos w=0.6u l=0.45u
XN6B N6A F2 N6B VSS sg13_hv_nmos w=0.6u l=0.45u
XN6C N6B F3 N6C VSS sg13_hv_nmos w=0.6u l=0.45u
XN6D N6C F4B VSS VSS sg13_hv_nmos w=0.6u l=0.45u
XP7 SATB SATX VDD VDD sg13_hv_pmos w=0.3u l=0.4u
XN7 SATB SATX VSS VSS sg13_hv_nmos w=0.3u l=0.45u
* output driver for 100 fF
XP8 SAT SATB VDD VDD sg13_hv_pmos w=2u l=0.4u
XN8 SAT SATB VSS VSS sg13_hv_nmos w=1u l=0.45u

* wire loads
XC1 S1 VSS cparasitic c=2f
XC2 S2 VSS cparasitic c=2f
XC3 S3 VSS cparasitic c=2f
XC4 S4 VSS cparasitic c=2f
XC5 F1 VSS cparasitic c=2f
XC6 F2 VSS cparasitic c=2f
XC7 F3 VSS cparasitic c=2f
XC8 F4 VSS cparasitic c=2f
XC9 PB VSS cparasitic c=5f
XC10 SAT VSS cparasitic c=5f
XC11 X1 VSS cparasitic c=2f
XC12 Y1 VSS cparasitic c=2f
XC13 PB1 VSS cparasitic c=5f
XC14 IREF VSS cparasitic c=5f
.ends lecbio_satdet
