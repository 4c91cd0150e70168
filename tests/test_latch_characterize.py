import pytest

from wisket.cells import characterize as ch
from wisket import kit, liberty
from wisket.cells.search import Edge

from test_characterize import StubWorkers
from test_liberty import read_with_opensta


class LatchStub(StubWorkers):
    """Stands in for the pool with smooth made-up latch answers."""

    @staticmethod
    def transparent_arcs(cell, corner, netlist, slew, load):
        delay = 170e-12 + 40e-12 * slew + 3e-9 * load
        entries = {f"Q/{name}": delay for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        return dict(entries, **{"Q/rise_power": 9e-15, "Q/fall_power": 8e-15}), 1

    @staticmethod
    def gate_arcs(cell, corner, netlist, slew, load):
        delay = 160e-12 + 50e-12 * slew + 3e-9 * load
        entries = {f"Q/{name}": delay for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        return dict(entries, **{"Q/rise_power": 12e-15, "Q/fall_power": 11e-15}), 1

    @staticmethod
    def clear_arc(cell, corner, netlist, slew, load, transparent, data_level):
        delay = 150e-12 + 30e-12 * slew + 3e-9 * load + 4e-12 * (not transparent) + 2e-12 * data_level
        return {"Q/cell_fall": delay, "Q/fall_transition": delay, "Q/fall_power": 7e-15}, 1

    @staticmethod
    def release_arc(cell, corner, netlist, slew, load):
        delay = 80e-12 + 20e-12 * slew + 3e-9 * load
        return {"Q/cell_rise": delay, "Q/rise_transition": delay, "Q/rise_power": 6e-15}, 1

    @staticmethod
    def latch_constraint(cell, corner, netlist, check, edge, slew_pin, slew_gate, guess, within=None):
        return Edge(90e-12 + 50e-12 * slew_pin - 20e-12 * slew_gate, 0.4e-12, 7)

    @staticmethod
    def latch_pulse_width(cell, corner, netlist, pin, level, slew, side, guess, within=None):
        return Edge(100e-12 + 60e-12 * slew + 10e-12 * side, 0.4e-12, 7)


def groups(result):
    return {(arc["pin"], arc["related_pin"], arc["timing_type"]): arc for arc in result["arcs"]}


def test_the_latch_with_reset_closes_on_gate_n_rising():
    result = ch.characterize_cell("sg13g2_dllrq_1", "tt", LatchStub(), "netlist")
    found = groups(result)
    assert set(found) == {
        ("Q", "D", "combinational"), ("Q", "GATE_N", "falling_edge"), ("Q", "RESET_B", "clear"),
        ("Q", "RESET_B", "preset"),
        ("D", "GATE_N", "setup_rising"), ("D", "GATE_N", "hold_rising"),
        ("RESET_B", "GATE_N", "recovery_rising"), ("RESET_B", "GATE_N", "removal_rising"),
        ("GATE_N", "GATE_N", "min_pulse_width"), ("RESET_B", "RESET_B", "min_pulse_width")}
    assert found[("Q", "D", "combinational")]["timing_sense"] == "positive_unate"
    assert found[("Q", "GATE_N", "falling_edge")]["timing_sense"] == "non_unate"
    clear = found[("Q", "RESET_B", "clear")]
    assert set(clear["tables"]) == {"cell_fall", "fall_transition"}
    # a release that the open latch passes on raises Q, as the kit's preset arc
    assert set(found[("Q", "RESET_B", "preset")]["tables"]) == {"cell_rise", "rise_transition"}
    # the longest delay comes from the shut latch with D high
    assert clear["tables"]["cell_fall"]["values"][0][0] == pytest.approx((150 + 30 * 0.0186 + 3 + 4 + 2) * 1e-3)
    # GATE_N opens low, so its pulse is a fall constraint
    assert set(found[("GATE_N", "GATE_N", "min_pulse_width")]["tables"]) == {"fall_constraint"}
    reset = found[("RESET_B", "RESET_B", "min_pulse_width")]["tables"]["fall_constraint"]
    assert reset["values"][0] == pytest.approx((100 + 60 * 0.0186 + 10) * 1e-3)
    assert set(found[("RESET_B", "GATE_N", "recovery_rising")]["tables"]) == {"rise_constraint"}
    assert set(result["pins"]) == {"D", "GATE_N", "RESET_B"}
    assert not result["misses"]
    # the clear and the release share one internal_power group of Q
    power = {(group["pin"], group["related_pin"]): set(group["tables"]) for group in result["internal_power"]}
    assert power == {("Q", "D"): {"rise_power", "fall_power"}, ("Q", "GATE_N"): {"rise_power", "fall_power"},
                     ("Q", "RESET_B"): {"rise_power", "fall_power"}, ("D", None): {"rise_power", "fall_power"},
                     ("GATE_N", None): {"rise_power", "fall_power"}, ("RESET_B", None): {"rise_power", "fall_power"}}


def test_the_latch_without_reset_closes_on_gate_falling():
    workers = LatchStub()
    result = ch.characterize_cell("sg13g2_dlhq_1", "tt", workers, "netlist")
    found = groups(result)
    assert set(found) == {("Q", "D", "combinational"), ("Q", "GATE", "rising_edge"),
                          ("D", "GATE", "setup_falling"), ("D", "GATE", "hold_falling"),
                          ("GATE", "GATE", "min_pulse_width")}
    assert set(found[("GATE", "GATE", "min_pulse_width")]["tables"]) == {"rise_constraint"}
    setup = found[("D", "GATE", "setup_falling")]["tables"]["fall_constraint"]
    assert setup["values"][-1][0] == pytest.approx((90 + 50 * 2.5074 - 20 * 0.0186) * 1e-3)
    # no latch is searched by the flip-flop benches
    assert {name for name, _ in workers.jobs} == {"transparent_arcs", "gate_arcs", "latch_constraint",
                                                  "latch_pulse_width", "pin_capacitance", "leakage"}


def test_a_written_latch_library_carries_the_kit_functions_and_opensta_reads_it(tmp_path):
    results = [ch.characterize_cell(cell, "tt", LatchStub(), "netlist") for cell in ("sg13g2_dlhq_1", "sg13g2_dllrq_1")]
    areas = {cell: kit.cell_area(cell) for cell in ("sg13g2_dlhq_1", "sg13g2_dllrq_1")}
    path = liberty.write(tmp_path / "latches.lib", "latches", "tt", results, areas, "pytest")
    high = liberty.cell_group(path.read_text(), "sg13g2_dlhq_1")
    low = liberty.cell_group(path.read_text(), "sg13g2_dllrq_1")
    assert 'enable : "GATE";' in high and 'data_in : "D";' in high and "clear" not in high.split("latch (")[1]
    assert 'enable : "!GATE_N";' in low and 'clear : "!RESET_B";' in low
    assert "ff (" not in high + low
    done = read_with_opensta(path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "cell sg13g2_dlhq_1" in done.stdout and "cell sg13g2_dllrq_1" in done.stdout
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr
