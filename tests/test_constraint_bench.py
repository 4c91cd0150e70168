import argparse
import io
from pathlib import Path

import pytest

from wisket.cells import characterize
from wisket import kit, liberty, pending
from wisket.cells import constraint_bench as bench
from wisket.cells.kinds import cell_kind
from wisket.cells.search import Edge

from test_characterize import StubWorkers

ROOT = Path(__file__).resolve().parents[1]
CELL = "sg13g2_dfrbp_1"
KIND = cell_kind(CELL)


@pytest.fixture(scope="module")
def library(tmp_path_factory):
    """A whole library of the cell, written from the stub benches."""
    result = characterize.characterize_cell(CELL, "tt", StubWorkers(), "netlist")
    path = tmp_path_factory.mktemp("lib") / "wisket_tt.lib"
    return liberty.write(path, "wisket_tt", "tt", [result], {CELL: 52.6176}, "pytest")


def rows_of(pairs):
    return [(f"point {number}", table_value, value) for number, (table_value, value) in enumerate(pairs)]


def test_the_ratio_just_inside_and_just_past_the_bound():
    out = io.StringIO()
    # 5% rules above 40 ps and 2 ps below it
    assert bench.report(rows_of([(104.9e-12, 100e-12)]), 12, out) < 1
    assert bench.report(rows_of([(105.1e-12, 100e-12)]), 12, out) > 1
    assert bench.report(rows_of([(21.9e-12, 20e-12)]), 12, out) < 1
    assert bench.report(rows_of([(22.1e-12, 20e-12)]), 12, out) > 1
    assert bench.report(rows_of([(-105.1e-12, -100e-12)]), 12, out) > 1
    assert "error_ratio = " in out.getvalue()


def test_the_worst_point_in_either_order():
    small, large = ("setup a", 101e-12, 100e-12), ("hold b", -30e-12, -33e-12)
    for rows in ([small, large], [large, small]):
        ratio, name, _, _ = bench.worst(rows)
        assert name == "hold b" and ratio == pytest.approx(1.5)
    with pytest.raises(bench.BenchError):
        bench.worst([])


def planned_point(name, table_value, searches):
    return (name, table_value, [("constraint", ())] * searches)


def test_a_pulse_point_takes_the_widest_side_in_either_order():
    planned = [planned_point("pulse", 300e-12, 2)]
    for values in ((280e-12, 310e-12), (310e-12, 280e-12)):
        found = [Edge(v, 0.4e-12, 16) for v in values]
        assert bench.compare(planned, found) == [("pulse", 300e-12, 310e-12)]


def test_a_search_wider_than_half_a_picosecond_or_a_lost_one_fails():
    planned = [planned_point("setup", 200e-12, 1)]
    bench.compare(planned, [Edge(201e-12, 0.5e-12, 15)])
    with pytest.raises(bench.BenchError, match="wider"):
        bench.compare(planned, [Edge(201e-12, 0.51e-12, 15)])
    with pytest.raises(bench.BenchError, match="came back"):
        bench.compare(planned, [])


def test_points_lie_between_the_index_and_cover_every_table(library):
    tables = bench.select(liberty.read_tables(library, CELL), KIND, "tt", set())
    planned = bench.points(CELL, "tt", "netlist", KIND, tables)
    assert len(tables) == len(bench.expected_tables(KIND))
    for name, table_value, jobs in planned:
        for search, arguments, keywords in jobs:
            assert arguments[-1] == bench.RESOLUTION and arguments[-2] is None
            # each flip-flop search names the pin of its table
            assert keywords == ({"pin": name.split()[1]} if search == "constraint" else {})
        # the RESET_B low pulse takes both sides of CLK
        assert len(jobs) == (2 if name.startswith("min_pulse_width RESET_B") else 1)
    setup = [p for p in planned if p[0].startswith("setup_rising D rise_constraint")]
    assert len(setup) == 3


def test_a_table_left_out_must_stand_in_the_pending_list(library):
    tables = [t for t in liberty.read_tables(library, CELL)
              if not (t["timing_type"] == "hold_rising" and t["table"] == "fall_constraint")]
    with pytest.raises(bench.BenchError, match="hold_rising fall_constraint"):
        bench.select(tables, KIND, "tt", set())
    listed = {pending.left_out_key(CELL, "tt", "D", "hold_rising", "fall_constraint")}
    assert len(bench.select(tables, KIND, "tt", listed)) == len(bench.expected_tables(KIND)) - 1


def arguments(library, **changes):
    values = dict(cell=CELL, corner="tt", lib=str(library), netlist=None, pending=str(ROOT / "signoff" / "pending"))
    values.update(changes)
    return argparse.Namespace(**values)


