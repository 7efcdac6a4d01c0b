lecbio model fit, drawn preamp core with its loop opened at FB

* bias blocks as in lecbio_frontend
VDD vdd 0 {vdd}
IREF vdd iref 100n
Vmode mode 0 0
Vctrl vctrl 0 0
Vgain1 gain1 0 0
Vgain0 gain0 0 {vdd}
Xbias vdd 0 iref mode vref vcm ipr ib2 mode_buf mode_inv vtail vcasn vcasp lecbio_bias
Xprbias vdd 0 vctrl vref vcm ipr gain1 gain0 vg1 vg2 lecbio_prbias

* stage-2 bias sink, taken by a diode as the second stage's reference would take it
XLib2 ib2 ib2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=2

* electrodes driven directly
Vp inp 0 dc 0 ac 0
Vn inn 0 dc 0 ac 0

* core, FB and OUT apart for ac and joined for the operating point
Xcore vdd 0 inp inn out fb vref vg1 mode_buf mode_inv vtail vcasn vcasp 0 vdd 0 vdd lecbio_preamp_core
Lbreak out fb 1e12
Cfb fb fb_drive 1
Vfb fb_drive 0 dc 0 ac 0
Cout out out_drive 1
Vout out_drive 0 dc 0 ac 0

* current injection into each input node
Inm 0 xcore.nm dc 0 ac 0
Inp 0 xcore.np dc 0 ac 0

* rest monitor on NM
* A thick-oxide gate of about 1 fF on a node of 23 pF; its vgs tells whether an analysis
* took its operating point at rest or from ngspice's transient fallback.
Xmonitor vdd xcore.nm 0 0 sg13_hv_nmos w=0.3u l=0.45u

.control
set noaskquit
set core = xcore
let vsup = @vdd[dc]
set supply = "$&vsup"

* each setting: 0 low mode, 1 high mode, 2 high mode with VCTRL at VDD
* The third setting takes only the pairs' conductances, at the top of the tuning range.
foreach setting 0 1 2
  set mode = low
  let level = 0
  if $setting > 0
    set mode = high
    let level = vsup
  end
  if $setting = 2
    set mode = tuned
    alter @vctrl[dc] = $supply
  end
  alter @vmode[dc] = level
  .include benches/settle.ctl
  if $setting < 2
    echo "{$mode}_vpre_rest = $&v(out)"
    echo "{$mode}_vnm_rest = $&v(xcore.nm)"
    echo "{$mode}_vnp_rest = $&v(xcore.np)"
    echo "{$mode}_vref = $&v(vref)"
  end

  * FB driven, OUT held: transconductance and the feedback reaching each input node
  * The sweep reaches down to 1 mHz for the feedback pair, and the other figures come from 100 Hz.
  alter @vfb[acmag] = 1
  alter @vout[acmag] = 0
  alter @vp[acmag] = 0
  ac dec 5 1m 100
  let rest = @n.xmonitor.nsg13_hv_nmos[vgs]
  if rest < 0.2
    echo "Error: ac analysis not at rest"
    quit 1
  end
  let last = length(frequency) - 1
  let nm_follows_fb = v(xcore.nm)/v(fb)
  let gm_all = real(i(vout)/(v(xcore.np) - v(xcore.nm)))
  let beta_all = real(v(xcore.nm)/v(fb))
  let beta_p_all = real(v(xcore.np)/v(fb))
  let y_of_all = -i(vout)/v(fb)
  let y_ff_all = -i(vfb)/v(fb)
  let gm = gm_all[last]
  let beta = beta_all[last]
  let beta_p = beta_p_all[last]
  let y_of = y_of_all[last]
  let y_ff = y_ff_all[last]
  if $setting < 2
    echo "{$mode}_gm = $&gm"
    echo "{$mode}_beta = $&beta"
    echo "{$mode}_beta_p = $&beta_p"
  end
  set feedback_run = $curplot

  if $setting < 2
    * OUT driven, FB held: the rest of the two-port
    * With FB and OUT joined, as lecbio_frontend joins them, the four admittances add up to the
    * output's conductance and capacitance.
    alter @vfb[acmag] = 0
    alter @vout[acmag] = 1
    ac lin 1 100 100
    let rest = @n.xmonitor.nsg13_hv_nmos[vgs]
    if rest < 0.2
      echo "Error: ac analysis not at rest"
      quit 1
    end
    let y_oo = -i(vout)/v(out)
    let y_fo = -i(vfb)/v(out)
    let y_joined = {$feedback_run}.y_of + {$feedback_run}.y_ff + y_oo + y_fo
    let g_total = real(y_joined)
    let c_core = imag(y_joined)/(2*pi*100)
    echo "{$mode}_g_total = $&g_total"
    echo "{$mode}_c_core = $&c_core"

    * electrode driven, FB and OUT held: input coupling
    alter @vout[acmag] = 0
    alter @vp[acmag] = 1
    ac lin 1 100 100
    let rest = @n.xmonitor.nsg13_hv_nmos[vgs]
    if rest < 0.2
      echo "Error: ac analysis not at rest"
      quit 1
    end
    let beta_in = real(v(xcore.nm)/v(inp))
    echo "{$mode}_beta_in = $&beta_in"
    alter @vp[acmag] = 0
  end

  * current into each input node with every pin held: node capacitance and admittance
  * The current that FB drives into NM is NM's own admittance times NM's share of FB's swing.
  * Each admittance point prints as frequency, conductance and capacitance.
  alter @vfb[acmag] = 0
  alter @inm[acmag] = 1
  ac dec 5 1m 100
  let rest = @n.xmonitor.nsg13_hv_nmos[vgs]
  if rest < 0.2
    echo "Error: ac analysis not at rest"
    quit 1
  end
  let last = length(frequency) - 1
  let c_sn_all = -1/(2*pi*real(frequency)*imag(v(xcore.nm)))
  let c_sn = c_sn_all[last]
  if $setting < 2
    echo "{$mode}_c_sn = $&c_sn"
  end
  let y_own = 1/v(xcore.nm)
  let y_back = y_own*{$feedback_run}.nm_follows_fb
  let point = 0
  while point < length(frequency)
    let f_point = real(frequency[point])
    let g_own = real(y_own[point])
    let c_own = imag(y_own[point])/(2*pi*f_point)
    let g_back = real(y_back[point])
    let c_back = imag(y_back[point])/(2*pi*f_point)
    echo "{$mode}_nm_own_$&point = $&f_point $&g_own $&c_own"
    echo "{$mode}_nm_back_$&point = $&f_point $&g_back $&c_back"
    let point = point + 1
  end
  alter @inm[acmag] = 0
  alter @inp[acmag] = 1
  ac dec 5 1m 100
  let rest = @n.xmonitor.nsg13_hv_nmos[vgs]
  if rest < 0.2
    echo "Error: ac analysis not at rest"
    quit 1
  end
  let last = length(frequency) - 1
  let c_sp_all = -1/(2*pi*real(frequency)*imag(v(xcore.np)))
  let c_sp = c_sp_all[last]
  if $setting < 2
    echo "{$mode}_c_sp = $&c_sp"
  end
  let y_own = 1/v(xcore.np)
  let point = 0
  while point < length(frequency)
    let f_point = real(frequency[point])
    let g_own = real(y_own[point])
    let c_own = imag(y_own[point])/(2*pi*f_point)
    echo "{$mode}_np_own_$&point = $&f_point $&g_own $&c_own"
    let point = point + 1
  end
  alter @inp[acmag] = 0
end
.endc
.end
