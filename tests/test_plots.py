"""Datasheet plot helper tests"""

import numpy as np
import pytest

from doc import plots
from eurypa import det

# a square-law curve, DET = 0.2 V/mW times the output power
CURVE_DBM = np.arange(-12.0, 5.0)
CURVE = det.Curve(CURVE_DBM, 0.2 * 10 ** (CURVE_DBM / 10))

LOG = """Circuit: eurypa small-signal gain and stability
gain_min_db         =  1.233987e+01 at=  6.400000e+10
gain_max_db         =  1.465575e+01 at=  5.700000e+10
"""


def test_curve_error_of_levels_on_the_curve():
    # levels read 0.5 dB high, with the first and last DET off the ends of the curve
    output_dbm = np.array([-14.0, -10.0, -5.0, 0.0, 6.0])
    det_v = 0.2 * 10 ** ((output_dbm + 0.5) / 10)
    power, error = plots.curve_error_db(CURVE, output_dbm, det_v)
    np.testing.assert_allclose(power, [-10.0, -5.0, 0.0])
    np.testing.assert_allclose(error, 0.5, atol=1e-9)


def test_bench_gain_from_the_deck_log():
    assert plots.parse_bench_gain(LOG) == {"gain_min_db": pytest.approx(12.33987), "gain_max_db": pytest.approx(14.65575)}
    assert plots.parse_bench_gain("no measurements\n") == {}
