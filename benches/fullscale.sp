lecbio full-scale electrode signal

.include benches/fixture.sp

* 1 mV peak at 10 Hz across the electrodes, the full scale of the front end
Vp ep 0 dc 0 sin(0 0.5m 10)
Vn en 0 dc 0 sin(0 0.5m 10 0 0 180)

.control
set noaskquit
set core = xdut.xcore
set stage2 = xdut.xstage2
option method=gear reltol=1e-4

.include benches/settle.ctl

* twelve seconds, three time constants of the stage-2 pseudo-resistor
alias measured_analysis tran 0.25m 12 0 0.5m
.include benches/rest.ctl

* means over the last second
meas tran out_mean avg v(out) from=11 to=12
meas tran vcm_mean avg v(xdut.vcm) from=11 to=12
meas tran pre_mean avg v(xdut.vpre) from=11 to=12
meas tran vref_mean avg v(xdut.vref) from=11 to=12
meas tran out_low_v min v(out) from=11 to=12
meas tran out_high_v max v(out) from=11 to=12
let out_shift_mv = (out_mean - vcm_mean)*1e3
let pre_shift_mv = (pre_mean - vref_mean)*1e3
echo "out_shift_mv = $&out_shift_mv"
echo "pre_shift_mv = $&pre_shift_mv"

* distortion over the last period
fourier 10 v(out)
echo "thd_pct = $&thd11"
.endc
.end
