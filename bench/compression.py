"""Compression bench figures"""

import os
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from eurypa import compression, figures, netlist, rawfile, stress, tone
from eurypa.errors import MeasurementError

FREQUENCY = 60e9
LEVELS = 10
FIRST_LEVEL = 0.1e-9
LEVEL_TIME = 0.4e-9
ANALYSED_TIME = 0.2e-9
PASSES = ("on", "off", "test")
OVERDRIVE_WINDOW = (0.3e-9, 0.5e-9)


@dataclass
class Sweep:
    name: str
    plot: rawfile.Plot
    input_dbm: np.ndarray
    gain_db: np.ndarray
    phase_deg: np.ndarray
    ip1db_dbm: float = None
    op1db_dbm: float = None
    unreached: str = ""

    def levels_to_ip1db(self):
        """Levels from the first up to the first at or above IP1dB, or every level without one."""
        if self.ip1db_dbm is None:
            return list(range(LEVELS))
        return list(range(np.flatnonzero(self.input_dbm >= self.ip1db_dbm)[0] + 1))


def windows(levels=range(LEVELS)):
    """(start, stop) of the analysed end of each level."""
    return [(FIRST_LEVEL + (level + 1) * LEVEL_TIME - ANALYSED_TIME, FIRST_LEVEL + (level + 1) * LEVEL_TIME) for level in levels]


def level_at(time):
    """The level whose analysed window holds a time; a window's end belongs to its own level."""
    return int(np.clip(np.ceil((time - FIRST_LEVEL) / LEVEL_TIME - 1e-6) - 1, 0, LEVELS - 1))


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasurementError(f"the environment variable {name} is not set")
    return value


def sweep(folder, name, frequency=FREQUENCY):
    plot = rawfile.read_plot(folder / f"{name}.raw", "time")
    time = plot["time"]
    source = plot.voltage("srcp") - plot.voltage("srcn")
    output = plot.voltage("outp") - plot.voltage("outn")

    # take the fundamental of each level
    source_phasors = np.array([tone.phasor(time, source, frequency, start, stop) for start, stop in windows()])
    output_phasors = np.array([tone.phasor(time, output, frequency, start, stop) for start, stop in windows()])
    input_dbm, output_dbm, phase_deg = compression.levels(source_phasors, output_phasors)
    result = Sweep(name, plot, input_dbm, output_dbm - input_dbm, phase_deg)

    # find the compression point if the sweep reaches it
    try:
        result.ip1db_dbm, result.op1db_dbm = compression.compression_point(input_dbm, result.gain_db)
    except compression.NoCompressionError as error:
        result.unreached = f"pump {name} pass: {error}" if name != "test" else f"TEST high pass: {error}"
    return result


def dc_power_mw(sweep, vcc, vddl):
    """Largest DC power of the supplies over the levels, with currents out of each source."""
    time = sweep.plot["time"]
    supply = -np.asarray(sweep.plot["i(vvcc)"])
    logic = -np.asarray(sweep.plot["i(vvddl)"])
    power = [vcc * tone.average(time, supply, FREQUENCY, start, stop) + vddl * tone.average(time, logic, FREQUENCY, start, stop)
             for start, stop in windows()]
    return 1e3 * max(power)


def worst(peaks):
    """The largest of (pass, peak) pairs."""
    return max(peaks, key=lambda pair: pair[1].volts)


def describe(name, pair):
    name_of_pass, peak = pair
    level = "" if name_of_pass == "overdrive" else f", level {level_at(peak.time)}"
    figures.note(f"{name} {peak.volts:.4g} V on {peak.device} ({'-'.join(peak.terminals)}), "
                 f"{name_of_pass} pass{level}, {peak.time * 1e9:.4g} ns")


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    vcc, vddl = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VDDL"))

    # read every pass and the devices
    sweeps = {name: sweep(folder, name) for name in PASSES}
    on, off, test = (sweeps[name] for name in PASSES)
    over = rawfile.read_plot(folder / "over.raw", "time")
    hbts = netlist.find_devices(folder / "run.sp", ["npn13g2"])
    lv_devices = netlist.find_devices(folder / "run.sp", netlist.LV_MODELS)

    # measure stress up to IP1dB and over the whole sweep
    vce = worst((name, stress.largest_vce(each.plot, hbts, windows(each.levels_to_ip1db()))) for name, each in sweeps.items())
    vlv = worst((name, stress.largest_terminal_voltage(each.plot, lv_devices, windows(each.levels_to_ip1db())))
                for name, each in sweeps.items())
    overdrive = worst([(name, stress.largest_vce(each.plot, hbts, windows())) for name, each in sweeps.items()]
                      + [("overdrive", stress.largest_vce(over, hbts, [OVERDRIVE_WINDOW]))])
    source = over.voltage("srcp") - over.voltage("srcn")
    over_dbm = compression.available_power_dbm(tone.phasor(over["time"], source, FREQUENCY, *OVERDRIVE_WINDOW))
    pdc = dc_power_mw(on, vcc, vddl)

    # print the pump-on figures
    figures.show("gain_db", on.gain_db[compression.REFERENCE_LEVEL])
    if on.unreached:
        figures.omit(["ip1db_dbm", "op1db_dbm", "ampm_deg"], on.unreached)
    else:
        figures.show("ip1db_dbm", on.ip1db_dbm)
        figures.show("op1db_dbm", on.op1db_dbm)
        figures.show("ampm_deg", compression.am_pm(on.input_dbm, on.phase_deg, on.ip1db_dbm))

    # print the pump-off comparison
    if off.unreached:
        figures.omit(["ip1db_off_dbm", "op1db_off_dbm"], off.unreached)
    else:
        figures.show("ip1db_off_dbm", off.ip1db_dbm)
        figures.show("op1db_off_dbm", off.op1db_dbm)
    if on.unreached or off.unreached:
        figures.omit(["ip1db_delta_db"], "IP1dB is missing in the pump on or pump off pass")
    else:
        figures.show("ip1db_delta_db", on.ip1db_dbm - off.ip1db_dbm)
    figures.show("gain_off_db", off.gain_db[compression.REFERENCE_LEVEL])

    # print power, stress and the record
    figures.show("pdc_mw", pdc)
    figures.show("vce_max_v", vce[1].volts)
    describe("vce_max_v", vce)
    figures.show("vlv_max_v", vlv[1].volts)
    describe("vlv_max_v", vlv)
    figures.show("vce_overdrive_v", overdrive[1].volts)
    describe("vce_overdrive_v", overdrive)
    if test.unreached:
        figures.omit(["ip1db_test_dbm"], test.unreached)
    else:
        figures.show("ip1db_test_dbm", test.ip1db_dbm)
    figures.show("pin_max_dbm", on.input_dbm[-1])
    figures.show("pin_overdrive_dbm", over_dbm)


if __name__ == "__main__":
    figures.run(main)
