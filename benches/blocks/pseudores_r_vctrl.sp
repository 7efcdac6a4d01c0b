* Pseudo-resistance against VCTRL

* supplies and bias stand-ins
VDD VDD 0 dc {vdd}
* VREF stand-in, VDD less 0.15 V less the VSG of the preamp input device
VX VX 0 dc {vdd-0.15}
XMREF VR0 VR0 VX VX sg13_hv_pmos w=1000u l=1.5u ng=100
IREF0 VR0 0 dc 120n
EREF VR1 0 VR0 0 1
RREF VR1 VREF 100k
ECM VC1 0 VDD 0 0.5
RCM VC1 VCM 100k
* the bias block sinks 10 nA at IPR
IPR IPR 0 dc 10n
VCTL VC0 0 dc 0
RCTL VC0 VCTRL 10k

* block under test
XB VDD 0 VCTRL VREF VCM IPR 0 VDD VG1 VG2 lecbio_prbias

* preamp pairs, one measured and one at rest
VA1 A1 VREF dc 0 ac 1
X1 A1 VREF VG1 VREF lecbio_pseudores
X2 VREF VREF VG1 VREF lecbio_pseudores
* second-stage pairs, one measured and one at rest
VA2 A2 VCM dc 0 ac 1
X3 A2 VCM VG2 VCM lecbio_pseudores
X4 VCM VCM VG2 VCM lecbio_pseudores

.control
save v(vdd) v(ipr) v(vr1) v(vc1) v(vref) v(vcm) v(vg1) v(vg2) v(xb.d1) v(xb.d2) v(xb.tail) v(xb.p1) i(vdd) i(va1) i(va2)

* operating point at the default
op
echo "vref_v = $&v(vref)"
echo "vg1_v = $&v(vg1)"
echo "vg2_v = $&v(vg2)"
echo "vd1_v = $&v(xb.d1)"
echo "vd2_v = $&v(xb.d2)"
echo "vtail_v = $&v(xb.tail)"
echo "vipr_v = $&v(ipr)"
echo "vp1_v = $&v(xb.p1)"
let idd = -i(vdd)*1e9
echo "idd_na = $&idd"
let iref = 1e12*(v(vr1) - v(vref))/100e3
let icm = 1e12*(v(vc1) - v(vcm))/100e3
echo "ivref_pa = $&iref"
echo "ivcm_pa = $&icm"
set vcmv = "$&v(vcm)"
set vddv = "$&v(vdd)"

* resistance at 1 uHz
ac lin 1 1e-6 1e-6
let r1 = 1e-12/real(-i(va1))
let r2 = 1e-12/real(-i(va2))
let f1 = 1/(2*pi*r1*1e12*200e-15)
let f2 = 1/(2*pi*r2*1e12*4e-12)
echo "r_pre_tohm = $&r1"
echo "r_stage2_tohm = $&r2"
echo "fhp_pre_hz = $&f1"
echo "fhp_stage2_hz = $&f2"
set rpre0 = "$&r1"
set rs20 = "$&r2"

* sweep of VCTRL from VSS to VDD
foreach vc 0 0.3 0.4 0.45 0.5 0.55 0.6 0.65 0.7 0.8 $vddv
  alter vctl dc = $vc
  op
  let irt = 1e12*(v(vr1) - v(vref))/100e3
  set ivreftop = "$&irt"
  ac lin 1 1e-6 1e-6
  let rr1 = 1e-12/real(-i(va1))
  let rr2 = 1e-12/real(-i(va2))
  let mvc = 1000*$vc
  set tag = "$&mvc"
  echo "r_pre_tohm_vctrl_mv_$tag = $&rr1"
  echo "r_stage2_tohm_vctrl_mv_$tag = $&rr2"
  set rtop1 = "$&rr1"
  set rtop2 = "$&rr2"
  destroy all
end

* tuning at the ends of the range
let ratio = $rpre0/$rtop1
let ratio2 = $rs20/$rtop2
echo "ivref_vdd_pa = $ivreftop"
echo "r_pre_vdd_tohm = $rtop1"
echo "r_stage2_vdd_tohm = $rtop2"
echo "tune_ratio_pre = $&ratio"
echo "tune_ratio_stage2 = $&ratio2"
.endc
.end
