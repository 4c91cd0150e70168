import json
from pathlib import Path

import pytest

from wisket.cells import characterize as ch
from wisket.spice.decks import VoidPoint
from wisket.cells.grid import counted
from wisket.cells.search import Edge


def test_worst_of_side_states_entry_by_entry_in_either_order():
    fast = {"Q/cell_fall": 200e-12, "Q/fall_transition": 18e-12, "Q/fall_power": 9e-15,
            "Q_N/cell_rise": 250e-12, "Q_N/rise_transition": 30e-12}
    slow = {"Q/cell_fall": 240e-12, "Q/fall_transition": 16e-12, "Q/fall_power": 16e-15,
            "Q_N/cell_rise": 210e-12, "Q_N/rise_transition": 33e-12}
    for order in ([fast, slow], [slow, fast]):
        # the slew of Q comes from the state with the shorter delay
        assert ch.worst_of_states(order) == {
            "Q/cell_fall": 240e-12, "Q/fall_transition": 18e-12, "Q/fall_power": 16e-15,
            "Q_N/cell_rise": 250e-12, "Q_N/rise_transition": 33e-12}
    with pytest.raises(VoidPoint):
        ch.worst_of_states([])
    short = {k: v for k, v in slow.items() if k != "Q/fall_power"}
    for order in ([fast, short], [short, fast]):
        with pytest.raises(VoidPoint):
            ch.worst_of_states(order)


def test_states_that_tie_in_delay_give_a_smooth_slew():
    # two states that swap the slowest delay at every step, with slews 16 ps apart as on SET_B
    points = [{"clk_low": {"Q_N/cell_fall": 300e-12 + (i % 2) * 0.2e-12, "Q_N/fall_transition": 104.8e-12 + i * 1e-12},
               "clk_high": {"Q_N/cell_fall": 300.1e-12, "Q_N/fall_transition": 88.5e-12 + i * 1e-12}}
              for i in range(4)]
    slews = [ch.worst_of_states(list(states.values()))["Q_N/fall_transition"] for states in points]
    assert slews == pytest.approx([104.8e-12 + i * 1e-12 for i in range(4)])


class StubWorkers:
    """Stands in for the pool: every bench gives a smooth made-up answer at once."""

    def __init__(self):
        self.jobs = []

    def map(self, function, jobs):
        if function is counted:
            # a grid sends each job through counted, and no stub runs again with fine steps
            return [(self.call(*job), 0) for job in jobs]
        return [self.call(function, job) for job in jobs]

    def call(self, function, job, keywords=None):
        # a bench with a pin given by keyword comes as a partial
        name = getattr(function, "func", function).__name__
        keywords = {**getattr(function, "keywords", {}), **(keywords or {})}
        self.jobs.append((name, job + tuple(value for key, value in keywords.items() if key != "references")))
        return getattr(self, name)(*job, **keywords)

    @staticmethod
    def column_references(cell, corner, netlist, check, edge, ends, slew_clock, pin=None):
        return (None,)

    @staticmethod
    def clock_arcs(cell, corner, netlist, slew, load, path=0):
        delay = 150e-12 + 40e-12 * slew + 3e-9 * load + 1e-12 * path
        entries = {f"{out}/{name}": delay for out in ("Q", "Q_N")
                   for name in ("cell_rise", "rise_transition", "cell_fall", "fall_transition")}
        entries.update({f"{out}/{edge}_power": 30e-15 + 0.1 * load * 1e-12 + 1e-15 * path
                        for out in ("Q", "Q_N") for edge in ("rise", "fall")})
        return entries, 1

    @staticmethod
    def clear_arc(cell, corner, netlist, slew, load, clock_level, data_level):
        delay = 120e-12 + 30e-12 * slew + 3e-9 * load + 5e-12 * clock_level
        return {"Q/cell_fall": delay, "Q/fall_transition": delay, "Q/fall_power": 20e-15,
                "Q_N/cell_rise": delay, "Q_N/rise_transition": delay, "Q_N/rise_power": 21e-15}, 1

    @staticmethod
    def preset_arc(cell, corner, netlist, slew, load, clock_level, data_level):
        delay = 110e-12 + 30e-12 * slew + 3e-9 * load + 5e-12 * data_level
        return {"Q/cell_rise": delay, "Q/rise_transition": delay, "Q/rise_power": 22e-15,
                "Q_N/cell_fall": delay, "Q_N/fall_transition": delay, "Q_N/fall_power": 23e-15}, 1

    @staticmethod
    def both_forced(cell, corner, netlist):
        return {"Q": "H", "Q_N": "L"}, 1

    @staticmethod
    def constraint(cell, corner, netlist, check, edge, slew_pin, slew_clock, guess, pin=None, within=None,
                   references=None):
        return Edge(100e-12 + 50e-12 * slew_pin - 20e-12 * slew_clock, 0.4e-12, 7)

    @staticmethod
    def pulse_width(cell, corner, netlist, pin, level, slew, side, guess, within=None):
        return Edge(110e-12 + 60e-12 * slew + 10e-12 * side, 0.4e-12, 7)

    @staticmethod
    def pin_capacitance(cell, corner, netlist, pin, slew):
        return {"rise": 2e-15, "fall": 2.1e-15, "rise_power": 5e-15 + 1e-15 * slew, "fall_power": 6e-15}, 1

    @staticmethod
    def leakage(cell, corner, netlist, index):
        return 500e-12 + 10e-12 * index, 1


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


