"""Drive level tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from bench import compression, levels
from eurypa.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]


def envelope(line):
    """(time, amplitude) pairs of a PWL source line."""
    words = re.search(r"pwl\((.*)\)$", line)[1].split()
    values = [float(word[:-1]) * 1e-9 if word.endswith("n") else float(word) for word in words]
    return np.array(values[0::2]), np.array(values[1::2])


@pytest.mark.parametrize("corner", ["tt", "ss_hot", "ff_cold"])
def test_each_level_holds_its_power_over_its_window(corner):
    powers = levels.levels_dbm(corner)
    time, volts = envelope(levels.envelope("venv", "env", powers))
    assert len(powers) == compression.LEVELS
    for start, stop in compression.windows():
        # the whole analysed window lies on one flat piece of the envelope
        held = np.interp(np.linspace(start, stop, 50), time, volts)
        level = compression.level_at(stop)
        assert np.allclose(held, levels.amplitude(powers[level]), rtol=1e-4), (corner, level)
    assert time[-1] == pytest.approx(levels.FIRST_LEVEL + levels.LEVELS * levels.LEVEL_TIME)


def test_amplitude_of_minus_twenty_dbm():
    # 10 uW available from 100 ohm is 89.44 mV peak open circuit
    assert levels.amplitude(-20.0) == pytest.approx(0.089443, rel=1e-4)
    assert levels.amplitude(4.0) == pytest.approx(1.41757, rel=1e-4)


@pytest.mark.parametrize("corner, gigahertz", [(corner, gigahertz) for gigahertz, table in levels.IP1DB_OFF_DBM.items()
                                               for corner in table])
def test_levels_run_from_three_below_to_five_above_the_pump_off_ip1db(corner, gigahertz):
    powers = levels.levels_dbm(corner, gigahertz)
    centre = levels.IP1DB_OFF_DBM[gigahertz][corner]
    assert powers[0] == -20.0
    assert np.diff(powers[1:]) == pytest.approx(np.ones(8))
    assert powers[1] == pytest.approx(centre - 3, abs=0.25)
    assert powers[-1] == pytest.approx(centre + 5, abs=0.25)


def test_corners_differ():
    # ff_cold compresses about 5 dB earlier than ss_hot
    assert levels.levels_dbm("ss_hot")[1] - levels.levels_dbm("ff_cold")[1] == pytest.approx(5.5, abs=0.6)


def test_unknown_corner_fails():
    with pytest.raises(MeasurementError, match="nokit_corner"):
        levels.levels_dbm("nokit_corner")
    with pytest.raises(MeasurementError, match="61 GHz"):
        levels.levels_dbm("tt", 61)


def test_overdrive_pass_holds_four_dbm():
    line = next(line for line in (ROOT / "bench/compression.sp").read_text().splitlines() if line.startswith("venv_over"))
    time, volts = envelope(line)
    start, stop = compression.OVERDRIVE_WINDOW
    assert np.allclose(np.interp(np.linspace(start, stop, 20), time, volts), levels.amplitude(4.0), rtol=1e-4)
