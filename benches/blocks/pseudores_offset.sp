* Pseudo-resistance with a DC offset across the pair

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

* preamp pairs, offset on the output side
VB1 B1 VREF dc 0 ac 1
X1 VREF B1 VG1 VREF lecbio_pseudores
X2 VREF VREF VG1 VREF lecbio_pseudores
* second-stage pairs, offset on the output side
VB2 B2 VCM dc 0 ac 1
X3 VCM B2 VG2 VCM lecbio_pseudores
X4 VCM VCM VG2 VCM lecbio_pseudores

.control
save i(vb1) i(vb2)

* large-signal V/I and small-signal at each offset
foreach off -0.4 -0.05 0.05 0.4
  alter vb1 dc = $off
  alter vb2 dc = $off
  op
  let rl1 = 1e-12*$off/(-i(vb1))
  let rl2 = 1e-12*$off/(-i(vb2))
  set rl1s = "$&rl1"
  set rl2s = "$&rl2"
  ac lin 1 1e-6 1e-6
  let rs1 = 1e-12/real(-i(vb1))
  let rs2 = 1e-12/real(-i(vb2))
  let mv = 1000*$off
  set tag = "m400"
  if $off = -0.05
    set tag = "m50"
  end
  if $off = 0.05
    set tag = "p50"
  end
  if $off = 0.4
    set tag = "p400"
  end
  echo "r_pre_dc_tohm_$tag = $rl1s"
  echo "r_pre_ac_tohm_$tag = $&rs1"
  echo "r_stage2_dc_tohm_$tag = $rl2s"
  echo "r_stage2_ac_tohm_$tag = $&rs2"
  destroy all
end
.endc
.end
