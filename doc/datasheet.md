# lecbio datasheet

lecbio is a capacitively coupled ECG front end for a patch sensor chip on IHP SG13G2. It takes two electrode inputs, amplifies their difference by 52 dB, or by 46, 58 or 64 dB through a static two-pin gain code, with a high-pass corner near 0.1 Hz, and drives the chip's ADC input, a 4 pF sampling capacitor, around half the supply. A mode pin selects a 40 Hz band for rhythm and heart rate or a 150 Hz band for diagnostic capture. It draws about 1 uW at 1.2 V, works from 1.08 to 1.32 V and from 0 to 70 C, and takes a 100 nA reference current from the chip. The preamp core is drawn and every figure of the front end below is simulated with it extracted.

## Block diagram

```
 INP --||--+--------------------+                        +---||--+
     C_in  |   NM     C_f, FB   |                        |  C_f2 |
           +--(-)  lecbio_ota_pre --+-- VPRE --||---+--(-)  lecbio_ota_miller --+-- OUT
           |                     |          16 pF  |  C_f2 of 1, 1, 2, 4 pF by GAIN1, GAIN0
           +--(+)     (MODE)     |  |        C_in2  |  VCM-(+)                  |
 INN --||--+   NP                |  C_Lx            +---PR2---------------------+
     C_in  |                     |
           +--PR-- VREF          +--PR, level-shifted, from FB to NM

 lecbio_bias: IREF mirrors, VREF, VCM, tail and cascode gates, MODE inverters
 lecbio_prbias: pseudo-resistor gates VG1 (about VREF) and VG2 (about VCM), set by VCTRL, VG2 also by the gain code
```

The preamp (lecbio_preamp_core) is a capacitive-feedback amplifier with 20 pF on each input and 200 fF of feedback, about 40 dB. Its pseudo-resistors of more than 10 TOhm set the DC level of both input nodes. The second stage (lecbio_stage2) gains 6, 12, 18 or 24 dB with 16 pF into 8, 4, 2 or 1 pF of switched feedback units. Both stages invert, so OUT rises with INP less INN.

## Pins

| Pin | Type | Function |
|---|---|---|
| VDD | supply | 1.08 to 1.32 V |
| VSS | supply | ground, the substrate tie |
| INP | analog input | electrode, coupled through 20 pF, the inverting side of the preamp |
| INN | analog input | electrode, coupled through 20 pF, the non-inverting side of the preamp |
| OUT | analog output | to the ADC input, centred on VCM (VDD/2) |
| MODE | digital input, static | low selects the 40 Hz band, high the 150 Hz band, CMOS levels of VDD |
| VCTRL | analog input | high-pass tuning, VSS by default |
| IREF | current input | 100 nA sunk by the IP, from a source returned to VDD |
| GAIN1, GAIN0 | digital inputs, static | second-stage gain code, CMOS levels of VDD (see Gain code) |

MODE is decoded by a transistor inverter pair in lecbio_bias, and the gain code by static transistor gates in lecbio_stage2 and lecbio_prbias. Both act only through device gates, so the IP has no clocked logic. The logic items of the sign-off (a reset test in Icarus, the place-and-route flow and a logic fault) therefore have nothing to judge and are not run.

## Operating conditions

| Condition | Minimum | Typical | Maximum | Unit |
|---|---|---|---|---|
| Supply VDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | 0 | 27 | 70 | C |
| Reference current into IREF | | 100 | | nA |
| Load on OUT, cap_cmim | | 4 | | pF |
| Electrode source, each electrode | | 51 kOhm parallel 47 nF | | |
| Electrode DC offset, one electrode | | | 300 | mV |
| VCTRL | VSS | VSS | VDD | V |

The corners of the sign-off are tt (1.2 V, 27 C), slow_cold (ss devices, 1.08 V, 0 C, wcs resistors and capacitors) and fast_hot (ff devices, 1.32 V, 70 C, bcs resistors and capacitors). The rows that have conditions also run at 0 and 70 C and at 1.08 and 1.32 V on each corner.

## Normal operation

You tie MODE to VSS for the 40 Hz band or to VDD for the 150 Hz band. Only the upper corner moves with MODE, because the mode pin switches four of the five equal units of each preamp output leg through their gates, so the preamp's transconductance changes by five times and its capacitors stay.

