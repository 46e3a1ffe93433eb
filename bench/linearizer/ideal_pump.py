"""Ideal-pump bound of the linearizer"""

from pathlib import Path

import numpy as np

from bench.compression import FREQUENCY, environment, sweep, windows
from eurypa import compression, figures, tone


def main():
    folder = Path(environment("SIGNOFF_DIR"))
    unpumped, pumped = sweep(folder, "unpumped"), sweep(folder, "pumped")

    # check the pump that P really carries
    time = pumped.plot["time"]
    pump = [abs(tone.phasor(time, pumped.plot.voltage("xdut.pv"), FREQUENCY, start, stop, harmonic=2)) for start, stop in windows()]
    for power, volts, gain in zip(pumped.input_dbm, pump, pumped.gain_db):
        figures.note(f"{power:7.2f} dBm in: P carries {1e3 * volts:.1f} mV at 2f0, gain {gain:.3f} dB")

    # compare the compression points
    for run in (unpumped, pumped):
        if run.unreached:
            raise compression.NoCompressionError(f"{run.name}: {run.unreached}")
    figures.show("ip1db_unpumped_dbm", unpumped.ip1db_dbm)
    figures.show("ip1db_pumped_dbm", pumped.ip1db_dbm)
    figures.show("ip1db_delta_db", pumped.ip1db_dbm - unpumped.ip1db_dbm)
    figures.show("gain_delta_db", pumped.gain_db[compression.REFERENCE_LEVEL] - unpumped.gain_db[compression.REFERENCE_LEVEL])
    figures.show("ampm_deg", compression.am_pm(pumped.input_dbm, pumped.phase_deg, pumped.ip1db_dbm))
    figures.show("pump_at_ip1db_mv", 1e3 * float(np.interp(pumped.ip1db_dbm, pumped.input_dbm, pump)))


if __name__ == "__main__":
    figures.run(main)
