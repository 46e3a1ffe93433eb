# sg13_lv stress at the highest supplies

The row lv_stress holds every terminal pair of every sg13_lv device to 1.32 V up to OP1dB, with VCC at 2.625 V and VDDL at 1.26 V. The logic cells and the pump switch's gate sit on VDDL, so 1.26 V is the floor of this figure and only what rides on top of it is the design's to lose.

## What was seen

The first circuit read 1.277 V at tt (compression bench, TEST-high pass, level 5). The device was the pmos xp2 of the nor2b cell that drives PUMP_OFF (drain to bulk), because PUMP_OFF rang 17 mV below VSS.

## Cause

The pump reaches the gate of the pump switch through its gate-drain capacitance (the drain is on P behind the 1 pF DC block). PUMP_OFF was wired straight to that gate, so the ripple sat on the logic cell's output.

## Fix

The pump switch cell feeds its gate through 5 kohm of rppd (xrg). With the gate's 40 fF that is a 0.2 ns time constant, which the mode changes do not notice. The same run then read 1.269 V, now on the switch itself (drain to gate, pump-off pass, level 5), with the switch on and its drain rippling 9 mV below VSS.

| run (compression bench, 2.625 V, 1.26 V; schematic at tt unless stated) | vlv_max_v | device |
|---|---|---|
| first circuit | 1.277 V | xctrl.xpump.xp2, drain to bulk |
| gate fed through 5 kohm | 1.269 V | xsw.xmsw, drain to gate |
| extracted core, worst of the four corners (CI run of `make test`) | 1.265 V | a finger of the switch, gate to drain, ss_hot |

## Why the margin holds

What is left above VDDL is the ripple across the switch's on resistance, 9 mV on the schematic and 5 mV on the extracted core. The extracted core adds only capacitance, which lowered the ripple, and no corner or crossing raises VDDL above 1.26 V, so neither takes the 55 mV of margin. The two crossings that ran the compression bench read 1.265 and 1.264 V (see the crossings note).
