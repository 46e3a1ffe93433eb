"""Compression and AM-PM tests"""

import numpy as np
import pytest
from scipy.optimize import brentq

from eurypa import compression
from eurypa.compression import NoCompressionError
from eurypa.errors import MeasurementError

# -20 dBm for AM-PM and nine levels 1 dB apart around IP1dB
LEVELS_DBM = np.array([-20.0, -11, -10, -9, -8, -7, -6, -5, -4, -3])


def rapp_gain_db(input_dbm, gain_db=12.0, saturation_dbm=6.0, smoothness=2.0):
    """Rapp law for power: Pout = G Pin / (1 + (G Pin / Psat)^p)^(1/p), p the smoothness."""
    ratio = 10 ** ((np.asarray(input_dbm) + gain_db - saturation_dbm) / 10)
    return gain_db - 10 / smoothness * np.log10(1 + ratio ** smoothness)


def test_power_conventions():
    # 1 V peak open circuit behind 100 ohm offers 1.25 mW, and 1 V peak across 100 ohm takes 5 mW
    assert compression.available_power_dbm(1.0) == pytest.approx(10 * np.log10(1.25), abs=1e-9)
    assert compression.load_power_dbm(1.0) == pytest.approx(10 * np.log10(5.0), abs=1e-9)
    assert compression.available_power_dbm(2.0, r_source=50.0) == pytest.approx(10 * np.log10(10.0), abs=1e-9)


def test_phase_is_taken_against_the_source_and_unwrapped():
    source = np.exp(1j * np.radians([10.0, 100.0, -170.0]))
    output = np.exp(1j * np.radians([10.0 + 178, 100.0 + 179, -170.0 + 181]))
    _, _, phase = compression.levels(source, 3 * output)
    assert phase - phase[0] == pytest.approx([0.0, 1.0, 3.0], abs=1e-9)


def test_rapp_compression_point():
    gain = rapp_gain_db(LEVELS_DBM)
    ip1db, op1db = compression.compression_point(LEVELS_DBM, gain)

    # solve the law itself for 1 dB below its gain at -20 dBm
    target = gain[0] - 1
    expected = brentq(lambda power: rapp_gain_db(power) - target, -20, 10)
    print(f"Rapp IP1dB {ip1db:.4f} dBm against {expected:.4f} dBm")
    assert ip1db == pytest.approx(expected, abs=0.02)
    assert op1db == pytest.approx(expected + target, abs=0.02)


def test_straight_lines_give_exact_figures():
    # PCHIP keeps straight data straight, so these figures are exact
    gain = 12.0 - (LEVELS_DBM + 20) / 14.5
    phase = -0.3 * (LEVELS_DBM + 20)
    result = compression.measure(LEVELS_DBM, LEVELS_DBM + gain, phase)
    assert result.small_signal_gain_db == pytest.approx(12.0)
    assert result.ip1db_dbm == pytest.approx(-5.5, abs=1e-9)
    assert result.op1db_dbm == pytest.approx(-5.5 + 11.0, abs=1e-9)
    assert result.ampm_deg == pytest.approx(0.3 * 14.5, abs=1e-9)


def test_expansion_before_compression():
    gain = np.array([10.0, 10.2, 10.5, 10.6, 10.3, 9.8, 9.4, 9.0, 8.5, 8.0])
    ip1db, op1db = compression.compression_point(LEVELS_DBM, gain)

    # 1 dB below the -20 dBm gain is level 7; 1 dB below the peak would lie near -6.5 dBm
    assert ip1db == pytest.approx(-5.0, abs=1e-9)
    assert op1db == pytest.approx(4.0, abs=1e-9)


def test_first_crossing_is_taken():
    gain = np.array([10.0, 10.0, 9.5, 8.8, 9.2, 9.6, 9.0, 8.0, 7.0, 6.0])
    ip1db, _ = compression.compression_point(LEVELS_DBM, gain)
    assert -10.0 < ip1db < -9.0


@pytest.mark.parametrize("gain", [np.full(10, 12.0), 12.0 - np.linspace(0, 0.9, 10), 12.0 + np.linspace(0, 2, 10)])
def test_no_compression_raises(gain):
    with pytest.raises(NoCompressionError, match="never 1 dB below"):
        compression.compression_point(LEVELS_DBM, gain)


