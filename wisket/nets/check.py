"""Checks of the written nets whose expectations come from case.toml and the layer RC alone.

Every coupling capacitor must join the victim to the aggressor, the coupling,
ground capacitance and receivers' resistance of each file must be what the
geometry of case.toml gives at the layer RC of its corner, and every receiver
must hang on its net. The pi that OpenSTA reduces from net_pi.spef on each edge
must hold the case's capacitance. None of these reads one written file to judge
another (design review R3).
"""

import sys
from pathlib import Path

from .. import liberty, sta
from . import case as cases
from . import layers, plan, reduce, spef
from .writer import COUPLING_FACTORS, REDUCED, spice_node, subcircuit_ports

TOLERANCE = 0.01
# the pi is written to nine digits and OpenSTA holds it in single precision
PI_TOLERANCE = 1e-6
# a pi carries the whole coupling at its first moment, whatever holds the other line
PI_COUPLING = 1
PICOFARAD = 1e-12


class NetCheckError(ValueError):
    """A case folder cannot be read well enough to be checked."""


def expected(case):
    """Coupling, ground capacitance of each line, and the resistance from the driver to each receiver."""
    ohms = layers.layer(case.layer, case.corner).resistance_per_um(case.width_um)
    return {
        **cases.wire_totals(case, case.corner),
        "paths": {receiver.node: ohms * (receiver.tap_um + receiver.stub_um) for receiver in case.receivers},
        "aggressor_path": ohms * case.coupled_um,
    }


def _off(found, wanted):
    if wanted == 0:
        return found != 0
    return abs(found - wanted) > TOLERANCE * abs(wanted)


def _component(start, resistors):
    """Nodes joined to start through resistors, with the resistance of the path to each.

    A net must be a tree, so a resistor that closes a loop raises NetCheckError.
    """
    links = {}
    for a, b, ohms in resistors:
        links.setdefault(a, []).append((b, ohms))
        links.setdefault(b, []).append((a, ohms))
    reach = {start: 0.0}
    queue = [start]
    for node in queue:
        for other, ohms in links.get(node, []):
            if other not in reach:
                reach[other] = reach[node] + ohms
                queue.append(other)
    inside = sum(1 for a, b, _ in resistors if a in reach or b in reach)
    if inside != len(reach) - 1:
        raise NetCheckError(f"the net of {start} is no tree: {inside} resistors join its {len(reach)} nodes")
    return reach


def read_netlist(path):
    """Ports, resistors and capacitors of the subcircuit in net.sp, values in ohm and F."""
    path = Path(path)
    try:
        lines = path.read_text().splitlines()
    except OSError as error:
        raise NetCheckError(f"cannot read {path}: {error.strerror}") from None
    ports, resistors, capacitors, inside, ended = None, [], [], False, False
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".subckt":
            ports, inside = words[2:], True
        elif words[0].lower() == ".ends":
            inside, ended = False, True
        elif inside and words[0][0].upper() in "RC" and len(words) == 4:
            try:
                value = float(words[3])
            except ValueError:
                raise NetCheckError(f"{path} line {number}: {words[3]!r} is not a number") from None
            (resistors if words[0][0].upper() == "R" else capacitors).append((words[1], words[2], value))
        else:
            raise NetCheckError(f"{path} line {number}: cannot parse {line.strip()[:60]!r}")
    if ports is None or not ended:
        raise NetCheckError(f"{path} holds no whole .subckt")
    return ports, resistors, capacitors


def check_netlist(case, want, path):
    ports, resistors, capacitors = read_netlist(path)
    problems = []
    missing = [port for port in subcircuit_ports(case) if port not in ports]
    if missing:
        problems.append(f"{path}: the subcircuit lacks the ports {', '.join(missing)}")
    try:
        victim = _component(spice_node(f"{case.driver.instance}:{case.driver.pin}"), resistors)
        aggressor = _component(spice_node(f"{case.aggressor.instance}:{case.aggressor.pin}"), resistors)
    except NetCheckError as error:
        return [f"{path}: {error}"]
    if set(victim) & set(aggressor):
        problems.append(f"{path}: resistors join the victim to the aggressor")
    ground = {"victim": 0.0, "aggressor": 0.0}
    coupling = 0.0
    for a, b, farads in capacitors:
        if "0" in (a, b):
            node = b if a == "0" else a
            owner = "victim" if node in victim else "aggressor" if node in aggressor else None
            if owner is None:
                problems.append(f"{path}: a capacitor to ground hangs on {node}, which is on neither net")
            else:
                ground[owner] += farads
        elif (a in victim and b in aggressor) or (a in aggressor and b in victim):
            coupling += farads
        else:
            problems.append(f"{path}: the capacitor between {a} and {b} does not join the victim to the aggressor")
    problems += _totals(path, want, coupling, ground["victim"], ground["aggressor"])
    problems += _receivers(path, case, want, {spice_node(n): o for n, o in victim.items()},
                           {spice_node(n): o for n, o in aggressor.items()}, spice_node)
    return problems


