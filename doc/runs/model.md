# Real-number model

model/lecbio_frontend.sv is the front end as equations in real-number SystemVerilog. It holds the two input nodes as charges drained by their pseudo-resistor pairs, the preamp as one pole towards its closed-loop target between its output limits, and the second stage in the same form between OUT's limits, at the gain code on its two logic pins. It integrates at a fixed step DT that each testbench states and starts from its DC state for the inputs at time zero. Every parameter defaults to NaN, so a parameter left unset makes OUT NaN, and so does a gain pin that is neither 0 nor 1.

| Port | Type | Function |
|---|---|---|
| inp, inn | real in | electrode voltages |
| mode | logic in | 0 selects the 40 Hz band, 1 the 150 Hz band |
| vctrl | real in | high-pass tuning voltage, 0 for the default |
| gain1, gain0 | logic in | gain code, 00, 01, 10 and 11 for 6, 12, 18 and 24 dB in stage 2 |
| restore | logic in | high holds both stages at rest; on its fall the preamp is released after RELEASE_1 and stage 2 a further RELEASE_2 later |
| out | real out | OUT |
| sat | logic out | high while the preamp output lies beyond SAT_PRE_ABOVE or SAT_PRE_BELOW from its rest level, or OUT below SAT_OUT_LOW or above SAT_OUT_HIGH |

The model leaves out noise, mismatch, common-mode and supply rejection, the preamp's slew limit and the feedthrough zeros of C_f and C_in2. It takes the gain code as static. A change of code takes effect at the next step, without the charge that the switched feedback units carry over. Its restore holds both input nodes on NP's rest level, as S1 and S2 tie them to VREF, so that after the release NM drifts back to its own rest level through its pair; it leaves out the switches' charge injection, and SAT has no delay. The transistor front end does not connect the restore path yet (doc/runs/restore.md), so the model's restore and SAT follow the blocks lecbio_restore and lecbio_satdet as built, and no transistor run of the whole front end checks them.

## The fit

The sign-off bench `model` (signoff/lecbio.toml, command scripts/model_bench.tcl) fits the parameters at the corner that the sign-off gives it, from six block decks in benches/model/ that it runs through $SIGNOFF_HEADER and $SIGNOFF_NETLIST. The bias and gate bias are the schematics that lecbio_frontend uses. The whole front end's own corners and any nominal value are never used in the fit.

| Deck | Block | Parameters |
|---|---|---|
| core_ac.sp | the drawn core, extracted, with the loop opened at FB by a 1e12 H inductor and FB and OUT driven in turn through 1 F, in low mode, in high mode and in high mode with VCTRL at VDD | transconductance per mode, the loop's conductance and the core's output capacitance, the summing-node capacitance, C_in, C_f, the coupling KAPPA of the two input nodes, and the admittance of both input nodes from 1 mHz to 100 Hz |
| stage2_ac.sp | lecbio_stage2 and the capacitors that lecbio_frontend puts on the preamp output and OUT, with the 4 pF ADC load, at each gain code, and at each code again with VCTRL at VDD | stage-2 gain and closed-loop pole, C_in2, its summing-node capacitance, the load on the preamp output, and the summing node's admittance from 1 mHz to 100 Hz |
| pairs.sp | the core's two input nodes held 0.3 and 0.1 V either side of rest, FB moved 0.3 V with the node at rest, and VCTRL swept | each preamp pair's large-signal law, the shape of the tuning law, and the preamp's output limits |
| pairs_stage2.sp | the stage-2 summing node held 0.3 and 0.1 V either side of rest and FB moved 0.3 V, at each gain code | the stage-2 pair's large-signal law at each code, and OUT's limits at code 01 |
| restore_phases.sp | lecbio_restore with the bias block's reference diode, RESTORE pulsed for 10 ms | RELEASE_1 and RELEASE_2, from the falls of the phases PH1 and PH2 |
| satdet.sp | lecbio_satdet with the bias block's VREF, the preamp output swept out from VREF either way and OUT towards each rail | the four SAT thresholds |

Each pair follows I = I_S (exp(x / V_E) - exp(y / V_E)) / (1 + exp(y / V_E)) exp(K_R |x - y|) S(x - y), the law of two weak-inversion devices in series with the second one following the far end y. The feedback pairs are bootstrapped from their output end, and the pair of the non-inverting node returns to VREF (y = 0). The factor S(d) = 1 + (2 V_E G / I_S - 1) / cosh(d / V_E) gives the pair its conductance at rest G and fades into the large-signal law within a few V_E, so the fitted I_S, V_E and K_R hold at 0.3 V from rest. S is flat at rest, so a small signal sees G whatever its amplitude.

## Conductance at rest