You tie VCTRL to VSS for the default high-pass corner. VCTRL steers a 2 nA tail onto a 50 pA floor in lecbio_prbias, and the pseudo-resistors' current follows the share of a differential pair. The model's fit gives that law as I_S(VCTRL) = I_S0 (1 + K / (1 + exp(-(VCTRL - V_mid) / V_w))), with K = 40.9, V_mid = 0.600 V and V_w = 40 mV at tt, 39.6, 0.538 V and 36 mV at slow_cold, and 22.1, 0.660 V and 47 mV at fast_hot for the preamp's feedback pair (`make model` on the tree of commit 97c26e4, extracted core). The law is steep around VCM, so you use the pin as a two-level setting or drive it finely near VCM. From VSS to VDD the high-pass corner rises by 38.3 times at tt, 38.1 times at slow_cold and 17.1 times at fast_hot (`make curves` at commit 4e6116a, low mode, gain code 01, extracted core).

![High-pass corner against VCTRL](plots/fhp_vs_vctrl.png)

## Gain code

You set the second stage's gain with GAIN1 and GAIN0, tied to VSS or VDD. The code is static, so you set it while the IP is powered down or at rest, or you allow for the step and settling below.

| GAIN1 GAIN0 | Stage-2 gain | Front end gain | C_f2 in use |
|---|---|---|---|
| 00 | 6 dB | 46 dB | 8 pF |
| 01 | 12 dB | 52 dB | 4 pF |
| 10 | 18 dB | 58 dB | 2 pF |
| 11 | 24 dB | 64 dB | 1 pF |

C_in2 stays 16 pF at every code, so the preamp's load and its upper corner hardly move. The second stage's pseudo-resistor scales with the C_f2 in use, so its high-pass corner stays near that of code 01 at tt and slow_cold. At fast_hot junction leakage holds the pair's conductance, and the high-pass corner of the front end rises with the code. The table below gives each code's figures from the sign-off run on a fresh clone at commit c3cb2b4 (gain_codes bench at codes 00, 10 and 11, at 0 and 70 C on each corner; ac bench at code 01, also at 1.08 and 1.32 V; loop bench at every code and supply end). The input range is the peak input that swings OUT by 0.402 V, the room on each side of VCM that the stage-2 swing run gives at slow_cold and 1.08 V (benches/blocks/stage2_swing.sp in `make runs`, schematic, whose output stage is the same at every code), divided by the code's gain.

| GAIN1 GAIN0 | Gain (dB) | Upper corner, low mode (Hz) | Upper corner, high mode (Hz) | High-pass corner, most (Hz) | Stage-2 phase margin, least (deg) | Input range at 1.08 V, peak (mV) |
|---|---|---|---|---|---|---|
| 00 | 45.71 to 46.05 | 34.9 to 53.8 | 173.4 to 264.7 | 0.125 | 67.0 | 2.0 |
| 01 | 51.71 to 52.06 | 34.8 to 53.8 | 171.5 to 262.3 | 0.153 | 75.5 | 1.0 |
| 10 | 57.69 to 58.06 | 34.8 to 53.7 | 167.6 to 257.4 | 0.203 | 85.1 | 0.51 |
| 11 | 63.63 to 64.03 | 34.6 to 53.6 | 159.9 to 247.8 | 0.292 | 97.2 | 0.25 |

Every code meets the specification's windows for the upper corners and its 0.5 Hz for the high-pass corner; the most at each code is at fast_hot and 70 C.

A unit that leaves the feedback at a code change takes its share of the signal with it, C_unit (V_OUT - VCM) / C_f2, so the step is smallest when you change the code with OUT near VCM. After the change the two gate-current drops of the second stage rebuild with the new pseudo-resistance, and OUT wanders for seconds. The code_change bench of the same run reads OUT's step at the change instant as 0.3 and -1.9 mV at tt, 0.2 and -1.3 mV at slow_cold and -2.7 and 19.5 mV at fast_hot, from 01 to 00 and from 01 to 11, and OUT's level 2 s later 247 mV away from its level before at fast_hot from 01 to 11 (tt 2.9 mV, slow_cold -15.2 mV). The front end architecture budgets OUT back within 10 mV within 10 s; that is not met at fast_hot and not yet run to 10 s, and signoff/pending lists it. OUT's input range is the same swing into 4 pF at every code, so it falls with the gain.

![Gain at each gain code](plots/gain_codes.png)

## Electrical characteristics

