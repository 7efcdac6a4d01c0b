lecbio supply power

.include benches/fixture.sp

* electrodes at rest, high mode
Vp ep 0 dc 0
Vn en 0 dc 0

.control
set noaskquit
set core = xdut.xcore
set stage2 = xdut.xstage2
option method=gear reltol=1e-4

.include benches/settle.ctl

* idle current from a transient, not from the operating point
alias measured_analysis tran 10u 20m
.include benches/rest.ctl
let vsup = @vdd[dc]
meas tran supply_current avg i(vdd) from=10m to=20m

* the IREF source is returned to VDD, so i(vdd) already carries it
let power_uw = -supply_current * vsup * 1e6
echo "power_uw = $&power_uw"
.endc
.end
