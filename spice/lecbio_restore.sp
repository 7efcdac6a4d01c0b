* Restore phases

* sink of four reference units in series, 2.5 nA
* Every unit copies the bias block's reference diode unit, two 0.5 um by 10 um devices in
* series with their wells on VSS, so the stack carries a quarter of the unit's 10 nA.
.subckt lecbio_restore_sink4 D G S B
XU1 D G N1 B sg13_hv_nmos w=0.5u l=10u
XU2 N1 G N2 B sg13_hv_nmos w=0.5u l=10u
XU3 N2 G N3 B sg13_hv_nmos w=0.5u l=10u
XU4 N3 G N4 B sg13_hv_nmos w=0.5u l=10u
XU5 N4 G N5 B sg13_hv_nmos w=0.5u l=10u
XU6 N5 G N6 B sg13_hv_nmos w=0.5u l=10u
XU7 N6 G N7 B sg13_hv_nmos w=0.5u l=10u
XU8 N7 G S B sg13_hv_nmos w=0.5u l=10u
.ends lecbio_restore_sink4

.subckt lecbio_restore VDD VSS IREF RESTORE PH1 PH1B PL1 PL1B PH2 PH2B PL2 PL2B

* input buffer
* RN is low while RESTORE is high. The wide PMOS puts the threshold above VDD/2, so the
* phases rise as RESTORE passes VDD/2 and not before. Minimum channels leak least in the
* thin-oxide NMOS.
XPI RN RESTORE VDD VDD sg13_lv_pmos w=0.6u l=0.13u
XNI RN RESTORE VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* ramp current, 0.42 nA a ramp
* One stack of four reference units (2.5 nA) feeds a PMOS diode of six units, and each ramp's
* PMOS unit copies a sixth of it into its own NMOS mirror. A ramp sink of 24 units in series
* left the whole front end's operating point without a solution at tt, 0 C, 1.08 V, and with
* four units it settled. The mirrors keep the ramps' channel charge off IREF, and the sinks sit
* on the ramp nodes with no switch, so that no node floats once a ramp has tripped.
XSR RD IREF VSS VSS lecbio_restore_sink4           $ 2.5 nA
XPR RD RD VDD VDD sg13_hv_pmos w=0.3u l=10u m=6     $ six units, thick oxide for low leakage
XPR1 ND1 RD VDD VDD sg13_hv_pmos w=0.3u l=10u       $ one unit, 0.42 nA
XNR1 ND1 ND1 VSS VSS sg13_hv_nmos w=0.3u l=10u
XPR2 ND2 RD VDD VDD sg13_hv_pmos w=0.3u l=10u
XNR2 ND2 ND2 VSS VSS sg13_hv_nmos w=0.3u l=10u

* preamp delay ramp
* V1 is held at VDD while RESTORE is high and then falls at 0.42 nA. The 1.36 pF unit and
* the detector's trip near 0.48 VDD give about 2 ms. The trip, the supply and the capacitor
* corner move together, so the delay stays near 2 ms at every corner.
* Only thick-oxide devices touch V1: a thin-oxide device would leak 0.3 to 4 nA hot on the
* fast corner against the 0.42 nA ramp.
XC1 V1 VSS cap_cmim w=30u l=30u
XMP1 V1 RN VDD VDD sg13_hv_pmos w=0.6u l=0.4u      $ precharge, wins over XMR1 by about 3 to 1
XS1 V1 ND1 VSS VSS sg13_hv_nmos w=0.3u l=10u       $ a sixth of the 2.5 nA reference copy

* preamp delay detector
* A long thick-oxide inverter trips at 0.46 to 0.48 VDD at every corner and conducts at most
* a few nA (about 30 nA hot on the fast corner) while V1 passes through. A second
* thick-oxide inverter multiplies its gain, so the thin-oxide inverter after it sees an
* edge of 2 us or less. XMR1 then pulls V1 to VSS, so the slow ramp leaves the detector,
* and keeps it there until the next restore.
* The sink's gate is its own mirror's, not IREF, so the fast fall of V1 kicks no shared node.
XMD1P A1 V1 VDD VDD sg13_hv_pmos w=0.9u l=10u
XMD1N A1 V1 VSS VSS sg13_hv_nmos w=0.3u l=10u
XMG1P B1 A1 VDD VDD sg13_hv_pmos w=0.9u l=2u      $ second gain stage, trips near 0.47 VDD
XMG1N B1 A1 VSS VSS sg13_hv_nmos w=0.3u l=2u
XPD1 D1 B1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XND1 D1 B1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR1 V1 D1 VSS VSS sg13_hv_nmos w=0.3u l=4u        $ regeneration, weak against XMP1

