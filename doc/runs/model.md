# Real-number model

model/lecbio_frontend.sv is the front end as equations in real-number SystemVerilog, with the ports INP, INN, MODE, VCTRL and OUT. It holds the two input nodes as charges drained by their pseudo-resistor pairs, the preamp as one pole towards its closed-loop target between its output limits, and the second stage in the same form between OUT's limits. It integrates at a fixed step DT that each testbench states, starts from its DC state for the inputs at time zero, and leaves out noise, mismatch, common-mode and supply rejection, the preamp's slew limit and the feedthrough zeros of C_f and C_in2. Every parameter defaults to NaN, so a parameter left unset makes OUT NaN.

## The fit

The sign-off bench `model` (signoff/lecbio.toml, command scripts/model_bench.tcl) fits the parameters at the corner that the sign-off gives it, from three block decks in benches/model/ that it runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST:

| Deck | Block | Parameters |
|---|---|---|
| core_ac.sp | the drawn core, extracted, with the loop opened at FB by a 1e12 H inductor and FB and OUT driven in turn through 1 F | transconductance per mode, the loop's conductance and the core's output capacitance from the four admittances of FB and OUT joined, the summing-node capacitance, C_in and C_f, and the coupling KAPPA of the two input nodes |
| stage2_ac.sp | lecbio_stage2 and the capacitors that lecbio_frontend puts on the preamp output and OUT, with the 4 pF ADC load | stage-2 gain and closed-loop pole, C_in2, its summing-node capacitance, and the load on the preamp output |
| pairs.sp | the core's two input nodes and the stage-2 summing node held 0.3 and 0.1 V either side of rest, the feedback ends moved 0.3 V with the node at rest, and VCTRL swept | each pair's large-signal law, the tuning law of VCTRL, and the output limits of both stages |

Each pair follows I = I_S (exp(x / V_E) - exp(y / V_E)) / (1 + exp(y / V_E)) exp(K_R |x - y|), the law of two weak-inversion devices in series with the second one following the far end y. The feedback pairs are bootstrapped from their output end, and the pair of the non-inverting node returns to VREF (y = 0). The bias and gate bias are the schematics that lecbio_frontend uses. The whole front end's own corner and any nominal value are never used in the fit.

The bench then runs the model in Icarus (model/sweep_tb.sv, step 20 us) on a coarse and a fine frequency sweep, finds each upper corner as the last 3 dB fall below the peak, as the ac bench takes it, and runs benches/ac.sp on the transistors in the same command. scripts/model_fit.tcl holds the fit and the corner search, which tests/model_fit.test covers.

## Agreement with the transistors

Every figure in this section comes from `make model` at commit 0d7fd27, which runs `signoff sim signoff/lecbio.toml model --corner tt,slow_cold,fast_hot`, with the preamp core extracted and the other blocks as schematics. The transistor columns are the whole front end's ac bench in the same run.

| Corner | Low mode, model / transistors | Error | High mode, model / transistors | Error |
|---|---|---|---|---|
| tt | 44.55 / 43.95 Hz | 1.37 % | 224.1 / 217.6 Hz | 2.97 % |
| slow_cold | 45.81 / 45.20 Hz | 1.35 % | 230.5 / 223.2 Hz | 3.24 % |
| fast_hot | 41.51 / 40.70 Hz | 2.00 % | 202.9 / 198.2 Hz | 2.36 % |

The rows model_fh_low and model_fh_high allow 10 %. doc/failures.md records the first fit, which ran 9 % high because it missed the coupling of the two input nodes through the input pair.

