* Stage 2 gain, band and output level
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

* signal through 1 kOhm
VIN src 0 dc {vdd/2} ac 1
RSRC src in 1k

* block and ADC load
XS2 vdd 0 in out out vcm vg2 ib 0 vdd 0 vdd 0 vdd lecbio_stage2
XCL out 0 cap_cmim w=51.6u l=51.6u

* solver settings
* The input nodes carry only fA, so the default gmin of 1e-12 S would swamp the pseudo-resistors.
.option gmin=1e-15 itl1=1000
.nodeset v(xs2.inv)={vdd/2} v(xs2.ninp)={vdd/2} v(out)={vdd/2} v(xs2.midf)={vdd/2} v(xs2.gout)={vdd/2-0.25}
+ v(xs2.shift)=0.25 v(xs2.xprd.mid)={vdd/2} v(xprt.mid)={vdd/2} v(xs2.xota.x)={vdd-0.35}
+ v(xs2.xota.d1)={vdd-0.35} v(xs2.xota.tail)={vdd/2-0.27} v(xs2.xota.nb)=0.2 v(ib)={vdd-0.37}

.control
* search the gate bias for 1 TOhm per pair
* The block keeps a low-resistance bias meanwhile, so that its operating point stays converged.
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
ac lin 1 1e-6 1e-6
let rpr = 1/real(-i(vtest))/1e12
echo "r_pr_tohm = $&rpr"

* output level against VCM
op
let offset = (v(out) - v(vcm))*1000
echo "out_offset_mv = $&offset"

* gain and both corners
ac dec 20 1e-4 1e6
let g = vdb(out)
meas ac gain_db find g at=10
let g3 = gain_db - 3
meas ac fhp_hz when g=g3 cross=1
meas ac fcl_hz when g=g3 cross=last

* repeat the corner with gmin lowered
set level = "$&g3"
set corner = "$&fhp_hz"
option gmin=1e-17
ac dec 20 1e-4 1
let g = vdb(out)
meas ac fhp_low_gmin_hz when g=$level cross=1
let moved = abs(fhp_low_gmin_hz/$corner - 1)*100
echo "fhp_gmin_shift_pct = $&moved"
.endc
.end
