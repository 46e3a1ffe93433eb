"""eurypa control logic bench, reset test and equivalence check"""

import os
import re
import shutil
import sys
from pathlib import Path

from flow.check import run
from flow.netlist import OUTPUT_PINS, SUPPLIES, kit_pin_orders

ROOT = Path(__file__).resolve().parent.parent
TOP = "eurypa_ctrl"
RTL = [ROOT / "rtl" / "eurypa_ctrl.sv"]
NETLIST = ROOT / "ip" / "ctrl.sp"
RUNS = [
    ("logic bench", ROOT / "bench" / "logic" / "eurypa_ctrl_tb.sv", "failures"),
    ("reset test", ROOT / "bench" / "logic" / "eurypa_ctrl_reset_tb.sv", "reset_unknowns"),
]
STATE_CELLS = "t:$*ff t:$*dff* t:$*dlatch* t:$*sr t:$_DFF* t:$_SDFF* t:$_DLATCH* t:$_SR_*"


def kit_files():
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2" / "libs.ref" / "sg13g2_stdcell"
    return kit / "spice" / "sg13g2_stdcell.spice", kit / "lib" / "sg13g2_stdcell_typ_1p20V_25C.lib"


def spice_statements(path):
    path = Path(path)
    if not path.is_file():
        sys.exit(f"error: no netlist {path}")
    statements = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        line = re.split(r"\s[$;]", line, maxsplit=1)[0].strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                sys.exit(f"error: {path} line {number} continues nothing")
            statements[-1] += " " + line[1:]
        else:
            statements.append(line)
    return statements


def read_gates(path, orders):
    """Ports and (cell, name, {pin: net}) of each kit cell in the subcircuit of the control logic."""
    statements = spice_statements(path)
    heads = [index for index, statement in enumerate(statements)
             if statement.split()[0].lower() == ".subckt" and statement.split()[1:2] == [TOP]]
    if len(heads) != 1:
        sys.exit(f"error: {path} has no single .subckt {TOP}")
    start = heads[0]
    ends = [index for index in range(start + 1, len(statements)) if statements[index].lower().startswith(".ends")]
    if not ends:
        sys.exit(f"error: .subckt {TOP} in {path} has no .ends")
    ports = [word for word in statements[start].split()[2:] if "=" not in word]

    instances = []
    for statement in statements[start + 1:ends[0]]:
        words = [word for word in statement.split() if "=" not in word]
        kind = words[0][0].lower()

        # wire loads carry no logic
        if kind == "c":
            continue
        if kind != "x":
            sys.exit(f"error: {words[0]} in {path} is neither a kit cell nor a wire load")

        # map the nodes onto the kit's pin order
        name, nodes, cell = words[0], words[1:-1], words[-1]
        if cell not in orders:
            sys.exit(f"error: {name} in {path} is a {cell}, which is not in the kit's SPICE netlist")
        if len(nodes) != len(orders[cell]):
            sys.exit(f"error: {name} in {path} has {len(nodes)} nodes, and {cell} has {len(orders[cell])} pins")
        pins = dict(zip(orders[cell], nodes))
        for pin, supply in SUPPLIES.items():
            if pin in pins and pins.pop(pin) != supply:
                sys.exit(f"error: {name} in {path} has its {pin} pin off the {supply} supply")
        instances.append((cell, name, pins))

    if not instances:
        sys.exit(f"error: no kit cell in .subckt {TOP} of {path}")
    return ports, instances


def identifier(name):
    return name if re.fullmatch(r"[A-Za-z_][A-Za-z0-9_$]*", name) else f"\\{name} "


def gate_verilog(ports, instances):
    supplies = set(SUPPLIES.values())
    constants = {SUPPLIES["VDD"]: "1'b1", SUPPLIES["VSS"]: "1'b0"}
    signals = [port for port in ports if port not in supplies]
    driven = {net for _, _, pins in instances for pin, net in pins.items() if pin in OUTPUT_PINS}
    nets = {net for _, _, pins in instances for net in pins.values()} - supplies - set(signals)

    lines = [f"module {TOP} ({', '.join(map(identifier, signals))});"]
    lines += [f"  {'output' if port in driven else 'input'} {identifier(port)};" for port in signals]
    lines += [f"  wire {identifier(net)};" for net in sorted(nets)]
    for cell, name, pins in instances:
        connections = ", ".join(f".{pin}({constants.get(net, identifier(net))})" for pin, net in pins.items())
        lines.append(f"  {cell} {identifier(name)} ({connections});")
    lines.append("endmodule")
    return "\n".join(lines) + "\n", [port for port in signals if port in driven]


