* Restore phases
.include spice/lecbio_restore.sp

* supplies and bias diode stand-in
* VMA carries the block's own supply current, the reference source draws from VDD beside it.
VDD vdd 0 {vdd}
VMA vdd vdda 0
IREF vdd iref 100n
XN0A iref iref n0 0 sg13_hv_nmos w=0.5u l=10u m=10
XN0B n0 iref 0 0 sg13_hv_nmos w=0.5u l=10u m=10

* RESTORE high for 10 ms from 1 ms and from 60 ms, 1 us edges, through 1 kOhm
VR rsrc 0 pwl 0 0 1m 0 1.001m {vdd} 11m {vdd} 11.001m 0 60m 0 60.001m {vdd} 70m {vdd} 70.001m 0
RR rsrc restore 1k

* block and gate loads
XA vdda 0 iref restore ph1 ph1b pl1 pl1b ph2 ph2b pl2 pl2b lecbio_restore
XL1 ph1 0 cparasitic c=20f
XL2 ph1b 0 cparasitic c=20f
XL3 pl1 0 cparasitic c=20f
XL4 pl1b 0 cparasitic c=20f
XL5 ph2 0 cparasitic c=20f
XL6 ph2b 0 cparasitic c=20f
XL7 pl2 0 cparasitic c=20f
XL8 pl2b 0 cparasitic c=20f

* power-up copy
* VDD and the reference current ramp from zero over 1 ms, and RESTORE is tied to VDD through
* 1 kOhm until 10 ms after VDD reaches 90 %.
VDDP vddp 0 pwl 0 0 1m {vdd}
IREFP vddp irefp pwl 0 0 1m 100n
XP0A irefp irefp p0 0 sg13_hv_nmos w=0.5u l=10u m=10
XP0B p0 irefp 0 0 sg13_hv_nmos w=0.5u l=10u m=10
VRP rpsrc 0 pwl 0 0 1m {vdd} 10.9m {vdd} 10.901m 0
RRP rpsrc restorep 1k
XB vddp 0 irefp restorep qh1 qh1b ql1 ql1b qh2 qh2b ql2 ql2b lecbio_restore
XM1 qh1 0 cparasitic c=20f
XM2 qh1b 0 cparasitic c=20f
XM3 ql1 0 cparasitic c=20f
XM4 ql1b 0 cparasitic c=20f
XM5 qh2 0 cparasitic c=20f
XM6 qh2b 0 cparasitic c=20f
XM7 ql2 0 cparasitic c=20f
XM8 ql2b 0 cparasitic c=20f

.option method=gear reltol=1e-4 gmin=1e-16 itl1=1000
.control
save v(vdd) v(restore) v(ph1) v(ph1b) v(pl1) v(pl1b) v(ph2) v(ph2b) v(pl2) v(pl2b) i(vma)
+ v(vddp) v(restorep) v(qh1) v(qh1b) v(ql1) v(ql1b) v(qh2) v(qh2b) v(ql2) v(ql2b)
+ v(iref) v(xa.v1) v(xa.v2) v(xa.x1) v(xa.x2)
tran 1u 80m 0 2u
let vh = 0.5*v(vdd)[0]
let vhi = 0.9*v(vdd)[0]
let vlo = 0.1*v(vdd)[0]

* RESTORE edges at the pin
meas tran tr1 when v(restore)=$&vh rise=1
meas tran tf1 when v(restore)=$&vh fall=1
meas tran tr2 when v(restore)=$&vh rise=2
meas tran tf2 when v(restore)=$&vh fall=2

* phases up and complements down after each rise
meas tran a1 when v(ph1)=$&vh rise=1 td=0.9m
meas tran a2 when v(ph1b)=$&vh fall=1 td=0.9m
meas tran a3 when v(pl1)=$&vh rise=1 td=0.9m
meas tran a4 when v(pl1b)=$&vh fall=1 td=0.9m
meas tran a5 when v(ph2)=$&vh rise=1 td=0.9m
meas tran a6 when v(ph2b)=$&vh fall=1 td=0.9m
meas tran a7 when v(pl2)=$&vh rise=1 td=0.9m
meas tran a8 when v(pl2b)=$&vh fall=1 td=0.9m
meas tran b1 when v(ph1)=$&vh rise=1 td=59.9m
meas tran b2 when v(ph1b)=$&vh fall=1 td=59.9m
meas tran b3 when v(pl1)=$&vh rise=1 td=59.9m
meas tran b4 when v(pl1b)=$&vh fall=1 td=59.9m
meas tran b5 when v(ph2)=$&vh rise=1 td=59.9m
meas tran b6 when v(ph2b)=$&vh fall=1 td=59.9m
meas tran b7 when v(pl2)=$&vh rise=1 td=59.9m
meas tran b8 when v(pl2b)=$&vh fall=1 td=59.9m
let ra = (a1 gt a2) ? a1 : a2
let ra = (ra gt a3) ? ra : a3
let ra = (ra gt a4) ? ra : a4
let ra = (ra gt a5) ? ra : a5
let ra = (ra gt a6) ? ra : a6
let ra = (ra gt a7) ? ra : a7
let ra = (ra gt a8) ? ra : a8
let rb = (b1 gt b2) ? b1 : b2
let rb = (rb gt b3) ? rb : b3
let rb = (rb gt b4) ? rb : b4
let rb = (rb gt b5) ? rb : b5
let rb = (rb gt b6) ? rb : b6
let rb = (rb gt b7) ? rb : b7
let rb = (rb gt b8) ? rb : b8
let rise1 = (ra - tr1)*1e6
let rise2 = (rb - tr2)*1e6
let rise_all = (rise1 gt rise2) ? rise1 : rise2
echo "rise_all_us = $&rise_all"

