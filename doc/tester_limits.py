"""Production test limits from sign-off runs"""

import re
import sys
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from bench.compression import sweep, windows
from eurypa import det, tone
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


def main(run):
    spec = Path(run) / "spec"
    curve = det.read_curve(ROOT / "data" / "det_curve.csv")
    print(f"reading {spec}", flush=True)

    # read DET through the curve at each corner and sample
    under, over_compression, samples = [], [], 0
    print("| det run | gain read | gain | first level at 2 dBm | compression read | compression |")
    print("|---|---|---|---|---|---|")
    for post_log in sorted(spec.glob("det/*/post.log")):
        name = post_log.parent.name
        samples += "sample" in name
        gain_read, gain_true, level, compression_read, compression_true = tester_reading(curve, *det_levels(post_log))
        under.append(gain_true - gain_read)
        if level is None:
            print(f"| {name} | {gain_read:.2f} dB | {gain_true:.2f} dB | none up to -8 dBm | | |")
            continue
        over_compression.append(compression_read - compression_true)
        print(f"| {name} | {gain_read:.2f} dB | {gain_true:.2f} dB | {level:g} dBm | {compression_read:.2f} dB | "
              f"{compression_true:.2f} dB |")
    if not under:
        raise MeasurementError(f"{spec}: no det run with a post.log")
    if not samples:
        print(f"no mismatch samples in {spec}: the limits below cover the corners only", flush=True)

    # read the pump's action from the compression sweeps
    needed = []
    print("\n| compression run | IP1dB, pump off | rise needed | rise today | supply current |")
    print("|---|---|---|---|---|")
    for folder in sorted(path.parent for path in spec.glob("compression/*/off.raw")):
        ip1db, rise, today, current = pump_rise(folder)
        needed.append(rise)
        print(f"| {folder.name} | {ip1db:.2f} dBm | {rise:.3f} dB | {today:+.3f} dB | {current:.2f} mA |")
    if not needed:
        raise MeasurementError(f"{spec}: no compression run")

    # derive the limits
    print(f"\ngain limit: {SPEC_GAIN_DB + max(0.0, max(under)):.2f} dB at {GAIN_LEVEL_DBM:g} dBm "
          f"(largest under-reading {max(under):.2f} dB)")
    print(f"compression limit: {1.0 - max(0.0, max(over_compression)):.2f} dB "
          f"(largest over-reading {max(over_compression):.2f} dB)")
    print(f"pump rise needed at the pump-off IP1dB: {min(needed):.3f} to {max(needed):.3f} dB")


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/eurypa")
    except MeasurementError as error:
        sys.exit(f"error: {error}")
