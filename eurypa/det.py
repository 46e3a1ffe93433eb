"""DET against its fixed curve"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.interpolate import PchipInterpolator

from eurypa.errors import MeasurementError

COLUMNS = ("pout_dbm", "det_v")
WINDOW_DBM = (-8.0, 2.0)
LEAST_LEVELS = 8


@dataclass(frozen=True)
class Curve:
    """Output power against DET, both rising."""

    pout_dbm: np.ndarray
    det_v: np.ndarray

    def __post_init__(self):
        pout, det = np.asarray(self.pout_dbm, dtype=float), np.asarray(self.det_v, dtype=float)
        if pout.ndim != 1 or pout.shape != det.shape or len(pout) < 2:
            raise MeasurementError(f"a DET curve needs two or more points of power and DET, not {pout.shape} and {det.shape}")
        if not np.all(np.isfinite(pout)) or not np.all(np.isfinite(det)):
            raise MeasurementError("a DET curve holds a value that is not a finite number")
        if np.any(np.diff(pout) <= 0) or np.any(np.diff(det) <= 0):
            raise MeasurementError("the DET curve is not monotonic: power and DET must both rise from point to point")
        if det[0] <= 0:
            raise MeasurementError(f"the DET curve starts at {det[0]:.4g} V, and it must stay above 0 V")
        object.__setattr__(self, "pout_dbm", pout)
        object.__setattr__(self, "det_v", det)

    def power_dbm(self, det_v):
        """Output power that the curve gives for a DET voltage."""
        det_v = np.asarray(det_v, dtype=float)
        outside = (det_v < self.det_v[0]) | (det_v > self.det_v[-1])
        if np.any(outside):
            raise MeasurementError(f"DET of {np.atleast_1d(det_v)[np.atleast_1d(outside)][0]:.4g} V lies outside "
                                   f"the curve's {self.det_v[0]:.4g} V to {self.det_v[-1]:.4g} V")

        # Interpolate against log DET, in which a square-law detector's curve is close to a straight line in dBm.
        return PchipInterpolator(np.log(self.det_v), self.pout_dbm)(np.log(det_v))


def read_curve(path):
    """A curve from a CSV file with the header pout_dbm,det_v and # comment lines."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise MeasurementError(f"{path}: cannot be read ({error.strerror})") from None

    header, rows = None, []
    for number, line in enumerate(lines, 1):
        line = line.strip()
        if not line or line.startswith("#"):
            continue
        words = [word.strip() for word in line.split(",")]
        if header is None:
            header = tuple(word.lower() for word in words)
            if header != COLUMNS:
                raise MeasurementError(f"{path}:{number}: the header must be {','.join(COLUMNS)}, not '{line}'")
            continue
        try:
            if len(words) != 2:
                raise ValueError
            rows.append([float(word) for word in words])
        except ValueError:
            raise MeasurementError(f"{path}:{number}: '{line}' is not two numbers") from None
    if header is None or not rows:
        raise MeasurementError(f"{path}: the file holds no DET curve")

    try:
        return Curve(*np.array(rows).T)
    except MeasurementError as error:
        raise MeasurementError(f"{path}: {error}") from None


def write_curve(path, curve, comments=()):
    """Write a curve in the form that read_curve reads."""
    lines = [f"# {comment}" for comment in comments] + [",".join(COLUMNS)]
    lines += [f"{power:.6g},{det:.6g}" for power, det in zip(curve.pout_dbm, curve.det_v)]
    Path(path).write_text("\n".join(lines) + "\n")


def det_error_db(curve, pout_dbm, det_v, window=WINDOW_DBM, least_levels=LEAST_LEVELS):
    """Largest |P_curve(DET) - P_out| in dB over the measured levels whose output lies in the window."""
    pout_dbm, det_v = np.asarray(pout_dbm, dtype=float), np.asarray(det_v, dtype=float)
    if pout_dbm.ndim != 1 or pout_dbm.shape != det_v.shape:
        raise MeasurementError(f"each level needs one output power and one DET, not {pout_dbm.shape} and {det_v.shape}")
    if not np.all(np.isfinite(pout_dbm)) or not np.all(np.isfinite(det_v)):
        raise MeasurementError("a level's output power or DET is not a finite number")

    inside = (pout_dbm >= window[0]) & (pout_dbm <= window[1])
    if np.count_nonzero(inside) < least_levels:
        raise MeasurementError(f"{np.count_nonzero(inside)} levels have an output from {window[0]:g} to {window[1]:g} dBm, "
                               f"and {least_levels} are needed")
    return float(np.max(np.abs(curve.power_dbm(det_v[inside]) - pout_dbm[inside])))
