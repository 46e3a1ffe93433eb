"""Recovery and running-average tests"""

import numpy as np
import pytest

from eurypa import settling, tone
from eurypa.errors import MeasurementError


def exponential(edge=1e-9, tau=2e-9, step=1.0, final=5.0, stop=40e-9):
    time = np.linspace(0, stop, 40001)
    signal = np.where(time < edge, final + step, final + step * np.exp(-(time - edge) / tau))
    return time, signal


def test_recovery_of_an_exponential():
    time, signal = exponential()
    seconds = settling.recovery(time, signal, 1e-9, 5.0, 0.02, 1e-9)
    assert seconds == pytest.approx(2e-9 * np.log(1 / 0.02), rel=1e-3)


def test_recovery_from_below_is_the_same():
    time, signal = exponential(step=-1.0)
    assert settling.recovery(time, signal, 1e-9, 5.0, 0.02, 1e-9) == pytest.approx(2e-9 * np.log(50), rel=1e-3)


def test_no_disturbance_recovers_at_once():
    time = np.linspace(0, 10e-9, 1001)
    assert settling.recovery(time, np.full_like(time, 3.0), 2e-9, 3.0, 0.01, 1e-9) == 0.0


def test_unsettled_waveform_raises():
    time, signal = exponential(tau=20e-9)
    with pytest.raises(MeasurementError, match="has not settled"):
        settling.recovery(time, signal, 1e-9, 5.0, 0.02, 1e-9)


def test_crossings_are_found_in_turn():
    time = np.linspace(0, 10e-9, 10001)
    square = np.where((time > 2e-9) & (time < 5e-9), 1.2, 0.0)
    first = settling.crossing(time, square, 0.6)
    second = settling.crossing(time, square, 0.6, after=first)
    assert first == pytest.approx(2e-9, abs=2e-12)
    assert second == pytest.approx(5e-9, abs=2e-12)
    with pytest.raises(MeasurementError, match="never crosses"):
        settling.crossing(time, square, 0.6, after=second)


def test_running_average_removes_the_tone():
    time = np.sort(np.concatenate((np.linspace(0, 2e-9, 3001), np.linspace(0.1e-12, 2e-9, 977))))
    signal = 0.7 + 0.3 * np.sin(2 * np.pi * 60e9 * time) + np.where(time > 1e-9, 0.2, 0.0)
    grid, mean = tone.running_average(time, signal, 60e9, 0.1e-9, 2e-9)
    assert np.allclose(mean[grid < 0.95e-9], 0.7, atol=2e-3)
    assert np.allclose(mean[grid > 1.05e-9], 0.9, atol=2e-3)


def test_running_average_needs_two_cycles():
    time = np.linspace(0, 1e-9, 1001)
    with pytest.raises(MeasurementError, match="less than two cycles"):
        tone.running_average(time, np.zeros_like(time), 60e9, 0.5e-9, 0.52e-9)
