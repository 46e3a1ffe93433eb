"""Production test limits from sign-off runs"""

import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from bench.compression import sweep, windows
from eurypa import det, runs, tone
from eurypa.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
GAIN_LEVEL_DBM = -16.0
OUTPUT_TARGET_DBM = 2.0
SPEC_GAIN_DB = 6.0
LEVEL_NOTE = re.compile(r"note: level \d+: ([-\d.]+) dBm in, ([-\d.]+) dBm out, DET ([\d.]+) mV")


def det_levels(post_log):
    """(input dBm, output dBm, DET V) of each staircase level that a det run's post script noted."""
    rows = [tuple(map(float, match)) for match in LEVEL_NOTE.findall(post_log.read_text())]
    if len(rows) < 2:
        raise MeasurementError(f"{post_log}: no staircase levels are noted")
    input_dbm, output_dbm, det_mv = np.array(rows).T
    return input_dbm, output_dbm, det_mv / 1e3


def tester_reading(curve, input_dbm, output_dbm, det_v):
    """What the tester reads: gain at the gain level, then compression at the first level that reads 2 dBm or more."""
    inside = (det_v >= curve.det_v[0]) & (det_v <= curve.det_v[-1])
    read_dbm = np.full_like(output_dbm, np.nan)
    read_dbm[inside] = curve.power_dbm(det_v[inside])
    first = int(np.flatnonzero(input_dbm == GAIN_LEVEL_DBM)[0])
    gain_read, gain_true = read_dbm[first] - input_dbm[first], output_dbm[first] - input_dbm[first]
    reaching = [index for index in range(first, len(input_dbm)) if read_dbm[index] >= OUTPUT_TARGET_DBM]
    if not reaching:
        return gain_read, gain_true, None, None, None
    top = reaching[0]
    compression_read = gain_read - (read_dbm[top] - input_dbm[top])
    compression_true = gain_true - (output_dbm[top] - input_dbm[top])
    return gain_read, gain_true, input_dbm[top], compression_read, compression_true


def pump_rise(folder):
    """Output rise at the pump-off IP1dB that a pump meeting its 1 dB row gives, and the rise today."""
    on, off = sweep(folder, "on"), sweep(folder, "off")
    if off.ip1db_dbm is None:
        raise MeasurementError(f"{folder}: the pump-off sweep does not reach IP1dB")
    gain_off = PchipInterpolator(off.input_dbm, off.gain_db)
    gain_on = PchipInterpolator(on.input_dbm, on.gain_db)
    needed = float(gain_off(off.ip1db_dbm - 1.0) - gain_off(off.ip1db_dbm))
    today = float(gain_on(off.ip1db_dbm) - gain_off(off.ip1db_dbm))
    time = on.plot["time"]
    supply = tone.average(time, -np.asarray(on.plot["i(vvcc)"]), 60e9, *windows()[0])
    return off.ip1db_dbm, needed, today, supply * 1e3


def guard(errors, typical, run):
    """The corners' worst error plus the mismatch samples' worst departure from the typical run."""
    corners = [value for name, value in errors.items() if not runs.is_sample(name)]
    samples = [value - errors[typical] for name, value in errors.items() if runs.is_sample(name)]
    if not samples:
        print(f"no mismatch samples in {run}: this limit covers the corners only", flush=True)
    worst = max(0.0, max(corners)) + max([0.0] + samples)
    print(f"corners {max(corners):+.2f} dB, samples {max([0.0] + samples):+.2f} dB about the typical run", flush=True)
    return worst


def main(run):
    curve = det.read_curve(ROOT / "data" / "det_curve.csv")
    print(f"reading {run}", flush=True)

    # read DET through the curve at each corner and sample
    det_runs, skipped = runs.find_runs(run, "det", runs.FIGURE_LOGS)
    for line in skipped:
        print(line, flush=True)
    under, over_compression, typical = {}, {}, None
    print("| det run | gain read | gain | first level at 2 dBm | compression read | compression |")
    print("|---|---|---|---|---|---|")
    for each in det_runs:
        gain_read, gain_true, level, compression_read, compression_true = tester_reading(
            curve, *det_levels(runs.figure_log(each.folder)))
        under[each.name] = gain_true - gain_read
        if each.typical:
            typical = each.name
        if level is None:
            print(f"| {each.name} | {gain_read:.2f} dB | {gain_true:.2f} dB | none up to the run's highest level | | |")
            continue
        over_compression[each.name] = compression_read - compression_true
        print(f"| {each.name} | {gain_read:.2f} dB | {gain_true:.2f} dB | {level:g} dBm | {compression_read:.2f} dB | "
              f"{compression_true:.2f} dB |")
    if typical is None:
        raise MeasurementError(f"{run} holds no det run at tt, 2.5 V, 25 C")

    # read the pump's action from the compression sweeps
    needed = []
    print("\n| compression run | IP1dB, pump off | rise needed | rise today | supply current |")
    print("|---|---|---|---|---|")
    for each in runs.find_runs(run, "compression", "off.raw")[0]:
        ip1db, rise, today, current = pump_rise(each.folder)
        needed.append(rise)
        print(f"| {each.name} | {ip1db:.2f} dBm | {rise:.3f} dB | {today:+.3f} dB | {current:.2f} mA |")

    # derive the limits, adding the samples' spread about the typical run to the corners' worst
    if typical not in over_compression:
        raise MeasurementError(f"the typical det run of {run} does not read +2 dBm of output by its highest level")
    gain_guard = guard(under, typical, run)
    compression_guard = guard(over_compression, typical, run)
    print(f"\ngain limit: {SPEC_GAIN_DB + gain_guard:.2f} dB at {GAIN_LEVEL_DBM:g} dBm "
          f"(largest under-reading {gain_guard:.2f} dB)")
    print(f"compression limit: {1.0 - compression_guard:.2f} dB (largest over-reading {compression_guard:.2f} dB)")
    print(f"pump rise needed at the pump-off IP1dB: {min(needed):.3f} to {max(needed):.3f} dB")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/eurypa")
    except MeasurementError as error:
        sys.exit(f"error: {error}")
