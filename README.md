# eurypa

eurypa is a 60 GHz differential driver amplifier IP for the IHP SG13G2 BiCMOS process. It sits between the upconversion mixer and the power amplifier of one element of a 57 to 64 GHz beamforming transmitter. A cascode npn13G2 pair with 16 unit transistors a side drives the PA input, and a self-pumped parametric network of MOS varactors at the collectors is meant to hold the gain up near compression. A beta-compensated bias mirror sets the pair current from the chip's reference, and a squaring detector gives a DC voltage, DET, with which a production tester judges output power without mm-wave instruments. Three logic pins select the modes.

Every block is a transistor-level SPICE subcircuit on the kit's devices and is simulated in ngspice. The [datasheet](doc/datasheet.md) gives its ratings, characteristics over the corners and typical curves, and the [production test guide](doc/tester.md) tells a tester how to judge it from DET with DC instruments.

## Block diagram

```
 INP/INN ── 0.22 pF ── common-mode choke (2 x 50 pH, k = 0.6, 25 ohm across each) ──┬─ B ─[ Q1/Q2 + Q3/Q4 cascode ]─ C ─┬─ 1.7 pF ── 75 pH ── OUTP/OUTN
                                                                 VB ── 1 kohm rppd ──┘              │ E                 ├─ 36 pH load coil ── VCC
                                                                                                    │                   ├─ 380 fF ── varactor gates
                                                                                                    │                   └─ 80 fF taps ── detector ── DET
                                                                 Lf ∥ Cf ── RE ∥ CE ────────────────┤
                                                                 Lf coupled to a 6 pH secondary ── P (varactor sources and drains)
                                                                 P ── 1 pF ── pump switch ── VSS, closed by PUMP_OFF
 IREF ── bias mirror ── VB, VCAS, VVAR, VP, IDET
 EN, PUMP_EN, TEST ── control logic on VDDL ── BIAS_EN, PUMP_OFF, DET_OFF
```

The pair, the varactors, the pump switch, the bias mirror and the detector are drawn (the core, `layout/core.py`), and every sign-off run simulates them from their extraction. The coils, the tank, the choke, the input and output networks and the control logic stay schematic, with estimated wires between the cells and inductance for the pair's long buses.

![The drawn core in its floorplan](doc/core.png)

## Results

The extracted columns are the sign-off's figures: the five drawn cells and the control logic's kit cells simulated from their extraction, in the CI run of `make test` on commit cdb7439 (`signoff run signoff/eurypa.toml`), which covers tt, ss_hot (2.375 V, 85 C), ss_cold (2.375 V, -20 C) and ff_cold (2.625 V, -20 C), DET at 25 C and three supplies at each process corner, and 30 fixed-seed mismatch samples at typical. The DET rows are judged on the view that the specification names, the schematic cells with each drawn cell's extracted wiring lumped at its ports, and their typical and worst figures in the tables are of that view; the extracted column of the first DET row is the project's det_drawn run. The schematic column is the same tree with every cell from its bare schematic, without the drawn wiring, at tt only (`signoff sim` with `--schematic` and `--corner tt`, out folder `build/schematic-tt`); the matches are tuned for the drawn core, so the schematic runs a little off tune. Typical is tt, 2.5 V, 25 C, with the rows that name the highest supplies at 2.625 V and 1.26 V. The model's rows come from the model bench of the same run.

