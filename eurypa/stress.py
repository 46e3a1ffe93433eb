"""Device voltage stress from a transient"""

from dataclasses import dataclass
from itertools import combinations

import numpy as np

from eurypa.errors import MeasurementError
from eurypa.rawfile import RawFileError


@dataclass(frozen=True)
class Peak:
    volts: float
    device: str
    time: float
    terminals: tuple


def window_mask(time, windows):
    """Samples that lie in any of the windows (start, stop), ends included."""
    time = np.asarray(time, dtype=float)
    mask = np.zeros(len(time), dtype=bool)
    if not windows:
        raise MeasurementError("no time window was given")
    for start, stop in windows:
        inside = (time >= start) & (time <= stop)
        if not np.any(inside):
            raise MeasurementError(f"no sample lies in the window from {start:.6g} s to {stop:.6g} s")
        mask |= inside
    return mask


def largest_vce(plot, devices, windows):
    """Largest v(c) - v(e) of any of the HBTs over the windows."""
    return _largest(plot, devices, windows, [("c", "e")], absolute=False)


def largest_terminal_voltage(plot, devices, windows):
    """Largest |v(a) - v(b)| over every pair of terminals of any of the devices over the windows."""
    return _largest(plot, devices, windows, None, absolute=True)


def _largest(plot, devices, windows, pairs, absolute):
    if not devices:
        raise MeasurementError("no device was given, so there is no stress to measure")
    mask = window_mask(plot.scale, windows)
    time = plot.scale[mask]
    voltages = {}

    def voltage(device, terminal):
        node = device.nodes[terminal]
        if node not in voltages:
            try:
                voltages[node] = np.asarray(plot.voltage(node))[mask]
            except RawFileError as error:
                raise RawFileError(f"{error} (terminal {terminal} of {device.name})") from None
        return voltages[node]

    # scan every device and terminal pair
    peak = None
    for device in devices:
        for first, second in pairs or combinations(device.nodes, 2):
            difference = voltage(device, first) - voltage(device, second)
            if absolute:
                difference = np.abs(difference)
            index = int(np.argmax(difference))
            if peak is None or difference[index] > peak.volts:
                peak = Peak(float(difference[index]), device.name, float(time[index]), (first, second))
    return peak
