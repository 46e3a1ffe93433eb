"""Pump and band-edge post script tests"""

import re

import numpy as np
import pytest

from bench import band as band_post
from bench import pump as pump_post
from eurypa import rawfile
from test_post_scripts import LEVELS_DBM, uneven_time

FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")


def stepped_pass(frequency, gain_db, pump_e, pump_p, pump_phase_deg=0.0, seed=0):
    """A stepped drive with a tone at the output and 2f0 tones at E and P of given peak amplitudes per level."""
    time = uneven_time(4.1e-9, seed)
    level = np.clip(np.floor((time - 0.1e-9) / 0.4e-9), 0, 9).astype(int)
    source = np.sqrt(8 * 100 * 1e-3 * 10 ** (LEVELS_DBM / 10))[level]
    output = np.sqrt(2 * 100 * 1e-3 * 10 ** ((LEVELS_DBM + gain_db) / 10))[level]
    angle = 2 * np.pi * frequency * time
    return {
        "time": time,
        "v(srcp)": source / 2 * np.cos(angle), "v(srcn)": -source / 2 * np.cos(angle),
        "v(outp)": output / 2 * np.cos(angle), "v(outn)": -output / 2 * np.cos(angle),
        "v(xdut.ei)": 0.25 + np.asarray(pump_e)[level] * np.cos(2 * angle),
        "v(xdut.pv)": 0.25 + np.asarray(pump_p)[level] * np.cos(2 * angle + np.radians(pump_phase_deg)),
    }


def figures_of(text):
    return {match[1]: float(match[2]) for match in map(FIGURE.fullmatch, text.splitlines()) if match}


def test_pump_cut_and_amplitudes(tmp_path, monkeypatch, capsys):
    gain = 12 - (LEVELS_DBM + 20) / 14.5
    ramp = np.linspace(0.01, 0.1, 10)
    on = stepped_pass(60e9, gain, ramp, 3 * ramp, pump_phase_deg=-40)
    off = stepped_pass(60e9, gain, ramp, 3 * ramp / np.array([10] * 5 + [4] + [10] * 4), seed=1)
    rawfile.write(tmp_path / "pump_on.raw", [rawfile.Plot("Transient Analysis", on)])
    rawfile.write(tmp_path / "pump_off.raw", [rawfile.Plot("Transient Analysis", off)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    pump_post.measure()
    found = figures_of(capsys.readouterr().out)

    # the least cut over the levels around IP1dB is the one level cut by 4 only
    assert found["pump_cut_db"] == pytest.approx(20 * np.log10(4), abs=0.01)
    assert found["pump_phase_deg"] == pytest.approx(-40, abs=0.2)
    ip1db = -5.5
    assert found["pump_p_mv"] == pytest.approx(3e3 * np.interp(ip1db, LEVELS_DBM, ramp), rel=5e-3)


def test_band_edges_use_their_own_frequency(tmp_path, monkeypatch, capsys):
    for gigahertz, (on_gain, off_gain) in {57: (14.5, 11.5), 64: (11.5, 14.5)}.items():
        for name, slope in (("on", on_gain), ("off", off_gain)):
            vectors = stepped_pass(gigahertz * 1e9, 12 - (LEVELS_DBM + 20) / slope, np.zeros(10), np.zeros(10))
            rawfile.write(tmp_path / f"band{gigahertz}_{name}.raw", [rawfile.Plot("Transient Analysis", vectors)])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    band_post.measure()
    found = figures_of(capsys.readouterr().out)
    assert found["ip1db_delta_57_db"] == pytest.approx(3.0, abs=0.01)
    assert found["ip1db_delta_64_db"] == pytest.approx(-3.0, abs=0.01)
    assert found["gain_57_db"] == pytest.approx(12.0, abs=0.01)
