import math

import pytest

from wisket.spice import pool
from wisket.cells import stability

from conftest import NETLIST


def test_an_edge_just_past_half_a_picosecond_misses_in_either_order():
    old, near, past = {"edge": 166.0e-12}, {"edge": 166.49e-12}, {"edge": 166.51e-12}
    assert stability.misses("setup", old, near) == []
    assert stability.misses("setup", near, old) == []
    assert len(stability.misses("setup", old, past)) == 1
    assert len(stability.misses("setup", past, old)) == 1


def test_a_delay_may_move_half_a_percent_or_half_a_picosecond_whichever_is_larger():
    # 0.5% of 400 ps is 2 ps
    assert stability.misses("arcs", {"Q/cell_rise": 400e-12}, {"Q/cell_rise": 401.99e-12}) == []
    assert stability.misses("arcs", {"Q/cell_rise": 401.99e-12}, {"Q/cell_rise": 400e-12}) == []
    assert len(stability.misses("arcs", {"Q/cell_rise": 400e-12}, {"Q/cell_rise": 402.01e-12})) == 1
    assert len(stability.misses("arcs", {"Q/cell_rise": 402.01e-12}, {"Q/cell_rise": 400e-12})) == 1
    # a 20 ps slew keeps the 0.5 ps floor
    assert stability.misses("arcs", {"Q/rise_transition": 20e-12}, {"Q/rise_transition": 20.49e-12}) == []
    found = stability.misses("arcs", {"Q/rise_transition": 20e-12}, {"Q/rise_transition": 20.51e-12})
    assert found and "Q/rise_transition" in found[0]


def test_a_bench_ratio_that_moves_by_005_misses_in_either_order():
    assert stability.ratio_move("bench", 0.80, 0.849) == []
    assert stability.ratio_move("bench", 0.849, 0.80) == []
    assert len(stability.ratio_move("bench", 0.80, 0.8501)) == 1
    assert len(stability.ratio_move("bench", 0.8501, 0.80)) == 1


@pytest.mark.parametrize("old, new", [
    ({"edge": 1e-12}, {}),
    ({"edge": 1e-12}, {"Q/cell_rise": 1e-12}),
    ({}, {}),
    ({"edge": math.nan}, {"edge": 1e-12}),
    ({"edge": 1e-12}, {"edge": "1e-12"}),
    ({"edge": None}, {"edge": None}),
])
def test_a_missing_or_garbled_figure_fails(old, new):
    with pytest.raises(stability.StabilityError):
        stability.misses("point", old, new)


def test_a_garbled_ratio_fails():
    with pytest.raises(stability.StabilityError):
        stability.ratio_move("bench", math.inf, 0.8)


def test_the_largest_move_is_picked_in_either_order_and_whichever_its_sign():
    small = ("setup", "edge", 166.0e-12, 166.2e-12)
    large = ("hold", "edge", -30.0e-12, -30.9e-12)
    assert stability.largest_move([small, large]) == large
    assert stability.largest_move([large, small]) == large
    rising = ("arcs", "Q/cell_rise", 300.0e-12, 300.5e-12)
    assert stability.largest_move([rising, small]) == rising
    assert stability.largest_move([small, rising]) == rising


def test_no_figures_have_no_largest_move():
    with pytest.raises(stability.StabilityError):
        stability.largest_move([])


def test_the_fixed_points_agree_between_fine_steps_and_windows(tmp_path):
    listed = stability.grid_points(str(NETLIST))
    assert len(listed) >= 12
    assert {kind for _, kind, _, _ in listed} == {"delay", "edge"}
    with pool.Pool(tmp_path / "run", count=2) as workers:
        rows, missed, reruns = stability.compare_points(workers, listed)
    assert missed == []
    assert len({name for name, *_ in rows}) == len(listed)
