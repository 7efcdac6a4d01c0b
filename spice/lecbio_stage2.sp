* Second stage, 6 to 24 dB
.subckt lecbio_stage2 VDD VSS IN OUT FB VCM VG2 IB GAIN1 GAIN0 RS RSB RP RPB

* input capacitor, four 4 pF units
* top plates face the driven input, 51.6 um squares of 4.0 pF
* The kit's series resistor on the top-plate pin must stay off the TOhm node, or the operating point fails.
XCI1 IN INV cap_cmim w=51.6u l=51.6u
XCI2 IN INV cap_cmim w=51.6u l=51.6u
XCI3 IN INV cap_cmim w=51.6u l=51.6u
XCI4 IN INV cap_cmim w=51.6u l=51.6u

* gain decode
* U1 is in use at every code, U2 except at 11, U3 at 00 and 01, U4 at 00 alone (USE high).
XPD2A USE2 GAIN1 VDD VDD sg13_lv_pmos w=0.15u l=1u
XPD2B USE2 GAIN0 VDD VDD sg13_lv_pmos w=0.15u l=1u
XND2A USE2 GAIN1 ND2 VSS sg13_lv_nmos w=0.15u l=1u
XND2B ND2 GAIN0 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPD3 USE3 GAIN1 VDD VDD sg13_lv_pmos w=0.15u l=1u
XND3 USE3 GAIN1 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPD4A PD4 GAIN1 VDD VDD sg13_lv_pmos w=0.15u l=1u
XPD4B USE4 GAIN0 PD4 VDD sg13_lv_pmos w=0.15u l=1u
XND4A USE4 GAIN1 VSS VSS sg13_lv_nmos w=0.15u l=1u
XND4B USE4 GAIN0 VSS VSS sg13_lv_nmos w=0.15u l=1u

* restore gating of the plates
* A unit goes to FB (EN high) when the code uses it and RP is low, and to VCM (DIS high) otherwise.
* U1 takes RPB and RP directly. The gates are the decode's size: the plates move once a restore.
XPR2A DIS2 USE2 VDD VDD sg13_lv_pmos w=0.15u l=1u
XPR2B DIS2 RPB VDD VDD sg13_lv_pmos w=0.15u l=1u
XNR2A DIS2 USE2 NR2 VSS sg13_lv_nmos w=0.15u l=1u
XNR2B NR2 RPB VSS VSS sg13_lv_nmos w=0.15u l=1u
XPI2 EN2 DIS2 VDD VDD sg13_lv_pmos w=0.15u l=1u
XNI2 EN2 DIS2 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPR3A DIS3 USE3 VDD VDD sg13_lv_pmos w=0.15u l=1u
XPR3B DIS3 RPB VDD VDD sg13_lv_pmos w=0.15u l=1u
XNR3A DIS3 USE3 NR3 VSS sg13_lv_nmos w=0.15u l=1u
XNR3B NR3 RPB VSS VSS sg13_lv_nmos w=0.15u l=1u
XPI3 EN3 DIS3 VDD VDD sg13_lv_pmos w=0.15u l=1u
XNI3 EN3 DIS3 VSS VSS sg13_lv_nmos w=0.15u l=1u
XPR4A DIS4 USE4 VDD VDD sg13_lv_pmos w=0.15u l=1u
XPR4B DIS4 RPB VDD VDD sg13_lv_pmos w=0.15u l=1u
XNR4A DIS4 USE4 NR4 VSS sg13_lv_nmos w=0.15u l=1u
XNR4B NR4 RPB VSS VSS sg13_lv_nmos w=0.15u l=1u
XPI4 EN4 DIS4 VDD VDD sg13_lv_pmos w=0.15u l=1u
XNI4 EN4 DIS4 VSS VSS sg13_lv_nmos w=0.15u l=1u

* feedback capacitor units of 1, 1, 2 and 4 pF, 25.8 um squares of 1 pF
* Each unit keeps its bottom plate on INV, and only its top plate moves, to FB in use and
* to VCM out of use or in a restore, so no switch touches the TOhm node and a unit out of use holds no signal.
XCF1 P1 INV cap_cmim w=25.8u l=25.8u
XCF2 P2 INV cap_cmim w=25.8u l=25.8u
XCF3A P3 INV cap_cmim w=25.8u l=25.8u
XCF3B P3 INV cap_cmim w=25.8u l=25.8u
XCF4A P4 INV cap_cmim w=25.8u l=25.8u
XCF4B P4 INV cap_cmim w=25.8u l=25.8u
XCF4C P4 INV cap_cmim w=25.8u l=25.8u
XCF4D P4 INV cap_cmim w=25.8u l=25.8u

