"""The files of a case: net.sp, the detailed SPEF at each coupling treatment, the reduced SPEF, top.v and top.sdc."""

import os
import shutil
import tempfile
from pathlib import Path

from .. import liberty
from ..driver import models as quiet
from . import case as cases
from . import reduce, spef

GENERATED = "Written by `wisket nets` from case.toml; do not edit."
COUPLING_FACTORS = (0, 1, 2)
REDUCED = "net_pi.spef"
CLOCK_PERIOD_NS = 10
# a point of the kit's slew index, so that the drivers' tables are read on their grid
CLOCK_SLEW_NS = 0.0966
FILES = ("net.sp", "net.spef", *(f"net_c{factor}.spef" for factor in COUPLING_FACTORS), REDUCED, "top.v", "top.sdc")


def spice_node(node):
    return "0" if node == "0" else node.replace(":", "_")


def pin_cells(case):
    cells = {f"{case.driver.instance}:{case.driver.pin}": case.driver.cell,
             f"{case.aggressor.instance}:{case.aggressor.pin}": case.aggressor.cell,
             case.aggressor_receiver.node: case.aggressor_receiver.cell}
    cells.update({receiver.node: receiver.cell for receiver in case.receivers})
    return cells


def pin_loads(case):
    """The capacitance of every receiving pin, victim and aggressor, in F."""
    loads = {receiver.node: receiver.capacitance for receiver in case.receivers}
    loads[case.aggressor_receiver.node] = case.aggressor_receiver.capacitance
    return loads


def holding_ohms(holding, cell):
    """The resistance through which a quiet Q of a cell holds its line in the reduced nets: the mean of its
    resistance held low and held high, since a timer does not know at which level a quiet neighbour rests."""
    return (holding[cell][0] + holding[cell][1]) / 2


def reductions(case, pair, holding):
    """The pi and Elmore delays of both lines, each with the other held quiet by its own driver."""
    loads = pin_loads(case)
    held = {pair.victim.name: holding_ohms(holding, case.aggressor.cell),
            pair.aggressor.name: holding_ohms(holding, case.driver.cell)}
    return [reduce.reduce_held(pair, loads, line, held[line.name]) for line in pair.lines()]


def subcircuit_ports(case):
    return [spice_node(node) for node in (f"{case.driver.instance}:{case.driver.pin}",
                                          *(r.node for r in case.receivers),
                                          f"{case.aggressor.instance}:{case.aggressor.pin}",
                                          case.aggressor_receiver.node)]


def netlist(case, pair):
    lines = [f"* {case.name}: victim and aggressor lines. {GENERATED}",
             f".subckt coupled_net {' '.join(subcircuit_ports(case))}"]
    count = 0
    for line in pair.lines():
        lines.append(f"* {line.name}")
        for a, b, ohms in line.resistors:
            count += 1
            lines.append(f"R{count} {spice_node(a)} {spice_node(b)} {ohms:.6g}")
        for node, farads in line.ground.items():
            count += 1
            lines.append(f"C{count} {spice_node(node)} 0 {farads:.6g}")
    lines.append("* coupling")
    for (a, b), farads in pair.coupling.items():
        count += 1
        lines.append(f"C{count} {spice_node(a)} {spice_node(b)} {farads:.6g}")
    lines.append(".ends coupled_net")
    return "\n".join(lines) + "\n"


def verilog(case):
    """The gate-level top that OpenSTA times: both drivers, the receivers, and a port for every other input."""
    ports, instances = ["clk", "aggressor_clk"], []
    nets = {f"{case.driver.instance}:{case.driver.pin}": cases.VICTIM,
            f"{case.aggressor.instance}:{case.aggressor.pin}": cases.AGGRESSOR,
            case.aggressor_receiver.node: cases.AGGRESSOR}
    nets.update({receiver.node: cases.VICTIM for receiver in case.receivers})
    clocks = {case.aggressor.instance: "aggressor_clk"}
    members = [case.driver, *case.receivers, case.aggressor, case.aggressor_receiver]
    for member in members:
        view = liberty.CELL_VIEWS.get(member.cell)
        if view is None:
            raise cases.CaseError(f"{case.name}: cell {member.cell} of {member.instance} is not one of ours")
        connections = []
        for pin, attributes in view["pins"].items():
            node = f"{member.instance}:{pin}"
            if node in nets:
                net = nets[node]
            elif attributes["direction"] == "output":
                net = ""
            elif attributes.get("clock"):
                net = clocks.get(member.instance, "clk")
            else:
                net = f"{member.instance}_{pin.lower()}"
                ports.append(net)
            connections.append(f".{pin}({net})")
        instances.append(f"  {member.cell} {member.instance} ({', '.join(connections)});")
    declarations = [f"  input {port};" for port in ports]
    lines = [f"// {case.name}. {GENERATED}", f"module top ({', '.join(ports)});", *declarations,
             f"  wire {cases.VICTIM};", f"  wire {cases.AGGRESSOR};", *instances, "endmodule"]
    return "\n".join(lines) + "\n"


def constraints(case):
    return "\n".join([
        f"# {case.name}. {GENERATED}",
        f"create_clock -name clk -period {CLOCK_PERIOD_NS} [get_ports clk]",
        f"create_clock -name aggressor_clk -period {CLOCK_PERIOD_NS} [get_ports aggressor_clk]",
        "set_input_delay 0 -clock clk [delete_from_list [all_inputs] [get_ports {clk aggressor_clk}]]",
        f"set_input_transition {CLOCK_SLEW_NS} [all_inputs]",
        # an ideal clock reaches its pins with no slew at all, whatever the port's input transition
        "set_propagated_clock [all_clocks]",
    ]) + "\n"


def texts(case, holding):
    """Every file of a case, by name, built in memory before anything is written; holding gives the quiet
    resistance of each cell's Q at 0 and 1 at the case's corner."""
    pair = cases.build(case)
    cells = pin_cells(case)
    # the top first, since it names a cell that is not ours before the quiet model is asked for it
    top = verilog(case)
    files = {"net.sp": netlist(case, pair), "net.spef": spef.text(pair, cells)}
    for factor in COUPLING_FACTORS:
        files[f"net_c{factor}.spef"] = spef.text(pair, cells, factor)
    loads = pin_loads(case)
    files[REDUCED] = spef.reduced_text([reduce.pi_tree(reduction, loads)
                                        for reduction in reductions(case, pair, holding)], cells)
    files["top.v"] = top
    files["top.sdc"] = constraints(case)
    return files


def write_all(out, drawn):
    """Write every drawn case, its case.toml beside the files built from it; nothing is written unless all build."""
    out = Path(out)
    contents, holding = {}, {}
    for name, (case, case_text) in drawn.items():
        if case.corner not in holding:
            holding[case.corner] = quiet.read(case.corner)
        contents[name] = {"case.toml": case_text, **texts(case, holding[case.corner])}
    out.mkdir(parents=True, exist_ok=True)
    staging = Path(tempfile.mkdtemp(prefix=".nets_", dir=out))
    try:
        for name, files in contents.items():
            folder = staging / name
            folder.mkdir()
            for file_name, text in files.items():
                (folder / file_name).write_text(text)
        for name in contents:
            target = out / name
            if target.exists():
                shutil.rmtree(target)
            os.replace(staging / name, target)
    finally:
        shutil.rmtree(staging, ignore_errors=True)
    return [out / name for name in contents]
