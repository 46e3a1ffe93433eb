"""Fixed DET curve from the typical det run"""

import argparse
import subprocess
from pathlib import Path

import numpy as np

from bench import det as det_bench
from bench import det_hold
from eurypa import det, figures, rawfile
from eurypa.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
OUT = "build/det-curve"
SIMULATION = ["signoff", "sim", "signoff/eurypa.toml", "det", "det_hold", "--corner", "tt", "--samples", "0",
              "--at", "vdd=2.5", "-j", "2", "--out", OUT]
RUN = "tt_temp_25_vdd_2.5"


def simulate():
    # The benches' own post scripts fail while the curve is missing or stale, so the exit
    # status of the run says nothing about the raw files; the files are checked instead.
    print("running " + " ".join(SIMULATION), flush=True)
    subprocess.run(SIMULATION, cwd=ROOT, check=False)
    return ROOT / OUT / "spec"


def read(path, timeline):
    """Every reading of a run, after checking that it covers its whole timeline."""
    plot = rawfile.read_plot(path, "time")
    if plot["time"][-1] < timeline[-1].stop * (1 - 1e-9):
        raise MeasurementError(f"{path}: the run stops at {plot['time'][-1] * 1e9:.4g} ns, before the end of the timeline")
    return {reading.name: det_bench.measure(plot, reading) for reading in timeline}


def settled_levels(folder):
    """(output power, DET) of every staircase level, with the held readings at both ends."""
    staircase = read(folder / "det" / RUN / det_bench.RAW, det_bench.timeline())
    held = read(folder / "det_hold" / RUN / det_hold.RAW, det_hold.timeline())
    levels = [staircase[f"level {index}"] for index in range(len(det_bench.LEVELS_DBM))]
    levels[0], levels[-1] = held["lowest level held"], held["highest level held"]
    return np.array([reading.output_dbm for reading in levels]), np.array([reading.det_v for reading in levels])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="spec folder of a finished typical run of both benches to read instead of simulating")
    parser.add_argument("--output", default=str(det_bench.CURVE), help="curve file to write")
    arguments = parser.parse_args()

    # take the levels of a typical run
    folder = Path(arguments.run) if arguments.run else simulate()
    print(f"reading the det and det_hold runs in {folder}", flush=True)
    output_dbm, det_v = settled_levels(folder)
    for power, volts in zip(output_dbm, det_v):
        print(f"  {power:8.3f} dBm  {volts * 1e3:8.2f} mV", flush=True)
    curve = det.Curve(output_dbm, det_v)

    # write the table
    source = arguments.run or OUT
    comments = [
        "DET against output power at 60 GHz: the datasheet's fixed curve, generated, not edited by hand",
        "made by 'make det-curve', which runs python3 -m bench.det_curve, which runs",
        "  " + " ".join(SIMULATION),
        f"from the typical runs of the drawn core in {source} (tt, 2.5 V, 25 C), one row per level of bench/det.sp,",
        "the end levels read after their long holds in bench/det_hold.sp; CI reads this file and never remakes it",
    ]
    det.write_curve(arguments.output, curve, comments)
    print(f"wrote {len(output_dbm)} points to {arguments.output}", flush=True)


if __name__ == "__main__":
    figures.run(main)
