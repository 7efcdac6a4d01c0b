# Pseudo-resistor and its gate bias

This note gives the block results of lecbio_pseudores and lecbio_prbias. The figures in this note come from the runs recorded in doc/runs/results, written by `make runs`, on the schematic. Each run is `signoff sim benches/blocks/pseudores.toml BENCH --corner CORNER` at tt, slow_cold and fast_hot. The resistance bench was also run at 0 C, 70 C, 1.08 V and 1.32 V on each corner with `--at temp=0,70 --at vdd=1.08,1.32`. In each bench VREF comes from a stand-in (VDD less 0.15 V less the VSG of a 1000 um by 1.5 um sg13_hv_pmos at 120 nA), VCM from VDD/2 through 100 kOhm, and IPR from a 10 nA bench sink. Each gate bias drives two pairs.

The stand-in now has 100 fingers of 10 um, inside the kit model's range, where the recorded runs had 50 fingers of 20 um, and the long devices of lecbio_prbias are now series stacks of 10 um devices. The recorded runs predate both changes and were not run again. The note Crossings of the specification's ranges gives the pseudo-resistance on the stacked netlist at the crossings.

## Ports

| Block | Port | Direction | What it needs |
|---|---|---|---|
| lecbio_pseudores | A, B | analog | the two ends, resting at the well level |
| lecbio_pseudores | VG | in | gate bias from lecbio_prbias, no DC current |
| lecbio_pseudores | VW | in | a driven node (VREF or VCM), never a floating one |
| lecbio_prbias | VDD, VSS | supply | 1.08 to 1.32 V, about 11.1 nA |
| lecbio_prbias | VCTRL | analog in | VSS to VDD, default VSS, no DC current |
| lecbio_prbias | VREF | in | driven reference, sources 1.2 to 4.1 pA at the default |
| lecbio_prbias | VCM | in | driven reference, sources 1.3 to 1.4 pA at the default |
| lecbio_prbias | IPR | current | 10 nA sunk by the bias block, rests 0.47 V (slow_cold) to 0.93 V (fast_hot) |
| lecbio_prbias | VG1 | out | gate of the preamp pairs, wells at VREF, rests 0.21 V (slow_cold) to 1.02 V (fast_hot) |
| lecbio_prbias | VG2 | out | gate of the second-stage pairs, wells at VCM, rests 0.23 V (slow_cold) to 0.64 V (fast_hot) |

The levels and currents in this table come from benches/blocks/pseudores_r_vctrl.sp at tt, slow_cold and fast_hot, schematic. With VCTRL at VDD, the same bench gives a VREF current of 29.4 pA at tt, 27.8 pA at slow_cold and 32.3 pA at fast_hot.

## How to set VCTRL

You tie VCTRL to VSS for the default, a preamp high-pass near 0.05 Hz. Raising VCTRL through VCM steers the 1 nA tail onto the 50 pA floor, so at VDD the bias current is 21 times the default. The bench prints the high-pass corners only at the default, but each corner scales as the inverse of the resistance, so at VDD it rises by the tuning ratio given below, 22.8 times for the preamp and 23.1 times for the second stage at tt. The control law is steep around VCM, so you use the pin as a two-level setting or drive it finely near VCM. Both ends depend only on device ratios, which is why the default is referred to VSS.

## Default resistance over corners and conditions

| Figure | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|
| r_pre_tohm, nominal | 16.3 | 14.6 | 10.8 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_pre_tohm, 0 C 1.08 V | 15.3 | 14.6 | 16.0 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_pre_tohm, 0 C 1.32 V | 15.3 | 14.7 | 16.0 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_pre_tohm, 70 C 1.08 V | 11.7 | 11.7 | 11.5 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_pre_tohm, 70 C 1.32 V | 11.7 | 11.7 | 10.8 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_stage2_tohm, nominal | 0.99 | 0.87 | 1.13 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_stage2_tohm, 0 C 1.08 V | 0.91 | 0.87 | 0.96 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_stage2_tohm, 0 C 1.32 V | 0.92 | 0.88 | 0.97 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_stage2_tohm, 70 C 1.08 V | 1.07 | 1.03 | 1.12 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_stage2_tohm, 70 C 1.32 V | 1.08 | 1.03 | 1.13 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| idd_na, nominal | 11.06 | 11.05 | 11.07 | benches/blocks/pseudores_r_vctrl.sp | schematic |

The preamp pair stays between 10.8 and 16.3 TOhm, a spread of 1.51 times, and the second-stage pair between 0.87 and 1.13 TOhm, a spread of 1.29 times. At tt the preamp corner with 200 fF is 0.049 Hz (fhp_pre_hz) and the second-stage corner with 4 pF is 0.040 Hz (fhp_stage2_hz), from the same bench. The supply current is 10 nA for IPR plus about 1.06 nA of its own at every point above.

## Resistance against VCTRL

Values are in TOhm, from benches/blocks/pseudores_r_vctrl.sp at each nominal corner, schematic. The last row is VCTRL at VDD, which is 1.2 V at tt, 1.08 V at slow_cold and 1.32 V at fast_hot.

