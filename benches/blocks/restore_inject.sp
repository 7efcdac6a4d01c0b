* Restore switches S1 and S2, charge injection at opening

* supplies
* VSS moves to minus VREF after the operating point, so that the held nodes sit near 0 V, where
* the solver resolves nanovolts; the devices see the same voltages.
VSS vss 0 dc 0
VDD vdd vss {vdd}

* VREF from a copy of the bias replica
* 100 nA into a ten-unit diode as XN0A and XN0B of lecbio_bias, then XN8A, XN8B and XP8 as there
IREF vdd iref dc 100n
XN0A iref iref n0 vss sg13_hv_nmos w=0.5u l=10u m=10
XN0B n0 iref vss vss sg13_hv_nmos w=0.5u l=10u m=10
XN8A vref iref n8 vss sg13_hv_nmos w=0.5u l=10u m=6
XN8B n8 iref vss vss sg13_hv_nmos w=0.5u l=10u m=6
XP8 vref vref vdd vdd sg13_hv_pmos w=11u l=1.5u ng=2
XC1 vref vss cparasitic c=20f

* phase complement, rising in 1 us at 20 us
VRS rsn vss dc 0 pwl(0 0 20u 0 21u {vdd})

* gate drivers, a pair of minimum LV inverters
* RS comes first and RSB from it, as the phase outputs of lecbio_restore.
XPA rs rsn vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XNA rs rsn vss vss sg13_lv_nmos w=0.15u l=0.13u
XPB rsb rs vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XNB rsb rs vss vss sg13_lv_nmos w=0.15u l=0.13u

* S1 and S2 of the preamp, on nodes of 21.8 pF
XS1N n1 rs vref vss sg13_hv_nmos w=0.3u l=0.45u
XS1P n1 rsb vref vref sg13_hv_pmos w=1u l=0.4u
XS2N n2 rs vref vss sg13_hv_nmos w=0.3u l=0.45u
XS2P n2 rsb vref vref sg13_hv_pmos w=1u l=0.4u
XC2 n1 0 cparasitic c=21.8p
XC3 n2 0 cparasitic c=21.8p

.control
* operating point, then ground moved to VREF
op
let vref0 = v(vref)
let vss0 = -vref0
let vh = 0.9*v(vdd)
let vl = 0.1*v(vdd)
set vh = "$&vh"
set vl = "$&vl"
echo "vref_v = $&vref0"
alter vss dc = $&vss0

* opening
* The nodes' change from 1 us before the edge to 20 us after it gives the charge. The tolerances
* resolve nanovolts: ten times tighter or looser moved inj_diff_fc by under 0.1 % at tt.
option reltol=1e-6 vntol=1e-12 abstol=1e-15 chgtol=1e-21
tran 10n 41u 0 20n
meas tran n1_before_v find v(n1) at=19u
meas tran n1_after_v find v(n1) at=41u
meas tran n2_before_v find v(n2) at=19u
meas tran n2_after_v find v(n2) at=41u

* gate edges, 10 to 90 %
let grs = v(rs) - v(vss)
let grsb = v(rsb) - v(vss)
meas tran rs_fall_s trig grs val=$vh fall=1 targ grs val=$vl fall=1
meas tran rsb_rise_s trig grsb val=$vl rise=1 targ grsb val=$vh rise=1
let tf = rs_fall_s*1e9
let tr = rsb_rise_s*1e9
echo "rs_fall_ns = $&tf"
echo "rsb_rise_ns = $&tr"

* injected charge in fC
let q1 = (n1_after_v - n1_before_v)*21.8e-12*1e15
let q2 = (n2_after_v - n2_before_v)*21.8e-12*1e15
let qd = q1 - q2
echo "inj_s1_fc = $&q1"
echo "inj_s2_fc = $&q2"
echo "inj_diff_fc = $&qd"
.endc
.end
