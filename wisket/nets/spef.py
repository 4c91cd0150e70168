"""Detailed and reduced SPEF of a coupled pair, and strict readers of what we write.

OpenSTA 3.1.0 reads a SPEF with a wrong total, a coupling listed in one net
only, a pin left out of *CONN or another unit scale without a word, so the
readers here refuse each of those instead.
"""

import re
from dataclasses import dataclass, field
from pathlib import Path

from . import case as cases

# OpenSTA wants every one of these, in this order
HEADER = ('*SPEF "IEEE 1481-1998"', '*DESIGN "top"', '*DATE "none"', '*VENDOR "wisket"', '*PROGRAM "wisket nets"',
          '*VERSION "1"', '*DESIGN_FLOW "NETLIST_TYPE_VERILOG"', "*DIVIDER /", "*DELIMITER :",
          "*BUS_DELIMITER [ ]", "*T_UNIT 1 NS", "*C_UNIT 1 FF", "*R_UNIT 1 OHM", "*L_UNIT 1 HENRY")
UNITS = {"*C_UNIT": {"FF": 1e-15, "PF": 1e-12}, "*R_UNIT": {"OHM": 1.0, "KOHM": 1e3}}
FEMTO = 1e-15


class SpefError(ValueError):
    """A SPEF file is missing, or does not parse as a net we write."""


@dataclass
class Net:
    name: str
    total: float
    pins: dict = field(default_factory=dict)       # instance:pin -> (direction, cell)
    ground: list = field(default_factory=list)     # (node, F)
    coupling: list = field(default_factory=list)   # (node, other node, F)
    resistors: list = field(default_factory=list)  # (node, node, ohm)


def _value(value):
    return f"{value:.6g}"


def _fine(value):
    # the pi that OpenSTA reads must hold the case's capacitance within 1e-6, which six digits cannot
    return f"{value:.9g}"


def text(pair, cells, factor=None):
    """The SPEF of both lines of a pair; with a factor, the coupling grounded at that factor on both sides."""
    lines = list(HEADER)
    for line in pair.lines():
        ground = dict(line.ground)
        coupled = []
        for (victim_node, aggressor_node), farads in pair.coupling.items():
            mine, other = (victim_node, aggressor_node) if line is pair.victim else (aggressor_node, victim_node)
            if factor is None:
                coupled.append((mine, other, farads))
            else:
                ground[mine] = ground.get(mine, 0.0) + factor * farads
        total = sum(ground.values()) + sum(farads for _, _, farads in coupled)
        lines += ["", f"*D_NET {line.name} {_value(total / FEMTO)}", "*CONN"]
        lines.append(f"*I {line.driver} O *D {cells[line.driver]}")
        lines += [f"*I {load} I *D {cells[load]}" for load in line.loads]
        lines.append("*CAP")
        number = 0
        for node, farads in ground.items():
            number += 1
            lines.append(f"{number} {node} {_value(farads / FEMTO)}")
        for mine, other, farads in coupled:
            number += 1
            lines.append(f"{number} {mine} {other} {_value(farads / FEMTO)}")
        lines.append("*RES")
        for number, (a, b, ohms) in enumerate(line.resistors, 1):
            lines.append(f"{number} {a} {b} {_value(ohms)}")
        lines.append("*END")
    return "\n".join(lines) + "\n"


def _fail(path, number, reason):
    return SpefError(f"{path} line {number}: {reason}")


def _number(path, number, word):
    try:
        value = float(word)
    except ValueError:
        raise _fail(path, number, f"{word!r} is not a number") from None
    if value < 0:
        raise _fail(path, number, f"{word} is negative")
    return value


def _lines(path):
    try:
        return path.read_text().splitlines()
    except OSError as error:
        raise SpefError(f"cannot read {path}: {error.strerror}") from None


def _unit(path, number, words, units):
    """The scale to SI of a unit line such as *C_UNIT 1 FF."""
    if len(words) != 3 or words[1] != "1" or words[2] not in units[words[0]]:
        raise _fail(path, number, f"unknown unit {' '.join(words[1:])}")
    return units[words[0]][words[2]]


def read(path):
    """Every *D_NET of a file, its figures in F and ohm, each node checked to be a pin or a node of a net here."""
    path = Path(path)
    lines = _lines(path)
    scale = {}
    nets, net, section = {}, None, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("//"):
            continue
        key = words[0]
        if net is None:
            if key in UNITS:
                scale[key] = _unit(path, number, words, UNITS)
            elif key == "*D_NET":
                if len(words) != 3:
                    raise _fail(path, number, "*D_NET needs a name and a total")
                if words[1] in nets:
                    raise _fail(path, number, f"net {words[1]} is written twice")
                if set(scale) != set(UNITS):
                    raise _fail(path, number, "*C_UNIT and *R_UNIT must come before the first net")
                net = Net(words[1], _number(path, number, words[2]) * scale["*C_UNIT"])
                nets[net.name] = net
                section = None
            elif key == "*R_NET":
                raise _fail(path, number, "an *R_NET, which OpenSTA 3.1.0 keeps for the rising edge at max only")
            elif not key.startswith("*"):
                raise _fail(path, number, f"cannot parse {line.strip()[:60]!r}")
            continue
        if key in ("*CONN", "*CAP", "*RES"):
            if key == "*CAP" and section != "*CONN":
                raise _fail(path, number, f"net {net.name} has no *CONN before its *CAP")
            section = key
        elif key == "*END":
            if section != "*RES":
                raise _fail(path, number, f"net {net.name} ends before its *RES")
            net, section = None, None
        elif section == "*CONN" and key == "*I":
            if len(words) != 5 or words[2] not in ("I", "O", "B") or words[3] != "*D":
                raise _fail(path, number, f"*I entry does not parse: {line.strip()}")
            net.pins[words[1]] = (words[2], words[4])
        elif section == "*CAP" and len(words) in (3, 4):
            farads = _number(path, number, words[-1]) * scale["*C_UNIT"]
            if len(words) == 3:
                net.ground.append((words[1], farads))
            else:
                net.coupling.append((words[1], words[2], farads))
        elif section == "*RES" and len(words) == 4:
            net.resistors.append((words[1], words[2], _number(path, number, words[3]) * scale["*R_UNIT"]))
        else:
            raise _fail(path, number, f"cannot parse {line.strip()[:60]!r}")
    if net is not None:
        raise SpefError(f"{path}: net {net.name} has no *END")
    if not nets:
        raise SpefError(f"{path} holds no *D_NET")
    _check_nodes(path, nets)
    return nets


