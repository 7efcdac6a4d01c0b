# Preamp OTA and bias block runs

The preamp OTA (lecbio_ota_pre) is a current-mirror OTA with an sg13_hv_pmos input pair of 1000 um by 1.5 um in 100 fingers per side, 120 nA per side from a 240 nA PMOS tail. The NMOS mirrors and the PMOS mirror are long-channel units of 24 nA. Each output leg has five units, and MODE enables four of them through their gates, so the mirror ratio is 1 in high mode and 0.2 in low mode. Both output legs are cascoded by weak-inversion devices. The bias block (lecbio_bias) copies every current from IREF through a thick-oxide NMOS mirror and makes VREF from a diode-connected replica of the input device at 46 times its current density.

The figures in this note come from the runs recorded in doc/runs/results, written by `make runs`, on the schematic with estimated wire loads. Each run is `signoff sim benches/blocks/ota_pre.toml BENCH --corner CORNER` at tt, slow_cold and fast_hot. The operating-point and open-loop benches were also run at 0 C, 70 C, 1.08 V and 1.32 V on each corner with `--at temp=0,70 --at vdd=1.08,1.32`. The noise bench was run at the three corners only.

Each long mirror device is a series stack of 10 um devices (lecbio_ota_pre_nunit and lecbio_ota_pre_punit, and the diode stacks of lecbio_bias). benches/blocks/ota_pre_op.sp reads a stack's saturation margin on its top device and a leg's current as the sum of its units. The operating-point, open-loop and noise runs were recorded at commit 11e3114, after the cascode bias change, and the others at commit dc31521.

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
| VCM | bias | VDD/2 from two matched PMOS diodes, 1.5 to 13.9 nA in the stack |
| IPR | bias | sinks 10 nA |
| IB2 | bias | sinks 20 nA |

A 10 nA load on VREF lowers it by 6.5 mV at tt and by 5.8 to 7.6 mV over all conditions in benches/blocks/ota_pre_op.sp.

## Open-loop gain and tail headroom

The gain bench holds OUT at VREF with a 1e18 H servo inductor to MINUS, drives PLUS through a 1 F bench capacitor, and loads OUT with 25 pF of cap_cmim. Gain is read at 0.1 mHz. The tail VSD comes from benches/blocks/ota_pre_op.sp at the same conditions.

| Corner and condition | VREF (V) | Gain high (dB) | Gain low (dB) | Tail VSD (V) |
|---|---|---|---|---|
| tt | 0.637 | 87.3 | 86.2 | 0.154 |
| slow_cold | 0.426 | 86.9 | 84.6 | 0.140 |
| fast_hot | 0.877 | 82.3 | 74.7 | 0.178 |
| tt, 0 C, 1.08 V | 0.477 | 87.3 | 87.0 | 0.139 |
| tt, 0 C, 1.32 V | 0.717 | 89.7 | 88.7 | 0.139 |
| tt, 70 C, 1.08 V | 0.587 | 83.3 | 79.5 | 0.179 |
| tt, 70 C, 1.32 V | 0.827 | 85.4 | 80.4 | 0.179 |
| slow, 0 C, 1.32 V | 0.666 | 88.8 | 88.7 | 0.140 |
| slow, 70 C, 1.08 V | 0.538 | 83.1 | 80.2 | 0.181 |
| slow, 70 C, 1.32 V | 0.778 | 85.2 | 81.9 | 0.181 |
| fast, 0 C, 1.08 V | 0.528 | 85.1 | 84.6 | 0.138 |
| fast, 0 C, 1.32 V | 0.768 | 88.0 | 85.0 | 0.138 |
| fast, 70 C, 1.08 V | 0.637 | 80.8 | 75.3 | 0.178 |

