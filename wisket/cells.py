"""The cells that wisket characterises, by kind, with the pins each bench drives."""

from dataclasses import dataclass

from . import kit


@dataclass(frozen=True)
class FlipFlop:
    name: str
    clock: str = "CLK"
    data: str = "D"
    clear: str = "RESET_B"
    outputs: tuple = ("Q", "Q_N")
    load_index: tuple = kit.LOAD_INDEX
    # RESET_B is active low, so its release is a rising edge
    release: str = "rise"

    def inverted(self, pin):
        return pin.endswith("_N")


CELL_KINDS = {
    "sg13g2_dfrbp_1": FlipFlop("sg13g2_dfrbp_1"),
}


def cell_kind(name):
    if name not in CELL_KINDS:
        raise KeyError(f"{name} has no characterisation bench yet")
    return CELL_KINDS[name]