def test_energy_and_leakage_of_the_flip_flop_in_liberty_units():
    result = ch.characterize_cell("sg13g2_dfrbp_1", "tt", StubWorkers(), "netlist")
    power = {(group["pin"], group["related_pin"]): group["tables"] for group in result["internal_power"]}
    assert set(power) == {("Q", "CLK"), ("Q_N", "CLK"), ("Q", "RESET_B"), ("Q_N", "RESET_B"),
                          ("CLK", None), ("D", None), ("RESET_B", None)}
    # pJ, on the delay grid's index
    clock = power[("Q", "CLK")]["rise_power"]
    assert clock["values"][0][-1] == pytest.approx((30e-15 + 0.1 * 0.3e-12) * 1e12)
    assert clock["index_2"][-1] == 0.3
    # a clear only lowers Q and raises Q_N
    assert set(power[("Q", "RESET_B")]) == {"fall_power"}
    assert set(power[("Q_N", "RESET_B")]) == {"rise_power"}
    # an input's group holds in the state that its bench swings it in
    when = {group["pin"]: group.get("when") for group in result["internal_power"] if group["related_pin"] is None}
    assert when == {"CLK": "!D&RESET_B&!Q&Q_N", "D": "!CLK&RESET_B&!Q&Q_N", "RESET_B": "!CLK&!D&!Q&Q_N"}
    passive = power[("D", None)]["rise_power"]
    assert "index_2" not in passive and len(passive["values"]) == 7
    assert passive["values"][-1] == pytest.approx((5e-15 + 1e-15 * 2.5074) * 1e12)
    # pW, one value a state
    assert [state["value"] for state in result["leakage"]] == pytest.approx([500, 510, 520])
    assert result["state"] == {}


def test_every_arc_and_check_of_the_scan_flip_flop():
    workers = StubWorkers()
    result = ch.characterize_cell("sg13g2_sdfbbp_1", "tt", workers, "netlist")
    found = groups(result)
    for pin in ("D", "SCD", "SCE"):
        for check in ("setup_rising", "hold_rising"):
            assert set(found[(pin, "CLK", check)]) == {"rise_constraint", "fall_constraint"}
    for pin in ("RESET_B", "SET_B"):
        for check in ("recovery_rising", "removal_rising"):
            assert set(found[(pin, "CLK", check)]) == {"rise_constraint"}
        assert set(found[(pin, pin, "min_pulse_width")]) == {"fall_constraint"}
    assert set(found[("Q", "SET_B", "preset")]) == {"cell_rise", "rise_transition"}
    assert set(found[("Q_N", "SET_B", "clear")]) == {"cell_fall", "fall_transition"}
    assert set(found[("Q", "RESET_B", "clear")]) == {"cell_fall", "fall_transition"}
    # the worst of the four ways in, D or SCD with the other mux pins either way
    assert found[("Q", "CLK", "rising_edge")]["cell_rise"]["values"][0][0] == pytest.approx(
        (150 + 40 * 0.0186 + 3 * 1 + 3) * 1e-3)
    # at the 49 grid points and four checks in each of the 36 cells between them
    assert len([job for name, job in workers.jobs if name == "clock_arcs"]) == 4 * (49 + 4 * 36)
    assert set(result["pins"]) == {"CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"}
    assert result["state"] == {"clear_preset_var1": "H", "clear_preset_var2": "L"}
    when = {group["pin"]: group.get("when") for group in result["internal_power"] if group["related_pin"] is None}
    # SET_B swings over a stored 1, every other input over a stored 0
    assert when["SET_B"] == "!CLK&!D&RESET_B&!SCD&!SCE&Q&!Q_N"
    assert when["SCE"] == "!CLK&!D&RESET_B&!SCD&SET_B&!Q&Q_N"
    # each search names its constrained pin
    assert {job[8] for name, job in workers.jobs if name == "constraint"} == {"D", "SCD", "SCE", "RESET_B", "SET_B"}


