"""DET bench"""

import argparse
import resource
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from bench import levels, runner
from bench.runner import environment
from eurypa import compression, det, figures, rawfile, tone
from eurypa.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
CURVE = ROOT / "data" / "det_curve.csv"
RAW = "det.raw"
FREQUENCY = 60e9
SAVED = ".save v(srcp) v(srcn) v(outp) v(outn) v(det)"

# drive timeline
# DET settles after each step with a time constant of about 0.4 ns. Levels of 0.5 ns left det_settle
# at 0.145 dB at ss, against its 0.1 dB, so the levels stay at 0.8 ns. The pre-level only brings
# DET near the lowest level, which lies below the window.
FIRST = 0.1e-9
LEVEL_TIME = 0.8e-9
PRE_LEVEL_TIME = 0.4e-9
ANALYSED_TIME = 0.15e-9
STEP_DB = 1.0
MARGIN_DB = 0.2
DRIVE_TOLERANCE_DB = 0.05

# The schematic's operating point with KLU fails with the kit's gmin at tt, and with any one set
# of aids tried at some corner or mismatch sample (timestep too small after gmin and source
# stepping, then in the transient operating point). A gmin of 1e-10 S with a 1e12 ohm shunt on
# every node failed least, and both leak far less than any current of the detector.
SCHEMATIC_OPTIONS = [".options gmin=1e-10 rshunt=1e12"]

# The sparse solver found every operating point that KLU missed, at 10 to 20% more CPU time in
# the transient, so a run whose operating point fails is run once more with it.
FAILED_OPERATING_POINT = "the operating point could not be simulated"
RETRY_OPTIONS = [".options sparse"]

# Gain of the schematic core with lumped wiring at 25 C, in dB at -8 and at +2 dBm of output,
# by corner and VCC, as each det run notes it. The levels reach MARGIN_DB past both ends of the
# window, which covers the 0.05 dB by which six mismatch samples at tt moved the gain. ss_hot
# and ss_cold are one deck at 25 C.
TABLE_TEMP = 25.0
GAIN_DB = {
    "tt": {2.375: (13.63, 13.39), 2.5: (13.72, 13.49), 2.625: (13.79, 13.57)},
    "ss_hot": {2.375: (11.29, 11.02), 2.5: (11.41, 11.16), 2.625: (11.51, 11.27)},
    "ss_cold": {2.375: (11.29, 11.02), 2.5: (11.41, 11.16), 2.625: (11.51, 11.27)},
    "ff_cold": {2.375: (15.55, 15.31), 2.5: (15.60, 15.37), 2.625: (15.65, 15.43)},
}


@dataclass(frozen=True)
class Reading:
    name: str
    drive_dbm: float
    stop: float
    input_dbm: float = 0.0
    output_dbm: float = 0.0
    det_v: float = 0.0


def gains_db(corner, vdd, temp=TABLE_TEMP):
    """(gain at -8 dBm, gain at +2 dBm of output) of a corner, interpolated in VCC."""
    if abs(temp - TABLE_TEMP) > 1e-6:
        raise MeasurementError(f"no DET levels are placed at {temp:g} C; GAIN_DB in bench/det.py holds {TABLE_TEMP:g} C, "
                               "where the DET rows run")
    table = GAIN_DB.get(corner)
    if table is None:
        raise MeasurementError(f"no DET levels are placed for the corner {corner}; add its gain to GAIN_DB in bench/det.py")
    supplies = sorted(table)
    if not supplies[0] - 1e-6 <= vdd <= supplies[-1] + 1e-6:
        raise MeasurementError(f"no DET levels are placed for {corner} at {vdd:g} V; GAIN_DB in bench/det.py "
                               f"holds {supplies[0]:g} to {supplies[-1]:g} V")
    return tuple(float(np.interp(vdd, supplies, [table[supply][end] for supply in supplies])) for end in (0, 1))


def levels_dbm(corner, vdd, temp=TABLE_TEMP, margin_db=MARGIN_DB):
    """Available input powers 1 dB apart whose output spans the window with a margin at each end.

    The levels lie on whole dBm, so that the tester's gain level of -16 dBm is one of them.
    """
    low_gain, high_gain = gains_db(corner, vdd, temp)
    first = np.floor(det.WINDOW_DBM[0] - low_gain - margin_db)
    last = np.ceil(det.WINDOW_DBM[1] - high_gain + margin_db)
    return first + STEP_DB * np.arange(round((last - first) / STEP_DB) + 1)


def readings_of(segments):
    """Readings of (name, available power, hold) segments that follow each other from FIRST."""
    readings, stop = [], FIRST
    for name, power, hold in segments:
        stop += hold
        readings.append(Reading(name, float(power), stop))
    return readings


def timeline(powers):
    """A short level 1 dB below the first, then each level for one level time."""
    segments = [("pre-level", powers[0] - STEP_DB, PRE_LEVEL_TIME)]
    segments += [(f"level {index}", power, LEVEL_TIME) for index, power in enumerate(powers)]
    return readings_of(segments)


def envelope(readings, name="venv", node="env"):
    """A PWL source that holds each reading's drive up to its stop."""
    return levels.held(name, node, [(reading.drive_dbm, reading.stop) for reading in readings], FIRST)


