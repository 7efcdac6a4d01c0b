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
.endc
.end
