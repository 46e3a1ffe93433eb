"""Post script tests on synthetic run folders"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest
from scipy.optimize import brentq

from bench import compression as compression_post
from bench import smallsig as smallsig_post
from eurypa import figures, rawfile

ROOT = Path(__file__).resolve().parents[1]
F0 = 60e9
LEVELS_DBM = np.array([-20.0, -11, -10, -9, -8, -7, -6, -5, -4, -3])
FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")

RUN_DECK = """\
* run at tt, 2.5 V, 25 C
.lib /nowhere/cornerHBT.lib hbt_typ
.include cells.spice
vvcc vcc 0 2.5
vvddl vddl 0 1.2
xdut srcp srcn outp outn vcc vddl 0 eurypa
.control
write on.raw all
.endc
.end
"""

CELLS = """\
* The cells of bench compression
.subckt eurypa inp inn outp outn vcc vddl vss
xq1 c1 b e vss npn13G2 Nx=1
xq2 c2 b e vss npn13G2 Nx=1
xm1 vss g vss vss sg13_lv_nmos w=1u l=0.13u
.ends
"""

# each pass: gain and phase against input power, supply current, and the largest Vce and lv voltage of each level
PASSES = {
    "on": {"gain": 12 - (LEVELS_DBM + 20) / 14.5, "phase": -0.3 * (LEVELS_DBM + 20),
           "current_ma": [20, 21, 30, 22, 23, 24, 25, 26, 27, 28],
           "vce": [1.0, 1.1, 1.0, 1.2, 1.1, 1.0, 1.3, 1.45, 1.9, 2.0], "vlv": [0.5] * 7 + [1.1, 1.6, 1.6]},
    "off": {"gain": 12 - (LEVELS_DBM + 20) / 11.5, "phase": np.zeros(10), "current_ma": [40] * 10,
            "vce": [1.0, 1.0, 1.4, 1.0, 1.0] + [1.8] * 5, "vlv": [0.5] * 4 + [1.0] + [1.7] * 5},
    "test": {"gain": np.full(10, 12.0), "phase": np.zeros(10), "current_ma": [41] * 10,
             "vce": [1.0] * 9 + [1.35], "vlv": [0.5] * 9 + [1.25]},
}

EXPECTED = {
    "gain_db": 12.0, "ip1db_dbm": -5.5, "op1db_dbm": 5.5, "ampm_deg": 4.35,
    "ip1db_off_dbm": -8.5, "op1db_off_dbm": 2.5, "ip1db_delta_db": 3.0, "gain_off_db": 12.0,
    "pdc_mw": 2.625 * 30 + 1.26 * 0.5, "vce_max_v": 1.45, "vlv_max_v": 1.25, "vce_overdrive_v": 2.0, "pin_max_dbm": -3.0,
    "pin_overdrive_dbm": 4.0,
}


def overdrive_pass(vce, seed=7):
    """The overdrive pass: +4 dBm from 0.1 ns to 0.5 ns, with a given Vce over its analysed end."""
    time = uneven_time(0.5e-9, seed)
    angle = 2 * np.pi * F0 * time + 0.3
    carrier = np.sqrt(8 * 100 * 1e-3 * 10 ** 0.4) / 2 * np.cos(angle) * (time > 0.1e-9)
    collector = np.where(time > 0.3e-9, vce, 3.0)
    return {
        "time": time, "v(srcp)": carrier, "v(srcn)": -carrier, "v(outp)": np.full(len(time), 1.5),
        "v(outn)": np.full(len(time), 1.5), "i(vvcc)": np.full(len(time), -30e-3), "i(vvddl)": np.full(len(time), -0.5e-3),
        "v(xdut.e)": np.full(len(time), 0.2), "v(xdut.c1)": 0.2 + collector, "v(xdut.c2)": np.full(len(time), 1.2),
        "v(xdut.b)": np.full(len(time), 0.9), "v(xdut.g)": np.full(len(time), 0.5),
    }


def uneven_time(stop, seed):
    steps = np.random.default_rng(seed).uniform(0.5e-12, 1e-12, int(stop / 0.5e-12) + 10)
    time = np.concatenate([[0.0], np.cumsum(steps)])
    return np.append(time[time < stop], stop)


def transient(settings, seed):
    """One pass of the stepped drive: each level held 0.4 ns from 0.1 ns, its last 0.2 ns analysed."""
    time = uneven_time(4.1e-9, seed)
    level = np.clip(np.floor((time - 0.1e-9) / 0.4e-9), 0, 9).astype(int)
    level_start = 0.1e-9 + 0.4e-9 * level
    settling = ((time > level_start + 5e-12) & (time < level_start + 0.2e-9 - 5e-12)) | (time < 0.1e-9 - 5e-12)

    # step the drive in 10 ps ramps at the start of each level, as a PWL envelope does
    ramp = np.clip((time - level_start) / 10e-12, 0, 1)
    previous = np.maximum(level - 1, 0)

    def stepped(values):
        return values[previous] + (values[level] - values[previous]) * ramp

    # drive the source and the output
    source = stepped(np.sqrt(8 * 100 * 1e-3 * 10 ** (LEVELS_DBM / 10)))
    output = stepped(np.sqrt(2 * 100 * 1e-3 * 10 ** ((LEVELS_DBM + settings["gain"]) / 10)))
    angle = 2 * np.pi * F0 * time + 0.3
    carrier = source / 2 * np.cos(angle)
    outgoing = output / 2 * np.cos(angle + stepped(np.radians(settings["phase"])))

    # draw the supplies with a 2f0 ripple, and stress the devices hard only while a level settles
    ripple = 1e-3 * np.cos(2 * angle)
    collector = np.where(settling, 3.0, np.array(settings["vce"])[level])
    gate = np.where(settling, 3.0, np.array(settings["vlv"])[level])
    return {
        "time": time,
        "v(srcp)": carrier, "v(srcn)": -carrier,
        "v(outp)": 1.5 + outgoing, "v(outn)": 1.5 - outgoing,
        "i(vvcc)": -1e-3 * stepped(np.array(settings["current_ma"], dtype=float)) + ripple,
        "i(vvddl)": np.full(len(time), -0.5e-3),
        "v(xdut.e)": np.full(len(time), 0.2), "v(xdut.c1)": 0.2 + collector, "v(xdut.c2)": np.full(len(time), 1.2),
        "v(xdut.b)": np.full(len(time), 0.9), "v(xdut.g)": gate,
    }


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    (tmp_path / "run.sp").write_text(RUN_DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    for seed, (name, settings) in enumerate(PASSES.items()):
        rawfile.write(tmp_path / f"{name}.raw", [rawfile.Plot("Transient Analysis", transient(settings, seed))])
    rawfile.write(tmp_path / "over.raw", [rawfile.Plot("Transient Analysis", overdrive_pass(1.9))])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.625")
    monkeypatch.setenv("SIGNOFF_VDDL", "1.26")
    return tmp_path


def printed(text):
    """{name: value} of the figure lines; every other line must hold no '='."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line)
        if match:
            assert match[1] not in found, f"{match[1]} printed twice"
            found[match[1]] = float(match[2])
        else:
            assert "=" not in line, line
    return found


