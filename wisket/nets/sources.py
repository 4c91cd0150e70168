"""The kit's other RC sources for one layer, read for the record beside Magic's; none of them gates anything.

The OpenRCX rules give coupling to one neighbour and fringe per side at each
spacing, in fF/nm and ohm/nm. The ITF gives the stack, from which we take a
parallel plate and a Sakurai and Tamaru estimate of the coupling, with ground
at the top of its Trench dielectric, the one choice that gives Magic's area
capacitance back.
"""

import math
import re
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from . import layers

EPSILON0 = 8.854e-18  # F/um
ITF_GROUND = "Trench"
LAYER_NUMBERS = {"Metal1": 1, "Metal2": 2, "Metal3": 3, "Metal4": 4, "Metal5": 5, "TopMetal1": 6}


class SourceError(ValueError):
    """A kit RC file is missing or does not parse."""


@dataclass(frozen=True)
class Figures:
    source: str
    coupling: float | None  # F/um to one neighbour at the spacing asked
    ground: float | None    # F/um of a lone line
    resistance: float       # ohm/um


def openrcx_paths():
    folder = kit.kit_root() / "libs.tech" / "librelane" / "openrcx"
    return {"IHP OpenRCX patterns": folder / "IHP_rcx_patterns.rules",
            "OpenRCX magic rules": folder / "ihp-sg13g2.nom.magic.rules"}


def itf_path():
    return kit.kit_root() / "libs.tech" / "parasitics" / "itf" / "sg13g2_typ.itf"


def _read(path):
    try:
        return Path(path).read_text().splitlines()
    except OSError as error:
        raise SourceError(f"cannot read {path}: {error.strerror}") from None


def read_openrcx(path, layer_name, width):
    """Rows (distance um, coupling fF/nm, fringe fF/nm, half resistance ohm/nm) of the layer over substrate."""
    wanted = f"Metal {LAYER_NUMBERS[layer_name]} OVER 0"
    lines, inside, rows = _read(path), False, None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if " ".join(words) == wanted:
            inside = True
        elif inside and words[:2] == ["DIST", "count"] and rows is None:
            found = re.fullmatch(r"DIST count \d+ width (\S+)", " ".join(words))
            if found and abs(float(found.group(1)) - width) < 1e-6:
                rows = []
        elif rows is not None and words == ["END", "DIST"]:
            if not rows:
                break
            return rows
        elif rows is not None:
            try:
                rows.append(tuple(float(word) for word in words[:4]))
            except ValueError:
                raise SourceError(f"{path} line {number}: a row of {wanted} does not parse") from None
            if len(rows[-1]) != 4:
                raise SourceError(f"{path} line {number}: a row of {wanted} needs four numbers")
        elif inside and words[:1] == ["Metal"]:
            inside = False
    raise SourceError(f"{path} has no rows of {wanted} at width {width} um")


def openrcx_figures(label, path, layer_name, width, spacing):
    rows = read_openrcx(path, layer_name, width)
    at = [row for row in rows if abs(row[0] - spacing) < 1e-6]
    if not at:
        raise SourceError(f"{path}: {layer_name} over substrate has no row at {spacing} um")
    _, coupling, _, half_resistance = at[0]
    # the last row is a lone side, with the coupling folded into its fringe
    lone = 2 * (rows[-1][1] + rows[-1][2])
    # fF/nm is pF/um, and the table holds half the line's resistance per nm
    return Figures(label, coupling * 1e-12, lone * 1e-12, 2 * half_resistance * 1e3)


def read_itf(path):
    """The stack from the bottom up: (kind, name, bottom um, thickness um, fields)."""
    entries = []
    pattern = re.compile(r"^\s*(DIELECTRIC|CONDUCTOR)\s+(\S+)\s*\{([^}]*)\}")
    for number, line in enumerate(_read(path), 1):
        found = pattern.match(line)
        if not found:
            continue
        fields = dict(re.findall(r"(\w+)\s*=\s*([^\s}]+)", found.group(3)))
        # every field but LAYER_TYPE is a number
        try:
            fields = {key: value if key == "LAYER_TYPE" else float(value) for key, value in fields.items()}
        except ValueError:
            raise SourceError(f"{path} line {number}: a field of {found.group(2)} is not a number") from None
        if "THICKNESS" not in fields or (found.group(1) == "DIELECTRIC" and "ER" not in fields):
            raise SourceError(f"{path} line {number}: {found.group(2)} lacks its THICKNESS or ER")
        entries.append((found.group(1), found.group(2), fields))
    stack, height = [], 0.0
    # listed top down, a conductor sitting on the dielectric listed below it
    for kind, name, fields in reversed(entries):
        stack.append((kind, name, height, fields["THICKNESS"], fields))
        if kind == "DIELECTRIC":
            height += fields["THICKNESS"]
    return stack


