# Where the design departs from the architecture

The design follows the block table, ports, modes and benches of the architecture, except for the points below. Each was forced by a simulation, and the note named in the last column has the runs.

| point | architecture | design | reason | note |
|---|---|---|---|---|
| pair current | 28 mA, 14 mA a side | 24 mA at typical, 12 mA a side | gain is plentiful, and the output compression is set by the current times the load line, so 24 mA into about 36 ohm a side gives OP1dB of 4.1 to 5.1 dBm over the corners at 66 mW | output compression |
| pair emitters | one common emitter node | each unit has its own rppd ballast (2.3 ohm a side) | current sharing between units, and a gentler compression law | output compression |
| pump switch | across the tank at E, `eurypa_pump_switch E PUMP_OFF VSS` | at the varactor node behind a 1 pF DC block, `eurypa_pump_switch P PUMP_OFF VSS` | the emitters load E with about 10 ohm at 2f0, so a switch at E cut the pump by only 2.5 dB | linearizer attempts |
| phase shifter | LC network from E to P | a 6 pH secondary coupled (k = 0.7) to the tank coil Lf | a capacitor on E and an inverted winding each made the common mode unstable | common-mode stability, linearizer attempts |
| compression levels | -20 dBm, then nine levels 1 dB apart around IP1dB, up to +4 dBm | -20 dBm, then -11.5 to -3.5 dBm in 1 dB steps; a separate 0.4 ns pass at +4 dBm gives the overdrive figure; the band bench -10 to +2 dBm in 1.5 dB steps | IP1dB spans -9.2 to -4.1 dBm over the corners on the extracted core, and nine 1 dB steps cannot reach both it and +4 dBm | |
| det bench | about twelve levels, 0.6 ns each, 7.5 ns | det: 17 levels of 0.6 ns from -25 to -9 dBm after a level at -26 dBm, 10.9 ns; det_hold: both ends held ten levels long and a PUMP_EN toggle at -7 dBm, 17.3 ns, run only at the corners | gain spans about 11 to 16 dB over the corners at 25 C, the second review asked for settled end levels and the toggle, and the 30 mismatch samples need only the staircase | detector settling, CPU time |
| detector taps | about 15 fF a collector | about 40 fF a collector | 16 units a device make 78 fF of base; a smaller tap lets mismatch swamp DET at -8 dBm | detector tap load |
| band bench | not planned | compression at 57 and 64 GHz in both pump states | the second review's band-edge case | |
| detector ports | `eurypa_detector CP CN DET DET_EN DET_OFF IDET VCC VSS` | `eurypa_detector CP CN DET DET_OFF IDET VCC VSS`, and the control logic without DET_EN | both switches are nmos driven by DET_OFF, so DET_EN carried nothing | |
| cascode nodes | one node a side | one node for each common-emitter unit and the common-base unit above it | rails joining the sixteen units carried 59 fF a side on the drawn pair | extracted core |
| base network | series coil and base feed | a common-mode choke (two 50 pH windings at k = 0.6, each with 25 ohm across it) between the input capacitors and the bases | the drawn emitter bus makes the common mode unstable above 50 GHz | extracted core |
| matches | tuned on the schematic | load coils 36 pH, output coils 75 pH, input capacitors 0.22 pF, tuned on the extracted core | the drawn cells' capacitance detuned the band to 43 GHz; the load was set for the cascode's Vce at OP1dB | extracted core |
| pump switch gate | driven straight from PUMP_OFF | fed through 5 kohm of rppd | the pump rang the logic cell below VSS through the switch's gate-drain capacitance | sg13_lv stress |