| row | limit | schematic, typical | extracted, typical | extracted, worst, where | status |
|---|---|---|---|---|---|
| gain at 60 GHz, -20 dBm in, pump on | at least 6 dB | 12.79 dB | 13.77 dB | 9.96 dB, ss_hot | met |
| least gain, 57 to 64 GHz | at least 6 dB | 11.29 dB | 12.34 dB | 8.26 dB, ss_hot | met |
| OP1dB at 60 GHz | at least 2 dBm | 3.65 dBm | 6.02 dBm | 5.11 dBm, ss_hot | met |
| OP1dB, stretch | at least 4 dBm | 3.65 dBm | 6.02 dBm | | met at typical |
| IP1dB, pump on minus pump off | at least 1 dB | -0.20 dB | -0.06 dB | -0.07 dB, ss_cold | open |
| AM-PM up to IP1dB | at most 8 deg | 0.61 deg | 0.33 deg | 1.12 deg, ss_cold | met |
| DET against the fixed curve, -8 to +2 dBm out | at most 2 dB | 0.00 dB, with the drawn wiring | 0.83 dB | 0.83 dB, ff_cold, 2.375 V, with the drawn wiring | met |
| the same, 30 mismatch samples | at most 2 dB | | | 0.88 dB, sample 22, with the drawn wiring | met |
| Rollett K, differential, 1 to 120 GHz | above 1 | 5.00 | 2.12 | 1.58, ff_cold | met |
| Rollett K, common mode, 1 to 120 GHz | above 1 | 2.01 | 1.74 | 1.39, ff_cold | met |
| DC power, normal mode | at most 100 mW | 69.4 mW | 68.3 mW | | met (typical only) |
| largest HBT Vce up to OP1dB, 2.625 V | at most 1.6 V | 1.40 V | 1.42 V | 1.47 V, ss_cold | met |
| largest sg13_lv voltage up to OP1dB, 2.625 V, 1.26 V | at most 1.32 V | 1.27 V | 1.26 V | 1.27 V, ss_hot | met |
| pair current after the supply ramps, over design | 0.8 to 1.2 | 1.012 | 1.012 | 1.018, ss_cold | met |
| overshoot after a 10% step of IREF | at most 20% | 0% | 0% | 0%, ss_hot | met |
| model OP1dB against the transistors | at most 1 dB | | 0.27 dB | 0.41 dB, ss_hot | met |
| two-tone IMD3 per tone at 6 dB back-off, from the model, stretch | at most -30 dBc | | -38.9 dBc | -38.8 dBc, ss_hot | met |

The DET curve was made from the typical schematic with the drawn wiring (`make det-curve`), which is why that view reads 0.00 dB at typical and the extracted core 0.83 dB: the drawn base wiring takes part of the detector's tap, so the extracted DET is about 5% lower. DC power is the largest over the drive levels, whose top now lies 5 dB above each corner's IP1dB.

The project adds rows of its own, from the design reviews:

| row | limit | schematic, typical | extracted, typical | extracted, worst, where | status |
|---|---|---|---|---|---|
| pump cut at P by PUMP_EN | at least 20 dB | 3.3 dB | -3.7 dB | -4.2 dB, ff_cold | open |
| mu, both modes, both pump states, 1 to 200 GHz | above 1 | 1.027 | 1.021 | 1.021, ff_cold | met |
| IP1dB difference at 57 and 64 GHz | at least 1 dB | not measured | -0.01 and 0.01 dB | -0.08 dB, ff_cold, 64 GHz | open |
| AM-PM at 57 and 64 GHz | at most 8 deg | not measured | 0.51 and 0.13 deg | 1.44 deg, ss_cold, 57 GHz | met |
| idle current, EN low, 2.625 V | at most 20 uA | 15.9 uA | 15.8 uA | 17.7 uA, ff_cold | met |
| largest sg13_lv voltage, EN low | at most 1.32 V | 1.26 V | 1.26 V | 1.26 V | met |
| recovery after EN, PUMP_EN or TEST changes | at most 500 ns | 27 ns | 27 ns | 31 ns, ss_cold | met |
| pair current from the mirror, 30 mismatch samples | 0.8 to 1.2 | | | 0.982 to 1.041, 1.041 at sample 19 | met |
| DET change with ten times longer holds | at most 0.1 dB | 0.032 dB, with the drawn wiring | | 0.051 dB, ss_hot, 2.375 V, with the drawn wiring | met |
| DET against output when PUMP_EN toggles | at most 0.25 dB | 0.096 dB, with the drawn wiring | | 0.117 dB, ss_cold, 2.375 V, with the drawn wiring | met |
| DET of the drawn core against the fixed curve, typical | at most 2 dB | | 0.83 dB | | met |
| model OP1dB, pump on | at least 2 dBm | | 6.29 dBm | 5.52 dBm, ss_hot | met |
| KLayout DRC markers on the routed control logic, and outputs of `ip/ctrl.sp` not proven equal to the RTL | 0 | | 0 and 0 | | met |

