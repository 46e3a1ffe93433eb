# DET benches

The specification judges DET on the schematic, so the det and det_hold benches simulate the schematic cells of the five drawn cells, each with the wiring capacitance of its extraction lumped at its ports (read from `$SIGNOFF_NETLIST` by `eurypa/wiring.py`, as in the model bench), and the control logic's kit cells as extracted. Both are command benches (`bench/det.py`, `bench/det_hold.py`) that write their own run decks through `bench/runner.py`: the corner's header, the cells, the deck body (`bench/det.sp` or `bench/det_hold.sp`, the whole IP in the fixture with TEST high), the drive and a transient at 60 GHz with KLU, a 1 ps step and a relative tolerance of 1e-3. A deck saves only the source, output and DET nodes. One more bench, det_drawn, runs the det command with `--extracted` on the extracted cells as they are, at typical only, so that the drawn core is held to the same fixed curve.

`python3 -m bench.det measure` (and `python3 -m bench.det_hold measure`) reads the run in `$SIGNOFF_DIR` again without simulating, with `SIGNOFF_CORNER`, `SIGNOFF_VDD` and `SIGNOFF_TEMP` set as signoff sets them. The raw files keep their names, `det.raw` and `det_hold.raw`.

## What the benches run

| bench | runs in CI | timeline | figures |
|---|---|---|---|
| det | 12 (four corners, three supplies, 25 C) and 30 mismatch samples at tt | 0.1 ns without drive, a pre-level 1 dB below the first level for 0.4 ns, then 12 or 13 levels of 0.8 ns (10.1 or 10.9 ns) | det_error_db, det_low_v, det_high_v |
| det_hold | 12 | pre-level, the lowest det level held ten levels, one level below the highest, the highest held ten levels, then 1.0 ns at the toggle level, PUMP_EN low for 1.5 ns and high for 1.5 ns (21.3 ns) | det_settle_db, det_pump_db, det_pump_error_db |
| det_drawn | 1 (tt, 2.5 V, 25 C) | the det timeline, extracted cells | det_error_db, det_low_v, det_high_v |

Each reading takes the last 0.15 ns (9 cycles) of its level: the fundamentals of the source and of the output by a whole-cycle DFT, and the mean of DET. The post checks every reading's source power against the timeline within 0.05 dB, so a deck and a script that disagree fail.

## Levels

The levels are placed for each corner and supply, 1 dB apart on whole dBm of available input power, so that the output reaches at least 0.2 dB past -8 dBm and +2 dBm and no level more is run. They come from `GAIN_DB` in `bench/det.py`, the gain of the schematic core with lumped wiring at -8 dBm and at +2 dBm of output, by corner and VCC, at 25 C. Between the table's supplies the gain is interpolated, and a corner, a supply or a temperature outside the table stops the bench with a message that names `GAIN_DB`. Whole dBm keep the tester's gain level of -16 dBm among the levels at every corner.

| corner at 25 C | VCC | levels | output at the lowest and highest level |
|---|---|---|---|
| tt | 2.375 V | -22 to -11 dBm (12) | -8.38 and +2.35 dBm |
| tt | 2.5 V | -22 to -11 dBm (12) | -8.29 and +2.45 dBm |
| tt | 2.625 V | -22 to -11 dBm (12) | -8.22 and +2.52 dBm |
| ss_hot, ss_cold | 2.375 V | -20 to -8 dBm (13) | -8.72 and +2.92 dBm |
| ss_hot, ss_cold | 2.5 V | -20 to -8 dBm (13) | -8.59 and +3.05 dBm |
| ss_hot, ss_cold | 2.625 V | -20 to -9 dBm (12) | -8.50 and +2.24 dBm |
| ff_cold | 2.375 to 2.625 V | -24 to -13 dBm (12) | -8.46 to -8.35 and +2.28 to +2.40 dBm |

The old staircase ran -24 to -8 dBm (17 levels) at every corner to cover them all. Twelve levels is the least that 1 dB steps allow, because the output span of 10 dB grows by the 0.2 to 0.3 dB of compression at +2 dBm and by the two margins. The gain moves by 0.16 to 0.22 dB over the supply range, which saves the ss corners a level at 2.625 V, and by at most 0.05 dB over six mismatch samples at tt.

