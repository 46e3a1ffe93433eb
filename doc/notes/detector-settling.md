# Detector settling

DET must settle within one level of the det bench, because the bench holds each drive level for that long and reads DET over its last 0.15 ns. The first cut of the detector did not settle within the 0.6 ns levels of the schematic benches, and the drawn core did not either.

## What was seen

The detector alone was driven at the collectors' DC level through 30 ohm and stepped in 1 dB levels (schematic, tt, 2.5 V, 25 C). After a step to about +2 dBm, DET overshot by 70% of the step at 0.2 ns and was still 1% of the step away from its final value 1.5 ns later.

## Causes and fixes

| cause | fix |
|---|---|
| A 0.6 pF bypass held the common emitters while the rectified current rose, so the pair current overshot until the emitters caught up. | The bypass is 96 fF, which is still 14 ohm at 120 GHz against the 50 to 170 ohm of the emitters. |
| The base feeds were 3.3 kohm. The mean base voltage moves with drive, because the junction charge is nonlinear, and it relaxed over 0.4 ns through the feed and the 0.13 pF on each base. | The feeds are 0.66 kohm, which costs about 0.1 dB of collector swing. |
| The node XA of the difference mirror settles with its capacitance over the gm of xmd, and at low drive xmd carries only the standing current. | xmc returns 2/3 of the replica current instead of 3/4, so the standing current is 1/3 of the quiescent current and XA settles in about 0.2 ns. |

## Result

The det bench compares DET after one level with DET after ten, at the lowest and the highest level, as det_settle_db.

| run (schematic, 25 C) | det_settle_db |
|---|---|
| tt, 2.375 to 2.625 V | 0.036 to 0.038 dB |
| ss with wcs passives and HBTs, 2.375 to 2.625 V | 0.049 to 0.052 dB |
| ff with bcs passives and HBTs, 2.375 to 2.625 V | 0.035 to 0.036 dB |
| tt, ten mismatch samples | 0.037 to 0.046 dB |

The larger part is a slow drift at the highest level, where the amplifier itself warms up. The DET filter (3.9 kohm with 18 fF) has a time constant of 71 ps and leaves under 1 mV of 120 GHz ripple at +4.7 dBm.

## The drawn core

On the extracted core the levels had to reach -8 dBm of drive, for +2 dBm of output at the slow corners, and the reading after one 0.6 ns level at the highest level was 0.103 to 0.105 dB from the reading after ten at ss with 25 C, against the 0.1 dB of det_settle (det_hold bench, extracted core, 1 ps step). DET rose 1.2% above its final value at the end of the first level and decayed with a time constant of about 0.45 ns, while the output power held within 0.003 dB. The detector alone, driven from 36 ohm with an ideal IDET, settled to 0.024 to 0.027 dB after 0.6 ns (extracted) against 0.020 to 0.024 dB (schematic). A run of the whole IP that saved every node showed the replica's mirror node XB rising by 7 mV over the same 2 ns while the detector's cascode warmed by 0.1 K, so the slow part lies in the replica's bias and the devices' heating in the IP, not in the detector's own RF path.

Each level is now held 0.8 ns, in the det bench and in det_hold alike, which brought det_settle to 0.019 dB at ff and 0.052 dB at ss (25 C, both supplies). It costs a third more of det's CPU time.

## The schematic with lumped wiring

The DET rows now run on the schematic cells with each drawn cell's wiring lumped at its ports. That view settles no faster than the extracted core: levels of 0.5 ns left det_settle at 0.100 dB at tt and 0.145 dB at ss_hot (2.375 V, 25 C), so the levels stay at 0.8 ns. The note DET benches, section Timing, gives the runs.

