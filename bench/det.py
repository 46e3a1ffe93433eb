"""DET bench figures"""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from eurypa import compression, det, figures, rawfile, tone
from eurypa.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CURVE = ROOT / "data" / "det_curve.csv"
RAW = "det.raw"
FREQUENCY = 60e9

# drive timeline, which bench/det.sp follows
FIRST = 0.1e-9
LEVEL_TIME = 0.8e-9
ANALYSED_TIME = 0.15e-9
PRE_LEVEL_DBM = -25.0
LEVELS_DBM = np.arange(-24.0, -7.0)
DRIVE_TOLERANCE_DB = 0.05


@dataclass(frozen=True)
class Reading:
    name: str
    drive_dbm: float
    stop: float
    input_dbm: float = 0.0
    output_dbm: float = 0.0
    det_v: float = 0.0


def timeline():
    """Every reading in the order of the run: name, available power and end of its analysed window."""
    segments = [("pre-level", PRE_LEVEL_DBM, LEVEL_TIME)]
    segments += [(f"level {index}", power, LEVEL_TIME) for index, power in enumerate(LEVELS_DBM)]
    return readings_of(segments)


def readings_of(segments):
    """Readings of (name, available power, hold) segments that follow each other from FIRST."""
    readings, stop = [], FIRST
    for name, power, hold in segments:
        stop += hold
        readings.append(Reading(name, float(power), stop))
    return readings


def measure(plot, reading):
    """A reading's available input power, output power and mean DET over its analysed window."""
    time = plot["time"]
    start = reading.stop - ANALYSED_TIME
    source = tone.phasor(time, plot.voltage("srcp") - plot.voltage("srcn"), FREQUENCY, start, reading.stop)
    output = tone.phasor(time, plot.voltage("outp") - plot.voltage("outn"), FREQUENCY, start, reading.stop)
    input_dbm = float(compression.available_power_dbm(source))
    if abs(input_dbm - reading.drive_dbm) > DRIVE_TOLERANCE_DB:
        raise MeasurementError(f"the drive of the {reading.name} reading is {input_dbm:.3f} dBm, not the {reading.drive_dbm:.3f} dBm "
                               "of the bench's timeline, so the deck and this script disagree")
    return Reading(reading.name, reading.drive_dbm, reading.stop, input_dbm, float(compression.load_power_dbm(output)),
                   tone.average(time, plot.voltage("det"), FREQUENCY, start, reading.stop))


def det_at(output_dbm, det_v, power_dbm):
    """DET interpolated at an output power between the staircase's levels."""
    if np.any(np.diff(output_dbm) <= 0):
        raise MeasurementError(f"output power does not rise from level to level: {np.round(output_dbm, 3).tolist()}")
    if not output_dbm[0] <= power_dbm <= output_dbm[-1]:
        raise MeasurementError(f"the levels reach {output_dbm[0]:.2f} to {output_dbm[-1]:.2f} dBm of output power, "
                               f"so DET at {power_dbm:g} dBm would be extrapolated")
    return float(PchipInterpolator(output_dbm, det_v)(power_dbm))


def read_run(raw, readings):
    """The fixed curve and every reading of the run in SIGNOFF_DIR."""
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasurementError("the environment variable SIGNOFF_DIR is not set")
    plot = rawfile.read_plot(Path(folder) / raw, "time")
    return det.read_curve(CURVE), {reading.name: measure(plot, reading) for reading in readings}


def main():
    # read the run and the fixed curve
    curve, readings = read_run(RAW, timeline())
    staircase = [readings[f"level {index}"] for index in range(len(LEVELS_DBM))]
    output_dbm = np.array([reading.output_dbm for reading in staircase])
    det_v = np.array([reading.det_v for reading in staircase])
    for reading in staircase:
        figures.note(f"{reading.name}: {reading.input_dbm:.2f} dBm in, {reading.output_dbm:.3f} dBm out, DET {reading.det_v * 1e3:.2f} mV")

    # compare the staircase with the curve
    figures.show("det_error_db", det.det_error_db(curve, output_dbm, det_v))
    figures.show("det_low_v", det_at(output_dbm, det_v, det.WINDOW_DBM[0]))
    figures.show("det_high_v", det_at(output_dbm, det_v, det.WINDOW_DBM[1]))
    figures.note(f"gain at the lowest level {staircase[0].output_dbm - staircase[0].input_dbm:.3f} dB")


if __name__ == "__main__":
    figures.run(main)
