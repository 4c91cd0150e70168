import pytest

from wisket import characterize as ch
from wisket.decks import VoidPoint
from wisket.search import Edge


def test_slowest_side_state_in_either_order():
    fast = {"Q/cell_fall": 200e-12, "Q/fall_transition": 18e-12, "Q_N/cell_rise": 250e-12, "Q_N/rise_transition": 30e-12}
    slow = {"Q/cell_fall": 240e-12, "Q/fall_transition": 16e-12, "Q_N/cell_rise": 210e-12, "Q_N/rise_transition": 33e-12}
    for order in ([fast, slow], [slow, fast]):
        picked = ch.slowest(order)
        # each output takes its own slowest state, with that state's slew
        assert picked == {"Q/cell_fall": 240e-12, "Q/fall_transition": 16e-12,
                          "Q_N/cell_rise": 250e-12, "Q_N/rise_transition": 30e-12}
    with pytest.raises(VoidPoint):
        ch.slowest([])


class StubWorkers:
    """Stands in for the pool: every bench gives a smooth made-up answer at once."""

    def __init__(self):
        self.jobs = []

    def map(self, function, jobs):
        self.jobs += [(function.__name__, job) for job in jobs]
        return [getattr(self, function.__name__)(*job) for job in jobs]

    @staticmethod
    def clock_arcs(cell, corner, netlist, slew, load):
        delay = 150e-12 + 40e-12 * slew + 3e-9 * load
        return {f"{out}/{name}": delay for out in ("Q", "Q_N")
                for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}, 1

    @staticmethod
    def clear_arc(cell, corner, netlist, slew, load, clock_level, data_level):
        delay = 120e-12 + 30e-12 * slew + 3e-9 * load + 5e-12 * clock_level
        return {"Q/cell_fall": delay, "Q/fall_transition": delay, "Q_N/cell_rise": delay,
                "Q_N/rise_transition": delay}, 1

    @staticmethod
    def constraint(cell, corner, netlist, check, edge, slew_pin, slew_clock, guess):
        return Edge(100e-12 + 50e-12 * slew_pin - 20e-12 * slew_clock, 0.4e-12, 7)

    @staticmethod
    def pulse_width(cell, corner, netlist, pin, level, slew, side, guess):
        return Edge(110e-12 + 60e-12 * slew + 10e-12 * side, 0.4e-12, 7)

    @staticmethod
    def pin_capacitance(cell, corner, netlist, pin):
        return {"rise": 2e-15, "fall": 2.1e-15}, 1


def groups(result):
    return {(arc["pin"], arc["related_pin"], arc["timing_type"]): arc["tables"] for arc in result["arcs"]}


def test_every_arc_and_check_of_the_flip_flop_in_liberty_units():
    result = ch.characterize_cell("sg13g2_dfrbp_1", "tt", StubWorkers(), "netlist")
    found = groups(result)
    # RESET_B is released rising, so recovery and removal are rise constraints only
    assert set(found[("RESET_B", "CLK", "recovery_rising")]) == {"rise_constraint"}
    assert set(found[("RESET_B", "CLK", "removal_rising")]) == {"rise_constraint"}
    assert set(found[("D", "CLK", "setup_rising")]) == {"rise_constraint", "fall_constraint"}
    # a high pulse is a rise constraint, a low one a fall constraint, and RESET_B takes its wider side
    assert set(found[("CLK", "CLK", "min_pulse_width")]) == {"rise_constraint", "fall_constraint"}
    reset = found[("RESET_B", "RESET_B", "min_pulse_width")]["fall_constraint"]
    assert reset["index_1"][0] == 0.0186
    assert reset["values"][0] == pytest.approx((110 + 60 * 0.0186 + 10) * 1e-3)
    setup = found[("D", "CLK", "setup_rising")]["rise_constraint"]
    assert setup["values"][0][0] == pytest.approx((100 + 50 * 0.0186 - 20 * 0.0186) * 1e-3)
    assert found[("Q", "CLK", "rising_edge")]["cell_rise"]["values"][0][0] == pytest.approx(
        (150 + 40 * 0.0186 + 3 * 1) * 1e-3)
    assert result["pins"]["D"] == {"rise_capacitance": pytest.approx(0.002), "fall_capacitance": pytest.approx(0.0021)}
    assert not result["misses"]


def test_fixed_grids_are_filled_and_nothing_else(tmp_path):
    from wisket import liberty
    first = ch.characterize_cell("sg13g2_dfrbp_1", "tt", StubWorkers(), "netlist")
    # leave the hold of D falling out, as a table that missed would be
    for arc in first["arcs"]:
        if arc["timing_type"] == "hold_rising":
            del arc["tables"]["fall_constraint"]
        if arc["timing_type"] == "setup_rising":
            arc["tables"]["rise_constraint"]["index_1"] = [0.0186, 0.3, 2.5074]
            arc["tables"]["rise_constraint"]["values"] = [[0.1] * 4] * 3
    path = liberty.write(tmp_path / "fixed.lib", "fixed", "tt", [first], {"sg13g2_dfrbp_1": 52.6176}, "pytest")
    workers = StubWorkers()
    again = ch.characterize_cell("sg13g2_dfrbp_1", "tt", workers, "netlist",
                                      ch.fixed_grids(path, "sg13g2_dfrbp_1"))
    found = groups(again)
    assert set(found[("D", "CLK", "hold_rising")]) == {"rise_constraint"}
    assert found[("D", "CLK", "setup_rising")]["rise_constraint"]["index_1"] == [0.0186, 0.3, 2.5074]
    setups = [job for name, job in workers.jobs if name == "constraint" and job[3:5] == ("setup", "rise")]
    # the grid alone, with no run between its points
    assert len(setups) == 3 * 4
    clocks = [job for name, job in workers.jobs if name == "clock_arcs"]
    assert len(clocks) == len(first["arcs"][0]["tables"]["cell_rise"]["index_1"]) * len(
        first["arcs"][0]["tables"]["cell_rise"]["index_2"])


def test_fixed_grids_without_a_delay_table_fail(tmp_path):
    with pytest.raises(VoidPoint, match="rising_edge"):
        ch.characterize_cell("sg13g2_dfrbp_1", "tt", StubWorkers(), "netlist", {})


class KinkedHold(StubWorkers):
    @staticmethod
    def constraint(cell, corner, netlist, check, edge, slew_pin, slew_clock, guess):
        # the hold of D falling steps by 30 ps inside the first cell, which no index point catches
        step = 30e-12 if (check, edge) == ("hold", "fall") and slew_pin > 0.02 else 0.0
        return Edge(100e-12 + 50e-12 * slew_pin - 20e-12 * slew_clock + step, 0.4e-12, 7)


def test_a_constraint_table_that_misses_is_left_out_with_its_pending_row():
    result = ch.characterize_cell("sg13g2_dfrbp_1", "tt", KinkedHold(), "netlist")
    found = groups(result)
    assert set(found[("D", "CLK", "hold_rising")]) == {"rise_constraint"}
    assert {miss["pending"] for miss in result["misses"]} == {
        "left_out:sg13g2_dfrbp_1/tt/D/hold_rising/fall_constraint"}
    assert all(miss["error_ratio"] > 1 for miss in result["misses"])
