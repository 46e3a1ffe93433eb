# Linearizer: attempts at the IP1dB difference

The specification asks for IP1dB with PUMP_EN high at least 1 dB above IP1dB with PUMP_EN low. Three circuits were tried at typical. None reaches 1 dB, so the row `ip1db_delta` stays on the pending list with its best figure. Every figure below is from the schematic at tt, 2.5 V, 27 C, from the compression deck run by hand with the real pair, varactors, pump network, switch and control logic, but with an ideal stand-in for the bias mirror (VB 1.12 V, VCAS at VCC less 0.2 V, VVAR 0.75 V, VP 0.25 V) and a capacitive stand-in for the detector taps, because those blocks were being designed at the same time.

## Attempt 1: switch across the tank at E, series-L phase shifter

The first circuit followed the architecture: Lf (50 pH) with Cf at E, a switch in series with a cmim from E to VSS, and a cmim with a 120 pH coil from E to P. An AC probe at E showed why it could not work. The pair's emitters load E with about 10 ohm in common mode from 100 to 140 GHz, because the bases are tied to the input match and to the collector-base capacitance of Q1 and Q2 (about 16 fF a side into the low impedance of the cascode node). The tank with the switch off draws only 3% of a current injected at E. The switch moved the impedance at E from 10 to 7.5 ohm, a cut of 2.5 dB, and the pump at P was smaller than at E (28 mV against 117 mV at -4 dBm input). IP1dB moved by less than 0.1 dB between the pump states.

## Attempt 2: capacitively coupled tank at P, switch at P

P was given its own tank (a coil to a decoupled cold end fed from VP), coupled to E by a small cmim, with the switch moved to P behind a 1 pF DC block. With 32 um varactors the node needs only a few pH to resonate at 120 GHz. The pump at P reached 60 mV at -8 dBm input (cc 60 fF, 9 pH), but about a third of it is made by the varactors themselves from the collector swing, and that part has the phase that only retunes the output. The IP1dB difference was -0.27 to +0.01 dB over the values tried (cc 40 to 100 fF, 8 to 14 pH). The common mode was also unstable near 87 GHz (mu -1.1), so this circuit was dropped.

## Attempt 3: transformer from E to P

An inverting transformer from E into the P tank added the coupled pump to the self-made one. The pump at P grew to 137 mV at -8 dBm input and 372 mV at -2 dBm, and the best secondary (6 pH) gave +0.22 dB. This circuit closes a common-mode loop from the collectors through the varactors, P and the transformer to E, and it oscillated near 115 GHz (mu of the common-mode two-port -0.6, with |S11cc| above 1 from 109 to 120 GHz). With the winding not inverted the loop is stable (least mu 1.025 to 200 GHz) but the pump subtracts, and the difference fell to +0.06 dB. The design keeps the non-inverted transformer, with the tank coil itself as the primary, because a stable amplifier comes first.

## The bound with an ideal pump

To see what the varactors could give, P was driven by an ideal source of 2f0 locked to the input, k times the square of the source amplitude. With k = 3 (300 mV at -9 dBm input) and the best phase, IP1dB rose by 1.85 dB against no pump, at an AM-PM of 0.4 degrees. So the varactors are large enough, and the shortfall is the pump itself. The self-pumped network delivers about a third of that amplitude, at a phase set by the varactors' own 2f0, and the loop that would raise it is the one that oscillates.

## The ideal-pump bound, rerun

`make ideal-pump` drives P from an ideal 2f0 source locked to the square of the drive, with the transformer's secondary cut so that E sees none of it, and compares the stepped sweep with the same source at zero amplitude (which holds P at VP). Its amplitude is 300 mV at -9 dBm of available drive and grows as the square of the drive. It ran on the schematic at tt after the collector tank was retuned for the detector taps, with the load coils at 78 pH, before any cell was drawn, with a 0.5 ps step and a relative tolerance of 1e-4. The deck now runs on the current top level with the 1 ps step and 1e-3 of the other 60 GHz benches, which moves such figures by about 0.1 dB, and `bench/linearizer/linearizer.toml` keeps the cells' schematics.

| phase of the pump | IP1dB change | AM-PM up to IP1dB | pump at the pumped IP1dB |
|---|---|---|---|
| 0 deg | +1.46 dB | 1.4 deg | 300 mV |
| 45 deg | +1.08 dB | 2.9 deg | 274 mV |
| 90 deg | +0.12 dB | 2.6 deg | 220 mV |
| 135 deg | -0.77 dB | 1.7 deg | 180 mV |
| 180 deg | -1.17 dB | 0.7 deg | 163 mV |
| 225 deg | -0.87 dB | 0.4 deg | 175 mV |
| 270 deg | -0.04 dB | 1.2 deg | 211 mV |
| 315 deg | +0.92 dB | 0.8 deg | 264 mV |

