"""Transistor-level runs of the whole victim path of a coupled net case.

One ngspice run holds the victim's driver cell, which launches Q rising and
then falling on its clock, the victim and aggressor lines of net.sp with
their coupling, every receiving cell on its pin, and the aggressor's driver
holding its Q by its own transistors. From it we read the path delay from the
launching clock edge, and the slew, at the driver's Q and at every receiving pin.
"""

import functools
import string
import sys
from dataclasses import dataclass, field
from importlib import resources
from pathlib import Path
from time import monotonic

from .. import kit
from ..cells import benches, latch_benches
from ..cells.kinds import Latch, cell_kind
from ..spice import measure, pool, steps
from ..spice.decks import SPICE_OPTIONS, Run, VoidPoint, extracted_netlist, simulate, step_cap, subckt_ports
from ..spice.ngspice import SpiceError, exact
from ..spice.stimulus import FAST_SLEW, Wave, max_step, ramp_time, settle_time
from . import case as cases
from .check import NetCheckError, read_netlist
from .writer import spice_node, subcircuit_ports

NET = "coupled_net"
T_START = 0.1e-9
# D reaches its new level this long before a launching edge, and leaves it this long after a closing one
DATA_LEAD = 0.5e-9
DATA_HOLD = 0.3e-9
BAND = steps.RAIL_BAND
# the edge of Q that each launch makes, in order
LAUNCHES = ("rise", "fall")


class VoidPlayback(VoidPoint):
    """A case whose path run cannot be built or measured; none of its figures stands."""


def clock_levels(kind, vdd):
    """The clock's voltage with the cell shut, and with it open to D: low and high on a flip-flop."""
    if isinstance(kind, Latch):
        return kind.gate_level(vdd, False), kind.gate_level(vdd, True)
    return 0.0, vdd


def resting_levels(kind):
    """Logic levels of every input at rest: clock or gate shut, D low, clear and preset released, scan off."""
    passive = latch_benches.passive_state if isinstance(kind, Latch) else benches.passive_state
    levels, _ = passive(kind, kind.data)
    return levels


def stored_bit(kind, levels):
    """The bit that a cell holds at rest with its inputs at these levels, once its clock has stored one."""
    clear = kind.clear is not None and not levels[kind.clear]
    preset = getattr(kind, "preset", None) is not None and not levels[kind.preset]
    if clear and preset:
        raise VoidPlayback(f"{kind.name} would rest with its clear and preset both asserted")
    if clear or preset:
        return int(preset)
    return levels[kind.data] if isinstance(kind, Latch) else kind.next_state(levels)


