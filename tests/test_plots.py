"""Datasheet plot helper tests"""

import numpy as np
from doc import plots
from eurypa import det, rawfile

# a square-law curve, DET = 0.2 V/mW times the output power
CURVE_DBM = np.arange(-12.0, 5.0)
CURVE = det.Curve(CURVE_DBM, 0.2 * 10 ** (CURVE_DBM / 10))



def test_curve_error_of_levels_on_the_curve():
    # levels read 0.5 dB high, with the first and last DET off the ends of the curve
    output_dbm = np.array([-14.0, -10.0, -5.0, 0.0, 6.0])
    det_v = 0.2 * 10 ** ((output_dbm + 0.5) / 10)
    power, error = plots.curve_error_db(CURVE, output_dbm, det_v)
    np.testing.assert_allclose(power, [-10.0, -5.0, 0.0])
    np.testing.assert_allclose(error, 0.5, atol=1e-9)


def test_gain_curve_from_the_deck(tmp_path):
    # 0.5 V a side at the source and 2 V differential out is 12.04 dB, as the deck's own let reads it
    frequency = np.array([57e9, 60e9, 64e9])
    vectors = {"frequency": frequency.astype(complex), "v(srcp)": np.full(3, 0.5 + 0j), "v(srcn)": np.full(3, -0.5 + 0j),
               "v(outp)": np.full(3, 1j), "v(outn)": np.full(3, -1j)}
    rawfile.write(tmp_path / "gain_on.raw", [rawfile.Plot("AC Analysis", vectors)])
    read_frequency, gain_db = plots.bench_gain_db(tmp_path / "gain_on.raw")
    np.testing.assert_allclose(read_frequency, frequency)
    np.testing.assert_allclose(gain_db, 20 * np.log10(4.0))
