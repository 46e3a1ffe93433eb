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

## What would close it

The pump needs about three times more voltage at P, at a phase about 90 degrees (at 2f0) from the self-made one, without a loop gain near one in common mode. Two directions are open: a higher common-mode impedance at E (isolating the bases at 2f0 from the input match and from the collector-base capacitance, for example with a common-mode choke in the base feed), and damping of the collector common mode at 2f0 so the varactor path cannot close the loop.