| VCTRL (V) | pre tt | pre slow_cold | pre fast_hot | stage2 tt | stage2 slow_cold | stage2 fast_hot |
|---|---|---|---|---|---|---|
| 0 | 16.3 | 14.6 | 10.8 | 0.99 | 0.87 | 1.13 |
| 0.3 | 16.1 | 14.2 | 10.7 | 0.97 | 0.84 | 1.11 |
| 0.4 | 14.0 | 9.9 | 10.2 | 0.85 | 0.59 | 1.03 |
| 0.45 | 10.6 | 5.4 | 9.3 | 0.64 | 0.32 | 0.89 |
| 0.5 | 6.0 | 2.3 | 7.6 | 0.36 | 0.13 | 0.65 |
| 0.55 | 2.8 | 1.09 | 5.1 | 0.17 | 0.065 | 0.39 |
| 0.6 | 1.37 | 0.75 | 2.9 | 0.082 | 0.046 | 0.20 |
| 0.65 | 0.91 | 0.66 | 1.65 | 0.055 | 0.041 | 0.11 |
| 0.7 | 0.77 | 0.64 | 1.11 | 0.046 | 0.039 | 0.070 |
| 0.8 | 0.72 | 0.63 | 0.84 | 0.043 | 0.039 | 0.053 |
| VDD | 0.72 | 0.63 | 0.81 | 0.043 | 0.039 | 0.050 |

| Figure | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|
| tune_ratio_pre, nominal | 22.8 | 23.3 | 13.4 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| tune_ratio_pre, least over 0/70 C and 1.08/1.32 V | 14.8 | 15.1 | 13.4 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| tune_ratio_stage2, least over the same | 22.0 | 21.6 | 22.4 | benches/blocks/pseudores_r_vctrl.sp | schematic |

The tuning ratios are the default resistance over the resistance with VCTRL at VDD. At 0 C every ratio lies between 22.5 and 23.9, but at 70 C the preamp ratio falls to between 13.4 and 15.1, while the second-stage ratio stays at 21.6 or more.

## gmin and the model floor

| Figure | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|
| r_pre_tohm, gmin 1e-12 | 16.313 | 14.645 | 10.771 | benches/blocks/pseudores_gmin.sp | schematic |
| r_pre_tohm, gmin 1e-15 | 16.313 | 14.645 | 10.771 | benches/blocks/pseudores_gmin.sp | schematic |
| r_pre_tohm, gmin 1e-18 | 16.312 | 14.645 | 10.771 | benches/blocks/pseudores_gmin.sp | schematic |
| r_stage2_tohm, gmin 1e-12 to 1e-18 | 0.989 | 0.873 | 1.130 | benches/blocks/pseudores_gmin.sp | schematic |
| r_off_tohm, gate at VDD | 1191 | 1945 | 41.8 | benches/blocks/pseudores_gmin.sp | schematic |

Lowering gmin moves no resistance by more than 0.01 %. The pair with its gate at VDD shows the floor. At slow_cold it is 1.94 POhm, the fixed 1e-15 S channel shunt of PSP across each device, which ngspice's gmin never reaches. At fast_hot the floor falls to 42 TOhm, set by the terminal junctions. The preamp pair stays below 0.2 POhm by more than ten times at every point.

## Resistance with a DC offset

The offset is on B, the OTA output side, with A at the well level. The DC value is V/I, the AC value is small-signal at 1 uHz. Values in TOhm, from benches/blocks/pseudores_offset.sp, schematic.

| Offset | pre DC tt | pre AC tt | pre DC fast_hot | stage2 DC tt | stage2 AC tt | stage2 DC slow_cold | stage2 DC fast_hot |
|---|---|---|---|---|---|---|---|
| -0.4 V | 221 | 1637 | 57 | 15.3 | 1511 | 14.9 | 13.2 |
| -50 mV | 36 | 106 | 19.0 | 2.2 | 6.8 | 2.1 | 2.3 |
| +50 mV | 5.4 | 2.4 | 4.8 | 0.32 | 0.14 | 0.25 | 0.44 |
| +0.4 V | 1.3e-4 | 1.5e-5 | 4.1e-4 | 3.9e-5 | 6.9e-6 | 2.6e-5 | 8.1e-5 |

The pair conducts like two diodes. With B 0.4 V above the well, the second-stage pair passes about 10 nA (39 MOhm at tt), and 0.4 V below it passes only 26 fA. You see this asymmetry as a shift of the mean output level under a large swing.

## Junction leakage of the pair terminals

Both terminals are moved together against the well, so the channel carries nothing and the current is that of the junctions. Values in fA into the terminals, from benches/blocks/pseudores_leak.sp, schematic.

| Offset from the well | pre tt | pre slow_cold | pre fast_hot | stage2 fast_hot |
|---|---|---|---|---|
| -0.4 V | -0.19 | -0.008 | -11.2 | -12.6 |
| -50 mV | -0.038 | -0.0015 | -3.0 | -3.5 |
| +50 mV | 0.072 | 0.003 | 6.3 | 6.5 |
| +0.4 V | 515 | 20 | 65600 | 65900 |

At fast_hot (70 C) a pair leaks 11 fA with its terminals 0.4 V below the well and 3 fA at 50 mV. The same junctions set the 42 TOhm floor above.

## Gate bias settling

| Figure | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|
| vg1_err_0p5s_mv after power-up | 36.0 | 298 | 0.05 | benches/blocks/prbias_settle.sp | schematic |
| vg1_err_1s_mv after power-up | 0.0001 | 0.75 | 0.0002 | benches/blocks/prbias_settle.sp | schematic |
| vg1_overshoot_up_mv, VCTRL to VDD | 0.34 | 0.22 | 0.27 | benches/blocks/prbias_settle.sp | schematic |
| vg2_overshoot_up_mv, VCTRL to VDD | 0.85 | 0.67 | 0.84 | benches/blocks/prbias_settle.sp | schematic |

The loops settle within about 1 s of power-up and show under 1 mV of overshoot after a VCTRL step, so they are well damped at every corner.

## What was not run

No mismatch samples and no noise were run. VREF came from a stand-in, not from the bias block. A run with that stand-in 40 mV lower at slow_cold was not run. The gate bias has not yet been run with the preamp core or the second stage around it.