The minimum and maximum are taken over the three corners and, where the row has them, over 0 and 70 C and 1.08 and 1.32 V on each corner, at gain code 01. They come from `signoff run signoff/lecbio.toml`, the run that `make test` makes, on a fresh clone at commit c3cb2b4 (its spec/values.csv), which simulates the same circuit as this release. The typical values are those of tt at 1.2 V and 27 C, from `make curves` at commit 4e6116a where the sign-off row has conditions; that run predates the restore switches, which the front end holds open, and the curves were not run again. Every transistor figure has the preamp core extracted and the bias, gate-bias and second-stage blocks as schematics with estimated wire loads. The sign-off's own table labels such a mixed netlist "schematic".

| Parameter | Conditions | Minimum | Typical | Maximum | Unit | Source |
|---|---|---|---|---|---|---|
| Midband gain | low mode | 51.71 | 52.05 | 52.05 | dB | sign-off ac, curves |
| Midband gain | high mode | 51.98 | 52.06 | 52.06 | dB | sign-off ac, curves |
| Upper -3 dB corner | low mode | 34.8 | 44.0 | 53.8 | Hz | sign-off ac, curves |
| Upper -3 dB corner | high mode | 171.5 | 217.6 | 262.3 | Hz | sign-off ac, curves |
| High-pass -3 dB corner | VCTRL = VSS | 0.067 | 0.070 | 0.153 | Hz | sign-off ac, curves |
| High-pass tuning ratio | VCTRL from VSS to VDD, high mode | 18.9 | 41.1 | 41.1 | | sign-off tune |
| Input-referred noise | 1 to 150 Hz, high mode | 3.61 | 3.95 | 4.54 | uVrms | sign-off noise, typical from its noise_stretch row at tt; an estimate from .noise |
| Input-referred noise density | 10 Hz, high mode | 470 | 500 | 559 | nV/sqrt(Hz) | curves |
| CMRR | 50 Hz, 30 mismatch samples at each corner | 77.1 | | 86.8 | dB | sign-off cmrr |
| Supply rejection | 50 Hz, from VDD | 64.6 | | 77.1 | dB | sign-off ac (psrr_db) |
| Gain on the electrode transient | 10 Hz, 300 mV offset, 50 Hz common mode | 51.94 | 52.02 | 52.02 | dB | sign-off tran |
| Phase margin, preamp loop | both modes | 90.5 | | 92.8 | deg | sign-off loop |
| Phase margin, second-stage loop | 4 pF load, every gain code | 67.0 | | 108.9 | deg | sign-off loop, least at code 00 |
| Supply power | high mode, IREF included | | 1.02 | | uW | sign-off power, tt only |
| OUT mean less VCM | 12 s of a 1 mV peak signal | 2.5 | 2.5 | 70.4 | mV | sign-off fullscale, misses the 30 mV budget at fast_hot |
| Model upper corner against transistors | both modes | 0.97 | | 3.35 | % | sign-off model |
| Model high-pass corner against transistors | VCTRL at VSS and at VDD | 0.96 | | 2.62 | % | sign-off model |
| Preamp core area | drawn, restore switches included | | 59,081 | | um2 | sign-off of the core |

![Gain against frequency](plots/gain_vs_frequency.png)

![Input-referred noise density](plots/noise_density.png)

## Power-up and electrode steps

After power-up and after every electrode step, the two input nodes settle through the pseudo-resistors alone. The fast-restore path of the front end architecture is built as blocks but not connected yet, so the IP has no RESTORE or SAT pin, and signoff/pending lists the restore, power-up and SAT rows:

- The preamp core holds the restore switches S1 and S2 of its input nodes, drawn as mirror images beside NM and NP, and the plate switch of its inverting feedback unit. Stage 2 holds S3 and S4 on INV and NINP and moves every feedback unit's plate to VCM in a restore. lecbio_frontend holds all of them open.
- lecbio_restore makes the four release phases from RESTORE: the preamp is released 2.07 to 2.16 ms after RESTORE falls and stage 2 a further 2.07 to 2.16 ms later, each stage's plates 21 to 23 us after its switches open, at every corner and temperature, from 4 to 7 nA idle (benches/blocks/restore.toml, schematic).
- S1 measures at most 53.2 MOhm on at 1.08 V and leaks at most 0.79 fA when off at fast_hot, and two copies of it inject within 0.056 fC of each other over 30 mismatch samples at every corner (benches/blocks/switches.toml, schematic).
- lecbio_satdet raises SAT while the preamp output lies outside its window about VREF or OUT comes near a rail (benches/blocks/satdet.toml, schematic; doc/runs/restore.md gives its thresholds).

