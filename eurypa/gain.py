"""Transducer gain"""

import numpy as np

from eurypa.errors import MeasurementError

Z0_DIFFERENTIAL = 100.0

# PA-input model of bench/parts.sp
PA_LOAD_OHM = 100.0
PA_LOAD_FARAD = 50e-15

# balun of bench/parts.sp, a 100 pH primary and two 25 pH secondary halves
BALUN_Q = 15
BALUN_Q_HZ = 60e9
BALUN_PRIMARY_H = 100e-12
BALUN_HALF_H = 25e-12
BALUN_K = 0.8
BALUN_HALVES_K = 0.99
BALUN_PIN_FARAD = 2e-15


def reflection(impedance, z0=Z0_DIFFERENTIAL):
    impedance = np.asarray(impedance, dtype=complex)
    return (impedance - z0) / (impedance + z0)


def pa_load_impedance(frequency, resistance=PA_LOAD_OHM, capacitance=PA_LOAD_FARAD):
    """Differential impedance of a resistor between the pins with a capacitor from each pin to ground."""
    half = resistance / 2 / (1 + 2j * np.pi * np.asarray(frequency, dtype=float) * resistance / 2 * capacitance)
    return 2 * half


def windings(frequency, primary_h, secondary_h, mutual_h, primary_ohm, secondary_ohm, shunt_farad=0.0, z0=Z0_DIFFERENTIAL):
    """S of two coupled windings with series loss and a capacitor across each, N x 2 x 2."""
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    z = np.empty((len(omega), 2, 2), dtype=complex)
    z[:, 0, 0] = primary_ohm + 1j * omega * primary_h
    z[:, 1, 1] = secondary_ohm + 1j * omega * secondary_h
    z[:, 0, 1] = z[:, 1, 0] = 1j * omega * mutual_h
    y = np.linalg.inv(z) + 1j * (omega * shunt_farad)[:, None, None] * np.eye(2)
    unit = np.eye(2)
    return (unit - z0 * y) @ np.linalg.inv(unit + z0 * y)


def balun(frequency):
    """Differential two-port of the benches' balun, with its loss fixed at its 60 GHz Q as in the deck."""
    omega_q = 2 * np.pi * BALUN_Q_HZ
    secondary_h = 2 * BALUN_HALF_H * (1 + BALUN_HALVES_K)
    mutual_h = 2 * BALUN_K * np.sqrt(BALUN_PRIMARY_H * BALUN_HALF_H)
    return windings(frequency, BALUN_PRIMARY_H, secondary_h, mutual_h, omega_q * BALUN_PRIMARY_H / BALUN_Q,
                    2 * omega_q * BALUN_HALF_H / BALUN_Q, BALUN_PIN_FARAD / 2)


def cascade(first, second):
    """S of two N x 2 x 2 two-ports in a chain, with one reference impedance."""
    a, b = _two_port(first), _two_port(second)
    loop = 1 - a[:, 1, 1] * b[:, 0, 0]
    s = np.empty(np.broadcast_shapes(a.shape, b.shape), dtype=complex)
    s[:, 0, 0] = a[:, 0, 0] + a[:, 0, 1] * a[:, 1, 0] * b[:, 0, 0] / loop
    s[:, 0, 1] = a[:, 0, 1] * b[:, 0, 1] / loop
    s[:, 1, 0] = a[:, 1, 0] * b[:, 1, 0] / loop
    s[:, 1, 1] = b[:, 1, 1] + b[:, 1, 0] * b[:, 0, 1] * a[:, 1, 1] / loop
    return s


def transducer_gain(s, gamma_source=0.0, gamma_load=0.0):
    """Power into the load over the power available from the source."""
    s = _two_port(s)
    gamma_source = np.broadcast_to(np.asarray(gamma_source, dtype=complex), len(s))
    gamma_load = np.broadcast_to(np.asarray(gamma_load, dtype=complex), len(s))
    if np.any(np.abs(gamma_source) >= 1) or np.any(np.abs(gamma_load) >= 1):
        raise MeasurementError("a source or load reflection reaches 1, so it is not a passive termination")
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    loop = (1 - s11 * gamma_source) * (1 - s22 * gamma_load) - s12 * s21 * gamma_source * gamma_load
    return np.abs(s21) ** 2 * (1 - np.abs(gamma_source) ** 2) * (1 - np.abs(gamma_load) ** 2) / np.abs(loop) ** 2


def bench_gain_db(frequency, differential):
    """Transducer gain of the differential two-port from the balun's 100 ohm source into the PA-input model."""
    gamma_load = reflection(pa_load_impedance(frequency))
    return db(transducer_gain(cascade(balun(frequency), differential), 0.0, gamma_load))


def db(power_ratio):
    return 10 * np.log10(np.asarray(power_ratio, dtype=float))


def _two_port(s):
    s = np.asarray(s, dtype=complex)
    if s.ndim != 3 or s.shape[1:] != (2, 2):
        raise MeasurementError(f"a two-port needs one 2 x 2 matrix a frequency, not {s.shape}")
    return s
