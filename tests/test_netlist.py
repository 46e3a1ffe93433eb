"""Netlist reader and device stress tests"""

import numpy as np
import pytest

from eurypa import netlist, rawfile, stress
from eurypa.errors import MeasurementError
from eurypa.netlist import NetlistError

DECK = """\
* stress test deck
.lib /nowhere/cornerHBT.lib hbt_typ
.include cells.spice
.include "sub/switch.spice"
VVCC vcc 0 2.5
XDUT vcc OUTP outn 0 amp $ the amplifier
.control
xq9 outp outn 0 0 npn13G2
.endc
.end
xq8 outp outn 0 0 npn13G2
"""

CELLS = """\
* amplifier cells
.subckt AMP vcc outp outn vss
XPair outp outn vg vss pair ; the pair
Xsw
+ sw_n vg vss sw
R1 outp sw_n 1k
.ends amp

.subckt pair cp cn vg vss params: nx=1
* xq7 cp b1 e vss npn13G2
xq1a cp b1 e vss npn13G2 Nx={nx}
xq1b cn b2 e GND
+ npn13G2
+ Nx = 1 le = {0.96u * nx}
xm1 b1 vg e vss sg13_lv_nmos w=1u l=0.13u
xbias b1 b2 vss bias_helper
.ends
"""

SWITCH = """\
.subckt sw d g vss
XM2 d g n vss sg13_lv_pmos w=2u l=0.13u
.ends sw
"""

EXPECTED = {
    "xdut.xpair.xq1a": ("npn13g2", {"c": "outp", "b": "xdut.xpair.b1", "e": "xdut.xpair.e", "bn": "0"}),
    "xdut.xpair.xq1b": ("npn13g2", {"c": "outn", "b": "xdut.xpair.b2", "e": "xdut.xpair.e", "bn": "0"}),
    "xdut.xpair.xm1": ("sg13_lv_nmos", {"d": "xdut.xpair.b1", "g": "xdut.vg", "s": "xdut.xpair.e", "b": "0"}),
    "xdut.xsw.xm2": ("sg13_lv_pmos", {"d": "xdut.sw_n", "g": "xdut.vg", "s": "xdut.xsw.n", "b": "0"}),
}


@pytest.fixture
def deck(tmp_path):
    (tmp_path / "sub").mkdir()
    (tmp_path / "run.sp").write_text(DECK)
    (tmp_path / "cells.spice").write_text(CELLS)
    (tmp_path / "sub" / "switch.spice").write_text(SWITCH)
    return tmp_path / "run.sp"


def test_devices_with_flat_nodes(deck):
    found = netlist.find_devices(deck, ["npn13G2", *netlist.LV_MODELS])
    assert {device.name: (device.model, device.nodes) for device in found} == EXPECTED


def test_only_the_named_models(deck):
    assert [device.name for device in netlist.find_devices(deck, ["npn13g2"])] == ["xdut.xpair.xq1a", "xdut.xpair.xq1b"]
    assert [device.name for device in netlist.find_devices(deck, ["sg13_lv_pmos"])] == ["xdut.xsw.xm2"]


def test_global_node_keeps_its_name(deck, tmp_path):
    (tmp_path / "cells.spice").write_text(".global vg\n" + CELLS)
    devices = {device.name: device for device in netlist.find_devices(deck, ["sg13_lv_nmos"])}
    assert devices["xdut.xpair.xm1"].nodes["g"] == "vg"
    (tmp_path / "cells.spice").write_text(".global e\n" + CELLS)
    devices = {device.name: device for device in netlist.find_devices(deck, ["sg13_lv_nmos"])}
    assert devices["xdut.xpair.xm1"].nodes["s"] == "e"


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace(".ends amp", ""), "no '.ends'"),
    (lambda text: text.replace("XPair outp outn vg vss pair", "XPair outp outn vss pair"), "has 3 nodes"),
    (lambda text: text.replace("xq1a cp b1 e vss npn13G2", "xq1a cp b1 e npn13G2"), "has 3 nodes"),
    (lambda text: text + ".subckt pair a b\n.ends\n", "defined twice"),
    (lambda text: text + ".ends\n", "without a '.subckt'"),
])
def test_broken_hierarchy_raises(deck, tmp_path, change, message):
    (tmp_path / "cells.spice").write_text(change(CELLS))
    with pytest.raises(NetlistError, match=message):
        netlist.find_devices(deck, ["npn13g2"])


def test_missing_include_raises(deck, tmp_path):
    (tmp_path / "sub" / "switch.spice").unlink()
    with pytest.raises(NetlistError, match="switch.spice"):
        netlist.find_devices(deck, ["npn13g2"])


def test_unknown_model_raises(deck):
    with pytest.raises(NetlistError, match="nokit_npn"):
        netlist.find_devices(deck, ["nokit_npn"])


