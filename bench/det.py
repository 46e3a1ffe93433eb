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
LEVEL_TIME = 0.6e-9
ANALYSED_TIME = 0.15e-9
PRE_LEVEL_DBM = -27.0
LEVELS_DBM = np.arange(-26.0, -9.0)
LONG_HOLD = 10
PUMP_LEVEL_DBM = -11.0
PUMP_SETTLE = 1.0e-9
PUMP_HOLD = 1.5e-9
DRIVE_TOLERANCE_DB = 0.05

PUMP_STATES = ("pump on before", "pump off", "pump on")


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
    segments += [("highest level held", LEVELS_DBM[-1], (LONG_HOLD - 1) * LEVEL_TIME)]
    segments += [(state, PUMP_LEVEL_DBM, hold) for state, hold in zip(PUMP_STATES, (PUMP_SETTLE, PUMP_HOLD, PUMP_HOLD))]
    segments += [("lowest level held", LEVELS_DBM[0], LONG_HOLD * LEVEL_TIME)]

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


def reported_change_db(curve, det_from, det_to):
    """Change of output power that the curve reports between two DET readings.

    Within the curve this is the difference of its powers. A reading outside it is taken
    through the curve's slope, in dB per neper of DET, at the nearer end.
    """
    inside = curve.det_v[0] <= min(det_from, det_to) and max(det_from, det_to) <= curve.det_v[-1]
    if inside:
        return float(curve.power_dbm(det_to) - curve.power_dbm(det_from))
    return slope_db(curve, np.sqrt(det_from * det_to)) * np.log(det_to / det_from)


def slope_db(curve, det_v):
    """Local slope of the curve, in dB of output power per neper of DET, clamped to its ends."""
    if not det_v > 0:
        raise MeasurementError(f"DET of {det_v:.4g} V has no logarithm")
    log_det = np.log(curve.det_v)
    slope = PchipInterpolator(log_det, curve.pout_dbm).derivative()
    return float(slope(np.clip(np.log(det_v), log_det[0], log_det[-1])))


def main():
    folder = os.environ.get("SIGNOFF_DIR", "")
    if not folder:
        raise MeasurementError("the environment variable SIGNOFF_DIR is not set")

    # read the run and the fixed curve
    plot = rawfile.read_plot(Path(folder) / RAW, "time")
    curve = det.read_curve(CURVE)
    readings = {reading.name: measure(plot, reading) for reading in timeline()}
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

    # compare normal and long holds of the end levels
    settle = []
    for short, long in ((staircase[0], readings["lowest level held"]), (staircase[-1], readings["highest level held"])):
        change = abs(slope_db(curve, long.det_v) * np.log(short.det_v / long.det_v))
        figures.note(f"{short.name} ({short.drive_dbm:g} dBm in): DET {short.det_v * 1e3:.2f} mV after one level, "
                     f"{long.det_v * 1e3:.2f} mV after {LONG_HOLD}, {change:.3f} dB")
        settle.append(change)
    figures.show("det_settle_db", max(settle))

    # compare the pump states
    before, off, on = (readings[state] for state in PUMP_STATES)
    figures.note(f"at {PUMP_LEVEL_DBM:g} dBm in, pump on {on.output_dbm:.3f} dBm and DET {on.det_v * 1e3:.2f} mV, "
                 f"pump off {off.output_dbm:.3f} dBm and DET {off.det_v * 1e3:.2f} mV, "
                 f"before the toggle {before.output_dbm:.3f} dBm and DET {before.det_v * 1e3:.2f} mV")
    pump_db = on.output_dbm - off.output_dbm
    reported_db = reported_change_db(curve, off.det_v, on.det_v)
    figures.note(f"switching the pump on changes the output by {pump_db:+.3f} dB and DET reports {reported_db:+.3f} dB")
    figures.show("det_pump_db", pump_db)
    figures.show("det_pump_error_db", abs(reported_db - pump_db))


if __name__ == "__main__":
    figures.run(main)
