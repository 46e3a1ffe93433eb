"""DET hold and pump-toggle bench"""

import argparse
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from bench import det as det_bench
from bench import levels, runner
from bench.det import LEVEL_TIME, PRE_LEVEL_TIME, STEP_DB, read_run, readings_of
from bench.runner import environment
from eurypa import det, figures
from eurypa.errors import MeasurementError

RAW = "det_hold.raw"

# drive timeline
# DET still drifts after the pump toggle, so shorter pump holds would read it less settled and
# show a smaller det_pump_error.
LONG_HOLD = 10
PUMP_SETTLE = 1.0e-9
PUMP_HOLD = 1.5e-9
PUMP_EDGE = 0.1e-9
PUMP_STATES = ("pump on before", "pump off", "pump on")


def pump_level_dbm(corner):
    """The whole dBm nearest the corner's pump-off IP1dB at 60 GHz, where PUMP_EN is toggled."""
    table = levels.IP1DB_OFF_DBM[60]
    if corner not in table:
        raise MeasurementError(f"no pump toggle level is placed for the corner {corner}; "
                               "add its pump-off IP1dB to IP1DB_OFF_DBM in bench/levels.py")
    return float(np.round(table[corner]))


def timeline(powers, pump_dbm):
    """Both ends of the det levels held ten levels each, then the pump toggle, in the order of the run."""
    lowest, highest = float(powers[0]), float(powers[-1])
    segments = [("pre-level", lowest - STEP_DB, PRE_LEVEL_TIME),
                ("lowest level", lowest, LEVEL_TIME),
                ("lowest level held", lowest, (LONG_HOLD - 1) * LEVEL_TIME),
                ("below the highest level", highest - STEP_DB, LEVEL_TIME),
                ("highest level", highest, LEVEL_TIME),
                ("highest level held", highest, (LONG_HOLD - 1) * LEVEL_TIME)]
    segments += [(state, pump_dbm, hold) for state, hold in zip(PUMP_STATES, (PUMP_SETTLE, PUMP_HOLD, PUMP_HOLD))]
    return readings_of(segments)


def pump_source(readings):
    """PUMP_EN low from the end of the first pump state to the end of the second, with 100 ps edges."""
    stops = {reading.name: reading.stop for reading in readings}
    falls, rises = stops[PUMP_STATES[0]], stops[PUMP_STATES[1]]
    times = [falls, falls + PUMP_EDGE, rises, rises + PUMP_EDGE]
    return (f"vpump pump_drive 0 pwl(0 {{vddl}} {times[0] * 1e9:.4f}n {{vddl}} {times[1] * 1e9:.4f}n 0 "
            f"{times[2] * 1e9:.4f}n 0 {times[3] * 1e9:.4f}n {{vddl}})")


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


def corner_timeline(corner, vdd, temp=det_bench.TABLE_TEMP):
    """The timeline of a corner and supply, at the ends of its det levels."""
    return timeline(det_bench.levels_dbm(corner, vdd, temp), pump_level_dbm(corner))


def simulate():
    corner = runner.Corner.from_environment()
    readings = corner_timeline(corner.name, corner.vdd, corner.temp)
    runner.progress("det_hold", f"corner {corner.name}, VCC {corner.vdd:g} V, schematic cells, levels {readings[1].drive_dbm:g} "
                                f"and {readings[4].drive_dbm:g} dBm held, PUMP_EN toggled at {readings[-1].drive_dbm:g} dBm")

    # run the holds and the toggle, saving only the ports and DET
    cells, options = det_bench.cells_of("det_hold", corner)
    det_bench.run("det_hold", corner, cells, "det_hold.sp", readings, RAW, [pump_source(readings), *options])


def measure():
    # read the run and the fixed curve
    folder, corner = Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_CORNER")
    vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
    curve = det.read_curve(det_bench.CURVE)
    readings = read_run(folder / RAW, corner_timeline(corner, vdd, temp))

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
    figures.note(f"at {on.drive_dbm:g} dBm in, pump on {on.output_dbm:.3f} dBm and DET {on.det_v * 1e3:.2f} mV, "
                 f"pump off {off.output_dbm:.3f} dBm and DET {off.det_v * 1e3:.2f} mV, "
                 f"before the toggle {before.output_dbm:.3f} dBm and DET {before.det_v * 1e3:.2f} mV")
    pump_db = on.output_dbm - off.output_dbm
    reported_db = reported_change_db(curve, off.det_v, on.det_v)
    figures.note(f"switching the pump on changes the output by {pump_db:+.3f} dB and DET reports {reported_db:+.3f} dB")
    figures.show("det_pump_db", pump_db)
    figures.show("det_pump_error_db", abs(reported_db - pump_db))


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", nargs="?", choices=["measure"], help="read the run in SIGNOFF_DIR without simulating it again")
    if parser.parse_args().step != "measure":
        simulate()
    measure()
    det_bench.report_cpu("det_hold")


if __name__ == "__main__":
    figures.run(main)
