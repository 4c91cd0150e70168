"""Layer RC of the routing metals, from the kit's Magic extraction rules.

Resistance, ground capacitance and coupling of a corner all come from one
extraction style of the kit's Magic tech file (ngspice() for tt, ngspice(hrhc)
for ss, ngspice(lrlc) for ff), and widths and spacings from the tech LEF. The
LEF's RPERSQ is the high R figure and is never used for nets.
"""

import math
import re
from dataclasses import dataclass
from functools import cache
from pathlib import Path

from .. import kit

# Magic's type and plane of each routing layer
LAYERS = {
    "Metal1": ("allm1", "metal1"),
    "Metal2": ("allm2", "metal2"),
    "Metal3": ("allm3", "metal3"),
    "Metal4": ("allm4", "metal4"),
    "Metal5": ("allm5", "metal5"),
    "TopMetal1": ("allm6", "metal6"),
}
STYLES = {"tt": "", "ss": "hrhc", "ff": "lrlc"}

# Magic keeps a share 2/pi atan(0.02 Ca s) of the fringe of an edge that faces a neighbour,
# Ca in aF/um^2 and s in um (FRINGE_MULT of its ExtCouple.c)
FRINGE_SHIELD = 0.02

ATTO = 1e-18


class LayerError(ValueError):
    """A layer is unknown, or a kit file does not give its RC."""


def extract_path():
    return kit.kit_root() / "libs.tech" / "magic" / "ihp-sg13g2-extract.tech"


def tech_lef_path():
    return kit.stdcell_root() / "lef" / "sg13g2_tech.lef"


@dataclass(frozen=True)
class LayerRC:
    name: str
    corner: str
    width: float             # um, the LEF's minimum
    spacing: float           # um, the LEF's minimum
    sheet_resistance: float  # ohm per square
    area_cap: float          # F/um^2 to substrate
    fringe_cap: float        # F/um of edge to substrate
    sidewall_cap: float      # F, over spacing plus offset in um gives F/um
    sidewall_offset: float   # um
    halo: float              # um, past which Magic sees no neighbour

    def resistance_per_um(self, width):
        return self.sheet_resistance / width

    def coupling_per_um(self, spacing):
        """Coupling to one neighbour at this spacing, along one facing edge."""
        if spacing >= self.halo:
            return 0.0
        return self.sidewall_cap / (spacing + self.sidewall_offset)

    def ground_per_um(self, width, spacing=None):
        """Capacitance to substrate, alone or with one neighbour at this spacing shielding one edge's fringe."""
        plate = self.area_cap * width
        if spacing is None or spacing >= self.halo:
            return plate + 2 * self.fringe_cap
        kept = 2 / math.pi * math.atan(FRINGE_SHIELD * (self.area_cap / ATTO) * spacing)
        return plate + self.fringe_cap * (1 + kept)


def _statements(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise LayerError(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split("#", 1)[0].split()
        if words:
            yield number, words


def _variants(words, path, number, declared=None):
    if words[1:] == ["*"] and declared is not None:
        return declared
    found = re.fullmatch(r"\((\w*)\)(?:,\((\w*)\))*", "".join(words[1:]))
    if not found:
        raise LayerError(f"{path} line {number}: variants do not parse: {' '.join(words)}")
    return re.findall(r"\((\w*)\)", "".join(words[1:]))


@cache
def read_magic(path):
    """Per variant and Magic type: sheet resistance, area, fringe and sidewall figures, and the side halo."""
    figures, current, declared, halo, style = {}, None, None, None, False
    for number, words in _statements(path):
        keyword = words[0]
        if keyword == "style":
            style = words[1] == "ngspice"
            if style:
                declared = current = _variants(words[2:], path, number) if len(words) > 2 else [""]
            continue
        if not style:
            continue
        if keyword == "sidehalo":
            halo = float(words[1])
        elif keyword == "variants":
            current = _variants(words, path, number, declared)
        elif keyword in ("resist", "defaultsidewall", "defaultareacap", "defaultperimeter"):
            if keyword == "resist":
                found = re.fullmatch(r"\((\w+)\)/(\w+)", words[1])
                if not found:
                    continue
                types, values = found.group(1), words[2:3]
            else:
                types, values = words[1], words[3:]
            try:
                numbers = [float(word) for word in values]
            except ValueError:
                raise LayerError(f"{path} line {number}: {keyword} does not parse: {' '.join(words)}") from None
            if not numbers:
                raise LayerError(f"{path} line {number}: {keyword} has no value")
            for variant in current or [""]:
                figures.setdefault(variant, {}).setdefault(types, {})[keyword] = numbers
    if halo is None:
        raise LayerError(f"{path} has no sidehalo in its ngspice style")
    return figures, halo


@cache
def read_lef(path):
    """Minimum width and spacing of each routing layer of the tech LEF."""
    found, layer, table = {}, None, False
    for number, raw in _statements(path):
        words = [word for word in raw if word != ";"]
        # a via's LAYER statement ends in a semicolon, where a layer's definition does not
        if raw[0] == "LAYER" and len(raw) == 2:
            layer, table = words[1], False
            found[layer] = {}
        elif layer and words[:2] == ["END", layer]:
            layer = None
        elif layer and words[0] == "WIDTH" and len(words) == 2 and not table:
            found[layer]["width"] = float(words[1].rstrip(";"))
        elif layer and words[0] == "SPACINGTABLE":
            table = True
        elif layer and table and words[0] == "WIDTH" and float(words[1]) == 0 and "spacing" not in found[layer]:
            found[layer]["spacing"] = float(words[2].rstrip(";"))
        elif layer and words[0] == "SPACING" and len(words) == 2:
            found[layer].setdefault("spacing", float(words[1].rstrip(";")))
        elif layer and words[:2] == ["RESISTANCE", "RPERSQ"]:
            found[layer]["rpersq"] = float(words[2].rstrip(";"))
    return found


@cache
def layer(name, corner="tt"):
    """The RC of one routing layer at one corner."""
    if name not in LAYERS:
        raise LayerError(f"layer {name!r} is not one of {', '.join(LAYERS)}")
    if corner not in STYLES:
        raise LayerError(f"corner {corner!r} is not one of {', '.join(STYLES)}")
    magic, lef = extract_path(), tech_lef_path()
    figures, halo = read_magic(magic)
    variant = STYLES[corner]
    types, _ = LAYERS[name]
    rules = figures.get(variant, {}).get(types, {})
    for keyword in ("resist", "defaultsidewall", "defaultareacap", "defaultperimeter"):
        if keyword not in rules:
            raise LayerError(f"{magic}: style ngspice({variant}) gives no {keyword} for {types} ({name})")
    geometry = read_lef(lef).get(name, {})
    for key in ("width", "spacing"):
        if key not in geometry:
            raise LayerError(f"{lef}: layer {name} has no minimum {key}")
    sidewall = rules["defaultsidewall"]
    if len(sidewall) != 2:
        raise LayerError(f"{magic}: defaultsidewall of {types} in ngspice({variant}) needs a value and an offset")
    return LayerRC(name=name, corner=corner, width=geometry["width"], spacing=geometry["spacing"],
                   sheet_resistance=rules["resist"][0] / 1000, area_cap=rules["defaultareacap"][0] * ATTO,
                   fringe_cap=rules["defaultperimeter"][0] * ATTO, sidewall_cap=sidewall[0] * ATTO,
                   sidewall_offset=sidewall[1], halo=halo)
