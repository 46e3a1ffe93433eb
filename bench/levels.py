"""Drive levels of the stepped benches"""

import numpy as np

from eurypa.errors import MeasurementError

FIRST_LEVEL = 0.1e-9
LEVEL_TIME = 0.4e-9
RAMP = 10e-12
REFERENCE_DBM = -20.0
LEVELS = 10
BELOW_DB = 3.0
STEP_DB = 1.0
SOURCE_OHM = 100.0

# Pump-off IP1dB of the extracted core in dBm, the centre of each corner's levels, by frequency
# in GHz. The sign-off corners' figures come from their compression and band runs at the corner's
# own supply; those of the two crossings that run the compression bench are estimated from their
# gain and OP1dB.
IP1DB_OFF_DBM = {
    60: {"tt": -6.7, "ss_hot": -3.8, "ss_cold": -5.6, "ff_cold": -9.1, "slow_cold_high": -5.5, "fast_hot_low": -7.5},
    57: {"tt": -7.3, "ss_hot": -4.9, "ss_cold": -6.5, "ff_cold": -8.9},
    64: {"tt": -5.1, "ss_hot": -2.0, "ss_cold": -3.8, "ff_cold": -7.5},
}


def levels_dbm(corner, gigahertz=60):
    """The reference level, then nine levels 1 dB apart from 3 dB below the corner's pump-off IP1dB."""
    table = IP1DB_OFF_DBM.get(gigahertz)
    if table is None:
        raise MeasurementError(f"no levels are placed at {gigahertz} GHz")
    if corner not in table:
        raise MeasurementError(f"no levels are placed for the corner {corner} at {gigahertz} GHz; "
                               f"add its pump-off IP1dB to IP1DB_OFF_DBM in bench/levels.py")
    first = np.round(2 * (table[corner] - BELOW_DB)) / 2
    return np.concatenate([[REFERENCE_DBM], first + STEP_DB * np.arange(LEVELS - 1)])


def amplitude(dbm):
    """Open-circuit differential peak of the 100 ohm source for an available power."""
    return np.sqrt(8 * SOURCE_OHM * 1e-3 * 10 ** (np.asarray(dbm, dtype=float) / 10))


def windows(count=LEVELS):
    """(start, stop) of the analysed second half of each level."""
    return [(FIRST_LEVEL + (level + 0.5) * LEVEL_TIME, FIRST_LEVEL + (level + 1) * LEVEL_TIME) for level in range(count)]


def held(name, node, holds, start=FIRST_LEVEL):
    """A PWL source that holds each (power, end time) from the end of the one before, reached by a short ramp."""
    points = [(0.0, 0.0), (start, 0.0)]
    for (power, stop), volts in zip(holds, amplitude([power for power, _ in holds])):
        points += [(start + RAMP, volts), (stop, volts)]
        start = stop
    pairs = " ".join(f"{time * 1e9:.4f}n {volts:.5f}" for time, volts in points)
    return f"{name} {node} 0 pwl({pairs})"


def envelope(name, node, powers_dbm):
    """A PWL source that holds each power for one level time."""
    stops = FIRST_LEVEL + LEVEL_TIME * (1 + np.arange(len(powers_dbm)))
    return held(name, node, list(zip(powers_dbm, stops)))
