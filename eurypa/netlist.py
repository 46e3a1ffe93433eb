"""Leaf devices of a SPICE deck"""

import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from eurypa.errors import MeasurementError

TERMINALS = {
    "npn13g2": ("c", "b", "e", "bn"),
    "sg13_lv_nmos": ("d", "g", "s", "b"),
    "sg13_lv_pmos": ("d", "g", "s", "b"),
}
LV_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
GROUND = ("0", "gnd")

INLINE_COMMENT = re.compile(r"(;|(?<!\S)\$(?=\s|$)|(?<!\S)//).*")
WORD = re.compile(r"""(?:\{[^}]*\}|'[^']*'|"[^"]*"|[^\s{'"])+""")


class NetlistError(MeasurementError):
    """A deck cannot be read, or its hierarchy does not hold together."""


@dataclass(frozen=True)
class Device:
    """A leaf instance with the flat node of each terminal, as ngspice names them."""

    name: str
    model: str
    nodes: dict


@dataclass
class Subcircuit:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    origin: str = ""


@dataclass
class Netlist:
    top: Subcircuit
    subcircuits: dict
    global_nodes: set


def read(deck):
    """The subcircuits and top-level instances of a deck and the files it includes.

    The deck's first line is its title, as ngspice reads it, and included files have none.
    """
    deck = Path(deck)
    top = Subcircuit("", [], origin=str(deck))
    netlist, open_circuits = Netlist(top, {}, set()), [top]

    for origin, line in _statements(deck, title=True, parents=()):
        words = WORD.findall(re.sub(r"\s*=\s*", "=", line))
        key = words[0].lower()

        # open and close subcircuits
        if key == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"{origin}: '.subckt' without a name")
            name = words[1].lower()
            if name in netlist.subcircuits:
                raise NetlistError(f"{origin}: subcircuit {name} is defined twice (first at {netlist.subcircuits[name].origin})")
            ports = _positional(words[2:])
            if len(set(ports)) != len(ports):
                raise NetlistError(f"{origin}: subcircuit {name} names a port twice")
            netlist.subcircuits[name] = Subcircuit(name, ports, origin=origin)
            open_circuits.append(netlist.subcircuits[name])
        elif key == ".ends":
            if len(open_circuits) == 1:
                raise NetlistError(f"{origin}: '.ends' without a '.subckt'")
            open_circuits.pop()
        elif key == ".global":
            netlist.global_nodes.update(word.lower() for word in words[1:])

        # note an instance's nodes and subcircuit
        elif key.startswith("x"):
            positional = _positional(words[1:])
            if not positional:
                raise NetlistError(f"{origin}: instance {key} names no subcircuit")
            open_circuits[-1].instances.append((key, positional[:-1], positional[-1], origin))

    if len(open_circuits) > 1:
        raise NetlistError(f"{open_circuits[-1].origin}: subcircuit {open_circuits[-1].name} has no '.ends'")
    return netlist


def find_devices(deck, models):
    """Every leaf instance of the named kit models, through the whole hierarchy."""
    wanted = {}
    for model in models:
        if model.lower() not in TERMINALS:
            raise NetlistError(f"no terminal list is known for the model {model}")
        wanted[model.lower()] = TERMINALS[model.lower()]

    netlist, found = read(deck), []
    _expand(netlist, netlist.top, "", {}, wanted, found, ())
    return found


def _expand(netlist, circuit, prefix, ports, wanted, found, chain):
    for name, nodes, target, origin in circuit.instances:
        flat = [_flat_node(node.lower(), prefix, ports, netlist.global_nodes) for node in nodes]
        if target in wanted:
            if len(flat) != len(wanted[target]):
                raise NetlistError(f"{origin}: {name} has {len(flat)} nodes, and {target} has {len(wanted[target])} terminals")
            found.append(Device(prefix + name, target, dict(zip(wanted[target], flat))))
            continue

        # A subcircuit that the deck does not define comes from the kit's model libraries and holds nothing asked for.
        child = netlist.subcircuits.get(target)
        if child is None:
            continue
        if target in chain:
            raise NetlistError(f"{origin}: subcircuit {target} instantiates itself")
        if len(flat) != len(child.ports):
            raise NetlistError(f"{origin}: {name} has {len(flat)} nodes, and {target} has {len(child.ports)} ports")
        _expand(netlist, child, prefix + name + ".", dict(zip(child.ports, flat)), wanted, found, chain + (target,))


def _flat_node(node, prefix, ports, global_nodes):
    if node in GROUND:
        return "0"
    if node in ports:
        return ports[node]
    if node in global_nodes:
        return node
    return prefix + node


def _positional(words):
    """Words ahead of the parameters, lower case."""
    positional = []
    for word in words:
        if word.lower() == "params:" or "=" in word:
            break
        positional.append(word.lower())
    return positional


def _statements(path, title, parents):
    """(origin, statement) of a file, with continuations joined, comments dropped and includes read in."""
    if path.resolve() in parents:
        raise NetlistError(f"{path}: the file includes itself")
    try:
        lines = path.read_text(errors="replace").splitlines()
    except OSError as error:
        raise NetlistError(f"{path}: cannot be read ({error.strerror})") from None

    # join continuation lines
    statements, skip = [], 1 if title else 0
    for number, line in enumerate(lines[skip:], 1 + skip):
        line = INLINE_COMMENT.sub("", line).strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not statements:
                raise NetlistError(f"{path}:{number}: a continuation line with nothing to continue")
            statements[-1][1] += " " + line[1:].strip()
        else:
            statements.append([f"{path}:{number}", line])

    # read includes in and skip control blocks
    in_control = False
    for origin, statement in statements:
        key = statement.split()[0].lower()
        if in_control:
            in_control = key != ".endc"
        elif key == ".control":
            in_control = True
        elif key == ".end":
            return
        elif key in (".include", ".inc", ".incl"):
            words = statement.split(None, 1)
            if len(words) < 2:
                raise NetlistError(f"{origin}: '{key}' names no file")
            name = os.path.expandvars(os.path.expanduser(words[1].strip().strip("\"'")))
            yield from _statements(path.parent / name, False, parents + (path.resolve(),))
        elif key == ".lib":
            # skip the kit's model sections, which hold no part of the design
            continue
        else:
            yield origin, statement
