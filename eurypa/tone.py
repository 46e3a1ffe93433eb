"""Tone phasors over whole cycles"""

import numpy as np
from scipy.interpolate import CubicSpline

from eurypa.errors import MeasurementError

POINTS_PER_CYCLE = 512

# A window within a millionth of a cycle of a whole count is taken as whole, so that
# 0.2 ns at 60 GHz gives 12 cycles despite rounding in the times.
ROUNDING = 1e-6


def whole_cycles(frequency, start, stop):
    """The window (start, stop, cycles) cut at its start to the most whole cycles that fit in it."""
    if not frequency > 0:
        raise MeasurementError(f"the tone frequency must be positive, not {frequency!r}")
    cycles = int(np.floor((stop - start) * frequency + ROUNDING))
    if cycles < 1:
        raise MeasurementError(f"the window from {start:.6g} s to {stop:.6g} s holds less than one cycle at {frequency:.6g} Hz")
    return max(start, stop - cycles / frequency), stop, cycles


def phasor(time, signal, frequency, start, stop, harmonic=1):
    """Complex amplitude A of a harmonic, with signal = Re{A exp(j 2 pi harmonic frequency t)}.

    The window keeps its end and loses the part of a cycle at its start, where the
    waveform is least settled. Harmonic 0 gives the mean.
    """
    if harmonic != int(harmonic) or not 0 <= harmonic < POINTS_PER_CYCLE // 4:
        raise MeasurementError(f"harmonic {harmonic!r} is not a whole number from 0 to {POINTS_PER_CYCLE // 4 - 1}")
    start, stop, cycles = whole_cycles(frequency, start, stop)
    grid, values = resample(time, signal, start, stop, cycles * POINTS_PER_CYCLE, ROUNDING / frequency)

    # correlate over whole cycles of a uniform grid
    rotation = np.exp(-2j * np.pi * int(harmonic) * frequency * grid)
    return (1 if harmonic == 0 else 2) * np.mean(values * rotation)


def average(time, signal, frequency, start, stop):
    """Mean of a waveform over the whole cycles of a window."""
    return phasor(time, signal, frequency, start, stop, harmonic=0).real


def resample(time, signal, start, stop, count, tolerance=0.0):
    """A cubic spline of the samples at count uniform points from start, stop left out."""
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape:
        raise MeasurementError(f"time and signal must be vectors of one length, not {time.shape} and {signal.shape}")
    if len(time) < 2 or time[0] > start + tolerance or time[-1] < stop - tolerance:
        span = f"{time[0]:.6g} s to {time[-1]:.6g} s" if len(time) else "nothing"
        raise MeasurementError(f"the samples ({span}) do not cover the window from {start:.6g} s to {stop:.6g} s")
    start, stop = max(start, time[0]), min(stop, time[-1])

    # Fit only the samples in the window and the two that bracket it, so that a step in the
    # drive just outside the window cannot ring into the spline.
    first = max(np.searchsorted(time, start, side="right") - 1, 0)
    last = min(np.searchsorted(time, stop, side="left") + 1, len(time))
    time, signal = time[first:last], signal[first:last]

    # drop repeated time points, keeping the later sample
    steps = np.diff(time)
    if np.any(steps < 0):
        raise MeasurementError(f"time runs backwards near {time[np.argmin(steps)]:.6g} s")
    keep = np.append(steps > 0, True)
    time, signal = time[keep], signal[keep]
    if len(time) < 2:
        raise MeasurementError(f"the window from {start:.6g} s to {stop:.6g} s holds too few samples")

    grid = start + (stop - start) * np.arange(count) / count
    return grid, CubicSpline(time, signal)(grid)


def running_average(time, signal, frequency, start, stop, points_per_cycle=64):
    """(grid, mean over the one cycle that ends at each grid point), from start plus one cycle to stop."""
    period = 1 / frequency
    count = int(np.floor((stop - start) / period * points_per_cycle))
    if count < 2 * points_per_cycle:
        raise MeasurementError(f"the window from {start:.6g} s to {stop:.6g} s holds less than two cycles at {frequency:.6g} Hz")
    grid, values = resample(time, signal, start, start + count * period / points_per_cycle, count)
    sums = np.cumsum(np.concatenate(([0.0], values)))
    return grid[points_per_cycle - 1:], (sums[points_per_cycle:] - sums[:-points_per_cycle]) / points_per_cycle