* plate switches, LV transmission gates
* A switch in use sits in series with its unit inside the loop. Width grows with the unit so
* that the switch stays under a tenth of the unit's impedance at the 37 kHz loop crossover of
* code 00 (430, 215 and 107 kOhm) at ss, 0 C and 1.08 V, where 1 um gives about 76 kOhm.
* U1 leaves FB only in a restore, and its switch keeps the same series device in the loop as every unit.
* The switches to VCM are minimum size, because a unit out of use only holds its level there,
* and a restore only discharges it there.
XN1 P1 RPB FB VSS sg13_lv_nmos w=0.5u l=0.13u
XP1 P1 RP FB VDD sg13_lv_pmos w=0.5u l=0.13u
XN1R P1 RP VCM VSS sg13_lv_nmos w=0.15u l=0.13u
XP1R P1 RPB VCM VDD sg13_lv_pmos w=0.15u l=0.13u
XN2 P2 EN2 FB VSS sg13_lv_nmos w=0.5u l=0.13u
XP2 P2 DIS2 FB VDD sg13_lv_pmos w=0.5u l=0.13u
XN2R P2 DIS2 VCM VSS sg13_lv_nmos w=0.15u l=0.13u
XP2R P2 EN2 VCM VDD sg13_lv_pmos w=0.15u l=0.13u
XN3 P3 EN3 FB VSS sg13_lv_nmos w=1u l=0.13u
XP3 P3 DIS3 FB VDD sg13_lv_pmos w=1u l=0.13u
XN3R P3 DIS3 VCM VSS sg13_lv_nmos w=0.15u l=0.13u
XP3R P3 EN3 VCM VDD sg13_lv_pmos w=0.15u l=0.13u
XN4 P4 EN4 FB VSS sg13_lv_nmos w=2u l=0.13u
XP4 P4 DIS4 FB VDD sg13_lv_pmos w=2u l=0.13u
XN4R P4 DIS4 VCM VSS sg13_lv_nmos w=0.15u l=0.13u
XP4R P4 EN4 VCM VDD sg13_lv_pmos w=0.15u l=0.13u

* feedback pseudo-resistor
* The output-side device takes its gate and well from OUT through a level shift, so both devices keep the
* same bias across a large swing. With both on VG2 and VCM the pair conducts far more above VCM than below
* and a full-scale sine pulls the output mean down by about 0.3 V.
* Both devices copy the geometry of lecbio_pseudores, so the gate bias made for it fits this pair.
* lecbio_prbias scales the pair with the C_f2 in use, so the stage-2 high-pass stays put at every code.
XMFA INV VG2 MIDF VCM sg13_hv_pmos w=0.3u l=10u ng=1
XMFB FB GOUT MIDF FB sg13_hv_pmos w=0.3u l=10u ng=1

* level shift, VCM - VG2 copied below OUT
* a hundred units of the pair device run a few pA, far above the junction leakage
XMRA SHIFT VG2 VCM VCM sg13_hv_pmos w=0.3u l=10u ng=1 m=100
* wide mirror keeps SHIFT low, so XMRA stays saturated at slow_cold
XMNA SHIFT SHIFT VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMNB GOUT SHIFT VSS VSS sg13_hv_nmos w=2u l=2u ng=1
XMRB GOUT GOUT FB FB sg13_hv_pmos w=0.3u l=10u ng=1 m=100

* balancing pseudo-resistor and capacitor
* The non-inverting input takes the same gate current through the same device, so the two drops cancel at
* OUT. The pair shares VG2 and follows the code with the feedback pair, and the capacitor stays 4 pF.
XPRD NINP VCM VG2 VCM lecbio_pseudores
XCD VSS NINP cap_cmim w=51.6u l=51.6u

* supply ripple balance
* VCM carries half the supply ripple, and the 4 pF out of use at code 01 couple it onto INV.
* NINP takes the same share of its own capacitance from VCM (0.78 of 4.78 pF against 4 of some
* 24.6 pF), so the ripple cancels at OUT at code 01 and leaves 58 dB of supply rejection or more
* at the other codes.
XCX VCM NINP cap_cmim w=22.8u l=22.8u

* restore switches
* S3 ties INV and S4 ties NINP to VCM while RS is high. Both nodes are TOhm, so each is a minimum HV
* transmission gate: it leaks 0.6 fA out of the node at fast_hot, under the 1 fA budget,
* and the gate stays at 28 MOhm or less at 1.08 V, under the 58 MOhm budget (benches/blocks/switches.toml).
* The well sits on VCM, the rest level, so the PMOS junctions see no bias at rest.
* S3 and S4 are the same devices, drain on the TOhm node, so that their leakage cancels at OUT.
XS3N INV RS VCM VSS sg13_hv_nmos w=0.3u l=0.45u
XS3P INV RSB VCM VCM sg13_hv_pmos w=0.3u l=0.4u
XS4N NINP RS VCM VSS sg13_hv_nmos w=0.3u l=0.45u
XS4P NINP RSB VCM VCM sg13_hv_pmos w=0.3u l=0.4u

* amplifier
XOTA VDD VSS NINP INV OUT IB lecbio_ota_miller

* wire loads
XCWI INV VSS cparasitic c=10f
XCWP NINP VSS cparasitic c=10f
XCWO OUT VSS cparasitic c=10f
XCWG GOUT VSS cparasitic c=2f
XCWM MIDF VCM cparasitic c=0.5f
XCWF FB VSS cparasitic c=10f
XCW1 P1 VSS cparasitic c=2f
XCW2 P2 VSS cparasitic c=2f
XCW3 P3 VSS cparasitic c=3f
XCW4 P4 VSS cparasitic c=5f
XCWRS RS VSS cparasitic c=3f
XCWRSB RSB VSS cparasitic c=3f
XCWRP RP VSS cparasitic c=5f
XCWRPB RPB VSS cparasitic c=5f
.ends lecbio_stage2
