# Datasheet curves

The datasheet's curves come from three plain ngspice decks in benches/datasheet/, which `make curves` runs at tt, slow_cold and fast_hot. At each corner it runs `signoff sim benches/datasheet/curves.toml gain fhp_vctrl noise_density --corner CORNER -j 3 --out build/signoff/curves.CORNER`, and `make curves CURVES_JOBS=1` runs the three decks one at a time. benches/datasheet/curves.toml has the cells, the drawn core and the simulator options of the sign-off configuration and no rows, so it judges nothing and only prints. The preamp core is simulated from its extracted layout, through the netlist whose fingers `make extract` merged, and the bias, gate-bias and second-stage blocks from their schematics with estimated wire loads.

Each deck writes its data with wrdata into its run folder. `make curves` copies the data into build/curves/ as plain text, one file for each curve and corner, and fails with the corner and file named when a run fails or writes no data. Each file begins with '#' lines that give the curve, the commit, the command, the corner, the netlist and the column names and units. `make plots` draws the PNG files in doc/plots/ from those files.

| Deck | Curve | Files in build/curves | Columns |
|---|---|---|---|
| benches/datasheet/gain.sp | gain from INP less INN to OUT, 10 mHz to 10 kHz at 50 points a decade, low and high mode | gain_low_CORNER.txt, gain_high_CORNER.txt | frequency_hz, gain_db |
| benches/datasheet/fhp_vctrl.sp | lower -3 dB corner in low mode at VCTRL from VSS to VDD in sixths of VDD | fhp_vctrl_CORNER.txt | vctrl_v, fhp_hz |
| benches/datasheet/noise_density.sp | input-referred noise density in high mode, 0.1 Hz to 1 kHz at 20 points a decade | noise_density_CORNER.txt | frequency_hz, density_nv_per_rthz |

The gain and corner decks drive the electrodes and set MODE as the ac bench of the sign-off does, and the noise deck sets up its analysis as the noise bench does. All three take their operating points through the same settle and rest steps. The corner deck measures each point as the ac bench measures fhp_hz, from the peak gain of a sweep from 10 uHz to 10 kHz at 20 points a decade.

Every figure below comes from `make curves` at commit 0720bd9, extracted core, with three runs side by side. No run failed. At slow_cold the first operating point of several settings fell back to ngspice's transient, and the settle step took it again with the next gmin stepping factor, as in the sign-off's own runs, so every figure comes from a point at rest.

## Gain and corners

The midband gain is the peak of each gain curve and the corners are where the curve crosses 3 dB below it, read from the files in build/curves by linear interpolation. The decks' own measures in the same runs (gain_low_db, fhp_low_hz, fh_low_hz and their high-mode twins) give the same figures to the digits shown.

| Corner | Mode | Midband gain (dB) | Lower corner (Hz) | Upper corner (Hz) |
|---|---|---|---|---|
| tt | low | 52.08 | 0.0669 | 44.0 |
| tt | high | 52.08 | 0.0668 | 217.6 |
| slow_cold | low | 52.05 | 0.0635 | 45.2 |
| slow_cold | high | 52.07 | 0.0636 | 223.2 |
| fast_hot | low | 51.95 | 0.1569 | 40.7 |
| fast_hot | high | 52.05 | 0.1563 | 198.2 |

Every figure lies inside the specification's limits of 51 to 53 dB, 30 to 60 Hz and 150 to 300 Hz, and at most 0.5 Hz for the lower corner. MODE moves the upper corner only, and the lower corner is the same in both modes to within 1 %.

![Gain against frequency](../plots/gain_vs_frequency.png)

## High-pass corner against VCTRL

| VCTRL, share of VDD | tt (Hz) | slow_cold (Hz) | fast_hot (Hz) |
|---|---|---|---|
| 0 | 0.0671 | 0.0636 | 0.1570 |
| 1/6 | 0.0672 | 0.0637 | 0.1573 |
| 1/3 | 0.0770 | 0.0740 | 0.1759 |
| 1/2 | 0.733 | 0.738 | 0.882 |
| 2/3 | 1.355 | 1.341 | 1.473 |
| 5/6 | 1.364 | 1.349 | 1.485 |
| 1 | 1.364 | 1.349 | 1.485 |

VDD is 1.2 V at tt, 1.08 V at slow_cold and 1.32 V at fast_hot, so VCTRL runs to a different top at each corner. At VSS these corners lie up to 0.4 % above the lower corners of the gain curves, because this deck interpolates between 20 points a decade, as the ac bench does, and the gain deck between 50. The corner rises by 20.3 times at tt, 21.2 at slow_cold and 9.46 at fast_hot from VSS to VDD (fhp_ratio of the deck). Almost all of the rise falls between a third and two thirds of VDD, around VCM, and the seven points leave the shape of the law between them unresolved.

The tune bench gave 9.73 at fast_hot for the same ratio (fhp_ratio in `signoff run signoff/lecbio.toml` at commit 340e928, extracted core), when it swept only to 10 Hz in high mode, where the gain at VCTRL at VDD may still rise at the sweep's end. It now sweeps to 1 kHz and gives 9.78 (`signoff run signoff/lecbio.toml` at commit 11e3114). It still runs in high mode, so its figures differ a little from these, which come from low mode and the full sweep.

![High-pass corner against VCTRL](../plots/fhp_vs_vctrl.png)

## Noise density

| Corner | 0.1 Hz | 1 Hz | 10 Hz | 100 Hz | 1 kHz | Total, 0.1 Hz to 1 kHz |
|---|---|---|---|---|---|---|
| tt | 6292 | 1567 | 490 | 228 | 189 | 7.56 uVrms |
| slow_cold | 5896 | 1482 | 459 | 206 | 167 | 6.84 uVrms |
| fast_hot | 7822 | 1761 | 550 | 269 | 229 | 8.98 uVrms |

The densities are in nV per root hertz. The total is noise_uvrms of the deck over its whole band, which is wider than the 1 to 150 Hz of the specification's noise row, so it is not that row's figure. As in the noise bench, the electrode resistors are noiseless and the signal source drives the INP electrode alone.

![Input-referred noise density](../plots/noise_density.png)

## Plots

`make plots` makes a Python venv in build/plot-venv, installs matplotlib into it, and runs scripts/datasheet_plots.py, which writes doc/plots/gain_vs_frequency.png, fhp_vs_vctrl.png and noise_density.png from build/curves. Each plot names in its caption the run that wrote its data and the netlist it was simulated on. The plots committed with this note were drawn from the run above.

The same script draws doc/plots/ecg_model.png from the model's ECG records in build/model/ecg/, one file for each heart rate and mode, which `make model` writes from its tt run. Without them `make plots` draws the three plots above and then fails, naming the first missing record. The committed ECG plot comes from the run of `make model` that doc/runs/model.md names, and its caption names that run.

## What was not run

The curves were taken at each corner's own temperature and supply only. None was run at the 0 C, 70 C, 1.08 V and 1.32 V conditions of the sign-off's rows, on a mismatch sample, or on the schematic of the preamp core. The high-pass corner was swept in low mode only.
