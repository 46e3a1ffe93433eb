"""Mixed-mode stability tests"""

import numpy as np
import pytest

from eurypa import stability
from eurypa.errors import MeasurementError

FREQUENCY = np.linspace(1e9, 200e9, 200)

# two-ports in the order S11, S12, S21, S22, with K and mu worked by hand
STABLE = (0.2, 0.05, 2.0, 0.3)
STABLE_K, STABLE_MU = 4.358, 0.96 / 0.408
UNSTABLE = (0.9, 0.2, 3.0, 0.8)
UNSTABLE_K, UNSTABLE_MU = -0.4356 / 1.2, 0.19 / 1.292


def two_port(values, points=len(FREQUENCY)):
    s = np.zeros((points, 2, 2), dtype=complex)
    s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1] = values
    return s


def single_ended(differential, common):
    """Four-port (INP, INN, OUTP, OUTN) whose pure modes are the given two-ports.

    The waves are a_d = (a_p - a_n) / sqrt(2) and a_c = (a_p + a_n) / sqrt(2) at each pair, with
    mixed-mode ports ordered DM in, DM out, CM in, CM out, so S_mm = M S M^T with M orthogonal.
    """
    root = 1 / np.sqrt(2)
    transform = np.array([[root, -root, 0, 0], [0, 0, root, -root], [root, root, 0, 0], [0, 0, root, root]])
    mixed = np.zeros((len(differential), 4, 4), dtype=complex)
    mixed[:, 0:2, 0:2], mixed[:, 2:4, 2:4] = differential, common
    return transform.T @ mixed @ transform


def uncoupled_halves(half):
    """INP to OUTP and INN to OUTN as two copies of one two-port, with no coupling between them."""
    s = np.zeros((len(half), 4, 4), dtype=complex)
    for row, column in np.ndindex(2, 2):
        s[:, 2 * row, 2 * column] = half[:, row, column]
        s[:, 2 * row + 1, 2 * column + 1] = half[:, row, column]
    return s


def test_hand_values():
    assert stability.rollett_k(two_port(STABLE))[0] == pytest.approx(STABLE_K)
    assert stability.mu(two_port(STABLE))[0] == pytest.approx(STABLE_MU)
    assert stability.delta(two_port(STABLE))[0] == pytest.approx(0.04)
    assert stability.rollett_k(two_port(UNSTABLE))[0] == pytest.approx(UNSTABLE_K)
    assert stability.mu(two_port(UNSTABLE))[0] == pytest.approx(UNSTABLE_MU)


@pytest.mark.parametrize("half, k, mu", [(STABLE, STABLE_K, STABLE_MU), (UNSTABLE, UNSTABLE_K, UNSTABLE_MU)])
def test_uncoupled_halves_show_the_half_in_both_modes(half, k, mu):
    # each mode of two equal uncoupled halves is the half itself, at 100 ohm DM and 25 ohm CM
    differential, common = stability.mixed_mode(FREQUENCY, uncoupled_halves(two_port(half)))
    np.testing.assert_allclose(differential, two_port(half), atol=1e-12)
    np.testing.assert_allclose(common, two_port(half), atol=1e-12)
    for mode in (differential, common):
        assert stability.rollett_k(mode)[0] == pytest.approx(k)
        assert stability.mu(mode)[0] == pytest.approx(mu)


@pytest.mark.parametrize("unstable_mode", ["cm", "dm"])
def test_instability_of_one_mode_shows_in_that_mode_only(unstable_mode):
    differential, common = (two_port(STABLE), two_port(UNSTABLE)) if unstable_mode == "cm" else (two_port(UNSTABLE), two_port(STABLE))
    found = dict(zip(("dm", "cm"), stability.mixed_mode(FREQUENCY, single_ended(differential, common))))
    np.testing.assert_allclose(found["dm"], differential, atol=1e-12)
    np.testing.assert_allclose(found["cm"], common, atol=1e-12)

    stable_mode = {"cm": "dm", "dm": "cm"}[unstable_mode]
    assert stability.least(FREQUENCY, stability.rollett_k(found[stable_mode]), (1e9, 120e9)).value > 1
    assert stability.least(FREQUENCY, stability.mu(found[stable_mode]), (1e9, 200e9)).value > 1
    assert stability.least(FREQUENCY, stability.rollett_k(found[unstable_mode]), (1e9, 120e9)).value < 1
    assert stability.least(FREQUENCY, stability.mu(found[unstable_mode]), (1e9, 200e9)).value < 1


@pytest.mark.parametrize("rising", [True, False])
def test_least_value_and_its_frequency(rising):
    values = np.linspace(1.5, 3.0, len(FREQUENCY))
    if not rising:
        values = values[::-1]
    found = stability.least(FREQUENCY, values, (1e9, 120e9))
    inside = FREQUENCY <= 120e9
    assert found.value == pytest.approx(values[inside].min())
    assert found.frequency == pytest.approx(FREQUENCY[inside][np.argmin(values[inside])])

    # a lower value outside the band is left out
    values[-1] = 0.1
    assert stability.least(FREQUENCY, values, (1e9, 120e9)).value == pytest.approx(values[inside].min())
    assert stability.least(FREQUENCY, values, (1e9, 200e9)).value == pytest.approx(0.1)


def test_band_ends_are_included():
    assert stability.least([1e9, 120e9, 121e9], [2.0, 1.1, 0.5], (1e9, 120e9)).value == pytest.approx(1.1)


def test_empty_band_raises():
    with pytest.raises(MeasurementError, match="no frequency point"):
        stability.least(FREQUENCY, np.ones(len(FREQUENCY)), (201e9, 300e9))


def test_wrong_shape_raises():
    with pytest.raises(MeasurementError):
        stability.mixed_mode(FREQUENCY, np.zeros((len(FREQUENCY), 2, 2)))
