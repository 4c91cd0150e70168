"""One coupled net case: its case.toml, and the RC tree of both lines built from it.

A case is a victim line driven by one Q pin along a straight trunk, with its
receivers on the trunk or on short stubs off it, and an aggressor line that
runs beside the trunk over the coupled span. Every figure of the tree comes
from the case and the layer RC of its corner, so that the checks can rebuild
their expectations from the same two sources without reading a written file.
"""

import math
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

from . import layers

COUPLINGS = ("whole", "near", "far")
DIRECTIONS = ("same", "opposite")
VICTIM = "victim"
AGGRESSOR = "aggressor"
FEMTO = 1e-15


class CaseError(ValueError):
    """A case.toml is missing, does not parse, or describes no buildable net."""


@dataclass(frozen=True)
class Driver:
    instance: str
    cell: str
    pin: str
    max_capacitance: float


@dataclass(frozen=True)
class Receiver:
    instance: str
    cell: str
    pin: str
    capacitance: float
    tap_um: float = 0.0
    stub_um: float = 0.0

    @property
    def node(self):
        return f"{self.instance}:{self.pin}"


@dataclass(frozen=True)
class Case:
    name: str
    corner: str
    layer: str
    width_um: float
    spacing_um: float
    length_um: float
    coupling: str
    direction: str
    segment_um: float
    driver: Driver
    receivers: tuple
    aggressor: Driver
    aggressor_receiver: Receiver

    @property
    def span(self):
        """The coupled stretch of the trunk, in um from the victim's driver."""
        half = self.length_um / 2
        return {"whole": (0.0, self.length_um), "near": (0.0, half), "far": (half, self.length_um)}[self.coupling]

    @property
    def coupled_um(self):
        start, end = self.span
        return end - start


def _need(table, key, kind, where):
    if key not in table:
        raise CaseError(f"{where}: no {key}")
    value = table[key]
    if kind is float and isinstance(value, int) and not isinstance(value, bool):
        value = float(value)
    if not isinstance(value, kind) or isinstance(value, bool):
        raise CaseError(f"{where}: {key} is not a {kind.__name__}")
    return value


def _driver(table, where):
    if not isinstance(table, dict):
        raise CaseError(f"{where}: not a table")
    return Driver(_need(table, "instance", str, where), _need(table, "cell", str, where),
                  _need(table, "pin", str, where), _need(table, "max_capacitance_ff", float, where) * FEMTO)


def _receiver(table, where, on_trunk=True):
    if not isinstance(table, dict):
        raise CaseError(f"{where}: not a table")
    tap = _need(table, "tap_um", float, where) if on_trunk else 0.0
    stub = _need(table, "stub_um", float, where) if on_trunk else 0.0
    return Receiver(_need(table, "instance", str, where), _need(table, "cell", str, where),
                    _need(table, "pin", str, where), _need(table, "capacitance_ff", float, where) * FEMTO, tap, stub)


KEYS = ("name", "corner", "layer", "width_um", "spacing_um", "length_um", "coupling", "direction", "segment_um",
        "driver", "receivers", "aggressor", "aggressor_receiver")


def from_table(data, where):
    """A case from the parsed table of its case.toml, with every field and limit checked."""
    unknown = sorted(set(data) - set(KEYS))
    if unknown:
        raise CaseError(f"{where}: unknown keys {', '.join(unknown)}")
    receivers = data.get("receivers")
    if not isinstance(receivers, list) or not receivers:
        raise CaseError(f"{where}: no [[receivers]]")
    case = Case(
        name=_need(data, "name", str, where), corner=_need(data, "corner", str, where),
        layer=_need(data, "layer", str, where), width_um=_need(data, "width_um", float, where),
        spacing_um=_need(data, "spacing_um", float, where), length_um=_need(data, "length_um", float, where),
        coupling=_need(data, "coupling", str, where), direction=_need(data, "direction", str, where),
        segment_um=_need(data, "segment_um", float, where),
        driver=_driver(data.get("driver"), f"{where} [driver]"),
        receivers=tuple(_receiver(table, f"{where} [[receivers]] {number}")
                        for number, table in enumerate(receivers, 1)),
        aggressor=_driver(data.get("aggressor"), f"{where} [aggressor]"),
        aggressor_receiver=_receiver(data.get("aggressor_receiver"), f"{where} [aggressor_receiver]", False))
    validate(case, where)
    return case