def test_figure_lines():
    assert figures.line("gain_db", 12.345678) == "gain_db = 12.3457"
    assert figures.line("pdc_mw", 7.5e-5) == "pdc_mw = 7.5e-05"
    with pytest.raises(ValueError, match="finite"):
        figures.line("gain_db", float("nan"))
    with pytest.raises(ValueError, match="figure name"):
        figures.line("gain db", 1.0)


def test_level_of_a_time():
    assert [compression_post.level_at(time) for time in (0.3e-9, 0.5e-9, 0.7e-9, 0.9e-9, 4.1e-9)] == [0, 0, 1, 1, 9]


def test_compression_figures(run_folder, capsys):
    compression_post.measure()
    output = capsys.readouterr().out
    print(output)
    found = printed(output)

    assert set(found) == set(EXPECTED)
    for name, value in EXPECTED.items():
        assert found[name] == pytest.approx(value, abs=2e-3), name
    assert re.search(r"(?m)^not printed: ip1db_test_dbm, because TEST high pass", output)
    assert re.search(r"(?m)^note: vce_max_v 1.45 V on xdut.xq1 \(c-e\), on pass, level 7", output)
    assert re.search(r"(?m)^note: vlv_max_v 1.25 V on xdut.xm1 .* test pass, level 9", output)


