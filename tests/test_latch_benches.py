import pytest

from wisket.cells import latch_benches as lb
from wisket.cells import latch_constraints as lc
from wisket.spice import measure
from wisket.cells.kinds import cell_kind
from wisket.cells.constraints import CONSTRAINT_LOAD, captures, holds
from wisket.spice.decks import VoidPoint, simulate, voltage
from wisket.spice.stimulus import ramp_time

from conftest import NETLISTS

HIGH, LOW = "sg13g2_dlhq_1", "sg13g2_dllrq_1"
VDD = 1.2
FAST = 0.0186


def test_gate_levels_and_edges_of_both_polarities():
    high, low = cell_kind(HIGH), cell_kind(LOW)
    assert (high.opening, high.closing, low.opening, low.closing) == ("rise", "fall", "fall", "rise")
    assert high.gate_level(VDD, True) == VDD and high.gate_level(VDD, False) == 0.0
    assert low.gate_level(VDD, True) == 0.0 and low.gate_level(VDD, False) == VDD
    assert low.inputs == ("GATE_N", "D", "RESET_B") and high.inputs == ("GATE", "D")


def test_transparent_and_gate_arcs_of_the_low_latch(spice):
    through, runs = lb.transparent_arcs(LOW, "tt", str(NETLISTS[LOW]), FAST, 0.001)
    opened, _ = lb.gate_arcs(LOW, "tt", str(NETLISTS[LOW]), FAST, 0.001)
    assert runs == 1
    # both edges reach Q into 1 fF in 0.14 to 0.23 ns with slews near 20 ps
    for results in (through, opened):
        for edge in ("rise", "fall"):
            assert 0.14e-9 < results[f"Q/cell_{edge}"] < 0.23e-9
            assert 10e-12 < results[f"Q/{edge}_transition"] < 35e-12


def test_the_clear_arcs_need_a_clear_pin(spice):
    with pytest.raises(VoidPoint, match="no clear"):
        lb.clear_arc(HIGH, "tt", str(NETLISTS[HIGH]), FAST, 0.001, False, 1)
    with pytest.raises(VoidPoint, match="no clear"):
        lb.release_arc(HIGH, "tt", str(NETLISTS[HIGH]), FAST, 0.001)


def reference_delay(cell, check, edge, margin, slew=FAST):
    """The D to Q delay of the long end of a setup search, from a run of its own."""
    kind = cell_kind(cell)
    ramp = ramp_time(slew)
    run, pin, t_pin, _ = lc.constraint_run(kind, cell, "tt", str(NETLISTS[cell]), check, edge, margin, ramp, ramp,
                                           VDD, margin)
    simulate(run, kind.outputs)
    t_in = lc.pin_time(run, pin, edge, VDD, t_pin, ramp)
    passed, delay = captures(run, VDD, "Q", edge, t_in)
    assert passed
    return delay


def test_d_arriving_mid_transparency_gives_the_d_to_q_delay(spice):
    """Review R7: the reference of a latch setup is the transparent D to Q delay, not the gate to Q delay."""
    through, _ = lb.transparent_arcs(HIGH, "tt", str(NETLISTS[HIGH]), FAST, CONSTRAINT_LOAD)
    for margin in (0.5e-9, 1e-9):
        assert reference_delay(HIGH, "setup", "rise", margin) == pytest.approx(through["Q/cell_rise"], abs=1e-12)


def test_the_latch_setup_does_not_follow_the_margin(spice):
    """Review R7: a setup taken on the gate to Q delay moved with the margin; ours stays within the search step."""
    netlist = str(NETLISTS[HIGH])
    short = lc.latch_constraint(HIGH, "tt", netlist, "setup", "rise", FAST, FAST, margin=0.5e-9)
    long = lc.latch_constraint(HIGH, "tt", netlist, "setup", "rise", FAST, FAST, margin=1e-9)
    assert short.interval <= 0.5e-12 and long.interval <= 0.5e-12
    assert short.value == pytest.approx(long.value, abs=1e-12)
    # a setup near 0.1 ns, well inside both margins
    assert 50e-12 < short.value < 150e-12