The band bench's levels are placed for the extracted core, and on the bare schematic the 64 GHz IP1dB (-8.4 dBm at tt) lies below them, so that bench stops there with its message and the schematic column has no band figures.

At +4 dBm of input the largest Vce on the extracted core is 1.72 V at typical and 1.87 V at ff_cold, both at 2.625 V (compression bench, overdrive pass, CI run of cdb7439), so the datasheet gives -4.5 dBm as the absolute maximum input at 2.625 V, found at the four sign-off corners: it is the highest level of the CI run of b23a7f9's sweep at which every HBT stays within 1.6 V at ff_cold. The rating fails at the crossing of fast devices with slow passives (ff, bcs HBTs, wcs rppd and cmim, -20 C, 2.625 V), where a cascode unit of the pair passes 1.6 V of Vce at -4.5 dBm. Each drawn cell also passes its own configuration (DRC clean, LVS matched, one row at tt, ss_hot and ff_cold), and the crossings of the ranges are in `doc/notes/crossings.md`, with what they missed on the pending list.

The plots below are drawn by `make plots RUN=FOLDER` from the sign-off folder of the CI run of cdb7439. The gain, K, mu, compression and AM-PM come from the extracted core at tt, ss_hot, ss_cold and ff_cold, and DET from the schematic cells with the drawn wiring at each process corner at 25 C and three supplies.

![Transducer gain against frequency](doc/gain.png)

![Output power and gain against input power](doc/compression.png)

![AM-PM against input power](doc/am_pm.png)

![Rollett K and mu against frequency](doc/stability.png)

![DET against output power and its error against the fixed curve](doc/det.png)

On the drawn core the linearizer moves IP1dB by less than 0.1 dB, and the wrong way. Its three attempts, the ideal-pump bound and the measured 2f0 sources, which show why no network from the pair's own second harmonic can pump the varactors, are in `doc/notes/linearizer-attempts.md`.

## Ports

| pin | kind | range | function |
|---|---|---|---|
| INP, INN | RF input | -20 dBm to the absolute maximum, -4.5 dBm available at 2.625 V at the four sign-off corners, not at the crossing of fast devices with slow passives | 60 GHz signal from a 100 ohm differential source, AC-coupled inside |
| OUTP, OUTN | RF output | up to OP1dB | to the PA input (100 ohm differential with 50 fF a pin), AC-coupled inside |
| VCC | supply | 2.375 to 2.625 V | pair, bias and detector |
| VDDL | supply | 1.14 to 1.26 V | control logic; the chip's regulated 1.2 V core supply |
| VSS | ground | 0 V | one ground for every block |
| IREF | reference | 100 uA drawn out of the pin | the chip's reference sinks this current; the pin sits about 1 V below VCC |
| EN | logic input | VDDL CMOS | low: every bias current off |
| PUMP_EN | logic input | VDDL CMOS | high: pump on; low: pump node shorted at 2f0 |
| TEST | logic input | VDDL CMOS | high: detector biased and DET driven; low: DET held at VSS |
| DET | DC output | 0 to 1.1 V | detector voltage, read by a DC meter of 1 Mohm or more |

| EN | PUMP_EN | TEST | bias | pump | detector | DET |
|---|---|---|---|---|---|---|
| 0 | x | x | off | off | off | VSS |
| 1 | 1 | 0 | on | on | off | VSS |
| 1 | 0 | 0 | on | off | off | VSS |
| 1 | x | 1 | on | as PUMP_EN | on | driven |

## Control logic

The control logic is the SystemVerilog module `eurypa_ctrl` in `rtl/eurypa_ctrl.sv`. It is combinational: BIAS_EN follows EN, PUMP_OFF is EN and not PUMP_EN, and DET_OFF is the inverse of EN and TEST. With EN low the pump switch stays open, because the bias is off and the pump with it.