def proof_result(log):
    text = Path(log).read_text() if Path(log).is_file() else ""
    found = re.findall(r"^SAT proof finished - (no model found: SUCCESS|model found: FAIL)!$", text, re.M)
    if len(found) != 1:
        sys.exit(f"error: the proof in {log} is undecided")
    return found[0].endswith("SUCCESS")


def equivalence(netlist, work):
    """Outputs of the RTL that the gates of the netlist do not give, proven by SAT on a miter."""
    kit_spice, liberty = kit_files()
    for needed in (kit_spice, liberty):
        if not needed.is_file():
            sys.exit(f"error: {needed} is missing")
    ports, instances = read_gates(netlist, kit_pin_orders(kit_spice))
    verilog, outputs = gate_verilog(ports, instances)
    gates = work / "ctrl_gates.v"
    gates.write_text(verilog)
    print(f"equivalence: {len(instances)} kit cells and {len(outputs)} outputs read from {netlist}", flush=True)

    # The cells take their function from the Liberty, so read_liberty runs without -lib. Each output
    # is one SAT proof over a single step, which holds only for logic without state, so a flip-flop
    # or latch on either side stops the run.
    script = [
        *(f"read_slang {path}" for path in RTL),
        f"prep -top {TOP}",
        f"rename {TOP} gold",
        "design -stash gold",
        f"read_liberty -ignore_miss_func {liberty}",
        f"read_verilog {gates}",
        f"hierarchy -check -top {TOP}",
        "flatten",
        f"rename {TOP} gate",
        "design -stash gate",
        "design -copy-from gold -as gold gold",
        "design -copy-from gate -as gate gate",
        "miter -equiv -flatten -make_outputs gold gate miter",
        "hierarchy -top miter",
        f"select -assert-none {' '.join(f'miter/{pattern}' for pattern in STATE_CELLS.split())}",
    ]
    logs = {output: work / f"proof_{output}.log" for output in outputs}
    for output, log in logs.items():
        log.unlink(missing_ok=True)
        script.append(f"tee -q -o {log} sat -prove gold_{output} gate_{output} -show-inputs miter")
    (work / "equivalence.ys").write_text("\n".join(script) + "\n")
    run(["yosys", "-s", str(work / "equivalence.ys")], work / "equivalence.log", 2)

    # read each proof
    failures = 0
    for output, log in logs.items():
        if proof_result(log):
            print(f"equivalence: {output} proven equal to the RTL", flush=True)
        else:
            failures += 1
            inputs = re.findall(r"^\s+\\in_(\w+)\s+\S+\s+\S+\s+(\S+)$", log.read_text(), re.M)
            values = " ".join(f"{name}={value}" for name, value in inputs)
            print(f"mismatch: {output} of the netlist differs from the RTL at {values}", flush=True)
    return failures


def main():
    for tool in ("iverilog", "vvp", "yosys"):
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
            work / f"{testbench.stem}.compile.log", 2)

        print(f"{label}: running", flush=True)
        output = run(["vvp", "-n", str(image)], work / f"{testbench.stem}.log", 2)

        # report misses and read the count
        for line in output.splitlines():
            if line.startswith(("mismatch", "unknown")):
                print(f"{label}: {line}")
        found = re.findall(rf"^{figure} = (\d+)$", output, re.M)
        if len(found) != 1:
            sys.exit(f"error: the {label} printed no single '{figure} = N' line")
        figures[figure] = int(found[0])

    # prove the routed cells equal to the RTL
    figures["equivalence_failures"] = equivalence(NETLIST, work)

    for figure, value in figures.items():
        print(f"{figure} = {value}")


if __name__ == "__main__":
    main()