def test_a_missing_liberty_fails(tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    assert bench.main(arguments(tmp_path / "wisket_tt.lib")) == 1
    assert "is missing" in capsys.readouterr().err


def test_a_garbled_constraint_table_fails(library, tmp_path, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    text = library.read_text()
    start = text.index("timing_type : setup_rising;")
    row = text.index('"', text.index("values", start))
    garbled = tmp_path / "wisket_tt.lib"
    garbled.write_text(text[:row] + '"0.1, 0.2", ' + text[row:])
    assert bench.main(arguments(garbled)) == 1
    assert "rows of 7 values" in capsys.readouterr().err
    garbled.write_text(text[:row + 1] + "fast, " + text[row + 1:])
    assert bench.main(arguments(garbled)) == 1
    assert "not a list of numbers" in capsys.readouterr().err


def test_an_unknown_corner_fails(library, capsys, monkeypatch):
    monkeypatch.delenv("SIGNOFF_CORNER", raising=False)
    assert bench.main(arguments(library, corner=None)) == 2
    assert "corner None" in capsys.readouterr().err


def header_text(corner):
    settings = kit.CORNERS[corner]
    return (f"* {corner}\n.lib {kit.model_library()} {settings.mos_section}\n"
            f".temp {settings.temp:g}\n.param vdd={settings.vdd:g}\n")


def test_the_header_must_be_our_corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(header_text("tt"))
    bench.check_header(header, "tt")
    for corner in ("ss", "ff"):
        with pytest.raises(bench.BenchError):
            bench.check_header(header, corner)
    header.write_text(header_text("tt").replace(".temp 25", ".temp 27"))
    with pytest.raises(bench.BenchError, match="temperature"):
        bench.check_header(header, "tt")


def test_a_garbled_or_doubled_header_fails(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(header_text("tt") + ".temp 125\n")
    with pytest.raises(bench.BenchError, match="temperature"):
        bench.check_header(header, "tt")
    header.write_text(header_text("tt").replace("vdd=1.2", "vdd=high"))
    with pytest.raises(bench.BenchError):
        bench.check_header(header, "tt")
    with pytest.raises(FileNotFoundError):
        bench.check_header(tmp_path / "none.spice", "tt")


def test_latch_points_take_the_latch_searches_against_the_closing_edge(tmp_path):
    from test_latch_characterize import LatchStub
    cells = ("sg13g2_dlhq_1", "sg13g2_dllrq_1")
    results = [characterize.characterize_cell(cell, "tt", LatchStub(), "netlist") for cell in cells]
    path = liberty.write(tmp_path / "latches.lib", "latches", "tt", results, {cell: 30.0 for cell in cells}, "pytest")
    for cell, types in (("sg13g2_dlhq_1", {"setup_falling", "hold_falling", "min_pulse_width"}),
                        ("sg13g2_dllrq_1", {"setup_rising", "hold_rising", "recovery_rising", "removal_rising",
                                            "min_pulse_width"})):
        kind = cell_kind(cell)
        tables = bench.select(liberty.read_tables(path, cell), kind, "tt", set())
        assert len(tables) == len(bench.expected_tables(kind))
        assert {t["timing_type"] for t in tables} == types
        planned = bench.points(cell, "tt", "netlist", kind, tables)
        searches = {search for _, _, jobs in planned for search, _, _ in jobs}
        assert searches == {"latch_constraint", "latch_pulse"}
        # the clear pulse takes both levels of D, the gate pulse one
        for name, _, jobs in planned:
            assert len(jobs) == (2 if name.startswith("min_pulse_width RESET_B") else 1)
    low = cell_kind("sg13g2_dllrq_1")
    assert (low.gate, "min_pulse_width", "fall_constraint") in bench.expected_tables(low)
    assert ("GATE", "min_pulse_width", "rise_constraint") in bench.expected_tables(cell_kind("sg13g2_dlhq_1"))


def test_the_scan_cell_has_a_table_for_each_pin_and_both_sides_of_a_forcing_pulse():
    kind = cell_kind("sg13g2_sdfbbp_1")
    expected = bench.expected_tables(kind)
    for pin in ("D", "SCD", "SCE"):
        for check in ("setup_rising", "hold_rising"):
            assert {(pin, check, "rise_constraint"), (pin, check, "fall_constraint")} <= set(expected)
    for pin in ("RESET_B", "SET_B"):
        assert {(pin, "recovery_rising", "rise_constraint"), (pin, "removal_rising", "rise_constraint"),
                (pin, "min_pulse_width", "fall_constraint")} <= set(expected)
    assert len(expected) == 12 + 4 + 2 + 2
    pulse = {"pin": "SET_B", "related_pin": "SET_B", "timing_type": "min_pulse_width", "table": "fall_constraint",
             "index_1": [0.0186, 2.5074], "index_2": None, "values": [0.3, 0.4]}
    planned = bench.points("sg13g2_sdfbbp_1", "tt", "netlist", kind, [pulse])
    assert all(len(jobs) == 2 for _, _, jobs in planned)
