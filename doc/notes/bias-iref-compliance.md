# IREF pin sat too far below VCC

## What was seen

With the series cut switch xm_cut (sg13_hv_pmos w=10u l=0.5u) in the IREF path and its bulk on VCC, the IREF pin sat 1.33 V below VCC at tt, 2.5 V, which leaves the chip's reference sink 0.4 V less compliance than intended.

## Cause

The switch's source sits at the mirror gate, about 0.9 V below VCC. With its bulk on VCC, the body effect raised its threshold enough to drop 0.4 V at 100 uA.

## Fix

The bulk of xm_cut is tied to its own source, in its own n-well. The pin now sits 0.98 to 1.23 V below VCC over the corners and supplies.
