import json

import pytest

from wisket.cells import characterize as ch
from wisket.cells import kept
from wisket import liberty
from wisket.cells.kinds import cell_kind
from wisket.spice.decks import VoidPoint
from wisket.cells.grid import DelayGrid, SearchGrid, SearchLine

from test_characterize import KinkedHold, StubWorkers

CELL = "sg13g2_dfrbp_1"
LAST = "pulse width of RESET_B low"
KINKED = "hold fall of D"


class VoidsAtLastTable(StubWorkers):
    @staticmethod
    def pulse_width(cell, corner, netlist, pin, level, slew, side, guess):
        if pin == "RESET_B":
            raise VoidPoint(f"pulse width of {pin} {level} at {slew} ns: timestep too small")
        return StubWorkers.pulse_width(cell, corner, netlist, pin, level, slew, side, guess)


@pytest.fixture
def netlist(tmp_path):
    path = tmp_path / f"{CELL}.spice"
    path.write_text(f".subckt {CELL} CLK D Q Q_N RESET_B VDD VSS\n.ends\n")
    return path


def store(tmp_path, netlist):
    return kept.Store(tmp_path / "kept" / CELL, CELL, "tt", netlist)


def run(tmp_path, netlist, workers=None, fixed=None):
    workers = workers or StubWorkers()
    result = ch.characterize_cell(CELL, "tt", workers, str(netlist), fixed, store(tmp_path, netlist))
    return result, workers


def group(result, tmp_path, name):
    path = liberty.write(tmp_path / f"{name}.lib", name, "tt", [result], {CELL: 52.6176}, "pytest")
    return liberty.cell_group(path.read_text(), CELL)


def kept_files(tmp_path):
    return sorted(path.name for path in (tmp_path / "kept" / CELL).iterdir())


def test_a_void_at_the_last_table_keeps_every_other_and_the_rerun_runs_it_alone(tmp_path, netlist):
    with pytest.raises(VoidPoint, match=f"{LAST}: .*timestep too small"):
        run(tmp_path, netlist, VoidsAtLastTable())
    files = kept_files(tmp_path)
    assert kept.file_name(LAST) not in files
    # two delay grids, six constraint tables, the two clock pulse lines, pins and leakage
    assert len(files) == 2 + 6 + 2 + 2
    again, workers = run(tmp_path, netlist)
    assert {(name, job[3]) for name, job in workers.jobs} == {("pulse_width", "RESET_B")}
    assert all(entry["kept"] for entry in again["tables"] if entry["table"] != LAST)
    clean = ch.characterize_cell(CELL, "tt", StubWorkers(), str(netlist))
    assert group(again, tmp_path, "resumed") == group(clean, tmp_path, "clean")


def test_a_changed_netlist_runs_every_table_again(tmp_path, netlist):
    _, first = run(tmp_path, netlist)
    netlist.write_text(netlist.read_text().replace(".ends", "C1 Q VSS 1f\n.ends"))
    _, second = run(tmp_path, netlist)
    assert len(second.jobs) == len(first.jobs)


def test_changed_index_points_run_that_table_again(tmp_path, netlist):
    first, _ = run(tmp_path, netlist)
    path = liberty.write(tmp_path / "fixed.lib", "fixed", "tt", [first], {CELL: 52.6176}, "pytest")
    fixed = ch.fixed_grids(path, CELL)
    run(tmp_path, netlist, fixed=fixed)
    _, same = run(tmp_path, netlist, fixed=fixed)
    assert same.jobs == []
    key = next(key for key in fixed if key[2] == "setup_rising" and key[3] == "rise_constraint")
    index_1, index_2 = fixed[key]
    fixed[key] = ([index_1[0], 0.3, index_1[-1]], index_2)
    _, moved = run(tmp_path, netlist, fixed=fixed)
    assert {job[3:5] for name, job in moved.jobs} == {("setup", "rise")}
    # each column runs its shared references once, then its three points
    assert len(moved.jobs) == 4 * len(index_2)


def test_other_code_runs_every_table_again(tmp_path, netlist, monkeypatch):
    _, first = run(tmp_path, netlist)
    monkeypatch.setattr(kept, "code_version", lambda: "another version")
    _, second = run(tmp_path, netlist)
    assert len(second.jobs) == len(first.jobs)


