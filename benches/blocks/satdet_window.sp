* Saturation detector windows, current and delays

* supplies
* The block has a supply of its own, so that its current reads apart from the stand-ins.
VDD vdd 0 {vdd}
VDUT vddb 0 {vdd}

* bias stand-ins
* 100 nA into the ten-unit reference diode, and the VREF replica, as in lecbio_bias
IREF vdd iref 100n
XN0A iref iref n0 0 sg13_hv_nmos w=0.5u l=10u m=10
XN0B n0 iref 0 0 sg13_hv_nmos w=0.5u l=10u m=10
XN8A vref iref n8 0 sg13_hv_nmos w=0.5u l=10u m=6
XN8B n8 iref 0 0 sg13_hv_nmos w=0.5u l=10u m=6
XP8 vref vref vdd vdd sg13_hv_pmos w=11u l=1.5u ng=2

* inputs
* VPRE is VREF plus the offset at node voff, kept 30 mV inside the rails as the saturated preamp is.
* Each input is a swept DC source VOFF or VOUT in series with a step source VOFFT or VOUTT
* that is zero in DC, so that an operating point found by transient (a fallback of a DC sweep
* point) keeps the swept value.
* Steps: VREF + 0.5 V at 0.1 ms, VREF - 0.4 V at 1.1 ms,
* OUT to 30 mV from VSS at 2.1 ms and from VDD at 3.1 ms, each held 0.5 ms.
VOFF voffd 0 dc 0
VOFFT voff voffd dc 0 pwl(0 0 100u 0 101u 0.5 600u 0.5 601u 0 1100u 0 1101u -0.4 1600u -0.4 1601u 0)
BPRE vpres 0 v=min(max(v(vref)+v(voff), 0.03), {vdd-0.03})
* zero-volt source that reads the current into the block's VPRE pin
VPM vpres vpre dc 0
VOUT outd 0 dc {vdd/2}
VOUTT out outd dc 0 pwl(0 0 2100u 0 2101u {0.03-vdd/2} 2600u {0.03-vdd/2} 2601u 0
+ 3100u 0 3101u {vdd/2-0.03} 3600u {vdd/2-0.03} 3601u 0)

* block and load
XDUT vddb 0 iref vpre vref out sat lecbio_satdet
CL sat 0 100f

.control
* rest point and supply current
* Values that later analyses use are kept as variables, because each analysis opens a new plot.
op
let half = v(vdd)/2
let vr = v(vref)
let idle = -i(vdut)*1e9
let satrest = v(sat)
echo "vref_v = $&vr"
echo "idle_current_na = $&idle"
echo "sat_rest_v = $&satrest"
let vtop = v(vdd) - vr - 0.05
let vbot = 0.05 - vr
let stop = v(vdd) - vr - 0.01
let sbot = 0.005 - vr
let otop = v(vdd) - 0.002
let vlo10 = 0.1*v(vdd)
let vhi90 = 0.9*v(vdd)
set half = "$&half"
set vdd = "$&v(vdd)"
set vtop = "$&vtop"
set vbot = "$&vbot"
set stop = "$&stop"
set sbot = "$&sbot"
set otop = "$&otop"
set vlo10 = "$&vlo10"
set vhi90 = "$&vhi90"

* VPRE pin current
* The preamp output is high impedance in low mode: only thick-oxide gates may load it.
* Current into the pin at VPRE = VREF, VREF + 0.25 V and VREF - 0.25 V, in magnitude.
let ipin = abs(i(vpm))*1e12
echo "vpre_pin_current_pa = $&ipin"
alter voff dc = 0.25
op
let ipin = abs(i(vpm))*1e12
echo "vpre_pin_current_pa = $&ipin"
alter voff dc = -0.25
op
let ipin = abs(i(vpm))*1e12
echo "vpre_pin_current_pa = $&ipin"

* current with VPRE saturated at either rail
alter voff dc = $vtop
op
let ihi = -i(vdut)*1e9
echo "sat_high_current_na = $&ihi"
alter voff dc = $vbot
op
let ilo = -i(vdut)*1e9
echo "sat_low_current_na = $&ilo"
alter voff dc = 0

* sweep point convergence
* More Newton steps per point, and a transient op long enough to settle the block (1 ms)
* where a point still falls back to it; the default 10 us can leave it unsettled.
option itl2=200
optran 1 1 1 1u 1m 0