# stress

WINDOWS = [(0.1e-9, 0.3e-9), (0.5e-9, 0.7e-9)]


def stress_plot(tmp_path, swing_p, swing_n):
    """Collectors swing at 5 GHz around 1.5 V over an emitter at 0.2 V, with a spike outside the windows."""
    time = np.arange(1001) * 1e-12
    wave = np.sin(2 * np.pi * 5e9 * time)
    spike = np.where((time > 0.84e-9) & (time < 0.86e-9), 1.0, 0.0)
    vectors = {
        "time": time,
        "v(outp)": 1.5 + swing_p * wave + spike,
        "v(outn)": 1.5 + swing_n * wave + spike,
        "v(xdut.xpair.e)": np.full(len(time), 0.2),
        "v(xdut.xpair.b1)": np.full(len(time), 1.2),
        "v(xdut.xpair.b2)": np.full(len(time), 0.8),
        "v(xdut.vg)": np.zeros(len(time)),
        "v(xdut.sw_n)": -1.25 + 2 * spike,
        "v(xdut.xsw.n)": np.zeros(len(time)),
    }
    rawfile.write(tmp_path / "stress.raw", [rawfile.Plot("Transient Analysis", vectors)])
    return rawfile.read_plot(tmp_path / "stress.raw", "time")


@pytest.mark.parametrize("swing_p, swing_n, winner", [(0.1, 0.05, "xdut.xpair.xq1a"), (0.05, 0.1, "xdut.xpair.xq1b")])
def test_largest_vce_and_its_instance(deck, tmp_path, swing_p, swing_n, winner):
    plot = stress_plot(tmp_path, swing_p, swing_n)
    hbts = netlist.find_devices(deck, ["npn13g2"])
    peak = stress.largest_vce(plot, hbts, WINDOWS)
    assert peak.device == winner
    assert peak.volts == pytest.approx(1.4, abs=1e-9)
    assert peak.terminals == ("c", "e")

    # the spike at 0.85 ns counts only when a window holds it
    assert stress.largest_vce(plot, hbts, WINDOWS + [(0.8e-9, 0.9e-9)]).volts == pytest.approx(2.4, abs=1e-9)


def test_largest_vce_in_the_second_window(deck, tmp_path):
    plot = stress_plot(tmp_path, 0.1, 0.05)
    hbts = netlist.find_devices(deck, ["npn13g2"])

    # the sine peaks at 0.05, 0.25, 0.45 and 0.65 ns and is at or below zero from 0.3 to 0.4 ns
    assert stress.largest_vce(plot, hbts, [(0.3e-9, 0.4e-9)]).volts == pytest.approx(1.3, abs=1e-9)
    peak = stress.largest_vce(plot, hbts, [(0.3e-9, 0.4e-9), (0.6e-9, 0.7e-9)])
    assert peak.volts == pytest.approx(1.4, abs=1e-9)
    assert peak.time == pytest.approx(0.65e-9, abs=1e-15)


def test_largest_terminal_voltage_takes_magnitudes(deck, tmp_path):
    plot = stress_plot(tmp_path, 0.1, 0.05)
    lv_devices = netlist.find_devices(deck, netlist.LV_MODELS)

    # xm1 sees 1.2 V from drain to gate; xm2 sees -1.25 V from drain to every other terminal, larger in magnitude
    for order in (lv_devices, lv_devices[::-1]):
        peak = stress.largest_terminal_voltage(plot, order, WINDOWS)
        assert (peak.device, peak.volts) == ("xdut.xsw.xm2", pytest.approx(1.25, abs=1e-9))
        assert peak.terminals[0] == "d"
    peak = stress.largest_terminal_voltage(plot, lv_devices[:1], WINDOWS)
    assert (peak.device, peak.volts) == ("xdut.xpair.xm1", pytest.approx(1.2, abs=1e-9))


def test_missing_node_raises(deck, tmp_path):
    plot = stress_plot(tmp_path, 0.1, 0.05)
    del plot.vectors["v(xdut.xpair.b2)"]
    with pytest.raises(rawfile.RawFileError, match=r"v\(xdut.xpair.b2\).*xdut.xpair.xq1b"):
        stress.largest_terminal_voltage(plot, netlist.find_devices(deck, ["npn13g2"]), WINDOWS)


def test_empty_window_and_no_devices_raise(deck, tmp_path):
    plot = stress_plot(tmp_path, 0.1, 0.05)
    hbts = netlist.find_devices(deck, ["npn13g2"])
    with pytest.raises(MeasurementError, match="no sample"):
        stress.largest_vce(plot, hbts, [(2e-9, 3e-9)])
    with pytest.raises(MeasurementError, match="no device"):
        stress.largest_vce(plot, [], WINDOWS)
