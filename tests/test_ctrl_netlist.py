"""Control logic netlist writer tests"""

import importlib.util
from pathlib import Path

import pytest

SPEC = importlib.util.spec_from_file_location("ctrl_netlist", Path(__file__).parent.parent / "flow" / "netlist.py")
ctrl_netlist = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ctrl_netlist)

KIT = """\
.subckt sg13g2_buf_1 X A VDD VSS
.ends
.subckt sg13g2_nor2b_2 Y A B_N VDD VSS
.ends
.subckt sg13g2_nand2_1 Y A B VDD VSS
.ends
"""

ROUTED = """\
module eurypa_ctrl (BIAS_EN, DET_OFF, EN, PUMP_EN, PUMP_OFF, TEST);
 sg13g2_nor2b_2 _0_ (.A(PUMP_EN),
    .B_N(EN),
    .Y(PUMP_OFF));
 sg13g2_nand2_1 _1_ (.Y(DET_OFF),
    .A(EN),
    .B(TEST));
 sg13g2_buf_1 _2_ (.A(EN),
    .X(BIAS_EN));
 sg13g2_fill_2 FILLER_0_0 ();
endmodule
"""


def write(folder, verilog):
    (folder / "kit.spice").write_text(KIT)
    (folder / "routed.v").write_text(verilog)
    return [str(folder / "routed.v"), str(folder / "kit.spice"), str(folder / "ctrl.sp")]


def test_cells_in_kit_pin_order(tmp_path, monkeypatch):
    monkeypatch.setattr("sys.argv", ["netlist.py", *write(tmp_path, ROUTED)])
    ctrl_netlist.main()
    deck = (tmp_path / "ctrl.sp").read_text().splitlines()
    assert "xbias_en BIAS_EN EN VDDL VSS sg13g2_buf_1" in deck
    assert "xpump_off PUMP_OFF PUMP_EN EN VDDL VSS sg13g2_nor2b_2" in deck
    assert "xdet_off DET_OFF EN TEST VDDL VSS sg13g2_nand2_1" in deck
    assert not any("fill" in line for line in deck)
    assert deck[-1] == ".ends eurypa_ctrl"


def test_feedthrough_is_refused(tmp_path, monkeypatch):
    verilog = ROUTED.replace(" sg13g2_buf_1 _2_ (.A(EN),\n    .X(BIAS_EN));\n", " assign BIAS_EN = EN;\n")
    monkeypatch.setattr("sys.argv", ["netlist.py", *write(tmp_path, verilog)])
    with pytest.raises(SystemExit, match="assign"):
        ctrl_netlist.main()


def test_unknown_cell_is_refused(tmp_path, monkeypatch):
    verilog = ROUTED.replace("sg13g2_nand2_1", "sg13g2_nand2_4")
    monkeypatch.setattr("sys.argv", ["netlist.py", *write(tmp_path, verilog)])
    with pytest.raises(SystemExit, match="not in the kit"):
        ctrl_netlist.main()
