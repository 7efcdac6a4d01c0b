* Stage 2 loop gain with the preamp stand-in
.include spice/lecbio_stage2.sp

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

* block with its feedback return opened by a probe, and the ADC load
XS2 vdd 0 in out fb vcm vg2 ib 0 vdd 0 vdd 0 vdd lecbio_stage2
XCL out 0 cap_cmim w=51.6u l=51.6u

* probes for Tian's method, a voltage and a current injection at the return
VPR fb out dc 0 ac 0
IPR 0 fb dc 0 ac 0

* solver settings
.option gmin=1e-15 itl1=1000
.nodeset v(xs2.inv)={vdd/2} v(xs2.ninp)={vdd/2} v(out)={vdd/2} v(xs2.midf)={vdd/2} v(xs2.xprd.mid)={vdd/2} v(xprt.mid)={vdd/2}
+ v(xs2.xota.x)={vdd-0.35} v(xs2.xota.d1)={vdd-0.35} v(xs2.xota.tail)={vdd/2-0.27} v(xs2.xota.nb)=0.2 v(ib)={vdd-0.37}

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

* loop gain by Tian's method
alter @vpr[acmag] = 1
ac dec 40 1 10meg
let tv = -v(out)/v(fb)
set voltage_run = $curplot
alter @vpr[acmag] = 0
alter @ipr[acmag] = 1
ac dec 40 1 10meg
let ti = i(vpr)/(1 - i(vpr))
let tv = {$voltage_run}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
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
