# Second stage and its Miller OTA

lecbio_stage2 is an inverting capacitive amplifier of 6, 12, 18 or 24 dB, set by the static pins GAIN1 and GAIN0. Four 4 pF cap_cmim units from IN meet at the inverting input of lecbio_ota_miller with a feedback capacitor of 1, 1, 2 and 4 pF units (see Gain code below). The block runs recorded in this note were made before the gain code, when the feedback capacitor was one 4 pF unit from FB. Each unit has its top plate on the low-impedance side, on IN, FB and VSS. A pseudo-resistor pair across the feedback unit holds the DC level, and the non-inverting input sits at VCM through a lecbio_pseudores and a 4 pF unit to VSS. That balancing pair takes the gate current of the other input device, so the two drops cancel at OUT.

lecbio_ota_miller is a two-stage OTA. An sg13_lv_nmos input pair of 0.5 um by 1 um (gate tunnelling of a few fA) with a PMOS mirror load drives a PMOS common-source output of about 80 nA. A 1.5 pF cap_cmim with a 650 kOhm rhigh nulling resistor compensates it. All its bias is copied from the 20 nA that the bias block sinks from IB.

The figures in this note come from the runs recorded in doc/runs/results, written by `make runs`, on the schematic. Each run is `signoff sim benches/blocks/stage2.toml BENCH --corner CORNER` at tt, slow_cold and fast_hot. The benches stand in for the bias block with an ideal 20 nA sink on IB and a source at VDD/2 on VCM. They set VG2 with a bench source that a bisection in the deck adjusts until a lecbio_pseudores probe reads 1 TOhm at 1 uHz (R = 1/real(I)), which is what a tracking gate bias gives.

## Ports

| Block | Port | Direction | What it needs |
|---|---|---|---|
| lecbio_ota_miller | VDD, VSS | supply | 1.08 to 1.32 V, 107 to 136 nA beyond IB |
| lecbio_ota_miller | PLUS, MINUS | analog in | near VDD/2, gates of 0.5 um2 |
| lecbio_ota_miller | OUT | analog out | class A, 80 nA, into 4 pF and the feedback network |
| lecbio_ota_miller | IB | current | 20 nA sunk by the bias block, rests 0.70 V (slow_cold) to 1.10 V (fast_hot) |
| lecbio_stage2 | IN | analog in | the preamp output, 16 pF to the inverting input |
| lecbio_stage2 | OUT | analog out | to the ADC (4 pF), centred on VCM |
| lecbio_stage2 | FB | analog in | feedback return, joined to OUT except where a loop-gain bench opens it |
| lecbio_stage2 | VCM | in | driven, about VDD/2, no DC current beyond a few pA |
| lecbio_stage2 | VG2 | in | pseudo-resistor gate bias for 1 TOhm per pair, 0.23 V (slow_cold) to 0.63 V (fast_hot), no DC current |
| lecbio_stage2 | IB | current | as for lecbio_ota_miller |

The cells are lecbio_ota_miller and lecbio_pseudores. The stage2_ac, stage2_large and stage2_swing decks include spice/lecbio_stage2.sp and tie FB to OUT. The stage2_loop deck includes it too and opens FB with a probe. The miller_ol deck includes spice/lecbio_ota_miller.sp only.

## Results

| Figure | tt | slow_cold | fast_hot | Bench | Target |
|---|---|---|---|---|---|
| OTA current beyond IB (nA) | 116 | 107 | 136 | benches/blocks/miller_ol.sp | about 130 at tt |
| OTA open-loop gain (dB) | 66.1 | 66.0 | 65.0 | benches/blocks/miller_ol.sp | |
| OTA unity-gain frequency into 4 pF (kHz) | 36.5 | 32.3 | 43.5 | benches/blocks/miller_ol.sp | |
| midband gain at 10 Hz (dB) | 12.02 | 12.02 | 12.015 | benches/blocks/stage2_ac.sp | 12.04 within 0.1 |
| closed-loop bandwidth (kHz) | 9.06 | 7.62 | 11.5 | benches/blocks/stage2_ac.sp | at least 3 |
| high-pass corner (Hz) | 0.041 | 0.034 | 0.122 | benches/blocks/stage2_ac.sp | near 0.04 at tt, at most 0.5 |
| OUT DC level less VCM (mV) | -0.34 | -0.17 | 6.2 | benches/blocks/stage2_ac.sp | within 30 |
| phase margin of the stage-2 loop (deg) | 77.9 | 80.7 | 75.1 | benches/blocks/stage2_loop.sp | at least 60 |
| loop unity-gain frequency (kHz) | 16.0 | 14.0 | 19.4 | benches/blocks/stage2_loop.sp | |
| OUT mean shift, 100 mV peak at 10 Hz (mV) | -0.38 | 0.77 | -1.7 | benches/blocks/stage2_large.sp | within 30 |
| distortion, 100 mV peak at 10 Hz (%) | 0.022 | 0.023 | 0.035 | benches/blocks/stage2_large.sp | |
| OUT lowest and highest, full-scale sine (V) | 0.136, 1.063 | 0.138, 0.944 | 0.134, 1.183 | benches/blocks/stage2_swing.sp | 0.13 and VDD less 0.13 |
| distortion, full-scale sine (%) | 0.025 | 0.023 | 0.036 | benches/blocks/stage2_swing.sp | |

