# Rows before and after the devices came into the model's range

Every MOS of the front end now lies inside the range in which the kit's models are fitted (tests/model_range.test checks every netlist in spice/). Channels longer than 10 um became series stacks of units of at most 10 um, written once as small subcircuits (lecbio_ota_pre_nunit, lecbio_ota_pre_punit, the lecbio_bias diodes and the lecbio_prbias stacks), and a replica is stacked as the device that it copies. Devices wider than 10 um a finger got more fingers, the input pair 100 fingers of 10 um a side. The stacks' inner nodes made the simulator options take pivtol=1e-30 (doc/failures.md).

The table gives each row's worst figure at each corner in three sign-off runs. The worst is the value nearest a limit over the row's temperature and supply conditions, and for cmrr over its 30 samples.

| Run | Design | Command |
|---|---|---|
| Before | schematic with long single devices and estimated wire loads, at commit 7219024 | `make test` |
| In range | schematic with the stacks and fingers, still with estimated wire loads, the tree of commit 055c3fa | `signoff run signoff/lecbio.toml` |
| Drawn | the stacks and fingers with the core extracted from its layout and C_Lx at 0.6 pF, at commit dc31521 | `make test` |

| Row | Corner | Before | In range | Drawn |
|---|---|---|---|---|
| gain_low (dB) | tt, slow_cold, fast_hot | 51.80, 51.81, 51.74 | 51.91, 51.92, 51.84 | 52.09, 52.08, 52.08 |
| gain_high (dB) | tt, slow_cold, fast_hot | 51.83, 51.82, 51.81 | 51.94, 51.94, 51.88 | 52.09, 52.08, 52.07 |
| fh_low (Hz) | tt, slow_cold, fast_hot | 48.65, 34.71, 53.19 | 48.72, 34.52, 52.94 | 48.95, 34.74, 52.88 |
| fh_high (Hz) | tt, slow_cold, fast_hot | 239.9, 170.9, 260.5 | 240.4, 169.9, 259.0 | 241.9, 171.4, 259.4 |
| fhp (Hz) | tt, slow_cold, fast_hot | 0.094, 0.076, 0.161 | 0.090, 0.073, 0.157 | 0.090, 0.073, 0.157 |
| noise (uVrms) | tt, slow_cold, fast_hot | 4.15, 4.18, 4.14 | 4.21, 4.25, 4.22 (one run void) | 4.45, 4.47, 4.47 |
| cmrr (dB) | tt, slow_cold, fast_hot | 84.8, 85.6, 85.0 | void (see below) | 79.4, 79.3, 79.3 |
| power (uW) | tt | 1.018 | 1.018 | 1.019 |
| function_tt (dB) | tt | 51.88 | 51.97 | 52.04 |
| function (dB) | tt, slow_cold, fast_hot | 51.88, 51.86, 51.80 | 51.97, 51.97, 51.86 | 52.04, 52.04, 51.98 |
| stability_pre_low (deg) | tt, slow_cold, fast_hot | 90.8, 90.8, 90.9 | 90.3, 90.3, 90.4 | 90.4, 90.4, 90.5 |
| stability_pre_high (deg) | tt, slow_cold, fast_hot | 91.0, 91.2, 90.8 | 90.5, 90.7, 90.5 | 90.6, 90.7, 90.6 |
| stability_stage2 (deg) | tt, slow_cold, fast_hot | 72.7, 74.9, 70.6 | 72.7, 74.9, 70.7 | 71.5, 73.9, 69.2 |
| fullscale_mean (mV) | tt, slow_cold, fast_hot | 3.7, -3.7, 68.5 | 3.4, -4.9, 72.6 | 1.0, 6.0, 70.5 |
| fhp_tuning, stretch | tt, slow_cold, fast_hot | 21.9, 22.6, 10.27 | 20.8, 21.7, 9.70 | 20.8, 21.7, 9.73 |
| noise_stretch (uVrms) | tt, slow_cold, fast_hot | 3.63, 3.37, 4.13 | 3.68, 3.42, 4.21 | 3.89, 3.60, 4.46 |

In the "In range" run the noise bench printed no figure at fast_hot, 0 C, 1.08 V, and the cmrr bench found no operating point in slow_cold sample 28 and printed 5.6, 2.6 and 3.6 dB in tt sample 15 and slow_cold samples 14 and 2. Those logs were not examined one by one, and such figures are what an ac analysis that falls back to a transient operating point gave in the first drawn run. Both faults lay in the benches, and doc/failures.md gives their causes and fixes. The drawn run has every figure.

The stretch tuning ratio fell below 10 at fast_hot (9.73) once the gate-bias stacks replaced the 80 um floor device, and the noise rose with the input node capacitance of the drawn core. The core_noise row of signoff/lecbio_preamp_core.toml, the core alone with its next stage as load, read at most 4.33 uVrms in the drawn run.

## Transient fallback notes

The sign-off still notes that an operating point converged only by ngspice's transient fallback in the ac, tune, noise, cmrr, tran and fullscale benches. In the drawn run these are the first attempts of the settle step or of benches/rest.ctl, which the deck then discards and repeats with another gmin stepping factor until the pseudo-resistor nodes are at rest, so no printed figure comes from such a point. The runs concerned are cmrr samples 16, 25, 26, 27 and 28 at slow_cold and 6 and 11 at tt, the ac and noise benches at slow_cold, 0 C, 1.08 V, the noise, tune and fullscale benches at slow_cold, and the tran bench at tt. The cause is the gmin stepping of a circuit whose input nodes carry only fA, which doc/failures.md describes.