The post still fails if fewer than eight levels lie in the window, or if -8 or +2 dBm is not bracketed. If the gain moves by more than the margin, the run stops with "DET at ... dBm would be extrapolated". Each det run notes its gain at both ends of the window, which gives the new entries of `GAIN_DB`.

det_hold holds the corner's lowest and highest det levels, and toggles PUMP_EN at the whole dBm nearest the corner's pump-off IP1dB at 60 GHz in `IP1DB_OFF_DBM` of `bench/levels.py`: -7 dBm at tt, -4 dBm at ss_hot, -6 dBm at ss_cold and -9 dBm at ff_cold. At 25 C ss_hot and ss_cold therefore differ only in their toggle level.

## Timing

The level time stays 0.8 ns, because the schematic settles no faster than the extracted core. A copy of det_hold with the level time as a parameter (`signoff sim` at 2.375 V and 25 C, before the detector's cascode bias was changed) gave:

| level time | det_settle_db, tt | det_settle_db, ss_hot | det_hold run |
|---|---|---|---|
| 0.4 ns | 0.130 dB | 0.195 dB | 12.9 ns |
| 0.5 ns | 0.100 dB | 0.145 dB | 15.1 ns |
| 0.8 ns | 0.033 dB | 0.054 dB | 21.7 ns |

The larger part is the highest level, where DET ends its first 0.8 ns level 0.4% (tt) to 0.7% (ss_hot) above its held value.

The pre-level was shortened from 0.8 to 0.4 ns. It raises the lowest level's reading after one level against ten from 0.020 to 0.035 dB at ss_hot and 2.375 V, still below the highest level's 0.051 dB, and the lowest level lies below the window, so det_error does not read it. The pump toggle keeps its 1.0 ns and 1.5 ns holds. DET still drifts after the toggle, so shorter holds judge a less settled reading: at ss_hot and 2.375 V, against the earlier curve, holds of 0.8, 1.0 and 1.0 ns gave det_pump_error_db 0.106 dB, and 0.8, 0.8 and 0.8 ns gave 0.075 dB, against 0.118 dB with the kept holds.

## Operating point

The schematic's operating point with KLU does not converge reliably. With the kit's gmin it failed at tt and 2.5 V, with a gmin of 1e-10 S alone at ff and 2.5 V, and with that gmin and a shunt of 1e12 ohm on every node at mismatch sample 8 of tt (gmin and source stepping fail, then the transient operating point stops with "timestep too small"). The sparse solver found the operating point in each of these cases. The benches therefore run the schematic with `.options gmin=1e-10 rshunt=1e12`, which failed least, and run a deck whose operating point fails once more with the sparse solver, which makes its transient 10 to 20% slower. A run of sample 8 at tt through the bench's own run function failed in 4 s and then took 58 s of CPU time with the sparse solver, and read det_error_db 0.38 dB.

ngspice falls back to a transient operating point where gmin and source stepping fail. Of the 15 det runs below, ff_cold at 2.625 V reached its operating point that way, and its figures follow the other two supplies smoothly.

## The fixed curve

The fixed curve in `data/det_curve.csv` comes from the view that the specification names, the schematic with the drawn cells' wiring lumped at their ports, at tt, 2.5 V and 25 C. `make det-curve` runs `signoff sim signoff/eurypa.toml det --corner tt --samples 0 --at vdd=2.5` for the models and the extraction, then one staircase of the det deck from -25 to -8 dBm of input (18 levels, -11.3 to +5.1 dBm of output) in `build/det-curve/curve`, each level read after one level time as det reads it. The curve reaches 3 dB past the window at each end, so that a corner whose DET reads up to 3 dB off still gives a figure. CI only reads the file.

The curve was made from the extracted core before. The drawn core's own DET is now held to the schematic's curve by the project row det_error_drawn (det_drawn bench, at most 2 dB), and reads 0.83 dB from it, as the schematic read 0.65 dB from the extracted curve: the drawn base wiring takes part of the detector's tap, so the extracted DET is about 5% lower (0.158 V against 0.167 V at -8 dBm).

## Results

The runs below are of this tree, with the detector's new cascode bias, through a copy of `signoff/eurypa.toml` that differs only in the det, det_hold and det_drawn benches described here, with `-j 3`. det ran at every corner with three mismatch samples (`--corner tt,ss_hot,ss_cold,ff_cold --samples 3`, out folder `build/det/final-det`), det_drawn at tt (`build/det/final-drawn`) and det_hold at tt and ss_hot (`build/det/final-hold`). The CPU time of a run is that of the bench's process and its ngspice run, which the bench prints at its end.

| det run (schematic with lumped wiring) | det_error_db | det_low_v | det_high_v | CPU time |
|---|---|---|---|---|
| tt, 2.375 V | 0.101 dB | 0.166 V | 0.501 V | 43 s |
| tt, 2.5 V | 0.001 dB | 0.167 V | 0.505 V | 44 s |
| tt, 2.625 V | 0.090 dB | 0.169 V | 0.509 V | 46 s |
| ss_hot and ss_cold, 2.375 V | 0.495 dB | 0.174 V | 0.513 V | 48 and 54 s |
| ss_hot and ss_cold, 2.5 V | 0.597 dB | 0.176 V | 0.518 V | 50 and 53 s |
| ss_hot and ss_cold, 2.625 V | 0.680 dB | 0.178 V | 0.522 V | 47 and 51 s |
| ff_cold, 2.375 V | 0.827 dB | 0.156 V | 0.487 V | 49 s |
| ff_cold, 2.5 V | 0.715 dB | 0.158 V | 0.490 V | 49 s |
| ff_cold, 2.625 V | 0.616 dB | 0.159 V | 0.493 V | 52 s |
| tt, mismatch samples 1 to 3 | 0.157 to 0.186 dB | 0.165 to 0.170 V | 0.500 to 0.516 V | 49 to 51 s |

| det_hold run (schematic with lumped wiring) | det_settle_db | det_pump_error_db | CPU time |
|---|---|---|---|
| tt, 2.375 to 2.625 V | 0.031 to 0.032 dB | 0.091 to 0.099 dB | 110 to 112 s |
| ss_hot, 2.375 to 2.625 V | 0.049 to 0.051 dB | 0.102 to 0.104 dB | 107 to 110 s |

det_drawn at tt (extracted core) read det_error_db 0.83 dB, det_low_v 0.158 V and det_high_v 0.454 V in 89 s of CPU time.

The mismatch samples at ss_hot, ss_cold and ff_cold that this command also ran, at their corners' own 85 C and -20 C, stopped because their output did not reach the window: the levels are placed for 25 C, and the bench now refuses another temperature with a message. No row runs samples there.

The sign-off run of commit b23a7f9 (extracted core, old benches) read det_error_db 0.00 dB at typical and 1.06 dB at worst (ff_cold, 2.375 V), det_low_v 0.158 V, det_high_v 0.455 V, det_settle_db 0.037 dB and det_pump_error_db 0.027 dB at typical.

The det_hold timeline above, run once on the extracted cells at tt, read det_settle_db 0.034 dB and det_pump_error_db 0.024 dB in 165 s of CPU time, so the larger det_pump_error_db of the schematic belongs to the view and not to the timeline. On the schematic with lumped wiring, PUMP_EN raises the output by 0.066 dB and DET reports 0.16 dB. On the extracted core the output falls by 0.024 dB and DET reports 0.048 dB. The cause was not traced, and both lie within the 0.25 dB of det_pump.

## CPU time

In the CI run of commit cdb7439 (eight runs at a time), det took 36.3 CPU-minutes over its 42 runs (51 s median), det_hold 22.3 over its 12 (114 s median) and det_drawn 1.6. The old benches took 217 s (det) and 367 s (det_hold) a run at typical on the extracted core on the machine of the earlier CPU-time table, and 116 to 140 s and 167 s on this one. det meets its budget of 40 CPU-minutes, and det_hold misses its 15: its ten-level holds at 0.8 ns and the kept pump holds give 21.3 ns a run, at about 5 CPU-seconds a simulated nanosecond. The note on CPU time has the whole job.

The same CI run read det_error at most 0.83 dB (ff_cold, 2.375 V), det_error_mismatch at most 0.88 dB (sample 22), det_settle at most 0.051 dB (ss_hot, 2.375 V), det_pump_error at most 0.117 dB (ss_cold, 2.375 V), all on the schematic with lumped wiring, and det_error_drawn 0.83 dB on the extracted core.
