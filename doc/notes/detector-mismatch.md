# Detector mismatch

DET is read against a fixed curve made at typical, so every mismatch between the detector pair and its replica, and every error in the currents that set DET's scale, shows up as an error in output power. At -8 dBm output the rectified current is only about a third of DET, the rest being the standing current that keeps the difference mirror fast, so errors there count about three times.

## What was seen

The first cut, run alone with 12 mismatch samples at tt (tap of 0.39, collectors driven through 30 ohm), spread DET at zero drive by 7 mV (one sigma) against 26 mV of rectified signal at -8 dBm, and its worst sample was 2.2 dB off the nominal curve there.

## Causes and fixes

The spread of DET at zero drive was split by turning the kit's mismatch on for one group of devices at a time (30 samples each, detector alone, tt). The earlier cut in the table already had the tap of 1/2.

| group | earlier cut | now | change |
|---|---|---|---|
| detector pair against replica, 16 units a device | 2.6 mV | 2.6 mV | none; the tap of 1/2 doubled the signal against it |
| difference mirror xmd and xmo | 2.6 mV | 2.0 to 2.7 mV | none; see below |
| replica copy xmr and xmc | 1.9 mV | 1.3 mV | 0.6 V of overdrive |
| rppd, load 0.5 um wide | 1.9 mV | 0.4 mV | load, emitter and reference resistors 2 to 8 um wide |
| reference diode, four units | 1.1 mV | 1.4 mV | eight units over 0.81 kohm; the standing current rose from 1/4 to 1/3 |

The difference mirror is the one term that was kept. Its spread times the settling time of XA stayed near 0.6 mV ns over every size tried, so a closer copy costs settling that the det bench does not have.

## Result

With the whole IP (schematic, tt, 2.5 V, 25 C, the real bias block), ten mismatch samples of the det bench gave det_error_db from 0.07 to 0.68 dB against the specification's 2 dB. The 30-sample row was not run here.
