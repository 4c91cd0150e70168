import json

import pytest

from wisket.cells import characterize as ch
from wisket.cells import references as study
from wisket.cells.kinds import cell_kind
from wisket.cells.search import Reference
from wisket.spice.steps import Reach

REACH = Reach(0.4e-9)


def line(*delays):
    return [Reference(delay, REACH) for delay in delays]


# One column
def test_the_rule_at_the_ends_is_wrong_once_a_slew_inside_lies_past_a_tenth_of_a_picosecond():
    held = study.column("held", line(300.00e-12, 300.099e-12, 300.05e-12))
    assert held["rule_shares"] and not held["rule_wrong"]
    assert held["delay_spread_ps"] == pytest.approx(0.099, abs=1e-9)
    past = study.column("past", line(300.00e-12, 300.1001e-12, 300.05e-12))
    assert past["rule_shares"] and past["rule_wrong"]


def test_the_rule_shares_the_smaller_end_in_either_order():
    # the ends agree, and the middle lies 0.1 ps above the smaller end but inside the larger one
    assert not study.column("rising", line(300.00e-12, 300.1e-12, 300.05e-12))["rule_wrong"]
    assert not study.column("falling", line(300.05e-12, 300.1e-12, 300.00e-12))["rule_wrong"]
    assert study.column("rising", line(300.00e-12, 300.11e-12, 300.05e-12))["rule_wrong"]
    assert study.column("falling", line(300.05e-12, 300.11e-12, 300.00e-12))["rule_wrong"]


def test_ends_that_differ_share_nothing_and_so_nothing_wrongly():
    found = study.column("apart", line(300.0e-12, 300.2e-12, 300.5e-12))
    assert not found["rule_shares"] and not found["rule_wrong"]
    assert found["delay_spread_ps"] == pytest.approx(0.5, abs=1e-9)


def test_a_holding_column_has_no_delay_spread_and_the_spread_of_its_reaches():
    found = study.column("removal", [Reference(None, Reach(0.30e-9)), Reference(None, Reach(0.33e-9)),
                                     Reference(None, Reach(0.31e-9))])
    assert found == {"delay_spread_ps": None, "reach_spread_ps": pytest.approx(30.0, abs=1e-6),
                     "rule_shares": True, "rule_wrong": False}


@pytest.mark.parametrize("references", [
    line(300e-12),
    [Reference(300e-12, REACH), Reference(None, REACH)],
    line(300e-12, float("nan"), 300e-12),
    [Reference(300e-12, REACH), Reference(300e-12, Reach(float("inf")))],
])
def test_a_short_mixed_or_garbled_column_fails(references):
    with pytest.raises((study.SharingError, study.VoidPoint)):
        study.column("garbled", references)


# One table
def test_a_table_shares_while_its_widest_column_stays_within_a_tenth_of_a_picosecond_in_either_order():
    inside, past = {"delay_spread_ps": 0.1}, {"delay_spread_ps": 0.1001}
    low = {"delay_spread_ps": 0.02}
    assert study.verdict("inside", [low, inside]) == {"widest_delay_spread_ps": 0.1, "shares": True}
    assert study.verdict("inside", [inside, low])["shares"]
    assert not study.verdict("past", [low, past])["shares"]
    assert not study.verdict("past", [past, low])["shares"]
    assert study.verdict("removal", [{"delay_spread_ps": None}] * 3) == {"widest_delay_spread_ps": None,
                                                                         "shares": True}


@pytest.mark.parametrize("columns", [[], [{"delay_spread_ps": None}, {"delay_spread_ps": 0.02}],
                                     [{"delay_spread_ps": float("nan")}]])
def test_an_empty_mixed_or_garbled_table_fails(columns):
    with pytest.raises(study.SharingError):
        study.verdict("garbled", columns)


