* Gain curve at one gain code
* The deck has set the code's pins and sets code to its two digits.
.include benches/settle.ctl
alias measured_analysis ac dec 50 10m 10k
.include benches/rest.ctl
let gain_db = db(v(out)/(v(ep)-v(en)))
wrdata gain_high_{$code}.txt gain_db
