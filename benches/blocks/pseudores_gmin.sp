* Pseudo-resistance against ngspice gmin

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

* block under test at the default VCTRL
XB VDD 0 VCTRL VREF VCM IPR 0 VDD VG1 VG2 lecbio_prbias

* preamp pairs, one measured and one at rest
VA1 A1 VREF dc 0 ac 1
X1 A1 VREF VG1 VREF lecbio_pseudores
X2 VREF VREF VG1 VREF lecbio_pseudores
* second-stage pairs, one measured and one at rest
VA2 A2 VCM dc 0 ac 1
X3 A2 VCM VG2 VCM lecbio_pseudores
X4 VCM VCM VG2 VCM lecbio_pseudores
* pair with its gate at VDD, the floor of the model
VA3 A3 VREF dc 0 ac 1
X5 A3 VREF VDD VREF lecbio_pseudores

.control
save i(va1) i(va2) i(va3)

* default gmin and two lower ones
foreach g 1e-12 1e-15 1e-18
  option gmin=$g
  op
  ac lin 1 1e-6 1e-6
  let r1 = 1e-12/real(-i(va1))
  let r2 = 1e-12/real(-i(va2))
  let r3 = 1e-12/real(-i(va3))
  echo "gmin $g r_pre_tohm $&r1 r_stage2_tohm $&r2 r_off_tohm $&r3"
  if $g = 1e-12
    echo "r_pre_gmin12_tohm = $&r1"
    echo "r_stage2_gmin12_tohm = $&r2"
    echo "r_off_gmin12_tohm = $&r3"
  end
  if $g = 1e-15
    echo "r_pre_gmin15_tohm = $&r1"
    echo "r_stage2_gmin15_tohm = $&r2"
    echo "r_off_gmin15_tohm = $&r3"
  end
  if $g = 1e-18
    echo "r_pre_gmin18_tohm = $&r1"
    echo "r_stage2_gmin18_tohm = $&r2"
    echo "r_off_gmin18_tohm = $&r3"
  end
  destroy all
end
.endc
.end
