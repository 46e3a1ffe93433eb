"""CPU time of the benches of a sign-off run"""

import sys
from collections import defaultdict
from pathlib import Path

from eurypa.errors import MeasurementError

DEFAULT_RUN = "build/signoff/eurypa"
STARTS = ("command.log.cmd", "run.log.cmd")


def run_seconds(folder):
    """Wall time of one run, from the command signoff wrote at its start to the last file written in it.

    Every run is one ngspice thread, and signoff runs as many at a time as there are cores, so
    the wall time of a run is its CPU time.
    """
    folder = Path(folder)
    starts = [folder / name for name in STARTS if (folder / name).is_file()]
    if not starts:
        raise MeasurementError(f"{folder} holds neither {' nor '.join(STARTS)}, so its start is unknown")
    files = [path for path in folder.rglob("*") if path.is_file()]
    return max(path.stat().st_mtime for path in files) - min(path.stat().st_mtime for path in starts)


def bench_seconds(spec):
    """{bench: [seconds of each run]} of a spec folder."""
    spec = Path(spec)
    if not spec.is_dir():
        raise MeasurementError(f"{spec} does not exist")
    found = defaultdict(list)
    for bench in sorted(path for path in spec.iterdir() if path.is_dir()):
        for run in sorted(path for path in bench.iterdir() if path.is_dir()):
            found[bench.name].append(run_seconds(run))
    if not found:
        raise MeasurementError(f"{spec} holds no run")
    return dict(found)


def table(seconds):
    lines = ["| bench | runs | median run | CPU-minutes |", "|---|---|---|---|"]
    for bench, values in sorted(seconds.items(), key=lambda item: -sum(item[1])):
        ordered = sorted(values)
        lines.append(f"| {bench} | {len(values)} | {ordered[len(ordered) // 2]:.0f} s | {sum(values) / 60:.1f} |")
    lines.append(f"| all | {sum(len(values) for values in seconds.values())} | | "
                 f"{sum(sum(values) for values in seconds.values()) / 60:.1f} |")
    return "\n".join(lines)


def main(folder):
    spec = Path(folder) / "spec"
    print(f"reading the runs of {spec}", file=sys.stderr, flush=True)
    print(table(bench_seconds(spec)))


if __name__ == "__main__":
    try:
        main(sys.argv[1] if len(sys.argv) > 1 else DEFAULT_RUN)
    except MeasurementError as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(1)
