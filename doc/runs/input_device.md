# Input device choice

The preamp input nodes are held only by pseudo-resistors of 1.6 TOhm or more, so any gate current of the input pair flows through them and moves the node. You can see the two candidates side by side in benches/blocks/input_device_gate.sp. In that bench each device is 1000 um by 1.5 um in 40 fingers, carries 120 nA with its well on its source, has its gate at VDD/2 and its drain at 0.3 V. The preamp input pair now has the same size in 100 fingers of 10 um, inside the kit model's range, and the bench now uses 100 fingers as well. The figures in this note come from the runs recorded in doc/runs/results, written by `make runs` at commit dc31521, on the schematic, at tt, slow_cold and fast_hot.

| Figure | sg13_lv_pmos | sg13_hv_pmos | Run |
|---|---|---|---|
| Gate current (pA) | 40.9 | 0 | input_device_gate.sp at tt |
| Gate current (pA) | 2.96 | 0 | input_device_gate.sp at slow_cold |
| Gate current (pA) | 560 | below 1e-5 | input_device_gate.sp at fast_hot |
| Node shift through 1.6 TOhm (V) | 65.5 | 0 | input_device_gate.sp at tt |
| Node shift through 1.6 TOhm (V) | 896 | below 2e-5 | input_device_gate.sp at fast_hot |
| VSG at 120 nA (V) | 0.144 | 0.409 | input_device_gate.sp at tt |

The bench was not run at tt and 70 C, so there is no gate current for that point. A single picoampere into 1.6 TOhm moves the node by 1.6 V, which is more than the supply. The thin-oxide device leaks 41 pA at tt and 560 pA at fast_hot, so it would drive the input node to a rail. The thick-oxide device has no gate current in the kit's model beyond rounding, which is why the input pair is sg13_hv_pmos. Note that the model's zero is not a measured silicon figure.
