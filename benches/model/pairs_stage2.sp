lecbio model fit, second-stage pseudo-resistor pair and output limit

* bias blocks as in lecbio_frontend
VDD vdd 0 {vdd}
IREF vdd iref 100n
Vmode mode 0 {vdd}
Vctrl vctrl 0 0
Vgain1 gain1 0 0
Vgain0 gain0 0 {vdd}
Xbias vdd 0 iref mode vref vcm ipr ib2 mode_buf mode_inv vtail vcasn vcasp lecbio_bias
Xprbias vdd 0 vctrl vref vcm ipr gain1 gain0 vg1 vg2 lecbio_prbias

* second stage, its summing node and FB held by sources
Vin2 in2 vref dc 0
Xs2 vdd 0 in2 out fb2 vcm vg2 ib2 gain1 gain0 0 vdd 0 vdd lecbio_stage2
Vfb2 fb2 vcm dc 0
Vinv xs2.inv vcm dc 0
XCadc out 0 cap_cmim w=51.6u l=51.6u

.control
set noaskquit
let vsup = @vdd[dc]
set supply = "$&vsup"

* each gain code
foreach code 00 01 10 11
  * code pins, GAIN1 the first digit
  let level1 = 0
  let level0 = 0
  if $code > 9
    let level1 = vsup
  end
  if $code = 1
    let level0 = vsup
  end
  if $code = 11
    let level0 = vsup
  end
  alter @vgain1[dc] = level1
  alter @vgain0[dc] = level0

  * pair at the default VCTRL, the summing node held off balance
  * The node current is the one that the holding source takes, so it is the pair's current
  * together with every junction on the node.
  foreach v -0.3 -0.1 0.1 0.3
    alter @vinv[dc] = $v
    op
    echo "pair_2_{$code}_{$v} = $&i(vinv)"
  end
  alter @vinv[dc] = 0

  * the pair with its output end moved instead
  foreach v -0.3 0.3
    alter @vfb2[dc] = $v
    op
    echo "pair_2_far_{$code}_{$v} = $&i(vinv)"
  end
  alter @vfb2[dc] = 0
end

* output limits at code 01, the stage driven 0.3 V past balance
alter @vgain1[dc] = 0
alter @vgain0[dc] = vsup
foreach v -0.3 0.3
  alter @vinv[dc] = $v
  op
  echo "limit_out_{$v} = $&v(out)"
end
alter @vinv[dc] = 0
.endc
.end