def _totals(path, want, coupling, victim, aggressor, factor=None):
    problems = []
    label = "coupling as capacitors" if factor is None else f"coupling grounded at {factor}"
    shown = [("victim", victim), ("aggressor", aggressor)]
    if factor is None:
        shown.append(("coupling", coupling))
    for name, found in shown:
        wanted = want[name] + (0 if factor is None or name == "coupling" else factor * want["coupling"])
        if _off(found, wanted):
            what = "coupling" if name == "coupling" else f"{name} capacitance to ground"
            problems.append(f"{path}: {what} is {found * 1e15:.4g} fF where the case gives {wanted * 1e15:.4g} fF "
                            f"({label})")
    return problems


def _receivers(path, case, want, victim, aggressor, name):
    problems = []
    for receiver in case.receivers:
        node = name(receiver.node)
        if node not in victim:
            problems.append(f"{path}: receiver {receiver.node} is not on the victim net")
        elif _off(victim[node], want["paths"][receiver.node]):
            problems.append(f"{path}: {victim[node]:.4g} ohm from the driver to {receiver.node}, "
                            f"where the case gives {want['paths'][receiver.node]:.4g} ohm")
    node = name(case.aggressor_receiver.node)
    if node not in aggressor:
        problems.append(f"{path}: receiver {case.aggressor_receiver.node} is not on the aggressor net")
    elif _off(aggressor[node], want["aggressor_path"]):
        problems.append(f"{path}: {aggressor[node]:.4g} ohm along the aggressor, "
                        f"where the case gives {want['aggressor_path']:.4g} ohm")
    return problems


def _node_loads(net, factor):
    loads = {}
    for node, farads in net.ground:
        loads[node] = loads.get(node, 0.0) + farads
    for node, _, farads in net.coupling:
        loads[node] = loads.get(node, 0.0) + factor * farads
    return loads


def check_grounded(base, nets, path, factor):
    """Each node of a grounded file carries its capacitance in net.spef plus the factor times its coupling."""
    problems = []
    for name in (cases.VICTIM, cases.AGGRESSOR):
        wanted, found = _node_loads(base[name], factor), _node_loads(nets[name], 0)
        for node in sorted(set(wanted) | set(found)):
            a, b = wanted.get(node, 0.0), found.get(node, 0.0)
            if abs(a - b) > 1e-4 * max(a, b) + 1e-21:
                problems.append(f"{path}: node {node} carries {b * 1e15:.4g} fF, where net.spef gives "
                                f"{a * 1e15:.4g} fF with its coupling grounded at {factor}")
                break
    return problems


def check_spef(case, want, path, factor=None, base=None):
    nets = spef.read(path)
    problems = []
    for name in (cases.VICTIM, cases.AGGRESSOR):
        if name not in nets:
            problems.append(f"{path}: no net {name}")
    if problems:
        return problems
    victim, aggressor = nets[cases.VICTIM], nets[cases.AGGRESSOR]
    pins = {cases.VICTIM: [f"{case.driver.instance}:{case.driver.pin}", *(r.node for r in case.receivers)],
            cases.AGGRESSOR: [f"{case.aggressor.instance}:{case.aggressor.pin}", case.aggressor_receiver.node]}
    for name, wanted in pins.items():
        for pin in wanted:
            if pin not in nets[name].pins:
                problems.append(f"{path}: pin {pin} is not in the *CONN of {name}")
    coupling = 0.0
    for a, b, farads in victim.coupling:
        if spef.owner(b, nets) != cases.AGGRESSOR:
            problems.append(f"{path}: the coupling from {a} reaches {b}, which is not on the aggressor")
        coupling += farads
    if factor is not None and (victim.coupling or aggressor.coupling):
        problems.append(f"{path}: holds coupling capacitors, where the coupling should be grounded at {factor}")
    elif factor is not None and base is not None:
        problems += check_grounded(base, nets, path, factor)
    problems += _totals(path, want, coupling, sum(f for _, f in victim.ground), sum(f for _, f in aggressor.ground),
                        factor)
    try:
        reach = [_component(pins[name][0], nets[name].resistors) for name in (cases.VICTIM, cases.AGGRESSOR)]
    except NetCheckError as error:
        return problems + [f"{path}: {error}"]
    problems += _receivers(path, case, want, *reach, lambda node: node)
    return problems