* VPRE thresholds, swept out from VREF
dc voff 0 $stop 0.5m
let swe = vecmax(abs(v(voff) - "v-sweep"))
set swe1 = "$&swe"
meas dc vhi when v(sat)=$half rise=1
let vhimv = vhi*1000
echo "vpre_hi_mv = $&vhimv"
* SAT inside 0.26 V and beyond 0.36 V
let dv = v(vpre) - v(vref)
let inhi = vecmax(v(sat) - 10*(dv gt 0.26))
let outhi = vecmin(v(sat) + 10*(dv lt 0.36))
set inhi = "$&inhi"
set outhi = "$&outhi"
dc voff 0 $sbot -0.5m
let swe = vecmax(abs(v(voff) - "v-sweep"))
set swe2 = "$&swe"
meas dc vlo when v(sat)=$half rise=1
let vlomv = -vlo*1000
echo "vpre_lo_mv = $&vlomv"
let dv = v(vpre) - v(vref)
let inlo = vecmax(v(sat) - 10*(dv lt -0.26))
let outlo = vecmin(v(sat) + 10*(dv gt -0.36))
set inlo = "$&inlo"
set outlo = "$&outlo"

* OUT thresholds, swept out from VDD/2
dc vout $half 0.002 -0.25m
let swe = vecmax(abs(v(out) - "v-sweep"))
set swe3 = "$&swe"
meas dc olo when v(sat)=$half rise=1
let olomv = olo*1000
echo "out_lo_mv = $&olomv"
* SAT more than 0.12 V and within 0.04 V from the rail
let inol = vecmax(v(sat) - 10*(v(out) lt 0.12))
let outol = vecmin(v(sat) + 10*(v(out) gt 0.04))
set inol = "$&inol"
set outol = "$&outol"
dc vout $half $otop 0.25m
let swe4 = vecmax(abs(v(out) - "v-sweep"))
meas dc ohi when v(sat)=$half rise=1
let ohimv = ($vdd - ohi)*1000
echo "out_hi_mv = $&ohimv"
let inoh = vecmax(v(sat) - 10*(v(out) gt $vdd - 0.12))
let outoh = vecmin(v(sat) + 10*(v(out) lt $vdd - 0.04))
* the highest SAT inside the window and the lowest outside it, over the four sweeps
let satin = max(max($inhi, $inlo), max($inol, inoh))
let satout = min(min($outhi, $outlo), min($outol, outoh))
echo "sat_in_window_max_v = $&satin"
echo "sat_out_of_window_min_v = $&satout"
* largest distance of an input from its swept value over the four sweeps, zero unless a point is false
let swemv = max(max($swe1, $swe2), max($swe3, swe4))*1000
echo "sweep_point_error_mv = $&swemv"

* delays and edges
* Charge tolerance of fF at mV: with the default 1e-14 C an edge now and then stopped the run
* with a time step too small.
option chgtol=1e-18
tran 1u 4.1m
meas tran tr1 when v(sat)=$half rise=1 td=100u
meas tran tf1 when v(sat)=$half fall=1 td=600u
meas tran tr2 when v(sat)=$half rise=1 td=1100u
meas tran tf2 when v(sat)=$half fall=1 td=1600u
meas tran tr3 when v(sat)=$half rise=1 td=2100u
meas tran tf3 when v(sat)=$half fall=1 td=2600u
meas tran tr4 when v(sat)=$half rise=1 td=3100u
meas tran tf4 when v(sat)=$half fall=1 td=3600u
let d1 = (tr1 - 100u)*1e6
let r1 = (tf1 - 600u)*1e6
let d2 = (tr2 - 1100u)*1e6
let r2 = (tf2 - 1600u)*1e6
let d3 = (tr3 - 2100u)*1e6
let r3 = (tf3 - 2600u)*1e6
let d4 = (tr4 - 3100u)*1e6
let r4 = (tf4 - 3600u)*1e6
echo "sat_delay_vpre_hi_us = $&d1"
echo "sat_release_vpre_hi_us = $&r1"
echo "sat_delay_vpre_lo_us = $&d2"
echo "sat_release_vpre_lo_us = $&r2"
echo "sat_delay_out_lo_us = $&d3"
echo "sat_release_out_lo_us = $&r3"
echo "sat_delay_out_hi_us = $&d4"
echo "sat_release_out_hi_us = $&r4"

* output edges, 10 to 90 %, first rise and fall
meas tran ter trig v(sat) val=$vlo10 rise=1 td=100u targ v(sat) val=$vhi90 rise=1 td=100u
meas tran tef trig v(sat) val=$vhi90 fall=1 td=600u targ v(sat) val=$vlo10 fall=1 td=600u
let er = ter*1e6
let ef = tef*1e6
echo "sat_rise_edge_us = $&er"
echo "sat_fall_edge_us = $&ef"
meas tran sathi min v(sat) from=300u to=600u
meas tran satlo max v(sat) from=10u to=100u
echo "sat_high_v = $&sathi"
echo "sat_low_v = $&satlo"
.endc
.end