The high-pass corner is set by each pair's conductance at rest, so the fit takes it as its own figure from the node's admittance, with the node at its own rest level and every junction of the circuit in the operating point. At 70 C the junction leakage moves the rest levels, and at fast_hot it lifts the stage-2 summing node well above VCM, so the conductance at rest is not the large-signal law's slope.

| Pair | Conductance that the model takes |
|---|---|
| preamp feedback pair, NM to FB | the current that FB drives into NM, NM's own admittance times NM's share of FB's swing |
| non-inverting pair, NP to VREF | NP's own admittance |
| stage-2 feedback pair, summing node to OUT, at each code | the current that FB drives into the summing node, found in the same way |

For a feedback pair the model takes the current from the output end and not the node's own conductance. The loop holds the node nearly still, so only the current that the output end drives into it sets the corner. The node's own conductance also holds the junctions from the node to its wells, which are AC ground. At fast_hot the stage-2 summing node's junction to the VCM well is forward biased, and its own conductance is far above the current from FB. The bench prints both for each node (nm_own_conductance_fs and pair_n_conductance_fs, inv_CODE_own_conductance_fs and pair_2_CODE_conductance_fs).

The pair's middle node makes the conductance change with frequency. The fit therefore reads it at the pair's own pole, the frequency at which it equals the susceptance of the capacitance across the pair, both from the same admittance. For the non-inverting pair, whose node holds the whole input capacitance, that pole lies below the sweep at the default VCTRL, and the fit takes the conductance at the sweep's lowest frequency, 1 mHz.

The tuning law of each pair is 1 + K / (1 + exp(-(VCTRL - MID) / WIDTH)), and it multiplies both I_S and G. MID and WIDTH come from the saturation current of the non-inverting pair against VCTRL. K comes from the ratio of the pair's conductance at rest with VCTRL at VDD to that at the default, so the model meets the transistors at both ends of the range. The stage-2 pair tunes with VCTRL as well, since VG2 takes its reference current from the same tuning pair, and it has its own K at each code.

The fit leaves out the node's conductance to its wells, since the loop holds the node still. It leaves out the frequency dependence of a pair's admittance away from its pole, including any that the feedback units out of use add below the pole, and the large-signal law's shape between its fitted points.

## Agreement with the transistors

The bench runs the model in Icarus (model/sweep_tb.sv) at code 01 with 10 uV across the inputs, on a coarse and then a fine frequency sweep for each corner. Each upper corner is the last 3 dB fall below the peak, at a 20 us step. The high-pass corner is the first 3 dB rise to the peak, in low mode at the default VCTRL at a 5 ms step, and in high mode with VCTRL at VDD at a 0.5 ms step. In the same command the bench runs benches/ac.sp on the whole front end for the upper corners and the default high-pass corner (fhp_hz, low mode), and benches/model/tuned_ac.sp, which takes the tune bench's corner at VCTRL at VDD in high mode, as the fixture ties MODE high.

| Row | Figure | Limit |
|---|---|---|
| model_fh_low | upper corner, low mode | within 10 % |
| model_fh_high | upper corner, high mode | within 10 % |
| model_fhp | high-pass corner, low mode, default VCTRL | within 20 % |
| model_fhp_tuned | high-pass corner, high mode, VCTRL at VDD | within 20 % |

You read the four errors of each corner in the sign-off table of `make model`, which runs `signoff sim signoff/lecbio.toml model --corner tt,slow_cold,fast_hot` with the preamp core extracted and the other blocks as schematics. The figures below come from `make model` on the tree of commit 97c26e4. The transistor columns are the whole front end's benches in the same run.

| Corner | Upper corner, low mode, model / transistors | Upper corner, high mode | High-pass corner, default VCTRL | High-pass corner, VCTRL at VDD |
|---|---|---|---|---|
| tt | 44.58 / 44.15 Hz, 0.97 % | 223.9 / 217.5 Hz, 2.91 % | 0.0684 / 0.0690 Hz, 0.96 % | 2.807 / 2.841 Hz, 1.18 % |
| slow_cold | 45.72 / 45.21 Hz, 1.14 % | 230.3 / 222.8 Hz, 3.35 % | 0.0661 / 0.0668 Hz, 1.08 % | 2.637 / 2.708 Hz, 2.62 % |
| fast_hot | 42.87 / 41.66 Hz, 2.91 % | 203.8 / 198.9 Hz, 2.44 % | 0.149 / 0.153 Hz, 2.21 % | 2.841 / 2.879 Hz, 1.31 % |

The stage-2 fit of the same run gives these closed-loop gains and poles at each code:

| Corner | Code 00 | Code 01 | Code 10 | Code 11 |
|---|---|---|---|---|
| tt | 1.993, 14.5 kHz | 3.980, 6.90 kHz | 7.937, 3.44 kHz | 15.78, 1.65 kHz |
| slow_cold | 1.993, 12.2 kHz | 3.981, 5.89 kHz | 7.938, 3.05 kHz | 15.78, 1.49 kHz |
| fast_hot | 1.992, 18.5 kHz | 3.977, 8.65 kHz | 7.924, 4.24 kHz | 15.73, 2.04 kHz | Design failures, section "Model upper corner 9 % above the transistors", records the first fit, which missed the coupling of the two input nodes through the input pair.

The model gives both input nodes the mean of their two measured capacitances, so that it passes no common mode. The measured difference (node_capacitance_difference_ff) is far more than the transistors' CMRR allows for, so it is taken as an error of the measurement and not used. The large-signal law fits the core's pairs well at tt and slow_cold. At fast_hot, junction leakage at 70 C adds a current that the law does not hold, and the stage-2 pair, whose output device follows OUT through a level shift, fits the law only roughly at every corner. The bench prints the fit error of each pair at 0.1 V and with its far end moved (pair_*_error_pct). These errors bear on the large-signal records below, not on the small-signal rows.

## Records

The same bench runs the model at code 01 on the synthetic ECG of tests/cases/ (scripts/ecg_synth.tcl, the dynamical model of McSharry et al., IEEE Transactions on Biomedical Engineering, 2003), at 60 and 120 beats per minute with a 1 mV R wave, 300 mV of electrode offset on INN and 100 mV of 50 Hz common mode, in both modes at a 50 us step (model/record_tb.sv). The R-wave gain is OUT's R peak above its level 100 ms before, against the same on the inputs, in the record's second half. The bench prints it with OUT's mean over the same half. In `make model` on the tree of commit 97c26e4 the R-wave gain lies between 51.12 and 51.86 dB at tt, 51.17 and 51.89 dB at slow_cold and 50.41 and 51.61 dB at fast_hot over both rates and modes (model).

The electrode step record holds the inputs at rest, steps INN by 300 mV at 10 ms and runs in high mode at a 5 ms step until OUT is back within 1 mV of its level before the step, or for two hours. A transistor transient of the positive step on the whole front end (benches/model/step.sp) runs until the preamp output is a quarter of its swing back from its upper limit. The bench compares the discharge current of the non-inverting input node, the node's capacitance times its slope, with the model's at 1, 2, 5, 10, 20, 50, 100 and 200 s after the step where both runs reach them. The row step_discharge_current allows a factor of 2.

| Corner | Recovery after +300 mV (model) | Recovery after -300 mV (model) | Preamp saturated after +300 mV, model / transistors | Discharge current ratio |
|---|---|---|---|---|
| tt | 157 s | 2367 s | 113 / 143 s | 1.36 |
| slow_cold | 255 s | 2786 s | 109 / 145 s | 1.46 |
| fast_hot | 34 s | 245 s | 20.5 / 24.1 s | 1.28 |

The recovery times are the model's; on transistors OUT comes back later at every corner and for both signs, most at fast_hot, so you take them as lower bounds.

The saturation times and the ratio come from `make model` on the tree of commit 97c26e4, the model fitted on the extracted core and the transistor column from the extracted core. The recovery times come from model/record_tb.sv with those parameters at a 5 ms step (`vvp` of the record with +record=step +mode=1 +step=0.3 or -0.3 +limit=7200), run with the model of commit c3cb2b4.

The same record with +restore=1 +band=0.02 holds RESTORE high from 200 to 210 ms after the step and reads the time until OUT is back within 20 mV of its level. With the release delays of the fit (2.09 to 2.16 ms for each phase), the model's OUT is back 0.21 s after the step at every corner and for both signs, and its SAT reads high at the record's second 5 ms step after the step starts (7.5 ms), the resolution of that record. The model bench prints these as restore_positive_recovery_model_s and restore_negative_recovery_model_s. No transistor run checks them, since the front end does not connect the restore path yet.

## Testbench

model/lecbio_frontend_tb.sv checks the model against its own fitted equations at every gain code: the passband gain at 10 Hz and the gain at each upper corner in both modes, and the gain at the high-pass corner at the default VCTRL. At code 01 it also checks that OUT reaches both limits and never passes them, that SAT is high with the preamp saturated by a 300 mV step, and that a 10 ms restore brings OUT within 5 mV of its rest level 1 ms after stage 2 is released, with SAT low. It fails on NaN at OUT at any step after power-up. tests/model_tb.test runs it with the parameters of each corner in model/params/, which `make model` writes, and checks that a parameter left out fails it.

tests/model_fit.test checks the fit and the corner searches on synthetic cases of known answer: first-order corners, a pair with a middle node and a tuning law, each recovered closely. It checks that a corner off by a factor of 2 fails its row, that a conductance, current or tuning ratio of swapped sign has no fit, and that a missing or garbled simulation output or a NaN or unknown value from Icarus fails.
