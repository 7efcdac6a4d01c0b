# Restore path blocks

The restore path of the front end architecture ("Fast restore") is built as blocks: the restore switches S1 and S2 and the plate switch of the inverting feedback unit in the drawn preamp core, S3, S4 and the plate gating in lecbio_stage2, the phase generator lecbio_restore and the window comparator lecbio_satdet. lecbio_frontend does not connect lecbio_restore or lecbio_satdet yet and holds the switches open (doc/failures.md, "Restore path left out of the front end"), so the figures below come from the blocks' own benches on the schematic, at commit 97c26e4 unless a run says otherwise.

## Phase generator

benches/blocks/restore_phases.sp drives RESTORE through 1 kOhm with 1 us edges, high for 10 ms from 1 ms and again from 60 ms, and ramps VDD from 0 V with RESTORE held for a second run. It copies the bias block's reference diode for IREF. Each phase output carries 20 fF.

`signoff sim benches/blocks/restore.toml restore_phases --corner C --at temp=0,70`, for C each corner:

| Corner, temperature | All phases high after RESTORE rises | Preamp released after RESTORE falls | Preamp plate after its switches | Stage 2 released after the preamp | Stage-2 plate after its switches | Supply current idle, restoring |
|---|---|---|---|---|---|---|
| tt, 0 C | 0.031 us | 2.115 ms | 22.3 us | 2.114 ms | 22.3 us | 4.18, 10.1 nA |
| tt, 70 C | 0.04 us | 2.094 ms | 22.0 us | 2.095 ms | 22.0 us | 4.51, 10.7 nA |
| slow_cold, 0 C | 0.05 us | 2.164 ms | 23.2 us | 2.164 ms | 23.1 us | 4.14, 10.0 nA |
| slow_cold, 70 C | 0.05 us | 2.089 ms | 21.6 us | 2.089 ms | 21.6 us | 4.19, 10.1 nA |
| fast_hot, 0 C | 0.03 us | 2.070 ms | 22.4 us | 2.069 ms | 22.4 us | 4.38, 10.6 nA |
| fast_hot, 70 C | 0.04 us | 2.088 ms | 22.2 us | 2.087 ms | 22.2 us | 7.32, 16.4 nA |

The second pulse gives the same delays, and every run prints powerup_phases_ok = 1: all four phases stay high from VDD reaching 90 % until RESTORE falls. Both delays lie inside the 1 to 3 ms of the front end architecture at every corner and temperature.

## Restore switches

benches/blocks/restore_switch.sp holds a copy of S1 (thick-oxide NMOS 0.3 by 0.45 um, PMOS 1 by 0.4 um with its well on VREF) between a node and a VREF made by a copy of the bias block's replica, and a copy of S3 (both 0.3 um wide, well on VCM) between a node and VCM. The on-resistance is read at 2 to 10 mV from the rest level, the leakage with both gates at their rails and the node at the rest level (a negative sign flows out of the node).

`signoff sim benches/blocks/switches.toml restore_switch --corner C --at vdd=1.08 --at temp=0,70`:

| Corner, temperature, 1.08 V | VREF | S1 on | S3 on | S1 off leakage | S3 off leakage |
|---|---|---|---|---|---|
| tt, 0 C | 0.477 V | 6.16 MOhm | 2.65 MOhm | -0.029 fA | -0.032 fA |
| tt, 70 C | 0.587 V | 0.22 MOhm | 0.63 MOhm | -0.57 fA | -0.53 fA |
| slow_cold, 0 C | 0.426 V | 53.2 MOhm | 27.9 MOhm | -0.026 fA | -0.031 fA |
| slow_cold, 70 C | 0.538 V | 1.14 MOhm | 2.46 MOhm | -0.55 fA | -0.55 fA |
| fast_hot, 0 C | 0.528 V | 0.43 MOhm | 0.49 MOhm | -0.032 fA | -0.033 fA |
| fast_hot, 70 C | 0.637 V | 0.081 MOhm | 0.24 MOhm | -0.60 fA | -0.52 fA |

At fast_hot's own supply, 1.32 V and 70 C (`signoff sim benches/blocks/switches.toml restore_switch --corner fast_hot`), S1 leaks -0.79 fA and S3 -0.62 fA, with VREF at 0.877 V. Every figure meets the front end architecture's 58 MOhm on and 1 fA off.

