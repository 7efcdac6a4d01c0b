lecbio model fit, SAT thresholds

* bias block for VREF, as in lecbio_frontend
VDD vdd 0 {vdd}
IREF vdd iref 100n
Vmode mode 0 {vdd}
Xbias vdd 0 iref mode vref vcm ipr ib2 mode_buf mode_inv vtail vcasn vcasp lecbio_bias
XLib2 ib2 ib2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=2

* preamp output held about VREF, OUT held about its rest, SAT into 100 fF
Vpre vpre vref dc 0
Vout vout 0 dc {vdd/2}
Xsat vdd 0 iref vpre vref vout sat lecbio_satdet
XCsat sat 0 cap_cmim w=8.1u l=8.1u

.control
set noaskquit
let vsup = @vdd[dc]
let half = vsup/2
set half = "$&half"
let out_rest = vsup/2
let out_top = vsup

* the preamp output's window, each side swept out from VREF
* Each sweep makes its own plot, so each figure is printed before the next sweep.
dc vpre 0 0.5 1m
meas dc pre_above when v(sat)=$half rise=1
echo "sat_pre_above_v = $&pre_above"
dc vpre 0 -0.5 -1m
meas dc pre_below when v(sat)=$half rise=1
let pre_below = -pre_below
echo "sat_pre_below_v = $&pre_below"

* OUT's windows, each rail approached from the rest level
alter @vpre[dc] = 0
set out_rest_s = "$&out_rest"
set out_top_s = "$&out_top"
dc vout $out_rest_s 0 -1m
meas dc out_low when v(sat)=$half rise=1
echo "sat_out_low_v = $&out_low"
dc vout $out_rest_s $out_top_s 1m
meas dc out_high when v(sat)=$half rise=1
echo "sat_out_high_v = $&out_high"
.endc
.end
