"""DET bench post script tests"""

import re

import numpy as np
import pytest

from bench import det as det_post
from eurypa import det, rawfile
from test_post_scripts import uneven_time

FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")
GAIN_DB = 16.0


def law(output_dbm):
    """DET of the synthetic detector: 0.1 V plus a square law."""
    return 0.1 + 0.4 * 10 ** ((output_dbm - 2) / 10)


def synthetic_run(folder, det_offset_db=0.0, pump_step_db=0.3, late_settle_v=0.0):
    readings = det_post.timeline()
    time = uneven_time(readings[-1].stop + 0.05e-9, 3)
    source = np.zeros_like(time)
    output = np.zeros_like(time)
    detector = np.zeros_like(time)
    start = det_post.FIRST
    for reading in readings:
        inside = (time >= start) & (time <= reading.stop + 1e-13)
        gain = GAIN_DB - (pump_step_db if reading.name == "pump off" else 0.0)
        amplitude = np.sqrt(8 * 100 * 1e-3 * 10 ** (reading.drive_dbm / 10))
        source[inside] = amplitude
        output[inside] = np.sqrt(2 * 100 * 1e-3 * 10 ** ((reading.drive_dbm + gain) / 10))
        detector[inside] = law(reading.drive_dbm + gain + det_offset_db)
        if reading.name == "level 0":
            detector[inside] += late_settle_v
        start = reading.stop
    angle = 2 * np.pi * det_post.FREQUENCY * time
    vectors = {"time": time, "v(srcp)": source / 2 * np.cos(angle), "v(srcn)": -source / 2 * np.cos(angle),
               "v(outp)": output / 2 * np.cos(angle), "v(outn)": -output / 2 * np.cos(angle), "v(det)": detector}
    rawfile.write(folder / det_post.RAW, [rawfile.Plot("Transient Analysis", vectors)])


@pytest.fixture
def curve_file(tmp_path, monkeypatch):
    power = np.linspace(-12, 4, 33)
    path = tmp_path / "curve.csv"
    det.write_curve(path, det.Curve(power, law(power)))
    monkeypatch.setattr(det_post, "CURVE", path)
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    return path


def figures_of(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.fullmatch, text.splitlines()) if match}


def test_detector_on_its_curve(tmp_path, curve_file, capsys):
    synthetic_run(tmp_path)
    det_post.main()
    found = figures_of(capsys.readouterr().out)
    assert found["det_error_db"] == pytest.approx(0.0, abs=0.01)
    assert found["det_low_v"] == pytest.approx(law(-8), rel=1e-3)
    assert found["det_high_v"] == pytest.approx(law(2), rel=1e-3)
    assert found["det_settle_db"] == pytest.approx(0.0, abs=0.01)
    assert found["det_pump_db"] == pytest.approx(0.3, abs=0.01)
    assert found["det_pump_error_db"] == pytest.approx(0.0, abs=0.01)


def test_detector_reading_high_by_a_known_offset(tmp_path, curve_file, capsys):
    synthetic_run(tmp_path, det_offset_db=1.5)
    det_post.main()
    assert figures_of(capsys.readouterr().out)["det_error_db"] == pytest.approx(1.5, abs=0.02)


def test_unsettled_lowest_level_is_seen(tmp_path, curve_file, capsys):
    synthetic_run(tmp_path, late_settle_v=0.01)
    det_post.main()
    found = figures_of(capsys.readouterr().out)
    # the curve's slope in dB per neper of DET is 10 / ln 10 * DET / (DET - 0.1)
    held = law(-26 + GAIN_DB)
    slope = 10 / np.log(10) * held / (held - 0.1)
    assert found["det_settle_db"] == pytest.approx(slope * np.log((held + 0.01) / held), rel=0.01)


def test_drive_that_disagrees_with_the_timeline_raises(tmp_path, curve_file):
    synthetic_run(tmp_path)
    plot = rawfile.read_plot(tmp_path / det_post.RAW, "time")
    vectors = {name: plot[name] for name in ("time", "v(srcn)", "v(outp)", "v(outn)", "v(det)")}
    vectors["v(srcp)"] = 2 * plot["v(srcp)"]
    rawfile.write(tmp_path / det_post.RAW, [rawfile.Plot("Transient Analysis", vectors)])
    with pytest.raises(ValueError, match="disagree"):
        det_post.main()