* preamp plate delay
* X1 is held at VDD until the preamp delay ends and then falls at 2.5 nA. About 90 fF of
* capacitor, detector gates and wire give some 20 us, inside the 1 to 100 us window.
* The ramp is fast enough to pass the detector in a microsecond or two, so it needs no
* regeneration, and the sink alone holds X1 at VSS afterwards.
XCX1 X1 VSS cap_cmim w=7u l=7u
XMPX1 X1 D1 VDD VDD sg13_hv_pmos w=0.6u l=0.4u     $ precharge, thick oxide as XMP1
XPRX1 NX1 RD VDD VDD sg13_hv_pmos w=0.3u l=10u      $ 0.42 nA from the reference copy
XNRX1 NX1 NX1 VSS VSS sg13_hv_nmos w=0.3u l=10u
XSX1 X1 NX1 VSS VSS sg13_hv_nmos w=0.3u l=10u m=6   $ six times the diode, 2.5 nA
XMDX1P AX1 X1 VDD VDD sg13_hv_pmos w=0.9u l=2u     $ detector, short for a small load on X1
XMDX1N AX1 X1 VSS VSS sg13_hv_nmos w=0.3u l=2u
XPBX1 BX1 AX1 VDD VDD sg13_lv_pmos w=0.15u l=1u       $ off while idle, 1 um for low leakage as below
XNBX1 BX1 AX1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPE1 E1 BX1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNE1 E1 BX1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* stage-2 delay ramp, a copy of the preamp delay started by D1
XC2 V2 VSS cap_cmim w=30u l=30u
XMP2 V2 D1 VDD VDD sg13_hv_pmos w=0.6u l=0.4u
XS2 V2 ND2 VSS VSS sg13_hv_nmos w=0.3u l=10u       $ as XS1

* stage-2 delay detector, as the preamp's
XMD2P A2 V2 VDD VDD sg13_hv_pmos w=0.9u l=10u
XMD2N A2 V2 VSS VSS sg13_hv_nmos w=0.3u l=10u
XMG2P B2 A2 VDD VDD sg13_hv_pmos w=0.9u l=2u
XMG2N B2 A2 VSS VSS sg13_hv_nmos w=0.3u l=2u
XPD2 D2 B2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XND2 D2 B2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XMR2 V2 D2 VSS VSS sg13_hv_nmos w=0.3u l=4u

* stage-2 plate delay, as the preamp's
XCX2 X2 VSS cap_cmim w=7u l=7u
XMPX2 X2 D2 VDD VDD sg13_hv_pmos w=0.6u l=0.4u
XPRX2 NX2 RD VDD VDD sg13_hv_pmos w=0.3u l=10u
XNRX2 NX2 NX2 VSS VSS sg13_hv_nmos w=0.3u l=10u
XSX2 X2 NX2 VSS VSS sg13_hv_nmos w=0.3u l=10u m=6
XMDX2P AX2 X2 VDD VDD sg13_hv_pmos w=0.9u l=2u
XMDX2N AX2 X2 VSS VSS sg13_hv_nmos w=0.3u l=2u
XPBX2 BX2 AX2 VDD VDD sg13_lv_pmos w=0.15u l=1u
XNBX2 BX2 AX2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPE2 E2 BX2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNE2 E2 BX2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* output gates
* Each phase is a NAND of its delay's end and RN, so RESTORE alone sets all four high,
* at power-up too, whatever state the ramps are in. Minimum devices drive 30 fF in ns.
* The PMOS that are off while idle are 1 um long: hot on the fast corner a 0.15 um wide
* device leaks 31 pA at 1 um and 400 pA at 0.13 um. The thin-oxide NMOS leaks least at 0.13 um.
XPO1A PH1 D1 VDD VDD sg13_lv_pmos w=0.15u l=1u
XPO1B PH1 RN VDD VDD sg13_lv_pmos w=0.15u l=1u
XNO1A PH1 D1 NO1 VSS sg13_lv_nmos w=0.15u l=0.13u
XNO1B NO1 RN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPQ1 PH1B PH1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNQ1 PH1B PH1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPO2A PL1 E1 VDD VDD sg13_lv_pmos w=0.15u l=1u
XPO2B PL1 RN VDD VDD sg13_lv_pmos w=0.15u l=1u
XNO2A PL1 E1 NO2 VSS sg13_lv_nmos w=0.15u l=0.13u
XNO2B NO2 RN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPQ2 PL1B PL1 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNQ2 PL1B PL1 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPO3A PH2 D2 VDD VDD sg13_lv_pmos w=0.15u l=1u
XPO3B PH2 RN VDD VDD sg13_lv_pmos w=0.15u l=1u
XNO3A PH2 D2 NO3 VSS sg13_lv_nmos w=0.15u l=0.13u
XNO3B NO3 RN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPQ3 PH2B PH2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNQ3 PH2B PH2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPO4A PL2 E2 VDD VDD sg13_lv_pmos w=0.15u l=1u
XPO4B PL2 RN VDD VDD sg13_lv_pmos w=0.15u l=1u
XNO4A PL2 E2 NO4 VSS sg13_lv_nmos w=0.15u l=0.13u
XNO4B NO4 RN VSS VSS sg13_lv_nmos w=0.15u l=0.13u
XPQ4 PL2B PL2 VDD VDD sg13_lv_pmos w=0.15u l=0.13u
XNQ4 PL2B PL2 VSS VSS sg13_lv_nmos w=0.15u l=0.13u

* wire loads
XCWR RN VSS cparasitic c=5f
XCW1 V1 VSS cparasitic c=10f
XCW2 V2 VSS cparasitic c=10f
XCWX1 X1 VSS cparasitic c=2f
XCWX2 X2 VSS cparasitic c=2f
XCWD1 D1 VSS cparasitic c=3f
XCWD2 D2 VSS cparasitic c=3f
XCWE1 E1 VSS cparasitic c=2f
XCWE2 E2 VSS cparasitic c=2f
* shared diffusion inside the NAND stacks
XCWN1 NO1 VSS cparasitic c=0.5f
XCWN2 NO2 VSS cparasitic c=0.5f
XCWN3 NO3 VSS cparasitic c=0.5f
XCWN4 NO4 VSS cparasitic c=0.5f
.ends lecbio_restore
