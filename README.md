# lecbio

lecbio is a capacitively coupled biopotential front end for an ECG patch sensor chip on IHP SG13G2. It takes two electrode inputs, amplifies their difference by 52 dB, or by 46, 58 or 64 dB through a two-pin gain code, and drives the chip's ADC input, a 4 pF sampling capacitor. A mode pin selects a 40 Hz band for rhythm and heart rate or a 150 Hz band for diagnostic capture. The high-pass corner is set by tunable back-to-back PMOS pseudo-resistors of more than 10 TOhm, which a control voltage sets through a replica bias. The front end runs from 1.08 to 1.32 V and from 0 to 70 C, and takes its reference current from the bench. Every block is transistors on the kit's devices.

```
                 C_f 200 fF + level-shifted PR              C_f2 1+1+2+4 pF by GAIN1, GAIN0 + level-shifted PR2
               +-------------||---------------+            +-------------||-------------+
 INP --||------+--(-)                         |            |                            |
     C_in 20 pF     lecbio_ota_pre (MODE) ----+--- VPRE ---||---+--(-)                   |
 INN --||------+--(+)                              |      C_in2 16 pF  lecbio_ota_miller +--- OUT
     C_in 20 pF |                              C_Lx 0.6 pF     VCM --(+)                 |   4 pF ADC
                +--||-- VSS  (C_f)                 |                                     |
                +--PR-- VREF                      VSS
 lecbio_bias: IREF mirrors, VREF replica, VCM, cascode and tail biases, MODE inverters
 lecbio_prbias: pseudo-resistor gate biases VG1 (about VREF) and VG2 (about VCM), set by VCTRL, VG2 also by the gain code
```

INP drives the inverting input of the preamp, so OUT rises with INP less INN through the two inverting stages.

The fast-restore path is built as blocks and not connected yet. The drawn core holds the restore switches of its input nodes and the plate switch of its inverting feedback unit, stage 2 holds its own restore switches and plate gating, and lecbio_restore (release phases from RESTORE) and lecbio_satdet (the SAT window comparators) pass their own benches in benches/blocks/. lecbio_frontend holds every restore switch open and has no RESTORE or SAT pin, because with either block connected the whole front end's transients stopped in ngspice (doc/failures.md); doc/runs/restore.md records the blocks, and signoff/pending lists the rows of the path.

doc/datasheet.md is the datasheet for a chip team that integrates the IP, with its pins, operating conditions, electrical characteristics, recovery figures, real-number model and plots.

## Results

Every figure below is the worst over the tt, slow_cold and fast_hot corners, and over 0 and 70 C and 1.08 and 1.32 V on each corner where the row has those conditions, at gain code 01 unless a code is named. They come from the sign-off runs that `make test` makes, `signoff run signoff/lecbio.toml` and `signoff run signoff/lecbio_preamp_core.toml`, run by .ci/run on a fresh clone at commit c3cb2b4. The preamp core is simulated from its extracted layout in every row, and the bias, gate-bias and second-stage blocks from their schematics with estimated wire loads. The noise rows are estimates from .noise.

| Figure | Specification | Worst | Where |
|---|---|---|---|
| Midband gain, low mode | 51 to 53 dB | 51.71 dB | fast_hot, 70 C, 1.32 V |
| Midband gain, high mode | 51 to 53 dB | 51.98 dB | fast_hot, 70 C, 1.08 V |
| Upper corner, low mode | 30 to 60 Hz | 34.8 to 53.8 Hz | slow_cold 70 C, fast_hot 0 C |
| Upper corner, high mode | 150 to 300 Hz | 171.5 to 262.3 Hz | slow_cold 70 C, fast_hot 0 C |
| High-pass corner at the default VCTRL | at most 0.5 Hz | 0.153 Hz | fast_hot, 70 C, 1.32 V |
| Input-referred noise, 1 to 150 Hz, high mode, whole front end | at most 5 uVrms | 4.54 uVrms | slow_cold, 70 C, 1.08 V |
| Input-referred noise, the core alone with its next stage as load | at most 5 uVrms | 4.33 uVrms | fast_hot, 70 C, 1.08 V |
| CMRR at 50 Hz, worst of 30 mismatch samples | at least 60 dB | 77.1 dB | fast_hot, sample 18 |
| Supply power, high mode, IREF included | at most 2.5 uW | 1.02 uW | tt |
| Gain on the electrode transient | 51 to 53 dB | 51.94 dB | fast_hot |
| Phase margin, preamp loop, low and high mode | at least 60 deg | 90.5 deg | slow_cold, 0 C, 1.32 V |
| Phase margin, second-stage loop into 4 pF, worst gain code | at least 60 deg | 67.0 deg | code 00, fast_hot, 70 C, 1.32 V |
| DRC and LVS of the drawn core, restore switches included | zero errors, a match | both met | |
| High-pass tuning ratio over the VCTRL range (stretch) | at least 10 | 18.9 | fast_hot |
| Noise (stretch) | at most 3 uVrms | 3.67 uVrms at slow_cold, 4.53 at fast_hot | missed |
| Gain at codes 00, 10 and 11 (own rows) | within 1 dB of 46, 58 and 64 dB | 45.71, 57.69 and 63.63 dB | fast_hot, 70 C |
| Upper corners at codes 00, 10 and 11 (own rows) | the windows of code 01 | 34.6 to 53.8 Hz low, 159.9 to 264.7 Hz high | code 11 slow_cold 70 C, code 00 fast_hot 0 C |
| High-pass corner at codes 00, 10 and 11 (own rows) | at most 0.5 Hz | 0.292 Hz | code 11, fast_hot, 70 C |
| OUT's step at a gain-code change under a signal (own rows) | within 30 mV | 19.5 mV | 01 to 11, fast_hot |
| OUT mean after 12 s of a 1 mV peak signal (own row) | within 30 mV of VCM | 70.4 mV | fast_hot, missed |
| Recovery, power-up and SAT rows of the restore path (own rows) | 3 s, 3 s, 1 ms, no SAT edge | no bench | the path is not connected, signoff/pending |
| Model's upper corner against the transistors, both modes | within 10 % | 3.35 % | slow_cold, high mode |
| Model's high-pass corner against the transistors, VCTRL at VSS and VDD (own rows) | within 20 % | 2.62 % | slow_cold, VCTRL at VDD |
| Model's discharge current of the stepped input node against the transistors (own row) | within a factor of 2 | 1.46 | slow_cold |

