lecbio input-referred noise

.include benches/fixture.sp

* signal on the INP electrode alone, INN electrode grounded
Vp ep 0 dc 0 ac 1
Vn en 0 dc 0

.control
set noaskquit
set core = xdut.xcore
set stage2 = xdut.xstage2

* high mode, 1 to 150 Hz
* The integrated noise is read from the current plot, because its plot name moves
* when an earlier operating point fell back to a transient.
alias measured_analysis noise v(out) vp dec 50 1 150
.include benches/rest.ctl
let noise_uvrms = inoise_total * 1e6
echo "noise_uvrms = $&noise_uvrms"
.endc
.end
