"""Drive envelope tests"""

import re
from pathlib import Path

import numpy as np
import pytest

from bench import compression

ROOT = Path(__file__).resolve().parents[1]
SWEEP_DBM = [-20.0] + list(np.arange(-11.5, -3.0, 1.0))
BAND_DBM = [-20.0] + list(np.linspace(-10.0, 2.0, 9))


def envelope(path, source):
    """(time, amplitude) pairs of a PWL source in a deck."""
    text = (ROOT / path).read_text()
    words = re.search(rf"(?m)^{source} \S+ 0 pwl\((.*)\)$", text)[1].split()
    values = [float(word[:-1]) * 1e-9 if word.endswith("n") else float(word) for word in words]
    return np.array(values[0::2]), np.array(values[1::2])


def amplitude(dbm):
    return np.sqrt(8 * 100 * 1e-3 * 10 ** (np.asarray(dbm) / 10))


@pytest.mark.parametrize("path, levels", [("bench/levels.sp", SWEEP_DBM), ("bench/band.sp", BAND_DBM)])
def test_each_level_holds_its_power_over_its_window(path, levels):
    time, volts = envelope(path, "venv")
    assert len(levels) == compression.LEVELS
    for start, stop in compression.windows():
        # the whole analysed window lies on one flat piece of the envelope
        held = np.interp(np.linspace(start, stop, 50), time, volts)
        level = compression.level_at(stop)
        assert np.allclose(held, amplitude(levels[level]), rtol=1e-4), (path, level)
    assert time[-1] == pytest.approx(compression.FIRST_LEVEL + compression.LEVELS * compression.LEVEL_TIME)


def test_overdrive_pass_holds_four_dbm():
    time, volts = envelope("bench/compression.sp", "venv_over")
    start, stop = compression.OVERDRIVE_WINDOW
    assert np.allclose(np.interp(np.linspace(start, stop, 20), time, volts), amplitude(4.0), rtol=1e-4)


def test_pump_bench_shares_the_sweep():
    assert ".include levels.sp" in (ROOT / "bench/pump.sp").read_text()
    assert ".include levels.sp" in (ROOT / "bench/compression.sp").read_text()
