"""Production test limit tests"""

import numpy as np
import pytest

from doc import tester_limits
from eurypa import det
from eurypa.errors import MeasurementError

# square-law curve: DET in volts is 0.3 V at 0 dBm and doubles every 3.01 dB
CURVE = det.Curve(np.arange(-12.0, 8.0), 0.3 * 10 ** (np.arange(-12.0, 8.0) / 10))
INPUT = np.arange(-24.0, -7.0)


def square_law(output_dbm, error_db=0.0):
    return 0.3 * 10 ** ((output_dbm + error_db) / 10)


def test_true_reading_gives_true_gain_and_compression():
    output = INPUT + 14.0 - np.where(INPUT > -12, 0.1 * (INPUT + 12), 0.0)
    gain_read, gain_true, level, compression_read, compression_true = tester_limits.tester_reading(
        CURVE, INPUT, output, square_law(output))
    assert gain_read == pytest.approx(14.0, abs=1e-6)
    assert gain_true == pytest.approx(14.0)
    assert level == -12.0
    assert compression_read == pytest.approx(compression_true, abs=1e-6)


def test_over_reading_detector_reads_more_gain():
    output = INPUT + 10.0
    gain_read, gain_true, level, _, _ = tester_limits.tester_reading(CURVE, INPUT, output, square_law(output, 0.5))
    assert gain_read - gain_true == pytest.approx(0.5, abs=1e-3)
    assert level == -8.0


def test_part_that_never_reads_two_dbm():
    output = INPUT + 6.0
    assert tester_limits.tester_reading(CURVE, INPUT, output, square_law(output))[2:] == (None, None, None)


def test_post_log_without_levels_fails(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("det_error_db = 0.1\n")
    with pytest.raises(MeasurementError, match="no staircase levels"):
        tester_limits.det_levels(log)


def test_post_log_levels(tmp_path):
    log = tmp_path / "post.log"
    log.write_text("note: level 0: -24.00 dBm in, -10.318 dBm out, DET 137.22 mV\n"
                   "note: level 1: -23.00 dBm in, -9.320 dBm out, DET 145.11 mV\n")
    input_dbm, output_dbm, det_v = tester_limits.det_levels(log)
    assert list(input_dbm) == [-24.0, -23.0]
    assert det_v[1] == pytest.approx(0.14511)
