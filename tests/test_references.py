import pytest

from wisket.cells import references as study
from wisket.cells.constraints import shares_references
from wisket.cells.kinds import cell_kind
from wisket.cells.search import Reference
from wisket.spice.steps import Reach

REACH = Reach(0.4e-9)


def line(*delays):
    return [Reference(delay, REACH) for delay in delays]


def test_a_column_shared_at_its_ends_is_wrong_once_a_slew_inside_lies_past_a_tenth_of_a_picosecond():
    held = study.column("held", line(300.00e-12, 300.099e-12, 300.05e-12))
    assert held["shared"] and not held["wrong_share"]
    assert held["delay_spread_ps"] == pytest.approx(0.099, abs=1e-9)
    past = study.column("past", line(300.00e-12, 300.1001e-12, 300.05e-12))
    assert past["shared"] and past["wrong_share"]


def test_the_shared_delay_is_the_smaller_end_in_either_order():
    # the ends agree, and the middle lies 0.1 ps above the smaller end but inside the larger one
    assert not study.column("rising", line(300.00e-12, 300.1e-12, 300.05e-12))["wrong_share"]
    assert not study.column("falling", line(300.05e-12, 300.1e-12, 300.00e-12))["wrong_share"]
    assert study.column("rising", line(300.00e-12, 300.11e-12, 300.05e-12))["wrong_share"]
    assert study.column("falling", line(300.05e-12, 300.11e-12, 300.00e-12))["wrong_share"]


def test_ends_that_differ_share_nothing_and_so_share_nothing_wrongly():
    found = study.column("apart", line(300.0e-12, 300.2e-12, 300.5e-12))
    assert not found["shared"] and not found["wrong_share"]
    assert found["delay_spread_ps"] == pytest.approx(0.5, abs=1e-9)


def test_a_holding_column_shares_its_longest_reach_and_has_no_delay_spread():
    found = study.column("removal", [Reference(None, Reach(0.30e-9)), Reference(None, Reach(0.33e-9)),
                                     Reference(None, Reach(0.31e-9))])
    assert found == {"delay_spread_ps": None, "reach_spread_ps": pytest.approx(30.0, abs=1e-6), "shared": True,
                     "wrong_share": False}


@pytest.mark.parametrize("references", [
    line(300e-12),
    [Reference(300e-12, REACH), Reference(None, REACH)],
    line(300e-12, float("nan"), 300e-12),
    [Reference(300e-12, REACH), Reference(300e-12, Reach(float("inf")))],
])
def test_a_short_mixed_or_garbled_column_fails(references):
    with pytest.raises((study.SharingError, study.VoidPoint)):
        study.column("garbled", references)


def test_the_tables_of_a_flip_flop_and_none_of_a_latch():
    assert study.tables("sg13g2_dfrbp_1") == [("setup", "rise", "D"), ("setup", "fall", "D"), ("hold", "rise", "D"),
                                              ("hold", "fall", "D"), ("recovery", "rise", "RESET_B"),
                                              ("removal", "rise", "RESET_B")]
    assert len(study.tables("sg13g2_sdfbbp_1")) == 16
    with pytest.raises(study.SharingError, match="latch"):
        study.tables("sg13g2_dlhq_1")


def test_the_tables_of_sce_and_of_a_latch_keep_one_reference_per_point():
    scan, flop, latch = (cell_kind(cell) for cell in ("sg13g2_sdfbbp_1", "sg13g2_dfrbp_1", "sg13g2_dllrq_1"))
    assert not shares_references(scan, "SCE") and not shares_references(latch, "D")
    assert not shares_references(latch, "RESET_B")
    assert all(shares_references(scan, pin) for pin in ("D", "SCD", "RESET_B", "SET_B"))
    assert shares_references(flop, "D") and shares_references(flop, "RESET_B")
