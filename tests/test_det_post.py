"""DET, DET hold and DET curve tests on synthetic runs"""

import re
import sys

import numpy as np
import pytest

from bench import det as det_bench
from bench import det_curve, det_hold
from eurypa import det, rawfile
from eurypa.errors import MeasurementError
from test_post_scripts import uneven_time

FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")
CORNER, VDD = "tt", 2.5
GAIN_DB = det_bench.gains_db(CORNER, VDD)[0]


def law(output_dbm):
    """DET of the synthetic detector: 0.1 V plus a square law."""
    return 0.1 + 0.4 * 10 ** ((output_dbm - 2) / 10)


def synthetic_run(path, readings, gain_db=GAIN_DB, det_offset_db=0.0, pump_step_db=0.3, late_settle_v=0.0):
    """A run of a timeline on the synthetic detector, its first level at the lowest drive reading late_settle_v high."""
    time = uneven_time(readings[-1].stop + 0.05e-9, 3)

    # step each envelope in a 10 ps ramp after the end of the reading before, as the deck's PWL does
    corners, source, output, detector = [0.0], [0.0], [0.0], [law(-40.0)]
    start = det_bench.FIRST
    for reading in readings:
        gain = gain_db - (pump_step_db if reading.name == "pump off" else 0.0)
        level = law(reading.drive_dbm + gain + det_offset_db)
        if reading.name in ("level 0", "lowest level"):
            level += late_settle_v
        corners += [start + 10e-12, reading.stop]
        source += [np.sqrt(8 * 100 * 1e-3 * 10 ** (reading.drive_dbm / 10))] * 2
        output += [np.sqrt(2 * 100 * 1e-3 * 10 ** ((reading.drive_dbm + gain) / 10))] * 2
        detector += [level] * 2
        start = reading.stop
    source, output, detector = (np.interp(time, corners, values) for values in (source, output, detector))
    angle = 2 * np.pi * det_bench.FREQUENCY * time
    vectors = {"time": time, "v(srcp)": source / 2 * np.cos(angle), "v(srcn)": -source / 2 * np.cos(angle),
               "v(outp)": output / 2 * np.cos(angle), "v(outn)": -output / 2 * np.cos(angle), "v(det)": detector}
    rawfile.write(path, [rawfile.Plot("Transient Analysis", vectors)])


def det_run(folder, **changes):
    synthetic_run(folder / det_bench.RAW, det_bench.timeline(det_bench.levels_dbm(CORNER, VDD)), **changes)


def hold_run(folder, **changes):
    synthetic_run(folder / det_hold.RAW, det_hold.corner_timeline(CORNER, VDD), **changes)


@pytest.fixture
def curve_file(tmp_path, monkeypatch):
    power = np.linspace(-12, 8, 41)
    path = tmp_path / "curve.csv"
    det.write_curve(path, det.Curve(power, law(power)))
    monkeypatch.setattr(det_bench, "CURVE", path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_CORNER", CORNER)
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_TEMP", "25")
    return path


def figures_of(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.fullmatch, text.splitlines()) if match}


def test_detector_on_its_curve(tmp_path, curve_file, capsys):
    det_run(tmp_path)
    det_bench.measure()
    found = figures_of(capsys.readouterr().out)
    assert found["det_error_db"] == pytest.approx(0.0, abs=0.01)
    assert found["det_low_v"] == pytest.approx(law(-8), rel=1e-3)
    assert found["det_high_v"] == pytest.approx(law(2), rel=1e-3)


def test_detector_reading_high_by_a_known_offset(tmp_path, curve_file, capsys):
    det_run(tmp_path, det_offset_db=1.5)
    det_bench.measure()
    assert figures_of(capsys.readouterr().out)["det_error_db"] == pytest.approx(1.5, abs=0.02)


def test_measure_argument_reads_the_run_without_simulating(tmp_path, curve_file, capsys, monkeypatch):
    det_run(tmp_path, det_offset_db=-0.7)
    monkeypatch.setattr(sys, "argv", ["det", "measure"])
    monkeypatch.setattr(det_bench, "simulate", lambda extracted: pytest.fail("measure must not simulate"))
    det_bench.main()
    assert figures_of(capsys.readouterr().out)["det_error_db"] == pytest.approx(0.7, abs=0.02)


