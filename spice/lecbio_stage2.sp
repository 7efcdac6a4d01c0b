* Second stage, 12 dB
.subckt lecbio_stage2 VDD VSS IN OUT FB VCM VG2 IB

* input capacitor, four 4 pF units
* top plates face the driven input, 51.6 um squares of 4.0 pF
* The kit's series resistor on the top-plate pin must stay off the TOhm node, or the operating point fails.
XCI1 IN INV cap_cmim w=51.6u l=51.6u
XCI2 IN INV cap_cmim w=51.6u l=51.6u
XCI3 IN INV cap_cmim w=51.6u l=51.6u
XCI4 IN INV cap_cmim w=51.6u l=51.6u

* feedback capacitor, one unit
* FB is the feedback return, joined to OUT one level up and opened only by the loop bench
XCF FB INV cap_cmim w=51.6u l=51.6u

* feedback pseudo-resistor
* The output-side device takes its gate and well from OUT through a level shift, so both devices keep the
* same bias across a large swing. With both on VG2 and VCM the pair conducts far more above VCM than below
* and a full-scale sine pulls the output mean down by about 0.3 V.
* Both devices copy the geometry of lecbio_pseudores, so the gate bias made for it fits this pair.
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
* The non-inverting input takes the same gate current through the same device, so the two drops cancel at OUT.
XPRD NINP VCM VG2 VCM lecbio_pseudores
XCD VSS NINP cap_cmim w=51.6u l=51.6u

* amplifier
XOTA VDD VSS NINP INV OUT IB lecbio_ota_miller

* wire loads
XCWI INV VSS cparasitic c=10f
XCWP NINP VSS cparasitic c=10f
XCWO OUT VSS cparasitic c=10f
XCWG GOUT VSS cparasitic c=2f
XCWM MIDF VCM cparasitic c=0.5f
.ends lecbio_stage2