def validate(case, where):
    if case.coupling not in COUPLINGS:
        raise CaseError(f"{where}: coupling {case.coupling!r} is not one of {', '.join(COUPLINGS)}")
    if case.direction not in DIRECTIONS:
        raise CaseError(f"{where}: direction {case.direction!r} is not one of {', '.join(DIRECTIONS)}")
    try:
        layers.layer(case.layer, case.corner)
    except layers.LayerError as error:
        raise CaseError(f"{where}: {error}") from None
    for name in ("width_um", "spacing_um", "length_um", "segment_um"):
        if not getattr(case, name) > 0:
            raise CaseError(f"{where}: {name} must be above zero")
    instances = [case.driver.instance, case.aggressor.instance, case.aggressor_receiver.instance]
    for receiver in case.receivers:
        instances.append(receiver.instance)
        if not 0 < receiver.tap_um <= case.length_um or receiver.stub_um < 0:
            raise CaseError(f"{where}: receiver {receiver.instance} sits off the trunk")
    taps = [r.tap_um for r in case.receivers if r.stub_um == 0]
    if len(set(taps)) != len(taps):
        raise CaseError(f"{where}: two receivers sit on one point of the trunk")
    if len(set(instances)) != len(instances):
        raise CaseError(f"{where}: an instance name is used twice")


