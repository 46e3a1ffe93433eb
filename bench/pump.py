"""Pump bench figures"""

from pathlib import Path

import numpy as np

from bench.compression import FREQUENCY, environment, sweep, windows
from eurypa import figures, tone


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


def main():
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
    figures.run(main)