def itf_figures(path, layer_name, spacing):
    """Plate and Sakurai-Tamaru coupling to one neighbour, and the sheet resistance, from the ITF stack."""
    stack = read_itf(path)
    conductors = [entry for entry in stack if entry[0] == "CONDUCTOR" and entry[1] == layer_name]
    grounds = [entry for entry in stack if entry[0] == "DIELECTRIC" and entry[1] == ITF_GROUND]
    if not conductors or not grounds:
        raise SourceError(f"{path} lacks the conductor {layer_name} or the dielectric {ITF_GROUND}")
    _, _, bottom, thickness, fields = conductors[0]
    ground = grounds[0][2] + grounds[0][3]
    beside = [entry for entry in stack if entry[0] == "DIELECTRIC" and entry[2] <= bottom < entry[2] + entry[3]]
    if not beside or not {"WMIN", "RPSQ"} <= set(fields):
        raise SourceError(f"{path}: {layer_name} has no dielectric around it, or no WMIN or RPSQ")
    epsilon = EPSILON0 * beside[0][4]["ER"]
    width, height = fields["WMIN"], bottom - ground
    plate = epsilon * thickness / spacing
    sakurai = epsilon * (0.03 * width / height + 0.83 * thickness / height - 0.07 * (thickness / height) ** 0.222) \
        * (spacing / height) ** -1.34
    lone = epsilon * (1.15 * width / height + 2.80 * (thickness / height) ** 0.222)
    resistance = fields["RPSQ"] / width
    return [Figures("ITF parallel plate", plate, None, resistance),
            Figures("ITF Sakurai and Tamaru", sakurai, lone, resistance)]


def lef_figures(path, layer_name, width):
    """The tech LEF's plate and edge capacitance and its RPERSQ, the high R figure; it gives no coupling."""
    figures, inside = {}, False
    for words in (line.split("#", 1)[0].replace(";", " ").split() for line in _read(path)):
        if words[:1] == ["LAYER"] and len(words) == 2:
            inside = words[1] == layer_name
        elif inside and words[:2] == ["RESISTANCE", "RPERSQ"]:
            figures["rpersq"] = float(words[2])
        elif inside and words[:2] == ["CAPACITANCE", "CPERSQDIST"]:
            figures["plate"] = float(words[2])
        elif inside and words[:1] == ["EDGECAPACITANCE"]:
            figures["edge"] = float(words[1])
    if set(figures) != {"rpersq", "plate", "edge"}:
        raise SourceError(f"{path}: layer {layer_name} lacks RPERSQ, CPERSQDIST or EDGECAPACITANCE")
    # pF/um^2 and pF/um
    return Figures("tech LEF", None, (figures["plate"] * width + 2 * figures["edge"]) * 1e-12,
                   figures["rpersq"] / width)


def spread(layer_name="Metal2", corner="tt"):
    """Every source's figures for one layer at its minimum width and spacing, ours first."""
    rc = layers.layer(layer_name, corner)
    width, spacing = rc.width, rc.spacing
    found = [Figures(f"Magic ngspice({layers.STYLES[corner]}), ours", rc.coupling_per_um(spacing),
                     rc.ground_per_um(width), rc.resistance_per_um(width))]
    for label, path in openrcx_paths().items():
        found.append(openrcx_figures(label, path, layer_name, width, spacing))
    found += itf_figures(itf_path(), layer_name, spacing)
    found.append(lef_figures(layers.tech_lef_path(), layer_name, width))
    return found


def lines(layer_name="Metal2", corner="tt"):
    rc = layers.layer(layer_name, corner)
    text = [f"{layer_name} at {rc.width:g} um wide and {rc.spacing:g} um apart, by source (aF/um, ohm/um)",
            f"{'source':34} {'coupling':>9} {'lone':>7} {'R':>7}"]
    for figures in spread(layer_name, corner):
        coupling = "" if figures.coupling is None else f"{figures.coupling / 1e-18:.1f}"
        ground = "" if figures.ground is None else f"{figures.ground / 1e-18:.1f}"
        text.append(f"{figures.source:34} {coupling:>9} {ground:>7} {figures.resistance:7.3f}")
    return text
