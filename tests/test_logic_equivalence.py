"""Control logic equivalence tests"""

from pathlib import Path

import pytest

from bench import logic

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "logic"

ORDERS = {
    "sg13g2_inv_1": ["Y", "A", "VDD", "VSS"],
    "sg13g2_nand2_1": ["Y", "A", "B", "VDD", "VSS"],
}

NETLIST = """\
* two gates
.subckt other A Y VDDL VSS
xother Y A VDDL VSS sg13g2_inv_1
.ends other
.subckt eurypa_ctrl EN TEST DET_OFF VDDL VSS
xinner n_1 EN VDDL VSS sg13g2_inv_1
xdet_off DET_OFF n_1 $ inline comment
+ TEST VDDL VSS sg13g2_nand2_1
cw_detoff DET_OFF VSS 5f
.ends eurypa_ctrl
"""


def write(folder, text):
    path = folder / "ctrl.sp"
    path.write_text(text)
    return path


def test_reader_maps_nodes_onto_kit_pins(tmp_path):
    print("reading a two-gate netlist with a continuation line")
    ports, instances = logic.read_gates(write(tmp_path, NETLIST), ORDERS)
    assert ports == ["EN", "TEST", "DET_OFF", "VDDL", "VSS"]
    assert instances == [
        ("sg13g2_inv_1", "xinner", {"Y": "n_1", "A": "EN"}),
        ("sg13g2_nand2_1", "xdet_off", {"Y": "DET_OFF", "A": "n_1", "B": "TEST"}),
    ]

    verilog, outputs = logic.gate_verilog(ports, instances)
    assert outputs == ["DET_OFF"]
    assert "module eurypa_ctrl (EN, TEST, DET_OFF);" in verilog
    assert "  input TEST;" in verilog and "  output DET_OFF;" in verilog
    assert "  wire n_1;" in verilog
    assert "  sg13g2_nand2_1 xdet_off (.Y(DET_OFF), .A(n_1), .B(TEST));" in verilog


def test_reader_ties_supply_nets_to_constants(tmp_path):
    print("reading an input tied to VDDL")
    ports, instances = logic.read_gates(write(tmp_path, NETLIST.replace("+ TEST", "+ VDDL")), ORDERS)
    verilog, _ = logic.gate_verilog(ports, instances)
    assert ".B(1'b1)" in verilog


@pytest.mark.parametrize("change, message", [
    (("xinner n_1 EN VDDL VSS", "m1 n_1 EN VDDL VSS"), "neither a kit cell"),
    (("xinner n_1 EN VDDL VSS", "xinner n_1 VDDL VSS"), "has 3 nodes"),
    (("sg13g2_nand2_1", "sg13g2_nand9_1"), "not in the kit"),
    (("+ TEST VDDL VSS", "+ TEST VSS VSS"), "off the VDDL supply"),
    ((".ends eurypa_ctrl", "* no end"), "no .ends"),
    ((".subckt eurypa_ctrl", ".subckt eurypa_other"), "no single .subckt"),
])
def test_garbled_netlist_is_refused(tmp_path, change, message):
    print(f"reading a netlist with {change[1]!r}")
    with pytest.raises(SystemExit, match=message):
        logic.read_gates(write(tmp_path, NETLIST.replace(*change)), ORDERS)


def test_missing_netlist_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="no netlist"):
        logic.read_gates(tmp_path / "absent.sp", ORDERS)


def test_proof_verdicts(tmp_path):
    print("reading proven, failed and undecided proof logs")
    log = tmp_path / "proof.log"
    log.write_text("Solving problem with 70 variables and 172 clauses..\nSAT proof finished - no model found: SUCCESS!\n")
    assert logic.proof_result(log) is True
    log.write_text("Solving problem with 70 variables and 172 clauses..\nSAT proof finished - model found: FAIL!\n")
    assert logic.proof_result(log) is False
    log.write_text("Solving problem with 70 variables and 172 clauses..\n")
    with pytest.raises(SystemExit, match="undecided"):
        logic.proof_result(log)
    with pytest.raises(SystemExit, match="undecided"):
        logic.proof_result(tmp_path / "absent.log")


def test_routed_netlist_is_equal(tmp_path, capsys):
    print("proving ip/ctrl.sp against the RTL")
    assert logic.equivalence(ROOT / "ip" / "ctrl.sp", tmp_path) == 0
    assert capsys.readouterr().out.count("proven equal") == 3


def test_swapped_cell_is_caught(tmp_path, capsys):
    print("proving a copy with its NAND swapped for a NOR")
    assert logic.equivalence(CASES / "ctrl_nand_as_nor.sp", tmp_path) == 1
    output = capsys.readouterr().out
    assert "mismatch: DET_OFF" in output
    assert output.count("proven equal") == 2


def test_missing_output_stops_the_proof(tmp_path):
    print("proving a copy without the BIAS_EN buffer")
    netlist = (ROOT / "ip" / "ctrl.sp").read_text()
    netlist = "\n".join(line for line in netlist.splitlines() if not line.startswith("xbias_en"))
    with pytest.raises(SystemExit, match="yosys failed"):
        logic.equivalence(write(tmp_path, netlist), tmp_path)


def test_missing_netlist_stops_the_proof(tmp_path):
    with pytest.raises(SystemExit, match="no netlist"):
        logic.equivalence(tmp_path / "absent.sp", tmp_path)
