"""Kit paths, cell and pin names, corners and index grids of IHP SG13G2."""

import os
from dataclasses import dataclass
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
