# Output offsets over mismatch samples

At rest the preamp output VPRE sits at VREF and OUT at VCM, each held there by its stage's pseudo-resistor feedback. Device mismatch moves both. The preamp's offset stays far inside its plus or minus 0.1 V window, so what matters is how much of OUT's swing into the 4 pF ADC load the second stage's offset takes.

benches/blocks/offset.sp takes the operating point of the whole front end with the sign-off's fixture and settle step, with both electrodes at VSS, at gain code 01 and again at code 11. It prints preamp_offset_mv (VPRE less VREF) and out_offset_mv (OUT less VCM), and the three parts of OUT's offset: the feedback pair's drop fb_drop_mv (OUT less the summing node INV), stage 2's input offset stage2_input_mv (INV less the non-inverting input) and the balancing pair's drop balance_drop_mv (that input less VCM). The figures at code 11 carry the suffix _11. benches/blocks/frontend.toml runs it with the cells and simulator options of the sign-off configuration. `make mismatch` runs `signoff sim benches/blocks/frontend.toml offset --corner CORNER --samples 30 -j 2` at tt, slow_cold and fast_hot with fixed seeds, and records every sample, the worst of each figure and any failure in doc/runs/results/mismatch.txt. The figures come from the run on the tree of commit c551eea (with MISMATCH_JOBS=5), with the preamp core extracted from its layout and the other blocks as schematics with estimated wire loads. The seeds are fixed, but a sample's draw per device depends on the netlist, so sample numbers do not carry over from runs on earlier netlists.

## Offsets

| Corner | Samples settled | Preamp offset, worst (mV) | Preamp offset, mean and sigma (mV) | OUT offset at 01, worst (mV) | OUT offset at 01, mean and sigma (mV) | OUT offset at 11, worst (mV) | OUT offset at 11, mean and sigma (mV) |
|---|---|---|---|---|---|---|---|
| tt | 30 of 30 | -1.23 (sample 22) | -0.49, 0.30 | -20.7 (sample 23) | -2.7, 10.0 | -32.0 (sample 23) | -4.6, 13.6 |
| slow_cold | 30 of 30 | -1.05 (sample 22) | -0.22, 0.28 | 18.2 (sample 6) | -1.8, 8.4 | 15.0 (sample 6) | -1.5, 7.8 |
| fast_hot | 30 of 30 | -2.76 (sample 22) | -1.72, 0.40 | -95.4 (sample 23) | 0.4, 27.7 | -592.0 (sample 23) | 1.6, 116.7 |

The worst figures are the target's own. The means and sample sigmas were computed afterwards from the recorded samples.

Every sample settled at both codes. Before the sign-off's operating points moved to reltol 1e-3, the same target lost 2 tt and 4 slow_cold samples at code 11 to gmin stepping (doc/failures.md, Operating points lost to gmin stepping).

The OUT offset comes from the second stage. Its input offset, from the input pair of 0.5 um by 1 um, spreads with a sigma of 8.7 mV at every corner. At fast_hot the input pair's gate current drops about 45 mV on average across each of the feedback and balancing pairs, and those drops follow the pairs' mismatch and the input offset. At code 11 each pair is four times the resistance of code 01, so the drops grow and the feedback drop spreads further:

| Corner | Code | Stage-2 input offset, mean and sigma (mV) | Feedback drop, mean and sigma (mV) | Balancing drop, mean and sigma (mV) |
|---|---|---|---|---|
| tt | 01 | -2.0, 8.7 | -1.7, 1.3 | 1.0, 0.6 |
| tt | 11 | -2.0, 8.7 | -5.8, 5.0 | 3.2, 1.8 |
| slow_cold | 01 | -2.0, 8.7 | 2.8, 0.8 | -2.7, 0.8 |
| slow_cold | 11 | -2.0, 8.7 | 12.9, 4.3 | -12.5, 4.6 |
| fast_hot | 01 | -1.9, 8.7 | -44.0, 18.0 | 46.4, 8.3 |
| fast_hot | 11 | -1.9, 8.7 | -71.9, 111.8 | 75.4, 9.2 |

At fast_hot one sample, 23, stands far from the rest: its feedback pair drops -125 mV at code 01 and -654 mV at code 11, where the next worst sample drops -104 mV, so at code 11 its OUT rests 0.59 V below VCM, near VSS, and it has no signal range. The other 29 samples stay within 49 mV at code 11. The worst samples miss the front end architecture's budget of 30 mV for OUT's DC level (Budgets) at fast_hot at both codes and at tt at code 11 by 2 mV, and signoff/pending lists them. doc/failures.md records the cause and five attempts at a fix.

## Against OUT's swing

The swing limits come from benches/blocks/stage2_swing.sp as recorded by `make runs` in doc/runs/results/stage2_swing.txt, schematic. That bench drives the second stage alone with a sine whose peak is set for 0.13 V from each rail and reads the lowest and highest OUT over the last ten periods. Its distortion stays under 0.04 %, so these are levels OUT reaches linearly and not the clipping points.

| Corner | VCM (V) | OUT lowest and highest (V) | Room below and above VCM (V) | Worst OUT offset at code 01 (mV) | Share of the room on its side |
|---|---|---|---|---|---|
| tt | 0.600 | 0.136, 1.063 | 0.464, 0.463 | -20.7 | 4.5 % |
| slow_cold | 0.540 | 0.138, 0.944 | 0.402, 0.404 | 18.2 | 4.5 % |
| fast_hot | 0.660 | 0.134, 1.183 | 0.526, 0.523 | -95.4 | 18.1 % |

A 1 mV peak input at 52 dB swings OUT by 0.398 V. At slow_cold the worst sample would take the crest to about 0.956 V, 6 mV over the VDD less 0.13 V of the budget and 12 mV over the highest level that the swing run showed to be linear. At tt the trough of the worst sample stays 45 mV inside the linear level and at fast_hot 33 mV. At code 11 the same swing takes a quarter of the input, and sample 23 at fast_hot rests below the lowest linear level.

## What was not run

The offsets were taken at each corner's own temperature and supply only. No sample was run at the 0 C, 70 C, 1.08 V and 1.32 V conditions, and no full-scale transient was run on a mismatch sample, so the slow_cold crest above is the sum of two separate runs.
