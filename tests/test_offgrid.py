import argparse
import csv
import re
from pathlib import Path

import pytest

from wisket.cells import constraint_bench as bench
from wisket import liberty
from wisket.cells import offgrid
from wisket.spice import pool
from wisket.cells.kinds import cell_kind
from wisket.spice.decks import VoidPoint
from wisket.cells.search import Edge

from conftest import CASES, NETLISTS

CELL = "sg13g2_dfrbp_1"
KIND = cell_kind(CELL)
LIBRARY = CASES / "offgrid.lib"


@pytest.fixture(scope="module")
def tables():
    return offgrid.select(liberty.read_tables(LIBRARY, CELL), KIND)


def test_one_seed_draws_the_same_points_and_another_seed_others(tables):
    first = offgrid.draw(KIND, tables, 20261221, 4)
    assert offgrid.draw(KIND, tables, 20261221, 4) == first
    assert all(offgrid.draw(KIND, tables, 20261222, 4)[key] != points for key, points in first.items())
    # one seed, and each cell its own draw
    assert list(offgrid.generator(7, CELL).random(3)) != list(offgrid.generator(7, "sg13g2_dfrbp_2").random(3))


def test_points_lie_inside_each_index_and_each_table_has_its_count(tables):
    drawn = offgrid.draw(KIND, tables, 3, 25)
    assert len(drawn) == len(tables) == 5
    for t in tables:
        points = drawn[offgrid.key(t)]
        assert len(points) == 25
        if t["index_2"] is None:
            assert all(t["index_1"][0] <= s <= t["index_1"][-1] for s in points)
        else:
            assert all(t["index_1"][0] <= s <= t["index_1"][-1] and t["index_2"][0] <= c <= t["index_2"][-1]
                       for s, c in points)
    # the D fall table's index is narrower than the others in both axes
    fall = drawn[("D", "setup_rising", "fall_constraint")]
    assert 0.0966 <= min(s for s, _ in fall) and max(c for _, c in fall) <= 2.5074 and min(c for _, c in fall) >= 0.05


def test_a_table_the_liberty_lacks_moves_no_other(tables):
    whole = offgrid.draw(KIND, tables, 11, 3)
    for dropped in range(len(tables)):
        fewer = tables[:dropped] + tables[dropped + 1:]
        drawn = offgrid.draw(KIND, fewer, 11, 3)
        assert drawn == {key: points for key, points in whole.items() if key != offgrid.key(tables[dropped])}


def test_the_worst_point_in_either_order():
    small, large = ("setup a", 101e-12, 100e-12), ("hold b", -30e-12, -33e-12)
    for rows in ([small, large], [large, small]):
        misses, (ratio, name, _, _) = offgrid.summary(rows)
        assert name == "hold b" and ratio == pytest.approx(1.5) and misses == 1


def test_a_point_just_past_the_bound_is_a_miss():
    assert offgrid.summary([("inside", 105.0e-12 - 1e-16, 100e-12)])[0] == 0
    assert offgrid.summary([("past", 105.0e-12 + 1e-16, 100e-12)])[0] == 1
    assert offgrid.summary([("floor", 22.0e-12 + 1e-16, 20e-12), ("inside", 21.9e-12, 20e-12)])[0] == 1


def arguments(tmp_path, **changes):
    values = dict(cell=CELL, corner="tt", lib=str(LIBRARY), netlist=str(NETLISTS[CELL]), seed=5, per_table=3,
                  build=str(tmp_path), workers=2)
    values.update(changes)
    return argparse.Namespace(**values)


def test_a_missing_or_garbled_input_fails(tmp_path, capsys):
    text = LIBRARY.read_text()
    number = tmp_path / "number.lib"
    number.write_text(text.replace('"0.1, 0.09, 0.08"', '"0.1, fast, 0.08"'))
    zero = tmp_path / "zero.lib"
    zero.write_text(text.replace('index_1 ("0.0186, 0.26748, 1.263");\n          values ( \\\n            "0.12',
                                 'index_1 ("0, 0.26748, 1.263");\n          values ( \\\n            "0.12'))
    for changes, message in (({"lib": str(tmp_path / "none.lib")}, "is missing"),
                             ({"cell": "sg13g2_dlhq_1"}, "has no cell sg13g2_dlhq_1"),
                             ({"cell": "sg13g2_inv_1"}, "no characterisation bench"),
                             ({"lib": str(number)}, "not a list of numbers"),
                             ({"lib": str(zero)}, "cannot be drawn in log slew"),
                             ({"netlist": str(tmp_path / "none.spice")}, "is missing"),
                             ({"corner": "typical"}, "corner 'typical'"),
                             ({"per_table": 0}, "--per-table 0 is below 1")):
        assert offgrid.main(arguments(tmp_path, **changes)) == 1
        err = capsys.readouterr().err
        assert message in err and err.count("\n") == 1
    assert not (tmp_path / "report").exists()


