# eurypa datasheet

eurypa is a 60 GHz differential driver amplifier IP for the IHP SG13G2 BiCMOS process. It drives the power amplifier of one element of a 57 to 64 GHz beamforming transmitter from the upconversion mixer, and keeps OFDM constellations clean at back-off. A cascode npn13G2 pair gives about 14 dB of gain and an output 1 dB compression point of about 6 dBm at typical into the PA's input. A self-pumped parametric network of MOS varactors at the collectors is meant to hold the gain up near compression. A squaring detector gives a DC voltage, DET, with which a production tester reads the output power without mm-wave instruments. The IP runs from 2.375 to 2.625 V over -20 to 85 C, takes 100 uA of reference current from the chip, and is controlled by three CMOS pins on the chip's 1.2 V core supply.

Every figure below comes from ngspice on the kit's models, and says which view it comes from. "Extracted" figures simulate the five drawn core cells (pair, varactors, pump switch, bias mirror, detector) from their layout extraction, with the coils, matching networks and control logic as schematics and estimated wires between the cells. Unless a row says otherwise they come from the sign-off of the drawn core (`signoff run signoff/eurypa.toml`) in the CI run of commit cdb7439. "Schematic with the drawn wiring" figures simulate the five cells from their schematics with each cell's extracted wiring capacitance lumped at its ports, the view in which the specification judges DET.

## Pins

| pin | kind | range | function |
|---|---|---|---|
| INP, INN | RF input | -20 dBm to the absolute maximum input | 60 GHz signal from a 100 ohm differential source, AC-coupled inside |
| OUTP, OUTN | RF output | up to OP1dB | to the PA input (100 ohm differential with 50 fF a pin), AC-coupled inside |
| VCC | supply | 2.375 to 2.625 V | pair, bias mirror and detector |
| VDDL | supply | 1.14 to 1.26 V | control logic; the chip's regulated 1.2 V core supply |
| VSS | ground | 0 V | one ground for every block |
| IREF | reference | 100 uA drawn out of the pin | the chip's reference sinks this current; the pin sits about 1 V below VCC |
| EN | logic input | VDDL CMOS | low: every bias current off |
| PUMP_EN | logic input | VDDL CMOS | high: pump on; low: pump node shorted at 2f0 |
| TEST | logic input | VDDL CMOS | high: detector biased and DET driven; low: DET held at VSS |
| DET | DC output | 0 to 1.1 V | detector voltage, read by a DC meter of 1 Mohm or more |

VDDL must stay within 5% of 1.2 V, because the control logic and the pump switch are sg13_lv devices, which must never see more than 1.32 V.

## Modes

| EN | PUMP_EN | TEST | bias | pump | detector | DET |
|---|---|---|---|---|---|---|
| 0 | x | x | off | off | off | VSS |
| 1 | 1 | 0 | on | on | off | VSS |
| 1 | 0 | 0 | on | off | off | VSS |
| 1 | x | 1 | on | as PUMP_EN | on | driven |

Each mode is reached within 31 ns of a pin change at every corner (extracted, modes bench). The logic that decodes the pins is described below.

## Absolute maximum ratings

| parameter | rating | basis |
|---|---|---|
| VCC | 2.625 V | the specification's highest supply; every HBT's Vce is held to 1.6 V up to OP1dB at this supply |
| VDDL | 1.26 V | 1.32 V at most across any sg13_lv device |
| available input power, VCC up to 2.625 V | -4.5 dBm | found at the four sign-off corners with 2.625 V (extracted, compression bench, pump on and overdrive passes): the largest Vce of any HBT is 1.586 V at -4.5 dBm and 1.617 V at -3.5 dBm at ff_cold, and 1.88 V at +4 dBm (CI run of b23a7f9); at tt, ss_hot and ss_cold it stays under 1.49 V at -4.5 dBm (read level by level from the raw files of the CI run of d56ddd7). The rating fails at the crossing of fast devices with slow passives (ff, bcs HBTs, wcs rppd and cmim, -20 C, 2.625 V), where a cascode unit of the pair passes 1.6 V of Vce at -4.5 dBm; `make crossings` does not run the compression bench at that crossing |
| available input power, VCC up to 2.5 V | -3.5 dBm | 1.487 V at -3.5 dBm at tt with 2.5 V (extracted, CI run of b23a7f9), and at +4 dBm 1.71 V; at ss_hot and ss_cold with 2.375 V, 1.488 V at most at -3.5 dBm (read level by level from the raw files of the CI run of d56ddd7) |
| junction temperature | -20 to 85 C | the specification's range, at which the corners were run |

