# Common-mode instabilities found on the way

The smallsig bench sweeps the four-port S-parameters at the IP pins from 1 to 200 GHz and reports K and mu of the differential and common-mode two-ports. Three common-mode faults appeared while the pump network was being chosen (schematic, ideal bias stand-in, tt).

| circuit | where | figure | cause | fix |
|---|---|---|---|---|
| transformer primary from E to VSS behind a 0.6 pF DC block | 31 GHz | mu_cm 0.07, K -0.38 | the DC block made the branch at E capacitive below its series resonance near 46 GHz, and a capacitive emitter load shows negative resistance at the bases | the tank coil itself became the primary, so no capacitor hangs on E |
| tank at P coupled to E by a cmim | 87 GHz | mu_cm -1.1 in both pump states | the same mechanism through the coupling capacitor | circuit dropped |
| inverting transformer | 109 to 120 GHz | mu_cm -0.6, pump on only | a common-mode loop from the collectors through the varactors, P and the transformer back to E | winding not inverted; least mu 1.025 to 200 GHz |

Damping P with a resistor across the secondary (75 to 300 ohm) and moving the tank with Lf (22 to 50 pH) did not remove the third case, which is how the loop was identified.
