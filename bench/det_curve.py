"""Fixed DET curve from a typical schematic run"""

import argparse
import os
import subprocess
from pathlib import Path

from bench import det as det_bench
from bench import runner
from eurypa import det, figures
from eurypa.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
OUT = "build/det-curve"
CONFIG = "signoff/eurypa.toml"
RUN = "tt_temp_25_vdd_2.5"
TYPICAL = {"name": "tt", "process": "tt", "vdd": 2.5, "vddl": 1.2, "temp": 25.0}

# The curve reaches 3 dB past the window at each end, so that a corner whose DET reads up to
# 3 dB off still gives a figure rather than a reading outside the curve.
EXTRA_DB = 3.0


def curve_levels():
    return det_bench.levels_dbm(TYPICAL["name"], TYPICAL["vdd"], TYPICAL["temp"], det_bench.MARGIN_DB + EXTRA_DB)


def signoff_command(config):
    return ["signoff", "sim", config, "det", "--corner", "tt", "--samples", "0", "--at", "vdd=2.5", "-j", "1", "--out", OUT]


def simulate(config):
    """Run the curve's staircase with the models and extracted cells of a typical det run, and return its folder."""
    # The det bench's own figures fail while the curve is missing or stale, so the exit status of
    # signoff says nothing about the files that the curve needs; those are checked instead.
    print("running " + " ".join(signoff_command(config)), flush=True)
    subprocess.run(signoff_command(config), cwd=ROOT, check=False)
    typical, startup = ROOT / OUT / "spec" / "det" / RUN, ROOT / OUT / "spice"
    missing = [str(path) for path in (typical / "header.spice", typical / "cells.spice", startup / ".spiceinit") if not path.is_file()]
    if missing:
        raise MeasurementError(f"the typical det run left no {' and no '.join(missing)}")

    # ngspice loads the kit's compiled models through the start-up file that signoff wrote
    os.environ["SPICE_USERINIT_DIR"] = str(startup)

    # run a wider staircase on the schematic cells with the wiring lumped from that extraction
    folder = ROOT / OUT / "curve"
    folder.mkdir(parents=True, exist_ok=True)
    corner = runner.Corner(**TYPICAL, folder=folder, header=typical / "header.spice", netlist=typical / "cells.spice")
    powers = curve_levels()
    runner.progress("det_curve", f"{len(powers)} levels from {powers[0]:g} to {powers[-1]:g} dBm in {folder}")
    cells, options = det_bench.cells_of("det_curve", corner)
    det_bench.run("det_curve", corner, cells, "det.sp", det_bench.timeline(powers), det_bench.RAW, options)
    return folder


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--run", help="folder of a finished curve run to read instead of simulating")
    parser.add_argument("--output", default=str(det_bench.CURVE), help="curve file to write")
    parser.add_argument("--config", default=CONFIG, help="sign-off configuration whose det bench gives the models and extraction")
    arguments = parser.parse_args()

    # take every level of the typical run
    folder = Path(arguments.run) if arguments.run else simulate(arguments.config)
    print(f"reading {folder / det_bench.RAW}", flush=True)
    powers = curve_levels()
    readings = det_bench.staircase(folder / det_bench.RAW, powers)
    for reading in readings:
        print(f"  {reading.input_dbm:7.2f} dBm in  {reading.output_dbm:8.3f} dBm out  {reading.det_v * 1e3:8.2f} mV", flush=True)
    curve = det.Curve([reading.output_dbm for reading in readings], [reading.det_v for reading in readings])

    # write the table
    comments = [
        "DET against output power at 60 GHz: the datasheet's fixed curve, generated, not edited by hand",
        "made by 'make det-curve' (python3 -m bench.det_curve) from one staircase of the det bench's deck,",
        f"{len(powers)} levels from {powers[0]:g} to {powers[-1]:g} dBm of input, on the schematic cells with each drawn",
        f"cell's wiring lumped from its extraction, tt, 2.5 V, 25 C, run in {arguments.run or OUT + '/curve'};",
        "models and extraction from: " + " ".join(signoff_command(arguments.config)),
        "CI reads this file and never remakes it",
    ]
    det.write_curve(arguments.output, curve, comments)
    print(f"wrote {len(readings)} points to {arguments.output}", flush=True)


if __name__ == "__main__":
    figures.run(main)
