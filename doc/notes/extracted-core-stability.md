# Extracted core: detuned and unstable in common mode

## What was seen

With the drawn pair simulated from its extraction, the whole IP lost its band and its stability. The smallsig bench at tt gave 6.7 to 10.5 dB of gain over 57 to 64 GHz, with the differential gain peaking near 43 GHz, K of 0.80 in differential mode (mu 0.87 at 42 GHz) and mu of -0.97 in common mode near 105 GHz. At ss_hot the least gain was 3.0 dB. The schematic of the same top level gave 14.3 to 17.5 dB, K of 1.69 and mu above 1.03.

## Causes

The drawn pair carries far more capacitance than the schematic's estimates: about 40 fF on each collector and each base and 84 fF on the emitter bus, against 6 to 10 fF. The cascode node of each side, first drawn as rails joining all sixteen units, carried 59 fF more and coupled to the bases and collectors.

| cause | shown by |
|---|---|
| the extra collector and base capacitance detuned the matches to about 43 GHz | the differential S21 peaked at 43 GHz |
| the emitter bus's capacitance makes E capacitive above about 60 GHz, which gives the bases a negative resistance in common mode | 45 fF added at E in the schematic made mu_cm -0.88 at 137 GHz; 85 fF made it -1.02 |
| series inductance of the collector bus raised the differential feedback | K_dm fell from 1.20 to 0.64 as the collector bus estimate rose from 0 to 21 pH |

The transformer from the tank to P was not the cause (mu_cm stayed below -1 with its coupling cut to 0.01), nor was the output common mode (a damped centre tap on the load coils made it worse).

## Fixes

1. The cascode node is no longer shared: each common-base unit sits on its own common-emitter unit, joined by a short Metal2 strap, and the rails were taken out of the layout. Each cascode node now carries about 1 fF.
2. A common-mode choke carries the bases: two 50 pH windings coupled at k = 0.6, each with 25 ohm of rppd across it. The common mode sees 80 pH, so the resistors damp it, while the differential signal sees only the 20 pH of leakage and loses little.
3. The matches were tuned again on the extracted core: load coils 36 pH (from 78 pH), output coils 75 pH (from 102 pH), input capacitors 0.22 pF (from 2 pF), and no separate base coil.
4. The bus estimates inside the pair were worked out branch by branch (7 pH for the emitter, 8 pH for each collector, 14 pH for each base) instead of as a third of the path to the farthest unit (22, 21 and 27 pH).

## Attempts that were dropped

| change (extracted core, tt) | result |
|---|---|
| 5 to 40 ohm with 0.5 or 2 pF from E to VSS | mu_cm moved to -0.4 to 0.02 near 42 to 54 GHz, because the common-mode gain rose |
| 10 to 40 ohm across the tank coil | mu_cm stayed below -1.1 |
| series base resistors of 4 to 12 ohm | stable at 12 ohm but 8.5 dB of gain at tt |
| decoupling VB with 1 pF | no change |

## Result

The figures below are from the CI run of `make test` on the extracted core (smallsig bench, pump on; with the pump off K and mu are the same or higher).

| corner | least gain, 57 to 64 GHz | K dm | K cm | least mu, 1 to 200 GHz |
|---|---|---|---|---|
| tt | 12.34 dB | 2.12 | 1.74 | 1.021 |
| ss_hot | 8.26 dB | 2.94 | 2.05 | 1.022 |
| ss_cold | 10.64 dB | 2.32 | 2.05 | 1.021 |
| ff_cold | 15.83 dB | 1.58 | 1.39 | 1.021 |

The output match holds about 18 ohm a side at the pair's collector ports at 60 GHz (an AC run with a current injected at the collectors, extracted core, tt), near the 16.5 ohm of the first schematic. A first retune to 24.5 + 14j ohm (load coils 28 pH, output coils 120 pH) gave 6.9 dBm of OP1dB at tt but 1.78 V of Vce on the cascode and 1.34 V on a varactor at ss_cold with 2.625 V, past both stress limits, so the load was brought back down.
