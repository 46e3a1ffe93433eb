"""Tone phasor tests"""

import numpy as np
import pytest

from eurypa import tone
from eurypa.errors import MeasurementError

F0 = 60e9


def uneven_time(stop=1e-9, seed=1):
    """Time points 0.25 to 1 ps apart, as ngspice's step control gives."""
    steps = np.random.default_rng(seed).uniform(0.25e-12, 1e-12, int(stop / 0.25e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def waveform(time, amplitudes, offset=0.0):
    """offset + sum of Re{A_n exp(j 2 pi n F0 t)} over harmonics n = 1, 2, ..."""
    return offset + sum((amplitude * np.exp(2j * np.pi * n * F0 * time)).real for n, amplitude in enumerate(amplitudes, 1))


def db_error(measured, expected):
    return 20 * np.log10(abs(measured) / abs(expected))


def degree_error(measured, expected):
    return np.degrees(np.angle(measured / expected))


@pytest.mark.parametrize("phase_deg", [37.0, -37.0, 170.0, -100.0])
def test_fundamental_on_uneven_steps(phase_deg):
    time = uneven_time()
    fundamental = 0.3 * np.exp(1j * np.radians(phase_deg))
    harmonics = [fundamental, 0.08 * np.exp(1j * 1.1), 0.04 * np.exp(-2.3j)]
    signal = waveform(time, harmonics, offset=0.7)

    measured = tone.phasor(time, signal, F0, 0.3e-9, 0.5e-9)
    assert abs(db_error(measured, fundamental)) < 0.01
    assert abs(degree_error(measured, fundamental)) < 0.1

    # check the harmonics and the mean; the spline loses about 0.01 dB at 180 GHz with 1 ps steps
    for n, limit_db in ((2, 0.01), (3, 0.05)):
        measured = tone.phasor(time, signal, F0, 0.3e-9, 0.5e-9, harmonic=n)
        assert abs(db_error(measured, harmonics[n - 1])) < limit_db
        assert abs(degree_error(measured, harmonics[n - 1])) < 0.1
    assert tone.average(time, signal, F0, 0.3e-9, 0.5e-9) == pytest.approx(0.7, abs=1e-5)


def test_phase_follows_cosine_convention():
    time = uneven_time()
    assert np.degrees(np.angle(tone.phasor(time, np.sin(2 * np.pi * F0 * time), F0, 0.3e-9, 0.5e-9))) == pytest.approx(-90, abs=0.1)
    assert abs(tone.phasor(time, 2 * np.cos(2 * np.pi * F0 * time), F0, 0.3e-9, 0.5e-9)) == pytest.approx(2, rel=1e-3)


def test_window_is_cut_at_its_start_to_whole_cycles():
    assert tone.whole_cycles(F0, 0.3e-9, 0.5e-9)[2] == 12
    start, stop, cycles = tone.whole_cycles(F0, 0.2e-9, 0.5e-9 - 0.1 / F0)
    assert cycles == 17
    assert stop == 0.5e-9 - 0.1 / F0
    assert start == pytest.approx(stop - 17 / F0, abs=1e-18)

    # put a second tone only in the part that must be cut
    time = uneven_time()
    clean = 0.5 * np.exp(0.4j)
    window_start, window_stop = 0.5e-9 - 12.6 / F0, 0.5e-9
    signal = waveform(time, [clean]) + np.where(time < 0.5e-9 - 12 / F0, 0.4 * np.cos(2 * np.pi * F0 * time), 0.0)
    measured = tone.phasor(time, signal, F0, window_start, window_stop)
    assert abs(db_error(measured, clean)) < 0.01
    assert abs(degree_error(measured, clean)) < 0.1


def test_short_window_raises():
    time = uneven_time()
    with pytest.raises(MeasurementError, match="less than one cycle"):
        tone.phasor(time, np.cos(2 * np.pi * F0 * time), F0, 0.3e-9, 0.3e-9 + 0.9 / F0)


def test_uncovered_window_raises():
    time = uneven_time(stop=0.4e-9)
    with pytest.raises(MeasurementError, match="do not cover"):
        tone.phasor(time, np.cos(2 * np.pi * F0 * time), F0, 0.3e-9, 0.5e-9)
    with pytest.raises(MeasurementError, match="do not cover"):
        tone.phasor(time + 0.31e-9, np.cos(2 * np.pi * F0 * time), F0, 0.3e-9, 0.5e-9)


def test_repeated_time_points_are_dropped():
    time = uneven_time()
    index = np.searchsorted(time, 0.4e-9)
    time = np.insert(time, index, time[index])
    signal = waveform(time, [0.2j])
    assert abs(tone.phasor(time, signal, F0, 0.3e-9, 0.5e-9) - 0.2j) < 1e-4
