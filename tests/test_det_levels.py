"""DET level and deck tests"""

import re

import numpy as np
import pytest

from bench import det as det_bench
from bench import det_hold, levels, runner
from eurypa import det
from eurypa.errors import MeasurementError

POINTS = [(corner, vdd) for corner, table in det_bench.GAIN_DB.items() for vdd in table]


def envelope(line):
    """(time, value) pairs of a PWL source line, with {vddl} taken as 1."""
    words = re.search(r"pwl\((.*)\)$", line)[1].replace("{vddl}", "1").split()
    values = [float(word[:-1]) * 1e-9 if word.endswith("n") else float(word) for word in words]
    return np.array(values[0::2]), np.array(values[1::2])


def test_typical_levels():
    # 13.72 dB of gain puts -8 dBm out at -21.72 dBm in and +2 dBm out, with 13.49 dB, at -11.49 dBm in
    assert det_bench.levels_dbm("tt", 2.5).tolist() == list(np.arange(-22.0, -10.0))


@pytest.mark.parametrize("corner, vdd", POINTS)
def test_levels_cover_the_window_with_their_margin(corner, vdd):
    powers = det_bench.levels_dbm(corner, vdd)
    low_gain, high_gain = det_bench.gains_db(corner, vdd)
    low, high = det.WINDOW_DBM
    assert np.diff(powers) == pytest.approx(np.ones(len(powers) - 1))
    assert np.all(powers == np.round(powers))
    assert -16.0 in powers

    # both ends are bracketed with the margin, and neither end level could go
    assert powers[0] + low_gain <= low - det_bench.MARGIN_DB
    assert powers[-1] + high_gain >= high + det_bench.MARGIN_DB
    assert powers[1] + low_gain > low - det_bench.MARGIN_DB
    assert powers[-2] + high_gain < high + det_bench.MARGIN_DB

    # eight or more levels lie inside the window, with the gain taken linearly between the ends
    gain = np.interp(powers, [powers[0], powers[-1]], [low_gain, high_gain])
    assert np.count_nonzero((powers + gain >= low) & (powers + gain <= high)) >= det.LEAST_LEVELS


def test_corners_and_supplies_differ():
    # ff_cold has about 4 dB more gain than ss_hot, and the gain rises with VCC
    assert det_bench.levels_dbm("ss_hot", 2.5)[0] - det_bench.levels_dbm("ff_cold", 2.5)[0] == pytest.approx(4.0)
    low = det_bench.gains_db("tt", 2.375)[0]
    middle = det_bench.gains_db("tt", 2.4375)[0]
    assert low < middle < det_bench.gains_db("tt", 2.5)[0]


def test_unknown_corner_supply_or_temperature_fails():
    with pytest.raises(MeasurementError, match="nokit_corner"):
        det_bench.levels_dbm("nokit_corner", 2.5)
    with pytest.raises(MeasurementError, match="2.7 V"):
        det_bench.levels_dbm("tt", 2.7)
    with pytest.raises(MeasurementError, match="85 C"):
        det_bench.levels_dbm("ss_hot", 2.375, 85.0)
    with pytest.raises(MeasurementError, match="nokit_corner"):
        det_hold.pump_level_dbm("nokit_corner")


def test_pump_toggle_near_each_corners_ip1db():
    assert det_hold.pump_level_dbm("tt") == -7.0
    assert det_hold.pump_level_dbm("ss_hot") == -4.0
    assert det_hold.pump_level_dbm("ff_cold") == -9.0


def test_holds_at_the_ends_of_the_det_levels():
    powers = det_bench.levels_dbm("ss_hot", 2.375)
    readings = {reading.name: reading for reading in det_hold.corner_timeline("ss_hot", 2.375)}
    assert readings["lowest level held"].drive_dbm == powers[0]
    assert readings["highest level held"].drive_dbm == powers[-1]
    held = readings["lowest level held"].stop - readings["lowest level"].stop
    assert held == pytest.approx((det_hold.LONG_HOLD - 1) * det_bench.LEVEL_TIME)


@pytest.mark.parametrize("readings", [det_bench.timeline(det_bench.levels_dbm("tt", 2.5)),
                                      det_hold.corner_timeline("ff_cold", 2.625)])
