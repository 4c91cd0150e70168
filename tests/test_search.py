import math

import pytest

from wisket.cells import search
from wisket.spice.decks import VoidPoint


def edge_at(threshold, calls=None):
    def trial(x):
        if calls is not None:
            calls.append(x)
        return x >= threshold
    return trial


def test_bisection_ends_within_the_resolution_and_counts_its_runs():
    calls = []
    found = search.bisect(edge_at(0.3e-9, calls), -1e-9, 1e-9)
    # 2 ns down to 1 ps takes 11 halvings after the two ends
    assert found.runs == len(calls) == 13
    assert calls[:2] == [1e-9, -1e-9]
    assert found.interval <= 1e-12
    assert 0.3e-9 <= found.value <= 0.3e-9 + 1e-12


def test_a_synthetic_edge_is_found_to_the_grid_and_bench_resolutions():
    for resolution in (1e-12, 0.5e-12):
        for lower, upper in ((-1.26e-9, 1.26e-9), (-4.78e-9, 4.78e-9)):
            edge = 0.123456e-9
            found = search.bisect(edge_at(edge), lower, upper, resolution)
            assert found.interval <= resolution
            assert edge <= found.value <= edge + resolution
            assert found.runs == 2 + math.ceil(math.log2((upper - lower) / resolution))


def test_a_known_long_end_is_not_run_again():
    calls = []
    found = search.bisect(edge_at(0.3e-9, calls), -1e-9, 1e-9, long_end_passed=True)
    assert calls[0] == -1e-9 and found.runs == len(calls) == 12


def test_a_short_end_that_does_not_capture_is_a_failed_trial():
    found = search.bisect(lambda x: x > 0, -1e-9, 1e-9)
    assert 0 < found.value <= 1e-12


def test_a_long_end_that_fails_voids_the_point():
    with pytest.raises(VoidPoint, match="long end"):
        search.bisect(lambda x: False, -1e-9, 1e-9)


def test_a_short_end_that_passes_voids_the_point():
    with pytest.raises(VoidPoint, match="short end"):
        search.bisect(lambda x: True, -1e-9, 1e-9)


def test_halvings_just_inside_and_just_past_a_power_of_two():
    assert search.halvings(1024e-12, 1e-12) == 10
    assert search.halvings(1025e-12, 1e-12) == 11
    assert search.halvings(1e-12, 1e-12) == 0
    for width, resolution in ((1e-9, 0.0), (-1e-9, 1e-12), (float("nan"), 1e-12)):
        with pytest.raises(ValueError):
            search.halvings(width, resolution)


def test_an_empty_bracket_is_refused():
    with pytest.raises(ValueError):
        search.bisect(edge_at(0.0), 1e-9, 1e-9)
    with pytest.raises(ValueError):
        search.bracket(edge_at(0.0), 0.0, 8e-12, 1e-9, -1e-9)
    with pytest.raises(ValueError):
        search.bracket(edge_at(0.0), 0.0, 0.0, -1e-9, 1e-9)


def test_a_good_guess_costs_its_ends_and_the_halvings():
    calls = []
    found = search.bracket(edge_at(103e-12, calls), 100e-12, 8e-12, -1e-9, 1e-9)
    # 16 ps down to 1 ps is 4 halvings after the two ends
    assert found.runs == len(calls) == 6
    assert found.interval <= 1e-12 and 103e-12 <= found.value <= 104e-12


@pytest.mark.parametrize("edge", [150e-12, 40e-12, -0.9e-9, 0.95e-9])
def test_a_guess_off_either_way_widens_until_the_edge_is_inside(edge):
    calls = []
    found = search.bracket(edge_at(edge, calls), 100e-12, 8e-12, -1e-9, 1e-9)
    assert found.runs == len(calls)
    assert found.interval <= 1e-12
    assert edge <= found.value <= edge + 1e-12


def test_widening_is_bounded_by_the_limits():
    # the edge sits exactly at the lower limit's failing side: a passing short end at the limit is void
    with pytest.raises(VoidPoint, match="short end"):
        search.bracket(lambda x: True, 0.0, 8e-12, -1e-9, 1e-9)
    with pytest.raises(VoidPoint, match="long end"):
        search.bracket(lambda x: False, 0.0, 8e-12, -1e-9, 1e-9)


def test_a_guess_outside_the_limits_is_brought_inside():
    found = search.bracket(edge_at(0.99e-9), 5e-9, 8e-12, -1e-9, 1e-9)
    assert 0.99e-9 <= found.value <= 0.99e-9 + 1e-12

