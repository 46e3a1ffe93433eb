# CPU time of the benches

The times below come from one whole `.ci/run` on a clean clone of this tree, on this machine (8 cores of an Intel Xeon at 2.0 GHz), with every bench simulating the extracted core. Each is the wall time of one ngspice run with its post script, from the moment signoff wrote its deck to its last file, with eight runs at a time, so a run's wall time is its CPU time. The typical column is the run at tt, 2.5 V (25 C and 2.5 V for det and det_hold).

| bench | runs in CI | typical run | median run | CPU-minutes |
|---|---|---|---|---|
| det (17 levels of 0.8 ns, 14.5 ns) | 42 | 217 s | 230 s | 164.3 |
| det_hold (both ends held ten levels, PUMP_EN toggle, 21.7 ns) | 12 | 367 s | 362 s | 71.9 |
| compression (pump on, pump off, TEST high, +4 dBm overdrive) | 8 | 232 s | 277 s | 36.0 |
| startup (three supply orders, then the reference step) | 4 | 384 s | 377 s | 25.2 |
| band (57 and 64 GHz, both pump states) | 4 | 335 s | 353 s | 24.3 |
| modes (steps while driven, wake, sleep) | 4 | 299 s | 310 s | 20.6 |
| pump (pump on, pump off) | 4 | 142 s | 145 s | 9.9 |
| bias (operating point, 30 mismatch samples) | 30 | | 4 s | 2.1 |
| smallsig (AC and two four-port sweeps) | 4 | 12 s | 12 s | 0.9 |
| idle (EN low) | 4 | 11 s | 10 s | 0.8 |

The runs add up to 356 CPU-minutes. The spec check of `signoff/eurypa.toml` took 2823 s of wall time, its planted fault 29 s, the five configurations of the drawn cells about a minute each with DRC, LVS, extraction, their rows and the layout fault, and the whole job with the pip install, pytest and the layout 50.4 minutes (344 CPU-minutes of user time), against the 30 minutes that CI aims at and the 120 at which a landing fails.

## Where it went

On this machine the first circuit's CI took over 60 minutes, with det runs of 550 to 710 s on the schematic (the second review's run). The extracted core alone is about 2.6 times slower per step than the schematic with the default solver: the finger-by-finger MOS devices and the 1,300 coupling capacitors of the five cells fill the matrix, which that solver factors slowly (1.3 ns of the compression transient at tt, 64 s against 25 s). Eight runs at a time slow each by a further 1.5 times. Three changes more than paid for that:

| change | effect |
|---|---|
| the KLU solver in every 60 GHz transient and the start-up deck | factoring about seven times faster, the whole run about two times |
| a 1 ps step and a relative tolerance of 1e-3 in the 60 GHz transients, where 0.5 ps and 1e-4 left the step at about 0.45 ps | half the steps; 0.13 dB less gain and 5 degrees of absolute phase on a 1.3 ns check at tt, the same at every level |
| det split into the staircase (det), for the 30 mismatch samples, and the holds and toggle (det_hold), at the corners only | the mismatch samples no longer run the 12.9 ns of holds and toggle |

The DET levels grew from 0.6 to 0.8 ns to keep det_settle met on the extracted core, which costs a third more of det. det and det_hold are still two thirds of the CPU time, because the locked rows ask for DET at every process and supply corner and over 30 mismatch samples, each a transient of the whole IP at 60 GHz. The 150 CPU-minutes asked for were counted on a faster machine than this one, where the first circuit's 218 were measured, so the two tables cannot be set side by side. On this machine the job is shorter than the first circuit's, but it does not reach 30 minutes on 8 cores.

## The model and the control logic

The table above predates the model and the control logic. Their benches were timed in runs of each bench alone, not in a whole CI run:

| bench or step | runs in CI | one run | CPU-minutes, estimated |
|---|---|---|---|
| model (schematic sweeps pump on and off, extracted sweep pump on) | 4 | 130 to 166 s of ngspice | 10 |
| the model fault (output_coil_prefix), the model bench again on the patched copy | 4 | about 145 s | 10 |
| flow (stock OpenROAD flow on 2 cores, then timing at both corners) | 1, and once more by `make flow` before the rebuilt check | 75 to 90 s | 5 |
| logic (Icarus bench and reset test) | 1 | 2 s | 0 |

These add about 25 CPU-minutes to the 356 above. The CI run of commit b23a7f9, the first with them, took 54.4 minutes on this machine, with 351 CPU-minutes of user time, of which the spec check took 2671 s of wall time and the three planted faults 319 s. The flow runs twice in that job, once by `make flow` ahead of the rebuilt check and once as its bench, which costs about 80 s of wall time.