The same run prints two recorded figures that have no row. The supply rejection at 50 Hz (psrr_db in the ac bench) lies between 64.6 and 77.1 dB at code 01 (psrr_00_db to psrr_11_db of the gain_codes bench give the other codes), and OUT's DC level in the electrode transient (out_vcm_mv in the tran bench) lies between -1.2 and 11.8 mV from VCM. With gmin lowered from 1e-16 to 1e-19 S the high-pass corner (fhp_lowgmin_hz) agrees with fhp_hz within 0.21 % in every ac run. doc/runs/devices_in_range.md compares every row with the runs before the devices came into the model's range and before the core was drawn. The rows that are missed or not built are listed, with their reasons, in signoff/pending, which CI prints.

The sign-off also applies four planted faults, each a patch under tests/faults/ that it applies to a copy and that says it is a deliberate test bug, and checks that the named row fails: doubled_stage2_feedback (the 1 pF feedback unit that is in use at every code written as two, row function_tt), tail_replica_short (the tail replica of lecbio_bias drawn as one device where the tail it copies is a stack of two, row fh_high), swapped_unit_enable (the switches of one C_f2 unit driven by another unit's enable lines, row gain_10_low) and, in the core's own configuration, feedback_plate_on_input (the switched plate of the inverting feedback unit shorted to INP in the drawn core, check lvs). The run at commit c3cb2b4 caught all four.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | electrodes, capacitively coupled through 20 pF each |
| OUT | analog out | to the ADC input (4 pF), centred on VCM, about VDD/2 |
| MODE | digital in | low selects the 40 Hz band, high the 150 Hz band, CMOS levels of VDD |
| VCTRL | analog in | high-pass tuning, default VSS |
| IREF | current in | 100 nA sunk from a bench source returned to VDD |
| GAIN1, GAIN0 | digital in, static | second-stage gain code: 00, 01, 10 and 11 give 46, 52, 58 and 64 dB in all, CMOS levels of VDD; the specification's rows are judged at 01 |

## Control voltage

You tie VCTRL to VSS for the default, which puts the high-pass corner of the whole front end between 0.067 and 0.159 Hz over corners and conditions (fhp_hz of the ac bench in the same sign-off run, extracted core). Raising VCTRL through VCM to VDD steers a 2 nA tail onto a 50 pA floor in the gate bias, and the high-pass corner of the front end rises by 18.2 to 40.5 times (fhp_ratio of the tune bench in the sign-off run, extracted core). The block run of the pseudo-resistance against VCTRL (benches/blocks/pseudores_r_vctrl.sp, recorded by `make runs` at commit dc31521, schematic) was made with the 1 nA tail of before and has not been run again. The control law is steep around VCM, so you use the pin as a two-level setting or drive it finely near VCM.

After power-up the input nodes settle through the pseudo-resistors, which takes far longer than the signal band suggests. After a 300 mV electrode step the model's OUT is back within 1 mV in 34 to 255 s for a positive step and in 245 to 2786 s for a negative one (model/record_tb.sv with the parameters of `make model` on the tree of commit 97c26e4, model fitted on the extracted core, gain code 01), and on transistors OUT comes back later than that at every corner and for both signs. The fast-restore path that shortens this is built as blocks but not connected yet (see above), and signoff/pending lists its rows.

## Using it

You need ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, Magic, Icarus Verilog (iverilog and vvp), a Python with the klayout module in $PYTHON_EXE, tclsh with tcllib, GNU make, patch, and the sign-off command `signoff`, which this project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the run ends in SIGNOFF OPEN. The drawn core's own configuration, signoff/lecbio_preamp_core.toml, ends in SIGNOFF PASS.

| Command | What it does |
|---|---|
| `make` | builds the core and runs every bench of the whole front end at tt (`make CORNER=slow_cold` for another corner) |
| `make test` | what CI runs: the build, the own tests, then `signoff run` on each configuration in signoff/, then signoff/pending. A run of .ci/run on a fresh clone with an empty HOME took 26 minutes on 8 cores and 118 CPU minutes at commit c3cb2b4, of which the model bench takes about 8 minutes a corner, side by side with the other benches |
| `make layout` | draws the preamp core into build/layout/ and prints its margins to two kit rules |
| `make extract` | extracts the drawn core, merges each device's fingers and prints the balance of the two input nodes |
| `make layout-png` | renews doc/layout.png from the drawn core |
| `make runs` | reruns the block benches at the three corners and records their output in doc/runs/results |
| `make crossings` | runs each block's shortest bench and the ac bench at the crossings of the specification's ranges, recorded in doc/runs/results/crossings.txt |
| `make mismatch` | records the preamp and OUT offsets over 30 mismatch samples at each corner in doc/runs/results/mismatch.txt |
| `make netlist` | rewrites spice/lecbio_preamp_core.sp from scripts/preamp_core.tcl |
| `make model` | fits the real-number model at the three corners (`signoff sim signoff/lecbio.toml model`), writes its parameters into model/params/ and keeps the ECG records in build/model/ecg, outside CI |
| `make curves` | runs the datasheet curves of benches/datasheet/ at the three corners and writes them as text into build/curves, outside CI |
| `make plots` | draws the datasheet plots in doc/plots from build/curves and the model's ECG records, in a Python venv with matplotlib under build/plot-venv, outside CI |

You run one bench at one corner with `signoff sim signoff/lecbio.toml BENCH --corner tt`, after `make build`.

After a sign-off run you print the electrical characteristics as a Markdown table with `tclsh scripts/datasheet_table.tcl build/signoff/lecbio/spec/values.csv`. It gives each row's minimum and maximum over every corner, condition and sample, and its typical value at the plain tt corner where the row has one. The netlist column repeats the sign-off's, which reads schematic for every row of the front end, whose runs simulate the preamp core extracted and the other blocks from their schematics.

The front end has no clocked logic. MODE is a static pin decoded by a transistor inverter pair in lecbio_bias, and the gain code by static transistor gates in lecbio_stage2 and lecbio_prbias, so the logic checks of the sign-off (the reset test, the place-and-route flow and a logic fault) have nothing to judge.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block, lecbio_restore and lecbio_satdet among them though lecbio_frontend does not connect them yet. spice/lecbio_preamp_core.sp is typed out by scripts/preamp_core.tcl, which holds its hand-written connections and its 202 capacitor units |
| layout/ | the Magic script that draws the preamp core from the kit's device generators |
| benches/ | the ngspice decks of the sign-off, their shared fixture and settle steps, benches/model/ with the block decks of the model's fit and its step transient, benches/crossings.toml, benches/blocks/ with each block's own benches and configurations, and benches/datasheet/ with the curves of the datasheet |
| scripts/ | the core netlist writer, the finger merge and node balance of the extraction, the kit rule margins, the model range check, the layout picture, the model's fit and bench, the synthetic ECG writer, and the datasheet's curve files, plots and table |
| model/ | the real-number SystemVerilog model of the front end, its testbenches, and model/params/ with the parameters that `make model` fitted at each corner |
| signoff/ | the two configurations, their locked limits and the pending list |
| doc/ | the datasheet, the design review table, the failures log, the layout notes (doc/layout.md), the block and model notes in doc/runs/ and the datasheet plots in doc/plots/ |
| tests/ | the own tests, their cases (with the synthetic ECG records, which scripts/ecg_synth.tcl writes) and the planted faults |

The preamp core is drawn and signed off extracted. Magic extracts one device per finger, so the build merges the parallel fingers of each device into one instance (scripts/merge_fingers.tcl), and both configurations simulate that netlist, which the sign-off matches against the schematic. doc/layout.md describes the drawing.

The operating point of a circuit with TOhm nodes is delicate in double precision. The decks run with gmin at 1e-16 S and a pivot tolerance of 1e-30, take operating points at reltol 1e-3 without ngspice's first Newton iteration (the transient benches set 1e-4 for their own runs), and take the operating point again with another gmin stepping factor when it does not come to rest (benches/settle.ctl). Every analysis then checks that the operating point it took itself is at rest and repeats otherwise (benches/rest.ctl). The sign-off report can therefore note a transient fallback in a run whose figures all came from a later, settled point. doc/failures.md explains the causes.
