# lecbio

lecbio is a capacitively coupled biopotential front end for an ECG patch sensor chip on IHP SG13G2. It takes two electrode inputs, amplifies their difference by 52 dB and drives the chip's ADC input, a 4 pF sampling capacitor. A mode pin selects a 40 Hz band for rhythm and heart rate or a 150 Hz band for diagnostic capture. The high-pass corner is set by tunable back-to-back PMOS pseudo-resistors of more than 10 TOhm, which a control voltage sets through a replica bias. The front end runs from 1.08 to 1.32 V and from 0 to 70 C, and takes its reference current from the bench. Every block is transistors on the kit's devices.

```
                 C_f 200 fF + level-shifted PR              C_f2 4 pF + level-shifted PR2
               +-------------||---------------+            +-------------||-------------+
 INP --||------+--(-)                         |            |                            |
     C_in 20 pF     lecbio_ota_pre (MODE) ----+--- VPRE ---||---+--(-)                   |
 INN --||------+--(+)                              |      C_in2 16 pF  lecbio_ota_miller +--- OUT
     C_in 20 pF |                                C_Lx 2 pF     VCM --(+)                 |   4 pF ADC
                +--||-- VSS  (C_f)                 |                                     |
                +--PR-- VREF                      VSS
 lecbio_bias: IREF mirrors, VREF replica, VCM, cascode and tail biases, MODE inverters
 lecbio_prbias: pseudo-resistor gate biases VG1 (about VREF) and VG2 (about VCM), set by VCTRL
```

INP drives the inverting input of the preamp, so OUT rises with INP less INN through the two inverting stages.

## Results

Every figure below is the worst over the tt, slow_cold and fast_hot corners, and over 0 and 70 C and 1.08 and 1.32 V on each corner where the row has those conditions. They come from the schematic with estimated wire loads, in the sign-off run `signoff run signoff/lecbio.toml` that `make test` makes. Nothing has been drawn or extracted yet.

| Figure | Specification | Worst | Where |
|---|---|---|---|
| Midband gain, low mode | 51 to 53 dB | 51.74 dB | fast_hot, 70 C, 1.08 V |
| Midband gain, high mode | 51 to 53 dB | 51.81 dB | fast_hot, 70 C, 1.08 V |
| Upper corner, low mode | 30 to 60 Hz | 34.7 to 53.2 Hz | slow_cold 70 C, fast_hot 0 C |
| Upper corner, high mode | 150 to 300 Hz | 170.9 to 260.5 Hz | slow_cold 70 C, fast_hot 0 C |
| High-pass corner at the default VCTRL | at most 0.5 Hz | 0.161 Hz | fast_hot, 70 C, 1.32 V |
| Input-referred noise, 1 to 150 Hz, high mode | at most 5 uVrms | 4.18 uVrms | slow_cold, 70 C, 1.08 V |
| CMRR at 50 Hz, worst of 30 mismatch samples | at least 60 dB | 84.8 dB | tt, sample 6 |
| Supply power, high mode, IREF included | at most 2.5 uW | 1.02 uW | tt |
| Gain on the electrode transient | 51 to 53 dB | 51.80 dB | fast_hot |
| Phase margin, preamp loop, low and high mode | at least 60 deg | 90.8 deg | tt and fast_hot, 0 C, 1.32 V |
| Phase margin, second-stage loop into 4 pF | at least 60 deg | 70.6 deg | fast_hot, 70 C, 1.32 V |
| High-pass tuning ratio over the VCTRL range (stretch) | at least 10 | 10.3 | fast_hot |
| Noise (stretch) | at most 3 uVrms | 3.37 uVrms at slow_cold, 4.13 at fast_hot | missed |
| OUT mean after 12 s of a 1 mV peak signal (own row) | within 30 mV of VCM | 68.5 mV | fast_hot, missed |
| Model's upper corner against the transistors | within 10 % | not built | |

The same run prints two recorded figures that have no row. The supply rejection at 50 Hz (psrr_db in the ac bench) lies between 65 and 94 dB, and OUT's DC level in the electrode transient (out_vcm_mv in the tran bench) lies between -1.3 and 12.6 mV from VCM, both from the schematic at every corner of the same run. With gmin lowered from 1e-16 to 1e-19 S the high-pass corner (fhp_lowgmin_hz) agrees with fhp_hz to four digits in every ac run. The rows that are missed or not built are listed, with their reasons, in signoff/pending, which CI prints.

## Ports

| Port | Direction | Function |
|---|---|---|
| VDD, VSS | supply | 1.08 to 1.32 V |
| INP, INN | analog in | electrodes, capacitively coupled through 20 pF each |
| OUT | analog out | to the ADC input (4 pF), centred on VCM, about VDD/2 |
| MODE | digital in | low selects the 40 Hz band, high the 150 Hz band, CMOS levels of VDD |
| VCTRL | analog in | high-pass tuning, default VSS |
| IREF | current in | 100 nA sunk from a bench source returned to VDD |

## Control voltage

You tie VCTRL to VSS for the default, which puts the high-pass corner of the whole front end between 0.07 and 0.16 Hz over corners and conditions (fhp_hz of the ac bench in the same sign-off run, schematic). Raising VCTRL through VCM to VDD steers a 1 nA tail onto a 50 pA floor in the gate bias. The preamp pseudo-resistance then falls by 13 to 23 times (benches/blocks/pseudores_r_vctrl.sp, recorded by `make runs`, schematic), and the high-pass corner of the front end rises by 10.3 to 22.6 times (fhp_ratio of the tune bench in the sign-off run, schematic). The control law is steep around VCM, so you use the pin as a two-level setting or drive it finely near VCM.

After power-up the input nodes settle through the pseudo-resistors, which takes far longer than the signal band suggests. A fast-settling path is not built yet, and signoff/pending lists it.

## Using it

You need ngspice 45, the IHP SG13G2 kit under $PDK_ROOT, tclsh with tcllib, GNU make, patch, and the sign-off command `signoff`, which this project needs and does not contain. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in signoff/pending the run ends in SIGNOFF OPEN.

| Command | What it does |
|---|---|
| `make` | runs every bench of the whole front end at tt and prints its results (`make CORNER=slow_cold` for another corner) |
| `make test` | what CI runs: the own tests, then `signoff run` on each configuration in signoff/, then signoff/pending |
| `make runs` | reruns the block benches at the three corners and records their output in doc/runs/results |
| `make netlist` | rewrites spice/lecbio_preamp_core.sp from scripts/preamp_core.tcl |

You run one bench at one corner with `signoff sim signoff/lecbio.toml BENCH --corner tt`.

The front end has no clocked logic. MODE is a static pin decoded by a transistor inverter pair in lecbio_bias, so the logic checks of the sign-off (the reset test, the place-and-route flow and a logic fault) have nothing to judge.

## Files

| Folder | Contents |
|---|---|
| spice/ | one hand-written subcircuit a block. spice/lecbio_preamp_core.sp is typed out by scripts/preamp_core.tcl, which holds its hand-written connections and its 202 capacitor units |
| benches/ | the ngspice decks of the sign-off, their shared fixture, and benches/blocks/ with each block's own benches and configurations |
| signoff/ | the configuration, the locked limits and the pending list |
| doc/ | the design review table, the failures log and the block notes in doc/runs/ |
| tests/ | the own tests and the planted faults |

The operating point of a circuit with TOhm nodes is delicate in double precision. The decks run with gmin at 1e-16 S and take the operating point again with another gmin stepping factor when it does not come to rest (benches/settle.ctl), so the sign-off report can note a transient fallback in a run whose figures came from a later, settled point. doc/failures.md explains the causes.
