* Stage 2 loop gain with the preamp stand-in
.include spice/lecbio_ota_miller.sp

* supplies and bias
VDD vdd 0 {vdd}
IB ib 0 20n
VCM vcm 0 {vdd/2}
VBG vg2 0 {vdd/2-0.35}

* pseudo-resistor probe for the gate bias search
VBGT vg2t 0 {vdd/2-0.2}
VTEST t 0 dc {vdd/2} ac 1
XPRT t vcm vg2t vcm lecbio_pseudores

* preamp stand-in, 100 MOhm and 8 pF
VIN src 0 dc {vdd/2}
RSRC src in 100meg
XCP1 in 0 cap_cmim w=51.6u l=51.6u
XCP2 in 0 cap_cmim w=51.6u l=51.6u

* feedback network of lecbio_stage2, built around its amplifier
* The block has no break point, so this bench repeats its capacitors and balancing network unit for unit.
XCI1 inv in cap_cmim w=51.6u l=51.6u
XCI2 inv in cap_cmim w=51.6u l=51.6u
XCI3 inv in cap_cmim w=51.6u l=51.6u
XCI4 inv in cap_cmim w=51.6u l=51.6u
XCF inv out cap_cmim w=51.6u l=51.6u
XPRF inv out vg2 vcm lecbio_pseudores
XPRD ninp vcm vg2 vcm lecbio_pseudores
XCD ninp 0 cap_cmim w=51.6u l=51.6u
XCWI inv 0 cparasitic c=10f
XCWP ninp 0 cparasitic c=10f
XCWO out 0 cparasitic c=10f

* loop break at the inverting gate, closed at DC
LBRK inv gate 1e9
CINJ gate inj 1
VINJ inj 0 dc 0 ac 1

* amplifier and ADC load
XOTA vdd 0 ninp gate out ib lecbio_ota_miller
XCL out 0 cap_cmim w=51.6u l=51.6u

* solver settings
.option gmin=1e-15 itl1=1000
.nodeset v(inv)={vdd/2} v(gate)={vdd/2} v(ninp)={vdd/2} v(out)={vdd/2} v(xprf.mid)={vdd/2} v(xprd.mid)={vdd/2} v(xprt.mid)={vdd/2}
+ v(xota.x)={vdd-0.35} v(xota.d1)={vdd-0.35} v(xota.tail)={vdd/2-0.27} v(xota.nb)=0.2 v(ib)={vdd-0.37}

.control
* search the gate bias for 1 TOhm per pair
op
let vcm0 = v(vcm)
let vlo0 = vcm0 + 0.3
let vhi0 = vcm0 - 0.5
set vlo = "$&vlo0"
set vhi = "$&vhi0"
repeat 24
  let mid = ($vlo + ($vhi))/2
  alter vbgt dc = $&mid
  ac lin 1 1e-6 1e-6
  let r = 1/real(-i(vtest))
  let mid = ($vlo + ($vhi))/2
  if r > 1e12
    set vlo = "$&mid"
  else
    set vhi = "$&mid"
  end
end
let vg2 = ($vlo + ($vhi))/2
alter vbgt dc = $&vg2
alter vbg dc = $&vg2
echo "vg2_v = $&vg2"

* loop gain is minus the return over the injection
ac dec 40 1 10meg
let loop = -v(inv)/v(gate)
let mag = db(loop)
let phase = 180/pi*cph(loop)
meas ac loop_dc_db find mag at=10
meas ac ugf_stage2_hz when mag=0 cross=1
meas ac phase_at_ugf find phase when mag=0 cross=1
* fold the margin into one turn
let turn = 180 + phase_at_ugf
let pm = turn - 360*floor((turn + 180)/360)
echo "pm_stage2_deg = $&pm"
.endc
.end
