"""Kit paths, cell and pin names, corners and index grids of IHP SG13G2.

The kit check reads the installed kit's SPICE, Liberty and LEF with small,
strict parsers of our own, so a file that drifts from the shape we expect
fails with its name and line instead of passing quietly. For every cell it
compares the signal pins of the SPICE subcircuit with the pins of each
corner's Liberty and the LEF macro, the supply pins with LEF's USE and
Liberty's pg_pin, and the LEF directions with Liberty's.
"""

import os
import re
import sys
from dataclasses import dataclass, field
from pathlib import Path

KIT = "ihp-sg13g2"

CELLS = (
    "sg13g2_dfrbp_1",
    "sg13g2_dfrbp_2",
    "sg13g2_dlhq_1",
    "sg13g2_dllrq_1",
    "sg13g2_sdfbbp_1",
)


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    kit_liberty: str

    @property
    def mos_section(self):
        return f"mos_{self.process}"


CORNERS = {
    "tt": Corner("tt", "tt", 1.20, 25.0, "typ_1p20V_25C"),
    "ss": Corner("ss", "ss", 1.08, 125.0, "slow_1p08V_125C"),
    "ff": Corner("ff", "ff", 1.32, -40.0, "fast_1p32V_m40C"),
}

# Index grids of the kit's templates, in ns and pF.
SLEW_INDEX = (0.0186, 0.0966, 0.174, 0.3294, 0.6408, 1.263, 2.5074)
LOAD_INDEX = (0.001, 0.0234, 0.039, 0.0648, 0.108, 0.18, 0.3)
# the same steps to 600 fF, for sg13g2_dfrbp_2's max_capacitance
LOAD_INDEX_STRONG = (0.001, 0.0468, 0.078, 0.1296, 0.216, 0.36, 0.6)
CONSTRAINT_INDEX = (0.0186, 0.51636, 1.263, 2.5074)

# Thresholds, as shares of VDD.
DELAY_LEVEL = 0.5
SLEW_LOW = 0.2
SLEW_HIGH = 0.8


def pdk_root():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise FileNotFoundError("PDK_ROOT is not set")
    return Path(root)


def kit_root(kit=KIT):
    return pdk_root() / kit


def stdcell_root(kit=KIT):
    return kit_root(kit) / "libs.ref" / "sg13g2_stdcell"


def spice_path(kit=KIT):
    return stdcell_root(kit) / "spice" / "sg13g2_stdcell.spice"


def liberty_path(corner="tt", kit=KIT):
    return stdcell_root(kit) / "lib" / f"sg13g2_stdcell_{CORNERS[corner].kit_liberty}.lib"


def lef_path(kit=KIT):
    return stdcell_root(kit) / "lef" / "sg13g2_stdcell.lef"


def ngspice_root(kit=KIT):
    return kit_root(kit) / "libs.tech" / "ngspice"


def spiceinit_path(kit=KIT):
    return ngspice_root(kit) / ".spiceinit"


def model_library(kit=KIT):
    return ngspice_root(kit) / "models" / "cornerMOSlv.lib"


def cell_area(cell, kit=KIT):
    """Area in square microns from the SIZE of the cell's LEF macro."""
    inside = False
    with open(lef_path(kit)) as handle:
        for line in handle:
            words = line.split()
            if words[:2] == ["MACRO", cell]:
                inside = True
            elif inside and words[:1] == ["SIZE"]:
                if len(words) < 4 or words[2] != "BY":
                    raise ValueError(f"{lef_path(kit)}: SIZE of {cell} does not parse: {line.strip()}")
                return round(float(words[1]) * float(words[3]), 6)
            elif inside and words[:2] == ["END", cell]:
                break
    raise ValueError(f"{lef_path(kit)} has no SIZE for {cell}")


# Kit check
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}
LIBERTY_DIRECTIONS = ("input", "output", "inout", "internal")
LEF_DIRECTIONS = {"INPUT": "input", "OUTPUT": "output", "INOUT": "inout", "FEEDTHRU": "inout"}


class KitError(Exception):
    """A kit file is missing or does not parse."""


@dataclass
class CellView:
    line: int
    ports: list = field(default_factory=list)
    directions: dict = field(default_factory=dict)
    supplies: dict = field(default_factory=dict)


def _lines(path):
    # Decode line by line so that a bad byte is reported with its line.
    try:
        handle = open(path, "rb")
    except OSError as error:
        raise KitError(f"cannot read {path}: {error.strerror}") from None
    with handle:
        for number, raw in enumerate(handle, 1):
            try:
                text = raw.decode("utf-8")
            except UnicodeDecodeError:
                raise KitError(f"{path} line {number}: not text") from None
            if "\0" in text:
                raise KitError(f"{path} line {number}: not text")
            yield number, text


