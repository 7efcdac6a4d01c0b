* Response at one gain code
* The deck sets code to the code's two digits and supply to VDD, and has already set
* the code's pins. Figures print with the code in their names. Each analysis at rest retakes
* its own operating point, so the code needs no settle step of its own.

* low mode, gain and both corners
alter @vmode[dc] = 0
alter @vp[acmag] = 0.5
alter @vn[acmag] = 0.5
alter @vdd[acmag] = 0
alias measured_analysis ac dec 20 10u 10k
.include benches/rest.ctl
let gain = db(v(out)/(v(ep)-v(en)))
meas ac gain_low max gain
let edge = gain_low - 3
set low_edge = "$&edge"
meas ac fhp when gain=$low_edge rise=1
meas ac fh_low when gain=$low_edge fall=last
echo "gain_{$code}_low_db = $&gain_low"
echo "fhp_{$code}_hz = $&fhp"
echo "fh_low_{$code}_hz = $&fh_low"

* high mode, gain and upper corner
alter @vmode[dc] = $supply
alias measured_analysis ac dec 20 1 10k
.include benches/rest.ctl
let gain = db(v(out)/(v(ep)-v(en)))
meas ac gain_high max gain
let edge = gain_high - 3
meas ac fh_high when gain=$&edge fall=last
echo "gain_{$code}_high_db = $&gain_high"
echo "fh_high_{$code}_hz = $&fh_high"
set high_gain = "$&gain_high"

* supply rejection at 50 Hz, high mode
alter @vp[acmag] = 0
alter @vn[acmag] = 0
alter @vdd[acmag] = 1
alias measured_analysis ac lin 1 50 50
.include benches/rest.ctl
let supply_gain = db(v(out)/v(vdd))
let psrr = $high_gain - supply_gain
echo "psrr_{$code}_db = $&psrr"