| Fitted at | tt | slow_cold | fast_hot |
|---|---|---|---|
| Transconductance, low / high mode (nS) | 587.4 / 2921 | 649.1 / 3237 | 495.0 / 2442 |
| Coupling KAPPA | 0.0768 | 0.0689 | 0.0876 |
| Measured NP less NM node capacitance (fF) | 26.3 | 18.3 | 31.7 |
| Tuning law, K / middle / width | 18.5 / 0.599 V / 40 mV | 19.0 / 0.537 V / 36 mV | 5.1 / 0.659 V / 47 mV |
| Fit error of the NM pair at 0.1 V, FB at -0.3 V, FB at +0.3 V | 1.9 / 9.6 / 2.6 % | 6.5 / 2.8 / 0.4 % | 10.4 / 294 / 68 % |
| Fit error of the NP pair at 0.1 V | 1.5 % | 6.5 % | 21 % |
| Fit error of the stage-2 pair at 0.1 V, FB at -0.3 V, FB at +0.3 V | 16 / 218 / 190 % | 38 / 10 / 22 % | 225 / 1720 / 542 % |

The model gives both input nodes the mean of their two measured capacitances, so that it passes no common mode. The measured difference of 18 to 32 fF is far more than the transistors' CMRR of 76 dB or more allows for, so it is taken as an error of the measurement and not used.

The pair law fits the core's pairs well at tt and slow_cold. At fast_hot, junction leakage at 70 C adds a current that the law does not hold, and with the feedback end moved the fit is off by up to three times. The stage-2 pair, whose output device follows OUT through a level shift, fits the law only roughly at every corner. These errors bear on the large-signal records below, not on the small-signal rows.

## Records

The same bench runs the model on the synthetic ECG of tests/cases/ (scripts/ecg_synth.tcl, the dynamical model of McSharry et al., IEEE Transactions on Biomedical Engineering, 2003), at 60 and 120 beats per minute with a 1 mV R wave, 300 mV of electrode offset on INN and 100 mV of 50 Hz common mode, in both modes at a 50 us step (model/record_tb.sv). The R-wave gain is OUT's R peak above its level 100 ms before, against the same on the inputs, in the record's second half.

| Corner | R-wave gain, 60 bpm, low / high mode | R-wave gain, 120 bpm, low / high mode | OUT's mean, less its rest level |
|---|---|---|---|
| tt | 51.60 / 51.90 dB | 51.19 / 51.79 dB | 10.7 to 11.4 mV |
| slow_cold | 51.62 / 51.92 dB | 51.21 / 51.79 dB | 9.5 to 10.5 mV |
| fast_hot | 51.31 / 51.73 dB | 50.75 / 51.51 dB | 1.2 to 1.5 mV |

The electrode step record holds the inputs at rest, steps INN by 300 mV at 10 ms and runs in high mode at a 5 ms step until OUT is back within 1 mV of its level before the step, or for two hours. A transistor transient of the positive step on the whole front end (benches/model/step.sp) runs until the preamp output is a quarter of its swing back from its upper limit, and the bench compares the discharge current of the non-inverting input node, the node's capacitance times its slope, with the model's at 1, 2, 5, 10, 20, 50, 100 and 200 s after the step where both runs reach them. The row step_discharge_current allows a factor of 2.

| Corner | Positive step, OUT back within 1 mV | Preamp out of saturation, model / transistors | Negative step, OUT back within 1 mV (model only) | Worst current ratio, points compared |
|---|---|---|---|---|
| tt | 207 s | 157 / 137 s | 2995 s | 1.35, 7 |
| slow_cold | 319 s | 156 / 144 s | 3417 s | 1.46, 7 |
| fast_hot | 63 s | 55 / 27 s | 776 s | 1.24, 5 |

After a positive step the non-inverting node sits above VREF, where its pair opens exponentially, so it drains within minutes. After a negative step the node sits below VREF, where the pair carries only its saturation current (1.6 fA at -0.3 V at tt, pairs.sp), and the model takes 13 to 57 minutes. A transient of the negative step on transistors stops at the edge (doc/failures.md), so that figure comes from the model alone.

## Testbench

model/lecbio_frontend_tb.sv checks the model against its own fitted equations: the passband gain at 4 Hz and the gain at each upper corner in both modes, the high-pass corner at the default VCTRL, and OUT reaching both limits and never passing them. It fails on NaN at OUT at any step after power-up. tests/model_tb.test runs it with the parameters of each corner in model/params/, which `make model` writes, and checks that a parameter left out fails it.
