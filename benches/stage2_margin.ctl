* Stage-2 loop margin at one gain code
* The deck has settled at the code, sets code to its two digits, and leaves the margin in the vector margin.
alter @vout[acmag] = 1
alias measured_analysis ac dec 20 1 1meg
.include benches/rest.ctl
let tv = -v(out)/v(out_fb)
set voltage_run = $curplot
alter @vout[acmag] = 0
alter @iout[acmag] = 1
alias measured_analysis ac dec 20 1 1meg
.include benches/rest.ctl
let ti = i(vout)/(1 - i(vout))
let tv = {$voltage_run}.tv
let loop = (tv*ti - 1)/(tv + ti + 2)
let loop_mag = mag(loop)
let loop_phase = 180/pi*cph(loop)
meas ac fc_stage2 when loop_mag=1 fall=last
meas ac phase_stage2 find loop_phase at=$&fc_stage2
let margin = 180 + phase_stage2
echo "fc_stage2_{$code}_hz = $&fc_stage2"
echo "pm_stage2_{$code}_deg = $&margin"
alter @iout[acmag] = 0