def read(path):
    path = Path(path)
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise CaseError(f"cannot read {path}: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise CaseError(f"{path} does not parse: {error}") from None
    return from_table(data, str(path))


def _number(value):
    return f"{value:.10g}"


def to_text(case, header):
    """case.toml of one case, figures in um and fF."""
    lines = [f"# {header}", f'name = "{case.name}"', f'corner = "{case.corner}"', f'layer = "{case.layer}"',
             f"width_um = {_number(case.width_um)}", f"spacing_um = {_number(case.spacing_um)}",
             f"length_um = {_number(case.length_um)}", f'coupling = "{case.coupling}"',
             f'direction = "{case.direction}"', f"segment_um = {_number(case.segment_um)}"]

    def pin_lines(pin, extra):
        return [f'instance = "{pin.instance}"', f'cell = "{pin.cell}"', f'pin = "{pin.pin}"'] + extra

    lines += ["", "[driver]"] + pin_lines(case.driver, [
        f"max_capacitance_ff = {_number(case.driver.max_capacitance / FEMTO)}"])
    for receiver in case.receivers:
        lines += ["", "[[receivers]]"] + pin_lines(receiver, [
            f"capacitance_ff = {_number(receiver.capacitance / FEMTO)}", f"tap_um = {_number(receiver.tap_um)}",
            f"stub_um = {_number(receiver.stub_um)}"])
    lines += ["", "[aggressor]"] + pin_lines(case.aggressor, [
        f"max_capacitance_ff = {_number(case.aggressor.max_capacitance / FEMTO)}"])
    lines += ["", "[aggressor_receiver]"] + pin_lines(case.aggressor_receiver, [
        f"capacitance_ff = {_number(case.aggressor_receiver.capacitance / FEMTO)}"])
    return "\n".join(lines) + "\n"


def wire_totals(case, corner):
    """Coupling and each line's ground capacitance, from the geometry and the layer RC alone, in F."""
    rc = layers.layer(case.layer, corner)
    alone = rc.ground_per_um(case.width_um)
    beside = rc.ground_per_um(case.width_um, case.spacing_um)
    stubs = sum(receiver.stub_um for receiver in case.receivers)
    return {"coupling": rc.coupling_per_um(case.spacing_um) * case.coupled_um,
            VICTIM: beside * case.coupled_um + alone * (case.length_um - case.coupled_um + stubs),
            AGGRESSOR: beside * case.coupled_um}


# RC tree

@dataclass
class Line:
    """One net as an RC tree: resistors between named nodes and capacitance from nodes to ground."""

    name: str
    driver: str
    loads: list
    resistors: list = field(default_factory=list)
    ground: dict = field(default_factory=dict)

    def add_ground(self, node, farads):
        self.ground[node] = self.ground.get(node, 0.0) + farads


@dataclass
class Pair:
    victim: Line
    aggressor: Line
    coupling: dict = field(default_factory=dict)  # (victim node, aggressor node) -> F

    def lines(self):
        return (self.victim, self.aggressor)


def _cuts(start, end, segment):
    count = max(1, math.ceil(round((end - start) / segment, 9)))
    return [start + (end - start) * k / count for k in range(1, count)] + [end]


def trunk_points(case):
    """Positions of the trunk's nodes: every tap, the span's ends, and cuts of at most one segment between them."""
    start, end = case.span
    keys = sorted({0.0, case.length_um, start, end, *(r.tap_um for r in case.receivers)})
    points = [0.0]
    for a, b in zip(keys, keys[1:]):
        points += _cuts(a, b, case.segment_um)
    return points


def build(case):
    """The victim and aggressor lines of a case, and the coupling between them, at the case's corner."""
    rc = layers.layer(case.layer, case.corner)
    ohms_per_um = rc.resistance_per_um(case.width_um)
    alone = rc.ground_per_um(case.width_um)
    beside = rc.ground_per_um(case.width_um, case.spacing_um)
    coupling = rc.coupling_per_um(case.spacing_um)
    start, end = case.span

    points = trunk_points(case)
    victim = Line(VICTIM, f"{case.driver.instance}:{case.driver.pin}", [r.node for r in case.receivers])
    on_trunk = {r.tap_um: r.node for r in case.receivers if r.stub_um == 0}
    names = {}
    for index, position in enumerate(points):
        names[position] = victim.driver if index == 0 else on_trunk.get(position, f"{VICTIM}:{index}")
    for a, b in zip(points, points[1:]):
        length = b - a
        victim.resistors.append((names[a], names[b], ohms_per_um * length))
        per_um = beside if start <= a and b <= end else alone
        victim.add_ground(names[a], per_um * length / 2)
        victim.add_ground(names[b], per_um * length / 2)

    count = len(points)
    for receiver in case.receivers:
        if receiver.stub_um == 0:
            continue
        previous = names[receiver.tap_um]
        cuts = _cuts(0.0, receiver.stub_um, case.segment_um)
        for k, position in enumerate(cuts):
            if k == len(cuts) - 1:
                node = receiver.node
            else:
                node = f"{VICTIM}:{count}"
                count += 1
            length = position - (cuts[k - 1] if k else 0.0)
            victim.resistors.append((previous, node, ohms_per_um * length))
            victim.add_ground(previous, alone * length / 2)
            victim.add_ground(node, alone * length / 2)
            previous = node

    # the aggressor runs beside the span, driven from the victim's end or the far one
    span_points = [p for p in points if start <= p <= end]
    if case.direction == "opposite":
        span_points = span_points[::-1]
    aggressor_driver = f"{case.aggressor.instance}:{case.aggressor.pin}"
    far = case.aggressor_receiver.node
    aggressor = Line(AGGRESSOR, aggressor_driver, [far])
    partner = {}
    for index, position in enumerate(span_points):
        if index == 0:
            partner[position] = aggressor_driver
        elif index == len(span_points) - 1:
            partner[position] = far
        else:
            partner[position] = f"{AGGRESSOR}:{index}"
    pair = Pair(victim, aggressor)
    for a, b in zip(span_points, span_points[1:]):
        length = abs(b - a)
        aggressor.resistors.append((partner[a], partner[b], ohms_per_um * length))
        aggressor.add_ground(partner[a], beside * length / 2)
        aggressor.add_ground(partner[b], beside * length / 2)
        for position in (a, b):
            key = (names[position], partner[position])
            pair.coupling[key] = pair.coupling.get(key, 0.0) + coupling * length / 2
    return pair


def tree(line, pins, coupling=None, factor=1.0):
    """The driver's tree of a line: its nodes from the driver out, each node's parent and the resistance to it,
    and the capacitance at each node with the pin loads and the coupling grounded at a factor.

    A resistor that closes a loop or that no path from the driver reaches, and a capacitor to ground on a node
    off the tree, raise CaseError. A pin that no resistor reaches is left off the tree, because that is how a
    writer that drops a receiver's wire fails, and the net check names such a pin from the written files.
    """
    links = {}
    for a, b, ohms in line.resistors:
        links.setdefault(a, []).append((b, ohms))
        links.setdefault(b, []).append((a, ohms))
    order, parent = [line.driver], {line.driver: (None, 0.0)}
    for node in order:
        for child, ohms in links.get(node, []):
            if child == parent[node][0]:
                continue
            if child in parent:
                raise CaseError(f"net {line.name} is not a tree at {child}")
            parent[child] = (node, ohms)
            order.append(child)
    if len(line.resistors) != len(order) - 1:
        stray = next(f"{a}-{b}" for a, b, _ in line.resistors if a not in parent)
        raise CaseError(f"net {line.name} is not a tree: the resistor {stray} is not joined to {line.driver}")
    stray = sorted(node for node in line.ground if node not in parent)
    if stray:
        raise CaseError(f"net {line.name} has capacitance on {stray[0]}, which no resistor joins to {line.driver}")
    caps = {node: line.ground.get(node, 0.0) for node in order}
    for node, farads in pins.items():
        if node in caps:
            caps[node] += farads
    for pair, farads in (coupling or {}).items():
        for node in caps.keys() & set(pair):
            caps[node] += factor * farads
    return order, parent, caps


def elmore(line, pins, coupling=None, factor=1.0):
    """Elmore delay from the driver to every node of its tree, with pin loads and the coupling grounded at a
    factor."""
    order, parent, caps = tree(line, pins, coupling, factor)
    downstream = dict(caps)
    for node in reversed(order[1:]):
        downstream[parent[node][0]] += downstream[node]
    delay = {line.driver: 0.0}
    for node in order[1:]:
        up, ohms = parent[node]
        delay[node] = delay[up] + ohms * downstream[node]
    return delay
