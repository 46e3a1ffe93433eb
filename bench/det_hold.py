"""DET hold and pump-toggle bench figures"""

import numpy as np
from scipy.interpolate import PchipInterpolator

from bench.det import LEVEL_TIME, LEVELS_DBM, PRE_LEVEL_DBM, read_run, readings_of
from eurypa import figures
from eurypa.errors import MeasurementError

RAW = "det_hold.raw"

# drive timeline, which bench/det_hold.sp follows
LONG_HOLD = 10
PUMP_LEVEL_DBM = -7.0
PUMP_SETTLE = 1.0e-9
PUMP_HOLD = 1.5e-9
PUMP_STATES = ("pump on before", "pump off", "pump on")


def timeline():
    """Every reading in the order of the run: name, available power and end of its analysed window."""
    lowest, highest = float(LEVELS_DBM[0]), float(LEVELS_DBM[-1])
    segments = [("pre-level", PRE_LEVEL_DBM, LEVEL_TIME),
                ("lowest level", lowest, LEVEL_TIME),
                ("lowest level held", lowest, (LONG_HOLD - 1) * LEVEL_TIME),
                ("below the highest level", highest - 1, LEVEL_TIME),
                ("highest level", highest, LEVEL_TIME),
                ("highest level held", highest, (LONG_HOLD - 1) * LEVEL_TIME)]
    segments += [(state, PUMP_LEVEL_DBM, hold) for state, hold in zip(PUMP_STATES, (PUMP_SETTLE, PUMP_HOLD, PUMP_HOLD))]
    return readings_of(segments)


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
    # read the run and the fixed curve
    curve, readings = read_run(RAW, timeline())

    # compare one level with ten at each end
    settle = []
    for name in ("lowest level", "highest level"):
        short, long = readings[name], readings[f"{name} held"]
        change = abs(slope_db(curve, long.det_v) * np.log(short.det_v / long.det_v))
        figures.note(f"{name} ({short.drive_dbm:g} dBm in, {short.output_dbm:.3f} dBm out): DET {short.det_v * 1e3:.2f} mV "
                     f"after one level, {long.det_v * 1e3:.2f} mV after {LONG_HOLD}, {change:.3f} dB")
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
