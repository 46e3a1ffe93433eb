# eurypa

eurypa is a 60 GHz differential driver amplifier IP for the IHP SG13G2 BiCMOS process. It sits between the upconversion mixer and the power amplifier of one element of a 57 to 64 GHz beamforming transmitter. A cascode npn13G2 pair with 16 unit transistors a side drives the PA input, and a self-pumped parametric network of MOS varactors at the collectors is meant to hold the gain up near compression. A beta-compensated bias mirror sets the pair current from the chip's reference, and a squaring detector gives a DC voltage, DET, with which a production tester judges output power without mm-wave instruments. Three logic pins select the modes.

Every block is a transistor-level SPICE subcircuit on the kit's devices and is simulated in ngspice. The core is not drawn yet, so every figure below is from the schematic.

## Block diagram

```
                         VCC ── load coils ──┐                       VCC
 INP/INN ── 2 pF ── 12 pH ── B ─[ Q1/Q2 + Q3/Q4 cascode ]─ C ─┬─ 1.7 pF ── 102 pH ── OUTP/OUTN
            VB ── 1 kohm ──┘        │ E                   │   ├─ 380 fF ── varactors ── P
                                    ├─ Lf ∥ Cf ── RE ∥ CE │   └─ taps ── detector ── DET
                                    │  (Lf is the primary │
                                    │   of the pump       │       P ── 1 pF ── pump switch ── VSS
                                    │   transformer)      │                    ▲ PUMP_OFF
                                    └── 6 pH secondary ── P
   IREF ── bias mirror ── VB, VCAS, VVAR, VP, IDET
   EN, PUMP_EN, TEST ── control logic (VDDL) ── BIAS_EN, PUMP_OFF, DET_EN, DET_OFF
```

## Results

RESULTS_TABLE

## Ports

| pin | kind | range | function |
|---|---|---|---|
| INP, INN | RF input | -20 to +4 dBm available | 60 GHz signal from a 100 ohm differential source, AC-coupled inside |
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

## Running it

You need these tools on the machine: `signoff` (the project's sign-off command), ngspice-45, the IHP SG13G2 kit under `$PDK_ROOT` (default `/opt/pdk`), Python 3.11 with `venv`, GNU make and patch. The make targets install numpy, scipy, scikit-rf, pytest and matplotlib, at the versions pinned in `requirements.txt`, into `.venv`.

Run the typical-corner chain and print its results table:

    make main

Run the tests and the whole sign-off, as CI does:

    make test

`make test` runs pytest on the measurement code, then `signoff run` on each configuration in `signoff/` at every corner, with the mismatch samples and the planted faults, and prints `signoff/pending`. One bench at one corner runs with `make compression CORNER=ss_hot` (also `smallsig`, `det`, `startup`, `pump`, `modes` and `band`).

The last line of `signoff run` gives the verdict, and only `SIGNOFF PASS` is signed off. While any row, cell or fault is still open, the run ends `SIGNOFF OPEN`, and `signoff/pending` lists each open item with its measured figure or the reason it is open.

## Where things are

| folder | contents |
|---|---|
| `ip/` | one subcircuit a block: `eurypa.sp` (top), `pair.sp`, `varactor.sp`, `pump_switch.sp`, `bias.sp`, `detector.sp`, `pump_network.sp`, `coil.sp`, `ctrl.sp` |
| `bench/` | ngspice decks, their post scripts, and the bench parts (balun, PA load, reference sink) |
| `eurypa/` | measurement code: raw files, whole-cycle DFT, compression, stability, DET error, device stress |
| `signoff/` | the sign-off configuration, the locked limits and the pending list |
| `data/` | the DET fixed curve |
| `doc/` | the design review table and the design notes, one for each design failure met |
| `tests/` | pytest tests, their inputs (`tests/cases/`) and the planted fault patches (`tests/faults/`) |
