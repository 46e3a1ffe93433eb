"""eurypa control logic bench and reset test in Icarus"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RTL = [ROOT / "rtl" / "eurypa_ctrl.sv"]
RUNS = [
    ("logic bench", ROOT / "bench" / "logic" / "eurypa_ctrl_tb.sv", "failures"),
    ("reset test", ROOT / "bench" / "logic" / "eurypa_ctrl_reset_tb.sv", "reset_unknowns"),
]


def run(command, log):
    try:
        result = subprocess.run(command, capture_output=True, text=True, timeout=120)
    except subprocess.TimeoutExpired:
        sys.exit(f"error: {command[0]} ran past 120 s")
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        sys.stdout.write(result.stdout + result.stderr)
        sys.exit(f"error: {command[0]} failed, see {log}")
    return result.stdout


def main():
    for tool in ("iverilog", "vvp"):
        if shutil.which(tool) is None:
            sys.exit(f"error: {tool} is not installed")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic-bench"))
    work.mkdir(parents=True, exist_ok=True)

    # Print the figures last, once each, because signoff judges every line of the form name = number.
    figures = {}
    for label, testbench, figure in RUNS:
        # compile and run
        print(f"{label}: compiling {testbench.name}", flush=True)
        image = work / f"{testbench.stem}.vvp"
        run(["iverilog", "-g2012", "-Wall", "-o", str(image), *map(str, RTL), str(testbench)],
            work / f"{testbench.stem}.compile.log")

        print(f"{label}: running", flush=True)
        output = run(["vvp", "-n", str(image)], work / f"{testbench.stem}.log")

        # report misses and read the count
        for line in output.splitlines():
            if line.startswith(("mismatch", "unknown")):
                print(f"{label}: {line}")
        found = re.findall(rf"^{figure} = (\d+)$", output, re.M)
        if len(found) != 1:
            sys.exit(f"error: the {label} printed no single '{figure} = N' line")
        figures[figure] = int(found[0])

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
