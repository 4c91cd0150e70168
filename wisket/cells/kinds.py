"""The cells that wisket characterises, by kind, with the pins each bench drives."""

from dataclasses import dataclass

from .. import kit


@dataclass(frozen=True)
class FlipFlop:
    """A flip-flop on the rising clock, with an active-low clear, and on a scan cell a preset and a scan mux."""

    name: str
    clock: str = "CLK"
    data: str = "D"
    clear: str = "RESET_B"
    preset: str | None = None
    scan_data: str | None = None
    scan_enable: str | None = None
    outputs: tuple = ("Q", "Q_N")
    load_index: tuple = kit.LOAD_INDEX
    # RESET_B and SET_B are active low, so their release is a rising edge
    release: str = "rise"

    def inverted(self, pin):
        return pin.endswith("_N")

    @property
    def inputs(self):
        pins = (self.clock, self.data, self.clear, self.preset, self.scan_data, self.scan_enable)
        return tuple(pin for pin in pins if pin)

    @property
    def data_pins(self):
        """The pins whose setup and hold are taken against the clock."""
        return tuple(pin for pin in (self.data, self.scan_data, self.scan_enable) if pin)

    @property
    def forcing_pins(self):
        """The clear and preset, whose recovery, removal and low pulse are taken."""
        return tuple(pin for pin in (self.clear, self.preset) if pin)

    @property
    def idle(self):
        """Logic levels of the pins that a bench leaves alone: preset released, scan off."""
        levels = {}
        if self.preset:
            levels[self.preset] = 1
        if self.scan_enable:
            levels[self.scan_enable] = 0
            levels[self.scan_data] = 0
        return levels

    @property
    def launching(self):
        """The pin and edge that launch Q."""
        return self.clock, "rise"

    def next_state(self, levels):
        """The bit that a clock edge stores, from logic levels by pin name."""
        if self.scan_enable and levels[self.scan_enable]:
            return levels[self.scan_data]
        return levels[self.data]

    @property
    def data_paths(self):
        """Each way a bit reaches the flip-flop, as (pin, levels of the other mux pins)."""
        if not self.scan_enable:
            return ((self.data, {}),)
        return tuple((pin, {self.scan_enable: select, other: level})
                     for pin, other, select in ((self.data, self.scan_data, 0), (self.scan_data, self.data, 1))
                     for level in (0, 1))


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

    @property
    def launching(self):
        """The pin and edge that launch Q: the gate's opening edge."""
        return self.gate, self.opening

    def gate_level(self, vdd, transparent):
        """The gate's voltage that opens the latch, or that closes it."""
        high = transparent == (self.opening == "rise")
        return vdd if high else 0.0

    @property
    def inputs(self):
        return tuple(pin for pin in (self.gate, self.data, self.clear) if pin)

    @property
    def data_pins(self):
        return (self.data,)

    @property
    def forcing_pins(self):
        return (self.clear,) if self.clear else ()


CELL_KINDS = {
    "sg13g2_dfrbp_1": FlipFlop("sg13g2_dfrbp_1"),
    "sg13g2_dfrbp_2": FlipFlop("sg13g2_dfrbp_2", load_index=kit.LOAD_INDEX_STRONG),
    "sg13g2_sdfbbp_1": FlipFlop("sg13g2_sdfbbp_1", preset="SET_B", scan_data="SCD", scan_enable="SCE"),
    "sg13g2_dlhq_1": Latch("sg13g2_dlhq_1"),
    "sg13g2_dllrq_1": Latch("sg13g2_dllrq_1", gate="GATE_N", clear="RESET_B"),
}


def checked_tables(kind):
    """(check, edge, pin) of each setup, hold, recovery and removal table of a cell, in the order they run."""
    found = [(check, edge, pin) for pin in kind.data_pins for check in ("setup", "hold") for edge in ("rise", "fall")]
    return found + [(check, kind.release, pin) for pin in kind.forcing_pins for check in ("recovery", "removal")]


def cell_kind(name):
    if name not in CELL_KINDS:
        raise KeyError(f"{name} has no characterisation bench yet")
    return CELL_KINDS[name]
