"""Command bench runs"""

import os
import re
import resource
import subprocess
import time
from dataclasses import dataclass
from pathlib import Path

from eurypa import wiring
from eurypa.errors import MeasurementError

ROOT = Path(__file__).resolve().parents[1]
SCHEMATICS = {
    "eurypa_pair": "ip/pair.sp",
    "eurypa_varactor": "ip/varactor.sp",
    "eurypa_pump_switch": "ip/pump_switch.sp",
    "eurypa_bias": "ip/bias.sp",
    "eurypa_detector": "ip/detector.sp",
}
# the control logic's kit cells, as the flow placed them in ip/ctrl.sp
KIT_CELLS = tuple(sorted(set(re.findall(r"\bsg13g2_\w+", (ROOT / "ip" / "ctrl.sp").read_text()))))
FAILURES = ("error", "timestep too small", "aborted", "doanalyses:", "simulation interrupted")


class SimulationError(MeasurementError):
    """An ngspice run failed or left an output missing."""


def environment(name):
    value = os.environ.get(name, "")
    if not value:
        raise MeasurementError(f"the environment variable {name} is not set")
    return value


def progress(bench, text):
    print(f"{bench}: {text}", flush=True)


@dataclass(frozen=True)
class Corner:
    """The corner, sample and files that signoff hands a command bench."""

    name: str
    process: str
    vdd: float
    vddl: float
    temp: float
    folder: Path
    header: Path
    netlist: Path

    @classmethod
    def from_environment(cls):
        return cls(environment("SIGNOFF_CORNER"), environment("SIGNOFF_PROCESS"), float(environment("SIGNOFF_VDD")),
                   float(environment("SIGNOFF_VDDL")), float(environment("SIGNOFF_TEMP")), Path(environment("SIGNOFF_DIR")),
                   Path(environment("SIGNOFF_HEADER")), Path(environment("SIGNOFF_NETLIST")))

    @property
    def title(self):
        """A deck title in the form that signoff gives its own decks, which the datasheet scripts read."""
        return f"* run at {self.process}, {self.vdd:g} V, {self.temp:g} C"


def corner_parameters(header):
    """The header's .param lines, repeated after the fixture so that the corner's values win."""
    return [line for line in Path(header).read_text().splitlines() if line.strip().lower().startswith(".param")]


def schematic_cells(netlist):
    """The drawn cells from their schematics with lumped wiring, and the kit's cells as extracted."""
    lines, lumped = [f"* schematic cells with wiring lumped from {Path(netlist).name}"], []
    text = Path(netlist).read_text()
    for cell, path in SCHEMATICS.items():
        lumped.append(wiring.lump(text, cell))
        lines.append(wiring.annotate((ROOT / path).read_text(), lumped[-1]))
    for cell in KIT_CELLS:
        lines.extend(wiring.definition(text, cell))
    return "\n".join(lines) + "\n", lumped


def write_schematic_cells(bench, netlist, path):
    """Write the schematic cells with their lumped wiring, and report each cell's port loads."""
    cells, lumped = schematic_cells(netlist)
    Path(path).write_text(cells)
    for each in lumped:
        totals = ", ".join(f"{port.upper()} {each.total(port) * 1e15:.1f}" for port in each.ports if port != wiring.GROUND)
        progress(bench, f"{each.cell} wiring in fF: {totals}; {each.inner_dropped * 1e15:.1f} fF on "
                        f"{each.inner_nets} inner nets dropped")
    return Path(path)


def deck(corner, cells, body, lines=(), control=()):
    """A run deck: the corner's header and cells, a bench body, the corner's parameters, then lines and control."""
    text = [corner.title,
            f".include {corner.header}",
            f".include {cells}",
            f".include {ROOT / 'bench' / body}",
            *corner_parameters(corner.header),
            *lines,
            ".control", *control, ".endc",
            ".end"]
    return "\n".join(text) + "\n"


def simulate(bench, folder, text, outputs):
    """Run one deck with ngspice in a folder and check that it wrote every output."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    for name in outputs:
        (folder / name).unlink(missing_ok=True)
    (folder / "run.sp").write_text(text)

    # run ngspice and time its CPU
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    started = time.monotonic()
    with open(folder / "run.log", "w") as log:
        finished = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, stdout=log, stderr=subprocess.STDOUT)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    progress(bench, f"ngspice done in {time.monotonic() - started:.0f} s, {cpu:.0f} s of CPU, in {folder}")

    # check the log and the outputs
    log = (folder / "run.log").read_text(errors="replace").splitlines()
    failed = [line.strip() for line in log if any(word in line.lower() for word in FAILURES)]
    if finished.returncode or failed:
        reason = failed[0] if failed else f"exit status {finished.returncode}"
        raise SimulationError(f"the run in {folder} failed ({reason}), see {folder / 'run.log'}")
    missing = [name for name in outputs if not (folder / name).is_file()]
    if missing:
        raise SimulationError(f"the run in {folder} wrote no {', '.join(missing)}")
