"""Pump bench figures"""

import sys
from pathlib import Path

import numpy as np

from bench import levels, runner
from bench.compression import FREQUENCY, sweep, windows
from bench.runner import environment
from eurypa import figures, tone

STATES = ("on", "off")


def second_harmonic(each, node):
    """2f0 phasor of a node at each level, its phase taken against the square of the source's."""
    time = each.plot["time"]
    signal = each.plot.voltage(node)
    source = each.plot.voltage("srcp") - each.plot.voltage("srcn")
    pump, reference = [], []
    for start, stop in windows():
        pump.append(tone.phasor(time, signal, FREQUENCY, start, stop, harmonic=2))
        reference.append(tone.phasor(time, source, FREQUENCY, start, stop) ** 2)
    return np.array(pump), np.angle(np.array(pump) / np.array(reference), deg=True)


def at_power(input_dbm, values, power):
    """A per-level value at an input power, interpolated linearly in dB of input."""
    return float(np.interp(power, input_dbm, values))


def simulate():
    """Run both pump states at the corner's levels, saving the ports, E and P."""
    corner = runner.Corner.from_environment()
    powers = levels.levels_dbm(corner.name)
    runner.progress("pump", f"corner {corner.name}, levels {powers[1]:g} to {powers[-1]:g} dBm")
    control = []
    for state in STATES:
        control += [f"alterparam pump_en={1 if state == 'on' else 0}", "reset", "tran 1p 4.1n 0 1p", f"write pump_{state}.raw"]
    saves = ".save v(srcp) v(srcn) v(outp) v(outn) v(xdut.ei) v(xdut.pv)"
    text = runner.deck(corner, corner.netlist, "pump.sp", [levels.envelope("venv", "env", powers), saves], control)
    runner.simulate("pump", corner.folder, text, [f"pump_{state}.raw" for state in STATES])


def main():
    simulate()
    measure()


def measure():
    folder = Path(environment("SIGNOFF_DIR"))
    on, off = sweep(folder, "pump_on"), sweep(folder, "pump_off")

    # take E and P at 2f0 in both states
    e_on, _ = second_harmonic(on, "xdut.ei")
    p_on, phase_on = second_harmonic(on, "xdut.pv")
    e_off, _ = second_harmonic(off, "xdut.ei")
    p_off, _ = second_harmonic(off, "xdut.pv")

    # show the pump against drive
    print("pump at 2f0 against drive, mV peak: input dBm, E on, P on, E off, P off, P on phase deg")
    for level, power in enumerate(on.input_dbm):
        print(f"  {power:7.2f} {1e3 * abs(e_on[level]):8.2f} {1e3 * abs(p_on[level]):8.2f} "
              f"{1e3 * abs(e_off[level]):8.2f} {1e3 * abs(p_off[level]):8.2f} {phase_on[level]:8.1f}")

    # report the cut over the levels around IP1dB, and the pump at IP1dB
    cut_db = 20 * np.log10(np.abs(p_on) / np.abs(p_off))
    around = slice(1, len(cut_db) - 1)
    figures.show("pump_cut_db", cut_db[around].min())
    if on.unreached:
        figures.omit(["pump_e_mv", "pump_p_mv", "pump_phase_deg"], on.unreached)
        return
    figures.show("pump_e_mv", 1e3 * at_power(on.input_dbm, np.abs(e_on), on.ip1db_dbm))
    figures.show("pump_p_mv", 1e3 * at_power(on.input_dbm, np.abs(p_on), on.ip1db_dbm))
    figures.show("pump_phase_deg", at_power(on.input_dbm, np.unwrap(phase_on, period=360), on.ip1db_dbm))


if __name__ == "__main__":
    # 'measure' reads an existing run folder without simulating it again
    figures.run(measure if sys.argv[1:] == ["measure"] else main)