def test_the_tables_of_a_flip_flop_and_none_of_a_latch():
    assert study.tables_of("sg13g2_dfrbp_1") == [("setup", "rise", "D"), ("setup", "fall", "D"),
                                                 ("hold", "rise", "D"), ("hold", "fall", "D"),
                                                 ("recovery", "rise", "RESET_B"), ("removal", "rise", "RESET_B")]
    assert len(study.tables_of("sg13g2_sdfbbp_1")) == 16
    with pytest.raises(study.SharingError, match="latch"):
        study.tables_of("sg13g2_dlhq_1")


# The list
def entry(check, edge, pin, shares, spread=0.05):
    return {"check": check, "edge": edge, "pin": pin, "widest_delay_spread_ps": spread, "shares": shares}


def test_the_list_keeps_each_cell_and_gives_only_the_tables_that_share(tmp_path):
    path = study.shared_path("tt", tmp_path)
    study.write_shared(path, "tt", "sg13g2_dfrbp_1", [entry("setup", "rise", "D", True),
                                                       entry("setup", "fall", "D", False, 0.41)], "first")
    study.write_shared(path, "tt", "sg13g2_dfrbp_2", [entry("removal", "rise", "RESET_B", True, None)], "second")
    found = study.shared_tables("tt", tmp_path)
    assert found == {"sg13g2_dfrbp_1": {("setup", "rise", "D")}, "sg13g2_dfrbp_2": {("removal", "rise", "RESET_B")}}
    record = json.loads(path.read_text())
    assert record["written_by"] == {"sg13g2_dfrbp_1": "first", "sg13g2_dfrbp_2": "second"}
    assert study.shared_tables("ff", tmp_path) is None


@pytest.mark.parametrize("text", [
    "not json",
    json.dumps({"corner": "ss", "cells": {}}),
    json.dumps({"corner": "tt", "cells": {"nokit_cell": []}}),
    json.dumps({"corner": "tt", "cells": {"sg13g2_dfrbp_1": [entry("setup", "rise", "SCE", True)]}}),
    json.dumps({"corner": "tt", "cells": {"sg13g2_dfrbp_1": [entry("setup", "rise", "D", "yes")]}}),
])
def test_a_garbled_list_fails(tmp_path, text):
    study.shared_path("tt", tmp_path).write_text(text)
    with pytest.raises(study.SharingError):
        study.shared_tables("tt", tmp_path)


@pytest.mark.parametrize("text", ["not json", json.dumps({"corner": "ss", "cells": {}})])
def test_a_list_that_is_garbled_or_of_another_corner_is_not_written_over(tmp_path, text):
    path = study.shared_path("tt", tmp_path)
    path.write_text(text)
    with pytest.raises(study.SharingError):
        study.write_shared(path, "tt", "sg13g2_dfrbp_1", [], "again")
    assert path.read_text() == text


def test_only_the_tables_on_the_list_share_their_references():
    kind = cell_kind("sg13g2_dfrbp_1")
    grids = {grid.name: grid for grid in ch.constraint_tables(kind, "sg13g2_dfrbp_1", "tt", "netlist",
                                                              {("setup", "rise", "D")})}
    assert grids["setup rise of D"].refer is not None
    assert grids["setup fall of D"].refer is None and grids["removal rise of RESET_B"].refer is None
    latch = {grid.name: grid for grid in ch.constraint_tables(cell_kind("sg13g2_dllrq_1"), "sg13g2_dllrq_1", "tt",
                                                              "netlist", {("setup", "rise", "D")})}
    assert all(getattr(grid, "refer", None) is None for grid in latch.values())


def test_the_committed_list_names_only_tables_of_flip_flops_and_every_table_of_each():
    found = study.shared_tables("tt")
    assert found is not None
    record = json.loads(study.shared_path("tt").read_text())
    for cell, tables in record["cells"].items():
        assert {(t["check"], t["edge"], t["pin"]) for t in tables} == set(study.tables_of(cell))
        for table in tables:
            spread = table["widest_delay_spread_ps"]
            assert table["shares"] == (spread is None or spread <= 0.1)
