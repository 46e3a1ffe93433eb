"""Command bench runner tests"""

import os
import stat

import pytest

from bench import runner
from eurypa import rawfile


def fake_ngspice(folder, script):
    """An ngspice on PATH that runs a shell script in place of a simulation."""
    program = folder / "bin" / "ngspice"
    program.parent.mkdir()
    program.write_text("#!/bin/sh\n" + script)
    program.chmod(program.stat().st_mode | stat.S_IXUSR)
    return f"{program.parent}{os.pathsep}{os.environ['PATH']}"


def corner(tmp_path, name="ss_hot"):
    header = tmp_path / "header.spice"
    header.write_text("* ss\n.lib models.lib hbt_wcs\n.temp 85\n.param vdd=2.375\n.param vddl=1.14\n")
    return runner.Corner(name, "ss", 2.375, 1.14, 85.0, tmp_path, header, tmp_path / "cells.spice")


def test_missing_output_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'no analysis run'\n"))
    with pytest.raises(runner.SimulationError, match="wrote no off.raw"):
        runner.simulate("test", tmp_path / "run", "* deck\n", ["off.raw"])


def test_failed_simulation_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo 'doAnalyses: TRAN:  Timestep too small'\ntouch on.raw\n"))
    with pytest.raises(runner.SimulationError, match="Timestep too small"):
        runner.simulate("test", tmp_path / "run", "* deck\n", ["on.raw"])


def test_exit_status_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "touch on.raw\nexit 3\n"))
    with pytest.raises(runner.SimulationError, match="exit status 3"):
        runner.simulate("test", tmp_path / "run", "* deck\n", ["on.raw"])


def test_old_output_is_removed_first(tmp_path, monkeypatch):
    # a raw file left by an earlier run must not pass for this one's
    (tmp_path / "run").mkdir()
    (tmp_path / "run" / "on.raw").write_text("old")
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "echo done\n"))
    with pytest.raises(runner.SimulationError, match="wrote no on.raw"):
        runner.simulate("test", tmp_path / "run", "* deck\n", ["on.raw"])


def test_garbled_output_fails_when_read(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", fake_ngspice(tmp_path, "printf 'Title: eurypa\\nNo. Variables: x\\n' > on.raw\n"))
    runner.simulate("test", tmp_path / "run", "* deck\n", ["on.raw"])
    with pytest.raises(rawfile.RawFileError):
        rawfile.read_plot(tmp_path / "run" / "on.raw", "time")


def test_deck_sets_the_corner_after_the_bench(tmp_path):
    deck = runner.deck(corner(tmp_path), tmp_path / "cells.spice", "model.sp", ["venv env 0 1"],
                       ["tran 1p 1n", "write on.raw"]).splitlines()
    assert deck[0] == "* run at ss, 2.375 V, 85 C"
    body = deck.index(f".include {runner.ROOT / 'bench' / 'model.sp'}")
    assert deck.index(f".include {tmp_path / 'cells.spice'}") < body
    assert deck.index(".param vdd=2.375") > body and deck.index(".param vddl=1.14") > body
    assert deck.index("venv env 0 1") > deck.index(".param vddl=1.14")
    assert deck[deck.index(".control") + 1:deck.index(".endc")] == ["tran 1p 1n", "write on.raw"]
    assert deck[-1] == ".end"


def test_corner_from_the_environment(tmp_path, monkeypatch):
    for name, value in {"CORNER": "ff_cold", "PROCESS": "ff", "VDD": "2.625", "VDDL": "1.26", "TEMP": "-20",
                        "DIR": str(tmp_path), "HEADER": "h.spice", "NETLIST": "n.spice"}.items():
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    found = runner.Corner.from_environment()
    assert (found.name, found.vdd, found.temp) == ("ff_cold", 2.625, -20.0)
    assert found.title == "* run at ff, 2.625 V, -20 C"
    monkeypatch.delenv("SIGNOFF_VDDL")
    with pytest.raises(runner.MeasurementError, match="SIGNOFF_VDDL"):
        runner.Corner.from_environment()
