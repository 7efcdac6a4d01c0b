* Junction leakage of the pair terminals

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

* preamp pair, both terminals moved together against the well
* With A and B at one level the channel carries nothing, so the well current is the junction current.
VT1 T1 VREF dc 0
X1 T1 T1 VG1 VREF lecbio_pseudores
X2 VREF VREF VG1 VREF lecbio_pseudores

* second-stage pair in the same way
VT2 T2 VCM dc 0
X3 T2 T2 VG2 VCM lecbio_pseudores
X4 VCM VCM VG2 VCM lecbio_pseudores

.control
save i(vt1) i(vt2)

* terminal current at each offset from the well
foreach off -0.4 -0.05 0.05 0.4
  alter vt1 dc = $off
  alter vt2 dc = $off
  op
  let il1 = -1e15*i(vt1)
  let il2 = -1e15*i(vt2)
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
  echo "ileak_pre_fa_$tag = $&il1"
  echo "ileak_stage2_fa_$tag = $&il2"
  destroy all
end
.endc
.end