@pytest.mark.parametrize("gain_change_db", [-1.0, 1.0])
def test_gain_off_the_table_leaves_an_end_of_the_window_unreached(tmp_path, curve_file, gain_change_db):
    # 1 dB less gain leaves +2 dBm above the highest level, 1 dB more leaves -8 dBm below the lowest
    det_run(tmp_path, gain_db=GAIN_DB + gain_change_db)
    with pytest.raises(MeasurementError, match="would be extrapolated"):
        det_bench.measure()


def test_settled_detector_and_a_known_pump_step(tmp_path, curve_file, capsys):
    hold_run(tmp_path)
    det_hold.measure()
    found = figures_of(capsys.readouterr().out)
    assert found["det_settle_db"] == pytest.approx(0.0, abs=0.01)
    assert found["det_pump_db"] == pytest.approx(0.3, abs=0.01)
    assert found["det_pump_error_db"] == pytest.approx(0.0, abs=0.01)


def test_pump_step_of_the_other_sign(tmp_path, curve_file, capsys):
    hold_run(tmp_path, pump_step_db=-0.5)
    det_hold.measure()
    found = figures_of(capsys.readouterr().out)
    assert found["det_pump_db"] == pytest.approx(-0.5, abs=0.01)
    assert found["det_pump_error_db"] == pytest.approx(0.0, abs=0.01)


def test_unsettled_lowest_level_is_seen(tmp_path, curve_file, capsys):
    hold_run(tmp_path, late_settle_v=0.01)
    det_hold.measure()
    found = figures_of(capsys.readouterr().out)

    # the curve's slope in dB per neper of DET is 10 / ln 10 * DET / (DET - 0.1)
    held = law(det_bench.levels_dbm(CORNER, VDD)[0] + GAIN_DB)
    slope = 10 / np.log(10) * held / (held - 0.1)
    assert found["det_settle_db"] == pytest.approx(slope * np.log((held + 0.01) / held), rel=0.01)


def test_drive_that_disagrees_with_the_timeline_raises(tmp_path, curve_file):
    det_run(tmp_path)
    plot = rawfile.read_plot(tmp_path / det_bench.RAW, "time")
    vectors = {name: plot[name] for name in ("time", "v(srcn)", "v(outp)", "v(outn)", "v(det)")}
    vectors["v(srcp)"] = 2 * plot["v(srcp)"]
    rawfile.write(tmp_path / det_bench.RAW, [rawfile.Plot("Transient Analysis", vectors)])
    with pytest.raises(MeasurementError, match="disagree"):
        det_bench.measure()


def test_run_that_stops_early_raises(tmp_path, curve_file):
    readings = det_bench.timeline(det_bench.levels_dbm(CORNER, VDD))
    synthetic_run(tmp_path / det_bench.RAW, readings[:-1])
    with pytest.raises(MeasurementError, match="before the"):
        det_bench.measure()


def test_missing_hold_run_fails(tmp_path, curve_file):
    det_run(tmp_path)
    with pytest.raises(MeasurementError, match="det_hold.raw"):
        det_hold.measure()


def test_curve_from_a_typical_run(tmp_path, monkeypatch, capsys):
    synthetic_run(tmp_path / det_bench.RAW, det_bench.timeline(det_curve.curve_levels()))
    output = tmp_path / "curve.csv"
    monkeypatch.setattr(sys, "argv", ["det_curve", "--run", str(tmp_path), "--output", str(output)])
    det_curve.main()
    curve = det.read_curve(output)

    # the curve holds the synthetic law and reaches 3 dB past each end of the window
    np.testing.assert_allclose(curve.det_v, law(curve.pout_dbm), rtol=1e-3)
    assert curve.pout_dbm[0] <= det.WINDOW_DBM[0] - det_curve.EXTRA_DB
    assert curve.pout_dbm[-1] >= det.WINDOW_DBM[1] + det_curve.EXTRA_DB
    assert "schematic cells" in output.read_text()