def _garbled(path, number, reason):
    return KitError(f"{path} line {number}: {reason}")


# SPICE

def read_spice(path):
    cells = {}
    header = None
    open_cell = None
    seen_statement = False

    def close_header():
        number, tokens = header
        if len(tokens) < 2:
            raise _garbled(path, number, ".subckt without a name")
        name, ports, in_parameters = tokens[1], [], False
        for token in tokens[2:]:
            if token.lower() == "params:" or "=" in token:
                in_parameters = True
            elif in_parameters:
                raise _garbled(path, number, f"port {token} of {name} after its parameters")
            elif token in ports:
                raise _garbled(path, number, f"port {token} twice on {name}")
            else:
                ports.append(token)
        if name in cells:
            raise _garbled(path, number, f"subcircuit {name} defined twice")
        view = CellView(number)
        for port in ports:
            if port in SUPPLIES:
                view.supplies[port] = SUPPLIES[port]
            else:
                view.ports.append(port)
        cells[name] = view
        return name

    for number, text in _lines(path):
        line = text.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not seen_statement:
                raise _garbled(path, number, "continuation with no line to continue")
            if header is not None:
                header[1].extend(line[1:].split())
            continue
        seen_statement = True
        if header is not None:
            open_cell = close_header()
            header = None
        tokens = line.split()
        keyword = tokens[0].lower()
        if keyword == ".subckt":
            if open_cell is not None:
                raise _garbled(path, number, f".subckt inside {open_cell}")
            header = (number, tokens)
        elif keyword == ".ends":
            if open_cell is None:
                raise _garbled(path, number, ".ends without .subckt")
            if len(tokens) > 1 and tokens[1] != open_cell:
                raise _garbled(path, number, f".ends {tokens[1]} closes {open_cell}")
            open_cell = None
    if header is not None:
        open_cell = close_header()
    if open_cell is not None:
        raise KitError(f"{path}: subcircuit {open_cell} has no .ends")
    if not cells:
        raise KitError(f"{path}: no .subckt found")
    return cells


# Liberty

LIBERTY_GROUP = re.compile(r"(\w+)\s*\(\s*([^()]*?)\s*\)\s*\{$")
LIBERTY_SIMPLE = re.compile(r"(\w+)\s*:\s*(.*?)\s*;$")
LIBERTY_COMPLEX = re.compile(r"(\w+)\s*\((.*)\)\s*;$")


def liberty_statements(path):
    """Yield (line number, statement) with comments removed and continuations joined."""
    in_comment = False
    pending, pending_number = "", 0
    for number, text in _lines(path):
        if in_comment or "/*" in text:
            kept = []
            rest = text
            while rest:
                if in_comment:
                    end = rest.find("*/")
                    if end < 0:
                        rest = ""
                    else:
                        in_comment = False
                        rest = rest[end + 2:]
                else:
                    start = rest.find("/*")
                    if start < 0:
                        kept.append(rest)
                        rest = ""
                    else:
                        kept.append(rest[:start])
                        in_comment = True
                        rest = rest[start + 2:]
            text = " ".join(kept)
        line = text.strip()
        if line.endswith("\\"):
            if not pending:
                pending_number = number
            pending += line[:-1] + " "
            continue
        if pending:
            line = pending + line
            number = pending_number
            pending = ""
        if line:
            yield number, line
    if in_comment:
        raise KitError(f"{path}: comment not closed at end of file")
    if pending:
        raise _garbled(path, pending_number, "continued line runs past the end of file")


def read_liberty(path):
    cells = {}
    stack = []
    libraries = 0
    cell = pin = None
    for number, line in liberty_statements(path):
        if line == "}":
            if not stack:
                raise _garbled(path, number, "} closes no group")
            stack.pop()
            continue
        group = LIBERTY_GROUP.match(line)
        if group:
            kind, argument = group.group(1), group.group(2)
            names = [part.strip().strip('"') for part in argument.split(",")] if argument else []
            depth = len(stack)
            if depth == 0:
                if kind != "library" or libraries:
                    raise _garbled(path, number, f"{kind} group outside the library")
                libraries += 1
            elif depth == 1 and kind == "cell":
                if len(names) != 1 or not names[0]:
                    raise _garbled(path, number, "cell group needs one name")
                if names[0] in cells:
                    raise _garbled(path, number, f"cell {names[0]} defined twice")
                cell = cells[names[0]] = CellView(number)
            elif depth == 2 and stack[1] == "cell" and kind in ("pin", "pg_pin"):
                if not names or not all(names):
                    raise _garbled(path, number, f"{kind} group without a name")
                for name in names:
                    if name in cell.directions or name in cell.supplies:
                        raise _garbled(path, number, f"pin {name} twice in one cell")
                    if kind == "pin":
                        cell.ports.append(name)
                        cell.directions[name] = None
                    else:
                        cell.supplies[name] = None
                pin = names if kind == "pin" else None
            stack.append(kind)
            continue
        simple = LIBERTY_SIMPLE.match(line)
        if simple:
            if not stack:
                raise _garbled(path, number, "attribute outside the library")
            if simple.group(1) == "direction" and stack[1:] == ["cell", "pin"]:
                direction = simple.group(2).strip('"')
                if direction not in LIBERTY_DIRECTIONS:
                    raise _garbled(path, number, f"unknown direction {direction}")
                for name in pin:
                    if cell.directions[name] is not None:
                        raise _garbled(path, number, f"pin {name} has two directions")
                    cell.directions[name] = direction
            continue
        if LIBERTY_COMPLEX.match(line):
            if not stack:
                raise _garbled(path, number, "attribute outside the library")
            continue
        raise _garbled(path, number, f"cannot parse {line[:60]!r}")
    if stack:
        raise KitError(f"{path}: file ends inside a {stack[-1]} group")
    if not libraries:
        raise KitError(f"{path}: no library group found")
    # Internal pins are state nodes of the cell, not ports.
    for view in cells.values():
        internal = [name for name in view.ports if view.directions[name] == "internal"]
        for name in internal:
            view.ports.remove(name)
            del view.directions[name]
    return cells


