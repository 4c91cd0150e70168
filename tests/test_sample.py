import json

import pytest

from wisket.cells import characterize as ch
from wisket import cli, liberty, synthesis
from wisket.cells import kept, sample
from wisket.cells.characterize import TableListError
from wisket.cells.sample import SAMPLE_CELL, SAMPLE_TABLES

from test_characterize import StubWorkers, groups
from test_liberty import read_with_opensta


@pytest.fixture(scope="module")
def full():
    """A full run of the sample cell on the stub benches, with a miss made up in a kept table and a dropped one."""
    result = ch.characterize_cell(SAMPLE_CELL, "tt", StubWorkers(), "netlist")
    result["misses"] = [
        {"grid": "outputs from CLK", "table": "Q/cell_rise", "slew_ns": 0.0808, "load_pf": 0.0066,
         "table_ps": 95.1, "ngspice_ps": 92.4, "error_ratio": 1.2},
        {"grid": "hold fall of D", "table": "fall_constraint", "constrained_ns": 0.143, "related_ns": 0.61,
         "table_ps": 24.69, "ngspice_ps": 22.69, "error_ratio": 1.4}]
    return result


def test_the_sample_names_only_tables_of_its_cell():
    assert ch.chosen_tables(SAMPLE_CELL, list(SAMPLE_TABLES)) == set(SAMPLE_TABLES)


@pytest.mark.parametrize("missing", ["setup rise of SCD", "outputs from GATE", "pulse width of CLK"])
def test_a_table_the_cell_lacks_fails_before_any_run(missing):
    workers = StubWorkers()
    with pytest.raises(TableListError, match=f"{SAMPLE_CELL} has no table '{missing}'"):
        ch.characterize_cell(SAMPLE_CELL, "tt", workers, "netlist", tables=[*SAMPLE_TABLES, missing])
    assert workers.jobs == []


def test_the_sample_on_a_latch_fails_naming_the_clock_arcs():
    workers = StubWorkers()
    with pytest.raises(TableListError, match="sg13g2_dlhq_1 has no table 'outputs from CLK'"):
        ch.characterize_cell("sg13g2_dlhq_1", "tt", workers, "netlist", tables=list(SAMPLE_TABLES))
    assert workers.jobs == []


@pytest.mark.parametrize("tables, message", [
    ([], "is empty"),
    ((), "is empty"),
    ("leakage", "not a list of names"),
    ({"leakage": 1}, "not a list of names"),
    (["leakage", 3], "hold 3"),
    (["leakage", " "], "hold ' '"),
    (["leakage", "setup rise of D", "leakage"], "'leakage' twice"),
])
def test_a_garbled_or_empty_list_fails(tables, message, full):
    workers = StubWorkers()
    with pytest.raises(TableListError, match=message):
        ch.characterize_cell(SAMPLE_CELL, "tt", workers, "netlist", tables=tables)
    assert workers.jobs == []
    with pytest.raises(TableListError, match=message):
        ch.cut_result(full, tables)


def test_the_cut_keeps_exactly_the_sample_tables(full):
    before = json.dumps(full)
    cut = sample.cut(full)
    assert set(groups(full)) > set(groups(cut))
    # the RESET_B arcs, hold, recovery, removal and the other pulse widths go
    assert {group: set(tables) for group, tables in groups(cut).items()} == {
        ("Q", "CLK", "rising_edge"): {"cell_rise", "rise_transition", "cell_fall", "fall_transition"},
        ("Q_N", "CLK", "rising_edge"): {"cell_rise", "rise_transition", "cell_fall", "fall_transition"},
        ("D", "CLK", "setup_rising"): {"rise_constraint"},
        ("CLK", "CLK", "min_pulse_width"): {"fall_constraint"},
    }
    assert groups(cut)[("D", "CLK", "setup_rising")]["rise_constraint"] == \
        groups(full)[("D", "CLK", "setup_rising")]["rise_constraint"]
    power = {(group["pin"], group["related_pin"]) for group in cut["internal_power"]}
    assert power == {("Q", "CLK"), ("Q_N", "CLK"), ("CLK", None), ("D", None), ("RESET_B", None)}
    assert cut["pins"] == full["pins"] and set(cut["pins"]) == {"CLK", "D", "RESET_B"}
    assert cut["leakage"] == full["leakage"] and len(cut["leakage"]) == 3
    assert [miss["grid"] for miss in cut["misses"]] == ["outputs from CLK"]
    # the full result is left whole
    assert json.dumps(full) == before


def test_a_cut_without_pins_or_leakage_drops_them(full):
    cut = ch.cut_result(full, ["hold rise of D"])
    assert {group: set(tables) for group, tables in groups(cut).items()} == {
        ("D", "CLK", "hold_rising"): {"rise_constraint"}}
    assert cut["pins"] == {} and cut["leakage"] == [] and cut["internal_power"] == []


def test_a_latch_energy_group_of_two_grids_is_not_split():
    with pytest.raises(TableListError, match="outputs from RESET_B falling and outputs from RESET_B rising"):
        ch.cut_result({"cell": "sg13g2_dllrq_1"}, ["outputs from RESET_B falling"])


