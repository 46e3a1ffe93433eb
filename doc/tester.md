# Production test of eurypa

A production tester judges eurypa with DC instruments at its outputs. It needs a 60 GHz CW source at the input, with its available power calibrated at the probe tips, but no mm-wave power meter or spectrum analyser: the output power is read from DET through the datasheet's fixed curve (`data/det_curve.csv`). The PA-input load is on the probe card as in the datasheet's test circuit, and DET is read by a DC voltmeter of 1 Mohm or more.

## Set-up

| pin | setting |
|---|---|
| VCC | 2.5 V, with an ammeter |
| VDDL | 1.2 V, with an ammeter |
| IREF | 100 uA drawn out of the pin by the tester's current sink |
| EN, PUMP_EN, TEST | VDDL CMOS levels, as each step says |
| INP, INN | 60 GHz CW, available power as each step says, from 100 ohm differential |
| OUTP, OUTN | the PA-input load of the datasheet |
| DET | DC voltmeter, 1 Mohm or more |

Test at 25 C, the temperature at which the DET curve holds. Wait 1 us after every change of a pin or of the input level before you read, which is more than the 31 ns that the modes bench needs for the slowest mode change and the DET filter's settling.

## Steps

1. **Idle.** EN low, no input. Read the VCC and VDDL currents.
2. **Bias.** EN high, PUMP_EN high, TEST low, no input. Read the VCC current.
3. **Gain.** TEST high, PUMP_EN high, input at -16 dBm. Read DET and convert it to output power through the curve. The gain read is that power less -16 dBm.
4. **Compression.** Raise the input in 1 dB steps from -16 dBm up to -8 dBm and stop at the first level at which DET reads +2 dBm of output or more. The compression read is the gain of step 3 less the gain at that level. A part that does not read +2 dBm by -8 dBm fails.
5. **Linearizer.** Set PUMP_EN low and raise the input in 1 dB steps until the gain read has fallen 1 dB below that of step 3 (the pump-off IP1dB as DET reads it). Read DET there with PUMP_EN low and then high. Above the curve's top, take the change through the curve's slope at its top, in dB of output per neper of DET, as the det_hold bench does.

## Limits

| step | pass when | derived from |
|---|---|---|
| 1 | VCC and VDDL current together at most 20 uA | the specification's idle limit itself: the idle bench reads 15.8 uA at typical and 17.7 uA at ff_cold with 2.625 V, extracted |
| 2 | VCC current from 23.4 to 26.2 mA | 24.61 to 24.91 mA over the four corners at -20 dBm input (compression runs, extracted), widened by 5% for the mirror's mismatch (pair current 0.982 to 1.041 of design over 30 samples, bias bench) |
| 3 | gain read at least 7.3 dB | the specification's 6 dB, plus DET's largest under-reading of the gain over the corners at three supplies (0.36 dB, ff_cold at 2.375 V), plus the largest DET error of the 30 mismatch samples over the whole -8 to +2 dBm window (0.88 dB, sample 22) |
| 4 | compression read at most 0.70 dB | 1 dB less DET's largest over-reading of the compression over the corners at three supplies (0.22 dB, ss at 2.625 V) and less the largest over-reading of the 30 mismatch samples beyond the typical run's (0.08 dB, sample 17) |
| 5 | DET reports a rise of at least 0.37 dB when PUMP_EN goes high | the rise that a linearizer meeting the specification's 1 dB IP1dB change gives at the pump-off IP1dB (0.231 to 0.244 dB over the corners), plus the det_pump row's worst DET error on a pump toggle (0.117 dB, ss at 2.375 V) |

Step 4 holds OP1dB at 2 dBm or more where DET reads the output correctly: the part reaches +2 dBm with less than 1 dB of compression. With DET's error the output at that level can be up to 1 dB below +2 dBm, which the margins of the corners cover (the extracted core's OP1dB is 5.11 dBm at worst, at ss_hot) but the test alone does not prove.

Step 5 assumes that a working pump moves the whole pump-off compression curve 1 dB to the right, so that the rise at the pump-off IP1dB is the curve's own drop over its last dB. The IP1dB that DET reads in step 5 can differ from the true one by about half a dB, which moves the rise needed by a few hundredths of a dB.

## What the corners read

The table is printed by `make tester-limits RUN=FOLDER` (`doc/tester_limits.py`) from the det and compression runs of a sign-off folder. These figures come from the CI run of commit cdb7439 (`signoff run signoff/eurypa.toml`): DET from the schematic with the drawn cells' wiring lumped, the view in which the specification judges it, at 25 C and three supplies at each process corner and over 30 mismatch samples at tt, and the compression runs from the extracted core at the four corners. The fixed curve was made from the same view at typical.

The script prints a gain limit of 6.79 dB, because at -16 dBm the corners under-read the gain by at most 0.36 dB and the samples by at most 0.43 dB more than the typical run does. Step 3 keeps the samples' largest error over the whole window (0.88 dB) in its place, because mismatch was sampled at tt only and may read worse at the other corners.

| det run | gain read | gain | first level at +2 dBm | compression read | compression |
|---|---|---|---|---|---|
| tt, 2.5 V | 13.66 dB | 13.66 dB | -11 dBm | 0.21 dB | 0.21 dB |
| ss, 2.375 V | 11.57 dB | 11.25 dB | -9 dBm | 0.44 dB | 0.25 dB |
| ss, 2.625 V | 11.95 dB | 11.48 dB | -9 dBm | 0.46 dB | 0.24 dB |
| ff, 2.375 V | 15.08 dB | 15.44 dB | above -13 dBm, the run's highest level | | |
| ff, 2.625 V | 15.31 dB | 15.55 dB | -13 dBm | 0.09 dB | 0.15 dB |

Every corner and every sample passes steps 1 to 3, and every run that reaches +2 dBm passes step 4. The samples read a gain of 13.29 to 14.18 dB and a compression of 0.04 to 0.30 dB. The det bench's levels stop where the output passes +2 dBm by a small margin, so at ff with 2.375 V DET reads under +2 dBm at the highest level and step 4 is not simulated there; a tester raises the input further, as the procedure says. Step 5 fails at every corner: the pump moves the output by -0.008 to -0.020 dB at the pump-off IP1dB, against the 0.37 dB needed, because the linearizer misses its row (see the linearizer's design note). Until it meets its row, run step 5 as a record and not as a screen.
