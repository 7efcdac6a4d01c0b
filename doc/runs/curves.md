# Datasheet curves

The datasheet's curves come from three plain ngspice decks in benches/datasheet/, which `make curves` runs at tt, slow_cold and fast_hot. At each corner it runs `signoff sim benches/datasheet/curves.toml gain fhp_vctrl noise_density --corner CORNER -j 3 --out build/signoff/curves.CORNER`, and `make curves CURVES_JOBS=1` runs the three decks one at a time. benches/datasheet/curves.toml has the cells, the drawn core and the simulator options of the sign-off configuration and no rows, so it judges nothing and only prints. The preamp core is simulated from its extracted layout, through the netlist whose fingers `make extract` merged, and the bias, gate-bias and second-stage blocks from their schematics with estimated wire loads.

Each deck writes its data with wrdata into its run folder. `make curves` copies the data into build/curves/ as plain text, one file for each curve and corner, and fails with the corner and file named when a run fails or writes no data. Each file begins with '#' lines that give the curve, the commit, the command, the corner, the netlist and the column names and units. `make plots` draws the PNG files in doc/plots/ from those files.

| Deck | Curve | Files in build/curves | Columns |
|---|---|---|---|
| benches/datasheet/gain.sp | gain from INP less INN to OUT, 10 mHz to 10 kHz at 50 points a decade, low and high mode | gain_low_CORNER.txt, gain_high_CORNER.txt | frequency_hz, gain_db |
| benches/datasheet/fhp_vctrl.sp | lower -3 dB corner in low mode at VCTRL from VSS to VDD in sixths of VDD | fhp_vctrl_CORNER.txt | vctrl_v, fhp_hz |
| benches/datasheet/noise_density.sp | input-referred noise density in high mode, 0.1 Hz to 1 kHz at 20 points a decade | noise_density_CORNER.txt | frequency_hz, density_nv_per_rthz |

The gain and corner decks drive the electrodes and set MODE as the ac bench of the sign-off does, and the noise deck sets up its analysis as the noise bench does. All three take their operating points through the same settle and rest steps. The corner deck measures each point as the ac bench measures fhp_hz, from the peak gain of a sweep from 10 uHz to 10 kHz at 20 points a decade.

Every figure below comes from `make curves` at commit 4e6116a, extracted core, with three runs side by side. No run failed.

## Gain and corners

The midband gain is the peak of each gain curve and the corners are where the curve crosses 3 dB below it, read from the files in build/curves by linear interpolation. The gain deck runs low and high mode at gain code 01, and high mode again at codes 00, 10 and 11 (gain_high_00_CORNER.txt and its twins).

| Corner | Mode | Code | Midband gain (dB) | Lower corner (Hz) | Upper corner (Hz) |
|---|---|---|---|---|---|
| tt | low | 01 | 52.05 | 0.0703 | 44.0 |
| tt | high | 01 | 52.06 | 0.0702 | 217.6 |
| tt | high | 00 | 46.05 | 0.0698 | 219.8 |
| tt | high | 10 | 58.05 | 0.0711 | 212.9 |
| tt | high | 11 | 64.02 | 0.0723 | 203.8 |
| slow_cold | low | 01 | 52.03 | 0.0669 | 45.2 |
| slow_cold | high | 01 | 52.04 | 0.0670 | 223.0 |
| slow_cold | high | 00 | 46.04 | 0.0678 | 226.0 |
| slow_cold | high | 10 | 58.04 | 0.0654 | 216.7 |
| slow_cold | high | 11 | 64.01 | 0.0624 | 204.6 |
| fast_hot | low | 01 | 51.93 | 0.1592 | 40.7 |
| fast_hot | high | 01 | 52.03 | 0.1588 | 198.2 |
| fast_hot | high | 00 | 46.02 | 0.1313 | 199.6 |
| fast_hot | high | 10 | 58.02 | 0.2112 | 195.5 |
| fast_hot | high | 11 | 63.97 | 0.3053 | 190.1 |

At code 01 every figure lies inside the specification's limits of 51 to 53 dB, 30 to 60 Hz and 150 to 300 Hz, and at most 0.5 Hz for the lower corner, and the other codes lie within 0.1 dB of their 46, 58 and 64 dB. MODE moves the upper corner only, and the lower corner is the same in both modes to within 1 %. At fast_hot the lower corner rises with the code, from 0.131 Hz at 00 to 0.305 Hz at 11, because junction leakage holds the stage-2 pair's conductance when hot and it scales less than the capacitance.

![Gain against frequency](../plots/gain_vs_frequency.png)

![Gain at each gain code](../plots/gain_codes.png)

## High-pass corner against VCTRL

| VCTRL, share of VDD | tt (Hz) | slow_cold (Hz) | fast_hot (Hz) |
|---|---|---|---|
| 0 | 0.0703 | 0.0671 | 0.1593 |
| 1/6 | 0.0704 | 0.0673 | 0.1601 |
| 1/3 | 0.0907 | 0.0881 | 0.1972 |
| 1/2 | 1.455 | 1.471 | 1.560 |
| 2/3 | 2.677 | 2.547 | 2.709 |
| 5/6 | 2.693 | 2.561 | 2.729 |
| 1 | 2.694 | 2.561 | 2.729 |

VDD is 1.2 V at tt, 1.08 V at slow_cold and 1.32 V at fast_hot, so VCTRL runs to a different top at each corner. The corner rises by 38.3 times at tt, 38.1 at slow_cold and 17.1 at fast_hot from VSS to VDD (fhp_ratio of the deck). Almost all of the rise falls between a third and two thirds of VDD, around VCM, and the seven points leave the shape of the law between them unresolved. The tune bench of the sign-off reads the same ratio in high mode (fhp_tuning).

![High-pass corner against VCTRL](../plots/fhp_vs_vctrl.png)

## Noise density

| Corner | 0.1 Hz | 1 Hz | 10 Hz | 100 Hz | 1 kHz | Total, 0.1 Hz to 1 kHz |
|---|---|---|---|---|---|---|
| tt | 6400 | 1599 | 500 | 230 | 191 | 7.65 uVrms |
| slow_cold | 6003 | 1516 | 470 | 209 | 169 | 6.94 uVrms |
| fast_hot | 8019 | 1792 | 559 | 272 | 231 | 9.07 uVrms |

The densities are in nV per root hertz. The total is noise_uvrms of the deck over its whole band, which is wider than the 1 to 150 Hz of the specification's noise row, so it is not that row's figure. As in the noise bench, the electrode resistors are noiseless and the signal source drives the INP electrode alone.

![Input-referred noise density](../plots/noise_density.png)

## Plots

`make plots` makes a Python venv in build/plot-venv, installs matplotlib into it, and runs scripts/datasheet_plots.py, which writes doc/plots/gain_vs_frequency.png, fhp_vs_vctrl.png and noise_density.png from build/curves. Each plot names in its caption the run that wrote its data and the netlist it was simulated on. The plots committed with this note were drawn from the run above.

The same script draws doc/plots/ecg_model.png from the model's ECG records in build/model/ecg/, one file for each heart rate and mode, which `make model` writes from its tt run. Without them `make plots` draws the three plots above and then fails, naming the first missing record. The committed ECG plot comes from the run of `make model` that doc/runs/model.md names, and its caption names that run.

## What was not run

The curves were taken at each corner's own temperature and supply only. None was run at the 0 C, 70 C, 1.08 V and 1.32 V conditions of the sign-off's rows, on a mismatch sample, or on the schematic of the preamp core. The high-pass corner was swept in low mode only.