Connected in the front end, these blocks stopped ngspice's transients of the whole front end at electrode steps and at the RESTORE edge (doc/failures.md), and their charge on VCM at a restore needs a stiffer plate reference first. When the path is connected, the chip's controller is to hold RESTORE high for 10 ms after its own power-on reset, and again once SAT has stayed high for 200 ms.

The model's step record gives the recovery from a 300 mV step on INN in high mode, as the time until OUT is back within 1 mV of its level before the step without a restore, and within 20 mV with a 10 ms restore 200 ms after the step (model/record_tb.sv at a 5 ms step, with the parameters that `make model` fitted on the tree of commit 97c26e4 on the extracted core and on the blocks of the restore path, gain code 01; model):

| Corner | +300 mV, no restore | -300 mV, no restore | +300 mV, restore | -300 mV, restore |
|---|---|---|---|---|
| tt | 157 s | 2367 s | 0.21 s | 0.21 s |
| slow_cold | 255 s | 2786 s | 0.21 s | 0.21 s |
| fast_hot | 34 s | 245 s | 0.21 s | 0.21 s |

These are the model's times. On transistors OUT comes back later at every corner and for both signs, most at fast_hot, so you take them as lower bounds.

A positive step leaves the non-inverting input node above VREF, where its pair opens exponentially and drains it in minutes. A negative step leaves it below VREF, where the pair carries only its saturation current of a few fA, and the model's recovery takes 4 to 46 minutes. With a restore the model holds both input nodes on one level and stage 2 at rest and releases them in order, so OUT is back as the second stage is released; it leaves out the switches' charge injection. On transistors, the positive step's discharge current matches the model's within a factor of 1.46 at every corner, and the preamp leaves saturation after 143 s at tt, 145 s at slow_cold and 24 s at fast_hot (`make model` on the tree of commit 97c26e4, extracted core).

## The model

model/lecbio_frontend.sv is a real-number SystemVerilog model of the whole IP, with INP, INN, VCTRL and OUT as reals and MODE, GAIN1 and GAIN0 as logic pins, and with RESTORE and SAT as logic pins of the restore path that the transistor front end does not connect yet. You instantiate it with the parameters of a corner from model/params/ (the macro LECBIO_PARAMS) and a fixed step DT (20 us for frequency response, 50 us for ECG records, 5 ms for records of hours). It starts from its DC state for the inputs at time zero. It holds the pseudo-resistors' large-signal law with their conductance at rest, every pair tuned by VCTRL, both upper poles with the finite loop gain and the core's output capacitance, the second stage fitted at each gain code, and the limits of the preamp output and of OUT. A change of gain code takes effect at the next step, without the charge that the switched units carry over. It leaves out noise, mismatch, common-mode and supply rejection, the preamp's slew limit and the feedthrough of C_f and C_in2. doc/runs/model.md describes the fit and its agreement with the transistors.

The ECG record below runs the model on the synthetic ECG of tests/cases/ at 60 and 120 beats per minute, with 300 mV of electrode offset on INN and 100 mV of 50 Hz common mode. The R-wave gain is 51.1 to 51.9 dB at tt (`make model` on the tree of commit 97c26e4, model).

![ECG on the model](plots/ecg_model.png)

## Layout

The preamp core is drawn by layout/lecbio_preamp_core.tcl in Magic from the kit's device generators, 59,081 um2 with its capacitor arrays over the amplifier and its restore switches beside the input nodes. It passes the kit's DRC and LVS in its own sign-off configuration, signoff/lecbio_preamp_core.toml. doc/layout.md describes the matching.

![Drawn preamp core](layout.png)

## Open items

signoff/pending lists every figure not met and every part not built, with its reason. At this release it holds the OUT mean of the fullscale row at fast_hot, the rows of the restore path (recovery, power-up, SAT), whose blocks are built but not connected, the plate reference of the restore, the restore-path fault, the model's restore comparison, the capacitor unit size of two schematic blocks, two budgets of the front end architecture (OUT's DC level over mismatch at codes 01 and 11, and OUT's settling after a gain-code change), and a 'tool:' row on two rules of the kit's DRC deck.
