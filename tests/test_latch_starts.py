"""The three starts of a latch search and the greatest edge over them."""

import numpy as np
import pytest

from wisket.cells import latch_constraints as lc
from wisket.cells.constraints import PUSHOUT
from wisket.cells.kinds import cell_kind
from wisket.spice.decks import VoidPoint
from wisket.spice.steps import Reach
from wisket.spice.stimulus import ramp_time

from conftest import NETLISTS

HIGH, LOW = "sg13g2_dlhq_1", "sg13g2_dllrq_1"
VDD = 1.2
FAST = 0.0186
RESOLUTION = 0.5e-12
LOWER, UPPER = -1e-9, 1e-9


def waves(cell, check, edge, start):
    kind = cell_kind(cell)
    ramp = ramp_time(FAST)
    run, _, _, level = lc.constraint_run(kind, cell, "tt", str(NETLISTS[cell]), check, edge, 0.0, ramp, ramp, VDD,
                                         0.6e-9, start=start)
    return run.waves, level


def levels(wave):
    return [level for _, level in wave.points]


def test_each_start_leads_up_to_the_same_level_its_own_way():
    for start in lc.READY:
        found, level = waves(HIGH, "hold", "fall", start)
        assert level == VDD
        # D ends at 0 after the hold edge; before it, it holds 1 from the start or passes it over a 0
        assert levels(found["D"]) == ([VDD, VDD, 0.0] if start == "idle" else [0.0, 0.0, VDD, VDD, 0.0])
        gate = levels(found["GATE"])
        assert gate == ([VDD, VDD, 0.0, 0.0, VDD, VDD, 0.0] if start == "reopened" else [VDD, VDD, 0.0])
        # the closing edge comes after the start's ready time
        assert found["GATE"].points[-2][0] > lc.READY[start]
    passed, _ = waves(HIGH, "hold", "fall", "passed")
    assert passed["D"].points[1][0] < lc.T_PASS < passed["D"].points[2][0]


def test_a_recovery_clears_a_passed_1_or_starts_cleared():
    idle, level = waves(LOW, "recovery", "rise", "idle")
    assert level == 0.0
    assert levels(idle["RESET_B"]) == [0.0, 0.0, VDD] and levels(idle["D"]) == [VDD]
    passed, _ = waves(LOW, "recovery", "rise", "passed")
    assert levels(passed["D"]) == [0.0, 0.0, VDD]
    assert levels(passed["RESET_B"]) == [VDD, VDD, 0.0, 0.0, VDD]
    assert passed["D"].points[2][0] < passed["RESET_B"].points[1][0] < lc.T_CLEAR < passed["RESET_B"].points[2][0]


def test_an_unknown_start_or_none_voids():
    with pytest.raises(VoidPoint, match="no latch start 'settled'"):
        waves(HIGH, "hold", "fall", "settled")
    with pytest.raises(VoidPoint, match="no start"):
        lc.latch_constraint(HIGH, "tt", str(NETLISTS[HIGH]), "hold", "fall", FAST, FAST, starts=())


class Run:
    def describe(self):
        return "fake run"


def reach(run):
    return Reach(1e-11)


def fake(edge, holding=False, delay=100e-12):
    """A start whose trials pass from its edge up, or for a holding check from its edge up with no delay."""
    calls = []

    def outcome(x, latest, reach_given):
        calls.append(x)
        if holding:
            return x >= edge, None, Run()
        late = latest is not None and delay > latest
        return x >= edge and not late, delay, Run()
    outcome.calls = calls
    return outcome


@pytest.mark.parametrize("holding", [False, True])
def test_the_greatest_edge_comes_out_either_way_round(holding):
    for order in ((10e-12, 20e-12), (20e-12, 10e-12)):
        starts = [(f"start {n}", fake(edge, holding)) for n, edge in enumerate(order)]
        found = lc.greatest(starts, "fake", LOWER, UPPER, None, RESOLUTION, PUSHOUT, None, holding, reach)
        assert 20e-12 <= found.value <= 20e-12 + RESOLUTION and found.interval <= RESOLUTION
        second = starts[1][1]
        if order[0] > order[1]:
            # the lesser second start runs its reference and one trial, at the found edge
            assert len(second.calls) == 2 and second.calls[1] == found.value
        else:
            assert len(second.calls) > 2 and min(second.calls[1:]) >= starts[0][1].calls[-1] - RESOLUTION


