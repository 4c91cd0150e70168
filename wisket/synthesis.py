"""Yosys maps small designs onto the flip-flops and latches of our Liberty files.

Most designs map with dfflibmap alone, since abc refuses a library that has no
combinational cell. Any Yosys cell left in the netlist after mapping, such as
an inverter that dfflibmap put in front of a cell, means that the Liberty lacks
what the design needs, and the mapping fails. dfflibmap never picks
sg13g2_dfrbp_2 or a scan flop, so a design instantiates them by name and Yosys
links it against the Liberty.
"""

import json
import os
import re
import shutil
import subprocess
import sys
import tempfile
from collections import Counter
from dataclasses import dataclass
from pathlib import Path

from . import kit

SYNTH = Path(__file__).resolve().parents[1] / "synth"
MAP_SCRIPT = SYNTH / "map.tcl"
LINK_SCRIPT = SYNTH / "link.tcl"
TIMEOUT = 60


@dataclass(frozen=True)
class Design:
    """A design of synth/ and its expected cells, inferred by dfflibmap or, when linked, instantiated by name."""

    top: str
    source: Path
    cells: dict
    linked: bool = False

    @property
    def script(self):
        return LINK_SCRIPT if self.linked else MAP_SCRIPT

    def task(self, liberty):
        if self.linked:
            return f"linking {self.top} against {liberty}"
        return f"mapping {self.top} onto {liberty}"


DESIGNS = (
    Design("shift_register", SYNTH / "shift_register.v", {"sg13g2_dfrbp_1": 4}),
    Design("latch_pipeline", SYNTH / "latch_pipeline.v", {"sg13g2_dlhq_1": 4, "sg13g2_dllrq_1": 4}),
    Design("direct_instances", SYNTH / "direct_instances.v", {"sg13g2_dfrbp_2": 2, "sg13g2_sdfbbp_1": 2},
           linked=True),
)


class MappingError(RuntimeError):
    """Yosys cannot map a design, or the mapped netlist is not the one we expect."""


def liberty_cells(path):
    """Names of the cell groups directly inside the library group."""
    names, stack = [], []
    try:
        for number, line in kit.liberty_statements(path):
            if line == "}":
                if not stack:
                    raise MappingError(f"{path} line {number}: }} closes no group")
                stack.pop()
                continue
            group = kit.LIBERTY_GROUP.match(line)
            if group:
                if stack == ["library"] and group.group(1) == "cell":
                    names.append(group.group(2).strip('"'))
                stack.append(group.group(1))
    except kit.KitError as error:
        raise MappingError(str(error)) from None
    if stack:
        raise MappingError(f"{path}: file ends inside a {stack[-1]} group")
    return names


def liberty_pins(path):
    """{cell: [pin, ...]} of every cell of the Liberty, without its pg pins and internal pins."""
    try:
        cells = kit.read_liberty(path)
    except kit.KitError as error:
        raise MappingError(str(error)) from None
    return {name: view.ports for name, view in cells.items()}


def plan(liberty, designs=DESIGNS):
    """The designs whose target cells the Liberty holds, and the cells each other design lacks."""
    liberty = Path(liberty)
    if not liberty.is_file():
        raise MappingError(f"{liberty} is missing")
    held = set(liberty_cells(liberty))
    chosen = [design for design in designs if set(design.cells) <= held]
    lacking = {design.top: sorted(set(design.cells) - held) for design in designs if design not in chosen}
    if not chosen:
        wanted = "; ".join(f"{design.top} needs {', '.join(sorted(design.cells))}" for design in designs)
        raise MappingError(f"{liberty} holds the target cells of no design, so there is nothing to map ({wanted})")
    return chosen, lacking