def _nets(case):
    """Each net's driver pin and cell, and its receivers with their pin capacitance."""
    return {cases.VICTIM: (f"{case.driver.instance}:{case.driver.pin}", case.driver.cell,
                           {receiver.node: receiver.capacitance for receiver in case.receivers}),
            cases.AGGRESSOR: (f"{case.aggressor.instance}:{case.aggressor.pin}", case.aggressor.cell,
                              {case.aggressor_receiver.node: case.aggressor_receiver.capacitance})}


def pi_total(case, want, name):
    """The capacitance that the pi of a net must hold: its wire, its whole coupling and its receivers' pins."""
    return want[name] + PI_COUPLING * want["coupling"] + sum(_nets(case)[name][2].values())


def _elmore_problems(path, case, want, name, delays):
    """Each receiver of a net has an Elmore delay between its path resistance times its own pin and times the
    whole load."""
    paths = {cases.VICTIM: want["paths"], cases.AGGRESSOR: {case.aggressor_receiver.node: want["aggressor_path"]}}
    whole = pi_total(case, want, name)
    problems = []
    for node, farads in _nets(case)[name][2].items():
        if node not in delays:
            problems.append(f"{path}: receiver {node} is not on the {name} net")
            continue
        low, high = paths[name][node] * farads, paths[name][node] * whole
        if not low < delays[node] < high:
            problems.append(f"{path}: the Elmore delay to {node} is {delays[node] * 1e12:.4g} ps, outside "
                            f"the {low * 1e12:.4g} to {high * 1e12:.4g} ps of its path resistance times its own "
                            "pin and times the whole load")
    return problems


def check_reduced(case, want, path):
    """net_pi.spef has a tree at each driver with its receivers and no other load, a total with the whole coupling,
    and Elmore delays, reduced from the tree as OpenSTA does, that the path resistance bounds: above it times the
    receiver's own pin, below it times the whole load."""
    nets = spef.read_reduced(path)
    problems = []
    for name, (driver, cell, receivers) in _nets(case).items():
        if name not in nets:
            problems.append(f"{path}: no net {name}")
            continue
        net = nets[name]
        if (net.driver, net.cell) != (driver, cell):
            problems.append(f"{path}: net {name} is driven by {net.driver} of {net.cell}, "
                            f"where the case gives {driver} of {cell}")
        wanted = want[name] + PI_COUPLING * want["coupling"]
        if _off(net.total, wanted):
            problems.append(f"{path}: {name} capacitance is {net.total * 1e15:.4g} fF where the case gives "
                            f"{wanted * 1e15:.4g} fF with its whole coupling")
        for node in sorted(set(net.tree.loads) - set(receivers)):
            problems.append(f"{path}: {node} is a load of the {name} net but none of its receivers")
        try:
            reduction = reduce.reduce(net.tree, {node: farads for node, farads in receivers.items()
                                                 if node in net.tree.loads})
        except cases.CaseError as error:
            problems.append(f"{path}: {error}")
            continue
        problems += _elmore_problems(path, case, want, name, reduction.elmore)
    return problems


def _receivers_of(case, name):
    return case.receivers if name == cases.VICTIM else [case.aggressor_receiver]


def _pins(case, name, edge, figures, path):
    """The Liberty's capacitance of each receiving pin of a net on one edge, in F, as OpenSTA adds it to the net:
    the edge's own figure, or else the pin's capacitance. figures holds read_pins of each receiving cell."""
    pins = {}
    for receiver in _receivers_of(case, name):
        own = figures[receiver.cell].get(receiver.pin, {})
        farads = own.get(f"{edge}_capacitance", own.get("capacitance"))
        if farads is None:
            raise sta.StaError(f"{path} gives {receiver.cell} pin {receiver.pin} no capacitance")
        pins[receiver.node] = farads * PICOFARAD
    return pins


