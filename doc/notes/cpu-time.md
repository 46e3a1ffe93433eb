# CPU time of the benches

The times below are the wall time of each ngspice run and its post script in one whole `signoff run` (the CI job), on 8 cores with eight runs at a time, so each run shared the machine with seven others. The typical column is the run at tt, 2.5 V (25 C for det). A run alone was about a third faster (det at tt took 143 s alone against 195 s here).

| bench | runs in CI | typical run | median run | CPU-minutes |
|---|---|---|---|---|
| compression (pump on, pump off, TEST high, +4 dBm overdrive) | 8 | 119 s | 148 s | 19.9 |
| band (57 and 64 GHz, both pump states) | 4 | 173 s | 167 s | 12.2 |
| det (26.3 ns, 17 levels, two long holds, a pump toggle) | 42 | 195 s | 217 s | 151.5 |
| modes (steps while driven, wake, sleep, idle) | 8 | 145 s | 169 s | 23.3 |
| pump (pump on, pump off) | 4 | 85 s | 81 s | 6.0 |
| smallsig (AC and two four-port S-parameter sweeps) | 4 | 2 s | 2 s | 0.1 |
| startup (three supply orders, 206 us each) | 4 | 71 s | 70 s | 5.1 |

The spec check took 1779 s of wall time and 218 CPU-minutes, and the planted fault 94 s more. With the pip install and pytest, the whole CI job took 31.7 minutes, about the 30 minutes that CI aims at. The 42 runs of det (four process corners at three supplies, and 30 mismatch samples at typical) are 70% of the CPU time, so det is the bench to shorten first: its 26.3 ns transient is set by 17 levels of 0.6 ns, two holds ten levels long and the pump toggle.

The architecture estimated about 130 CPU-minutes for the same set. The difference is det (about 145 s a run alone against the 75 s planned, with 17 levels instead of 12), compression (four transients instead of three), and the band bench, which the plan did not have.