def test_a_second_edge_just_past_the_first_is_searched_and_one_on_it_is_not():
    first = lc.greatest([("a", fake(10e-12))], "fake", LOWER, UPPER, None, RESOLUTION, PUSHOUT, None, False, reach)
    on = fake(first.value)
    kept = lc.beyond(on, "fake", first, LOWER, UPPER, RESOLUTION, PUSHOUT, False, reach)
    assert (kept.value, kept.interval, kept.runs) == (first.value, first.interval, first.runs + 2)
    past = lc.beyond(fake(first.value + 0.1e-12), "fake", first, LOWER, UPPER, RESOLUTION, PUSHOUT, False, reach)
    assert first.value + 0.1e-12 <= past.value <= first.value + 0.1e-12 + RESOLUTION
    assert past.interval <= RESOLUTION and past.runs > first.runs + 2


def test_each_start_is_held_to_the_pushout_over_its_own_reference():
    # the slow start answers in 200 ps, and 215 ps from 20 to 30 ps, within 10% of its own reference alone
    def slow(x, latest, reach_given):
        delay = 200e-12 if x >= 30e-12 else 215e-12
        return x >= 20e-12 and (latest is None or delay <= latest), delay, Run()
    found = lc.greatest([("quick", fake(5e-12)), ("slow", slow)], "fake", LOWER, UPPER, None, RESOLUTION, PUSHOUT,
                        None, False, reach)
    assert 20e-12 <= found.value <= 20e-12 + RESOLUTION


def test_a_start_that_never_passes_or_a_holding_start_that_passes_at_the_short_end_voids():
    with pytest.raises(VoidPoint, match="b start: .*the long end"):
        lc.greatest([("a", fake(10e-12, True)), ("b", fake(2 * UPPER, True))], "fake", LOWER, UPPER, None,
                    RESOLUTION, PUSHOUT, None, True, reach)
    with pytest.raises(VoidPoint, match="b start: .*the short end"):
        lc.greatest([("a", fake(10e-12, True)), ("b", fake(2 * LOWER, True))], "fake", LOWER, UPPER, None,
                    RESOLUTION, PUSHOUT, None, True, reach)


def stuck_low(run, outputs):
    """Synthetic waves: Q never leaves 0, so no start reaches the 1 that the hold starts from."""
    run.time = np.linspace(0.0, run.stop, 2001)
    run.vectors = {"v(q)": np.zeros_like(run.time)}
    return run


def test_a_start_that_leaves_q_off_its_level_voids(monkeypatch):
    monkeypatch.setattr(lc, "simulate", stuck_low)
    for start in lc.READY:
        with pytest.raises(VoidPoint, match=f"{start} start: .*Q holds 0.000 V"):
            lc.latch_constraint(HIGH, "tt", str(NETLISTS[HIGH]), "hold", "fall", FAST, FAST, starts=(start,))


def test_the_greatest_over_the_starts_is_the_latest_of_three_searches_of_their_own(spice):
    """The setup of D rising on sg13g2_dllrq_1 at 18.6 ps, where the reopened latch needs the longest."""
    netlist = str(NETLISTS[LOW])
    alone = {start: lc.latch_constraint(LOW, "tt", netlist, "setup", "rise", FAST, FAST, starts=(start,))
             for start in lc.READY}
    found = lc.latch_constraint(LOW, "tt", netlist, "setup", "rise", FAST, FAST)
    assert max(alone, key=lambda start: alone[start].value) == "reopened"
    assert alone["reopened"].value > alone["idle"].value + 2e-12
    assert found.value == pytest.approx(alone["reopened"].value, abs=RESOLUTION)
    assert found.runs < sum(edge.runs for edge in alone.values())
