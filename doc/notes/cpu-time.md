# CPU time of the benches

CI may run on machines with only 2 cores and allows 120 minutes, so the whole CI job is held to 150 CPU-minutes, the user and system time of `.ci/run` on a clean clone.

## The whole job

`.ci/run` ran on a clean clone with an empty HOME, under GNU time, on this machine (8 cores of an AMD EPYC under KVM), four times: on commit cdb7439, on commit d8be315, which differs from it in documents, the datasheet scripts and one option of the start-up deck's last pass, and on commit 51f5449, which shares code between the benches without changing a deck, and on commit d56ddd7, which differs from 51f5449 in documents only. All four passed. The first three agree in their figures but for the start-up overshoot, which each reads below 1e-6 %; the fourth's figures were not compared with theirs, and its list of open items is the same as 51f5449's.

| measure | cdb7439 | d8be315 | 51f5449 | d56ddd7 |
|---|---|---|---|---|
| user time | 8041.9 s | 5615.3 s | 6380.2 s | 4741.2 s |
| system time | 82.0 s | 69.0 s | 73.2 s | 62.4 s |
| CPU time, user and system | 135.4 minutes | 94.7 minutes | 107.6 minutes | 80.1 minutes |
| wall time | 21 min 41 s | 15 min 21 s | 17 min 22 s | 13 min 6 s |
| cores | 8 | 8 | 8 | 8 |

The runs did the same work. The machine ran the second about 30% faster than the first, as the same deck run alone at different hours shows too: one compression pass of the extracted core took 29 and 36 s of CPU alone, and 46 to 49 s eight at a time. Count on the first run's figure when you add runs. `.ci/run` also prints the job's own CPU time at its end, with the shell's `times`.

## Each bench

The table comes from the first two runs, by `make cpu-time RUN=...` (`doc/cpu_time.py`). A run's time is its wall time, from the command that signoff wrote at its start to the last file written in its folder. Each run is one ngspice thread and signoff runs eight at a time on the eight cores, so a run's wall time is its CPU time, with the contention of eight runs in it. The budget is the architecture's, section Benches.

| bench | runs | median run, cdb7439 | CPU-minutes, cdb7439 | CPU-minutes, d8be315 | budget |
|---|---|---|---|---|---|
| det | 42 | 51 s | 36.3 | 32.8 | 40 |
| det_hold | 12 | 114 s | 22.3 | 11.5 | 15 |
| compression | 8 | 177 s | 20.5 | 15.9 | 25 |
| band | 4 | 214 s | 13.9 | 7.1 | 10 |
| modes | 4 | 161 s | 10.5 | 5.3 | 8 |
| model | 4 | 119 s | 7.8 | 4.5 | 15 with its fault |
| startup | 4 | 112 s | 7.5 | 5.6 | 5 |
| pump | 4 | 111 s | 7.1 | 3.5 | 5 |
| det_drawn | 1 | 97 s | 1.6 | 0.8 | |
| smallsig | 4 | 24 s | 1.3 | 1.4 | |
| bias | 30 | 2 s | 1.2 | 0.8 | |
| flow | 1 | 53 s | 0.9 | 0.5 | |
| idle | 4 | 8 s | 0.6 | 0.3 | |
| logic | 1 | 0 s | 0.0 | 0.0 | |
| all benches of `signoff/eurypa.toml` | 123 | | 131.4 | 89.9 | |

In the run of cdb7439 the spec check of `signoff/eurypa.toml` took 1042 s of wall time and its three planted faults 59 s (698 s and 36 s in the second run). The rest of the job (the pip install, pytest, the core's drawing, `make flow`, `make main` on the bias and idle benches, the extraction and LVS of the drawn cells, and the five configurations of the drawn cells with their own benches, DRC and the layout fault) took about 4 CPU-minutes by the difference, and each of the five configurations under 30 s of wall time.

The total meets the 150 CPU-minutes in both runs, with 15 to spare in the slower. In that run det_hold, band, modes, startup and pump miss their own budgets by 2 to 7 CPU-minutes each, and det, compression and the model with its fault are under theirs.

## What was done

The last CI job of the extracted core took 351 to 378 CPU-minutes (on an Intel Xeon at 2.0 GHz, where det took 164 CPU-minutes and det_hold 72). On this machine the old det and det_hold took 116 to 140 s and 167 s a run at typical, some 85 and 33 CPU-minutes in CI.

| change | effect |
|---|---|
| det and det_hold simulate the schematic cells with each drawn cell's extracted wiring lumped at its ports, the view the specification names for DET | about half the CPU a simulated nanosecond: 4.9 s for det against 9.6 s for det_drawn in the same run |
| det's levels are placed for each corner and supply, 12 or 13 rather than 17, with a 0.4 ns pre-level | det's run from 14.5 to 10.1 or 10.9 ns |
| one det run on the extracted core at typical (det_drawn) keeps the drawn detector judged | 1.6 CPU-minutes |
| the stepped benches (compression, pump, band, model, det, det_hold) write their decks and save only the nodes their figures read: the ports, E and P, DET, and the terminals of the HBTs and sg13_lv devices for the stress figures | about 10% of a compression pass, and a 71 MB raw file a pass less to read |
| the compression bench runs its TEST-high and overdrive passes only at 2.625 V, where vce_stress and lv_stress read them | about a third of each run at the nominal supplies of tt, ss_hot and ss_cold |
| the start-up ramps' step follows the integrator up to 200 ns rather than a fixed 20 ns | 183 s to 112 s a run |
| the driven mode steps are 2 ns apart rather than 3 ns | the steps pass from 14 to 10 ns |
| the flow runs once, in `make flow`, and the flow bench reads its build | about 60 CPU-seconds |
| the output coil fault is caught by the small-signal bench (gain_band) rather than the model bench | about 6 CPU-minutes |

The idle bench still saves every node of its 2 ns transient, which its stress figures read device by device, because it takes 8 s a run. What a row judges did not change: every row keeps its corners, supplies, samples and levels in range, and DET keeps 1 dB steps, 0.8 ns levels and the 1 ps step.

## Figures that moved

Every row met before is still met in that run. These moved by more than their noise:

| row | before (CI run of b23a7f9) | after (CI run of cdb7439) | why |
|---|---|---|---|
| pdc at tt | 65.6 mW | 68.3 mW | the levels now reach 5 dB above the corner's IP1dB (-1.5 dBm at tt, against -3.5 dBm before), and pdc is the largest DC power over the levels |
| vce_stress, worst | 1.48 V at ss_hot | 1.47 V at ss_cold | the detector's cascode chain drops 0.1 V more, which lowered the idle detector's Vce; the worst device is now a pair unit |
| det_error, worst | 1.06 dB at ff_cold, extracted core | 0.83 dB at ff_cold, schematic with lumped wiring | the DET rows now run on the schematic and the curve is the schematic's |
| det_pump_error, worst | 0.049 dB | 0.117 dB at ss_cold | the schematic view; the same timeline on the extracted core reads 0.024 dB at tt, and the cause was not traced (DET benches note) |

## The doubler

The pump's second design adds a sixth drawn cell and runs to the benches, which must fit in the 15 CPU-minutes left. The architecture budgets 10 CPU-minutes for them.
