lecbio model fit, restore release delays

* reference diode of lecbio_bias with the bench current, as in lecbio_frontend
VDD vdd 0 {vdd}
IREF vdd iref 100n
Vmode mode 0 {vdd}
Xbias vdd 0 iref mode vref vcm ipr ib2 mode_buf mode_inv vtail vcasn vcasp lecbio_bias
XLib2 ib2 ib2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=2

* RESTORE high from 1 to 11 ms with 1 us edges, through 1 kOhm
Vrestore rdrive 0 dc 0 pwl(0 0 1m 0 1.001m {vdd} 11m {vdd} 11.001m 0)
Rrestore rdrive restore 1k

* block, each phase loaded with about the gates and wire that it drives
Xrestore vdd 0 iref restore ph1 ph1b pl1 pl1b ph2 ph2b pl2 pl2b lecbio_restore
XC1 ph1 0 cparasitic c=20f
XC2 ph1b 0 cparasitic c=20f
XC3 pl1 0 cparasitic c=20f
XC4 pl1b 0 cparasitic c=20f
XC5 ph2 0 cparasitic c=20f
XC6 ph2b 0 cparasitic c=20f
XC7 pl2 0 cparasitic c=20f
XC8 pl2b 0 cparasitic c=20f

.control
set noaskquit
let vsup = @vdd[dc]
let half = vsup/2
set half = "$&half"
tran 2u 20m
meas tran restore_fall when v(restore)=$half fall=1
meas tran ph1_fall when v(ph1)=$half fall=1 from=1.5m
meas tran ph2_fall when v(ph2)=$half fall=1 from=1.5m
let release_1 = ph1_fall - restore_fall
let release_2 = ph2_fall - ph1_fall
echo "release_1_s = $&release_1"
echo "release_2_s = $&release_2"
.endc
.end
