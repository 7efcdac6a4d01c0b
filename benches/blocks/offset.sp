lecbio output offsets at rest

.include benches/fixture.sp

* electrodes held at VSS
Vp ep 0 dc 0
Vn en 0 dc 0

.control
set noaskquit

* operating point at rest
set core = xdut.xcore
set stage2 = xdut.xstage2
.include benches/settle.ctl

* offsets from each stage's reference
let preamp_offset_mv = (v(xdut.vpre) - v(xdut.vref))*1000
let out_offset_mv = (v(out) - v(xdut.vcm))*1000
echo "preamp_offset_mv = $&preamp_offset_mv"
echo "out_offset_mv = $&out_offset_mv"

* parts of OUT's offset
* the feedback pair's drop, stage 2's input offset and the balancing pair's drop add up to it
let fb_drop_mv = (v(out) - v(xdut.xstage2.inv))*1000
let stage2_input_mv = (v(xdut.xstage2.inv) - v(xdut.xstage2.ninp))*1000
let balance_drop_mv = (v(xdut.xstage2.ninp) - v(xdut.vcm))*1000
echo "fb_drop_mv = $&fb_drop_mv"
echo "stage2_input_mv = $&stage2_input_mv"
echo "balance_drop_mv = $&balance_drop_mv"

* OUT's offset at code 11, where the feedback pair is four times larger
let vsup = @vdd[dc]
alter @vgain1[dc] = $&vsup
alter @vgain0[dc] = $&vsup
.include benches/settle.ctl
let out_offset_11_mv = (v(out) - v(xdut.vcm))*1000
let fb_drop_11_mv = (v(out) - v(xdut.xstage2.inv))*1000
let stage2_input_11_mv = (v(xdut.xstage2.inv) - v(xdut.xstage2.ninp))*1000
let balance_drop_11_mv = (v(xdut.xstage2.ninp) - v(xdut.vcm))*1000
echo "out_offset_11_mv = $&out_offset_11_mv"
echo "fb_drop_11_mv = $&fb_drop_11_mv"
echo "stage2_input_11_mv = $&stage2_input_11_mv"
echo "balance_drop_11_mv = $&balance_drop_11_mv"
.endc
.end
