"""Control logic flow check tests"""

import hashlib
import json
import os
import subprocess
from pathlib import Path

import pytest

from flow import check

CASES = Path(__file__).parent / "cases" / "logic"
DECKS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"

# a Metal2 pin 0.1 um wide with no drawn metal under it, and a legal wire 0.3 um wide
TINY_LAYOUT = """\
import pya
layout = pya.Layout()
layout.dbu = 0.001
top = layout.create_cell("eurypa_ctrl")
top.shapes(layout.layer(10, 2)).insert(pya.Box(0, 0, 100, 5000))
top.shapes(layout.layer(10, 0)).insert(pya.Box(1000, 0, 1300, 5000))
layout.write(target)
"""


def test_report_counts_markers_by_rule():
    print("reading a report with two M1.b markers and one M2.a")
    markers = check.read_drc_report(CASES / "drc_three_markers.lyrdb")
    assert markers == {"M1.b": 2, "M2.a": 1}
    assert sum(markers.values()) == 3


def test_clean_report_is_zero(tmp_path):
    text = (CASES / "drc_three_markers.lyrdb").read_text()
    start, end = text.index("<items>"), text.index("</items>")
    report = tmp_path / "clean.lyrdb"
    report.write_text(text[:start] + "<items>\n " + text[end:])
    assert check.read_drc_report(report) == {}


@pytest.mark.parametrize("garble, message", [
    (lambda text: text[: len(text) // 2], "unreadable DRC report"),
    (lambda text: text.replace("<items>", "<entries>").replace("</items>", "</entries>"), "not a KLayout report"),
    (lambda text: text.replace("report-database", "layout-database"), "not a KLayout report"),
    (lambda text: text.replace("<category>'M2.a'</category>", "<category></category>"), "no rule"),
    (lambda text: text.replace("<multiplicity>1</multiplicity>", "<multiplicity>x</multiplicity>", 1), "no rule or count"),
])
def test_garbled_report_is_refused(tmp_path, garble, message):
    report = tmp_path / "garbled.lyrdb"
    report.write_text(garble((CASES / "drc_three_markers.lyrdb").read_text()))
    with pytest.raises(SystemExit, match=message):
        check.read_drc_report(report)


def test_missing_report_is_refused(tmp_path):
    with pytest.raises(SystemExit, match="no DRC report"):
        check.read_drc_report(tmp_path / "absent.lyrdb")


def test_kit_deck_marks_a_narrow_pin(tmp_path):
    print("drawing a 0.1 um Metal2 pin and running the kit's Metal2 rules on it")
    script = tmp_path / "tiny.py"
    script.write_text(TINY_LAYOUT)
    subprocess.run(["klayout", "-b", "-r", str(script), "-rd", f"target={tmp_path / 'tiny.gds'}"], check=True)

    # copy the pin onto drawn metal, then check the copy
    copied = subprocess.run(["klayout", "-b", "-r", str(Path(check.__file__).with_name("pins.py")),
                             "-rd", f"source={tmp_path / 'tiny.gds'}", "-rd", f"target={tmp_path / 'copy.gds'}"],
                            capture_output=True, text=True, check=True)
    assert "pins: 1 pin shapes were not on drawn metal" in copied.stdout
    report = tmp_path / "tiny.lyrdb"
    switches = ["no_feol", "no_beol", "no_offgrid", "no_angle", "no_pin", "no_forbidden"]
    subprocess.run(["klayout", "-b", "-r", str(DECKS / "ihp-sg13g2.drc"), "-rd", f"input={tmp_path / 'copy.gds'}",
                    "-rd", "topcell=eurypa_ctrl", "-rd", f"report={report}", "-rd", f"log={tmp_path / 'deck.log'}",
                    "-rd", "threads=1", "-rd", "tables=metaln", *(word for name in switches for word in ("-rd", f"{name}=true"))],
                   capture_output=True, check=True)
    assert check.read_drc_report(report) == {"M2.a": 1}


def test_router_count(tmp_path):
    report = tmp_path / "5_2_route.json"
    report.write_text(json.dumps({"detailedroute__route__drc_errors": 4}))
    assert check.route_violations(report) == 4
    report.write_text(json.dumps({"detailedroute__route__wirelength": 4}))
    with pytest.raises(SystemExit, match="no violation count"):
        check.route_violations(report)
    with pytest.raises(SystemExit, match="no violation count"):
        check.route_violations(tmp_path / "absent.json")


def finished_build(work):
    results = work / check.RESULTS.relative_to(check.WORK)
    results.mkdir(parents=True)
    for name in check.BUILT:
        (results / name).write_text("built\n")
    source = check.ROOT / "rtl" / "eurypa_ctrl.sv"
    digest = hashlib.sha256(source.read_bytes()).hexdigest()
    (work / "inputs.sha256").write_text(f"{digest}  rtl/eurypa_ctrl.sv\n")


def test_finished_build_is_read(tmp_path):
    finished_build(tmp_path)
    check.check_build(tmp_path)


def test_missing_build_is_refused(tmp_path):
    print("reading an empty build folder")
    with pytest.raises(SystemExit, match="no finished flow build"):
        check.check_build(tmp_path)


def test_incomplete_build_is_refused(tmp_path):
    finished_build(tmp_path)
    (tmp_path / check.RESULTS.relative_to(check.WORK) / "6_final.gds").unlink()
    with pytest.raises(SystemExit, match="has no 6_final.gds"):
        check.check_build(tmp_path)


def test_build_of_other_rtl_is_refused(tmp_path):
    finished_build(tmp_path)
    stamp = tmp_path / "inputs.sha256"
    stamp.write_text("0" * 64 + "  rtl/eurypa_ctrl.sv\n")
    with pytest.raises(SystemExit, match="made from another rtl/eurypa_ctrl.sv"):
        check.check_build(tmp_path)
    stamp.write_text("garbled\n")
    with pytest.raises(SystemExit, match="unreadable line"):
        check.check_build(tmp_path)