The varactors give the 1 dB that the specification asks for with about 300 mV at the best phase, and about 1 dB at 45 or 315 degrees either side of it. The amplitude that gives exactly 1 dB at the best phase was not swept. If the change scales with the pump, as the phase sweep suggests, it is about 200 mV.

## Where the 2f0 power is

`make linearizer-sources` measures the sources of 2f0 at tt on the same schematic and top level, with the same step, in both pump states, with the stepped drive of the compression bench. The emitter bus is cut from the tank at 2f0 by a 1 uH choke that still carries its DC, for the open-circuit voltage, and shorted to VSS at 2f0 through 100 pF, for the short-circuit current. The collectors' common-mode current is the 2f0 sum of the currents in the two collector wires. The impedances are small-signal, at 120 GHz, from AC injections at the operating point: into the collectors in common mode as designed, into P with the transformer's secondary cut (so P sees the varactors, the switch and its wiring) and into the emitter bus cut from the tank.

| input (pump on) | E open circuit | E source impedance | collectors' common mode, as designed | collectors' common mode, E shorted |
|---|---|---|---|---|
| -20 dBm | 2.7 mV | 5.3 - 0.2j ohm | 0.46 mA | 0.64 mA |
| -13.5 dBm | 11.4 mV | 6.7 - 0.2j ohm | 1.06 mA | 1.77 mA |
| -11.5 dBm | 18.1 mV | 7.7 - 0.2j ohm | 1.14 mA | 2.17 mA |
| -10.2 dBm (IP1dB) | 24.6 mV | 8.4 ohm | 1.13 mA | 2.43 mA |
| -9.5 dBm | 29.0 mV | 8.9 - 0.2j ohm | 1.13 mA | 2.58 mA |

With the pump off (PUMP_EN low) E's source is almost the same (22.2 mV open circuit from 10.6 ohm at its IP1dB of -10.35 dBm), and the collectors' common-mode current is smaller (0.33 mA as designed, 1.09 mA with E shorted), because the switch shorts P.

| load at 2f0 | pump on | pump off |
|---|---|---|
| collectors' common mode, as designed | 12.1 - 7.8j ohm (17.1 ohm in parallel) | 5.1 - 6.0j ohm (12.3 ohm in parallel) |
| P with the secondary cut | 1.2 - 12.1j ohm, 110 fF at a Q of 10 (126 ohm in parallel) | 5.1 - 8.6j ohm (19.4 ohm in parallel) |
| P as designed | 45.5 - 17.2j ohm | 15.4 - 2.8j ohm |
| emitter bus cut from the tank | 10.3 + 3.2j ohm | 11.0 + 5.0j ohm |

A lossless network can deliver to P at most the available power of a source. For E this is the open-circuit voltage squared over eight times the source resistance. For the collectors, which deliver their common-mode current as a current source into a node whose own loss is the parallel resistance above, it is that current squared times that resistance over eight. Across the 126 ohm that the varactors present at P in parallel, that power gives a pump voltage of the square root of twice the power times 126 ohm.

| at the pump-on IP1dB (-10.2 dBm) | available power | largest pump on P |
|---|---|---|
| from E | 9 uW | 47 mV |
| from the collectors' common mode as designed, 1.13 mA into 17.1 ohm | 2.7 uW | 26 mV |
| from the collectors' common mode with E shorted at 2f0, 2.43 mA into 17.1 ohm | 13 uW | 56 mV |
| from E and the collectors with E shorted, if both could be had at once | 22 uW | 73 mV |
| needed by the ideal-pump bound | 357 uW | 300 mV |

So the self-pumped network is short of the bound by a factor of about 16 in power and 4 in voltage, whatever network joins the sources to P. The shortfall is not the tank or the transformer. The pair compresses at its load line while its bases swing only a few Vt, so its 2f0 current is small and comes from a low impedance. At -5.5 dBm, 4.5 dB past IP1dB, E gives 75 mV open circuit and the bound from both sources reaches about 165 mV, still short.

The drawn core makes this worse. The extracted varactors swing about 40% less capacitance than their schematic (varactor cell row), and the switch's off capacitance doubles, so P's load falls further. On the extracted core the emitter bus also carries 84 fF, which detunes any high-impedance tank at E (see the note on the extracted core's stability).

## What would close it

No passive network from the pair's own 2f0 sources can give P the pump that the varactors need, so a fourth attempt at the network would be wasted. The next design of the pump must take its power from a source that has it: a 2f0 drive made for the purpose (for example a small doubler driven from the input, or a dedicated common-mode amplifier on the collectors), sized for about 360 uW into P, with the switch placed where it turns that source off. Until then ip1db_delta and the band-edge rows stay on the pending list with their best figures.