# LEF

def read_lef(path):
    macros = {}  # name -> (line, {pin: {"line", "DIRECTION", "USE"}})
    stack = []  # (keyword, name) of each open block
    pins = pin = None
    ended = False
    for number, text in _lines(path):
        line = text.split("#", 1)[0].strip()
        if not line:
            continue
        if ended:
            raise _garbled(path, number, "text after END LIBRARY")
        tokens = line.split()
        keyword = tokens[0]
        parent = stack[-1][0] if stack else None
        if line.endswith(";"):
            if parent == "PIN" and keyword in ("DIRECTION", "USE"):
                values = line[:-1].split()[1:]
                if not values:
                    raise _garbled(path, number, f"{keyword} without a value")
                if keyword in pin:
                    raise _garbled(path, number, f"{keyword} twice in pin {stack[-1][1]}")
                pin[keyword] = values[0]
            continue
        if keyword == "END":
            if len(tokens) > 2:
                raise _garbled(path, number, f"cannot parse {line[:60]!r}")
            name = tokens[1] if len(tokens) == 2 else None
            if not stack:
                if name != "LIBRARY":
                    raise _garbled(path, number, f"{line} closes no block")
                ended = True
                continue
            open_keyword, open_name = stack.pop()
            if name != open_name:
                raise _garbled(path, number, f"{line} closes {open_keyword} {open_name or ''}".rstrip())
            continue
        if len(tokens) == 1 and (keyword, parent) in (("PORT", "PIN"), ("OBS", "MACRO")):
            stack.append((keyword, None))
        elif keyword == "PIN" and len(tokens) == 2 and parent == "MACRO":
            if tokens[1] in pins:
                raise _garbled(path, number, f"pin {tokens[1]} twice in macro {stack[-1][1]}")
            pin = pins[tokens[1]] = {"line": number}
            stack.append(("PIN", tokens[1]))
        elif keyword == "MACRO" and len(tokens) == 2 and parent is None:
            if tokens[1] in macros:
                raise _garbled(path, number, f"macro {tokens[1]} defined twice")
            pins = {}
            macros[tokens[1]] = (number, pins)
            stack.append(("MACRO", tokens[1]))
        elif parent is None and len(tokens) <= 2 and keyword not in ("MACRO", "PIN", "PORT", "OBS"):
            # Top-level blocks such as SITE and PROPERTYDEFINITIONS end with END and their name.
            stack.append((keyword, tokens[-1]))
        else:
            raise _garbled(path, number, f"cannot parse {line[:60]!r}")
    if stack:
        raise KitError(f"{path}: file ends inside {stack[-1][0]} {stack[-1][1] or ''}".rstrip())
    if not macros:
        raise KitError(f"{path}: no MACRO found")
    views = {}
    for name, (number, pins) in macros.items():
        view = views[name] = CellView(number)
        for pin_name, pin in pins.items():
            use = pin.get("USE", "SIGNAL")
            if pin_name in SUPPLIES or use in ("POWER", "GROUND"):
                view.supplies[pin_name] = use
                continue
            direction = pin.get("DIRECTION")
            if direction is not None and direction not in LEF_DIRECTIONS:
                raise _garbled(path, pin["line"], f"unknown direction {direction}")
            view.ports.append(pin_name)
            view.directions[pin_name] = LEF_DIRECTIONS.get(direction)
    return views


# Comparison