def run_deck(corner, cells, body, readings, raw, lines=()):
    """A run deck that drives a timeline and saves only the nodes that the figures read."""
    control = [f"tran 1p {readings[-1].stop * 1e9:.4f}n 0 1p", f"write {raw}"]
    return runner.deck(corner, cells, body, [envelope(readings), *lines, SAVED], control)


def run(bench, corner, cells, body, readings, raw, lines=()):
    """Simulate a timeline, and once more with the sparse solver if the operating point fails."""
    try:
        runner.simulate(bench, corner.folder, run_deck(corner, cells, body, readings, raw, lines), [raw])
    except runner.SimulationError:
        if FAILED_OPERATING_POINT not in (corner.folder / "run.log").read_text(errors="replace").lower():
            raise
        runner.progress(bench, "the operating point failed with KLU, so the run is repeated with the sparse solver")
        runner.simulate(bench, corner.folder, run_deck(corner, cells, body, readings, raw, [*lines, *RETRY_OPTIONS]), [raw])


def cells_of(bench, corner, extracted=False):
    """The extracted cells as they are, or the schematic cells with their wiring lumped, and their options."""
    if extracted:
        return corner.netlist, []
    return runner.write_schematic_cells(bench, corner.netlist, corner.folder / "schematic_cells.sp"), SCHEMATIC_OPTIONS


def read_level(plot, reading):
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


def read_run(path, readings):
    """Every reading of a run by name, after checking that the run covers its whole timeline."""
    plot = rawfile.read_plot(path, "time")
    if plot["time"][-1] < readings[-1].stop * (1 - 1e-9):
        raise MeasurementError(f"{path}: the run stops at {plot['time'][-1] * 1e9:.4g} ns, before the "
                               f"{readings[-1].stop * 1e9:.4g} ns of its timeline")
    return {reading.name: read_level(plot, reading) for reading in readings}


def staircase(path, powers):
    """The readings of every level of a det run, lowest first."""
    readings = read_run(path, timeline(powers))
    return [readings[f"level {index}"] for index in range(len(powers))]


def det_at(output_dbm, det_v, power_dbm):
    """DET interpolated at an output power between the staircase's levels."""
    if np.any(np.diff(output_dbm) <= 0):
        raise MeasurementError(f"output power does not rise from level to level: {np.round(output_dbm, 3).tolist()}")
    if not output_dbm[0] <= power_dbm <= output_dbm[-1]:
        raise MeasurementError(f"the levels reach {output_dbm[0]:.2f} to {output_dbm[-1]:.2f} dBm of output power, "
                               f"so DET at {power_dbm:g} dBm would be extrapolated")
    return float(PchipInterpolator(output_dbm, det_v)(power_dbm))


def gain_at(readings, power_dbm):
    """Gain interpolated at an output power within the levels."""
    output_dbm = np.array([reading.output_dbm for reading in readings])
    gain_db = output_dbm - np.array([reading.input_dbm for reading in readings])
    return float(PchipInterpolator(output_dbm, gain_db, extrapolate=False)(power_dbm))


def simulate(extracted):
    corner = runner.Corner.from_environment()
    powers = levels_dbm(corner.name, corner.vdd, corner.temp)
    view = "extracted" if extracted else "schematic"
    runner.progress("det", f"corner {corner.name}, VCC {corner.vdd:g} V, {view} cells, "
                           f"{len(powers)} levels from {powers[0]:g} to {powers[-1]:g} dBm")

    # run the staircase, saving only the ports and DET
    cells, options = cells_of("det", corner, extracted)
    run("det", corner, cells, "det.sp", timeline(powers), RAW, options)


def measure():
    # read the run and the fixed curve
    folder, corner = Path(environment("SIGNOFF_DIR")), environment("SIGNOFF_CORNER")
    vdd, temp = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_TEMP"))
    curve = det.read_curve(CURVE)
    readings = staircase(folder / RAW, levels_dbm(corner, vdd, temp))
    output_dbm = np.array([reading.output_dbm for reading in readings])
    det_v = np.array([reading.det_v for reading in readings])
    for reading in readings:
        figures.note(f"{reading.name}: {reading.input_dbm:.2f} dBm in, {reading.output_dbm:.3f} dBm out, DET {reading.det_v * 1e3:.2f} mV")

    # compare the staircase with the curve
    low, high = det.WINDOW_DBM
    figures.show("det_error_db", det.det_error_db(curve, output_dbm, det_v))
    figures.show("det_low_v", det_at(output_dbm, det_v, low))
    figures.show("det_high_v", det_at(output_dbm, det_v, high))
    figures.note(f"gain {gain_at(readings, low):.3f} dB at {low:g} dBm out and {gain_at(readings, high):.3f} dB at {high:g} dBm out")


def report_cpu(bench):
    """Print the CPU time of this process and its simulations, for the CI budget."""
    used = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    runner.progress(bench, f"{sum(usage.ru_utime + usage.ru_stime for usage in used):.0f} s of CPU in all")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("step", nargs="?", choices=["measure"], help="read the run in SIGNOFF_DIR without simulating it again")
    parser.add_argument("--extracted", action="store_true", help="simulate the extracted cells of SIGNOFF_NETLIST as they are")
    arguments = parser.parse_args()
    if arguments.step != "measure":
        simulate(arguments.extracted)
    measure()
    report_cpu("det")


if __name__ == "__main__":
    figures.run(main)
