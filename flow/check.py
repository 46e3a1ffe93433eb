"""eurypa control logic checks on the flow's build"""

import hashlib
import json
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
RESULTS = WORK / "results" / "ihp-sg13g2" / "eurypa_ctrl" / "base"
LOGS = WORK / "logs" / "ihp-sg13g2" / "eurypa_ctrl" / "base"
STAMP = WORK / "inputs.sha256"
BUILT = ["6_final.odb", "6_final.gds", "6_final.sdc", "6_final.spef"]
TOP = "eurypa_ctrl"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
# The kit runner's default decks less density, whose rules judge a whole die after fill, which this
# block gets only with the chip.
DRC_DECKS = {"main": "ihp-sg13g2.drc", "extra": "rule_decks/sg13g2_maximal.drc"}


def run(command, log, minutes, env=None):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=60 * minutes,
                                env=None if env is None else os.environ | env)
    except subprocess.TimeoutExpired:
        sys.exit(f"error: {Path(command[0]).name} ran past {minutes} minutes, see {log}")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write("\n".join((result.stdout + result.stderr).splitlines()[-20:]) + "\n")
        sys.exit(f"error: {Path(command[0]).name} failed, see {log}")
    return result.stdout


def check_build(work=WORK):
    results = work / RESULTS.relative_to(WORK)
    stamp = work / STAMP.relative_to(WORK)
    if not stamp.is_file():
        sys.exit(f"error: no finished flow build in {work} (no {stamp.name}), run make flow first")
    for name in BUILT:
        if not (results / name).is_file() or (results / name).stat().st_size == 0:
            sys.exit(f"error: the flow build in {work} has no {name}, run make flow again")

    # refuse a build of other inputs
    lines = stamp.read_text().splitlines()
    if not lines:
        sys.exit(f"error: {stamp} is empty, run make flow again")
    for line in lines:
        fields = line.split()
        if len(fields) != 2 or not re.fullmatch(r"[0-9a-f]{64}", fields[0]):
            sys.exit(f"error: unreadable line in {stamp}: {line!r}")
        digest, name = fields
        source = ROOT / name
        if not source.is_file() or hashlib.sha256(source.read_bytes()).hexdigest() != digest:
            sys.exit(f"error: the flow build in {work} was made from another {name}, run make flow again")


def route_violations(report):
    try:
        count = json.loads(Path(report).read_text())["detailedroute__route__drc_errors"]
    except (OSError, ValueError, KeyError) as error:
        sys.exit(f"error: no violation count in {report}: {error}")
    if not isinstance(count, int) or count < 0:
        sys.exit(f"error: unreadable violation count {count!r} in {report}")
    return count


def worst_slack(corner, platform):
    log = WORK / f"slack_{corner}.log"
    env = {
        "TECH_LEF": str(platform / "lef" / "sg13g2_tech.lef"),
        "SC_LEF": str(platform / "lef" / "sg13g2_stdcell.lef"),
        "CORNER_LIB": str(platform / "lib" / CORNERS[corner]),
        "FINAL_DIR": str(RESULTS),
    }
    output = run(["openroad", "-exit", "-no_init", str(ROOT / "flow" / "slack.tcl")], log, 5, env)
    setup = re.findall(r"^worst slack max (-?[0-9.]+)$", output, re.M)
    hold = re.findall(r"^worst slack min (-?[0-9.]+)$", output, re.M)
    if len(setup) != 1 or len(hold) != 1:
        sys.exit(f"error: no single worst slack in {log}")
    print(f"flow: {corner} corner, setup slack {setup[0]} ns, hold slack {hold[0]} ns", flush=True)
    return min(float(setup[0]), float(hold[0]))


def read_drc_report(report):
    report = Path(report)
    if not report.is_file():
        sys.exit(f"error: no DRC report {report}")
    try:
        root = ElementTree.parse(report).getroot()
    except ElementTree.ParseError as error:
        sys.exit(f"error: unreadable DRC report {report}: {error}")
    items = root.find("items")
    if root.tag != "report-database" or root.find("categories") is None or items is None:
        sys.exit(f"error: {report} is not a KLayout report database")

    # count markers by rule
    markers = Counter()
    for item in items.findall("item"):
        rule = (item.findtext("category") or "").replace("'", "").strip()
        multiplicity = (item.findtext("multiplicity") or "1").strip()
        if not rule or not multiplicity.isdigit():
            sys.exit(f"error: a marker in {report} has no rule or count")
        markers[rule] += int(multiplicity)
    return markers


def drc(decks):
    folder = WORK / "drc"
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # copy the pins onto drawn metal
    layout = folder / f"{TOP}.gds"
    output = run(["klayout", "-b", "-r", str(ROOT / "flow" / "pins.py"), "-rd", f"source={RESULTS / '6_final.gds'}",
                  "-rd", f"target={layout}"], folder / "pins.log", 5)
    print("".join(re.findall(r"^pins: .*\n", output, re.M)), end="", flush=True)

    # run each deck on one thread
    markers = Counter()
    for name, deck in DRC_DECKS.items():
        print(f"drc: {name} rules of {deck}", flush=True)
        report = folder / f"{name}.lyrdb"
        run(["klayout", "-b", "-r", str(decks / deck), "-rd", f"input={layout}", "-rd", f"topcell={TOP}",
             "-rd", f"report={report}", "-rd", f"log={folder / name}.deck.log", "-rd", "threads=1",
             "-rd", "run_mode=deep"], folder / f"{name}.log", 20)
        markers += read_drc_report(report)

    for rule, count in sorted(markers.items()):
        print(f"drc: rule {rule}, {count} markers", flush=True)
    return sum(markers.values())


def main():
    for tool in ("openroad", "klayout"):
        if shutil.which(tool) is None:
            sys.exit(f"error: {tool} is not installed")
    platform = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow")) / "platforms" / "ihp-sg13g2"
    decks = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.tech" / "klayout" / "tech" / "drc"
    for needed in (platform, decks / DRC_DECKS["main"]):
        if not needed.exists():
            sys.exit(f"error: {needed} is missing")

    print(f"flow: reading the build in {WORK}", flush=True)
    check_build()

    # Print the figures last, once each, because signoff judges every line of the form name = number.
    figures = {"route_violations": route_violations(LOGS / "5_2_route.json")}
    for corner in CORNERS:
        figures[f"slack_{corner}_ns"] = worst_slack(corner, platform)
    figures["drc_errors"] = drc(decks)

    for name, value in figures.items():
        print(f"{name} = {value}")


if __name__ == "__main__":
    main()
