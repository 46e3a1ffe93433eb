"""Wiring capacitance of drawn cells"""

import re
from collections import defaultdict
from dataclasses import dataclass, field

from eurypa.errors import MeasurementError

GROUND = "vss"
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)


@dataclass
class Lumped:
    """A cell's wiring capacitance folded onto its ports, in farads."""

    cell: str
    ports: list
    between: dict = field(default_factory=dict)
    inner_dropped: float = 0.0
    inner_nets: int = 0

    def total(self, port):
        """Capacitance of a port's net to every other net, as it was lumped."""
        port = port.lower()
        return sum(value for pair, value in self.between.items() if port in pair)


def number(word):
    match = NUMBER.fullmatch(word.strip())
    if not match:
        raise MeasurementError(f"'{word}' is not a SPICE number")
    return float(match.group(1)) * SCALE.get((match.group(2) or "").lower(), 1.0)


def joined(text):
    """The lines of a netlist with continuation lines joined to the line they continue."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    return lines


def bounds(lines, cell):
    """(index of the '.subckt' line, index of its '.ends' line) of one subcircuit."""
    start = None
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() == ".subckt" and words[1].lower() == cell.lower():
            start = index
        elif start is not None and words and words[0].lower() == ".ends":
            return start, index
    raise MeasurementError(f"the netlist has no complete subcircuit {cell.lower()}")


def ports_of(line):
    return [word for word in line.split()[2:] if "=" not in word]


def subcircuit(text, cell):
    """(ports, body lines) of one subcircuit of a netlist, continuation lines joined."""
    lines = joined(text)
    start, end = bounds(lines, cell)
    return [port.lower() for port in ports_of(lines[start])], lines[start + 1:end]


def definition(text, cell):
    """The lines of one subcircuit, from its '.subckt' line to its '.ends' line."""
    lines = text.splitlines()
    start, end = bounds(lines, cell)
    return lines[start:end + 1]


def lump(text, cell):
    """Fold a cell's extracted capacitors onto its ports.

    A capacitor between two ports stays between them, and one from a port to an inner net
    goes from that port to VSS. One from an inner net to VSS or to another inner net is
    dropped, because the schematic's inner nets are not the extraction's.
    """
    ports, body = subcircuit(text, cell)
    if GROUND not in ports:
        raise MeasurementError(f"the subcircuit {cell} has no {GROUND.upper()} port")
    result = Lumped(cell, ports)
    between, inner = defaultdict(float), set()

    # sort each capacitor by where its ends lie
    for line in body:
        words = line.split()
        if not words or not words[0].lower().startswith("c"):
            continue
        if len(words) < 4:
            raise MeasurementError(f"{cell}: a capacitor line has too few fields: '{line.strip()}'")
        ends, value = [word.lower() for word in words[1:3]], number(words[3])
        on_ports = [end for end in ends if end in ports]
        if len(on_ports) == 2 and ends[0] != ends[1]:
            between[tuple(sorted(ends))] += value
        elif len(on_ports) == 1 and on_ports[0] != GROUND:
            between[tuple(sorted((on_ports[0], GROUND)))] += value
        elif on_ports in ([], [GROUND]):
            result.inner_dropped += value
            inner.update(end for end in ends if end not in ports)
    result.between, result.inner_nets = dict(between), len(inner)
    return result


def annotate(schematic, lumped):
    """The schematic text with the lumped capacitors placed inside its subcircuit."""
    lines = joined(schematic)
    start, end = bounds(lines, lumped.cell)
    names = {port.lower(): port for port in ports_of(lines[start])}
    missing = sorted(set(lumped.ports) - set(names))
    if missing:
        raise MeasurementError(f"the schematic of {lumped.cell} lacks the extracted ports {', '.join(missing)}")

    # write one capacitor for each pair of ports, ahead of the subcircuit's end
    added = ["* wiring capacitance lumped from the extraction"]
    for index, ((first, second), value) in enumerate(sorted(lumped.between.items())):
        added.append(f"cwire{index} {names[first]} {names[second]} {value:.6g}")
    return "\n".join(lines[:end] + added + lines[end:]) + "\n"