* release after the first pulse
meas tran c1 when v(ph1)=$&vh fall=1 td=10.9m
meas tran c2 when v(pl1)=$&vh fall=1 td=10.9m
meas tran c3 when v(ph2)=$&vh fall=1 td=10.9m
meas tran c4 when v(pl2)=$&vh fall=1 td=10.9m
let ph1d = (c1 - tf1)*1e3
let pl1d = (c2 - c1)*1e6
let ph2d = (c3 - c1)*1e3
let pl2d = (c4 - c3)*1e6
echo "ph1_delay_ms = $&ph1d"
echo "pl1_after_ph1_us = $&pl1d"
echo "ph2_after_ph1_ms = $&ph2d"
echo "pl2_after_ph2_us = $&pl2d"

* release after the second pulse
meas tran d1 when v(ph1)=$&vh fall=1 td=69.9m
meas tran d2 when v(pl1)=$&vh fall=1 td=69.9m
meas tran d3 when v(ph2)=$&vh fall=1 td=69.9m
meas tran d4 when v(pl2)=$&vh fall=1 td=69.9m
let ph1d2 = (d1 - tf2)*1e3
let pl1d2 = (d2 - d1)*1e6
let ph2d2 = (d3 - d1)*1e3
let pl2d2 = (d4 - d3)*1e6
echo "ph1_delay_ms_2 = $&ph1d2"
echo "pl1_after_ph1_us_2 = $&pl1d2"
echo "ph2_after_ph1_ms_2 = $&ph2d2"
echo "pl2_after_ph2_us_2 = $&pl2d2"

* rail levels while restoring and while idle
let lv_ok = 1
foreach s ph1 pl1 ph2 pl2
  meas tran lo1_$s min v($s) from=1.1m to=10.9m
  meas tran lo2_$s min v($s) from=60.1m to=69.9m
  meas tran hi0_$s max v($s) from=20m to=59.9m
  let lv_ok = lv_ok * (lo1_$s gt $&vhi) * (lo2_$s gt $&vhi) * (hi0_$s lt $&vlo)
end
foreach s ph1b pl1b ph2b pl2b
  meas tran hi1_$s max v($s) from=1.1m to=10.9m
  meas tran hi2_$s max v($s) from=60.1m to=69.9m
  meas tran lo0_$s min v($s) from=20m to=59.9m
  let lv_ok = lv_ok * (hi1_$s lt $&vlo) * (hi2_$s lt $&vlo) * (lo0_$s gt $&vhi)
end
echo "levels_ok = $&lv_ok"

* block supply current, idle, restoring and timing
meas tran idle_a avg i(vma) from=30m to=58m
meas tran rest_a avg i(vma) from=2m to=10m
meas tran time_a avg i(vma) from=11m to=17m
let idle_na = idle_a*1e9
let rest_na = rest_a*1e9
let time_na = time_a*1e9
echo "idle_current_na = $&idle_na"
echo "restore_current_na = $&rest_na"
echo "timing_current_na = $&time_na"

* kick on the shared IREF node from the block's edges, against its idle level
meas tran iref0 find v(iref) at=0.9m
meas tran irefmax max v(iref) from=0.9m to=80m
meas tran irefmin min v(iref) from=0.9m to=80m
let kick_up = (irefmax - iref0)*1e3
let kick_dn = (iref0 - irefmin)*1e3
let kick = (kick_up gt kick_dn) ? kick_up : kick_dn
echo "iref_kick_mv = $&kick"

* power-up: phases high and complements low from 90 % of VDD until RESTORE falls
meas tran tfp when v(restorep)=$&vh fall=1
let pu_ok = 1
foreach s qh1 ql1 qh2 ql2
  let m = v($s) - 0.9*v(vddp)
  meas tran pu_lo_$s min m from=0.9m to=$&tfp
  let pu_ok = pu_ok * (pu_lo_$s gt 0)
end
foreach s qh1b ql1b qh2b ql2b
  let m = v($s) - 0.1*v(vddp)
  meas tran pu_hi_$s max m from=0.9m to=$&tfp
  let pu_ok = pu_ok * (pu_hi_$s lt 0)
end
echo "powerup_phases_ok = $&pu_ok"

* release after power-up
meas tran e1 when v(qh1)=$&vh fall=1 td=10.8m
meas tran e2 when v(ql1)=$&vh fall=1 td=10.8m
meas tran e3 when v(qh2)=$&vh fall=1 td=10.8m
meas tran e4 when v(ql2)=$&vh fall=1 td=10.8m
let ph1dp = (e1 - tfp)*1e3
let pl1dp = (e2 - e1)*1e6
let ph2dp = (e3 - e1)*1e3
let pl2dp = (e4 - e3)*1e6
echo "ph1_delay_pu_ms = $&ph1dp"
echo "pl1_after_ph1_pu_us = $&pl1dp"
echo "ph2_after_ph1_pu_ms = $&ph2dp"
echo "pl2_after_ph2_pu_us = $&pl2dp"
.endc
.end
