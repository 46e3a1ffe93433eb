# Where the first cut departs from the architecture

The first cut follows the block table, ports, modes and benches of the architecture, except for the points below. Each was forced by a simulation, and the note named in the last column has the runs.

| point | architecture | first cut | reason | note |
|---|---|---|---|---|
| pair current | 28 mA, 14 mA a side | 24 mA at typical, 12 mA a side | gain is plentiful, and the output compression is set by the current times the load line, so 24 mA into about 36 ohm a side gives OP1dB of 4.1 to 5.1 dBm over the corners at 66 mW | output compression |
| pair emitters | one common emitter node | each unit has its own rppd ballast (2.3 ohm a side) | current sharing between units, and a gentler compression law | output compression |
| pump switch | across the tank at E, `eurypa_pump_switch E PUMP_OFF VSS` | at the varactor node behind a 1 pF DC block, `eurypa_pump_switch P PUMP_OFF VSS` | the emitters load E with about 10 ohm at 2f0, so a switch at E cut the pump by only 2.5 dB | linearizer attempts |
| phase shifter | LC network from E to P | a 6 pH secondary coupled (k = 0.7) to the tank coil Lf | a capacitor on E and an inverted winding each made the common mode unstable | common-mode stability, linearizer attempts |
| compression levels | -20 dBm, then nine levels 1 dB apart around IP1dB, up to +4 dBm | -20 dBm, then -13.5 to -5.5 dBm in 1 dB steps; a separate 0.4 ns pass at +4 dBm gives the overdrive figure | IP1dB spans -12.4 to -6.8 dBm over the corners, and nine 1 dB steps cannot reach both it and +4 dBm | |
| det bench | about twelve levels, 0.6 ns each, 7.5 ns | 17 levels of 0.6 ns, both ends held ten levels long, and a PUMP_EN toggle, 26.3 ns | gain spans 13.3 to 17.7 dB over the corners, and the second review asked for settled end levels and the toggle | detector settling, CPU time |
| detector taps | about 15 fF a collector | about 40 fF a collector | 16 units a device make 78 fF of base; a smaller tap lets mismatch swamp DET at -8 dBm. The collector tank was not retuned for it, and the gain at typical fell from 16.2 to 15.9 dB | detector tap load |
| band bench | not planned | compression at 57 and 64 GHz in both pump states | the second review's band-edge case | |
