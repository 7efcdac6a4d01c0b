* Stage 2 large-signal output mean and distortion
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

* preamp stand-in, 100 mV peak at 10 Hz
VIN src 0 dc {vdd/2} sin({vdd/2} 0.1 10 0 0 0)
RSRC src in 100meg
XCP1 in 0 cap_cmim w=51.6u l=51.6u
XCP2 in 0 cap_cmim w=51.6u l=51.6u

* block and ADC load
XS2 vdd 0 in out out vcm vg2 ib 0 vdd 0 vdd 0 vdd lecbio_stage2
XCL out 0 cap_cmim w=51.6u l=51.6u

* solver settings
* The input nodes carry only fA, so the default gmin of 1e-12 S would swamp the pseudo-resistors.
.option gmin=1e-15 itl1=1000
.option method=gear reltol=1e-4
.nodeset v(in)={vdd/2} v(xs2.inv)={vdd/2} v(xs2.ninp)={vdd/2} v(out)={vdd/2} v(xs2.midf)={vdd/2} v(xs2.gout)={vdd/2-0.25}
+ v(xs2.shift)=0.25 v(xs2.xprd.mid)={vdd/2} v(xprt.mid)={vdd/2} v(xs2.xota.x)={vdd-0.35}
+ v(xs2.xota.d1)={vdd-0.35} v(xs2.xota.tail)={vdd/2-0.27} v(xs2.xota.nb)=0.2 v(ib)={vdd-0.37}
.save v(out) v(vcm) i(vtest)

.control
* search the gate bias for 1 TOhm per pair
* The block keeps a low-resistance bias meanwhile, so that its operating point stays converged.
option reltol=1e-3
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

* run 30 periods and measure the last ten
* The operating point at the tighter tolerance converges only with more iterations and a 10 uV node tolerance.
option reltol=1e-4 vntol=1e-5 itl1=5000
tran 0.2m 3 0 0.5m
meas tran out_mean avg v(out) from=2 to=3
meas tran vcm_mean avg v(vcm) from=2 to=3
meas tran out_high_v max v(out) from=2 to=3
meas tran out_low_v min v(out) from=2 to=3
let shift = (out_mean - vcm_mean)*1000
echo "out_mean_shift_mv = $&shift"

* distortion over the last period
fourier 10 v(out)
let thd = thd11
echo "thd_pct = $&thd"
.endc
.end