@pytest.mark.parametrize("spoil", [
    lambda path: path.unlink(),
    lambda path: path.write_text(path.read_text()[:200]),
    lambda path: path.write_text("[]"),
    lambda path: path.write_text(json.dumps({**json.loads(path.read_text()), "state": None})),
])
def test_a_kept_file_missing_or_garbled_runs_again(tmp_path, netlist, spoil, capsys):
    _, first = run(tmp_path, netlist)
    spoil(tmp_path / "kept" / CELL / kept.file_name("setup rise of D"))
    capsys.readouterr()
    again, second = run(tmp_path, netlist)
    assert {job[3:5] for name, job in second.jobs} == {("setup", "rise")}
    clean = ch.characterize_cell(CELL, "tt", StubWorkers(), str(netlist))
    assert group(again, tmp_path, "again") == group(clean, tmp_path, "clean")


def test_a_kept_grid_short_of_its_points_is_not_read_as_a_table(tmp_path, netlist, capsys):
    run(tmp_path, netlist)
    path = tmp_path / "kept" / CELL / kept.file_name("outputs from CLK")
    record = json.loads(path.read_text())
    record["state"]["values"] = record["state"]["values"][1:]
    path.write_text(json.dumps(record))
    _, workers = run(tmp_path, netlist)
    assert "outputs from CLK does not read back" in capsys.readouterr().out
    assert {name for name, _ in workers.jobs} == {"clock_arcs"}


def test_a_table_kept_under_another_name_is_not_taken(tmp_path, netlist):
    run(tmp_path, netlist)
    folder = tmp_path / "kept" / CELL
    (folder / kept.file_name("setup rise of D")).write_text((folder / kept.file_name("hold rise of D")).read_text())
    _, workers = run(tmp_path, netlist)
    assert {job[3:5] for name, job in workers.jobs} == {("setup", "rise")}


def test_a_store_needs_its_netlist_and_a_table_a_name(tmp_path):
    with pytest.raises(kept.KeptError, match="missing"):
        kept.Store(tmp_path, CELL, "tt", tmp_path / "none.spice")
    with pytest.raises(kept.KeptError):
        kept.file_name(" / ")


def test_a_kept_table_is_written_whole(tmp_path, netlist):
    shelf = store(tmp_path, netlist)
    shelf.keep("leakage", {"states": 3}, {"results": [[1e-9, 1]]}, 1, 0.5)
    assert kept_files(tmp_path) == ["leakage.json"]
    assert shelf.take("leakage", {"states": 3}) == {"results": [[1e-9, 1]]}
    assert shelf.take("leakage", {"states": 4}) is None


def test_grids_refuse_a_state_short_of_their_index():
    grid = DelayGrid("outputs", None, None, None, [0.1, 0.2], [1.0, 2.0])
    grid.values = {(s, c): {"Q/cell_rise": s + c} for s in grid.slews for c in grid.loads}
    state = json.loads(json.dumps(grid.state()))
    copy = DelayGrid("outputs", None, None, None, [0.1, 0.2], [1.0, 2.0]).restore(state)
    assert copy.table("Q/cell_rise") == grid.table("Q/cell_rise")
    state["values"].pop()
    with pytest.raises(ValueError, match="lacks 1"):
        DelayGrid("outputs", None, None, None, [0.1], [1.0]).restore(state)
    line = SearchLine("pulse", "rise_constraint", None, None, 2, [0.1, 0.2])
    line.values = {0.1: (1e-10, 2e-10), 0.2: (1.5e-10, 2.5e-10)}
    state = json.loads(json.dumps(line.state()))
    assert SearchLine("pulse", "rise_constraint", None, None, 2, [0.1]).restore(state).table() == line.table()
    state["values"][1][1] = [1.5e-10]
    with pytest.raises(ValueError, match="lacks"):
        SearchLine("pulse", "rise_constraint", None, None, 2, [0.1]).restore(state)


def test_a_search_grid_kept_with_another_table_is_refused_and_left_as_it_was():
    grid = SearchGrid("setup rise of D", "rise_constraint", None, None, [0.1, 0.2], [0.1, 0.2])
    state = {"slews": [0.1, 0.2], "loads": [0.1, 0.2], "runs": 4, "misses": [], "known": None, "widest": 0.0,
             "values": [[s, c, {"fall_constraint": 1e-10}] for s in (0.1, 0.2) for c in (0.1, 0.2)]}
    with pytest.raises(ValueError, match="other tables"):
        grid.restore(state)
    assert grid.values == {} and grid.runs == 0