No run went beyond the operating supplies, so the supply ratings are the highest operating supplies. The 2.625 V input rating keeps every HBT's Vce within 1.6 V with EN high at the four sign-off corners, and the 2.5 V rating does at tt, ss_hot and ss_cold; no run puts fast devices at 2.5 V. At the crossing of fast devices with slow passives, the 2.625 V rating fails.

## Electrical characteristics

Corners: tt (2.5 V, 25 C), ss_hot (ss, 2.375 V, 85 C), ss_cold (ss, 2.375 V, -20 C), ff_cold (ff, 2.625 V, -20 C); the resistors, capacitors and HBTs take the kit's worst case at ss and its best case at ff. Min and max are the extremes over these corners, typ is tt. DET is specified at 25 C, at each process corner and at 2.375, 2.5 and 2.625 V.

| parameter | conditions | min | typ | max | unit | view and run |
|---|---|---|---|---|---|---|
| gain | 60 GHz, -20 dBm in, pump on | 9.96 | 13.77 | 16.59 | dB | extracted, compression |
| gain, least over 57 to 64 GHz | small signal, pump on | 8.26 | 12.34 | 15.83 | dB | extracted, smallsig |
| gain, most over 57 to 64 GHz | small signal, pump on | 11.61 | 14.66 | 16.72 | dB | extracted, smallsig |
| OP1dB | 60 GHz, pump on | 5.11 | 6.02 | 6.43 | dBm | extracted, compression |
| IP1dB | 60 GHz, pump on | -9.17 | -6.75 | -3.85 | dBm | extracted, compression |
| IP1dB change, pump on minus off | 60 GHz | -0.07 | -0.06 | -0.05 | dB | extracted, compression; the specification asks for 1 dB |
| AM-PM | up to IP1dB, 60 GHz | | 0.33 | 1.12 | deg | extracted, compression |
| DC power | normal mode, pump on, largest over drive up to 5 dB past IP1dB, up to 2.625 V | 62.6 | 68.3 | 72.3 | mW | extracted, compression |
| supply current, idle | EN low, 2.625 V, 1.26 V | | 15.8 | 17.7 | uA | extracted, idle |
| Rollett K, differential | 1 to 120 GHz | 1.58 | 2.12 | | | extracted, smallsig |
| Rollett K, common mode | 1 to 120 GHz | 1.39 | 1.74 | | | extracted, smallsig |
| mu, both modes, both pump states | 1 to 200 GHz | 1.021 | 1.021 | | | extracted, smallsig |
| DET at -8 dBm output | 25 C, corners and 30 mismatch samples | 0.155 | 0.167 | 0.178 | V | schematic with the drawn wiring, det |
| DET at +2 dBm output | 25 C, corners and 30 mismatch samples | 0.487 | 0.505 | 0.533 | V | schematic with the drawn wiring, det |
| DET error against the fixed curve | -8 to +2 dBm out, 25 C | | 0.00 | 0.83 | dB | schematic with the drawn wiring, det; the extracted core reads 0.83 dB at tt (det_drawn) |
| DET error, 30 mismatch samples | -8 to +2 dBm out, tt | | | 0.88 | dB | schematic with the drawn wiring, det |
| pair current over design | after the supply ramps | 1.002 | 1.012 | 1.018 | | extracted, startup |
| pair current over design | 30 mismatch samples, tt | 0.982 | | 1.041 | | extracted, bias |
| overshoot after a 10% step of IREF | | | 0 | 0 | % | extracted, startup |
| mode change to settled | any pin | 26 | 27 | 31 | ns | extracted, modes |
| model OP1dB against the extracted core | each corner, pump on | 0.04 | 0.27 | 0.41 | dB | model against extracted, model |
| IMD3 per tone | two tones, 6 dB total back-off from OP1dB, pump on | -39.3 | -38.9 | -38.8 | dBc | model, model bench |
| EVM, 64-QAM OFDM | 6 dB back-off from OP1dB, pump on | | 3.0 | | % | model at tt, `make evm` |
| EVM, 64-QAM OFDM | 8 dB back-off from OP1dB, pump on | | 1.7 | | % | model at tt, `make evm` |

The linearizer does not reach its row: it moves IP1dB by less than 0.1 dB, and the wrong way. The pump network's design note gives its analysis. Until it is redesigned, plan with the pump-off figures, which are the same within 0.1 dB.

## Typical curves

The curves are drawn by `make plots RUN=FOLDER` (`doc/plots.py`) from the sign-off folder of the same CI run. The gain, K, mu, compression and AM-PM come from the extracted core at the four corners, and DET from the schematic with the drawn wiring at each process corner at 25 C and three supplies.

![Transducer gain against frequency, pump on](gain.png)

The gain is the transducer gain from a 100 ohm source through the benches' balun into the PA-input model, from the smallsig deck's ac analysis in its own source and load. With the pump off it lies within 0.001 dB of these curves in the band.

