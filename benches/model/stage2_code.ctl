* Second stage at one gain code
* The deck sets code to the code's two digits, setting to default, and has already set the
* code's pins. Figures print with the code in their names.
alter @efb[gain] = 1
.include benches/settle.ctl
echo "vout_rest_{$code} = $&v(out)"
echo "vinv_rest_{$code} = $&v(xs2.inv)"

* closed loop: gain, upper corner and the load on the preamp
alter @vpre[acmag] = 1
alias measured_analysis ac dec 10 1m 1meg
.include benches/rest.ctl
let gain = v(out)/v(vpre)
let magnitude = mag(gain)
let gain_real = real(gain)
meas ac gain2 find gain_real at=10
meas ac peak max magnitude
let edge = peak/sqrt(2)
meas ac f_h2 when magnitude=$&edge fall=last
let c_in = imag(-i(vpre)/v(vpre))/(2*pi*frequency)
meas ac c_load find c_in at=100
echo "gain2_{$code} = $&gain2"
echo "f_h2_{$code} = $&f_h2"
echo "c_load_{$code} = $&c_load"

* loop opened: input coupling
alter @efb[gain] = 0
alias measured_analysis ac lin 1 100 100
.include benches/rest.ctl
let beta_in2 = real(v(xs2.inv)/v(vpre))
echo "beta_in2_{$code} = $&beta_in2"
alter @vpre[acmag] = 0

* summing-node capacitance and the feedback pair's conductance
.include benches/model/stage2_admittance.ctl
let c_s2_all = -1/(2*pi*real(frequency)*imag(v(xs2.inv)))
let c_s2 = c_s2_all[length(frequency) - 1]
echo "c_s2_{$code} = $&c_s2"