def test_each_reading_holds_its_power_over_its_window(readings):
    time, volts = envelope(det_bench.envelope(readings))
    for reading in readings:
        # the whole analysed window lies on one flat piece of the envelope
        window = np.linspace(reading.stop - det_bench.ANALYSED_TIME, reading.stop, 50)
        assert np.allclose(np.interp(window, time, volts), levels.amplitude(reading.drive_dbm), rtol=1e-4), reading.name
    assert time[-1] == pytest.approx(readings[-1].stop)


def test_pump_is_off_only_for_the_pump_off_reading():
    readings = {reading.name: reading for reading in det_hold.corner_timeline("tt", 2.5)}
    time, volts = envelope(det_hold.pump_source(list(readings.values())))
    for name, expected in (("pump on before", 1.0), ("pump off", 0.0), ("pump on", 1.0), ("highest level held", 1.0)):
        stop = readings[name].stop
        window = np.linspace(stop - det_bench.ANALYSED_TIME, stop, 20)
        assert np.all(np.interp(window, time, volts) == expected), name


@pytest.fixture
def corner_files(tmp_path, monkeypatch):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib hbt_typ\n.temp 25\n.param vdd=2.5\n.param vddl=1.2\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text("* extracted cells\n")
    for name, value in (("CORNER", "tt"), ("PROCESS", "tt"), ("VDD", "2.5"), ("VDDL", "1.2"), ("TEMP", "25"),
                        ("DIR", tmp_path), ("HEADER", header), ("NETLIST", netlist)):
        monkeypatch.setenv(f"SIGNOFF_{name}", str(value))

    # stand in for the wiring reader and ngspice, keeping the deck
    decks = []

    def schematic_cells(bench, source, path):
        path.write_text(f"* schematic cells with wiring lumped from {source.name}\n")
        return path

    monkeypatch.setattr(runner, "write_schematic_cells", schematic_cells)
    monkeypatch.setattr(runner, "simulate", lambda bench, folder, text, outputs: decks.append((text, outputs)))
    return decks


@pytest.mark.parametrize("extracted, cells", [(False, "schematic_cells.sp"), (True, "cells.spice")])
def test_deck_of_each_view(corner_files, extracted, cells):
    det_bench.simulate(extracted)
    (text, outputs), = corner_files
    lines = text.splitlines()
    assert outputs == [det_bench.RAW]
    assert lines[0] == "* run at tt, 2.5 V, 25 C"
    assert lines[2].endswith(cells)
    assert (det_bench.SCHEMATIC_OPTIONS[0] in lines) != extracted
    assert det_bench.SAVED in lines
    stop = det_bench.timeline(det_bench.levels_dbm("tt", 2.5))[-1].stop
    assert f"tran 1p {stop * 1e9:.4f}n 0 1p" in lines


def test_hold_deck_runs_the_schematic(corner_files):
    det_hold.simulate()
    (text, outputs), = corner_files
    assert outputs == [det_hold.RAW]
    assert text.splitlines()[2].endswith("schematic_cells.sp")
    assert any(line.startswith("vpump pump_drive 0 pwl(") for line in text.splitlines())
    assert f"write {det_hold.RAW}" in text


@pytest.mark.parametrize("log, attempts", [
    ("Error: Transient op failed, timestep too small\nError: The operating point could not be simulated successfully.\n", 2),
    ("doAnalyses: TRAN:  Timestep too small\n", 1),
])
def test_only_a_failed_operating_point_is_run_again(tmp_path, monkeypatch, log, attempts):
    corner = runner.Corner("tt", "tt", 2.5, 1.2, 25.0, tmp_path, tmp_path / "header.spice", tmp_path / "cells.spice")
    corner.header.write_text(".param vdd=2.5\n")
    decks = []

    def simulate(bench, folder, text, outputs):
        decks.append(text)
        if len(decks) == 1:
            (folder / "run.log").write_text(log)
            raise runner.SimulationError("the run failed")

    monkeypatch.setattr(runner, "simulate", simulate)
    readings = det_bench.timeline(det_bench.levels_dbm("tt", 2.5))
    if attempts == 1:
        with pytest.raises(runner.SimulationError):
            det_bench.run("det", corner, "cells.sp", "det.sp", readings, det_bench.RAW)
    else:
        det_bench.run("det", corner, "cells.sp", "det.sp", readings, det_bench.RAW)
    assert len(decks) == attempts
    assert ".options sparse" not in decks[0].splitlines()
    assert (".options sparse" in decks[-1].splitlines()) == (attempts == 2)
