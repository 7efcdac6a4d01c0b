# Crossings of the specification's ranges

The three sign-off corners pair slow transistors with cold, low supply and slow passives, and fast transistors with hot, high supply and fast passives. The specification asks you to run each block's shortest bench once more, outside CI, at the crossings that its ranges also allow, before the corners count as closed. These are slow and cold, fast and hot at the low supply, and the passives against the transistors at both temperature ends.

| Crossing | Transistors | Temperature (C) | VDD (V) | Resistors, capacitors, HBT |
|---|---|---|---|---|
| ss_cold | ss | 0 | 1.08 | wcs |
| ff_hot_low | ff | 70 | 1.08 | bcs |
| ss_bcs_cold | ss | 0 | 1.2 | bcs |
| ss_bcs_hot | ss | 70 | 1.2 | bcs |
| ff_wcs_cold | ff | 0 | 1.2 | wcs |
| ff_wcs_hot | ff | 70 | 1.2 | wcs |

ss_cold has the settings of the sign-off's slow_cold corner, and ff_hot_low those of fast_hot at 1.08 V, which the sign-off's ac rows already reach through their temperature and supply conditions. The block benches had not been run at either on the stacked netlist.

benches/crossings.toml holds these corners and the leaf cells of the sign-off configuration, with the same simulator options. It has no rows, so it judges nothing and only prints. `make crossings` runs each bench once at each crossing with `signoff sim benches/crossings.toml BENCH --corner CROSSING -j 1` and records the output, command lines and failures included, in doc/runs/results/crossings.txt. Every figure below comes from that run at commit dc31521 unless it names another. The whole front end's figures come from the extracted preamp core with the other blocks as schematics, and the block benches simulate each block's schematic alone. No run failed.

The benches are the shortest of each block and the front end's ac bench.

| Block | Bench | What it gives |
|---|---|---|
| whole front end | benches/ac.sp | gain, upper corners and high-pass corner in both modes |
| lecbio_ota_pre, lecbio_bias | benches/blocks/ota_pre_op.sp | levels, currents and saturation margins at the resting point |
| lecbio_pseudores, lecbio_prbias | benches/blocks/pseudores_gmin.sp | pseudo-resistance of each pair at its tracking gate bias |
| lecbio_ota_miller | benches/blocks/miller_ol.sp | open-loop gain, unity-gain frequency and phase margin into 4 pF |
| lecbio_stage2 | benches/blocks/stage2_ac.sp | closed-loop gain, band and OUT level |

## Whole front end

The specification's limits are 51 to 53 dB of gain, 30 to 60 Hz and 150 to 300 Hz for the upper corner in low and high mode, and at most 0.5 Hz for the high-pass corner at the default VCTRL. The high-pass corner is fhp_hz of the ac bench, taken in low mode.

| Crossing | Gain low (dB) | Gain high (dB) | Upper corner low (Hz) | Upper corner high (Hz) | High-pass corner (Hz) |
|---|---|---|---|---|---|
| ss_cold | 52.06 | 52.06 | 45.1 | 222.7 | 0.064 |
| ff_hot_low | 51.98 | 51.99 | 40.3 | 196.8 | 0.120 |
| ss_bcs_cold | 52.09 | 52.09 | 53.0 | 263.1 | 0.078 |
| ss_bcs_hot | 52.05 | 52.07 | 40.8 | 201.9 | 0.087 |
| ff_wcs_cold | 52.06 | 52.04 | 44.9 | 219.9 | 0.071 |
| ff_wcs_hot | 51.96 | 52.00 | 34.5 | 167.5 | 0.111 |

Every crossing meets every limit. The passives against the transistors widen the upper corner's spread a little beyond the 34.7 to 52.9 Hz and 171.4 to 259.4 Hz of the sign-off run in the Results table of the lecbio overview. ss_bcs_cold gives the highest corners (53.0 and 263.1 Hz) and ff_wcs_hot the lowest (34.5 and 167.5 Hz), which leaves 4.5 Hz of margin to 30 Hz and 17.5 Hz to 150 Hz. The supply rejection at 50 Hz (psrr_db, no row) lies between 71.0 dB (ff_wcs_hot) and 88.5 dB (ss_cold).

## Preamp OTA and bias

The margin is VDS less VDSAT. For a series stack it is the margin of the top device, the one at the stack's drain, because the lower devices of a stack run below saturation by design. The currents of a leg are the sum of its units, one device of each stack.

