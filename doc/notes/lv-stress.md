# sg13_lv stress at the highest supplies

The row lv_stress holds every terminal pair of every sg13_lv device to 1.32 V up to OP1dB, with VCC at 2.625 V and VDDL at 1.26 V. The logic cells and the pump switch's gate sit on VDDL, so 1.26 V is the floor of this figure and only what rides on top of it is the design's to lose.

## What was seen

The first circuit read 1.277 V at tt (compression bench, TEST-high pass, level 5). The device was the pmos xp2 of the nor2b cell that drives PUMP_OFF (drain to bulk), because PUMP_OFF rang 17 mV below VSS.

## Cause

The pump reaches the gate of the pump switch through its gate-drain capacitance (the drain is on P behind the 1 pF DC block). PUMP_OFF was wired straight to that gate, so the ripple sat on the logic cell's output.

## Fix

The pump switch cell feeds its gate through 5 kohm of rppd (xrg). With the gate's 40 fF that is a 0.2 ns time constant, which the mode changes do not notice. The same run then read 1.269 V, now on the switch itself (drain to gate, pump-off pass, level 5), with the switch on and its drain rippling 9 mV below VSS.

| run (schematic, tt, 2.625 V, 1.26 V) | vlv_max_v | device |
|---|---|---|
| first circuit | 1.277 V | xctrl.xpump.xp2, drain to bulk |
| gate fed through 5 kohm | 1.269 V | xsw.xmsw, drain to gate |

## Why the margin holds

What is left above VDDL is the ripple across the switch's 10 ohm on resistance, 9 mV. The extracted core adds only capacitance, which lowers the ripple, and no corner or crossing raises VDDL above 1.26 V, so the 51 mV of margin cannot be taken by either. The crossings runs print the figure at the slow, cold and high-supply crossing too (see the crossings note).
