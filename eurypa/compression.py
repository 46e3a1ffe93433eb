"""Gain compression and AM-PM"""

from dataclasses import dataclass

import numpy as np
from scipy.interpolate import PchipInterpolator
from scipy.optimize import brentq

from eurypa.errors import MeasurementError

REFERENCE_LEVEL = 0
BRACKET_LEVELS = 2


class NoCompressionError(MeasurementError):
    """Gain never falls 1 dB below its reference value over the sweep, so IP1dB is undefined."""


@dataclass(frozen=True)
class Compression:
    input_dbm: np.ndarray
    gain_db: np.ndarray
    phase_deg: np.ndarray
    ip1db_dbm: float
    op1db_dbm: float
    ampm_deg: float

    @property
    def small_signal_gain_db(self):
        return float(self.gain_db[REFERENCE_LEVEL])


def dbm(watts):
    return 10 * np.log10(np.asarray(watts) / 1e-3)


def available_power_dbm(source, r_source=100.0):
    """Available power of a source of open-circuit peak phasor Vs: Vs^2 / (8 R)."""
    return dbm(np.abs(source) ** 2 / (8 * r_source))


def load_power_dbm(output, r_load=100.0):
    """Power of a peak phasor Vo across a load: Vo^2 / (2 R)."""
    return dbm(np.abs(output) ** 2 / (2 * r_load))


def levels(source, output, r_source=100.0, r_load=100.0):
    """(available input power, output power, output phase against the source) for each drive level."""
    source, output = np.asarray(source), np.asarray(output)
    if source.shape != output.shape or source.ndim != 1:
        raise MeasurementError(f"source and output phasors must be vectors of one length, not {source.shape} and {output.shape}")
    if np.any(source == 0) or np.any(output == 0):
        raise MeasurementError("a source or output phasor is zero, so its power and phase are undefined")
    phase = np.degrees(np.unwrap(np.angle(output / source)))
    return available_power_dbm(source, r_source), load_power_dbm(output, r_load), phase


def compression_point(input_dbm, gain_db):
    """(IP1dB, OP1dB): the first input power at which the gain is 1 dB below its reference level's."""
    input_dbm, gain_db = _sweep(input_dbm, gain_db)
    target = gain_db[REFERENCE_LEVEL] - 1.0

    # find the first level at or below the target
    below = np.flatnonzero(gain_db <= target)
    if len(below) == 0:
        raise NoCompressionError(f"gain falls by at most {gain_db[REFERENCE_LEVEL] - gain_db.min():.2f} dB up to "
                                 f"{input_dbm[-1]:.2f} dBm input, never 1 dB below {gain_db[REFERENCE_LEVEL]:.2f} dB")
    level = below[0]
    if gain_db[level] == target:
        return float(input_dbm[level]), float(input_dbm[level] + target)

    # solve on the piece before it, which is monotone
    gain = PchipInterpolator(input_dbm, gain_db)
    ip1db = brentq(lambda power: gain(power) - target, input_dbm[level - 1], input_dbm[level], xtol=1e-12)
    return float(ip1db), float(ip1db + target)


def check_bracket(input_dbm, ip1db_dbm, sweep_name="the sweep"):
    """Fail unless at least two levels besides the reference lie on each side of IP1dB.

    With fewer, IP1dB comes from the sweep's end pieces, where the levels no longer bracket it.
    """
    input_dbm = np.asarray(input_dbm, dtype=float)
    others = np.delete(input_dbm, REFERENCE_LEVEL)
    below, above = int(np.sum(others < ip1db_dbm)), int(np.sum(others > ip1db_dbm))
    if below < BRACKET_LEVELS or above < BRACKET_LEVELS:
        raise MeasurementError(f"{sweep_name}: IP1dB of {ip1db_dbm:.2f} dBm has {below} levels below it and {above} above it "
                               f"among {others[0]:.2f} to {others[-1]:.2f} dBm, and needs {BRACKET_LEVELS} on each side; "
                               "place this corner's levels around it in bench/levels.py")


def am_pm(input_dbm, phase_deg, ip1db_dbm):
    """Largest phase change from the reference level up to IP1dB, as a magnitude in degrees."""
    input_dbm, phase_deg = _sweep(input_dbm, phase_deg)
    if not input_dbm[REFERENCE_LEVEL] <= ip1db_dbm <= input_dbm[-1]:
        raise MeasurementError(f"IP1dB of {ip1db_dbm:.4g} dBm lies outside the sweep")
    change = phase_deg - phase_deg[REFERENCE_LEVEL]

    # take every level up to IP1dB and the interpolated phase there
    reached = change[input_dbm <= ip1db_dbm]
    at_ip1db = PchipInterpolator(input_dbm, change)(ip1db_dbm)
    return float(np.max(np.abs(np.append(reached, at_ip1db))))


def measure(input_dbm, output_dbm, phase_deg):
    """Gain, IP1dB, OP1dB and AM-PM of one stepped-drive sweep."""
    input_dbm, output_dbm = _sweep(input_dbm, output_dbm)
    gain_db = output_dbm - input_dbm
    ip1db, op1db = compression_point(input_dbm, gain_db)
    phase_deg = np.asarray(phase_deg, dtype=float)
    return Compression(input_dbm, gain_db, phase_deg, ip1db, op1db, am_pm(input_dbm, phase_deg, ip1db))


def _sweep(input_dbm, values):
    input_dbm, values = np.asarray(input_dbm, dtype=float), np.asarray(values, dtype=float)
    if input_dbm.ndim != 1 or input_dbm.shape != values.shape or len(input_dbm) < 2:
        raise MeasurementError(f"a sweep needs two or more levels with one value each, not {input_dbm.shape} and {values.shape}")
    if not np.all(np.isfinite(input_dbm)) or not np.all(np.isfinite(values)):
        raise MeasurementError("a level's power, gain or phase is not a finite number")
    if np.any(np.diff(input_dbm) <= 0):
        raise MeasurementError(f"input powers must rise from level to level: {np.round(input_dbm, 3).tolist()}")
    return input_dbm, values
