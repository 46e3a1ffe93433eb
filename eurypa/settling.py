"""Recovery after a step"""

import numpy as np

from eurypa.errors import MeasurementError


def crossing(time, signal, level, after=0.0):
    """First crossing of a level by a waveform between samples that lie after a given time.

    The crossing is interpolated linearly, so a search from the time it returns finds the next one.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float) - level
    index = np.flatnonzero((time[:-1] >= after) & (np.sign(signal[1:]) != np.sign(signal[:-1])))
    if len(index) == 0:
        raise MeasurementError(f"the waveform never crosses {level:.6g} after {after:.6g} s")
    k = index[0]
    return float(time[k] - signal[k] * (time[k + 1] - time[k]) / (signal[k + 1] - signal[k]))


def recovery(time, signal, edge, settled, tolerance, hold):
    """Time from an edge until a waveform stays within a tolerance of its settled value.

    The waveform must stay within the tolerance for at least the hold time before its end,
    or it has not settled and the recovery is undefined.
    """
    time, signal = np.asarray(time, dtype=float), np.asarray(signal, dtype=float)
    after = time >= edge
    if not np.any(after):
        raise MeasurementError(f"no sample lies after the edge at {edge:.6g} s")
    outside = np.flatnonzero(after & (np.abs(signal - settled) > tolerance))
    if len(outside) == 0:
        return 0.0
    last = time[outside[-1]]
    if time[-1] - last < hold:
        raise MeasurementError(f"the waveform is still {abs(signal[outside[-1]] - settled):.4g} from {settled:.6g} "
                               f"at {last:.6g} s, within {hold:.3g} s of its end, so it has not settled")
    return float(last - edge)
