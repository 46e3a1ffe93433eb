# Pair unit ballast moved the bias ratio

## What was seen

After the pair cell gained its own rppd ballast of about 37 ohm in series with each emitter unit, the pair current fell to 0.90 to 0.96 of its design value at every corner, while the bias block was unchanged.

## Cause

The reference set VB for an emitter drop across RE and Lf alone. The unit ballast adds about 28 mV at 0.75 mA a unit, which the reference did not see.

## Fix

The reference emitter now carries a scaled copy of the unit ballast, xr_unit (rppd w=1.333u l=0.3u), in series with xr_emit. The reference runs at a third of a unit's current, so the copy has a third of the width and the same length, which scales the body and the heads alike. The ratio returned to 0.98 to 1.03.

The kit's rppd PCell draws nothing shorter than 0.5 um, so the drawn xr_unit is w=1.8u l=0.5u, which has the same 110 ohm in the kit's model. The pair's w=4u l=0.3u ballast meets the same limit, and w=5.4u l=0.5u is its drawn equivalent, so the copy remains a third of its width at the same length.

If the pair's unit ballast, RE, Lf or the 1 kohm base feeds change, scale xr_unit, xr_emit and xr_base by the same rules and rerun the start-up bench at the four corners.

| corner | VCC | ratio before | ratio after |
|---|---|---|---|
| tt | 2.5 V | 0.928 | 1.003 |
| ss_hot | 2.375 V | 0.930 | 0.994 |
| ss_cold | 2.375 V | 0.935 | 1.004 |
| ff_cold | 2.625 V | 0.915 | 0.997 |

The ratios in this table are the Lf current over 24 mA at the bench sink's nominal 100 uA, from operating points.