def test_a_sample_run_runs_only_the_sample_and_gives_the_cut_of_a_full_run(full):
    workers = StubWorkers()
    run = ch.characterize_cell(SAMPLE_CELL, "tt", workers, "netlist", tables=list(SAMPLE_TABLES))
    cut = sample.cut(full)
    for field in ("arcs", "internal_power", "pins", "leakage", "state"):
        assert run[field] == cut[field], field
    names = {name for name, _ in workers.jobs}
    assert names == {"clock_arcs", "column_references", "constraint", "pulse_width", "pin_capacitance", "leakage"}
    assert {job[3:5] for name, job in workers.jobs if name == "constraint"} == {("setup", "rise")}
    assert {job[3:5] for name, job in workers.jobs if name == "pulse_width"} == {("CLK", "low")}
    # a sample run's result is its own cut
    assert sample.cut(run)["arcs"] == run["arcs"]


def test_a_full_run_and_a_sample_run_write_the_same_sample_liberty(tmp_path, full):
    run = ch.characterize_cell(SAMPLE_CELL, "tt", StubWorkers(), "netlist", tables=list(SAMPLE_TABLES))
    cli.write_libraries([full], "tt", tmp_path / "full", "pytest", True)
    cli.write_libraries([run], "tt", tmp_path / "sample", "pytest", False)
    name = f"sample/wisket_tt_{SAMPLE_CELL}.lib"
    assert (tmp_path / "full" / name).read_text() == (tmp_path / "sample" / name).read_text()
    assert not (tmp_path / "sample" / "wisket_tt.lib").exists()
    # the corner's Liberty keeps every table
    whole = {(t["pin"], t["related_pin"], t["timing_type"], t["table"])
             for t in liberty.read_tables(tmp_path / "full" / "wisket_tt.lib", SAMPLE_CELL)}
    part = {(t["pin"], t["related_pin"], t["timing_type"], t["table"])
            for t in liberty.read_tables(tmp_path / "full" / name, SAMPLE_CELL)}
    assert ("D", "CLK", "hold_rising", "fall_constraint") in whole - part
    assert ("Q", "RESET_B", "clear", "cell_fall") in whole - part
    assert len(part) == 2 * 4 + 2


def test_the_sample_liberty_reads_in_opensta_and_maps_with_yosys(tmp_path, full):
    cli.write_libraries([full], "tt", tmp_path, "pytest", False)
    path = tmp_path / "sample" / f"wisket_tt_{SAMPLE_CELL}.lib"
    text = liberty.cell_group(path.read_text(), SAMPLE_CELL)
    for pin in ("CLK", "D", "RESET_B"):
        assert f"pin ({pin})" in text
    assert 'clear : "!RESET_B";' in text and "max_capacitance : 0.3;" in text
    done = read_with_opensta(path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"cell {SAMPLE_CELL}" in done.stdout
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr
    assert synthesis.map_liberty(path) == {"shift_register": {SAMPLE_CELL: 4}}


def test_a_sample_run_keeps_its_tables_for_a_full_run(tmp_path):
    netlist = tmp_path / f"{SAMPLE_CELL}.spice"
    netlist.write_text(f".subckt {SAMPLE_CELL} CLK D Q Q_N RESET_B VDD VSS\n.ends\n")

    def store():
        return kept.Store(tmp_path / "kept", SAMPLE_CELL, "tt", netlist)

    ch.characterize_cell(SAMPLE_CELL, "tt", StubWorkers(), str(netlist), store=store(), tables=list(SAMPLE_TABLES))
    assert sorted(path.name for path in (tmp_path / "kept").iterdir()) == sorted(
        kept.file_name(name) for name in SAMPLE_TABLES)
    workers = StubWorkers()
    whole = ch.characterize_cell(SAMPLE_CELL, "tt", workers, str(netlist), store=store())
    assert {entry["table"] for entry in whole["tables"] if entry.get("kept")} == set(SAMPLE_TABLES)
    assert "clock_arcs" not in {name for name, _ in workers.jobs}
    assert sample.cut(whole)["arcs"] == sample.cut(ch.characterize_cell(SAMPLE_CELL, "tt", StubWorkers(), "n"))["arcs"]


class StubPool:
    def __init__(self, folder):
        self.workers = StubWorkers()
        self.workers.count = 1

    def __enter__(self):
        return self.workers

    def __exit__(self, *exc):
        return False


def test_the_command_reports_a_table_the_cell_lacks_and_runs_nothing(tmp_path, monkeypatch, capsys):
    netlist = tmp_path / f"{SAMPLE_CELL}.spice"
    netlist.write_text("* stands in for the extracted cell\n")
    pools = []
    monkeypatch.setattr(cli.pool, "Pool", lambda folder: pools.append(StubPool(folder)) or pools[-1])
    monkeypatch.setattr(cli.decks, "extracted_netlist", lambda cell, folder: netlist)
    monkeypatch.setattr(cli, "SAMPLE_TABLES", (*SAMPLE_TABLES, "hold rise of SCE"))
    lib = tmp_path / "lib"
    assert cli.main(["characterize", "--sample-only", "--build", str(tmp_path), "--lib-dir", str(lib)]) == 1
    err = capsys.readouterr().err
    assert f"wisket characterize: {SAMPLE_CELL} has no table 'hold rise of SCE'" in err
    assert pools[0].workers.jobs == []
    assert not lib.exists()
