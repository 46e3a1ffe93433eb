# Compression source read a constant amplitude

## What was seen

After the overdrive pass was added, every level of the compression sweep measured the same available power, 0.97 dBm, at every corner, and the post script stopped on its check that the input powers rise.

## Cause

The drive was written as `0.5*({1-overdrive}*v(env) + {overdrive}*v(env_over))*sin(...)`. ngspice-45 misreads brace expressions that stand next to node voltages in a B-source. With `overdrive` at 0 the first term read as if v(env) were 1 V, and with the parameter moved after the node voltage the sum was still wrong once `overdrive` was 1 (0.25 V peak where 0.71 V was due). A five-line deck shows it: the first form gives 0.5 V peak where the second gives 44.7 mV.

## Fix

The benches now bring every parameter into a B-source through a node (a DC source set by the parameter), so no B-source holds a brace expression. The post script's check that the levels rise is what caught it, so it stays.
