"""Fixed DET curve from the typical det run"""

import argparse
import subprocess
from pathlib import Path

import numpy as np

from bench import det as det_bench
from eurypa import det, figures, rawfile
from eurypa.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
OUT = "build/det-curve"
SIMULATION = ["signoff", "sim", "signoff/eurypa.toml", "det", "--corner", "tt", "--samples", "0", "--at", "vdd=2.5",
              "-j", "1", "--out", OUT]
RUN = ROOT / OUT / "spec" / "det" / "tt_temp_25_vdd_2.5"


def simulate():
    # The bench's own post script fails while the curve is missing or stale, so the exit
    # status of the run says nothing about the raw file; the file is checked instead.
    print("running " + " ".join(SIMULATION), flush=True)
    subprocess.run(SIMULATION, cwd=ROOT, check=False)
    return RUN


def settled_levels(folder):
    """(output power, DET) of every staircase level, with the held readings at both ends."""
    plot = rawfile.read_plot(Path(folder) / det_bench.RAW, "time")
    if plot["time"][-1] < det_bench.timeline()[-1].stop * (1 - 1e-9):
        raise MeasurementError(f"{folder}: the run stops at {plot['time'][-1] * 1e9:.4g} ns, before the end of the timeline")
    readings = {reading.name: det_bench.measure(plot, reading) for reading in det_bench.timeline()}
    count = len(det_bench.LEVELS_DBM)
    levels = [readings[f"level {index}"] for index in range(count)]
    levels[0], levels[-1] = readings["lowest level held"], readings["highest level held"]
    return np.array([reading.output_dbm for reading in levels]), np.array([reading.det_v for reading in levels])


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="folder of a finished typical run to read instead of simulating")
    parser.add_argument("--output", default=str(det_bench.CURVE), help="curve file to write")
    arguments = parser.parse_args()

    # take the levels of a typical run
    folder = Path(arguments.run) if arguments.run else simulate()
    print(f"reading {folder / det_bench.RAW}", flush=True)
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
        f"from the typical schematic run in {source} (tt, 2.5 V, 25 C), one row per settled level of",
        "bench/det.sp, the end levels read after their long holds; CI reads this file and never remakes it",
    ]
    det.write_curve(arguments.output, curve, comments)
    print(f"wrote {len(output_dbm)} points to {arguments.output}", flush=True)


if __name__ == "__main__":
    figures.run(main)
