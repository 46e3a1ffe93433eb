"""Datasheet characteristics over the corners"""

import sys
from dataclasses import dataclass
from pathlib import Path

from eurypa import runs
from eurypa.errors import MeasurementError

BENCHES = ("compression", "smallsig", "det")
DEFAULT_RUN = "build/signoff/eurypa"


@dataclass(frozen=True)
class Row:
    figure: str
    minimum: float
    minimum_at: str
    typical: float
    maximum: float
    maximum_at: str
    found: int
    runs: int


def summarize(measured):
    """One row a figure from (label, is typical, {figure: value}) of each run, in the order the figures first appear."""
    names = list(dict.fromkeys(name for _, _, found in measured for name in found))
    rows = []
    for name in names:
        values = [(label, typical, found[name]) for label, typical, found in measured if name in found]
        low = min(value for _, _, value in values)
        high = max(value for _, _, value in values)
        typical = [value for _, is_typical, value in values if is_typical]
        rows.append(Row(name, low, where(values, low, len(measured)), typical[0] if typical else None, high,
                        where(values, high, len(measured)), len(values), len(measured)))
    return rows


def where(values, extreme, count):
    """The runs that reach an extreme, or 'every run' when all of them do."""
    labels = [label for label, _, value in values if value == extreme]
    return "every run" if len(labels) == count else ", ".join(labels)


def number(value):
    return "" if value is None else f"{value:.4g}"


def table(bench, rows):
    lines = [f"| {bench} figure | minimum | at | typical | maximum | at | runs |", "|---|---|---|---|---|---|---|"]
    for row in rows:
        lines.append(f"| {row.figure} | {number(row.minimum)} | {row.minimum_at} | {number(row.typical)} | "
                     f"{number(row.maximum)} | {row.maximum_at} | {row.found} of {row.runs} |")
    return "\n".join(lines)


def main(folder):
    folder = Path(folder)
    print(f"reading the figure logs of {folder}", file=sys.stderr, flush=True)
    tables = []
    for bench in BENCHES:
        found, skipped = runs.find_runs(folder, bench, runs.FIGURE_LOGS)
        for line in skipped:
            print(line, file=sys.stderr, flush=True)
        print(f"{bench}: {len(found)} runs, {', '.join(run.name for run in found)}", file=sys.stderr, flush=True)
        measured = [(run.label, run.typical, runs.read_figures(runs.figure_log(run.folder))) for run in found]
        if not any(typical for _, typical, _ in measured):
            print(f"{bench}: no run at tt, 2.5 V, 25 C, so the typical column is empty", file=sys.stderr, flush=True)
        tables.append(table(bench, summarize(measured)))
    print("\n\n".join(tables))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else DEFAULT_RUN)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
