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


@dataclass(frozen=True)
class Latch:
    """A latch, transparent while its gate is high, or low where the gate's name ends in _N."""

    name: str
    gate: str = "GATE"
    data: str = "D"
    clear: str | None = None
    outputs: tuple = ("Q",)
    load_index: tuple = kit.LOAD_INDEX
    release: str = "rise"

    @property
    def opening(self):
        return "fall" if self.gate.endswith("_N") else "rise"

    @property
    def closing(self):
        return "rise" if self.opening == "fall" else "fall"

    def gate_level(self, vdd, transparent):
        """The gate's voltage that opens the latch, or that closes it."""
        high = transparent == (self.opening == "rise")
        return vdd if high else 0.0

    @property
    def inputs(self):
        return tuple(pin for pin in (self.gate, self.data, self.clear) if pin)


CELL_KINDS = {
    "sg13g2_dfrbp_1": FlipFlop("sg13g2_dfrbp_1"),
    "sg13g2_dlhq_1": Latch("sg13g2_dlhq_1"),
    "sg13g2_dllrq_1": Latch("sg13g2_dllrq_1", gate="GATE_N", clear="RESET_B"),
}


def cell_kind(name):
    if name not in CELL_KINDS:
        raise KeyError(f"{name} has no characterisation bench yet")
    return CELL_KINDS[name]