def test_a_table_the_cell_does_not_carry_fails(tmp_path, capsys):
    strange = tmp_path / "strange.lib"
    strange.write_text(LIBRARY.read_text().replace("timing_type : recovery_rising;", "timing_type : hold_falling;"))
    assert offgrid.main(arguments(tmp_path, lib=str(strange))) == 1
    assert "hold_falling RESET_B rise_constraint is not a table" in capsys.readouterr().err


def test_a_doubled_table_one_on_the_wrong_axes_or_none_fails(tables):
    with pytest.raises(offgrid.DrawError, match="twice"):
        offgrid.select(tables + tables[:1], KIND)
    with pytest.raises(offgrid.DrawError, match="has 1 index axis"):
        offgrid.select([dict(tables[0], index_2=None)], KIND)
    with pytest.raises(offgrid.DrawError, match="no constraint or pulse width table"):
        offgrid.select([], KIND)


class StubPool:
    """Stands in for the workers: every search finds a made-up edge at once."""

    made = []

    def __init__(self, root, count=None):
        self.root, self.count = Path(root), count
        self.jobs = []
        StubPool.made.append(self)

    def __enter__(self):
        return self

    def __exit__(self, *exc):
        pass

    def map(self, function, jobs):
        assert function is bench.direct
        self.jobs = list(jobs)
        return [self.edge(*job) for job in jobs]

    @staticmethod
    def edge(search, arguments, keywords):
        slew, other = arguments[5], arguments[6]
        if search == "constraint":
            return Edge((0.1 + 0.03 * slew - 0.01 * other) * 1e-9, 0.4e-12, 9)
        return Edge((0.12 + 0.2 * slew + 0.004 * other) * 1e-9, 0.4e-12, 8)


class VoidPool(StubPool):
    def map(self, function, jobs):
        raise VoidPoint("no wave for input D")


def test_the_report_holds_a_row_per_point_and_the_worst_ratio(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(pool, "Pool", StubPool)
    StubPool.made.clear()
    assert offgrid.main(arguments(tmp_path, per_table=4)) == 0
    running, = StubPool.made
    assert running.root == tmp_path / "run" / f"offgrid_{CELL}" and running.count == 2
    # the RESET_B low pulse runs both sides of CLK
    assert len(running.jobs) == 5 * 4 + 4
    # each flip-flop search names the pin of its table
    assert {keywords["pin"] for search, _, keywords in running.jobs if search == "constraint"} == {"D", "RESET_B"}
    assert all(keywords == {} for search, _, keywords in running.jobs if search == "pulse")
    with open(tmp_path / "report" / f"offgrid_{CELL}.csv") as handle:
        rows = list(csv.DictReader(handle))
    assert len(rows) == 5 * 4
    assert [row["table"] for row in rows[::4]] == [offgrid.label(t) for t in
                                                   offgrid.select(liberty.read_tables(LIBRARY, CELL), KIND)]
    assert all(row["related_ns"] == "" for row in rows if row["table"].startswith("min_pulse_width"))
    assert sum(int(row["runs"]) for row in rows) == 12 * 9 + 4 * 8 + 4 * 2 * 8
    out = capsys.readouterr().out
    ratios = [float(row["error_ratio"]) for row in rows]
    assert min(ratios) < 1 < max(ratios)
    assert re.search(r"error_ratio = (\S+)", out).group(1) == f"{max(ratios):.4f}"
    assert f"{sum(r > 1 for r in ratios)} points over the bound" in out
    assert len([line for line in out.splitlines() if " of the bound, " in line]) == 20


def test_a_void_fails_the_draw(tmp_path, capsys, monkeypatch):
    monkeypatch.setattr(pool, "Pool", VoidPool)
    assert offgrid.main(arguments(tmp_path)) == 1
    assert "no wave for input D" in capsys.readouterr().err