def check_pi_in_sta(case, want, folder, library, drivers):
    """OpenSTA times the case on net_pi.spef with dmp_ceff_elmore and no warning, and holds a pi and an Elmore
    delay to each receiver for both edges at min and at max. Each pi carries the case's wire and coupling and the
    Liberty's pins of its edge within PI_TOLERANCE, and each Elmore delay lies within its path's bounds. A
    receiver with no path leaves its driver unannotated, which the run refuses.
    """
    _, pis, elmore = sta.net_models(folder, REDUCED, library, drivers)
    try:
        cells = {receiver.cell for name in _nets(case) for receiver in _receivers_of(case, name)}
        figures = {cell: liberty.read_pins(library, cell) for cell in cells}
    except liberty.LibertyError as error:
        raise sta.StaError(str(error)) from None
    problems = []
    for name in _nets(case):
        for edge in sta.EDGES:
            pins = _pins(case, name, edge, figures, library)
            wanted = want[name] + PI_COUPLING * want["coupling"] + sum(pins.values())
            for bound in sta.BOUNDS:
                near, _, far = pis[(name, edge, bound)]
                if abs(near + far - wanted) > PI_TOLERANCE * wanted:
                    problems.append(f"{folder / REDUCED}: OpenSTA's pi on the {name} driver for the {edge} edge at "
                                    f"{bound} holds {(near + far) * 1e15:.7g} fF, where the case and the pins of "
                                    f"the Liberty give {wanted * 1e15:.7g} fF")
                delays = {node.replace("/", ":"): seconds
                          for node, seconds in elmore.get((name, edge, bound), {}).items()}
                problems += [f"{problem} in OpenSTA for the {edge} edge at {bound}"
                             for problem in _elmore_problems(folder / REDUCED, case, want, name, delays)]
    return problems


def check_sta(case, want, folder, library):
    """OpenSTA reads every SPEF with no warning, the coupling grounded at 2 loads each driver by one coupling more
    than at 1, and at 1 by one more than at 0, and the pi of net_pi.spef holds the case's capacitance."""
    drivers = [f"{case.driver.instance}/{case.driver.pin}", f"{case.aggressor.instance}/{case.aggressor.pin}"]
    loads = {}
    for name in ("net.spef", *(f"net_c{factor}.spef" for factor in COUPLING_FACTORS)):
        loads[name] = sta.net_loads(folder, name, library, drivers)
    problems = []
    for net in (cases.VICTIM, cases.AGGRESSOR):
        for low, high in ((0, 1), (1, 2)):
            step = loads[f"net_c{high}.spef"][net][0] - loads[f"net_c{low}.spef"][net][0]
            if _off(step, want["coupling"]):
                problems.append(f"{folder}: OpenSTA's load on the {net} driver grows by {step * 1e15:.4g} fF "
                                f"from net_c{low}.spef to net_c{high}.spef, where the coupling is "
                                f"{want['coupling'] * 1e15:.4g} fF")
    return problems + check_pi_in_sta(case, want, folder, library, drivers)


def check_case(folder, library, cap_corner="ss"):
    """Every problem of one case folder, each naming the case and the file."""
    folder = Path(folder)
    try:
        case = cases.read(folder / "case.toml")
        want = expected(case)
    except (cases.CaseError, layers.LayerError) as error:
        return [str(error)]
    problems = []
    for name, load, limit in plan.overloads(case, cap_corner):
        problems.append(f"{folder}: the {name} driver sees {load * 1e15:.4g} fF at {cap_corner}, "
                        f"past its max_capacitance of {limit * 1e15:.4g} fF")
    try:
        problems += check_netlist(case, want, folder / "net.sp")
    except NetCheckError as error:
        problems.append(str(error))
    try:
        base = spef.read(folder / "net.spef")
    except spef.SpefError:
        base = None
    for factor in (None, *COUPLING_FACTORS):
        path = folder / ("net.spef" if factor is None else f"net_c{factor}.spef")
        try:
            problems += check_spef(case, want, path, factor, base)
        except spef.SpefError as error:
            problems.append(str(error))
    try:
        problems += check_reduced(case, want, folder / REDUCED)
    except spef.SpefError as error:
        problems.append(str(error))
    try:
        problems += check_sta(case, want, folder, library)
    except sta.StaError as error:
        problems.append(str(error))
    return problems


def case_folders(root):
    root = Path(root)
    folders = sorted(path.parent for path in root.glob("*/case.toml"))
    if not folders:
        raise NetCheckError(f"{root} holds no case folder with a case.toml")
    return folders


def main(root, library, out=sys.stdout):
    try:
        folders = case_folders(root)
    except NetCheckError as error:
        print(f"net check failed: {error}", file=out)
        return 2
    failed = 0
    for folder in folders:
        problems = check_case(folder, library)
        if problems:
            failed += 1
            for problem in problems:
                print(f"net check failed: {folder.name}: {problem}", file=out)
    print(f"net check: {len(folders) - failed} of {len(folders)} cases hold", file=out)
    return 1 if failed else 0
