"""DET error tests"""

import numpy as np
import pytest

from eurypa import det
from eurypa.errors import MeasurementError

# a square-law curve, DET = 0.2 V/mW times the output power
CURVE_DBM = np.arange(-12.0, 5.0)
CURVE_V = 0.2 * 10 ** (CURVE_DBM / 10)
CURVE = det.Curve(CURVE_DBM, CURVE_V)

# twelve levels 1 dB apart, ten of them from -8 to +2 dBm
LEVELS_DBM = np.arange(-9.0, 3.0) + 0.25
ERRORS_DB = np.array([3.0, 0.1, -0.3, 0.2, 1.1, -0.4, 0.0, 0.5, -0.2, 0.3, 0.1, -3.0])


def det_for(power_dbm):
    return 0.2 * 10 ** (np.asarray(power_dbm) / 10)


@pytest.mark.parametrize("errors, expected", [
    (ERRORS_DB, 1.1),
    (-ERRORS_DB, 1.1),
    (ERRORS_DB[::-1], 1.1),
    (np.where(ERRORS_DB == -0.4, -1.3, ERRORS_DB), 1.3),
])
def test_largest_error_in_the_window(errors, expected):
    # each level reads the DET of a power off by its error; the end levels lie outside -8 to +2 dBm
    measured = det_for(LEVELS_DBM + errors)
    assert det.det_error_db(CURVE, LEVELS_DBM, measured) == pytest.approx(expected, abs=1e-9)


def test_window_ends_are_included():
    levels = np.linspace(-8, 2, 8)
    errors = np.array([0.7, 0, 0, 0, 0, 0, 0, 0.4])
    assert det.det_error_db(CURVE, levels, det_for(levels + errors)) == pytest.approx(0.7, abs=1e-9)
    assert det.det_error_db(CURVE, levels, det_for(levels + errors[::-1])) == pytest.approx(0.7, abs=1e-9)


def test_few_levels_in_the_window_raise():
    levels = np.array([-12.0, -10, -8, -6, -4, -2, 0, 2, 3, 4])
    with pytest.raises(MeasurementError, match="6 levels"):
        det.det_error_db(CURVE, levels, det_for(levels))


def test_det_outside_the_curve_raises():
    measured = det_for(LEVELS_DBM)
    measured[5] = CURVE_V[-1] * 1.5
    with pytest.raises(MeasurementError, match="outside"):
        det.det_error_db(CURVE, LEVELS_DBM, measured)


@pytest.mark.parametrize("power, volts", [
    ([-10.0, -9, -8, -7], [0.1, 0.2, 0.15, 0.3]),
    ([-10.0, -9, -9, -7], [0.1, 0.2, 0.25, 0.3]),
    ([-7.0, -8, -9, -10], [0.1, 0.2, 0.25, 0.3]),
])
def test_curve_that_is_not_monotonic_raises(power, volts):
    with pytest.raises(MeasurementError, match="not monotonic"):
        det.Curve(power, volts)


def test_curve_file_round_trip(tmp_path):
    path = tmp_path / "curve.csv"
    det.write_curve(path, CURVE, comments=["DET against output power at 60 GHz"])
    text = path.read_text()
    assert text.startswith("# DET against output power")
    assert "pout_dbm,det_v" in text
    read = det.read_curve(path)
    np.testing.assert_allclose(read.pout_dbm, CURVE_DBM)
    np.testing.assert_allclose(read.det_v, CURVE_V, rtol=1e-5)


def test_curve_file_with_comments(tmp_path):
    path = tmp_path / "curve.csv"
    path.write_text("# typical schematic\n\npout_dbm, det_v\n-8,0.1\n# middle\n0,0.3\n2,0.5\n")
    read = det.read_curve(path)
    assert read.pout_dbm.tolist() == [-8, 0, 2]
    assert read.det_v.tolist() == [0.1, 0.3, 0.5]


@pytest.mark.parametrize("text, message", [
    ("det_v,pout_dbm\n0.1,-8\n0.2,-6\n", "header"),
    ("pout_dbm,det_v\n-8,0.1\n-6,abc\n", "not two numbers"),
    ("pout_dbm,det_v\n-8,0.1,3\n", "not two numbers"),
    ("# nothing\n", "no DET curve"),
    ("pout_dbm,det_v\n-8,0.1\n-6,0.05\n", "not monotonic"),
])
def test_garbled_curve_file_raises(tmp_path, text, message):
    path = tmp_path / "curve.csv"
    path.write_text(text)
    with pytest.raises(MeasurementError, match=message):
        det.read_curve(path)


def test_missing_curve_file_raises(tmp_path):
    with pytest.raises(MeasurementError, match="absent.csv"):
        det.read_curve(tmp_path / "absent.csv")