def written_with_a_table_left_out(tmp_path):
    """A stub result and its Liberty, which leaves the hold of D falling out and holds setup on a coarser index."""
    from wisket import liberty
    first = ch.characterize_cell("sg13g2_dfrbp_1", "tt", StubWorkers(), "netlist")
    for arc in first["arcs"]:
        if arc["timing_type"] == "hold_rising":
            del arc["tables"]["fall_constraint"]
        if arc["timing_type"] == "setup_rising":
            arc["tables"]["rise_constraint"]["index_1"] = [0.0186, 0.3, 2.5074]
            arc["tables"]["rise_constraint"]["values"] = [[0.1] * 7] * 3
    return first, liberty.write(tmp_path / "fixed.lib", "fixed", "tt", [first], {"sg13g2_dfrbp_1": 52.6176}, "pytest")


def test_fixed_grids_are_filled_and_nothing_else(tmp_path):
    first, path = written_with_a_table_left_out(tmp_path)
    workers = StubWorkers()
    again = ch.characterize_cell("sg13g2_dfrbp_1", "tt", workers, "netlist",
                                      ch.fixed_grids(path, "sg13g2_dfrbp_1"))
    found = groups(again)
    assert set(found[("D", "CLK", "hold_rising")]) == {"rise_constraint"}
    assert found[("D", "CLK", "setup_rising")]["rise_constraint"]["index_1"] == [0.0186, 0.3, 2.5074]
    setups = [job for name, job in workers.jobs if name == "constraint" and job[3:5] == ("setup", "rise")]
    # the grid alone, with no run between its points
    assert len(setups) == 3 * 7
    clocks = [job for name, job in workers.jobs if name == "clock_arcs"]
    assert len(clocks) == len(first["arcs"][0]["tables"]["cell_rise"]["index_1"]) * len(
        first["arcs"][0]["tables"]["cell_rise"]["index_2"])


def test_fixed_delay_grids_with_the_searches_refined_afresh(tmp_path):
    from wisket import kit
    first, path = written_with_a_table_left_out(tmp_path)
    workers = StubWorkers()
    again = ch.characterize_cell("sg13g2_dfrbp_1", "tt", workers, "netlist", ch.fixed_grids(path, "sg13g2_dfrbp_1"),
                                 searches_afresh=True)
    found = groups(again)
    # the table left out is back, and every search table starts from the kit's index and is checked between points
    assert set(found[("D", "CLK", "hold_rising")]) == {"rise_constraint", "fall_constraint"}
    assert found[("D", "CLK", "setup_rising")]["rise_constraint"]["index_1"] == list(kit.SLEW_INDEX)
    assert any(job[-1] == 0.5 for name, job in workers.jobs if name == "constraint")
    # the delay grids take the library's index and run nothing between its points
    clocks = [job for name, job in workers.jobs if name == "clock_arcs"]
    assert len(clocks) == 49 and found[("Q", "CLK", "rising_edge")] == groups(first)[("Q", "CLK", "rising_edge")]


def test_fixed_grids_without_a_delay_table_fail(tmp_path):
    with pytest.raises(VoidPoint, match="rising_edge"):
        ch.characterize_cell("sg13g2_dfrbp_1", "tt", StubWorkers(), "netlist", {})


class KinkedHold(StubWorkers):
    @staticmethod
    def constraint(cell, corner, netlist, check, edge, slew_pin, slew_clock, guess, pin=None, within=None,
                   references=None):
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


class KinkedPresetSlew(StubWorkers):
    @staticmethod
    def preset_arc(cell, corner, netlist, slew, load, clock_level, data_level):
        entries, runs = StubWorkers.preset_arc(cell, corner, netlist, slew, load, clock_level, data_level)
        # the fall slew of Q_N steps by 30 ps inside the first interval of the slew index
        if slew > 0.02:
            entries["Q_N/fall_transition"] += 30e-12
        return entries, runs


def test_a_delay_arc_that_misses_is_left_out_with_its_pending_row():
    result = ch.characterize_cell("sg13g2_sdfbbp_1", "tt", KinkedPresetSlew(), "netlist")
    found = groups(result)
    assert ("Q_N", "SET_B", "clear") not in found
    assert set(found[("Q", "SET_B", "preset")]) == {"cell_rise", "rise_transition"}
    assert {miss["pending"] for miss in result["misses"]} == {"left_out:sg13g2_sdfbbp_1/tt/Q_N/SET_B/clear"}
    assert all(miss["table"] == "Q_N/fall_transition" and miss["error_ratio"] > 1 for miss in result["misses"])
    # the energy of the arc left out goes with it
    assert not [group for group in result["internal_power"]
                if (group["pin"], group["related_pin"]) == ("Q_N", "SET_B")]


