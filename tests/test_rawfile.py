"""Raw file reader tests"""

import shutil
import subprocess

import numpy as np
import pytest

from eurypa import rawfile
from eurypa.rawfile import RawFileError

RC_DECK = """\
rc low-pass for the raw file reader
v1 in 0 dc 0 sin(0 1 1g) ac 1
r1 in out 1k
c1 out 0 1p
xload out 0 divider
.subckt divider top bottom
r2 top mid 1meg
r3 mid bottom 1meg
.ends
.control
set filetype={filetype}
tran 10p 2n
ac dec 5 1meg 10g
write rc.raw tran1.all ac1.all
.endc
.end
"""

SP_DECK = """\
series resistor between two ports
v1 p1 0 dc 0 ac 1 portnum 1 z0 50
v2 p2 0 dc 0 ac 1 portnum 2 z0 50
r1 p1 p2 50
.control
sp lin 3 1g 3g
write sp.raw all
.endc
.end
"""


def run_ngspice(folder, deck):
    """Run ngspice on a deck; a missing ngspice fails the test."""
    assert shutil.which("ngspice"), "ngspice is not on PATH"
    (folder / "deck.sp").write_text(deck)
    done = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder, capture_output=True, text=True)
    assert done.returncode == 0, done.stdout + done.stderr


@pytest.mark.parametrize("filetype", ["binary", "ascii"])
def test_ngspice_transient_and_ac(tmp_path, filetype):
    run_ngspice(tmp_path, RC_DECK.format(filetype=filetype))
    transient, ac = rawfile.read(tmp_path / "rc.raw")
    assert transient.name == "Transient Analysis" and ac.name == "AC Analysis"
    assert list(transient.vectors) == ["time", "v(in)", "v(out)", "i(v1)", "v(xload.mid)"]

    # the source is exact at every time point, and the divider halves the output
    time = transient["time"]
    assert time[-1] == pytest.approx(2e-9) and np.all(np.diff(time) > 0)
    np.testing.assert_allclose(transient["v(in)"], np.sin(2 * np.pi * 1e9 * time), atol=1e-9)
    np.testing.assert_allclose(transient.voltage("xload.mid"), transient["v(out)"] / 2, atol=1e-9)
    assert transient.voltage("0").tolist() == [0.0] * len(time)

    # the ac answer is the RC divider's, with the source current into its + terminal
    frequency = ac["frequency"]
    assert not np.iscomplexobj(frequency) and frequency[0] == pytest.approx(1e6)
    shunt = 1 / (2j * np.pi * frequency * 1e-12 + 1 / 2e6)
    expected = shunt / (1e3 + shunt)
    np.testing.assert_allclose(ac["v(out)"], expected, rtol=1e-6)
    np.testing.assert_allclose(ac["i(v1)"], -(1 - expected) / 1e3, rtol=1e-6)


def test_ngspice_s_parameters(tmp_path):
    run_ngspice(tmp_path, SP_DECK)
    plot = rawfile.read_plot(tmp_path / "sp.raw", "s_1_1")
    assert plot.name == "SP Analysis"
    assert plot["frequency"].tolist() == pytest.approx([1e9, 2e9, 3e9])
    np.testing.assert_allclose(plot["s_1_1"], 1 / 3, atol=1e-9)
    np.testing.assert_allclose(plot["S_2_1"], 2 / 3, atol=1e-9)


def test_truncated_ngspice_file_raises(tmp_path):
    run_ngspice(tmp_path, RC_DECK.format(filetype="binary"))
    data = (tmp_path / "rc.raw").read_bytes()
    (tmp_path / "cut.raw").write_bytes(data[:-100])
    with pytest.raises(RawFileError, match="cut.raw.*truncated"):
        rawfile.read(tmp_path / "cut.raw")


def test_write_and_read_back(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    frequency = np.array([1e9, 2e9])
    plots = [rawfile.Plot("Transient Analysis", {"time": time, "v(a)": 2 * time, "i(vvcc)": -time}),
             rawfile.Plot("SP Analysis", {"frequency": frequency, "s_1_1": np.array([0.1 + 0.2j, -0.3j])})]
    rawfile.write(tmp_path / "two.raw", plots)
    transient, sp = rawfile.read(tmp_path / "two.raw")
    assert transient["v(a)"].tolist() == (2 * time).tolist()
    assert transient["I(VVCC)"].tolist() == (-time).tolist()
    assert sp["s_1_1"].tolist() == [0.1 + 0.2j, -0.3j]
    assert sp["frequency"].tolist() == frequency.tolist()


def test_missing_file_raises(tmp_path):
    with pytest.raises(RawFileError, match="absent.raw"):
        rawfile.read(tmp_path / "absent.raw")


def test_absent_vector_raises(tmp_path):
    rawfile.write(tmp_path / "one.raw", [rawfile.Plot("Transient Analysis", {"time": np.arange(3.0), "v(a)": np.zeros(3)})])
    plot = rawfile.read_plot(tmp_path / "one.raw", "time")
    with pytest.raises(RawFileError, match=r"one.raw.*v\(b\)"):
        plot.voltage("b")
    with pytest.raises(RawFileError, match=r"one.raw.*s_1_1"):
        rawfile.read_plot(tmp_path / "one.raw", "s_1_1")
    assert issubclass(RawFileError, ValueError)


@pytest.mark.parametrize("content, message", [
    (b"", "empty"),
    (b"\x00\x17garbage without a header", "ends before its data"),
    (b"\x00\x17garbage\nwith a line", "cannot parse"),
    (b"Plotname: Transient Analysis\nFlags: real\n", "cannot parse"),
    (b"Title: x\nPlotname: p\nFlags: real\nNo. Variables: 2\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nBinary:\n", "variable 1"),
    (b"Title: x\nPlotname: p\nFlags: real\nNo. Variables: 1\nNo. Points: 2\nVariables:\n\t0\ttime\ttime\nBinary:\n" + bytes(8), "1 of 2 points"),
    (b"Title: x\nPlotname: p\nFlags: real\nNo. Variables: 1\nNo. Points: many\nVariables:\n\t0\ttime\ttime\nBinary:\n", "no. points"),
    (b"Title: x\nPlotname: p\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nValues:\n 0\tabc\n", "not a number"),
    (b"Title: x\nPlotname: p\nFlags: padded\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nBinary:\n" + bytes(8), "neither real"),
    (b"Title: x\nPlotname: p\nFlags: real\nNo. Variables: 1\nNo. Points: 1\nVariables:\n\t0\ttime\ttime\nBinary:\n" + bytes(8) + b"junk", "ends before its data"),
])
def test_garbled_file_raises(tmp_path, content, message):
    (tmp_path / "bad.raw").write_bytes(content)
    with pytest.raises(RawFileError, match=f"bad.raw.*{message}"):
        rawfile.read(tmp_path / "bad.raw")