def run_yosys(liberty, design, netlist=None):
    """Yosys's log of one design mapped onto or linked against one Liberty.

    A linked design also needs netlist, the path where link.tcl writes its JSON netlist.
    """
    if design.linked and netlist is None:
        raise ValueError(f"{design.task(liberty)} needs a path for the JSON netlist")
    if shutil.which("yosys") is None:
        raise MappingError("yosys is not on PATH")
    env = dict(os.environ, WISKET_LIBERTY=str(Path(liberty).resolve()), WISKET_DESIGN=str(design.source),
               WISKET_TOP=design.top)
    if netlist is not None:
        env["WISKET_NETLIST"] = str(netlist)
    try:
        done = subprocess.run(["yosys", "-c", str(design.script)], capture_output=True, text=True, env=env,
                              timeout=TIMEOUT)
    except subprocess.TimeoutExpired:
        raise MappingError(f"yosys stopped {design.task(liberty)} after {TIMEOUT} s") from None
    if done.returncode != 0:
        lines = (done.stdout + done.stderr).splitlines()
        # Yosys prints its error both to the log and to stderr.
        errors = list(dict.fromkeys(line for line in lines if line.startswith("ERROR")))
        if errors:
            # check -assert names the nets at fault only in its warnings.
            errors += dict.fromkeys(line for line in lines if line.startswith("Warning:"))
        reason = "; ".join(errors) or "; ".join(lines[-3:]) or "no output"
        raise MappingError(f"yosys exited with {done.returncode} {design.task(liberty)}: {reason}")
    return done.stdout


# stat rows
COUNT = re.compile(r"(\d+)\s+(?:(?:-|\d+(?:\.\d*)?(?:e[-+]?\d+)?)\s+)?(\S+(?: \S+)*)$")
TOTALS = {"wires", "wire bits", "public wires", "public wire bits", "ports", "port bits", "memories",
          "memory bits", "processes", "cells"}
AREA_NOTES = (
    re.compile(r"Area for cell type \S+ is unknown!$"),
    re.compile(r"Chip area for module '\S+': \d+(\.\d*)?$"),
    re.compile(r"of which used for sequential elements: \d+(\.\d*)? \(\d+(\.\d*)?%\)$"),
)


def parse_stat(log, top):
    """{cell type: count} from the one stat section of a Yosys log."""
    lines = log.splitlines()
    starts = [number for number, line in enumerate(lines) if line.rstrip().endswith(". Printing statistics.")]
    if len(starts) != 1:
        raise MappingError(f"the Yosys log holds {len(starts)} stat sections of {top}, not one")
    rows = iter(lines[starts[0] + 1:])
    header = next((line.strip() for line in rows if line.strip()), None)
    if header != f"=== {top} ===":
        raise MappingError(f"the stat section does not begin with the module {top}: {header!r}")
    cells, total, ended = {}, None, False
    for line in rows:
        text = line.strip()
        if text.startswith(("Warnings:", "End of script.")):
            ended = True
            break
        if not text or text[0] in "+|" or any(note.match(text) for note in AREA_NOTES):
            continue
        row = COUNT.match(text)
        if not row:
            raise MappingError(f"cannot parse the stat line of {top}: {text!r}")
        count, name = int(row.group(1)), row.group(2)
        if total is not None:
            if name in cells:
                raise MappingError(f"the stat section of {top} counts {name} twice")
            cells[name] = count
        elif name == "cells":
            total = count
        elif name not in TOTALS:
            raise MappingError(f"cannot parse the stat line of {top}: {text!r}")
    if not ended:
        raise MappingError(f"the stat section of {top} runs to the end of the log")
    if total is None:
        raise MappingError(f"the stat section of {top} has no cell count")
    if sum(cells.values()) != total:
        raise MappingError(f"the stat section of {top} lists {sum(cells.values())} cells under a total of {total}")
    return cells


def describe(cells):
    return ", ".join(f"{count} {name}" for name, count in sorted(cells.items())) or "no cells"


def judge(cells, design, liberty):
    left = {name: count for name, count in cells.items() if name.startswith("$")}
    if left and design.linked:
        raise MappingError(f"{design.top} on {liberty}: Yosys cells beside the instances, {describe(left)}, "
                           f"so the design holds behavioural logic")
    if left:
        raise MappingError(f"{design.top} on {liberty}: Yosys cells left unmapped, {describe(left)}, "
                           f"so the Liberty lacks a cell that the design needs")
    if cells != design.cells:
        verb = "linked" if design.linked else "mapped"
        raise MappingError(f"{design.top} on {liberty}: {verb} {describe(cells)}, expected {describe(design.cells)}")


# constant bits of a JSON netlist
CONSTANTS = ("0", "1", "x", "z")
UNDRIVEN = ("x", "z")