def kept_result(build):
    """A stub result of sg13g2_dfrbp_1 kept where `wisket liberty` reads it, and its folder."""
    kept = build / "characterize" / "tt"
    kept.mkdir(parents=True)
    result = ch.characterize_cell("sg13g2_dfrbp_1", "tt", StubWorkers(), "netlist")
    (kept / "sg13g2_dfrbp_1.json").write_text(json.dumps(result))
    return result, kept


def test_the_liberty_step_writes_kept_results_and_refuses_a_missing_one(tmp_path, capsys):
    from wisket import liberty
    from wisket.cells import sample
    from wisket.cli import main as wisket
    result, kept = kept_result(tmp_path)
    lib = tmp_path / "lib"
    assert wisket(["liberty", "--cells", "sg13g2_dfrbp_1", "--build", str(tmp_path), "--lib-dir", str(lib)]) == 0
    text = (lib / "wisket_tt.lib").read_text()
    assert text.startswith("/* Written by `wisket liberty")
    # the sample holds the sample's tables of the same result, and the corner every table
    cut = liberty.write(tmp_path / "cut.lib", "cut", "tt", [sample.cut(result)], {"sg13g2_dfrbp_1": 52.6176}, "pytest")
    assert liberty.cell_group(cut.read_text(), "sg13g2_dfrbp_1") == liberty.cell_group(
        (lib / "sample" / "wisket_tt_sg13g2_dfrbp_1.lib").read_text(), "sg13g2_dfrbp_1")
    assert "hold_rising" in liberty.cell_group(text, "sg13g2_dfrbp_1")
    assert wisket(["liberty", "--cells", "sg13g2_dfrbp_1", "sg13g2_dlhq_1", "--build", str(tmp_path),
                   "--lib-dir", str(lib)]) == 1
    assert "sg13g2_dlhq_1.json is missing" in capsys.readouterr().err
    # a result kept under another cell's name
    (kept / "sg13g2_dlhq_1.json").write_text(json.dumps(result))
    assert wisket(["liberty", "--cells", "sg13g2_dlhq_1", "--build", str(tmp_path), "--lib-dir", str(lib)]) == 1


def test_the_liberty_step_replaces_the_named_cells_in_the_written_library(tmp_path, capsys):
    from wisket import liberty
    from wisket.cli import main as wisket
    result, _ = kept_result(tmp_path)
    lib = tmp_path / "lib"
    arguments = ["liberty", "--cells", "sg13g2_dfrbp_1", "--replace", "--build", str(tmp_path), "--lib-dir", str(lib)]
    assert wisket(arguments) == 1
    assert "wisket_tt.lib is missing" in capsys.readouterr().err
    committed = (Path(__file__).resolve().parents[1] / "lib" / "wisket_tt.lib").read_text()
    lib.mkdir()
    (lib / "wisket_tt.lib").write_text(committed)
    assert wisket(arguments) == 0
    text = (lib / "wisket_tt.lib").read_text()
    assert liberty.cell_group(text, "sg13g2_dfrbp_1") == "\n".join(liberty.cell_lines(result, 52.6176))
    assert liberty.cell_group(text, "sg13g2_dlhq_1") == liberty.cell_group(committed, "sg13g2_dlhq_1")
    # the sample's cell was named, so the sample is written too
    assert (lib / "sample" / "wisket_tt_sg13g2_dfrbp_1.lib").is_file()


class RerunningStub(StubWorkers):
    """Every job of a grid reports one run that ran again with fine steps."""

    def map(self, function, jobs):
        if function is counted:
            return [(self.call(*job), 1) for job in jobs]
        return super().map(function, jobs)


def test_the_run_log_counts_the_runs_and_reruns_of_every_table():
    result = ch.characterize_cell("sg13g2_dfrbp_1", "tt", StubWorkers(), "netlist")
    tables = {entry["table"]: entry for entry in result["steps"] if "table" in entry}
    assert {"outputs from CLK", "setup rise of D", "pulse width of CLK low"} <= set(tables)
    assert all(entry["reruns"] == 0 and entry["runs"] > 0 for entry in tables.values())
    workers = RerunningStub()
    again = {entry["table"]: entry for entry in ch.characterize_cell("sg13g2_dfrbp_1", "tt", workers,
                                                                     "netlist")["steps"] if "table" in entry}
    # a delay grid counts one rerun for each of its jobs, a pulse line one for each search
    clock_jobs = len([job for name, job in workers.jobs if name == "clock_arcs"])
    pulses = len([job for name, job in workers.jobs if name == "pulse_width" and job[3:5] == ("CLK", "low")])
    assert again["outputs from CLK"]["reruns"] == clock_jobs
    assert again["pulse width of CLK low"]["reruns"] == pulses
