"""Transducer gain tests"""

import numpy as np
import pytest

from eurypa import gain
from eurypa.errors import MeasurementError

FREQUENCY = np.linspace(1e9, 200e9, 200)
Z0 = 100.0


def constant(values, points=len(FREQUENCY)):
    """N copies of a two-port given as S11, S12, S21, S22."""
    s = np.zeros((points, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = values
    return s


def series(impedance, z0=Z0):
    """S of an impedance in series between the ports."""
    impedance = np.asarray(impedance, dtype=complex)
    return constant((impedance / (impedance + 2 * z0), 2 * z0 / (impedance + 2 * z0),
                     2 * z0 / (impedance + 2 * z0), impedance / (impedance + 2 * z0)), np.size(impedance))


def test_matched_terminations_give_s21_squared():
    s = constant((0.3 + 0.2j, 0.05, 2.0 - 1.0j, -0.4j))
    np.testing.assert_allclose(gain.transducer_gain(s), 5.0)


def test_conjugate_source_on_a_unilateral_two_port():
    # a conjugate source match removes the input mismatch, so G = |S21|^2 / (1 - |S11|^2)
    s = constant((0.5, 0.0, 2.0, 0.0))
    np.testing.assert_allclose(gain.transducer_gain(s, gamma_source=0.5), 4 / 0.75)


@pytest.mark.parametrize("source_ohm, load_ohm, impedance", [(100, 100, 30 + 40j), (25, 300, 10 - 80j), (60, 60, 0)])
def test_series_impedance_against_circuit_theory(source_ohm, load_ohm, impedance):
    # power into R_L over the available power of the source is 4 R_S R_L / |R_S + Z + R_L|^2
    expected = 4 * source_ohm * load_ohm / abs(source_ohm + impedance + load_ohm) ** 2
    found = gain.transducer_gain(series([impedance]), gain.reflection(source_ohm, Z0), gain.reflection(load_ohm, Z0))
    assert found[0] == pytest.approx(expected)


def test_cascade_with_a_thru_changes_nothing():
    s = constant((0.3 + 0.2j, 0.05, 2.0 - 1.0j, -0.4j))
    thru = constant((0, 1, 1, 0))
    np.testing.assert_allclose(gain.cascade(thru, s), s, atol=1e-15)
    np.testing.assert_allclose(gain.cascade(s, thru), s, atol=1e-15)


def test_cascade_of_series_impedances_adds_them():
    first, second = np.array([20 + 30j]), np.array([5 - 70j])
    np.testing.assert_allclose(gain.cascade(series(first), series(second)), series(first + second), atol=1e-15)


def test_lossless_windings_conserve_power():
    s = gain.windings(FREQUENCY, 100e-12, 100e-12, 80e-12, 0.0, 0.0, 1e-15)
    np.testing.assert_allclose(np.conj(np.swapaxes(s, 1, 2)) @ s, np.broadcast_to(np.eye(2), s.shape), atol=1e-12)


def test_tight_large_windings_pass_the_signal():
    # a 1:1 transformer of nearly unity coupling and large reactance is close to a thru
    s = gain.windings(np.array([60e9]), 10e-9, 10e-9, 0.99999 * 10e-9, 0.0, 0.0)
    assert gain.transducer_gain(s)[0] == pytest.approx(1.0, abs=1e-3)


def test_pa_load_impedance():
    assert gain.pa_load_impedance(np.array([0.0]))[0] == pytest.approx(100.0)
    frequency = 60e9
    half = 1 / (1 / 50 + 2j * np.pi * frequency * 50e-15)
    assert gain.pa_load_impedance(np.array([frequency]))[0] == pytest.approx(2 * half)


def test_the_bench_terminations_are_passive():
    thru = constant((0, 1, 1, 0))
    found = gain.bench_gain_db(FREQUENCY, thru)
    assert np.all(found < 0)


@pytest.mark.parametrize("gamma_source, gamma_load", [(1.0, 0.0), (0.0, -1.2)])
def test_active_terminations_raise(gamma_source, gamma_load):
    with pytest.raises(MeasurementError, match="not a passive termination"):
        gain.transducer_gain(constant((0, 0, 1, 0)), gamma_source, gamma_load)


def test_wrong_shape_raises():
    with pytest.raises(MeasurementError, match="2 x 2"):
        gain.transducer_gain(np.zeros((5, 4, 4)))
