import numpy as np
import pytest

from wisket import kit
from wisket.cells import benches, power
from wisket.cells import latch_benches as lb
from wisket.cells import latch_constraints as lc
from wisket.spice import measure
from wisket.cells.kinds import cell_kind
from wisket.cells.constraints import CONSTRAINT_LOAD, captures, holds
from wisket.spice.decks import Run, VoidPoint, simulate, voltage
from wisket.spice.stimulus import FAST_SLEW, Wave, max_step, ramp_time, settle_time

from conftest import NETLISTS, first_crossing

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


def reference_delay(cell, check, edge, margin, slew=FAST, start="passed"):
    """The D to Q delay of the long end of a setup search, from a run of its own."""
    kind = cell_kind(cell)
    ramp = ramp_time(slew)
    run, pin, t_pin, _ = lc.constraint_run(kind, cell, "tt", str(NETLISTS[cell]), check, edge, margin, ramp, ramp,
                                           VDD, margin, start=start)
    simulate(run, kind.outputs)
    t_in = lc.pin_time(run, pin, edge, VDD, t_pin, ramp)
    passed, delay = captures(run, VDD, "Q", edge, t_in)
    assert passed
    return delay


def test_d_arriving_mid_transparency_gives_the_d_to_q_delay(spice):
    """Review R7: the reference of a latch setup is the transparent D to Q delay, not the gate to Q delay."""
    through, _ = lb.transparent_arcs(HIGH, "tt", str(NETLISTS[HIGH]), FAST, CONSTRAINT_LOAD)
    # the arc bench opens on D low at the operating point, as the idle start does
    for margin in (0.5e-9, 1e-9):
        assert reference_delay(HIGH, "setup", "rise", margin, start="idle") == pytest.approx(
            through["Q/cell_rise"], abs=1e-12)
    # a 0 that D has just passed gives a faster rise, 173.2 ps against 175.6 ps
    assert reference_delay(HIGH, "setup", "rise", 1e-9) < through["Q/cell_rise"] - 1e-12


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
    return holds(run, VDD, "Q", start, after=lc.READY["passed"]), run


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


def test_the_input_energy_of_d_is_written_for_the_latch_shut():
    written = {cell: power.when(cell_kind(cell), *lb.passive_state(cell_kind(cell), "D"), leave_out="D")
               for cell in (HIGH, LOW)}
    assert written == {HIGH: "!GATE&!Q", LOW: "GATE_N&RESET_B&!Q"}


def d_swing(cell, transparent, slew):
    """D up and back over a stored 0, from a run of our own with the latch open or shut throughout the swing."""
    kind = cell_kind(cell)
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    shut, open_ = kind.gate_level(VDD, False), kind.gate_level(VDD, True)
    gate = Wave(shut).ramp(0.3e-9, open_, fast)
    if not transparent:
        gate.ramp(0.8e-9, shut, fast)
    t_rise = 1.5e-9 + ramp / 2
    t_fall, window = t_rise + ramp + 1.5e-9, ramp / 2 + 1.0e-9
    waves = {kind.gate: gate, kind.data: Wave(0.0).ramp(t_rise, VDD, ramp).ramp(t_fall, 0.0, ramp)}
    if kind.clear:
        waves[kind.clear] = Wave(VDD)
    run = Run(cell, "tt", str(NETLISTS[cell]), waves, {}, t_fall + window + 0.2e-9, max_step(ramp), bench="d_swing")
    simulate(run, kind.outputs)
    moved = measure.peak(run.time, voltage(run, "Q"), 0.0, start=t_rise)
    return benches.input_edges(run, kind.data, VDD, ramp, window, [("rise", t_rise), ("fall", t_fall)]), moved


@pytest.mark.parametrize("cell", [HIGH, LOW])
def test_the_d_bench_matches_a_swing_with_the_latch_shut_and_not_one_with_it_open(spice, cell):
    slew = kit.SLEW_INDEX[-2]
    bench, _ = lb.pin_capacitance(cell, "tt", str(NETLISTS[cell]), "D", slew=slew)
    shut, shut_moved = d_swing(cell, False, slew)
    open_, open_moved = d_swing(cell, True, slew)
    # the stored 0 stays put only with the latch shut
    assert abs(shut_moved) < 0.1 * VDD < open_moved
    for figure in ("rise", "fall", "rise_power", "fall_power"):
        assert bench[figure] == pytest.approx(shut[figure], rel=0.01, abs=0), figure
    # D passing through to Q costs about four times the energy of each D edge
    for edge in ("rise", "fall"):
        assert open_[f"{edge}_power"] > 2 * shut[f"{edge}_power"]