| Crossing | VREF (V) | Tail VSD (V) | OTA high mode (uA) | Bias (uA) | Lowest margins (mV) |
|---|---|---|---|---|---|
| ss_cold | 0.426 | 0.140 | 0.474 | 0.122 | XM7 35.1, XM11 50.9, XM5 60.5 |
| ff_hot_low | 0.637 | 0.178 | 0.465 | 0.133 | XM8A 6.9, XM5 10.2, XM13 12.7, XM11 25.2 |
| ss_bcs_cold | 0.546 | 0.140 | 0.475 | 0.123 | XM11 51.1, XM5 64.2 |
| ss_bcs_hot | 0.658 | 0.181 | 0.477 | 0.124 | XM11 60.6, XM8A 66.2, XM13 67.2 |
| ff_wcs_cold | 0.648 | 0.138 | 0.467 | 0.133 | XM8A 7.9, XM5 8.3, XM11 15.2 |
| ff_wcs_hot | 0.757 | 0.178 | 0.466 | 0.137 | XM8A 10.1, XM13 12.6, XM5 13.3 |

This table was taken again after the cascode gate diodes of lecbio_bias were resized (doc/failures.md), at commit 11e3114, with `signoff sim benches/crossings.toml ota_pre_op --corner CROSSING -j 1` at each crossing, schematic. Those six runs are not in doc/runs/results/crossings.txt, which holds the earlier run of `make crossings`. In that run the top devices of the output-leg mirror stacks left saturation at the three fast crossings: the PMOS output stacks (XM11, XM12A to XM12D) by 18 to 21 mV and the NMOS output and crossing stacks (XM5, XM6A to XM6D, XM8A to XM8E) by 2.4 to 9.0 mV. Now every leg keeps 6.9 mV or more of margin at every crossing, and the cascodes XM7, XM9 and XM13 12.6 mV or more. XM12A matches XM11 and XM6A matches XM5 to 0.1 mV in every run. The other benches of this note were not run again after the change.

## Pseudo-resistors and their gate bias

The bench reads each pair at 1 uHz with gmin at 1e-12, 1e-15 and 1e-18 S. The three readings agree to four digits in every run, and the table gives the one at 1e-15 S. The budget of the front end architecture (Budgets) for the preamp pair is 2.3 TOhm to 0.2 POhm, and the second-stage pair is set for about 1 TOhm.

| Crossing | Preamp pair (TOhm) | Second-stage pair (TOhm) | Pair with its gate at VDD (TOhm) |
|---|---|---|---|
| ss_cold | 15.7 | 0.936 | 1945 |
| ff_hot_low | 12.0 | 1.196 | 41.8 |
| ss_bcs_cold | 15.7 | 0.939 | 1945 |
| ss_bcs_hot | 12.3 | 1.103 | 48.3 |
| ff_wcs_cold | 17.1 | 1.031 | 1940 |
| ff_wcs_hot | 11.8 | 1.205 | 41.8 |

Both pairs stay within their targets at every crossing.

## Second stage and its Miller OTA

The stage-2 bench sets VG2 by its own bisection for 1 TOhm and holds its gmin at 1e-15 S in the deck. The budget is at least 3 kHz of closed-loop bandwidth, OUT within 30 mV of VCM, and 60 deg of phase margin.

| Crossing | OTA gain (dB) | OTA unity gain (kHz) | OTA phase margin, unity feedback (deg) | OTA current beyond IB (nA) | Stage gain (dB) | Bandwidth (kHz) | High-pass corner (Hz) | OUT less VCM (mV) |
|---|---|---|---|---|---|---|---|---|
| ss_cold | 65.96 | 32.3 | 79.2 | 107 | 12.020 | 7.62 | 0.034 | -0.18 |
| ff_hot_low | 63.03 | 40.7 | 68.7 | 129 | 12.010 | 10.63 | 0.082 | 3.59 |
| ss_bcs_cold | 67.15 | 40.8 | 72.9 | 111 | 12.022 | 10.09 | 0.042 | -0.18 |
| ss_bcs_hot | 64.00 | 35.2 | 69.0 | 116 | 12.014 | 8.98 | 0.044 | -0.26 |
| ff_wcs_cold | 67.61 | 37.8 | 79.5 | 118 | 12.023 | 9.12 | 0.050 | -0.45 |
| ff_wcs_hot | 64.07 | 34.8 | 74.8 | 133 | 12.013 | 8.78 | 0.082 | 4.98 |

The second stage meets its budget at every crossing. The OTA's open-loop gain falls to 63.0 dB at ff_hot_low, 2 dB under the 65.0 dB at fast_hot in the note Second stage and its Miller OTA (Results), and the stage gain still lies within 0.03 dB of 12.04 dB.

## What was not run

Each bench ran once at each crossing. The noise, cmrr, tran, loop and tune benches of the sign-off, mismatch samples and the 1.32 V end of the supply range at the passives-against-transistors crossings were not run.