The slow_cold and fast_hot rows already stand for slow at 0 C and 1.08 V and for fast at 70 C and 1.32 V. Gain is 74.7 dB or more everywhere, against the 66 dB budget in the front end architecture (Budgets), and the stacks gave 4 to 10 dB more than the long single devices. The tail VSD is 0.138 V or more. The saturation margin (VDS minus VDSAT) of the top device of the NMOS output stacks (XM5, XM6A to XM6D, XM8A to XM8E) is 5.3 mV or more, lowest at fast, 0 C, 1.08 V, and that of the PMOS output stacks (XM11, XM12A to XM12D) 15.0 mV or more, lowest at fast and 0 C. The cascodes keep 12.5 mV or more (XM13 at fast_hot) and 19.5 mV or more (XM9 at slow, 70 C, 1.08 V), so every leg is in saturation, as the front end architecture asks. Every other device keeps 14 mV or more. An earlier cascode bias left the PMOS output stacks 18 to 21 mV and the NMOS ones up to 9 mV below saturation at fast_hot (doc/failures.md).

## Transconductance, input capacitance and mirror poles

These come from benches/blocks/ota_pre_ol.sp. Gm is read at 10 Hz with OUT shorted to AC ground through a probe. The input capacitance is read at 100 Hz with the other input at AC ground. A mirror pole is where the impedance of its node falls by 3 dB.

| Figure | tt | slow_cold | fast_hot | Range over all conditions |
|---|---|---|---|---|
| Gm high (uS) | 2.90 | 3.23 | 2.40 | 2.39 to 3.24 |
| Gm low (uS) | 0.583 | 0.647 | 0.487 | 0.485 to 0.650 |
| Gm ratio | 4.97 | 4.99 | 4.93 | 4.93 to 4.99 |
| PLUS capacitance (pF) | 1.61 | 1.55 | 1.69 | 1.55 to 1.69 |
| MINUS capacitance (pF) | 1.59 | 1.54 | 1.65 | 1.54 to 1.65 |
| Lowest mirror pole (kHz) | 25.3 | 27.5 | 22.2 | 22.1 to 27.6 |

Gm follows 1/(n UT), so it falls by 23 to 24 % from 0 C to 70 C at every process corner, and by about 15 % from 27 C to 70 C at tt.

## Noise

benches/blocks/ota_pre_noise.sp runs .noise from 1 to 150 Hz in high mode with the same servo, whose inductors and capacitors are noiseless. Flicker noise is included.

| Corner and condition | 1 Hz (nV/rtHz) | 100 Hz (nV/rtHz) | 1 to 150 Hz (uVrms) |
|---|---|---|---|
| tt | 1182 | 182 | 3.19 |
| slow_cold | 1135 | 167 | 2.99 |
| fast_hot | 1282 | 211 | 3.58 |

The noise bench was not run at the 0 C, 70 C, 1.08 V and 1.32 V conditions, so there is no noise figure for them.

The OTA misses the noise budget of the front end architecture (Budgets), which is 2.6 uVrms at tt and 3.5 uVrms at 70 C, by 0.6 uVrms at tt. At fast_hot, the only 70 C point that was run, it gives 3.58 uVrms and misses the 70 C figure by 0.08 uVrms. The bench prints only the total, so a split between the input pair and the mirror flicker was not run. Longer mirror devices would lower the mirror flicker only by moving the mirror poles below 20 kHz, and narrower ones would push VDSAT past the headroom.

## Supply currents

These come from benches/blocks/ota_pre_op.sp. The bias current excludes IREF and the currents sunk through IPR and IB2. The whole VDD current is also taken from a 200 us transient.

| Figure | tt | slow_cold | fast_hot |
|---|---|---|---|
| OTA, high mode (uA) | 0.473 | 0.474 | 0.466 |
| OTA, low mode (uA) | 0.380 | 0.380 | 0.375 |
| Bias (uA) | 0.127 | 0.122 | 0.140 |
| VDD total from the transient, high mode (uA) | 0.731 | 0.726 | 0.737 |
| IPR sink (nA) | 10.03 | 9.99 | 10.06 |
| IB2 sink (nA) | 20.06 | 19.98 | 20.13 |

The bias current stays between 0.122 and 0.140 uA over all conditions.

## What was not run

Mismatch samples, the closed preamp loop, the output swing of plus or minus 0.1 V about VREF, and the start of the block from power-up were not run here. The noise bench was not run at the 0 C, 70 C, 1.08 V and 1.32 V conditions, and a per-device noise breakdown was not run.
