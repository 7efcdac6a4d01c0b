# Pseudo-resistor and its gate bias

This note gives the block results of lecbio_pseudores and lecbio_prbias. The figures in this note come from the runs recorded in doc/runs/results, written by `make runs`, on the schematic. Each run is `signoff sim benches/blocks/pseudores.toml BENCH --corner CORNER` at tt, slow_cold and fast_hot. The resistance bench was also run at 0 C, 70 C, 1.08 V and 1.32 V on each corner with `--at temp=0,70 --at vdd=1.08,1.32`. In each bench VREF comes from a stand-in (VDD less 0.15 V less the VSG of a 1000 um by 1.5 um sg13_hv_pmos at 120 nA), VCM from VDD/2 through 100 kOhm, and IPR from a 10 nA bench sink. Each gate bias drives two pairs.

The stand-in has 100 fingers of 10 um, and the long devices of lecbio_prbias are series stacks of 10 um devices. The runs were recorded at commit dc31521.

## Ports

| Block | Port | Direction | What it needs |
|---|---|---|---|
| lecbio_pseudores | A, B | analog | the two ends, resting at the well level |
| lecbio_pseudores | VG | in | gate bias from lecbio_prbias, no DC current |
| lecbio_pseudores | VW | in | a driven node (VREF or VCM), never a floating one |
| lecbio_prbias | VDD, VSS | supply | 1.08 to 1.32 V, about 11.1 nA |
| lecbio_prbias | VCTRL | analog in | VSS to VDD, default VSS, no DC current |
| lecbio_prbias | VREF | in | driven reference, sources 1.2 to 4.0 pA at the default |
| lecbio_prbias | VCM | in | driven reference, sources 1.1 to 1.3 pA at the default |
| lecbio_prbias | IPR | current | 10 nA sunk by the bias block, rests 0.47 V (slow_cold) to 0.93 V (fast_hot) |
| lecbio_prbias | VG1 | out | gate of the preamp pairs, wells at VREF, rests 0.21 V (slow_cold) to 1.02 V (fast_hot) |
| lecbio_prbias | VG2 | out | gate of the second-stage pairs, wells at VCM, rests 0.23 V (slow_cold) to 0.64 V (fast_hot) |

The levels and currents in this table come from benches/blocks/pseudores_r_vctrl.sp at tt, slow_cold and fast_hot, schematic. With VCTRL at VDD, the same bench gives a VREF current of 26.2 pA at tt, 24.8 pA at slow_cold and 29.1 pA at fast_hot.

## How to set VCTRL

You tie VCTRL to VSS for the default, a preamp high-pass near 0.05 Hz. Raising VCTRL through VCM steers the 1 nA tail onto the 50 pA floor, so at VDD the bias current is 21 times the default. The bench prints the high-pass corners only at the default, but each corner scales as the inverse of the resistance, so at VDD it rises by the tuning ratio given below, 21.7 times for the preamp and 22.0 times for the second stage at tt. The control law is steep around VCM, so you use the pin as a two-level setting or drive it finely near VCM. Both ends depend only on device ratios, which is why the default is referred to VSS.

## Default resistance over corners and conditions

| Figure | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|
| r_pre_tohm, nominal | 17.5 | 15.7 | 11.2 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_pre_tohm, 0 C 1.08 V | 16.3 | 15.7 | 17.1 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_pre_tohm, 0 C 1.32 V | 16.4 | 15.7 | 17.1 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_pre_tohm, 70 C 1.08 V | 12.3 | 12.3 | 12.0 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_pre_tohm, 70 C 1.32 V | 12.3 | 12.3 | 11.2 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_stage2_tohm, nominal | 1.06 | 0.94 | 1.21 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_stage2_tohm, 0 C 1.08 V | 0.98 | 0.94 | 1.03 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_stage2_tohm, 0 C 1.32 V | 0.99 | 0.94 | 1.03 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_stage2_tohm, 70 C 1.08 V | 1.14 | 1.10 | 1.20 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| r_stage2_tohm, 70 C 1.32 V | 1.15 | 1.11 | 1.21 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| idd_na, nominal | 11.06 | 11.06 | 11.07 | benches/blocks/pseudores_r_vctrl.sp | schematic |

The preamp pair stays between 11.2 and 17.5 TOhm, a spread of 1.56 times, and the second-stage pair between 0.94 and 1.21 TOhm, a spread of 1.29 times. At tt the preamp corner with 200 fF is 0.046 Hz (fhp_pre_hz) and the second-stage corner with 4 pF is 0.038 Hz (fhp_stage2_hz), from the same bench. The supply current is 10 nA for IPR plus about 1.06 nA of its own at every point above.

## Resistance against VCTRL

Values are in TOhm, from benches/blocks/pseudores_r_vctrl.sp at each nominal corner, schematic. The last row is VCTRL at VDD, which is 1.2 V at tt, 1.08 V at slow_cold and 1.32 V at fast_hot.

| VCTRL (V) | pre tt | pre slow_cold | pre fast_hot | stage2 tt | stage2 slow_cold | stage2 fast_hot |
|---|---|---|---|---|---|---|
| 0 | 17.5 | 15.7 | 11.2 | 1.06 | 0.936 | 1.21 |
| 0.3 | 17.2 | 15.2 | 11.1 | 1.04 | 0.907 | 1.19 |
| 0.4 | 15.1 | 10.8 | 10.6 | 0.917 | 0.644 | 1.10 |
| 0.45 | 11.6 | 6.0 | 9.8 | 0.7 | 0.353 | 0.963 |
| 0.5 | 6.7 | 2.5 | 8.1 | 0.401 | 0.15 | 0.715 |
| 0.55 | 3.1 | 1.22 | 5.5 | 0.186 | 0.0732 | 0.426 |
| 0.6 | 1.54 | 0.846 | 3.2 | 0.0923 | 0.0513 | 0.22 |
| 0.65 | 1.03 | 0.747 | 1.83 | 0.0614 | 0.0456 | 0.119 |
| 0.7 | 0.871 | 0.722 | 1.24 | 0.0521 | 0.0441 | 0.0787 |
| 0.8 | 0.811 | 0.714 | 0.944 | 0.0485 | 0.0436 | 0.059 |
| VDD | 0.806 | 0.713 | 0.901 | 0.0482 | 0.0436 | 0.0562 |

