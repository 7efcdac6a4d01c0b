* Restore switches, on-resistance and off leakage

* supplies
VDD vdd 0 {vdd}
VCM vcm 0 {vdd/2}

* VREF from a copy of the bias replica
* 100 nA into a ten-unit diode as XN0A and XN0B of lecbio_bias, then XN8A, XN8B and XP8 as there
IREF vdd iref dc 100n
XN0A iref iref n0 0 sg13_hv_nmos w=0.5u l=10u m=10
XN0B n0 iref 0 0 sg13_hv_nmos w=0.5u l=10u m=10
XN8A vref iref n8 0 sg13_hv_nmos w=0.5u l=10u m=6
XN8B n8 iref 0 0 sg13_hv_nmos w=0.5u l=10u m=6
XP8 vref vref vdd vdd sg13_hv_pmos w=11u l=1.5u ng=2
XC1 vref 0 cparasitic c=20f

* gates, switches on
VG g 0 {vdd}
VGB gb 0 0

* S1 of the preamp, node to VREF
* The node is held at VREF plus VD1 by a follower, and VD1 reads the current into the node.
XS1N n1 g vref 0 sg13_hv_nmos w=0.3u l=0.45u
XS1P n1 gb vref vref sg13_hv_pmos w=1u l=0.4u
EF1 f1 0 vref 0 1
VD1 n1 f1 dc 0

* S3 of stage 2, node to VCM
XS3N n3 g vcm 0 sg13_hv_nmos w=0.3u l=0.45u
XS3P n3 gb vcm vcm sg13_hv_pmos w=0.3u l=0.4u
VD3 n3 vcm dc 0

.control
* on-resistance, node within 10 mV of its rest level
* largest ratio of offset to current over six offsets
op
let vref0 = v(vref)
let vdd0 = v(vdd)
set vddv = "$&vdd0"
echo "vref_v = $&vref0"
dc vd1 -10m 10m 4m
let r1 = -(v(n1) - v(f1))/i(vd1)/1e6
let r1max = vecmax(r1)
echo "ron_s1_mohm = $&r1max"
dc vd3 -10m 10m 4m
let r3 = -(v(n3) - v(vcm))/i(vd3)/1e6
let r3max = vecmax(r3)
echo "ron_s3_mohm = $&r3max"

* off leakage into the node, node at its rest level
* gates at the rails, NMOS on VSS and PMOS on VDD; positive flows into the node
alter vg dc = 0
alter vgb dc = $vddv
op
let l1 = 1e15*i(vd1)
let l3 = 1e15*i(vd3)
echo "leak_s1_fa = $&l1"
echo "leak_s3_fa = $&l3"

* the same with gmin lowered a hundredfold
option gmin=1e-18
op
let l1 = 1e15*i(vd1)
let l3 = 1e15*i(vd3)
echo "leak_s1_low_gmin_fa = $&l1"
echo "leak_s3_low_gmin_fa = $&l3"
.endc
.end