def inner_nodes(netlist, cell):
    """Every node of the cell's subcircuit that is not a port, from its transistors and capacitors."""
    ports = set(subckt_ports(netlist, cell))
    nodes, inside = set(), False
    for number, line in enumerate(Path(netlist).read_text().splitlines(), 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            inside = words[1] == cell
        elif words[0].lower() == ".ends":
            inside = False
        elif inside and words[0][0].upper() == "X" and len(words) > 5:
            # drain, gate, source and bulk of a transistor
            nodes.update(words[1:5])
        elif inside and words[0][0].upper() == "C" and len(words) == 4:
            nodes.update(words[1:3])
        elif inside:
            raise VoidPlayback(f"{netlist} line {number}: cannot read {line.strip()[:60]!r}")
    return tuple(sorted(nodes - ports - {"0"}))


@functools.lru_cache(maxsize=64)
def resting_state(cell, corner, netlist, levels):
    """Voltages of a cell's inner nodes at rest, its inputs at the logic levels given as (pin, level) pairs.

    A fast clock pulse on the cell alone stores the bit first, and the
    voltages at the end of that run become the initial conditions of the path
    deck. So no cell of a path starts from a state that the operating point
    chose, and a cell whose clock never moves holds its level by its own
    transistors from the first step.
    """
    levels = dict(levels)
    kind = cell_kind(cell)
    vdd = kit.CORNERS[corner].vdd
    fast = ramp_time(FAST_SLEW)
    bit = stored_bit(kind, levels)
    clock = kind.launching[0]
    shut, opened = clock_levels(kind, vdd)
    t_store = T_START + fast
    t_back = t_store + 0.4e-9
    waves = {pin: Wave(vdd * level) for pin, level in levels.items() if pin != clock}
    waves[clock] = Wave(shut).ramp(t_store, opened, fast)
    if vdd * levels[clock] != opened:
        waves[clock].ramp(t_back, vdd * levels[clock], fast)
    nodes = inner_nodes(netlist, cell)
    run = Run(cell, corner, netlist, waves, {output: 1e-15 for output in kind.outputs}, t_back + 0.6e-9,
              max_step(fast), bench="resting_state", probes=nodes)
    simulate(run, kind.outputs)
    for output in kind.outputs:
        benches.require_level(run, vdd, output, vdd * (bit != output.endswith("_N")), run.time[-1])
    return tuple((node, float(run.vectors[f"xdut.{node}".lower()][-1])) for node in nodes)


@dataclass
class Member:
    """One cell of a path deck: the nodes that a net or a source drives, and the level of every other input."""

    instance: str
    cell: str
    netlist: Path
    inputs: tuple
    nodes: dict
    held: dict
    # every input's logic level at the start of the run, from which its resting state is taken
    start: dict

    def resting(self):
        return tuple(sorted((pin, level) for pin, level in self.start.items() if pin in self.inputs))


@dataclass
class PathDeck:
    """What a path deck is built from, before any simulation."""

    case: cases.Case
    vdd: float
    ramp: float
    aggressor_level: int
    members: list
    net: Path | None
    lumped: float | None
    # capacitors in place of the net, by node
    loads: dict
    waves: dict
    clock: str
    launch_edge: str
    # the 50% time of each launching edge and the edge it makes at Q
    launches: tuple
    # (label, node) of the driver's Q and each receiving pin, and of the aggressor's two ends
    measured: list
    quiet: list
    stop: float
    step: float

    @property
    def corner(self):
        return self.case.corner

    def describe(self):
        load = "the net of net.sp" if self.lumped is None else f"a lumped {self.lumped * 1e15:.4g} fF"
        return (f"case {self.case.name} at {self.corner}, driver {self.case.driver.cell} into {load}, "
                f"aggressor held at {self.aggressor_level}")

    def void(self, message):
        return VoidPlayback(f"{self.describe()}: {message}")


@dataclass
class PathTiming:
    """Delay from the launching clock edge and 20% to 80% slew, in s, by ('instance:pin', edge)."""

    case: str
    corner: str
    driver: str
    aggressor_level: int
    lumped: float | None
    delay: dict
    slew: dict
    points: int = 0
    seconds: float = 0.0
    nodes: list = field(default_factory=list)


def clock_slew(folder, name):
    """The case's input transition in ns, from the one set_input_transition of its top.sdc."""
    path = Path(folder) / "top.sdc"
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise VoidPlayback(f"case {name}: cannot read {path}: {error.strerror}") from None
    found = [line.split() for line in lines if line.split()[:1] == ["set_input_transition"]]
    if len(found) != 1:
        raise VoidPlayback(f"case {name}: {path} has {len(found)} set_input_transition lines, not one")
    try:
        slew = float(found[0][1])
    except (IndexError, ValueError):
        raise VoidPlayback(f"case {name}: {path} gives no number in {' '.join(found[0])!r}") from None
    if not slew > 0:
        raise VoidPlayback(f"case {name}: {path} gives an input transition of {slew} ns")
    return slew


def net_capacitance(case, path):
    """The victim's whole capacitance in net.sp, its coupling counted to ground, with its receivers' pins, in F."""
    try:
        _, resistors, capacitors = read_netlist(path)
    except NetCheckError as error:
        raise VoidPlayback(f"case {case.name}: {error}") from None
    victim = {spice_node(f"{case.driver.instance}:{case.driver.pin}")}
    while True:
        joined = {b for a, b, _ in resistors if a in victim} | {a for a, b, _ in resistors if b in victim}
        if joined <= victim:
            break
        victim |= joined
    wire = sum(farads for a, b, farads in capacitors if a in victim or b in victim)
    return wire + sum(receiver.capacitance for receiver in case.receivers)


def _kind(case, instance, cell):
    try:
        return cell_kind(cell)
    except KeyError as error:
        raise VoidPlayback(f"case {case.name}: {instance}: {error.args[0]}") from None


def _member(case, instance, cell, netlists, driven, levels, start):
    """A cell with the pins in driven on nodes of their own and its other inputs held at the given levels."""
    kind = _kind(case, instance, cell)
    try:
        netlist = extracted_netlist(cell, netlists)
    except FileNotFoundError as error:
        raise VoidPlayback(f"case {case.name}: {error}") from None
    ports = subckt_ports(netlist, cell)
    for pin in ports:
        if pin not in (*kind.inputs, *kind.outputs, "VDD", "VSS"):
            raise VoidPlayback(f"case {case.name}: {cell} of {instance} has a port {pin} that no bench holds")
    for pin in (*driven, *kind.inputs):
        if pin not in ports:
            raise VoidPlayback(f"case {case.name}: {netlist} gives {cell} of {instance} no pin {pin}")
    nodes = {pin: spice_node(f"{instance}:{pin}") for pin in driven}
    held = {pin: level for pin, level in levels.items() if pin not in driven}
    return Member(instance, cell, netlist, kind.inputs, nodes, held, dict(levels, **start))


def _receiver(case, receiver, netlists, level):
    kind = _kind(case, receiver.instance, receiver.cell)
    if receiver.pin not in kind.inputs:
        raise VoidPlayback(f"case {case.name}: {receiver.pin} of {receiver.instance} is not an input of "
                           f"{receiver.cell}")
    return _member(case, receiver.instance, receiver.cell, netlists, (receiver.pin,), resting_levels(kind),
                   {receiver.pin: level})


def plan(folder, netlists="build/extracted", aggressor_level=0, lumped=False, every_output=False):
    """The path deck of a case folder, or with lumped its driver alone into one capacitor of the net's whole load.

    With every_output, each other output of a lumped driver carries the same
    capacitor, as in the characterisation benches; in a path they drive nothing.
    """
    folder = Path(folder)
    try:
        case = cases.read(folder / "case.toml")
    except cases.CaseError as error:
        raise VoidPlayback(str(error)) from None
    name = case.name
    if every_output and not lumped:
        raise VoidPlayback(f"case {name}: only a lumped driver loads its other outputs")
    if aggressor_level not in (0, 1):
        raise VoidPlayback(f"case {name}: the aggressor is held at 0 or 1, not {aggressor_level!r}")
    net = folder / "net.sp"
    if not net.is_file():
        raise VoidPlayback(f"case {name}: {net} is missing")
    try:
        ports = subckt_ports(net, NET)
    except VoidPoint as error:
        raise VoidPlayback(f"case {name}: {error}") from None
    wanted = subcircuit_ports(case)
    if ports != wanted:
        missing = [port for port in wanted if port not in ports]
        raise VoidPlayback(f"case {name}: {NET} in {net} has the ports {' '.join(ports)}, where case.toml gives "
                           f"{' '.join(wanted)}" + (f", so it lacks {', '.join(missing)}" if missing else ""))
    driver, aggressor = case.driver, case.aggressor
    if driver.pin != "Q" or aggressor.pin != "Q":
        raise VoidPlayback(f"case {name}: the victim and the aggressor are driven from Q, "
                           f"not from {driver.pin} and {aggressor.pin}")
    kind = _kind(case, driver.instance, driver.cell)
    vdd = kit.CORNERS[case.corner].vdd
    ramp = ramp_time(clock_slew(folder, name))
    total = net_capacitance(case, net)

    # Q rises on the first launch and falls on the second, each with D long settled at its new level
    clock = kind.launching[0]
    shut, opened = clock_levels(kind, vdd)
    # D moves fast, as in the benches: a slow D edge left the clock to Q delay of sg13g2_dlhq_1 0.6 ps
    # shorter, although it ended half a nanosecond before the launch
    fast = ramp_time(FAST_SLEW)
    gap = ramp + settle_time(total * 1e12)
    t_data_rise = T_START + fast / 2
    t_first = t_data_rise + fast / 2 + DATA_LEAD + ramp / 2
    t_close = t_first + gap
    t_data_fall = t_close + ramp / 2 + DATA_HOLD + fast / 2
    t_second = t_data_fall + fast / 2 + DATA_LEAD + ramp / 2
    stop = t_second + gap
    source = _member(case, driver.instance, driver.cell, netlists, (*kind.outputs, clock, kind.data),
                     resting_levels(kind), {})
    waves = {source.nodes[clock]: Wave(shut).ramp(t_first, opened, ramp).ramp(t_close, shut, ramp)
             .ramp(t_second, opened, ramp),
             source.nodes[kind.data]: Wave(0.0).ramp(t_data_rise, vdd, fast).ramp(t_data_fall, 0.0, fast)}
    members = [source]
    measured = [(f"{driver.instance}:{driver.pin}", source.nodes[driver.pin])]
    loaded = kind.outputs if every_output else (driver.pin,)
    loads = {source.nodes[pin]: total for pin in loaded} if lumped else {}
    quiet = []
    if not lumped:
        for receiver in case.receivers:
            members.append(_receiver(case, receiver, netlists, 0))
            measured.append((receiver.node, members[-1].nodes[receiver.pin]))
        # the aggressor rests with D at its level, so a clock that never moves keeps it there
        aggressor_kind = _kind(case, aggressor.instance, aggressor.cell)
        levels = dict(resting_levels(aggressor_kind), **{aggressor_kind.data: aggressor_level})
        members.append(_member(case, aggressor.instance, aggressor.cell, netlists, (aggressor.pin,), levels, {}))
        quiet.append((f"{aggressor.instance}:{aggressor.pin}", members[-1].nodes[aggressor.pin]))
        members.append(_receiver(case, case.aggressor_receiver, netlists, aggressor_level))
        quiet.append((case.aggressor_receiver.node, members[-1].nodes[case.aggressor_receiver.pin]))
    return PathDeck(case, vdd, ramp, aggressor_level, members, None if lumped else net, total if lumped else None,
                    loads, waves, source.nodes[clock], kind.launching[1], ((t_first, "rise"), (t_second, "fall")),
                    measured, quiet, stop, max_step(ramp))


def deck_lines(deck, initial):
    """The deck's text, given each member's resting state as (node, volts) pairs by instance."""
    corner = kit.CORNERS[deck.corner]
    includes = [f'.include "{path}"' for path in sorted({str(member.netlist) for member in deck.members})]
    instances = []
    if deck.lumped is None:
        includes.append(f'.include "{deck.net.resolve()}"')
        instances.append(f"Xnet {' '.join(subcircuit_ports(deck.case))} {NET}")
    for node, farads in deck.loads.items():
        instances.append(f"C{node} {node} 0 {exact(farads)}")
    for member in deck.members:
        pins = []
        for port in subckt_ports(member.netlist, member.cell):
            if port in ("VDD", "VSS"):
                pins.append(port)
            elif port in member.nodes:
                pins.append(member.nodes[port])
            elif port in member.held:
                pins.append("VDD" if member.held[port] else "VSS")
            else:
                # an output that drives nothing
                pins.append(spice_node(f"{member.instance}:{port}"))
        instances.append(f"X{member.instance} {' '.join(pins)} {member.cell}")
    sources = [f"V{node} {node} 0 pwl({' '.join(f'{exact(t)} {exact(v)}' for t, v in wave.points)})"
               for node, wave in deck.waves.items()]
    conditions = [".ic " + " ".join(f"v(x{member.instance}.{node})={exact(volts)}"
                                    for node, volts in initial[member.instance]).lower()
                  for member in deck.members]
    template = string.Template(resources.files("wisket.spice").joinpath("decks/path.sp").read_text())
    text = template.substitute(
        case=deck.case.name,
        corner=deck.corner,
        models=kit.model_library(),
        section=corner.mos_section,
        includes="\n".join(includes),
        temp=corner.temp,
        vdd=corner.vdd,
        sources="\n".join(sources),
        instances="\n".join(instances),
        initial="\n".join(conditions),
        options=SPICE_OPTIONS,
    )
    return text.splitlines()


def run_transient(session, deck, names):
    """The transient of a loaded path deck, its step capped at the fine step of its clock ramp throughout.

    The driver's edges into the net and the far receivers' settling fill most
    of the run, so fine windows would save only about a tenth of its time points.
    """
    fine = step_cap(deck.step)
    try:
        return session.transient(fine, deck.stop, fine, names)
    except SpiceError as error:
        raise deck.void(str(error)) from None


def _vector(node):
    return f"v({node})".lower()


def timing(deck, times, vectors):
    """Delay and slew of every measured node at both edges, from the waves of a run.

    A missing crossing, or a node or the aggressor away from its rail as a
    launch begins or at the stop, voids the run.
    """
    missing = [_vector(node) for _, node in [("", deck.clock), *deck.measured, *deck.quiet]
               if _vector(node) not in vectors]
    if missing:
        raise deck.void(f"no vector {', '.join(missing)}")
    try:
        return _timing(deck, times, vectors)
    except measure.MeasureError as error:
        raise deck.void(str(error)) from None


def _timing(deck, times, vectors):
    vdd = deck.vdd
    delay, slew = {}, {}
    clock = vectors[_vector(deck.clock)]
    for number, (t50, edge) in enumerate(deck.launches, 1):
        launch = measure.crossing(times, clock, vdd * kit.DELAY_LEVEL, deck.launch_edge, start=t50 - deck.ramp)
        if launch is None:
            raise deck.void(f"the clock {deck.clock} has no {deck.launch_edge} crossing for launch {number}")
        begin, rail = t50 - deck.ramp / 2, 0.0 if edge == "rise" else vdd
        for label, node in deck.measured:
            wave = vectors[_vector(node)]
            before = measure.value_at(times, wave, begin)
            if abs(before - rail) > BAND * vdd:
                raise deck.void(f"{label} lies at {before:.3f} V as launch {number} begins at {begin:.4g} s, "
                                f"more than {BAND:.0%} of VDD from {rail:.2f} V")
            arrival = measure.crossing(times, wave, vdd * kit.DELAY_LEVEL, edge, start=launch)
            edge_slew = measure.slew(times, wave, vdd, edge, start=launch, low=kit.SLEW_LOW, high=kit.SLEW_HIGH)
            if arrival is None or edge_slew is None:
                raise deck.void(f"{label} has no whole {edge} edge after launch {number} at {launch:.4g} s")
            delay[(label, edge)] = arrival - launch
            slew[(label, edge)] = edge_slew
    for label, node in deck.measured:
        last = measure.value_at(times, vectors[_vector(node)], times[-1])
        if abs(last) > BAND * vdd:
            raise deck.void(f"{label} lies at {last:.3f} V at the stop, more than {BAND:.0%} of VDD from 0 V")
    # The quiet aggressor glitches while the victim switches, which is the coupling at work. It must only be
    # back at its level as each launch begins and at the stop, so that it never switched.
    level = vdd * deck.aggressor_level
    checked = [(f"as launch {number} begins", t50 - deck.ramp / 2) for number, (t50, _) in enumerate(deck.launches, 1)]
    for label, node in deck.quiet:
        for when, at in checked + [("at the stop", times[-1])]:
            held = measure.value_at(times, vectors[_vector(node)], at)
            if abs(held - level) > BAND * vdd:
                raise deck.void(f"the aggressor at {label} lies at {held:.3f} V {when}, more than {BAND:.0%} of "
                                f"VDD from {level:.2f} V")
    return delay, slew


def play(folder, netlists="build/extracted", aggressor_level=0, lumped=False, every_output=False):
    """One transient of a case's victim path in this worker's session, measured at every node and edge."""
    started = monotonic()
    deck = plan(folder, netlists, aggressor_level, lumped, every_output)
    initial = {}
    for member in deck.members:
        try:
            initial[member.instance] = resting_state(member.cell, deck.corner, str(member.netlist), member.resting())
        except VoidPoint as error:
            raise deck.void(f"no resting state of {member.instance}: {error}") from None
    session = pool.session()
    lines = deck_lines(deck, initial)
    try:
        # the key is the whole text, since a session reloads only a deck that differs from the last one
        session.load(("path", "\n".join(lines)), lines)
    except SpiceError as error:
        raise deck.void(str(error)) from None
    names = [_vector(node) for node in dict.fromkeys([deck.clock, *(n for _, n in deck.measured + deck.quiet)])]
    times, vectors = run_transient(session, deck, names)
    delay, slew = timing(deck, times, vectors)
    return PathTiming(deck.case.name, deck.corner, deck.case.driver.cell, aggressor_level, deck.lumped, delay, slew,
                      len(times), monotonic() - started, [label for label, _ in deck.measured])


def play_all(folders, netlists="build/extracted", aggressor_level=0, root="build/run/playback", count=None):
    """Every case folder's path run, one per job on a pool of workers."""
    # each worker works in its own run folder, so every path goes to it whole
    jobs = [(str(Path(folder).resolve()), str(Path(netlists).resolve()), aggressor_level) for folder in folders]
    with pool.Pool(root, count) as workers:
        return workers.map(play, jobs)


def table_text(results):
    """One line per case, node and edge, delays and slews in ps."""
    header = ["case", "driver", "node", "edge", "delay_ps", "slew_ps"]
    body = [[result.case, result.driver, node, edge, f"{result.delay[(node, edge)] * 1e12:.1f}",
             f"{result.slew[(node, edge)] * 1e12:.1f}"]
            for result in results for node in result.nodes for edge in LAUNCHES]
    widths = [max(len(line[column]) for line in [header] + body) for column in range(len(header))]
    return "\n".join("  ".join(cell.rjust(width) if column > 3 else cell.ljust(width)
                               for column, (cell, width) in enumerate(zip(line, widths))).rstrip()
                     for line in [header] + body)


def main(args, out=sys.stdout):
    started = monotonic()
    try:
        results = play_all(args.cases, args.netlists, args.aggressor_level, Path(args.build) / "run" / "playback",
                           args.workers)
    except VoidPoint as error:
        print(f"wisket playback: {error}", file=sys.stderr)
        return 1
    print(table_text(results), file=out)
    for result in results:
        print(f"{result.case}: {result.points} time points in {result.seconds:.1f} s", file=out)
    print(f"{len(results)} cases in {monotonic() - started:.1f} s", file=out)
    return 0
