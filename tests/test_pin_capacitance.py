import numpy as np
import pytest

from wisket import benches
from wisket import kit

from conftest import NETLIST

CELL = "sg13g2_dfrbp_1"
VDD = kit.CORNERS["tt"].vdd


def admittance_deck(pin, levels):
    lines = [
        f"* small-signal admittance of {pin}",
        f'.lib "{kit.model_library()}" mos_tt',
        f'.include "{NETLIST}"',
        ".temp 25",
        ".param vbias=0",
        f"VVDD VDD 0 {VDD}",
        "VVSS VSS 0 0",
    ]
    for name, level in levels.items():
        source = f"dc {{vbias}} ac 1" if name == pin else f"dc {level}"
        lines.append(f"V{name} {name} 0 {source}")
    lines.append(f"XDUT Q Q_N CLK D RESET_B VDD VSS {CELL}")
    lines.append(".options reltol=1e-4")
    return lines


@pytest.mark.parametrize("pin", ["CLK", "D", "RESET_B"])
def test_pin_capacitance_against_the_small_signal_admittance(spice, pin):
    # the transient bench swings each pin with the others at CLK low, D low and RESET_B high
    spice.load(("admittance", pin), admittance_deck(pin, {"CLK": 0.0, "D": 0.0, "RESET_B": VDD}))
    frequency = 1e6
    biases = np.linspace(0.0, VDD, 25)
    capacitance = []
    for bias in biases:
        spice.alter({"vbias": bias})
        spice.command(f"ac lin 1 {frequency} {frequency}")
        current = spice.vector(f"i(v{pin.lower()})")[0]
        spice.command("destroy all")
        capacitance.append(-current.imag / (2 * np.pi * frequency))
    average = np.trapezoid(capacitance, biases) / VDD

    caps, _ = benches.pin_capacitance(CELL, "tt", str(NETLIST), pin, slew=kit.SLEW_INDEX[-2])
    for edge in ("rise", "fall"):
        assert caps[edge] == pytest.approx(average, rel=0.05)
    assert 1e-15 < average < 8e-15