def kinked_grid(netlist):
    return next(grid for grid in ch.constraint_tables(cell_kind(CELL), CELL, "tt", str(netlist)) if grid.name == KINKED)


def plain(data):
    return json.loads(json.dumps(data))


def straight_rounds(netlist):
    """The hold of D falling refined straight through, with its state and jobs after each round."""
    grid, workers, rounds = kinked_grid(netlist), KinkedHold(), []
    grid.fill(workers)
    grid.refine(workers, kept=lambda state: rounds.append((plain(state), len(workers.jobs))))
    return grid, workers, rounds


def test_a_table_stopped_after_a_round_goes_on_from_it_and_leaves_no_round_file(tmp_path, netlist, capsys):
    straight, workers, rounds = straight_rounds(netlist)
    assert len(rounds) >= 3 and straight.misses
    for k, (state, jobs) in enumerate(rounds):
        folder = tmp_path / f"stopped after round {k + 1}"
        shelf = kept.Store(folder, CELL, "tt", netlist)
        shelf.keep_round(KINKED, ch.grid_start(kinked_grid(netlist), True), state)
        resumed, again = kinked_grid(netlist), KinkedHold()
        made = ch.run_grid(kept.Store(folder, CELL, "tt", netlist), again, resumed, True, [])
        assert f"goes on after round {k + 1}" in capsys.readouterr().out
        assert plain(resumed.state()) == plain(straight.state()) and resumed.misses == straight.misses
        assert again.jobs == workers.jobs[jobs:] and made == straight.runs - state["runs"]
        assert [path.name for path in folder.iterdir()] == [kept.file_name(KINKED)]
        assert json.loads((folder / kept.file_name(KINKED)).read_text())["runs"] == straight.runs


def test_a_finished_run_keeps_its_rounds_on_the_way_and_none_at_the_end(tmp_path, netlist, monkeypatch):
    written = []
    keep_round = kept.Store.keep_round

    def noting(self, name, start, state):
        keep_round(self, name, start, state)
        written.append(kept.round_name(name))

    monkeypatch.setattr(kept.Store, "keep_round", noting)
    run(tmp_path, netlist, KinkedHold())
    assert kept.round_name(KINKED) in written
    assert not [name for name in kept_files(tmp_path) if not name.endswith(".json") or ".round." in name]


@pytest.mark.parametrize("other", ["code", "start"])
def test_a_round_kept_under_another_key_is_not_taken(tmp_path, netlist, capsys, other):
    straight, workers, rounds = straight_rounds(netlist)
    shelf, start = store(tmp_path, netlist), ch.grid_start(kinked_grid(netlist), True)
    if other == "code":
        shelf.code = "another version"
    else:
        start = {**start, "index": [start["index"][0][:-1], start["index"][1]]}
    shelf.keep_round(KINKED, start, rounds[1][0])
    fresh, again = kinked_grid(netlist), KinkedHold()
    assert ch.run_grid(store(tmp_path, netlist), again, fresh, True, []) == straight.runs
    assert "made under another key" in capsys.readouterr().out
    assert again.jobs == workers.jobs and plain(fresh.state()) == plain(straight.state())


def outside_its_grid(path):
    record = json.loads(path.read_text())
    record["state"]["failing"][0][0] = [7.0, 8.0]
    path.write_text(json.dumps(record))


@pytest.mark.parametrize("spoil, said", [
    (lambda path: path.write_text(path.read_text()[:200]), "is garbled"),
    (lambda path: path.write_text("[]"), "is garbled"),
    (lambda path: path.write_text(json.dumps({**json.loads(path.read_text()), "state": None})), "is garbled"),
    (lambda path: path.write_text(json.dumps({"state": json.loads(path.read_text())["state"]})), "is garbled"),
    (outside_its_grid, "does not read back"),
])
def test_a_garbled_round_is_passed_over_and_said_so(tmp_path, netlist, capsys, spoil, said):
    straight, workers, rounds = straight_rounds(netlist)
    shelf = store(tmp_path, netlist)
    shelf.keep_round(KINKED, ch.grid_start(kinked_grid(netlist), True), rounds[1][0])
    spoil(tmp_path / "kept" / CELL / kept.round_name(KINKED))
    fresh, again = kinked_grid(netlist), KinkedHold()
    assert ch.run_grid(store(tmp_path, netlist), again, fresh, True, []) == straight.runs
    assert said in capsys.readouterr().out
    assert again.jobs == workers.jobs and plain(fresh.state()) == plain(straight.state())