def test_compression_without_compression(run_folder, capsys):
    settings = dict(PASSES["on"], gain=np.full(10, 12.0))
    rawfile.write(run_folder / "on.raw", [rawfile.Plot("Transient Analysis", transient(settings, 7))])
    compression_post.measure()
    output = capsys.readouterr().out
    found = printed(output)

    # the missing figures are named on their own line, and the rest still print
    for name in ("ip1db_dbm", "op1db_dbm", "ampm_deg", "ip1db_delta_db"):
        assert name not in found
    assert re.search(r"(?m)^not printed: ip1db_dbm, op1db_dbm, ampm_deg, because pump on pass: gain falls by at most", output)
    assert found["ip1db_off_dbm"] == pytest.approx(-8.5, abs=2e-3)
    assert found["gain_db"] == pytest.approx(12.0, abs=2e-3)

    # every level of the pump-on pass now counts for stress
    assert found["vce_max_v"] == pytest.approx(2.0, abs=1e-9)
    assert found["vlv_max_v"] == pytest.approx(1.6, abs=1e-9)


def test_nominal_supply_runs_without_the_stress_only_passes(run_folder, monkeypatch, capsys):
    # below the highest supply the TEST-high and overdrive passes are not simulated, and say so
    (run_folder / "test.raw").unlink()
    (run_folder / "over.raw").unlink()
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    compression_post.measure()
    output = capsys.readouterr().out
    found = printed(output)
    assert set(found) == set(EXPECTED) - {"vce_overdrive_v", "ip1db_test_dbm", "pin_overdrive_dbm"}
    assert found["pdc_mw"] == pytest.approx(2.5 * 30 + 1.2 * 0.5, abs=2e-3)
    # without the TEST-high pass the pump-on pass sets both stress figures
    assert found["vce_max_v"] == pytest.approx(1.45, abs=1e-9)
    assert found["vlv_max_v"] == pytest.approx(1.1, abs=1e-9)
    assert re.search(r"(?m)^not printed: vce_overdrive_v, ip1db_test_dbm, pin_overdrive_dbm, because the TEST-high", output)
    assert compression_post.passes_at(2.5) == ("on", "off")
    assert compression_post.passes_at(2.625) == ("on", "off", "test", "over")


def test_highest_supply_needs_every_pass(run_folder):
    (run_folder / "over.raw").unlink()
    with pytest.raises(SystemExit):
        figures.run(compression_post.measure)


def test_missing_raw_file_exits_non_zero(run_folder):
    (run_folder / "test.raw").unlink()
    done = subprocess.run([sys.executable, "-m", "bench.compression", "measure"], cwd=ROOT, capture_output=True, text=True)
    print(done.stderr)
    assert done.returncode == 1
    assert done.stdout == ""
    assert len(done.stderr.strip().splitlines()) == 1
    assert "test.raw" in done.stderr


