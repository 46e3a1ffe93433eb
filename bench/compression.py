"""Compression bench figures"""

import sys
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from bench import levels, runner
from bench.levels import FIRST_LEVEL, LEVEL_TIME, LEVELS
from bench.runner import environment
from eurypa import compression, figures, netlist, rawfile, stress, tone

FREQUENCY = 60e9
PASSES = ("on", "off", "test")
OVERDRIVE_WINDOW = (0.3e-9, 0.5e-9)
SETTINGS = {"on": ("pump_en=1", "test=0"), "off": ("pump_en=0", "test=0"), "test": ("pump_en=1", "test=1")}
# The stress rows judge every pass at the specification's highest supply, so the TEST-high and
# overdrive passes, which no other row reads, run only there.
HIGHEST_VDD = 2.625
STRESS_ONLY = ("test", "over")


def stress_supply(vdd):
    return vdd >= HIGHEST_VDD - 1e-6


def passes_at(vdd):
    """The passes that a run at a supply simulates."""
    every = (*PASSES, "over")
    return every if stress_supply(vdd) else tuple(name for name in every if name not in STRESS_ONLY)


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


def windows(chosen=range(LEVELS)):
    """(start, stop) of the analysed end of each level."""
    every = levels.windows()
    return [every[level] for level in chosen]


def level_at(time):
    """The level whose analysed window holds a time; a window's end belongs to its own level."""
    return int(np.clip(np.ceil((time - FIRST_LEVEL) / LEVEL_TIME - 1e-6) - 1, 0, LEVELS - 1))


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
        result.unreached = f"{describe_pass(name)}: {error}"
        return result
    compression.check_bracket(input_dbm, result.ip1db_dbm, describe_pass(name))
    return result


def describe_pass(name):
    return "TEST high pass" if name == "test" else f"pump {name} pass"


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


def stress_nodes(deck):
    """The terminal nodes of every HBT and sg13_lv device of a deck, which the stress figures read."""
    devices = netlist.find_devices(deck, ["npn13g2", *netlist.LV_MODELS])
    return sorted({node for device in devices for node in device.nodes.values() if node != "0"})


def passes(names):
    """The control lines of the chosen passes, each with its pin settings."""
    lines = []
    for name in (name for name in PASSES if name in names):
        lines += [f"alterparam {setting}" for setting in SETTINGS[name]]
        lines += ["reset", "tran 1p 4.1n 0 1p", f"write {name}.raw"]
    if "over" in names:
        lines += [f"alterparam {setting}" for setting in SETTINGS["on"]]
        lines += ["alterparam overdrive=1", "reset", "tran 1p 0.5n 0 1p", "write over.raw"]
    return lines


def simulate():
    """Run the four passes at the corner's levels, saving only the nodes that the figures read."""
    corner = runner.Corner.from_environment()
    powers = levels.levels_dbm(corner.name)
    drive = levels.envelope("venv", "env", powers)
    runner.progress("compression", f"corner {corner.name}, VCC {corner.vdd:g} V, levels {powers[1]:g} to {powers[-1]:g} dBm")

    # find the stress nodes in the deck, then save only those and the ports
    probe = corner.folder / "devices.sp"
    probe.write_text(runner.deck(corner, corner.netlist, "compression.sp", [drive]))
    nodes = ["srcp", "srcn", "outp", "outn", *stress_nodes(probe)]
    saves = [".save " + " ".join(f"v({node})" for node in nodes[start:start + 20]) for start in range(0, len(nodes), 20)]
    names = passes_at(corner.vdd)
    text = runner.deck(corner, corner.netlist, "compression.sp", [drive, *saves, ".save i(vvcc) i(vvddl)"], passes(names))
    runner.simulate("compression", corner.folder, text, [f"{name}.raw" for name in names])


def main():
    simulate()
    measure()


def measure():
    folder = Path(environment("SIGNOFF_DIR"))
    vcc, vddl = float(environment("SIGNOFF_VDD")), float(environment("SIGNOFF_VDDL"))

    # read every pass and the devices
    names = passes_at(vcc)
    sweeps = {name: sweep(folder, name) for name in PASSES if name in names}
    on, off, test = (sweeps.get(name) for name in PASSES)
    over = rawfile.read_plot(folder / "over.raw", "time") if "over" in names else None
    hbts = netlist.find_devices(folder / "run.sp", ["npn13g2"])
    lv_devices = netlist.find_devices(folder / "run.sp", netlist.LV_MODELS)

    # measure stress up to IP1dB and over the whole sweep
    vce = worst((name, stress.largest_vce(each.plot, hbts, windows(each.levels_to_ip1db()))) for name, each in sweeps.items())
    vlv = worst((name, stress.largest_terminal_voltage(each.plot, lv_devices, windows(each.levels_to_ip1db())))
                for name, each in sweeps.items())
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
    figures.show("pin_max_dbm", on.input_dbm[-1])
    if over is None:
        figures.omit(["vce_overdrive_v", "ip1db_test_dbm", "pin_overdrive_dbm"],
                     f"the TEST-high and overdrive passes run only at {HIGHEST_VDD:g} V, where the stress rows judge them")
        return

    # print the passes of the highest supply
    overdrive = worst([(name, stress.largest_vce(each.plot, hbts, windows())) for name, each in sweeps.items()]
                      + [("overdrive", stress.largest_vce(over, hbts, [OVERDRIVE_WINDOW]))])
    figures.show("vce_overdrive_v", overdrive[1].volts)
    describe("vce_overdrive_v", overdrive)
    if test.unreached:
        figures.omit(["ip1db_test_dbm"], test.unreached)
    else:
        figures.show("ip1db_test_dbm", test.ip1db_dbm)
    source = over.voltage("srcp") - over.voltage("srcn")
    figures.show("pin_overdrive_dbm", compression.available_power_dbm(tone.phasor(over["time"], source, FREQUENCY, *OVERDRIVE_WINDOW)))


if __name__ == "__main__":
    # 'measure' reads an existing run folder without simulating it again
    figures.run(measure if sys.argv[1:] == ["measure"] else main)