![Output power and gain against available input power, pump on and off](compression.png)

![AM-PM against available input power](am_pm.png)

![Rollett K and mu against frequency, differential and common mode](stability.png)

![DET against output power with the fixed curve, and its error against the curve](det.png)

The fixed curve is the table in `data/det_curve.csv`, made by `make det-curve` from a typical run of the schematic with the drawn wiring, the view in which the specification judges DET. Read the output power from it by interpolating against the logarithm of DET.

## Control logic

The mode pins drive a combinational block of three sg13g2 standard cells on VDDL. Its SystemVerilog is `rtl/eurypa_ctrl.sv`, and `ip/ctrl.sp` holds the cells that the kit's stock OpenROAD flow places and routes from it, written by `flow/netlist.py`. The sign-off's rebuilt check fails if the two ever differ.

| EN | PUMP_EN | TEST | BIAS_EN | PUMP_OFF | DET_OFF |
|---|---|---|---|---|---|
| 0 | x | x | 0 | 0 | 1 |
| 1 | 1 | 0 | 1 | 0 | 1 |
| 1 | 0 | 0 | 1 | 1 | 1 |
| 1 | x | 1 | 1 | not PUMP_EN | 0 |

| result | figure | run |
|---|---|---|
| cells | sg13g2_buf_1 (BIAS_EN), sg13g2_nor2b_2 (PUMP_OFF), sg13g2_nand2_1 (DET_OFF), 27.2 um2 | flow |
| violations after detailed routing | 0 | flow |
| worst slack, slow corner (1.08 V, 125 C), 5% derate | 3.51 ns, setup | flow |
| worst slack, fast corner (1.32 V, -40 C), 5% derate | 3.80 ns, setup | flow |
| testbench mismatches against the mode table, 8 states and 56 transitions | 0 | logic, Icarus |
| unknown outputs from power-up with EN low | 0 | logic, Icarus |

These come from `signoff sim signoff/eurypa.toml logic` and `signoff sim signoff/eurypa.toml flow`. The slack is taken against a 20 ns virtual clock with 40% input and output delays, on the routed database with each corner's Liberty loaded alone. The pins are static mode pins, so this period is far tighter than the mode changes need. The router's zero is its own count: it skips the kit's LEF58 via enclosure rules (DRT-0349), and no KLayout DRC of the routed block was run. The flow's own `make lvs` fails as installed and is not used.

## Behavioural model

A memoryless complex-envelope model of the amplifier at 60 GHz is in `model/envelope.py`, with one parameter set for each pump state. Its output envelope is y = A(|x|) exp(j Phi(|x|)) x/|x|, with Rapp's law for the gain, A(r) = g r / (1 + (g r / s)^(2p))^(1/(2p)), and a Saleh-type law of fitted order for the phase, held at its value at the top of the fitted sweep. You can use it for system simulations, such as the EVM of an OFDM signal at back-off.

The model bench (`bench/model.py`) fits it at each corner from stepped 60 GHz sweeps of the schematic cells, with each drawn cell's wiring capacitance read from its extraction and lumped at its ports, and compares it with the same sweep of the extracted core. The figures below come from the model bench of the same CI run, and equal those of the runs of the bench alone that the design note on the model gives.

| corner | model OP1dB | extracted OP1dB | difference | IMD3 per tone at 6 dB back-off |
|---|---|---|---|---|
| tt | 6.39 dBm | 6.03 dBm | 0.36 dB | -39.2 dBc |
| ss_hot | 5.55 dBm | 5.12 dBm | 0.43 dB | -39.0 dBc |
| ss_cold | 6.06 dBm | 5.66 dBm | 0.40 dB | -39.1 dBc |
| ff_cold | 6.40 dBm | 6.43 dBm | 0.03 dB | -39.1 dBc |

Through the typical model, a 64-QAM OFDM signal of the IEEE 802.11ad OFDM PHY (2.16 GHz channel, 9.5 dB of PAPR at a probability of 1e-4) has an EVM of 3.0% at 6 dB of back-off from OP1dB and 1.7% at 8 dB, with the pump on or off (`make evm`, 200 symbols, seed 1). The model has no frequency response, so these figures leave out the amplifier's in-band gain and phase ripple.

## Production test

The production tester's procedure, with its set-up, steps and limits, is in [the production test guide](tester.md). It reads gain, compression and the linearizer's action from DET with a DC voltmeter, with the 60 GHz input from a calibrated CW source.

## Layout

![The drawn core in its floorplan](core.png)

The five core cells are drawn with the kit's PCells and placed in the floorplan above. Their wires to the coils, the matching networks and each other are estimated in the top netlist from the floorplan's lengths.
