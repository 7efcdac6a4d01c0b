# Preamp OTA and bias block runs

The preamp OTA (lecbio_ota_pre) is a current-mirror OTA with an sg13_hv_pmos input pair of 1000 um by 1.5 um in 100 fingers per side, 120 nA per side from a 240 nA PMOS tail. The NMOS mirrors and the PMOS mirror are long-channel units of 24 nA. Each output leg has five units, and MODE enables four of them through their gates, so the mirror ratio is 1 in high mode and 0.2 in low mode. Both output legs are cascoded by weak-inversion devices. The bias block (lecbio_bias) copies every current from IREF through a thick-oxide NMOS mirror and makes VREF from a diode-connected replica of the input device at 46 times its current density.

The figures in this note come from the runs recorded in doc/runs/results, written by `make runs`, on the schematic with estimated wire loads. Each run is `signoff sim benches/blocks/ota_pre.toml BENCH --corner CORNER` at tt, slow_cold and fast_hot. The operating-point and open-loop benches were also run at 0 C, 70 C, 1.08 V and 1.32 V on each corner with `--at temp=0,70 --at vdd=1.08,1.32`. The noise bench was run at the three corners only.

The recorded runs predate the series stacks. Each long mirror device is now a stack of 10 um devices (lecbio_ota_pre_nunit and lecbio_ota_pre_punit, and the diode stacks of lecbio_bias), and benches/blocks/ota_pre_op.sp reads a stack's saturation margin on its top device and a leg's current as the sum of its units. The runs below were not recorded again on the stacked netlist. The note Crossings of the specification's ranges gives this bench's figures on it at the crossings.

## Ports

| Port | Block | Level or current |
|---|---|---|
| VDD, VSS | both | 1.08 to 1.32 V |
| PLUS, MINUS | ota_pre | gates of the input pair, resting at VREF |
| OUT | ota_pre | rests at VREF in the closed loop |
| MODE_BUF, MODE_INV | both | buffered MODE and its complement, from lecbio_bias |
| VTAIL, VCASN, VCASP | both | tail and cascode gate biases, from lecbio_bias, gates only |
| IREF | bias | sinks 100 nA from a source returned to VDD, rests at 0.56 to 0.72 V |
| MODE | bias | CMOS input at VDD levels, 1 selects high mode |
| VREF | bias | VDD minus 0.15 V minus the input device's VSG, rests at 0.43 to 0.88 V |
| VCM | bias | VDD/2 from two matched PMOS diodes, 1.4 to 13.6 nA in the stack |
| IPR | bias | sinks 10 nA |
| IB2 | bias | sinks 20 nA |

A 10 nA load on VREF lowers it by 6.5 mV at tt and by 5.8 to 7.6 mV over all conditions in benches/blocks/ota_pre_op.sp.

## Open-loop gain and tail headroom

The gain bench holds OUT at VREF with a 1e18 H servo inductor to MINUS, drives PLUS through a 1 F bench capacitor, and loads OUT with 25 pF of cap_cmim. Gain is read at 0.1 mHz. The tail VSD comes from benches/blocks/ota_pre_op.sp at the same conditions.

| Corner and condition | VREF (V) | Gain high (dB) | Gain low (dB) | Tail VSD (V) |
|---|---|---|---|---|
| tt | 0.637 | 77.2 | 77.4 | 0.154 |
| slow_cold | 0.426 | 76.3 | 77.0 | 0.140 |
| fast_hot | 0.876 | 76.0 | 72.0 | 0.178 |
| tt, 0 C, 1.08 V | 0.477 | 76.6 | 77.1 | 0.139 |
| tt, 0 C, 1.32 V | 0.717 | 79.2 | 79.4 | 0.139 |
| tt, 70 C, 1.08 V | 0.587 | 74.7 | 73.6 | 0.180 |
| tt, 70 C, 1.32 V | 0.827 | 77.1 | 75.3 | 0.180 |
| slow, 0 C, 1.32 V | 0.666 | 78.6 | 79.0 | 0.141 |
| slow, 70 C, 1.08 V | 0.538 | 74.3 | 73.7 | 0.181 |
| slow, 70 C, 1.32 V | 0.778 | 76.8 | 75.7 | 0.181 |
| fast, 0 C, 1.08 V | 0.527 | 76.2 | 76.4 | 0.138 |
| fast, 0 C, 1.32 V | 0.767 | 78.8 | 78.0 | 0.138 |
| fast, 70 C, 1.08 V | 0.636 | 74.2 | 71.6 | 0.178 |

