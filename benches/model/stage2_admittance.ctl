* Admittance of the second stage's summing node
* The deck sets code and setting (default or tuned), which name the figures, and has settled the
* operating point. The current that FB drives into the node is the node's own admittance times
* its share of FB's swing. Each point prints as frequency, conductance and capacitance.

* loop opened, FB driven: the share of FB's swing that reaches the summing node
alter @efb[gain] = 0
alter @vfbd[acmag] = 1
alias measured_analysis ac dec 5 1m 100
.include benches/rest.ctl
let inv_follows_fb = v(xs2.inv)/v(fb)
set feedback_run = $curplot
alter @vfbd[acmag] = 0

* current into the summing node, every pin held
alter @iinject[acmag] = 1
alias measured_analysis ac dec 5 1m 100
.include benches/rest.ctl
alter @iinject[acmag] = 0
let y_own = 1/v(xs2.inv)
let y_back = y_own*{$feedback_run}.inv_follows_fb
let point = 0
while point < length(frequency)
  let f_point = real(frequency[point])
  let g_own = real(y_own[point])
  let c_own = imag(y_own[point])/(2*pi*f_point)
  let g_back = real(y_back[point])
  let c_back = imag(y_back[point])/(2*pi*f_point)
  echo "{$setting}_inv_own_{$code}_$&point = $&f_point $&g_own $&c_own"
  echo "{$setting}_inv_back_{$code}_$&point = $&f_point $&g_back $&c_back"
  let point = point + 1
end