def hold_trial(cell, edge, x):
    kind = cell_kind(cell)
    ramp = ramp_time(FAST)
    margin = lc.latch_span(ramp, ramp)
    run, _, _, start = lc.constraint_run(kind, cell, "tt", str(NETLISTS[cell]), "hold", edge, x, ramp, ramp, VDD,
                                         margin)
    simulate(run, kind.outputs)
    return holds(run, VDD, "Q", start, after=lc.T_READY), run


def test_a_change_of_d_just_past_the_hold_does_not_reach_q_and_just_inside_does(spice):
    found = lc.latch_constraint(LOW, "tt", str(NETLISTS[LOW]), "hold", "rise", FAST, FAST)
    assert found.interval <= 0.5e-12
    kept, _ = hold_trial(LOW, "rise", found.value + 5e-12)
    lost, run = hold_trial(LOW, "rise", found.value - 5e-12)
    assert kept
    assert not lost
    # inside the hold, D moves Q by more than the 10% band, here all the way
    assert measure.value_at(run.time, voltage(run, "Q"), run.time[-1]) > 0.9 * VDD


def test_recovery_and_removal_need_the_clear_released_rising():
    kind = cell_kind(LOW)
    ramp = ramp_time(FAST)
    with pytest.raises(VoidPoint, match="release"):
        lc.constraint_run(kind, LOW, "tt", str(NETLISTS[LOW]), "recovery", "fall", 0.0, ramp, ramp, VDD, 0.6e-9)
    with pytest.raises(VoidPoint, match="no clear"):
        lc.constraint_run(cell_kind(HIGH), HIGH, "tt", str(NETLISTS[HIGH]), "removal", "rise", 0.0, ramp, ramp,
                          VDD, 0.6e-9)
    with pytest.raises(VoidPoint, match="no latch bench"):
        lc.constraint_run(kind, LOW, "tt", str(NETLISTS[LOW]), "skew", "rise", 0.0, ramp, ramp, VDD, 0.6e-9)


def test_a_pulse_that_shuts_the_latch_or_lands_on_d_is_refused():
    with pytest.raises(VoidPoint, match="shuts the latch"):
        lc.latch_pulse_width(LOW, "tt", str(NETLISTS[LOW]), "GATE_N", "high", FAST)
    with pytest.raises(VoidPoint, match="no pulse width"):
        lc.latch_pulse_width(LOW, "tt", str(NETLISTS[LOW]), "D", "low", FAST)


@pytest.mark.parametrize("cell", [HIGH, LOW])
def test_a_slow_opening_is_timed_from_its_own_edge_not_the_store_pulse(spice, cell):
    # The delay was once measured from the fast pulse that stores 0, about 3.7 ns before
    # a 2.507 ns opening edge into 1 fF; signoff's runs of that point give 0.47 and 0.53 ns.
    opened, _ = lb.gate_arcs(cell, "tt", str(NETLISTS[cell]), 2.5074, 0.001)
    for edge in ("rise", "fall"):
        assert 0.35e-9 < opened[f"Q/cell_{edge}"] < 0.7e-9


def test_a_constrained_pin_that_never_moves_voids_the_trial(spice):
    kind = cell_kind(HIGH)
    ramp = ramp_time(FAST)
    run, pin, t_pin, _ = lc.constraint_run(kind, HIGH, "tt", str(NETLISTS[HIGH]), "setup", "rise", 0.2e-9, ramp,
                                           ramp, VDD, 0.6e-9)
    simulate(run, kind.outputs)
    assert lc.pin_time(run, pin, "rise", VDD, t_pin, ramp) == pytest.approx(t_pin, abs=1e-12)
    # D rises once, so a falling edge is not there to time from
    with pytest.raises(VoidPoint, match="no fall edge"):
        lc.pin_time(run, pin, "fall", VDD, t_pin, ramp)
