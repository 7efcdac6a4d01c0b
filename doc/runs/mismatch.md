# Output offsets over mismatch samples

At rest the preamp output VPRE sits at VREF and OUT at VCM, each held there by its stage's pseudo-resistor feedback. Device mismatch moves both. The preamp's offset stays far inside its plus or minus 0.1 V window, so what matters is how much of OUT's swing into the 4 pF ADC load the second stage's offset takes.

benches/blocks/offset.sp takes the operating point of the whole front end with the sign-off's fixture and settle step, with both electrodes at VSS, and prints preamp_offset_mv (VPRE less VREF) and out_offset_mv (OUT less VCM). benches/blocks/frontend.toml runs it with the cells and simulator options of the sign-off configuration. `make mismatch` runs `signoff sim benches/blocks/frontend.toml offset --corner CORNER --samples 30 -j 2` at tt, slow_cold and fast_hot with fixed seeds, and records every sample, the worst of each figure and any failure in doc/runs/results/mismatch.txt. The figures come from the schematic with estimated wire loads.

## Offsets

| Corner | Samples settled | Preamp offset, worst (mV) | Preamp offset, mean and sigma (mV) | OUT offset, worst (mV) | OUT offset, mean and sigma (mV) |
|---|---|---|---|---|---|
| tt | 30 of 30 | -1.40 (sample 20) | -0.73, 0.26 | -26.2 (sample 26) | -1.1, 9.1 |
| slow_cold | 29 of 30 | -1.26 (sample 20) | -0.38, 0.29 | -18.1 (sample 26) | -0.1, 7.1 |
| fast_hot | 30 of 30 | -3.44 (sample 20) | -2.14, 0.41 | -52.9 (sample 26) | 5.8, 18.5 |

The worst figures are the target's own. The means and sample sigmas were computed afterwards from the recorded samples, and they agree with the sigmas that signoff prints for tt and fast_hot.

Sample 28 at slow_cold did not come to rest. At each of the five gmin stepping factors of the settle step, gmin and source stepping failed and the point that the transient fallback reached failed the settle step's test of the input and stage-2 nodes, so the deck stopped with "no operating point at rest". That sample has no figure, and `make mismatch` records the run as failed and exits with an error. Six other samples at slow_cold settled only at a later stepping factor. Two runs of the target gave the same figures to the last digit. The sign-off's cmrr bench meets the same sample. `signoff sim signoff/lecbio.toml cmrr --corner slow_cold --samples 30 -j 2`, run by hand and not recorded here, stops at slow_cold sample 28 with the same error, so the cmrr row gets no value there.

The OUT offset spreads twice as wide at fast_hot as at the other corners, and the worst sample there, -52.9 mV, misses the front end architecture's budget of 30 mV for OUT's DC level (Budgets) by 22.9 mV. tt and slow_cold stay within it.

## Against OUT's swing

The swing limits come from benches/blocks/stage2_swing.sp as recorded by `make runs` in doc/runs/results/stage2_swing.txt, schematic. That bench drives the second stage alone with a sine whose peak is set for 0.13 V from each rail and reads the lowest and highest OUT over the last ten periods. Its distortion stays under 0.04 %, so these are levels OUT reaches linearly and not the clipping points. A rerun of that bench at tt with the sign-off's simulator options gave the same figures.

| Corner | VCM (V) | OUT lowest and highest (V) | Room below and above VCM (V) | Worst OUT offset (mV) | Share of the room on its side |
|---|---|---|---|---|---|
| tt | 0.600 | 0.136, 1.063 | 0.464, 0.463 | -26.2 | 5.6 % |
| slow_cold | 0.540 | 0.138, 0.944 | 0.402, 0.404 | -18.1 | 4.5 % |
| fast_hot | 0.660 | 0.134, 1.183 | 0.526, 0.523 | -52.9 | 10.0 % |

A 1 mV peak input at 52 dB swings OUT by 0.398 V. At slow_cold that alone brings the trough to within 4 mV of the lowest level of the swing run, so the worst sample there would take it to about 0.124 V. That is 6 mV under the 0.13 V of the budget and 14 mV under the lowest level that the swing run showed to be linear. At tt the trough of the worst sample stays 46 mV inside the budget and at fast_hot 79 mV.

## What was not run

The offsets were taken at each corner's own temperature and supply only. No sample was run at the 0 C, 70 C, 1.08 V and 1.32 V conditions, and no full-scale transient was run on a mismatch sample, so the slow_cold trough above is the sum of two separate runs.
