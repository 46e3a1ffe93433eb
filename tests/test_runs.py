"""Run folder tests"""

import pytest

from eurypa import runs
from eurypa.errors import MeasurementError

TITLES = {
    "tt": "* run at tt, 2.5 V, 25 C",
    "ss_hot": "* run at ss, 2.375 V, 85 C, res wcs, cap wcs, hbt wcs",
    "ff_cold": "* run at ff, 2.625 V, -20 C, res bcs, cap bcs, hbt bcs",
    "ss_cold_temp_25_vdd_2.625": "* run at ss, 2.625 V, 25 C, res wcs, cap wcs, hbt wcs",
}
POST_LOG = """gain_db = 13.7742
ip1db_dbm = -6.74743
note: vce_max_v 1.411 V on xdut.xpair.x34 (c-e), off pass, level 6, 2.89 ns
not printed: ip1db_off_dbm, because gain falls by at most 0.5 dB
pin_max_dbm = -3.50032
"""


def make_run(spec, name, files=("post.log",)):
    folder = spec / name
    folder.mkdir(parents=True)
    (folder / "run.sp").write_text(TITLES.get(name, "* run at tt, 2.5 V, 25 C") + "\n.end\n")
    for file in files:
        (folder / file).write_text(POST_LOG)
    return folder


def test_conditions_of_a_corner_deck():
    found = runs.parse_conditions(TITLES["ff_cold"])
    assert (found.process, found.vdd, found.temperature) == ("ff", 2.625, -20.0)
    assert not found.typical
    assert runs.parse_conditions(TITLES["tt"]).typical
    assert str(runs.parse_conditions(TITLES["ss_hot"])) == "ss, 2.375 V, 85 C"


def test_a_deck_without_conditions_raises():
    with pytest.raises(MeasurementError, match="does not name a process"):
        runs.parse_conditions("eurypa small-signal gain and stability")


def test_figures_pass_over_notes_and_reasons():
    assert runs.parse_figures(POST_LOG) == {"gain_db": 13.7742, "ip1db_dbm": -6.74743, "pin_max_dbm": -3.50032}


def test_a_figure_without_a_number_raises():
    with pytest.raises(MeasurementError, match="not a figure with a number"):
        runs.parse_figures("gain_db = high\n")


def test_runs_in_corner_order_without_samples(tmp_path):
    spec = tmp_path / "spec" / "det"
    for name in ("ff_cold", "ss_cold_temp_25_vdd_2.625", "tt", "ss_hot"):
        make_run(spec, name)
    make_run(spec, "tt_sample_3", files=())
    found, skipped = runs.find_runs(tmp_path, "det", "post.log")
    assert [run.name for run in found] == ["tt", "ss_hot", "ss_cold_temp_25_vdd_2.625", "ff_cold"]
    assert skipped == ["skipped det/tt_sample_3: a mismatch sample without post.log"]
    assert [run.label for run in found] == ["tt", "ss_hot", "ss_cold at 2.625 V", "ff_cold"]


def test_a_corner_without_its_file_raises(tmp_path):
    spec = tmp_path / "spec" / "smallsig"
    make_run(spec, "tt")
    make_run(spec, "ss_hot", files=())
    with pytest.raises(MeasurementError, match="ss_hot holds no post.log"):
        runs.find_runs(tmp_path, "smallsig", "post.log")


def test_a_missing_bench_raises(tmp_path):
    with pytest.raises(MeasurementError, match="holds no compression bench"):
        runs.find_runs(tmp_path, "compression", "on.raw")


def test_source_of_the_cells(tmp_path):
    extracted, schematic, lumped = (tmp_path / name for name in ("extracted", "schematic", "lumped"))
    for folder in (extracted, schematic, lumped):
        folder.mkdir()
    (extracted / "cells.spice").write_text("* The cells of bench det\n* eurypa_bias, extracted by Magic\n.subckt eurypa_bias IREF\n")
    (schematic / "cells.spice").write_text("* The cells of bench det\n.subckt eurypa_bias IREF\n")
    # a command bench that simulated schematic cells beside the extracted netlist it was handed
    (lumped / "cells.spice").write_text((extracted / "cells.spice").read_text())
    (lumped / "schematic_cells.sp").write_text("* schematic cells with wiring lumped from cells.spice\n")
    assert runs.source_of(extracted) == "extracted core"
    assert runs.source_of(schematic) == "schematic core"
    assert runs.source_of(lumped) == "schematic core with the drawn wiring"


def test_figure_log_of_a_plain_deck_or_a_command(tmp_path):
    spec = tmp_path / "spec" / "det"
    plain, command = make_run(spec, "tt"), make_run(spec, "ss_hot", files=("command.log",))
    assert runs.figure_log(plain).name == "post.log" and runs.figure_log(command).name == "command.log"
    found, _ = runs.find_runs(tmp_path, "det", runs.FIGURE_LOGS)
    assert [run.name for run in found] == ["tt", "ss_hot"]
    with pytest.raises(MeasurementError, match="neither post.log nor command.log"):
        runs.figure_log(make_run(spec, "ff_cold", files=()))


def test_a_sample_at_typical_conditions_is_not_the_typical_run(tmp_path):
    typical = runs.Conditions("tt", 2.5, 25.0)
    sample = runs.Run("det", "tt_sample_7", tmp_path, typical)
    nominal = runs.Run("det", "tt_temp_25_vdd_2.5", tmp_path, typical)
    assert (sample.sample, sample.typical, sample.label) == (True, False, "tt sample 7")
    assert (nominal.sample, nominal.typical, nominal.label) == (False, True, "tt at 2.5 V")