def is_bit(bit):
    # JSON true and false load as bool, which Python takes for an int.
    return bit in CONSTANTS if isinstance(bit, str) else type(bit) is int


def read_netlist(path, top):
    """{instance: (cell type, {port: bits})} of the top module in Yosys's JSON netlist."""
    try:
        netlist = json.loads(Path(path).read_text())
    except OSError as error:
        raise MappingError(f"cannot read the netlist {path}: {error.strerror}") from None
    except ValueError as error:
        raise MappingError(f"cannot parse the netlist {path}: {error}") from None
    modules = netlist.get("modules") if isinstance(netlist, dict) else None
    if not isinstance(modules, dict) or not isinstance(modules.get(top), dict):
        raise MappingError(f"the netlist {path} holds no module {top}")
    cells = modules[top].get("cells", {})
    if not isinstance(cells, dict):
        raise MappingError(f"cannot parse the cells of {top} in the netlist {path}")
    instances = {}
    for name, cell in cells.items():
        kind = cell.get("type") if isinstance(cell, dict) else None
        connections = cell.get("connections") if isinstance(cell, dict) else None
        if not isinstance(kind, str) or not isinstance(connections, dict):
            raise MappingError(f"cannot parse the instance {name} of {top} in the netlist {path}")
        for port, bits in connections.items():
            if not isinstance(bits, list) or not all(map(is_bit, bits)):
                raise MappingError(f"cannot parse port {port} of {name} in the netlist {path}: {bits!r}")
        instances[name] = kind, connections
    return instances


def check_ports(instances, cells, design, liberty):
    """Fail unless the netlist holds the cells that stat counted and each instance connects every pin of its cell.

    hierarchy -check and check -assert both pass an instance that leaves a port off or connects it to nothing.
    """
    held = Counter(kind for kind, _ in instances.values())
    if held != cells:
        raise MappingError(f"{design.top} on {liberty}: the netlist holds {describe(held)}, "
                           f"but stat counted {describe(cells)}")
    pins = liberty_pins(liberty)
    faults = []
    for name, (kind, connections) in sorted(instances.items()):
        if kind not in pins:
            faults.append(f"{name} is a {kind}, which the Liberty lacks")
            continue
        for pin in pins[kind]:
            bits = connections.get(pin)
            if bits is None:
                faults.append(f"{name} ({kind}) leaves {pin} off")
            elif not bits:
                faults.append(f"{name} ({kind}) connects {pin} to nothing")
            elif any(bit in UNDRIVEN for bit in bits):
                faults.append(f"{name} ({kind}) ties {pin} to {next(bit for bit in bits if bit in UNDRIVEN)}")
    if faults:
        raise MappingError(f"{design.top} on {liberty}: {'; '.join(faults)}")


def map_design(liberty, design):
    """{cell: count} of one design on one Liberty, after checking it against the design's targets."""
    with tempfile.TemporaryDirectory(prefix="wisket_link_") as folder:
        netlist = Path(folder) / f"{design.top}.json" if design.linked else None
        cells = parse_stat(run_yosys(liberty, design, netlist), design.top)
        judge(cells, design, liberty)
        if netlist is not None:
            check_ports(read_netlist(netlist, design.top), cells, design, liberty)
    return cells


def map_liberty(liberty, designs=DESIGNS):
    """{top: {cell: count}} of every design whose target cells the Liberty holds."""
    chosen, _ = plan(liberty, designs)
    return {design.top: map_design(liberty, design) for design in chosen}


def main(liberties, out=None):
    out = out or sys.stdout
    failed = False
    for liberty in liberties:
        print(liberty, file=out, flush=True)
        try:
            chosen, lacking = plan(liberty)
        except MappingError as error:
            print(f"  map failed: {error}", file=out, flush=True)
            failed = True
            continue
        for design in chosen:
            try:
                print(f"  {design.top}: {describe(map_design(liberty, design))}", file=out, flush=True)
            except MappingError as error:
                print(f"  map failed: {error}", file=out, flush=True)
                failed = True
        for top, cells in lacking.items():
            print(f"  {top}: not mapped, the Liberty lacks {', '.join(cells)}", file=out, flush=True)
    return 1 if failed else 0
