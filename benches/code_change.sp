lecbio gain-code change under a signal

.include benches/fixture.sp

* 0.1 mV peak at 10 Hz across the electrodes
Vp ep 0 dc 0 sin(0 0.05m 10)
Vn en 0 dc 0 sin(0 0.05m 10 0 0 180)

.control
set noaskquit
set core = xdut.xcore
set stage2 = xdut.xstage2
* When the code moves the gate-bias replica, the pA nodes of its loop need more than the
* default ten iterations a timestep, or the transient stops at the edge.
option method=gear reltol=1e-4 itl4=100
let vsup = @vdd[dc]
set supply = "$&vsup"

* The code pin moves over 1 us in twenty pieces. Edges of 100 us to 20 ms stopped the transient on
* too small a timestep at the edge, because both decoders then switch at separate instants of it.
* The code changes 0.7 ms after a rising zero crossing of the input, where OUT crosses its level
* in high mode. A unit that leaves OUT takes its share of the signal at that instant with it,
* C_unit (V_OUT - VCM) / C_f2, and that share is the signal's, not the step's.
* OUT's level starts to drift at the change, with the gate-current drops of stage 2, so one
* period's mean after the change holds part of the drift as well as the step. The mean of the
* next period gives the drift's slope, and the jump is the level back at the change instant
* on that slope, less the level before.
let switch = 0.5007
let before = switch - 0.1
let later = switch + 2
let later_end = later + 0.1
let after_end = switch + 0.1
let next_end = switch + 0.2
let finish = later_end + 1m

* falling and rising edges of a code pin
let fall = vector(42)
let rise = vector(42)
let piece = 0
while piece < 21
  let fall[2*piece] = switch + piece*50n
  let rise[2*piece] = switch + piece*50n
  let fall[2*piece+1] = $supply*(1 - piece/20)
  let rise[2*piece+1] = $supply*piece/20
  let piece = piece + 1
end

* code 01 to 00
alter @vgain0[pwl] = fall
.include benches/settle.ctl
alias measured_analysis tran 0.1m $&finish 0 0.2m
.include benches/rest.ctl
meas tran level_before avg v(out) from=$&before to=$&switch
meas tran level_after avg v(out) from=$&switch to=$&after_end
meas tran level_next avg v(out) from=$&after_end to=$&next_end
meas tran level_later avg v(out) from=$&later to=$&later_end
let jump = (level_after - (level_next - level_after)/2 - level_before)*1e3
let drift = (level_later - level_before)*1e3
echo "jump_00_mv = $&jump"
echo "level_00_mv = $&drift"

* code 01 to 11, with the edges kept in the plot that holds them
setplot const
alter @vgain0[pwl] = [ 0 $supply ]
alter @vgain1[pwl] = rise
.include benches/settle.ctl
alias measured_analysis tran 0.1m $&finish 0 0.2m
.include benches/rest.ctl
meas tran level_before avg v(out) from=$&before to=$&switch
meas tran level_after avg v(out) from=$&switch to=$&after_end
meas tran level_next avg v(out) from=$&after_end to=$&next_end
meas tran level_later avg v(out) from=$&later to=$&later_end
let jump = (level_after - (level_next - level_after)/2 - level_before)*1e3
let drift = (level_later - level_before)*1e3
echo "jump_11_mv = $&jump"
echo "level_11_mv = $&drift"
.endc
.end
