# Output offsets over mismatch samples

At rest the preamp output VPRE sits at VREF and OUT at VCM, each held there by its stage's pseudo-resistor feedback. Device mismatch moves both. The preamp's offset stays far inside its plus or minus 0.1 V window, so what matters is how much of OUT's swing into the 4 pF ADC load the second stage's offset takes.

benches/blocks/offset.sp takes the operating point of the whole front end with the sign-off's fixture and settle step, with both electrodes at VSS, and prints preamp_offset_mv (VPRE less VREF) and out_offset_mv (OUT less VCM). It also prints the three parts of OUT's offset: the feedback pair's drop fb_drop_mv (OUT less the summing node INV), stage 2's input offset stage2_input_mv (INV less the non-inverting input) and the balancing pair's drop balance_drop_mv (that input less VCM). benches/blocks/frontend.toml runs it with the cells and simulator options of the sign-off configuration. `make mismatch` runs `signoff sim benches/blocks/frontend.toml offset --corner CORNER --samples 30 -j 2` at tt, slow_cold and fast_hot with fixed seeds, and records every sample, the worst of each figure and any failure in doc/runs/results/mismatch.txt. The figures come from the run at commit 0720bd9, with the preamp core extracted from its layout and the other blocks as schematics with estimated wire loads. The seeds are fixed, but a sample's draw per device depends on the netlist, so sample numbers do not carry over from runs on the schematic core.

## Offsets

| Corner | Samples settled | Preamp offset, worst (mV) | Preamp offset, mean and sigma (mV) | OUT offset, worst (mV) | OUT offset, mean and sigma (mV) |
|---|---|---|---|---|---|
| tt | 30 of 30 | -1.36 (sample 8) | -0.61, 0.31 | 23.3 (sample 9) | 0.9, 10.5 |
| slow_cold | 30 of 30 | -0.86 (sample 8) | -0.29, 0.28 | 20.2 (sample 9) | 1.3, 8.7 |
| fast_hot | 30 of 30 | -2.64 (sample 8) | -1.85, 0.42 | 54.5 (sample 28) | 9.9, 22.6 |

The worst figures are the target's own. The means and sample sigmas were computed afterwards from the recorded samples.

Every sample settled. An earlier run of the same target on the schematic core, before the settle step took a stage-2 input offset above 20 mV for a genuine one and tried more gmin stepping factors, left one slow_cold sample without an operating point (doc/failures.md).

The OUT offset comes from the second stage. Its input offset, from the input pair of 0.5 um by 1 um, spreads with a sigma of 9.0 mV at every corner. At fast_hot the input pair's gate current drops 41 and 50 mV on average across the feedback and balancing pairs, and those drops spread with sigmas of 13.1 and 9.4 mV and follow the input offset, so OUT's offset spreads more than twice as wide there as at the other corners:

| Corner | Stage-2 input offset, mean and sigma (mV) | Feedback drop, mean and sigma (mV) | Balancing drop, mean and sigma (mV) |
|---|---|---|---|
| tt | 1.2, 9.0 | -1.5, 1.7 | 1.2, 0.9 |
| slow_cold | 1.1, 9.0 | 3.3, 1.1 | -3.2, 1.0 |
| fast_hot | 1.2, 9.0 | -41.3, 13.1 | 50.0, 9.4 |

The worst sample at fast_hot, 54.5 mV, misses the front end architecture's budget of 30 mV for OUT's DC level (Budgets) by 24.5 mV, and signoff/pending lists it. tt and slow_cold stay within it. doc/failures.md records the cause and five attempts at a fix.

## Against OUT's swing

The swing limits come from benches/blocks/stage2_swing.sp as recorded by `make runs` in doc/runs/results/stage2_swing.txt, schematic. That bench drives the second stage alone with a sine whose peak is set for 0.13 V from each rail and reads the lowest and highest OUT over the last ten periods. Its distortion stays under 0.04 %, so these are levels OUT reaches linearly and not the clipping points.

| Corner | VCM (V) | OUT lowest and highest (V) | Room below and above VCM (V) | Worst OUT offset (mV) | Share of the room on its side |
|---|---|---|---|---|---|
| tt | 0.600 | 0.136, 1.063 | 0.464, 0.463 | 23.3 | 5.0 % |
| slow_cold | 0.540 | 0.138, 0.944 | 0.402, 0.404 | 20.2 | 5.0 % |
| fast_hot | 0.660 | 0.134, 1.183 | 0.526, 0.523 | 54.5 | 10.4 % |

A 1 mV peak input at 52 dB swings OUT by 0.398 V. At slow_cold the worst sample would take the crest to about 0.958 V, 8 mV over the VDD less 0.13 V of the budget and 14 mV over the highest level that the swing run showed to be linear. At tt the crest of the worst sample stays 42 mV inside the linear level and at fast_hot 70 mV.

## What was not run

The offsets were taken at each corner's own temperature and supply only. No sample was run at the 0 C, 70 C, 1.08 V and 1.32 V conditions, and no full-scale transient was run on a mismatch sample, so the slow_cold crest above is the sum of two separate runs.