def owner(node, nets):
    """The net that a node belongs to: the net whose *CONN lists the pin, or the net named before the colon."""
    for net in nets.values():
        if node in net.pins:
            return net.name
    name, _, index = node.rpartition(":")
    if name in nets and re.fullmatch(r"\d+", index):
        return name
    return None


def _check_nodes(path, nets):
    for net in nets.values():
        if not net.pins:
            raise SpefError(f"{path}: net {net.name} has an empty *CONN")
        mine = [node for node, _ in net.ground] + [node for a, b, _ in net.resistors for node in (a, b)]
        mine += [a for a, _, _ in net.coupling]
        for node in mine:
            if owner(node, nets) != net.name:
                raise SpefError(f"{path}: net {net.name} names node {node}, which is neither its pin nor its node")
        for _, other, _ in net.coupling:
            if owner(other, nets) in (None, net.name):
                raise SpefError(f"{path}: a coupling of net {net.name} reaches node {other}, "
                                "which belongs to no other net of the file")
        total = sum(f for _, f in net.ground) + sum(f for _, _, f in net.coupling)
        if abs(total - net.total) > 1e-3 * max(total, net.total) + 1e-21:
            raise SpefError(f"{path}: net {net.name} gives a total of {net.total / FEMTO:.6g} fF, "
                            f"but its capacitors add up to {total / FEMTO:.6g} fF")
    # a coupling capacitor is listed in both of its nets, or OpenSTA drops it from the net that leaves it out
    listed = {}
    for net in nets.values():
        for a, b, farads in net.coupling:
            listed.setdefault(frozenset((a, b)), []).append((net.name, farads))
    for nodes, entries in listed.items():
        if (len(entries) != 2 or entries[0][0] == entries[1][0]
                or abs(entries[0][1] - entries[1][1]) > 1e-6 * entries[0][1]):
            raise SpefError(f"{path}: the coupling between {' and '.join(sorted(nodes))} "
                            "is not listed once in each of its two nets with one value")


@dataclass
class ReducedNet:
    name: str
    total: float
    driver: str
    cell: str
    tree: cases.Line   # its loads are every other pin of the *CONN, its ground the *CAP


def reduced_text(trees, cells):
    """Reduced SPEF: each line as the small *D_NET of reduce.pi_tree, the figures in fF and ohm to nine digits.

    OpenSTA 3.1.0 keeps the pi and Elmore delays of an *R_NET for the rising edge at max only and times every
    other edge into the pins alone, while it reduces a *D_NET for each edge at min and at max.
    """
    lines = list(HEADER)
    for tree in trees:
        lines += ["", f"*D_NET {tree.name} {_fine(sum(tree.ground.values()) / FEMTO)}", "*CONN",
                  f"*I {tree.driver} O *D {cells[tree.driver]}"]
        lines += [f"*I {load} I *D {cells[load]}" for load in tree.loads]
        lines.append("*CAP")
        lines += [f"{number} {node} {_fine(farads / FEMTO)}"
                  for number, (node, farads) in enumerate(tree.ground.items(), 1)]
        lines.append("*RES")
        lines += [f"{number} {a} {b} {_fine(ohms)}" for number, (a, b, ohms) in enumerate(tree.resistors, 1)]
        lines.append("*END")
    return "\n".join(lines) + "\n"


def read_reduced(path):
    """Every net of a reduced SPEF as a tree of its own, with one driving pin and no coupling capacitor, since the
    reduction has already placed the coupling."""
    path = Path(path)
    nets = {}
    for net in read(path).values():
        drivers = [pin for pin, (direction, _) in net.pins.items() if direction == "O"]
        if len(drivers) != 1:
            raise SpefError(f"{path}: net {net.name} has {len(drivers)} driving pins, where a reduced net has one")
        if net.coupling:
            raise SpefError(f"{path}: net {net.name} holds a coupling capacitor, where a reduced net holds none")
        ground = {}
        for node, farads in net.ground:
            ground[node] = ground.get(node, 0.0) + farads
        driver = drivers[0]
        tree = cases.Line(net.name, driver, [pin for pin in net.pins if pin != driver], list(net.resistors), ground)
        nets[net.name] = ReducedNet(net.name, net.total, driver, net.pins[driver][1], tree)
    return nets
