import numpy as np
import pytest

from wisket.cells import benches, latch_benches
from wisket import kit

from conftest import NETLIST, NETLISTS

CELL = "sg13g2_dfrbp_1"
VDD = kit.CORNERS["tt"].vdd


def admittance_deck(pin, levels, cell=CELL, netlist=NETLIST, ports="Q Q_N CLK D RESET_B"):
    lines = [
        f"* small-signal admittance of {pin} of {cell}",
        f'.lib "{kit.model_library()}" mos_tt',
        f'.include "{netlist}"',
        ".temp 25",
        ".param vbias=0",
        f"VVDD VDD 0 {VDD}",
        "VVSS VSS 0 0",
    ]
    for name, level in levels.items():
        source = f"dc {{vbias}} ac 1" if name == pin else f"dc {level}"
        lines.append(f"V{name} {name} 0 {source}")
    lines.append(f"XDUT {ports} VDD VSS {cell}")
    lines.append(".options reltol=1e-4")
    return lines


def average_capacitance(spice, pin):
    """Capacitance of the loaded deck's pin from its admittance at 1 MHz, averaged over the swing."""
    frequency = 1e6
    biases = np.linspace(0.0, VDD, 25)
    capacitance = []
    for bias in biases:
        spice.alterparam({"vbias": bias})
        spice.command(f"ac lin 1 {frequency} {frequency}")
        current = spice.vector(f"i(v{pin.lower()})")[0]
        spice.command("destroy all")
        capacitance.append(-current.imag / (2 * np.pi * frequency))
    return np.trapezoid(capacitance, biases) / VDD


@pytest.mark.parametrize("pin", ["CLK", "D", "RESET_B"])
def test_pin_capacitance_against_the_small_signal_admittance(spice, pin):
    # the transient bench swings each pin with the others at CLK low, D low and RESET_B high
    spice.load(("admittance", pin), admittance_deck(pin, {"CLK": 0.0, "D": 0.0, "RESET_B": VDD}))
    average = average_capacitance(spice, pin)
    caps, _ = benches.pin_capacitance(CELL, "tt", str(NETLIST), pin, slew=kit.SLEW_INDEX[-2])
    for edge in ("rise", "fall"):
        assert caps[edge] == pytest.approx(average, rel=0.05, abs=0)
    assert 1e-15 < average < 8e-15


@pytest.mark.parametrize("pin", ["GATE", "D"])
def test_latch_pin_capacitance_against_the_small_signal_admittance(spice, pin):
    # the latch bench swings each pin with the gate shut, D low and the stored 0 never changing
    latch = "sg13g2_dlhq_1"
    deck = admittance_deck(pin, {"GATE": 0.0, "D": 0.0}, cell=latch, netlist=NETLISTS[latch], ports="Q D GATE")
    spice.load(("admittance", latch, pin), deck)
    average = average_capacitance(spice, pin)
    caps, _ = latch_benches.pin_capacitance(latch, "tt", str(NETLISTS[latch]), pin, slew=kit.SLEW_INDEX[-2])
    for edge in ("rise", "fall"):
        assert caps[edge] == pytest.approx(average, rel=0.05, abs=0)
    assert 1e-15 < average < 8e-15
