# Detector tap load

The detector taps each collector through an 80 fF cap_cmim into its own base. With 16 unit instances a device, as matching needs, the base side is 78 fF: each npn13G2 unit shows about 4.6 fF at 60 GHz and 4.7 uA, Cbc included, and the feed adds the rest. A tap of 1/2 therefore loads each collector by 39.8 fF in parallel with 0.83 kohm, measured by an AC run of the detector alone (schematic, tt, 2.5 V, 25 C). With the detector off the load is 37.4 fF and 0.88 kohm.

## Why not 15 fF

The collector budget allows about 15 fF a side. At 15 fF the tap falls to 0.19, because the load is the tap ratio times the base-side capacitance. At -8 dBm output the collector swings about 70 mV a side, so the bases would see 13 mV, and the rectified current would be about 7% of the quiescent current. Pair and replica differ by about 2.5% (one sigma) in area, which would then put about 1.4 dB (one sigma) of error on DET at -8 dBm, against the specification's 2 dB for the worst of 30 samples. At a tap of 0.39 (30 fF) an earlier cut of the detector alone showed 0.47 dB (one sigma) at -8 dBm over 20 samples, and the worst of them was 0.96 dB.

The rectified current grows as the square of the tap, while pair mismatch does not change with it, so the tap was raised to 1/2.

## What it costs

| item | value |
|---|---|
| load a side, detector on | 39.8 fF with 0.83 kohm |
| load a side, detector off | 37.4 fF with 0.88 kohm |
| loss of the 0.83 kohm on a 36 ohm load line | about 0.2 dB |
| gain drop with the collector tank tuned for a 12 fF stand-in | 1.1 dB (scratch run, ideal bias stand-in) |

You should tune the collector tank with the detector in place. The extra 28 fF a side against the 12 fF stand-in moves a 60 GHz tank from, for example, 51 pH to about 43 pH.
