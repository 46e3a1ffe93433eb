"""Sign-off run folders"""

import re
from dataclasses import dataclass
from pathlib import Path

from eurypa.errors import MeasurementError

CORNER_ORDER = ("tt", "ss_hot", "ss_cold", "ff_cold")
TYPICAL = ("tt", 2.5, 25.0)

CONDITIONS = re.compile(r"\*\s*run at (\w+), (-?[0-9.]+) V, (-?[0-9.]+) C\b")
FIGURE = re.compile(r"([a-z_][a-z0-9_]*) = (\S+)")
SAMPLE = re.compile(r"_sample_\d+$")
EXTRACTED = re.compile(r"^\*\s*eurypa_\w+, extracted by ", re.MULTILINE)
# a deck's figures: post.log after a plain deck, command.log after a command bench
FIGURE_LOGS = ("post.log", "command.log")
SCHEMATIC_CELLS = "schematic_cells.sp"


@dataclass(frozen=True)
class Conditions:
    process: str
    vdd: float
    temperature: float

    @property
    def typical(self):
        return (self.process, self.vdd, self.temperature) == TYPICAL

    def __str__(self):
        return f"{self.process}, {self.vdd:g} V, {self.temperature:g} C"


@dataclass(frozen=True)
class Run:
    bench: str
    name: str
    folder: Path
    conditions: Conditions

    @property
    def corner(self):
        """The corner a folder name starts with (ss_hot of ss_hot_temp_25_vdd_2.375)."""
        for corner in CORNER_ORDER:
            if self.name == corner or self.name.startswith(corner + "_"):
                return corner
        return self.name

    @property
    def sample(self):
        return is_sample(self.name)

    @property
    def typical(self):
        """The run at the typical conditions, which a mismatch sample at those conditions is not."""
        return self.conditions.typical and not self.sample

    @property
    def label(self):
        if self.sample:
            return self.name.replace("_", " ")
        if self.name == self.corner:
            return self.name
        return f"{self.corner} at {self.conditions.vdd:g} V"


def parse_conditions(line):
    """Process, supply and temperature from a deck's title line, '* run at ss, 2.375 V, 85 C, ...'."""
    found = CONDITIONS.match(line.strip())
    if not found:
        raise MeasurementError(f"'{line.strip()}' does not name a process, a supply and a temperature")
    return Conditions(found.group(1), float(found.group(2)), float(found.group(3)))


def read_conditions(deck):
    deck = Path(deck)
    try:
        with open(deck) as stream:
            first = stream.readline()
    except OSError as error:
        raise MeasurementError(f"{deck}: cannot be read ({error.strerror})") from None
    try:
        return parse_conditions(first)
    except MeasurementError as error:
        raise MeasurementError(f"{deck}: {error}") from None


def parse_figures(text):
    """{name: value} of the 'name = number' lines of a post log, in order; notes and reasons are passed over."""
    found = {}
    for line in text.splitlines():
        match = FIGURE.fullmatch(line.strip())
        if not match:
            continue
        try:
            found[match.group(1)] = float(match.group(2))
        except ValueError:
            raise MeasurementError(f"'{line.strip()}' is not a figure with a number") from None
    return found


def read_figures(post_log):
    post_log = Path(post_log)
    try:
        return parse_figures(post_log.read_text())
    except OSError as error:
        raise MeasurementError(f"{post_log}: cannot be read ({error.strerror})") from None


def is_sample(name):
    return bool(SAMPLE.search(name))


def figure_log(folder):
    """The log of a run folder that holds its figures."""
    for name in FIGURE_LOGS:
        if (Path(folder) / name).is_file():
            return Path(folder) / name
    raise MeasurementError(f"{folder} holds neither {' nor '.join(FIGURE_LOGS)}")


def source_of(folder):
    """The view that a run simulated: the schematic cells that a command bench wrote, or else its cells file's."""
    folder = Path(folder)
    if (folder / SCHEMATIC_CELLS).is_file():
        return "schematic core with the drawn wiring"
    return "extracted core" if EXTRACTED.search((folder / "cells.spice").read_text()) else "schematic core"


def sort_key(run):
    corner = CORNER_ORDER.index(run.corner) if run.corner in CORNER_ORDER else len(CORNER_ORDER)
    return corner, run.name, run.conditions.vdd


def find_runs(folder, bench, needed):
    """The runs of a bench that hold the file needed (or one of several), and a line for each mismatch sample passed over.

    A corner folder without the file is an error, because a plot or table without it would look complete.
    """
    spec = Path(folder) / "spec" / bench
    if not spec.is_dir():
        raise MeasurementError(f"{spec} does not exist, so the run folder holds no {bench} bench")
    choices = (needed,) if isinstance(needed, str) else tuple(needed)
    needed = " or ".join(choices)
    runs, skipped = [], []
    for each in sorted(path for path in spec.iterdir() if path.is_dir()):
        if not any((each / name).is_file() for name in choices):
            if is_sample(each.name):
                skipped.append(f"skipped {bench}/{each.name}: a mismatch sample without {needed}")
                continue
            raise MeasurementError(f"{each} holds no {needed}")
        runs.append(Run(bench, each.name, each, read_conditions(each / "run.sp")))
    if not runs:
        raise MeasurementError(f"no folder under {spec} holds {needed}")
    return sorted(runs, key=sort_key), skipped