The kit's stock OpenROAD flow (OpenROAD-flow-scripts under `$FLOW_HOME`, platform ihp-sg13g2) synthesises, places and routes it with `flow/run.sh`, which works in `build/flow`. The constraints in `flow/constraint.sdc` put a 20 ns virtual clock around the pins, which are static mode pins, so the period is far tighter than the 500 ns allowed for mode recovery. Each corner is then timed alone on the routed database with its own Liberty and a 5% derate. The flow's own `make lvs` fails as installed, so it is not run.

`ip/ctrl.sp` holds the routed cells, written by `flow/netlist.py` (`make ctrl-netlist`), and the rebuilt check of `signoff run` compares it with the flow's output on every run. The cells are sg13g2_buf_1 (BIAS_EN), sg13g2_nor2b_2 (PUMP_OFF) and sg13g2_nand2_1 (DET_OFF), 27.2 um2 in all. signoff's own logic check needs a Liberty, which `signoff/eurypa.toml` does not have, so the logic bench proves `ip/ctrl.sp` equal to the RTL itself: it reads the cells into Yosys with their functions from the kit's Liberty and proves each output with SAT. The flow runs once, in `make flow`, and the flow bench (`flow/check.py`) reads that build: the router's count, the slack of each corner, and the kit's KLayout DRC (main and extra rules, one thread) on the routed GDS. The kit's density rules are not run, because they judge a whole die after fill.

| row | limit | result | run |
|---|---|---|---|
| mismatches against the mode table, 8 states and 56 transitions | 0 | 0 | `make logic` |
| unknown outputs from power-up with EN low and after every input change | 0 | 0 | `make logic` |
| outputs of `ip/ctrl.sp` not proven equal to the RTL | 0 | 0 | `make logic` |
| violations after detailed routing | 0 | 0 | flow bench |
| markers of the kit's KLayout DRC on the routed GDS | 0 | 0 | flow bench |
| worst slack, slow corner (1.08 V, 125 C) | at least 0 ns | 3.506 ns | flow bench |
| worst slack, fast corner (1.32 V, -40 C) | at least 0 ns | 3.799 ns | flow bench |

The bench (`bench/logic/eurypa_ctrl_tb.sv`) checks the RTL against a reference written from the mode table, and the reset test (`bench/logic/eurypa_ctrl_reset_tb.sv`) starts with EN low and the other pins unknown, then floating. Both run in Icarus Verilog through `bench/logic.py`. The planted logic fault inverts PUMP_OFF (`tests/faults/pump_off_polarity.patch`), and the bench reports 60 mismatches with it. You need Icarus Verilog, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts for these runs. The logic bench takes under a second, `make flow` about 60 CPU-seconds and the flow bench about 40, most of it the DRC.

## Running it