The slow_cold and fast_hot rows already stand for slow at 0 C and 1.08 V and for fast at 70 C and 1.32 V. Gain is 71.6 dB or more everywhere, against the 66 dB budget in the front end architecture (Budgets). The tail VSD is 0.138 V or more. The smallest saturation margin (VDS minus VDSAT) in the OTA is 29 mV, on the PMOS mirror at fast_hot and 0 C.

## Transconductance, input capacitance and mirror poles

These come from benches/blocks/ota_pre_ol.sp. Gm is read at 10 Hz with OUT shorted to AC ground through a probe. The input capacitance is read at 100 Hz with the other input at AC ground. A mirror pole is where the impedance of its node falls by 3 dB.

| Figure | tt | slow_cold | fast_hot | Range over all conditions |
|---|---|---|---|---|
| Gm high (uS) | 2.87 | 3.17 | 2.41 | 2.40 to 3.19 |
| Gm low (uS) | 0.579 | 0.639 | 0.491 | 0.489 to 0.644 |
| Gm ratio | 4.95 | 4.97 | 4.91 | 4.91 to 4.97 |
| PLUS capacitance (pF) | 1.62 | 1.57 | 1.71 | 1.57 to 1.71 |
| MINUS capacitance (pF) | 1.60 | 1.56 | 1.66 | 1.56 to 1.66 |
| Lowest mirror pole (kHz) | 26.2 | 27.8 | 23.3 | 23.1 to 27.9 |

Gm follows 1/(n UT), so it falls by 22 to 23 % from 0 C to 70 C at every process corner, and by about 14 % from 27 C to 70 C at tt.

## Noise

benches/blocks/ota_pre_noise.sp runs .noise from 1 to 150 Hz in high mode with the same servo, whose inductors and capacitors are noiseless. Flicker noise is included.

| Corner and condition | 1 Hz (nV/rtHz) | 100 Hz (nV/rtHz) | 1 to 150 Hz (uVrms) |
|---|---|---|---|
| tt | 1150 | 181 | 3.11 |
| slow_cold | 1106 | 165 | 2.91 |
| fast_hot | 1245 | 209 | 3.49 |

The noise bench was not run at the 0 C, 70 C, 1.08 V and 1.32 V conditions, so there is no noise figure for them.

The OTA misses the noise budget of the front end architecture (Budgets), which is 2.6 uVrms at tt and 3.5 uVrms at 70 C, by 0.5 uVrms at tt. At fast_hot, the only 70 C point that was run, it gives 3.49 uVrms and stays within the 70 C figure by 0.01 uVrms. The bench prints only the total, so a split between the input pair and the mirror flicker was not run. Longer mirror devices would lower the mirror flicker only by moving the mirror poles below 20 kHz, and narrower ones would push VDSAT past the headroom.

## Supply currents

These come from benches/blocks/ota_pre_op.sp. The bias current excludes IREF and the currents sunk through IPR and IB2. The whole VDD current is also taken from a 200 us transient.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| OTA, high mode (uA) | 0.474 | 0.472 | 0.473 |
| OTA, low mode (uA) | 0.381 | 0.379 | 0.381 |
| Bias (uA) | 0.126 | 0.121 | 0.138 |
| VDD total from the transient, high mode (uA) | 0.731 | 0.723 | 0.742 |
| IPR sink (nA) | 10.03 | 9.99 | 10.07 |
| IB2 sink (nA) | 20.07 | 19.98 | 20.14 |

The bias current stays between 0.121 and 0.138 uA over all conditions.

## What was not run

Mismatch samples, the closed preamp loop, the output swing of plus or minus 0.1 V about VREF, and the start of the block from power-up were not run here. The noise bench was not run at the 0 C, 70 C, 1.08 V and 1.32 V conditions, and a per-device noise breakdown was not run.