def q_set_late(run, outputs):
    """Synthetic waves: Q is low when the clear's ramp starts, is set half way down it, and falls after it ends."""
    start, end = (t for t, _ in run.waves["RESET_B"].points[-2:])
    run.time = np.linspace(0.0, run.stop, 4001)
    corners = run.waves["RESET_B"].points
    run.vectors = {"v(reset_b)": np.interp(run.time, [t for t, _ in corners], [v for _, v in corners]),
                   "v(q)": np.interp(run.time, [0.0, start + 0.02e-9, (start + end) / 2, end + 0.1e-9, end + 0.14e-9,
                                                run.stop], [0.0, 0.0, VDD, VDD, 0.0, 0.0]),
                   "i(vvdd)": np.zeros_like(run.time)}
    return run


def test_a_clear_arc_whose_q_is_low_when_the_clear_starts_voids(monkeypatch):
    monkeypatch.setattr(lb, "simulate", q_set_late)
    with pytest.raises(VoidPoint, match="Q holds 0.000 V"):
        lb.clear_arc(LOW, "tt", str(NETLISTS[LOW]), 0.0966, 0.001, False, 0)


@pytest.mark.parametrize("transparent, data_level", lb.CLEAR_SIDES)
def test_a_slow_clear_is_timed_from_its_own_crossing(spice, monkeypatch, transparent, data_level):
    kept = []

    def keep(run, outputs):
        kept.append(simulate(run, outputs))
        return run

    monkeypatch.setattr(lb, "simulate", keep)
    cleared, _ = lb.clear_arc(LOW, "tt", str(NETLISTS[LOW]), kit.SLEW_INDEX[-1], 0.001, transparent, data_level)
    run = kept[0]
    t, q = run.time, voltage(run, "Q")
    start, end = (corner for corner, _ in run.waves["RESET_B"].points[-2:])
    t_clear = first_crossing(t, voltage(run, "RESET_B"), VDD / 2, False, after=start)
    t_q = first_crossing(t, q, VDD / 2, False, after=start)
    assert cleared["Q/cell_fall"] == pytest.approx(t_q - t_clear, rel=0, abs=0.05e-12)
    # at the slowest slew Q is down long before the clear's ramp ends
    assert measure.value_at(t, q, start) > 0.9 * VDD and measure.value_at(t, q, end) < 0.1 * VDD
    assert 0.25e-9 < cleared["Q/cell_fall"] < 0.45e-9


def opening_only(cell, slew, load):
    """The energy of an opening edge that passes a 1 to Q, from a run of our own in which the gate never shuts again."""
    kind = cell_kind(cell)
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    shut, open_ = kind.gate_level(VDD, False), kind.gate_level(VDD, True)
    t_open = 1.5e-9 + ramp / 2
    gate = Wave(shut).ramp(0.3e-9, open_, fast).ramp(0.8e-9, shut, fast).ramp(t_open, open_, ramp)
    waves = {kind.gate: gate, kind.data: Wave(0.0).ramp(1.1e-9, VDD, fast)}
    if kind.clear:
        waves[kind.clear] = Wave(VDD)
    stop = t_open + ramp / 2 + settle_time(load)
    run = Run(cell, "tt", str(NETLISTS[cell]), waves, {"Q": load * 1e-12}, stop, max_step(ramp), bench="opening_only")
    simulate(run, kind.outputs)
    return benches.event_energy(run, VDD, t_open - ramp / 2, stop, [("Q", load * 1e-12)])


@pytest.mark.parametrize("slew", [kit.SLEW_INDEX[0], kit.SLEW_INDEX[-2]])
def test_the_energy_of_an_opening_edge_ends_before_the_gate_shuts(spice, slew):
    opened, _ = lb.gate_arcs(HIGH, "tt", str(NETLISTS[HIGH]), slew, 0.001)
    alone = opening_only(HIGH, slew, 0.001)
    assert opened["Q/rise_power"] == pytest.approx(alone, rel=0.02, abs=0)
