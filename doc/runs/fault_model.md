# Tail replica fault on the model

The second circuit fault of the sign-off, `tail_replica_short` in signoff/lecbio.toml, draws the tail replica of lecbio_bias as one 8 um device where the tail of lecbio_ota_pre that it copies is a stack of two (tests/faults/tail_replica_short.patch). The sign-off plants it in a copy of the project, runs the row fh_high at every corner and expects it to fail.

You can see what it does to the model by running the model bench on a patched copy:

```
patch -p1 < tests/faults/tail_replica_short.patch
signoff sim signoff/lecbio.toml model --corner tt --out build/fault_model
```

The table compares that run, made on a patched copy of commit 0720bd9, with the tt run of `make model` at the same commit. Both simulate the extracted preamp core, the other blocks as schematics, and the model fitted from them in the same run.

On the patched copy the command now exits with an error before it prints its figures: its transistor transient of the +300 mV electrode step stops with "the preamp is still saturated 990 s after the step", the limit that benches/model/step.sp sets. The fit, the model's sweeps and the ac run on transistors come before that step, so the patched column was read from that run's folder: the transconductances and loop conductances from params.svh, the transistor corners from ac.log, and the model's corners from the sweep logs through model_fit::upper_corner of scripts/model_fit.tcl, the search that the bench itself uses.

| Figure at tt | Unpatched | Patched |
|---|---|---|
| Fitted transconductance, low mode (gm_low_ns) | 587.4 nS | 295.8 nS |
| Fitted transconductance, high mode (gm_high_ns) | 2921 nS | 1472 nS |
| Loop conductance, low mode (g_total_low_ns) | 4.760 nS | 2.403 nS |
| Loop conductance, high mode (g_total_high_ns) | 23.65 nS | 11.94 nS |
| Upper corner, low mode, model / transistors | 44.6 / 44.0 Hz | 22.6 / 22.2 Hz |
| Upper corner, high mode, model / transistors | 224.1 / 217.6 Hz | 112.6 / 110.5 Hz |
| Model against transistors, high mode (fh_high_error_pct) | 3.0 % | 1.9 % |

The replica sets about half the tail current, so both transconductances halve and the upper corners follow. The model tracks the transistors within 2 % with the fault in place, and the row that fails is fh_high, 110.5 Hz against the specification's 150 Hz floor (fh_low fails as well, 22.2 Hz against 30 Hz). The sign-off's own fault run (`signoff run signoff/lecbio.toml` at commit 11e3114) caught it on fh_high.
