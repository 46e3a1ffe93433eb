# Complex-envelope model

The model view of eurypa is a memoryless complex-envelope model of the amplifier at 60 GHz, in `model/envelope.py`, with one set of parameters for each pump state. The envelope x is scaled so that |x|² is the instantaneous power in mW, and the output is

    y = A(|x|) exp(j Φ(|x|)) x / |x|
    A(r) = g r / (1 + (g r / s)^(2p))^(1/(2p))
    Φ(r) = φ0 + α r^(2q) / (1 + β r^(2q)),   with r held at the sweep's top level for Φ

A is Rapp's law, with small-signal gain g, output saturation envelope s and knee sharpness p. Φ is a Saleh-type phase law of order q. Both are functions of the input magnitude only, so the model has no memory and no frequency response of its own.

## Why this form

The swept gain falls smoothly and monotonically from -20 dBm to 3 dB past IP1dB, with no expansion ahead of the knee, which is the shape of Rapp's law. Rapp's law is monotone and bounded by s, so OFDM peaks beyond the sweep stay physical. A third- or fifth-order polynomial fitted to the same ten levels of the typical sweep peaks at -1.8 dBm of input, 1.7 dB above the top level, and folds back beyond it. The Rapp fit leaves 0.008 dB rms at typical.

The phase stays within 0.3 degrees up to about -7.5 dBm of input and then rises by some 4.5 degrees to the top of the sweep (schematic with wiring, tt). Saleh's own law (q = 1) bends the wrong way and leaves 0.5 degrees rms, so q is fitted too, from 1 to 8, which brings the residual to 0.07 degrees. The fit often leaves β at zero, and the phase would then grow without bound for peaks beyond the sweep. To avoid that, Φ is held at its value at the sweep's highest level (-3.5 dBm) above it. At 6 dB of back-off less than 0.01% of the OFDM samples lie above that level.

## Fit

The model bench (`bench/model.py`, the command bench `model` of `signoff/eurypa.toml`) sweeps the whole IP with the compression bench's fixture and stepped drive (`bench/model.sp`): ten levels of 0.4 ns at 60 GHz, -20 dBm and -11.5 to -3.5 dBm of available input power, the last 0.2 ns of each analysed, KLU and a 1 ps step. It runs the pump-on and pump-off passes on the schematic cells, fits one model to each, and runs a pump-on pass on the extracted cells that `$SIGNOFF_NETLIST` gives for the comparison. Gain and phase of each level are read by `sweep()` of the compression bench, and the extracted OP1dB by its monotone cubic interpolation. AM-AM and AM-PM are fitted apart, by least squares in dB and in degrees.

The bench writes the fitted parameters of both pump states, the rms residuals and the sweeps to `model.json` in its run folder, which `make evm` reads. It exits non-zero when ngspice fails, when a pass leaves no raw file or a garbled one, and when VCC in a raw file is not the corner's.

| figure | meaning |
|---|---|
| `op1db_error_db` | the model's OP1dB less the extracted core's, pump on, as a magnitude |
| `imd3_dbc` | third-order product per tone, two equal tones at 6 dB total output back-off from the model's OP1dB, pump on |
| `op1db_dbm`, `ip1db_dbm`, `gain_db` | the model's OP1dB, IP1dB and small-signal gain, pump on |
| `op1db_extracted_dbm`, `gain_extracted_db` | the extracted core's OP1dB and gain at -20 dBm, pump on |
| `op1db_schematic_dbm` | OP1dB of the schematic sweep itself, pump on |
| `op1db_off_dbm`, `imd3_off_dbc` | the model's OP1dB and IMD3, pump off |
| `gain_rms_db`, `phase_rms_deg` (and `_off`) | rms residuals of each fit |

The model's OP1dB is taken 1 dB below its small-signal gain. The IMD3 is found by solving for the tone amplitude at which both tones together give OP1dB less the back-off at the output, passing the two-tone envelope through the model, and comparing the products at three times the half tone spacing with the tones, by an FFT over one whole beat period.

## Wiring capacitance

The input, load and output matches of `ip/eurypa.sp` are tuned for the drawn core, whose wiring capacitance the schematic cells lack. The bare schematic gives 12.79 dB and 3.66 dBm of OP1dB at typical against 13.77 dB and 6.03 dBm for the extracted core (compression bench, `signoff sim` at tt with and without `--schematic`), so a model fitted to it would miss the extracted OP1dB by about 2.4 dB.