benches/blocks/restore_inject.sp opens two copies of S1 on 21.8 pF each, held at VREF, with gate edges from minimum inverters, and prints the charge that each puts on its node and their difference. `signoff sim benches/blocks/switches.toml restore_inject --corner C --samples 30 -j 2` gives the widest difference over 30 mismatch samples:

| Corner | Charge on S1's node | Difference S1 less S2 |
|---|---|---|
| tt | 0.079 to 0.097 fC | -0.0056 to 0.0081 fC |
| slow_cold | 0.053 to 0.059 fC | -0.0037 to 0.0037 fC |
| fast_hot | 0.56 to 0.62 fC | -0.035 to 0.056 fC |

The budget is 0.5 fC of difference.

## Window comparator

lecbio_satdet compares the preamp output with VREF plus and minus about 0.3 V and OUT with levels about 70 mV from each rail, and ORs the four results into SAT. Only thick-oxide gates touch the preamp output. The model bench's deck benches/model/satdet.sp sweeps the block with the bias block's VREF at each corner's own supply and temperature (`make model` on the tree of commit 97c26e4, nominal devices):

| Corner | VPRE above VREF | VPRE below VREF | OUT above VSS | OUT below VDD |
|---|---|---|---|---|
| tt | 317.5 mV | 315.5 mV | 66.5 mV | 68.5 mV |
| slow_cold | 335.5 mV | 334.5 mV | 60.5 mV | 63.5 mV |
| fast_hot | 284.5 mV | 290.5 mV | 75.5 mV | 77.5 mV |

Its own bench, benches/blocks/satdet_window.sp in benches/blocks/satdet.toml, reads the four thresholds from DC sweeps, the supply current, the delays and the current into the VPRE pin. `signoff sim benches/blocks/satdet.toml satdet_window --corner C --at temp=0,70 --samples 30 -j 2`, and tt at 27 C alone, on the netlist and bench of commit b91484a, gave these ranges over 30 mismatch samples:

| Condition | VPRE above VREF | VPRE below VREF | OUT above VSS | OUT below VDD | Supply current, idle |
|---|---|---|---|---|---|
| tt, 27 C | 311.8 to 323.8 mV | 311.2 to 319.8 mV | 59.9 to 71.9 mV | 65.9 to 74.9 mV | 26.2 to 28.6 nA |
| tt, 0 C | 327.8 to 339.2 mV | 327.8 to 336.2 mV | 53.4 to 65.6 mV | 59.6 to 68.6 mV | 26.1 to 28.6 nA |
| tt, 70 C | 283.8 to 296.2 mV | 284.2 to 292.8 mV | 69.9 to 82.1 mV | 76.1 to 85.1 mV | 26.4 to 28.6 nA |
| slow_cold, 0 C | 330.2 to 341.8 mV | 330.2 to 338.8 mV | 54.1 to 66.4 mV | 60.6 to 69.6 mV | 26.0 to 28.5 nA |
| slow_cold, 70 C | 285.2 to 297.8 mV | 283.8 to 292.8 mV | 70.9 to 82.9 mV | 77.6 to 86.4 mV | 26.3 to 28.5 nA |
| fast_hot, 0 C | 327.2 to 338.2 mV | 327.2 to 335.8 mV | 52.9 to 64.9 mV | 58.6 to 67.6 mV | 26.1 to 28.7 nA |
| fast_hot, 70 C | 279.2 to 291.2 mV | 286.2 to 294.8 mV | 69.1 to 81.1 mV | 74.9 to 83.9 mV | 26.6 to 28.8 nA |

Every VPRE threshold lies inside 0.26 to 0.36 V from VREF and every OUT threshold inside 0.04 to 0.10 V from its rail, and the supply current stays under 40 nA (at most 31.5 nA with the preamp output saturated). SAT rises 2.5 to 33 us after an input crosses into a window and falls 1.6 to 61 us after it leaves, with edges under 20 ns into 100 fF. The current into the VPRE pin is at most 2.8e-5 pA, the simulator's floor, where the first design, with a thin-oxide gate on VPRE, drew 42 pA at fast_hot and 70 C. Every one of the 217 runs finished.
