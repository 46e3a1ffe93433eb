"""eurypa control logic netlist from the flow"""

import re
import sys
from pathlib import Path

PORTS = ["EN", "PUMP_EN", "TEST", "BIAS_EN", "PUMP_OFF", "DET_OFF", "VDDL", "VSS"]
SUPPLIES = {"VDD": "VDDL", "VSS": "VSS"}
WIRE_LOADS = [("cw_bias", "BIAS_EN", "5f"), ("cw_pump", "PUMP_OFF", "8f"), ("cw_detoff", "DET_OFF", "5f")]
OUTPUT_PINS = {"X", "Y"}


def kit_pin_orders(spice_path):
    orders = {}
    for line in Path(spice_path).read_text().splitlines():
        fields = line.split()
        if fields and fields[0].lower() == ".subckt":
            orders[fields[1]] = fields[2:]
    return orders


def read_instances(verilog_path):
    text = Path(verilog_path).read_text()
    if re.search(r"^\s*assign\b", text, re.M):
        sys.exit("error: the routed netlist joins ports with assign, which the SPICE view can't hold")
    instances = []
    for match in re.finditer(r"^\s*(sg13g2_\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        cell, name, body = match.groups()
        if cell.startswith(("sg13g2_fill_", "sg13g2_decap_")):
            continue
        pins = dict(re.findall(r"\.(\w+)\(([^)]*)\)", body))
        instances.append((cell, name, pins))
    if not instances:
        sys.exit(f"error: no kit cell found in {verilog_path}")
    return instances


def spice_lines(instances, orders):
    lines = []
    for cell, name, pins in sorted(instances, key=lambda item: item[0]):
        if cell not in orders:
            sys.exit(f"error: {cell} is not in the kit's SPICE netlist")
        output = next(net for pin, net in pins.items() if pin in OUTPUT_PINS)
        nodes = []
        for pin in orders[cell]:
            if pin in SUPPLIES:
                nodes.append(SUPPLIES[pin])
            elif pin in pins:
                nodes.append(pins[pin].strip())
            else:
                sys.exit(f"error: pin {pin} of {name} ({cell}) is not connected")
        lines.append(f"x{output.lower()} {' '.join(nodes)} {cell}")
    return lines


def main():
    verilog_path, spice_path, out_path = sys.argv[1:4]

    # map the routed cells onto the kit's pin order
    instances = read_instances(verilog_path)
    cells = spice_lines(instances, kit_pin_orders(spice_path))

    # write the subcircuit
    deck = [
        "* eurypa control logic",
        "",
        "* Written by flow/netlist.py from the routed netlist of flow/run.sh. Do not edit by hand.",
        "* BIAS_EN = EN, PUMP_OFF = EN and not PUMP_EN, DET_OFF = not (EN and TEST)",
        f".subckt eurypa_ctrl {' '.join(PORTS)}",
        *cells,
        "",
        "* estimated wire loads",
        *(f"{name} {net} VSS {value}" for name, net, value in WIRE_LOADS),
        ".ends eurypa_ctrl",
    ]
    Path(out_path).write_text("\n".join(deck) + "\n")
    print(f"netlist: {len(cells)} kit cells written to {out_path}")


if __name__ == "__main__":
    main()