The bench therefore places each drawn cell's wiring capacitance on its schematic, read from `$SIGNOFF_NETLIST` at run time (`eurypa/wiring.py`). A capacitor between two ports of a cell is kept between those ports, and one from a port to an inner net is placed from that port to VSS. Capacitors from inner nets to VSS or to other inner nets are dropped, because the schematic's inner nets are not the extraction's. The lumped totals at typical, in fF, each port's net to all others, are:

| cell | ports | dropped, inner nets |
|---|---|---|
| pair | BP 37.6, BN 37.3, CP 39.7, CN 39.6, CAS 42.9, E 83.8 | 96.1 on 98 nets |
| varactor | CP 4.1, CN 4.1, P 6.4, VVAR 3.9 | 21.3 on 4 nets |
| pump switch | P 5.8, PUMP_OFF 0.8 | 22.8 on 4 nets |
| bias | VB 16.3, VCAS 31.5, VVAR 27.2, VP 22.4, IDET 26.6, IREF 13.3, BIAS_EN 10.0, VCC 89.3 | 252.9 on 24 nets |
| detector | CP 1.7, CN 1.7, DET 6.8, IDET 24.9, DET_OFF 2.8, VCC 50.8 | 320.9 on 55 nets |

The control logic's kit cells are taken from `$SIGNOFF_NETLIST` as extracted in both views, as every other bench takes them.

With the wiring in place the schematic gives 13.82 dB and an OP1dB of 6.46 dBm at typical, 0.43 dB above the extracted core, which is within the row's 1 dB. The remaining difference was not traced further.

## Results

You can run the bench at one corner with `make model CORNER=tt`, which calls

    signoff sim signoff/eurypa.toml model --corner tt --samples 0 --out build/sim-model

The figures below come from the model, fitted to the schematic with lumped wiring, against the extracted core. Each corner was a run of this bench alone, `signoff sim signoff/eurypa.toml model --corner CORNER --samples 0 -j 1 --out build/model-CORNER`, on this tree.

| corner | model OP1dB | extracted OP1dB | op1db_error_db (at most 1 dB) | imd3_dbc (at most -30 dBc, stretch) | model OP1dB, pump off | wall time |
|---|---|---|---|---|---|---|
| tt | 6.39 dBm | 6.03 dBm | 0.36 dB | -39.2 dBc | 6.15 dBm | 168 s |
| ss_hot | 5.55 dBm | 5.12 dBm | 0.43 dB | -39.0 dBc | 5.48 dBm | 169 s |
| ss_cold | 6.06 dBm | 5.66 dBm | 0.40 dB | -39.1 dBc | 5.92 dBm | 141 s |
| ff_cold | 6.40 dBm | 6.43 dBm | 0.03 dB | -39.1 dBc | 6.14 dBm | 176 s |

Both rows are met at every corner. A run takes 130 to 166 s of ngspice CPU time, of which the schematic's two passes take 66 to 93 s and the extracted pass 61 to 78 s, with two or three other simulations sharing the machine. The rms residuals of the fits are at most 0.031 dB (ff_cold) and 0.32 degrees (ss_cold), both with the pump on. The pump moves the model's OP1dB by 0.06 to 0.25 dB and its IMD3 by less than 0.5 dB, in line with the compression bench's finding that the linearizer barely acts on the drawn core.

The model's OP1dB is 0.36 to 0.43 dB above the extracted core's at tt and the slow corners. The schematic sweep itself is just as far above, so this is the lumped wiring's shortfall and not the fit's. At ff_cold the model's OP1dB lies 0.24 dB below the schematic's own, the largest fit error of the four corners (0.031 dB rms over a sweep that reaches 5.7 dB past IP1dB), and that happens to cancel the schematic's offset.

The schematic's operating point with the pump on does not converge at ff_cold (timestep too small in the bias cell's cold HBTs), in both solvers. The bench therefore runs the schematic deck with a gmin of 1e-10 S, which mends it and moved the typical results by less than 0.001 dB. The extracted deck runs with the kit's defaults.

## Planted fault

The row `model_op1db_min` of the project holds the model's OP1dB to the specification's 2 dBm. Its planted fault, `tests/faults/output_coil_prefix.patch`, enters the output match coils as 75 nH in place of 75 pH. The coils then block the output at 60 GHz, and the model's OP1dB falls to about -102 dBm at every corner, with the extracted core following it within 0.2 dB. `signoff run` with `--only faults`, on a trial configuration that held only the model bench, its rows and this fault, caught it, with the clean copy's row met at all four corners (1218 s of wall time for the eight runs).
