# Where the design departs from the architecture

The design follows the block table, ports, modes and benches of the architecture, except for the points below. Each was forced by a simulation, and the note named in the last column has the runs.

| point | architecture | design | reason | note |
|---|---|---|---|---|
| pair current | 28 mA, 14 mA a side | 24 mA at typical, 12 mA a side | gain is plentiful, and the output compression is set by the current times the load line, so 24 mA into about 36 ohm a side gives OP1dB of 4.1 to 5.1 dBm over the corners at 66 mW | output compression |
| pair emitters | one common emitter node | each unit has its own rppd ballast (2.3 ohm a side) | current sharing between units, and a gentler compression law | output compression |
| phase shifter | LC network from E to P | a 6 pH secondary coupled (k = 0.7) to the tank coil Lf | a capacitor on E and an inverted winding each made the common mode unstable | common-mode stability, linearizer attempts |
| compression levels | -20 dBm, then nine levels 1 dB apart around IP1dB, up to +4 dBm | -20 dBm, then nine levels 1 dB apart from about 3 dB below each corner's pump-off IP1dB to 5 dB above it, in the compression, pump, band and model benches; a separate 0.4 ns pass at +4 dBm gives the overdrive figure | IP1dB spans -9.1 to -3.8 dBm over the corners on the extracted core, and nine 1 dB steps cannot reach both it and +4 dBm, nor bracket every corner's IP1dB at once | |
| det bench | about twelve levels, 0.6 ns each, 7.5 ns | det: 12 or 13 levels of 0.8 ns placed for each corner and supply so that the output spans -8 to +2 dBm, after a 0.4 ns pre-level, 10.1 or 10.9 ns; det_hold: both ends held ten levels long and a PUMP_EN toggle near the corner's pump-off IP1dB, 21.3 ns, run only at the corners; both on the schematic cells with the drawn cells' wiring lumped, and det_drawn once on the extracted core at typical | gain spans about 11 to 16 dB over the corners at 25 C, the second review asked for settled end levels and the toggle, the 30 mismatch samples need only the staircase, and the extracted core made DET cost two thirds of CI | detector settling, DET benches, CPU time |
| detector taps | about 15 fF a collector | about 40 fF a collector | 16 units a device make 78 fF of base; a smaller tap lets mismatch swamp DET at -8 dBm | detector tap load |
| band bench | not planned | compression at 57 and 64 GHz in both pump states | the second review's band-edge case | |
| cascode nodes | one node a side | one node for each common-emitter unit and the common-base unit above it | rails joining the sixteen units carried 59 fF a side on the drawn pair | extracted core |
| base network | series coil and base feed | a common-mode choke (two 50 pH windings at k = 0.6, each with 25 ohm across it) between the input capacitors and the bases | the drawn emitter bus makes the common mode unstable above 50 GHz | extracted core |
| matches | tuned on the schematic | load coils 36 pH, output coils 75 pH, input capacitors 0.22 pF, tuned on the extracted core | the drawn cells' capacitance detuned the band to 43 GHz; the load was set for the cascode's Vce at OP1dB | extracted core |
| pump switch gate | driven straight from PUMP_OFF | fed through 5 kohm of rppd | the pump rang the logic cell below VSS through the switch's gate-drain capacitance | sg13_lv stress |