def _compare(cell, spice, lef, liberties):
    """Return the differences of one cell, each a line naming the pin and view."""
    problems = []
    missing = [label for label, view in [("spice", spice), ("lef", lef)] + list(liberties.items()) if view is None]
    if missing:
        problems.append(f"{cell} missing in {', '.join(missing)}")
    if spice is not None:
        for supply in SUPPLIES:
            if supply not in spice.supplies:
                problems.append(f"{cell} supply pin {supply} missing in spice")
    if lef is not None:
        for supply, use in SUPPLIES.items():
            if supply not in lef.supplies:
                problems.append(f"{cell} supply pin {supply} missing in lef")
            elif lef.supplies[supply] != use:
                problems.append(f"{cell} supply pin {supply} is USE {lef.supplies[supply]} in lef, not {use}")
        for supply in lef.supplies:
            if supply not in SUPPLIES:
                problems.append(f"{cell} supply pin {supply} in lef, not a supply in spice")
    for label, view in liberties.items():
        if view is None:
            continue
        for supply in view.supplies:
            if supply not in SUPPLIES:
                problems.append(f"{cell} pg_pin {supply} in {label}, not a supply in spice")
        if view.supplies:
            for supply in SUPPLIES:
                if supply not in view.supplies:
                    problems.append(f"{cell} pg_pin {supply} missing in {label}")
    if spice is not None:
        expected = spice.ports
        for label, view in [("lef", lef)] + list(liberties.items()):
            if view is None:
                continue
            for pin in expected:
                if pin not in view.ports:
                    problems.append(f"{cell} pin {pin} missing in {label}")
            for pin in view.ports:
                if pin not in expected:
                    problems.append(f"{cell} pin {pin} in {label}, not in spice")
    if lef is not None:
        for pin, direction in lef.directions.items():
            if direction is None:
                problems.append(f"{cell} pin {pin} has no direction in lef")
    for label, view in liberties.items():
        if view is None:
            continue
        for pin in view.ports:
            direction = view.directions[pin]
            if direction is None:
                problems.append(f"{cell} pin {pin} has no direction in {label}")
                continue
            if lef is None or lef.directions.get(pin) is None:
                continue
            if direction != lef.directions[pin]:
                problems.append(f"{cell} pin {pin} is {direction} in {label}, {lef.directions[pin]} in lef")
    return problems


def _found(label, path, view):
    return f"{label} {path.name}:{view.line}" if view is not None else f"{label} missing"


def _check(kit, cells, out):
    kit_folder = kit_root(kit)
    if not kit_folder.is_dir():
        raise KitError(f"kit folder {kit_folder} does not exist")
    spice_file = spice_path(kit)
    lef_file = lef_path(kit)
    liberty_paths = {f"liberty {corner}": liberty_path(corner, kit) for corner in CORNERS}
    paths = [spice_file, lef_file, *liberty_paths.values()]
    absent = [str(path) for path in paths if not path.is_file()]
    if absent:
        raise KitError("missing " + ", ".join(absent))

    # Read every file before failing, so that one run names each garbled file.
    errors = []

    def read(reader, path):
        try:
            return reader(path)
        except KitError as error:
            errors.extend(error.args)
            return None

    spice = read(read_spice, spice_file)
    lef = read(read_lef, lef_file)
    liberties = {label: read(read_liberty, path) for label, path in liberty_paths.items()}
    if errors:
        raise KitError(*errors)

    problems = []
    for cell in cells:
        spice_view = spice.get(cell)
        lef_view = lef.get(cell)
        liberty_views = {label: cells_of.get(cell) for label, cells_of in liberties.items()}
        ports = " ".join(spice_view.ports) if spice_view is not None else "unknown"
        places = [_found("spice", spice_file, spice_view), _found("lef", lef_file, lef_view)]
        places += [_found(label, liberty_paths[label], view) for label, view in liberty_views.items()]
        print(f"{cell}  ports {ports}  " + "  ".join(places), file=out)
        problems += _compare(cell, spice_view, lef_view, liberty_views)
    return problems


def check(kit: str = KIT, cells: list[str] | None = None, out=None) -> int:
    """Check the cells in the kit's views; return 0 when all agree.

    With no cells we check kit.CELLS. Output goes to out, by default stdout.
    """
    out = out or sys.stdout
    kit = kit or KIT
    cells = list(dict.fromkeys(cells or CELLS))
    try:
        problems = _check(kit, cells, out)
    except KitError as error:
        for message in error.args:
            print(f"kit check failed: {message}", file=out)
        return 2
    except OSError as error:
        print(f"kit check failed: {error}", file=out)
        return 2
    if problems:
        for problem in problems:
            print(problem, file=out)
        noun = "difference" if len(problems) == 1 else "differences"
        print(f"kit check failed: {len(problems)} {noun}", file=out)
        return 1
    print(f"kit check passed: {len(cells)} cells agree in spice, lef and liberty {' '.join(CORNERS)}", file=out)
    return 0
