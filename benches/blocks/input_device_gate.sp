* Gate current of the input device candidates

* supplies
vdd vdd 0 {vdd}
vss vss 0 0

* thin-oxide candidate, 120 nA with its well on the source
vglv glv 0 {vdd/2}
ilv vdd slv 120n
xlv dlv glv slv slv sg13_lv_pmos w=1000u l=1.5u ng=100
vdlv dlv 0 0.3

* thick-oxide candidate, same bias
vghv ghv 0 {vdd/2}
ihv vdd shv 120n
xhv dhv ghv shv shv sg13_hv_pmos w=1000u l=1.5u ng=100
vdhv dhv 0 0.3

.control
op
let ig_lv_pa = abs(i(vglv))*1e12
let ig_hv_pa = abs(i(vghv))*1e12
let vsg_lv = v(slv)-v(glv)
let vsg_hv = v(shv)-v(ghv)

* shift of a node held by 1.6 TOhm alone
let shift_lv_v = ig_lv_pa*1e-12*1.6e12
let shift_hv_v = ig_hv_pa*1e-12*1.6e12
let shift_1pa_v = 1e-12*1.6e12
echo "vsg_lv = $&vsg_lv"
echo "vsg_hv = $&vsg_hv"
echo "ig_lv_pa = $&ig_lv_pa"
echo "ig_hv_pa = $&ig_hv_pa"
echo "shift_lv_v = $&shift_lv_v"
echo "shift_hv_v = $&shift_hv_v"
echo "shift_1pa_v = $&shift_1pa_v"
.endc
.end