@pytest.mark.parametrize("damage", ["garble", "truncate", "no vector", "no netlist", "no supply"])
def test_damaged_input_exits_non_zero(run_folder, monkeypatch, capsys, damage):
    if damage == "garble":
        (run_folder / "off.raw").write_bytes(b"\x00\x01 not a raw file\n")
    elif damage == "truncate":
        data = (run_folder / "on.raw").read_bytes()
        (run_folder / "on.raw").write_bytes(data[: len(data) // 2])
    elif damage == "no vector":
        vectors = transient(PASSES["test"], 2)
        del vectors["v(xdut.g)"]
        rawfile.write(run_folder / "test.raw", [rawfile.Plot("Transient Analysis", vectors)])
    elif damage == "no netlist":
        (run_folder / "cells.spice").unlink()
    else:
        monkeypatch.delenv("SIGNOFF_VDDL")
    with pytest.raises(SystemExit) as exit_status:
        figures.run(compression_post.measure)
    assert exit_status.value.code == 1
    captured = capsys.readouterr()
    print(captured.err)
    assert len(captured.err.strip().splitlines()) == 1


# a behavioural limiter simulated by ngspice, with the bench's timing, node names and supply sources

LIMITER_DECK = """\
limiter with the compression bench's timing
.param vsat=1.17
.include cells.spice
vamp amp 0 pwl({envelope})
bsrcp srcp 0 v = 0.5*v(amp)*cos(2*pi*60e9*time + 0.3)
bsrcn srcn 0 v = -0.5*v(amp)*cos(2*pi*60e9*time + 0.3)
blimit limited 0 v = 2*vsat*tanh(4*(v(srcp)-v(srcn))/(2*vsat))
rfilter limited filtered 10
cfilter filtered 0 0.1p
boutp outp 0 v = 1.5 + 0.5*v(filtered)
boutn outn 0 v = 1.5 - 0.5*v(filtered)
rload outp outn 100
vvcc vcc 0 2.5
rvcc vcc 0 100
vvddl vddl 0 1.2
rvddl vddl 0 2.4k
ve e 0 0.2
vb b 0 0.9
xdut outp outn e b vddl core
.control
tran 0.5p 4.1n
write on.raw all
alterparam vsat=0.8
reset
tran 0.5p 4.1n
write off.raw all
alterparam vsat=5
reset
tran 0.5p 4.1n
write test.raw all
alterparam vsat=1.17
reset
tran 0.5p 0.5n
write over.raw all
.endc
.end
"""

LIMITER_CELLS = """\
.subckt npn13G2 c b e bn nx=1
r1 c e 1meg
.ends
.subckt sg13_lv_nmos d g s b w=1u l=1u
r1 d s 1meg
.ends
.subckt core cp cn e b vddl
xq1 cp b e 0 npn13G2 nx=1
xq2 cn b e 0 npn13G2 nx=1
xm1 0 vddl 0 0 sg13_lv_nmos w=1u l=0.13u
.ends
"""


def limiter_gain_db(input_dbm, vsat):
    """Transducer gain of the limiter and its RC filter at 60 GHz, from the fundamental of the tanh."""
    angle = np.linspace(0, 2 * np.pi, 4096, endpoint=False)
    source = np.sqrt(8 * 100 * 1e-3 * 10 ** (input_dbm / 10))
    fundamental = 2 * np.mean(2 * vsat * np.tanh(4 * source * np.cos(angle) / (2 * vsat)) * np.cos(angle))
    fundamental /= abs(1 + 2j * np.pi * 60e9 * 10 * 0.1e-12)
    return 10 * np.log10((fundamental ** 2 / 200) / (source ** 2 / 800))


def test_compression_on_ngspice_output(tmp_path, monkeypatch, capsys):
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    amplitudes = np.sqrt(8 * 100 * 1e-3 * 10 ** (LEVELS_DBM / 10))
    envelope = [f"0 {amplitudes[0]:.9g}"]
    for level in range(1, 10):
        start = 0.1e-9 + 0.4e-9 * level
        envelope += [f"{start:.9g} {amplitudes[level - 1]:.9g}", f"{start + 10e-12:.9g} {amplitudes[level]:.9g}"]
    (tmp_path / "run.sp").write_text(LIMITER_DECK.format(envelope=" ".join(envelope)))
    (tmp_path / "cells.spice").write_text(LIMITER_CELLS)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr

    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "2.5")
    monkeypatch.setenv("SIGNOFF_VDDL", "1.2")
    compression_post.measure()
    output = capsys.readouterr().out
    print(output)
    found = printed(output)

    # solve the limiter's own law for each pump state
    for suffix, vsat in (("", 1.17), ("_off", 0.8)):
        reference = limiter_gain_db(-20.0, vsat)
        ip1db = brentq(lambda power: limiter_gain_db(power, vsat) - (reference - 1), -20, 10)
        assert found[f"ip1db{suffix}_dbm"] == pytest.approx(ip1db, abs=0.02)
        assert found[f"op1db{suffix}_dbm"] == pytest.approx(ip1db + reference - 1, abs=0.02)
    assert found["gain_db"] == pytest.approx(limiter_gain_db(-20.0, 1.17), abs=0.01)
    assert found["ampm_deg"] < 0.01
    assert "ip1db_test_dbm" not in found
    assert found["pdc_mw"] == pytest.approx(2.5 ** 2 / 100 * 1e3 + 1.2 ** 2 / 2.4e3 * 1e3, rel=1e-6)
    assert found["vlv_max_v"] == pytest.approx(1.2, abs=1e-9)


# small-signal bench

FREQUENCY = np.linspace(1e9, 200e9, 200)


def mode_two_ports(frequency):
    """A stable DM two-port and a CM two-port whose input reflection peaks at 150 GHz."""
    stable = np.zeros((len(frequency), 2, 2), dtype=complex)
    stable[:, 0, 0], stable[:, 0, 1], stable[:, 1, 0], stable[:, 1, 1] = 0.2, 0.05, 2.0, 0.3
    peaking = stable.copy()
    peaking[:, 0, 0] = 0.95 - 0.6 * np.abs(frequency - 150e9) / 150e9
    peaking[:, 1, 1] = 0.8
    return stable, peaking


def single_ended(differential, common):
    root = 1 / np.sqrt(2)
    transform = np.array([[root, -root, 0, 0], [0, 0, root, -root], [root, root, 0, 0], [0, 0, root, root]])
    mixed = np.zeros((len(differential), 4, 4), dtype=complex)
    mixed[:, 0:2, 0:2], mixed[:, 2:4, 2:4] = differential, common
    return transform.T @ mixed @ transform


def hand_k_and_mu(s):
    s11, s12, s21, s22 = s[:, 0, 0], s[:, 0, 1], s[:, 1, 0], s[:, 1, 1]
    determinant = s11 * s22 - s12 * s21
    k = (1 - abs(s11) ** 2 - abs(s22) ** 2 + abs(determinant) ** 2) / (2 * abs(s12 * s21))
    mu = (1 - abs(s11) ** 2) / (abs(s22 - determinant * np.conj(s11)) + abs(s12 * s21))
    return k, mu


def write_sp(path, s):
    vectors = {"frequency": FREQUENCY.astype(complex)}
    vectors |= {f"s_{row + 1}_{column + 1}": s[:, row, column] for row in range(4) for column in range(4)}
    rawfile.write(path, [rawfile.Plot("SP Analysis", vectors)])


def test_smallsig_figures(tmp_path, monkeypatch, capsys):
    stable, peaking = mode_two_ports(FREQUENCY)
    write_sp(tmp_path / "sp_on.raw", single_ended(stable, peaking))
    write_sp(tmp_path / "sp_off.raw", single_ended(peaking, stable))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    smallsig_post.main()
    output = capsys.readouterr().out
    print(output)
    found = printed(output)

    # work the expected figures by hand over each band
    k_band, mu_band = FREQUENCY <= 120e9, FREQUENCY <= 200e9
    expected = {}
    for suffix, modes in (("", {"dm": stable, "cm": peaking}), ("_off", {"dm": peaking, "cm": stable})):
        for mode, two_port in modes.items():
            k, mu = hand_k_and_mu(two_port)
            expected[f"k_min_{mode}{suffix}"] = k[k_band].min()
            expected[f"mu_min_{mode}{suffix}"] = mu[mu_band].min()
            expected[f"mu_min_{mode}{suffix}_ghz"] = FREQUENCY[mu_band][np.argmin(mu[mu_band])] / 1e9
    assert set(found) == set(expected)
    for name, value in expected.items():
        assert found[name] == pytest.approx(value, rel=1e-5), name

    # the CM peak at 150 GHz lies outside the K band but inside the mu band
    assert found["mu_min_cm_ghz"] == pytest.approx(150, abs=1)
    assert found["mu_min_dm"] > 1 and found["mu_min_dm_off"] < 1


def test_smallsig_missing_file_exits_non_zero(tmp_path, monkeypatch, capsys):
    stable, peaking = mode_two_ports(FREQUENCY)
    write_sp(tmp_path / "sp_on.raw", single_ended(stable, peaking))
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    with pytest.raises(SystemExit) as exit_status:
        figures.run(smallsig_post.main)
    assert exit_status.value.code == 1
    assert capsys.readouterr().out == ""


def test_overdrive_pass_sets_the_overdrive_figure(run_folder, capsys):
    rawfile.write(run_folder / "over.raw", [rawfile.Plot("Transient Analysis", overdrive_pass(2.2))])
    compression_post.measure()
    output = capsys.readouterr().out
    found = printed(output)
    assert found["vce_overdrive_v"] == pytest.approx(2.2, abs=2e-3)
    assert found["vce_max_v"] == pytest.approx(1.45, abs=2e-3)
    assert re.search(r"(?m)^note: vce_overdrive_v 2.2 V on xdut.xq1 \(c-e\), overdrive pass,", output)


def test_missing_overdrive_pass_exits_non_zero(run_folder):
    (run_folder / "over.raw").unlink()
    done = subprocess.run([sys.executable, "-m", "bench.compression", "measure"], cwd=ROOT, capture_output=True, text=True,
                          env={"SIGNOFF_DIR": str(run_folder), "SIGNOFF_VDD": "2.625", "SIGNOFF_VDDL": "1.26", "PATH": ""})
    assert done.returncode == 1
    assert "over.raw" in done.stderr