@pytest.mark.parametrize("sign", [1, -1])
def test_am_pm_magnitude_for_either_sign(sign):
    # phase law of 5 degrees per dB of gain compression, or its mirror
    gain = rapp_gain_db(LEVELS_DBM)
    phase = sign * 0.5 * (gain - gain[0]) * 10
    result = compression.measure(LEVELS_DBM, LEVELS_DBM + gain, phase)

    # the law gives 5 degrees at IP1dB, where gain is 1 dB down
    assert result.ampm_deg > 0
    assert result.ampm_deg == pytest.approx(5.0, abs=0.05)


@pytest.mark.parametrize("phase, expected", [
    ([0, 1, 3, 1, -2, -5, -2, 0, 1, 20], 5.0),
    ([0, -1, -3, -1, 2, 5, 2, 0, -1, -20], 5.0),
    ([0, 1, -5, 1, 2, 3, 2, 0, 1, 20], 5.0),
    ([0, -1, 5, -1, -2, -3, -2, 0, -1, -20], 5.0),
    ([0, 1, 2, 1, 2, 3, 2, 0, 4, -20], 4.0),
])
def test_am_pm_picks_the_largest_magnitude_up_to_ip1db(phase, expected):
    # gain crosses 1 dB down exactly at level 8, so level 9 is beyond IP1dB
    gain = np.array([10.0, 10, 10, 10, 10, 10, 9.8, 9.4, 9.0, 8.0])
    ip1db, _ = compression.compression_point(LEVELS_DBM, gain)
    assert ip1db == pytest.approx(LEVELS_DBM[8])
    assert compression.am_pm(LEVELS_DBM, np.array(phase, dtype=float), ip1db) == pytest.approx(expected)


def test_am_pm_includes_the_interpolated_phase_at_ip1db():
    gain = np.array([10.0, 10, 10, 10, 10, 10, 9.8, 9.4, 9.2, 8.6])
    phase = np.array([0.0, 0, 0, 0, 0, 0, 0, 0, 0, 10])
    ip1db, _ = compression.compression_point(LEVELS_DBM, gain)
    assert LEVELS_DBM[8] < ip1db < LEVELS_DBM[9]
    assert 0 < compression.am_pm(LEVELS_DBM, phase, ip1db) < 10


def test_levels_must_rise():
    with pytest.raises(MeasurementError, match="must rise"):
        compression.compression_point(LEVELS_DBM[::-1], np.linspace(12, 8, 10))


@pytest.mark.parametrize("ip1db, below, above", [(-5.5, 6, 3), (-9.5, 2, 7), (-4.5, 7, 2)])
def test_bracket_holds_with_two_levels_each_side(ip1db, below, above):
    # a sweep whose gain falls 1 dB at the chosen point
    gain = 12.0 - np.clip(LEVELS_DBM - ip1db + 1, 0, None)
    found, _ = compression.compression_point(LEVELS_DBM, gain)
    assert found == pytest.approx(ip1db, abs=0.1)
    compression.check_bracket(LEVELS_DBM, found, "synthetic sweep")
    print(f"IP1dB {found:.2f} dBm with {below} levels below and {above} above passes")


@pytest.mark.parametrize("ip1db, text", [(-3.5, "8 levels below it and 1 above"), (-10.5, "1 levels below it and 8 above"),
                                         (-2.0, "9 levels below it and 0 above")])
def test_bracket_fails_with_fewer_than_two_levels_on_a_side(ip1db, text):
    # the reference level at -20 dBm does not count as a level below
    with pytest.raises(MeasurementError, match=text) as error:
        compression.check_bracket(LEVELS_DBM, ip1db, "pump on pass")
    print(error.value)
    assert "pump on pass" in str(error.value)
    assert "bench/levels.py" in str(error.value)


def test_bracket_of_a_synthetic_sweep_past_its_levels():
    # a pump that lifts IP1dB to -3.4 dBm leaves one level above it
    gain = 12.0 - np.clip(LEVELS_DBM + 4.4, 0, None)
    ip1db, _ = compression.compression_point(LEVELS_DBM, gain)
    assert ip1db == pytest.approx(-3.4, abs=0.1)
    with pytest.raises(MeasurementError, match="1 above"):
        compression.check_bracket(LEVELS_DBM, ip1db)
