"""Fixed points between the index points of lib/wisket_tt.lib, each against a direct search."""

import tomllib
from pathlib import Path

import pytest

from wisket.cells import constraint_bench
from wisket import liberty, pending
from wisket.cells.kinds import cell_kind
from wisket.cells.grid import error_ratio

from conftest import CASES, NETLISTS

ROOT = Path(__file__).resolve().parents[1]
POINTS = tomllib.loads((CASES / "held_points.toml").read_text())["point"]
LISTED = {key for key, _ in pending.read(ROOT / "signoff" / "pending")}


def held_key(point):
    return (f"held:{point['cell']}/tt/{point['pin']}/{point['timing_type']}/{point['table']}"
            f"/{point['constrained_ns']:g}_{point['related_ns']:g}")


def cases():
    """Each point, a listed miss where its key stands in signoff/pending."""
    found = []
    for point in POINTS:
        key = held_key(point)
        marks = [pytest.mark.xfail(strict=True, reason=f"a listed miss, {key} in signoff/pending")] if key in LISTED else []
        found.append(pytest.param(point, id=key, marks=marks))
    return found


def table_of(point):
    for table in liberty.read_tables(ROOT / "lib" / "wisket_tt.lib", point["cell"]):
        if (table["pin"], table["timing_type"], table["table"]) == (point["pin"], point["timing_type"], point["table"]):
            return table
    raise AssertionError(f"lib/wisket_tt.lib has no {point['timing_type']} {point['table']} of {point['pin']}")


@pytest.mark.parametrize("point", cases())
def test_a_held_point_against_a_direct_search(spice, point):
    # the bench's own jobs and comparison, at this point alone
    cell = point["cell"]
    planned = constraint_bench.points(cell, "tt", str(NETLISTS[cell]), cell_kind(cell), [table_of(point)],
                                      place=lambda table: [(point["constrained_ns"], point["related_ns"])])
    found = [constraint_bench.direct(*job) for _, _, jobs in planned for job in jobs]
    (name, value, direct), = constraint_bench.compare(planned, found)
    assert error_ratio(value, direct) <= 1, (
        f"{name}: table {value * 1e12:.2f} ps against {direct * 1e12:.2f} ps, {error_ratio(value, direct):.2f} of the bound")


def test_every_held_point_names_a_table_and_lies_between_its_points():
    for point in POINTS:
        table = table_of(point)
        assert table["index_1"][0] < point["constrained_ns"] < table["index_1"][-1]
        assert table["index_2"][0] < point["related_ns"] < table["index_2"][-1]
        assert point["constrained_ns"] not in table["index_1"] and point["related_ns"] not in table["index_2"]
