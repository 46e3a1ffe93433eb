"""Mixed-mode stability factors"""

from dataclasses import dataclass

import numpy as np
import skrf

from eurypa.errors import MeasurementError

# single-ended ports, numbered from 0
INPUT_P, INPUT_N, OUTPUT_P, OUTPUT_N = 0, 1, 2, 3

# scikit-rf pairs single-ended ports (0, 1) and (2, 3) of a four-port into mixed-mode
# ports 0 and 1, and orders the result as DM0, DM1, CM0, CM1
SKRF_ORDER = [INPUT_P, INPUT_N, OUTPUT_P, OUTPUT_N]

Z0 = 50.0
Z0_DIFFERENTIAL = 2 * Z0
Z0_COMMON = Z0 / 2


@dataclass(frozen=True)
class Least:
    value: float
    frequency: float


def mixed_mode(frequency, s):
    """(differential-mode, common-mode) two-ports, N x 2 x 2, from an N x 4 x 4 single-ended matrix."""
    frequency, s = np.asarray(frequency, dtype=float), np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (4, 4) or len(frequency) != len(s):
        raise MeasurementError(f"a four-port needs one 4 x 4 matrix a frequency, not {s.shape} for {len(frequency)} points")

    # reorder the ports and convert
    ordered = s[:, SKRF_ORDER][:, :, SKRF_ORDER]
    network = skrf.Network(frequency=skrf.Frequency.from_f(frequency, unit="hz"), s=ordered, z0=Z0)
    network.se2gmm(p=2, z0_mm=np.array([Z0_DIFFERENTIAL, Z0_DIFFERENTIAL, Z0_COMMON, Z0_COMMON]))
    return network.s[:, 0:2, 0:2], network.s[:, 2:4, 2:4]


def delta(s):
    """|Delta| = |S11 S22 - S12 S21| of N x 2 x 2 two-ports."""
    return np.abs(_determinant(s))


def rollett_k(s):
    """Rollett K = (1 - |S11|^2 - |S22|^2 + |Delta|^2) / (2 |S12 S21|); infinite for a unilateral point."""
    s = _two_port(s)
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s[:, 0, 0]) ** 2 - np.abs(s[:, 1, 1]) ** 2 + delta(s) ** 2) / (2 * np.abs(s[:, 0, 1] * s[:, 1, 0]))


def mu(s):
    """Edwards-Sinsky mu = (1 - |S11|^2) / (|S22 - Delta conj(S11)| + |S12 S21|)."""
    s = _two_port(s)
    with np.errstate(divide="ignore"):
        return (1 - np.abs(s[:, 0, 0]) ** 2) / (np.abs(s[:, 1, 1] - _determinant(s) * np.conj(s[:, 0, 0])) + np.abs(s[:, 0, 1] * s[:, 1, 0]))


def least(frequency, values, band):
    """Least value, and its frequency, over the points from band[0] to band[1] inclusive."""
    frequency, values = np.asarray(frequency, dtype=float), np.asarray(values, dtype=float)
    low, high = band
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(inside):
        raise MeasurementError(f"no frequency point lies from {low:.6g} Hz to {high:.6g} Hz")
    if np.any(np.isnan(values[inside])):
        raise MeasurementError(f"a stability factor from {low:.6g} Hz to {high:.6g} Hz is not a number")
    index = np.flatnonzero(inside)[np.argmin(values[inside])]
    return Least(float(values[index]), float(frequency[index]))


def _determinant(s):
    s = _two_port(s)
    return s[:, 0, 0] * s[:, 1, 1] - s[:, 0, 1] * s[:, 1, 0]


def _two_port(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"a two-port needs one 2 x 2 matrix a frequency, not {s.shape}")
    return s