The swing bench sets the input peak to (VDD/2 - 0.13 V)/4, so the output peaks fall 4 to 8 mV short of the targets. Most of that is the preamp stand-in's attenuation, because the mean shift is under 2 mV. The distortion stays under 0.04 %, so the output does not clip there.

stage2_ac and stage2_loop were also run at temp 0 and 70 C with vdd 1.08 and 1.32 V on each corner. Over those twelve runs the gain lies between 12.010 and 12.025 dB, the bandwidth between 6.85 and 12.1 kHz, the high-pass corner between 0.034 Hz (slow_cold, 0 C, 1.08 V) and 0.122 Hz (fast_hot, 70 C, 1.32 V), the OUT level within 6.2 mV of VCM, and the phase margin between 75.1 and 80.7 deg.

Lowering gmin from 1e-15 S to 1e-17 S moves the high-pass corner by less than 0.001 % in every stage2_ac run. The default gmin of 1e-12 S would reach the pair, so stage2_ac, stage2_loop, stage2_large and stage2_swing set gmin to 1e-15 S in their decks, and miller_ol sets none. The front end's own sign-off benches run at 1e-16 S, but these block runs use the value in each deck. At 1e-15 S the probe needs VG2 = 0.407 V for 1 TOhm at tt. No deck searches VG2 at 1e-12 S, so that case was not run.

## Large-signal output mean

With lecbio_pseudores itself across C_f2 (gates on VG2, wells on VCM) the pair conducts far more with OUT above VCM than below it. benches/blocks/stage2_large.sp at tt on that earlier revision moved the OUT mean by -291 mV, clipped the troughs at VSS and gave 9.2 % distortion. Those figures come from a run of that earlier revision, which was not run again for the recorded results.

The feedback pair is now two devices inside lecbio_stage2. The device on the inverting side keeps its gate on VG2 and its well on VCM. The device on the output side has its well on FB and its gate on FB less (VCM - VG2). A level shift makes that voltage. A replica of a hundred pair units with its source at VCM and its gate on VG2 sets a current of a few pA. An sg13_hv_nmos mirror copies it into a diode-connected replica whose source sits at FB. Both devices then see the same gate and well bias whatever the swing, and the mean shift falls to the values in the table. Both devices copy the geometry of lecbio_pseudores (0.3 um by 10 um), so the variant must follow any change to that cell.

## Gain code

| Code (GAIN1 GAIN0) | C_f2 in use | Stage-2 gain | Front end gain |
|---|---|---|---|
| 00 | 8 pF | 6 dB | 46 dB |
| 01 | 4 pF | 12 dB | 52 dB |
| 10 | 2 pF | 18 dB | 58 dB |
| 11 | 1 pF | 24 dB | 64 dB |

Each C_f2 unit keeps its bottom plate on INV. Its top plate goes through an LV transmission gate to FB while the unit is in use and through a minimum one to VCM while it is not, so no switch touches INV and a unit out of use holds only the DC level of the plate it left. U1 never leaves FB, and its gate is tied on so that every unit has the same series device. The decode is static CMOS from the two pins, in lecbio_stage2 for the plate switches and in lecbio_prbias for the gate-bias replica, which grows with the code in groups of 4, 4, 8 and 16 fingers so that the feedback pair's resistance times the C_f2 in use stays put. The balancing pair on NINP shares VG2 and follows. Because VCM carries half the supply ripple, NINP takes 0.78 pF of its capacitance from VCM, which cancels the ripple that the unit out of use brings onto INV at code 01 (doc/failures.md).

The block benches in benches/blocks/ tie code 01 and set VG2 for 1 TOhm per pair, and they have not been run again since the gain code was built. The gain, corners, high-pass corner and supply rejection of the whole front end at every code come from the sign-off's gain_codes bench, its stage-2 phase margins at every code from the loop bench, and its step at a code change from the code_change bench.

## Limits of these benches

benches/blocks/stage2_loop.sp opens the feedback return FB of lecbio_stage2 with a voltage probe and a current probe and takes the loop gain by Tian's method from two AC runs, so the block's own feedback network and level shift are in the loop. No mismatch samples were run, and nothing here has been extracted.