| Figure | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|
| tune_ratio_pre, nominal | 21.7 | 22.0 | 12.4 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| tune_ratio_pre, least over 0/70 C and 1.08/1.32 V | 13.9 | 14.3 | 12.4 | benches/blocks/pseudores_r_vctrl.sp | schematic |
| tune_ratio_stage2, least over the same | 21.0 | 20.8 | 21.4 | benches/blocks/pseudores_r_vctrl.sp | schematic |

The tuning ratios are the default resistance over the resistance with VCTRL at VDD. At 0 C every ratio lies between 21.5 and 22.5, but at 70 C the preamp ratio falls to between 12.4 and 14.3, while the second-stage ratio stays at 20.8 or more.

## gmin and the model floor

| Figure | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|
| r_pre_tohm, gmin 1e-12 | 17.470 | 15.685 | 11.213 | benches/blocks/pseudores_gmin.sp | schematic |
| r_pre_tohm, gmin 1e-15 | 17.471 | 15.685 | 11.213 | benches/blocks/pseudores_gmin.sp | schematic |
| r_pre_tohm, gmin 1e-18 | 17.471 | 15.685 | 11.213 | benches/blocks/pseudores_gmin.sp | schematic |
| r_stage2_tohm, gmin 1e-12 to 1e-18 | 1.060 | 0.936 | 1.210 | benches/blocks/pseudores_gmin.sp | schematic |
| r_off_tohm, gate at VDD | 1191 | 1945 | 41.84 | benches/blocks/pseudores_gmin.sp | schematic |

Lowering gmin moves no resistance by more than 0.01 %. The pair with its gate at VDD shows the floor. At slow_cold it is 1.95 POhm, the fixed 1e-15 S channel shunt of PSP across each device, which ngspice's gmin never reaches. At fast_hot the floor falls to 42 TOhm, set by the terminal junctions. The preamp pair stays below 0.2 POhm by more than ten times at every point.

## Resistance with a DC offset

The offset is on B, the OTA output side, with A at the well level. The DC value is V/I, the AC value is small-signal at 1 uHz. Values in TOhm, from benches/blocks/pseudores_offset.sp, schematic.

| Offset | pre DC tt | pre AC tt | pre DC fast_hot | stage2 DC tt | stage2 AC tt | stage2 DC slow_cold | stage2 DC fast_hot |
|---|---|---|---|---|---|---|---|
| -0.4 V | 235 | 1637 | 58.0 | 16.4 | 1525 | 15.9 | 14.0 |
| -50 mV | 38.9 | 113 | 19.7 | 2.4 | 7.3 | 2.3 | 2.5 |
| +50 mV | 5.8 | 2.6 | 5.0 | 0.35 | 0.15 | 0.27 | 0.47 |
| +0.4 V | 0.00014 | 1.6e-05 | 0.00043 | 4e-05 | 7e-06 | 2.6e-05 | 8.3e-05 |

The pair conducts like two diodes. With B 0.4 V above the well, the second-stage pair passes about 10 nA (39 MOhm at tt), and 0.4 V below it passes only 24 fA. You see this asymmetry as a shift of the mean output level under a large swing.

## Junction leakage of the pair terminals

Both terminals are moved together against the well, so the channel carries nothing and the current is that of the junctions. Values in fA into the terminals, from benches/blocks/pseudores_leak.sp, schematic.

| Offset from the well | pre tt | pre slow_cold | pre fast_hot | stage2 fast_hot |
|---|---|---|---|---|
| -0.4 V | -0.19 | -0.0079 | -11.2 | -12.6 |
| -50 mV | -0.038 | -0.0015 | -3 | -3.5 |
| +50 mV | 0.072 | 0.0029 | 6.2 | 6.5 |
| +0.4 V | 515 | 20.2 | 65613 | 65868 |

At fast_hot (70 C) a pair leaks 11 fA with its terminals 0.4 V below the well and 3 fA at 50 mV. The same junctions set the 42 TOhm floor above.

## Gate bias settling

| Figure | tt | slow_cold | fast_hot | Bench | Netlist |
|---|---|---|---|---|---|
| vg1_err_0p5s_mv after power-up | 55.8 | 324 | 0.097 | benches/blocks/prbias_settle.sp | schematic |
| vg1_err_1s_mv after power-up | 0.0022 | 3.23 | 0.00011 | benches/blocks/prbias_settle.sp | schematic |
| vg1_overshoot_up_mv, VCTRL to VDD | 0.21 | 0.13 | 0.15 | benches/blocks/prbias_settle.sp | schematic |
| vg2_overshoot_up_mv, VCTRL to VDD | 0.57 | 0.49 | 0.61 | benches/blocks/prbias_settle.sp | schematic |

The loops settle within about 1 s of power-up, to 3.2 mV of VG1 at slow_cold and far less elsewhere, and show under 1 mV of overshoot after a VCTRL step, so they are well damped at every corner.

## What was not run

No mismatch samples and no noise were run. VREF came from a stand-in, not from the bias block. A run with that stand-in 40 mV lower at slow_cold was not run. The gate bias has not yet been run with the preamp core or the second stage around it.
