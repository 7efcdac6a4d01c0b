lecbio model fit, preamp pseudo-resistor pairs and output limit

* bias blocks as in lecbio_frontend
VDD vdd 0 {vdd}
IREF vdd iref 100n
Vmode mode 0 {vdd}
Vctrl vctrl 0 0
Vgain1 gain1 0 0
Vgain0 gain0 0 {vdd}
Xbias vdd 0 iref mode vref vcm ipr ib2 mode_buf mode_inv vtail vcasn vcasp lecbio_bias
Xprbias vdd 0 vctrl vref vcm ipr gain1 gain0 vg1 vg2 lecbio_prbias

* stage-2 bias sink, taken by a diode as the second stage's reference would take it
XLib2 ib2 ib2 vdd vdd sg13_lv_pmos w=1u l=4u ng=1 m=2

* drawn core, its two input nodes and FB held by sources
Vp inp 0 dc 0
Vn inn 0 dc 0
Xcore vdd 0 inp inn vpre fb vref vg1 mode_buf mode_inv vtail vcasn vcasp 0 vdd 0 vdd lecbio_preamp_core
Vfb fb vref dc 0
Vnm xcore.nm vref dc 0
Vnp xcore.np vref dc 0

.control
set noaskquit
let vsup = @vdd[dc]
set supply = "$&vsup"

* pairs at the default VCTRL, one node held off balance at a time
* The node current is the one that the holding source takes, so it is the pair's current
* together with every junction on the node. Both core nodes off balance at once would pull
* the input pair's tail up and VREF down with it.
foreach v -0.3 -0.1 0.1 0.3
  alter @vnp[dc] = $v
  op
  echo "pair_p_{$v} = $&i(vnp)"
  alter @vnp[dc] = 0
  alter @vnm[dc] = $v
  op
  echo "pair_n_{$v} = $&i(vnm)"
  alter @vnm[dc] = 0
end

* feedback pair with its output end moved instead
foreach v -0.3 0.3
  alter @vfb[dc] = $v
  op
  echo "pair_n_far_{$v} = $&i(vnm)"
  alter @vfb[dc] = 0
end

* saturation current of the non-inverting pair against VCTRL
alter @vnp[dc] = -0.3
foreach offset -1 -0.1 -0.05 0 0.05 0.1 1
  let vctrl_level = $supply/2 + $offset
  if vctrl_level < 0
    let vctrl_level = 0
  end
  if vctrl_level > $supply
    let vctrl_level = $supply
  end
  alter @vctrl[dc] = vctrl_level
  set vctrl_value = "$&vctrl_level"
  op
  echo "tune_{$offset} = $vctrl_value $&i(vnp)"
end
alter @vctrl[dc] = 0

* preamp output limits, driven 0.3 V past balance
foreach v -0.3 0.3
  alter @vnp[dc] = $v
  op
  echo "limit_pre_{$v} = $&v(vpre)"
end
alter @vnp[dc] = 0
.endc
.end