You need these tools on the machine: `signoff` (the project's sign-off command), ngspice-45, KLayout 0.30 with its Python module, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`) with its ngspice models and KLayout PCells, Python 3.11 with `venv`, GNU make and patch, and for the control logic Icarus Verilog, Yosys with read_slang, OpenROAD and OpenROAD-flow-scripts under `$FLOW_HOME` (default `/opt/orfs/flow`). The make targets install numpy, scipy, scikit-rf, pytest and matplotlib, at the versions pinned in `requirements.txt`, into `.venv`.

Run the typical-corner chain on the drawn core and print its results table:

    make main

It draws the core first if it is not drawn. A row that is measured and missed is an entry of the table; a row that no run could measure makes the command fail, and the run's log under `build/main` says why. `make main BENCHES="bias idle"` runs a subset, which is how CI tries the command on its clean clone.

Run the tests and the whole sign-off, as CI does:

    make test

`make test` runs pytest on the measurement code, draws the core into `build/layout`, builds the control logic with `make flow`, then runs `signoff run` on each configuration in `signoff/` and prints `signoff/pending`. `signoff/eurypa.toml` runs every bench at every corner, with the mismatch samples and the planted circuit faults. Every bench simulates the extracted core, except det and det_hold: the specification judges DET on the schematic, so they simulate the schematic cells with each drawn cell's extracted wiring lumped at its ports, and det_drawn runs det once on the extracted core at typical. Each drawn cell has its own configuration of kind analog (`signoff/eurypa_pair.toml` and the four like it), which checks its DRC, LVS and extraction and holds one row of that cell alone; the pair's also plants the layout fault. One bench at one corner runs with `make compression CORNER=ss_hot` (also `smallsig`, `det`, `det_hold`, `det_drawn`, `bias`, `startup`, `pump`, `modes`, `idle`, `band` and `model`). The stepped benches (compression, pump, band, model, det and det_hold) write their own decks through `bench/runner.py`, because their drive levels are placed for each corner: nine levels 1 dB apart from about 3 dB below the corner's pump-off IP1dB to 5 dB above it (`bench/levels.py`), and for DET the levels whose output spans -8 to +2 dBm (`bench/det.py`). A corner that has no levels placed stops the bench with a message. The compression bench runs its TEST-high and overdrive passes only at 2.625 V, where the stress rows read them.

The last line of `signoff run` gives the verdict, and only `SIGNOFF PASS` is signed off. While any row, cell or fault is still open, the run ends `SIGNOFF OPEN`, and `signoff/pending` lists each open item with its measured figure or the reason it is open.

These targets run outside CI and record their results in `doc/notes/`:

| target | what it runs |
|---|---|
| `make crossings` | each drawn cell's bench, smallsig, bias, startup and idle at the crossings of the ranges, and compression at two of them |
| `make linearizer-sources` | the 2f0 sources of the linearizer at typical, in both pump states |
| `make ideal-pump` | the IP1dB change with an ideal pump at P (`PUMP_VOLTS`, `PUMP_PHASES`) |
| `make det-curve` | the DET fixed curve in `data/det_curve.csv`, from a typical run of the schematic cells with the drawn cells' wiring lumped; CI only reads it |
| `make plots` | the PNG plots in `doc/` from a sign-off run folder (`RUN`, by default `build/signoff/eurypa`) |
| `make characteristics` | the least, typical and largest value of every compression, smallsig and det figure in `RUN`, as a markdown table |
| `make cpu-time` | the CPU-minutes of each bench in `RUN`, for the CPU-time note |
| `make core-png` | the picture of the drawn core in `doc/core.png` |
| `make tester-limits` | the production test limits of `doc/tester.md`, derived from the det and compression runs in `RUN` |
| `make evm` | the EVM of a 64-QAM 802.11ad OFDM signal through the typical model (`MODEL_RUN`, a model bench run folder) |

## Where things are

| folder | contents |
|---|---|
| `ip/` | one subcircuit a block: `eurypa.sp` (top), `pair.sp`, `varactor.sp`, `pump_switch.sp`, `bias.sp`, `detector.sp`, `pump_network.sp`, `coil.sp`, `ctrl.sp` |
| `rtl/` | the control logic in SystemVerilog |
| `flow/` | the stock OpenROAD flow's script, configuration and constraints, and the writer of `ip/ctrl.sp` |
| `layout/` | `core.py`, the KLayout script that draws the five core cells and places them in the floorplan |
| `bench/` | ngspice decks and deck bodies, their post scripts and command benches, the runner that writes a command bench's deck, the level placement, the bench fixture and parts (balun, PA load, reference sink); `bench/cells/` holds each drawn cell's own bench, `bench/linearizer/` the analysis runs |
| `eurypa/` | measurement code: raw files, whole-cycle DFT, compression, stability, DET error, device stress, wiring capacitance |
| `model/` | the complex-envelope model of the amplifier and its EVM run |
| `signoff/` | the sign-off configurations, the locked limits and the pending list |
| `data/` | the DET fixed curve |
| `doc/` | the datasheet, the production test guide, the design review table, the design notes (one for each design failure met), and the plots |
| `tests/` | pytest tests, which make their own synthetic inputs, and the planted fault patches (`tests/faults/`) |
