Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were given only the requirements and the plan. They worked each case by hand and ran no simulation. A second review of the plan added the cases R1 to R3. A later round, held when the plan met the kit and the tools, added the cases 10 to 14; its reviewer reproduced cases 10 and 11 by simulation on copies of the schematic. A third round, on the gain code and the fast-restore path, added the cases 15 to 19; its reviewer reproduced cases 15, 16 and 18 by simulation on copies of the schematic with the preamp core as a schematic. The table gives each failing case, its severity, the fix or the reason for none, and the test or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 36 12 28 20

   * - Case
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - With 2.5 uS of transconductance into 20 pF and a noise gain near 108, the upper corner sits at 36 Hz and 180 Hz at tt, and falls below 30 Hz and 150 Hz at ss, wcs capacitors and 70 C.
     - Blocks fh_low and fh_high.
     - 120 nA per input device, and C_Lx sized to put the typical corner at 43 Hz and 215 Hz, the centre that fits both windows over a spread of 0.79 to 1.23.
     - Rows fh_low and fh_high at every corner, at 0 and 70 C and at 1.08 and 1.32 V.
   * - 2
     - The LV NMOS Early voltage of 8 to 18 V leaves plain output legs at 46 to 52 dB, and a strong-inversion cascode does not fit under the 0.30 V output level.
     - Blocks the gain rows and function_tt.
     - Weak-inversion cascodes on both output legs, with VREF raised by case 3.
     - Rows gain_low, gain_high and function_tt; the ota_pre open-loop gain run at each corner's output level.
   * - 3
     - A ground-referenced VREF follows the NMOS threshold, leaving the tail 0.06 V at ss and 0 C (CMRR 48 to 54 dB) and the output in the NMOS knee at ff and 70 C.
     - Blocks cmrr at slow_cold, risks gain at fast_hot.
     - VREF from a replica of the input device and tail, and the pseudo-resistor gate bias from a replica referred to VREF.
     - Row cmrr with 30 samples at each corner; the tail VSD run at each corner.
   * - 4
     - CMRR equals the summing-node capacitance over the imbalance of the two high-impedance nodes, so 20 fF of routing imbalance gives 61 dB, and 59 dB with the OTA term.
     - Risks cmrr on the extracted core.
     - Budget of 4 fF imbalance for 75 dB, and the two nodes routed as mirror images over identical shields.
     - Row cmrr on the extracted core, and the node balance printed by `make extract` (R3).
   * - 5
     - An LV PMOS second-stage input tunnels about 1 pA into the node that only PR2 holds, moving OUT by 0.3 V and the stage-2 high-pass near 1 Hz. A PR2 well on a floating middle node leaks on silicon where no bench sees it.
     - Blocks fhp with an LV PMOS pair.
     - LV NMOS input pair of small gate area, PR2 near 1 TOhm, every pseudo-resistor well on a driven node.
     - Row fhp on the whole front end; out_vcm_mv printed by the tran bench at each corner.
   * - 6
     - A model with 1/beta = C_in/C_f and nominal capacitors misses the transistors' upper corner by 6 to 20 %.
     - Blocks model_fh_low and model_fh_high.
     - Model parameters from block simulations at the same corner, including the input capacitance, the C_f loading and the corner's capacitor values.
     - Rows model_fh_low and model_fh_high (the model is not built yet).
   * - 7
     - With a plain gate bias the high-pass falls to 0.6 to 1.5 mHz at slow_cold, below a sweep that starts at 1 mHz. PSP's own 1e-15 S shunt floors each pair at 2 POhm, and ngspice's gmin does not reach it.
     - Risks fhp at slow_cold.
     - Sweep from 10 uHz, tracking gate bias, and a block bench showing the pseudo-resistance below 0.2 POhm at every corner.
     - Row fhp at every corner and condition; fhp_lowgmin_hz printed by the ac bench; the pseudo-resistor block run.
   * - 8
     - Thermal and flicker noise of the input pair already give 3.1 uVrms at tt, and the pseudo-resistors and temperature take fast_hot to 3.6 uVrms.
     - Costs noise_stretch.
     - 120 nA per side, input devices of about 1000 um by 1.5 um, pseudo-resistor noise counted in the budget.
     - Rows noise and noise_stretch at every corner and condition.
   * - 9
     - Once VREF follows VDD, a non-inverting C_f returned to VREF couples supply ripple into that input, and OUT shows about four times the ripple.
     - Costs supply rejection, which has no row.
     - The non-inverting C_f returns to VSS, and only its pseudo-resistor goes to VREF.
     - psrr_db printed by the ac bench at every corner.
   * - R1
     - The pseudo-resistor conducts like two diodes, so a full-scale signal pulls the output mean down and clips the troughs. The small-signal rows cannot see it. On the first cut a 1 mV peak signal moved the stage-2 output mean by -291 mV (stage-2 block bench) and, through the preamp pair, OUT's mean by +177 mV at tt.
     - Costs output range at full scale.
     - In both feedback pairs the output-side device takes its well from the amplifier output and its gate from the output less the input-side device's VSG, through a replica level shift. Met at tt and slow_cold. Still open when hot, where the preamp mean moves by 44 to 51 mV, after three attempts recorded in the failures log.
     - The project's row fullscale_mean on the whole front end, pending at fast_hot; the stage-2 full-scale block bench.
   * - R2
     - After power-up the input nodes carry 21.6 pF and charge through a pseudo-resistor that saturates near UT/R, taking thousands of seconds. An electrode step holds the preamp output at its rail for about half an hour. Every bench starts from the operating point.
     - Blocks use after power-up and electrode attach.
     - Not built yet. A fast-settling path for both input nodes, active after power-up and overload, with off leakage low enough for the high-pass row, is listed as pending.
     - Supply-ramp and electrode-step transient rows, to come with that path.
   * - R3
     - The cmrr row is judged on schematics, so a 40 fF imbalance in the drawn routing (55 dB by CMRR = Sigma/dC) would pass unseen.
     - Risks cmrr on silicon.
     - The core is drawn with both arrays and both input nodes as mirror images over identical shield strips, and the sign-off configuration simulates the extracted core in every row, so the cmrr row itself, with its 30 samples at each corner, judges the drawn routing. `make extract` prints the two nodes' capacitances, 1974.6 and 1975.5 fF.
     - Row cmrr on the extracted core (79.3 dB at worst); the node balance printed by `make extract`.
   * - 10
     - Magic extracts one device per finger, so the drawn input pair reaches the simulator as 100 instances a side. Written that way on the schematic, no ac condition at tt comes to rest, and neither fewer, longer fingers (8 to 30 instances of 5 or 10 um length), nor KLU, nor other pivot settings settle it.
     - Blocks every row on the extracted core.
     - The schematic holds each half as one instance of 100 fingers, and the extracted core is simulated through the project's own netlist, in which scripts/merge_fingers.tcl joins parallel fingers into one instance. The sign-off matches that netlist against the schematic and against Magic's capacitance.
     - tests/merge_fingers.test; the deciding runs in doc/runs/results/input_pair_fingers.txt; row cmrr with 30 samples at every corner and the ac rows on the extracted core.
   * - 11
     - Once the core is simulated from its layout, a planted fault in the core's netlist writer reaches no simulation, so it is no longer caught and CI fails.
     - Breaks the faults check.
     - The circuit fault is planted in the second stage, which stays schematic (its feedback capacitor written as two units). The layout fault patches the layout script.
     - The faults check of both sign-off configurations.
   * - 12
     - Once the core is drawn, a model fit that names the OTA's schematic fits a circuit that the front end no longer simulates, and the plan's equations already run 3 to 5 % above the transistors.
     - Blocks model_fh_low and model_fh_high.
     - The model bench fits the drawn core itself, extracted and simulated alone with its loop opened at FB, as a two-port whose four admittances give the loop's conductance and the output capacitance with the finite loop gain. It also carries the coupling of the two input nodes through the input pair, which alone took 8 % off the loop's conductance (doc/failures.md).
     - Rows model_fh_low and model_fh_high at every corner, from the model bench of signoff/lecbio.toml; the fit and corner search by tests/model_fit.test.
   * - 13
     - A linear pseudo-resistor in the model recovers from a 300 mV electrode step within about 25 s, where the transistor pair drains the input node at its saturated large-signal current for far longer.
     - Falsifies the ECG record and the recovery figure.
     - The model carries each pair's large-signal law, fitted at plus and minus 0.3 V and checked at 0.1 V, with the feedback pairs bootstrapped from their output end. It starts from its DC state, and its step record runs until OUT is back within 1 mV or for two hours.
     - Row step_discharge_current: a transistor transient of a 300 mV step on the drawn core at each corner, whose input-node discharge current the model matches within a factor of 2, and the step recovery figures of the model bench.
   * - 14
     - A model range test that takes 0.15 um as the width floor of every type lets an HV device of 0.2 um pass.
     - Lets a device outside the model's range pass.
     - scripts/model_range.tcl reads the bounds of each type from the kit's model files and treats them as inclusive.
     - tests/model_range.test, with 0.29 and 0.30 um HV widths and 0.39 and 0.40 um HV PMOS lengths in both orders, and the run over every netlist in spice/.
   * - 15
     - A restore switch from NM to FB closes the preamp loop through tens of MOhm into 22 pF, a pole near 73 Hz inside the OTA's band, which left 10 to 18 deg of margin at every corner.
     - Blocks the restore rows.
     - No switch sits in a loop. S1 and S2 tie NM and NP to VREF, and the output plate of the inverting C_f moves from FB to VREF, opening before the plate returns on release.
     - Built: S1 and S2 are drawn into the core beside NM and NP as mirror images, and the plate switch of the inverting C_f beside the FB line; the drawn core passes DRC, LVS and core_noise with them (signoff/lecbio_preamp_core.toml). lecbio_restore is built and passes its block bench (benches/blocks/restore.toml). The front end does not connect it yet and holds the switches open, because with it connected the front end's transients stopped in ngspice (doc/failures.md); the restore and powerup rows therefore have no bench, and signoff/pending lists them.
   * - 16
     - A restore that leaves NINP to its balancing pair starts stage 2 from NINP at 0 V after a supply ramp, so OUT sits at a rail for tens of seconds at every corner.
     - Blocks the powerup row.
     - S4 ties NINP to VCM together with S3 on INV, so both gate-current drops rebuild together.
     - Built: S4 ties NINP to VCM with S3 (lecbio_stage2). The powerup row that covers the case has no bench yet, as case 15.
   * - 17
     - A SAT window of 0.2 V trips on a 2 mV R wave at code 00, and at code 11 a 1.5 mV step leaves OUT clipped while the preamp stays inside the window.
     - Corrupts large beats, leaves small steps clipped.
     - The window is VREF plus or minus 0.3 V, OR-ed with OUT within 0.1 V of a rail, and the controller restores only after SAT has stayed high for 200 ms.
     - Built in lecbio_satdet, with only thick-oxide gates on VPRE; its block bench (benches/blocks/satdet.toml) runs every corner and temperature and 30 mismatch samples, and the model bench's sweep of it puts the VPRE thresholds 284 to 336 mV from VREF and the OUT thresholds 60 to 78 mV from the rails at the three corners (doc/runs/restore.md). It is not connected in the front end yet, as case 15, so the SAT rows have no bench; a run with it connected found that at slow_cold the 2.5 mV signal itself brings OUT within 40 mV of VSS and SAT flags it (signoff/pending).
   * - 18
     - With PR2 fixed while C_f2 falls to 1 pF, the whole front end's high-pass corner reaches 0.458 Hz at code 11 at fast_hot, 70 C, 1.32 V.
     - Breaks the 0.35 Hz budget, 8 % from the row.
     - lecbio_prbias switches the stage-2 gate-bias replica with the code in groups of 4, 4, 8 and 16 fingers, so PR2 scales with the C_f2 in use, and the balancing pair shares VG2. When hot the pair's conductance is held by junction leakage and scales less than the capacitance.
     - Rows fhp_00, fhp_10 and fhp_11 of the gain_codes bench at both temperature ends of every corner, 0.304 Hz at worst at code 11, fast_hot and 70 C (signoff run at commit a2406e2); OUT's offset at codes 01 and 11 over 30 mismatch samples by `make mismatch`.
   * - 19
     - Released together, the restore's charge-injection step of 2.5 mV at VPRE reaches OUT as 40 mV at code 11 and leaves about 22 mV after 3 s.
     - Risks the recovery row at codes 10 and 11.
     - Stage 2 is released 1 to 3 ms after the preamp through a delay of real devices, so C_in2 stores the preamp's release step.
     - Built in lecbio_restore: the release of stage 2 follows the preamp's by 2.08 to 2.18 ms, and each stage's plates return 21 to 23 us after its switches open, at every corner and temperature (benches/blocks/restore.toml, schematic). The restore row at code 11 has no bench yet, as case 15.
   * - 20
     - The documents gave the model's electrode-step recovery times as the IP's; on transistors OUT comes back later.
     - Misleads a controller's wait.
     - The documents call them the model's and lower bounds.
     - No run: no requirement sets a recovery time.
