import numpy as np
import pytest

from wisket.cells import constraints as co
from wisket.spice import measure
from wisket.cells.kinds import cell_kind
from wisket.spice.decks import Run, VoidPoint, simulate, voltage
from wisket.cells.search import Edge
from wisket.spice.steps import Reach
from wisket.spice.stimulus import FAST_SLEW, Wave, ramp_time

from conftest import NETLIST, NETLISTS

CELL = "sg13g2_dfrbp_1"
KIND = cell_kind(CELL)
SCAN_CELL = "sg13g2_sdfbbp_1"
SCAN = cell_kind(SCAN_CELL)
SCAN_NETLIST = str(NETLISTS[SCAN_CELL])
VDD = 1.2


# Trial outcomes on synthetic waveforms
def fake_run(edges, stop=4e-9):
    time = np.linspace(0.0, stop, 4001)
    wave = np.interp(time, [t for t, _ in edges], [v for _, v in edges])
    run = Run(CELL, "tt", "none", {}, {}, stop, 1e-12, bench="synthetic")
    run.time, run.vectors = time, {"v(q)": wave}
    return run


def rising_output(t50, slope=40e-12):
    return [(0.0, 0.0), (t50 - slope / 2, 0.0), (t50 + slope / 2, VDD), (4e-9, VDD)]


def test_capture_just_inside_and_just_past_the_pushout():
    reference = 0.2e-9
    latest = co.PUSHOUT.latest(reference)
    assert latest == pytest.approx(0.22e-9, rel=1e-9, abs=0)
    inside = fake_run(rising_output(1e-9 + reference * 1.099))
    past = fake_run(rising_output(1e-9 + reference * 1.101))
    assert co.captures(inside, VDD, "Q", "rise", 1e-9, latest)[0]
    assert not co.captures(past, VDD, "Q", "rise", 1e-9, latest)[0]


def test_the_other_pushouts_of_the_definition_study():
    assert co.Pushout(share=0.05).latest(200e-12) == pytest.approx(210e-12, rel=1e-9, abs=0)
    assert co.Pushout(share=0.20).latest(200e-12) == pytest.approx(240e-12, rel=1e-9, abs=0)
    assert co.Pushout(fixed=10e-12).latest(200e-12) == pytest.approx(210e-12, rel=1e-9, abs=0)
    assert co.Pushout(fixed=10e-12).latest(400e-12) == pytest.approx(410e-12, rel=1e-9, abs=0)
    assert co.Pushout(any_delay=True).latest(200e-12) is None
    late = fake_run(rising_output(1e-9 + 0.5e-9))
    assert co.captures(late, VDD, "Q", "rise", 1e-9, None)[0]
    names = [p.name for p in (co.PUSHOUT, co.Pushout(fixed=10e-12), co.Pushout(any_delay=True))]
    assert names == ["10%", "10 ps", "capture"]


def test_capture_fails_when_the_output_never_crosses_or_falls_back():
    flat = fake_run([(0.0, 0.0), (4e-9, 0.0)])
    assert co.captures(flat, VDD, "Q", "rise", 1e-9) == (False, None)
    back = fake_run([(0.0, 0.0), (1.2e-9, 0.0), (1.24e-9, VDD), (2e-9, VDD), (2.04e-9, 0.0), (4e-9, 0.0)])
    assert not co.captures(back, VDD, "Q", "rise", 1e-9)[0]


def stalled(share, edge="rise"):
    level = share * VDD if edge == "rise" else (1 - share) * VDD
    start = 0.0 if edge == "rise" else VDD
    return fake_run([(0.0, start), (1.18e-9, start), (1.22e-9, level), (4e-9, level)])


def test_an_output_that_crosses_half_and_stalls_off_its_rail_fails_as_a_trial():
    for edge in ("rise", "fall"):
        assert co.captures(stalled(0.80, edge), VDD, "Q", edge, 1e-9) == (False, None)
        assert co.captures(stalled(0.89, edge), VDD, "Q", edge, 1e-9) == (False, None)
        captured, delay = co.captures(stalled(0.91, edge), VDD, "Q", edge, 1e-9)
        assert captured and delay == pytest.approx(0.18e-9 + 0.04e-9 * 0.5 / 0.91, rel=0, abs=0.1e-12)


def test_holding_just_inside_and_just_past_the_glitch_band():
    inside = fake_run([(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 0.099 * VDD), (1.2e-9, 0.0), (4e-9, 0.0)])
    past = fake_run([(0.0, 0.0), (1e-9, 0.0), (1.1e-9, 0.101 * VDD), (1.2e-9, 0.0), (4e-9, 0.0)])
    assert co.holds(inside, VDD, "Q", 0.0, after=0.5e-9)
    assert not co.holds(past, VDD, "Q", 0.0, after=0.5e-9)


def test_a_garbled_waveform_is_void_not_a_failed_trial():
    run = fake_run(rising_output(1.2e-9))
    run.vectors["v(q)"][100] = np.nan
    with pytest.raises(measure.MeasureError):
        co.captures(run, VDD, "Q", "rise", 1e-9)


def test_recovery_and_removal_are_taken_on_the_release_of_reset():
    ramp = ramp_time(FAST_SLEW)
    for check in ("recovery", "removal"):
        run, t_clock, _ = co.constraint_run(KIND, CELL, "tt", str(NETLIST), check, "rise", 0.0, ramp, ramp, VDD)
        levels = [v for _, v in run.waves["RESET_B"].points]
        # held low, then released rising through the clock edge
        assert levels[0] == 0.0 and levels[-1] == VDD
        with pytest.raises(VoidPoint, match="release"):
            co.constraint_run(KIND, CELL, "tt", str(NETLIST), check, "fall", 0.0, ramp, ramp, VDD)
    with pytest.raises(VoidPoint, match="no bench"):
        co.constraint_run(KIND, CELL, "tt", str(NETLIST), "skew", "rise", 0.0, ramp, ramp, VDD)


# Transistor level
def test_setup_short_end_is_a_failed_trial_and_long_end_captures(spice):
    ramp = ramp_time(FAST_SLEW)
    span = co.constraint_span(ramp, ramp)
    outcomes = []
    for x in (span, -span):
        run, t_clock, expect = co.constraint_run(KIND, CELL, "tt", str(NETLIST), "setup", "rise", x, ramp, ramp, VDD)
        simulate(run, KIND.outputs)
        outcomes.append(co.captures(run, VDD, "Q", expect, t_clock))
    assert outcomes[0][0] and 0.1e-9 < outcomes[0][1] < 0.3e-9
    assert outcomes[1] == (False, None)


def test_reset_released_early_lets_the_clock_capture_and_late_keeps_q_cleared(spice):
    ramp = ramp_time(FAST_SLEW)
    span = co.constraint_span(ramp, ramp)
    run, t_clock, expect = co.constraint_run(KIND, CELL, "tt", str(NETLIST), "recovery", "rise", span, ramp, ramp, VDD)
    simulate(run, KIND.outputs)
    assert expect == "rise" and co.captures(run, VDD, "Q", expect, t_clock)[0]
    run, t_clock, expect = co.constraint_run(KIND, CELL, "tt", str(NETLIST), "removal", "rise", -span, ramp, ramp, VDD)
    simulate(run, KIND.outputs)
    assert expect is None and not co.holds(run, VDD, "Q", 0.0, after=t_clock - ramp)


def test_a_removal_trial_holds_q_cleared_when_reset_lets_go_late_and_fails_early(spice):
    ramp = ramp_time(FAST_SLEW)
    span = co.constraint_span(ramp, ramp)
    state = co.scan_states(KIND, "RESET_B")[0]
    outcomes = {x: co.constraint_trial(KIND, CELL, "tt", str(NETLIST), "removal", "rise", x, ramp, ramp, VDD,
                                       "RESET_B", state, None)[:2]
                for x in (span, -span)}
    assert outcomes == {span: (True, None), -span: (False, None)}


def test_a_setup_search_at_the_fastest_slews_ends_within_half_a_picosecond(spice):
    found = co.constraint(CELL, "tt", str(NETLIST), "setup", "rise", FAST_SLEW, FAST_SLEW)
    assert found.interval <= co.GRID_RESOLUTION <= 1e-12
    # the committed table holds about 168 ps here; a lost factor or swapped sense would show
    assert 100e-12 < found.value < 250e-12
    seeded = co.constraint(CELL, "tt", str(NETLIST), "setup", "rise", FAST_SLEW, FAST_SLEW, guess=found.value + 20e-12)
    assert seeded.value == pytest.approx(found.value, abs=co.GRID_RESOLUTION)
    assert seeded.runs < found.runs


def test_a_data_glitch_across_the_clock_edge_is_captured(spice):
    # The case that a glitch table taken per clock phase misses: 200 ps of D high, ending
    # at the rising edge, is stored, while the same glitch 200 ps earlier is not.
    fast = ramp_time(FAST_SLEW)
    final = {}
    for end in (1.8e-9, 2.0e-9):
        waves = {"CLK": Wave(0.0).ramp(2.0e-9, VDD, fast),
                 "D": Wave(0.0).pulse(end - 0.2e-9, 0.2e-9, VDD, fast),
                 "RESET_B": Wave(0.0).ramp(0.1e-9, VDD, fast)}
        run = Run(CELL, "tt", str(NETLIST), waves, {"Q": 1e-15, "Q_N": 1e-15}, 4e-9, 10e-12, bench="glitch")
        final[end] = voltage(simulate(run, KIND.outputs), "Q")[-1]
    assert final[1.8e-9] == pytest.approx(0.0, abs=0.05)
    assert final[2.0e-9] == pytest.approx(VDD, abs=0.05)


def wave_run(run, pins, points=20001):
    """The run's input waves sampled as an ideal source gives them, with no simulation."""
    time = np.linspace(0.0, run.stop, points)
    run.time = time
    run.vectors = {f"v({pin.lower()})": np.interp(time, *zip(*run.waves[pin].points)) for pin in pins}
    return run


@pytest.mark.parametrize("slew_clock", [FAST_SLEW, 1.72965, 1.8852, 2.5074])
@pytest.mark.parametrize("check", ["setup", "hold"])
def test_the_capturing_clock_edge_is_timed_at_every_clock_slew(check, slew_clock):
    # a slow clock ramp reaches back past the edge that stored the first bit
    ramp_pin, ramp_clock = ramp_time(FAST_SLEW), ramp_time(slew_clock)
    run, t_clock, _ = co.constraint_run(KIND, CELL, "tt", str(NETLIST), check, "rise", 0.0, ramp_pin, ramp_clock, VDD)
    if slew_clock == 2.5074:
        assert t_clock - ramp_clock < run.waves["CLK"].points[1][0]
    wave_run(run, ["CLK"])
    assert co.clock_time(run, KIND, VDD, t_clock, ramp_clock) == pytest.approx(t_clock, abs=run.stop / 20000)


# The scan flip-flop's benches, from their waves
SCAN_CHECKS = [("setup", "rise", "D"), ("hold", "fall", "D"), ("setup", "rise", "SCD"), ("hold", "fall", "SCD"),
               ("setup", "rise", "SCE"), ("hold", "rise", "SCE"), ("recovery", "rise", "RESET_B"),
               ("removal", "rise", "RESET_B"), ("recovery", "rise", "SET_B"), ("removal", "rise", "SET_B")]


def scan_run(check, edge, pin, state=None):
    """The waves of a scan cell trial at the fastest slews, with the edge it expects."""
    ramp = ramp_time(FAST_SLEW)
    run, _, expect = co.constraint_run(SCAN, SCAN_CELL, "tt", SCAN_NETLIST, check, edge, 0.0, ramp, ramp, VDD, pin,
                                       state)
    return run, expect


@pytest.mark.parametrize("check, edge, pin", SCAN_CHECKS)
def test_every_input_of_the_scan_cell_has_a_wave(check, edge, pin):
    for state in co.scan_states(SCAN, pin):
        run, _ = scan_run(check, edge, pin, state)
        assert set(run.waves) == set(SCAN.inputs)
        for other, level in state.items():
            assert run.waves[other].points == [(0.0, VDD * level)]


def test_a_pulse_on_the_scan_cell_drives_every_input_and_the_plain_flip_flop_only_its_own():
    ramp = ramp_time(FAST_SLEW)
    run, _, expect = co.pulse_run(SCAN, SCAN_CELL, "tt", SCAN_NETLIST, "SET_B", "low", ramp, ramp, 0, VDD)
    assert set(run.waves) == set(SCAN.inputs) and expect == "rise"
    assert run.waves["D"].points == [(0.0, 0.0)] and run.waves["RESET_B"].level == VDD
    run, _, expect = co.pulse_run(SCAN, SCAN_CELL, "tt", SCAN_NETLIST, "RESET_B", "low", ramp, ramp, 0, VDD)
    assert run.waves["SET_B"].points == [(0.0, VDD)] and expect == "fall"
    run, _, _ = co.constraint_run(KIND, CELL, "tt", str(NETLIST), "setup", "rise", 0.0, ramp, ramp, VDD)
    assert set(run.waves) == {"CLK", "D", "RESET_B"}


def test_the_expected_edge_follows_the_captured_bit_not_the_pin():
    def expected(check, edge, pin, state=None):
        return scan_run(check, edge, pin, state)[1]

    # SCE rising hands the flip-flop from D to SCD
    assert expected("setup", "rise", "SCE", {"D": 0, "SCD": 1}) == "rise"
    assert expected("setup", "rise", "SCE", {"D": 1, "SCD": 0}) == "fall"
    assert expected("hold", "rise", "SCE", {"D": 0, "SCD": 1}) == "fall"
    assert expected("hold", "rise", "SCE", {"D": 1, "SCD": 0}) == "rise"
    assert expected("setup", "fall", "SCD") == "fall"
    assert expected("recovery", "rise", "SET_B") == "fall"
    assert expected("recovery", "rise", "RESET_B") == "rise"
    assert expected("removal", "rise", "SET_B") is None
    run, _ = scan_run("recovery", "rise", "SET_B")
    # the preset is released into D low, with the clear held off
    assert run.waves["D"].points == [(0.0, 0.0)] and run.waves["RESET_B"].points == [(0.0, VDD)]
    assert run.waves["SET_B"].points[0][1] == 0.0 and run.waves["SET_B"].level == VDD


def test_a_scan_state_in_which_the_pin_moves_no_bit_is_void():
    with pytest.raises(VoidPoint, match="moves no bit"):
        scan_run("setup", "rise", "SCE", {"D": 1, "SCD": 1})
    # scan on with SCD high, the bit that SET_B forces anyway
    with pytest.raises(VoidPoint, match="forces"):
        scan_run("recovery", "rise", "SET_B", {"SCE": 1, "SCD": 1})


def test_a_pin_that_is_not_an_input_or_has_no_such_check_fails():
    with pytest.raises(VoidPoint, match="not an input"):
        co.constraint(CELL, "tt", str(NETLIST), "setup", "rise", FAST_SLEW, FAST_SLEW, pin="SCE")
    with pytest.raises(VoidPoint, match="not an input"):
        co.constraint(SCAN_CELL, "tt", SCAN_NETLIST, "hold", "rise", FAST_SLEW, FAST_SLEW, pin="Q")
    with pytest.raises(VoidPoint, match="not an input"):
        co.pulse_width(CELL, "tt", str(NETLIST), "SET_B", "low", FAST_SLEW)
    with pytest.raises(VoidPoint, match="no recovery bench for SCE"):
        co.constraint(SCAN_CELL, "tt", SCAN_NETLIST, "recovery", "rise", FAST_SLEW, FAST_SLEW, pin="SCE")
    with pytest.raises(VoidPoint, match="no setup bench for SET_B"):
        co.constraint(SCAN_CELL, "tt", SCAN_NETLIST, "setup", "rise", FAST_SLEW, FAST_SLEW, pin="SET_B")
    with pytest.raises(VoidPoint, match="no pulse width of SCE low"):
        co.pulse_width(SCAN_CELL, "tt", SCAN_NETLIST, "SCE", "low", FAST_SLEW)
    with pytest.raises(VoidPoint, match="no pulse width of SET_B high"):
        co.pulse_width(SCAN_CELL, "tt", SCAN_NETLIST, "SET_B", "high", FAST_SLEW)


@pytest.mark.parametrize("check", ["setup", "hold"])
def test_the_sce_search_takes_the_greater_of_its_scan_states_in_either_order(check, monkeypatch):
    pair = (Edge(-30e-12, 0.3e-12, 14), Edge(12e-12, 0.4e-12, 16))
    for edges in (pair, pair[::-1]):
        searched = []

        def stub(outcome, where, lower, upper, guess, resolution, pushout, within=None, reference=None,
                 holding=False):
            searched.append((where, guess, within))
            return edges[len(searched) - 1]

        monkeypatch.setattr(co, "search_edge", stub)
        found = co.constraint(SCAN_CELL, "tt", SCAN_NETLIST, check, "rise", FAST_SLEW, FAST_SLEW, pin="SCE")
        assert found == Edge(12e-12, 0.4e-12, 30)
        assert "D at 0, SCD at 1" in searched[0][0] and "D at 1, SCD at 0" in searched[1][0]
        # a check between the grid checks both scan states against the same table value
        searched.clear()
        co.constraint(SCAN_CELL, "tt", SCAN_NETLIST, check, "rise", FAST_SLEW, FAST_SLEW, 10e-12, pin="SCE", within=0.5)
        assert [entry[1:] for entry in searched] == [(10e-12, 0.5), (10e-12, 0.5)]


# The scan flip-flop at transistor level
def direct(trial, long_end, offsets):
    """Trials run on their own, each against the reference delay that a search takes at the long end."""
    passed, delay, _ = trial(long_end, None, co.SEARCH_REACH)
    assert passed
    latest = None if delay is None else co.PUSHOUT.latest(delay)
    return [trial(x, latest, co.SEARCH_REACH)[0] for x in offsets]


def short_of(value):
    return value - 0.3 * abs(value)


@pytest.mark.parametrize("check, edge, pin", [("setup", "rise", "SCD"), ("setup", "rise", "SCE"),
                                               ("hold", "rise", "SCE"), ("recovery", "rise", "SET_B"),
                                               ("removal", "rise", "SET_B")])
def test_a_scan_cell_value_passes_and_a_trial_30_percent_short_of_it_fails(spice, check, edge, pin):
    found = co.constraint(SCAN_CELL, "tt", SCAN_NETLIST, check, edge, FAST_SLEW, FAST_SLEW, pin=pin)
    assert found.interval <= co.GRID_RESOLUTION
    ramp = ramp_time(FAST_SLEW)
    outcomes = []
    for state in co.scan_states(SCAN, pin):
        def trial(x, latest, reach, state=state):
            return co.constraint_trial(SCAN, SCAN_CELL, "tt", SCAN_NETLIST, check, edge, x, ramp, ramp, VDD, pin,
                                       state, latest, reach)

        outcomes.append(direct(trial, co.constraint_span(ramp, ramp), [found.value, short_of(found.value)]))
    # at its value every scan state passes, and 30% short the one that set it fails
    assert all(passed for passed, _ in outcomes)
    assert not all(short for _, short in outcomes)


def test_a_set_pulse_passes_at_its_width_and_fails_30_percent_short(spice):
    found = co.pulse_width(SCAN_CELL, "tt", SCAN_NETLIST, "SET_B", "low", FAST_SLEW)
    assert found.interval <= co.GRID_RESOLUTION
    ramp = ramp_time(FAST_SLEW)

    def trial(width, latest, reach):
        return co.pulse_trial(SCAN, SCAN_CELL, "tt", SCAN_NETLIST, "SET_B", "low", width, ramp, 0, VDD, latest, reach)

    assert direct(trial, ramp + 2.0e-9, [found.value, short_of(found.value)]) == [True, False]


def test_a_scan_cell_search_on_a_missing_or_foreign_netlist_fails(spice, tmp_path):
    with pytest.raises(FileNotFoundError):
        co.constraint(SCAN_CELL, "tt", str(tmp_path / "missing.spice"), "setup", "rise", FAST_SLEW, FAST_SLEW,
                      pin="SCD")
    with pytest.raises(VoidPoint, match="no subcircuit"):
        co.pulse_width(SCAN_CELL, "tt", str(NETLIST), "SET_B", "low", FAST_SLEW)


# References and the reach of a search
def reach(rest, **edges):
    return Reach(rest, tuple(sorted(((pin, 0), value) for pin, value in edges.items())))


def test_two_references_share_at_a_tenth_of_a_picosecond_apart_and_not_just_past_it():
    near = (co.Reference(300.0e-12, reach(50e-12, CLK=0.40e-9)), co.Reference(300.1e-12, reach(50e-12, CLK=0.42e-9)))
    past = (co.Reference(300.0e-12, reach(50e-12, CLK=0.40e-9)),
            co.Reference(300.1001e-12, reach(50e-12, CLK=0.42e-9)))
    for first, second in (near, near[::-1]):
        # the earlier delay and the longer reach, in either order
        assert co.shared(first, second) == co.Reference(300.0e-12, reach(50e-12, CLK=0.42e-9))
    for first, second in (past, past[::-1]):
        assert co.shared(first, second) is None


def test_holding_references_share_their_longer_reach_and_mixed_or_garbled_ones_fail():
    short, long = reach(50e-12, CLK=0.3e-9), reach(50e-12, CLK=0.35e-9)
    assert co.shared(co.Reference(None, short), co.Reference(None, long)) == co.Reference(None, long)
    assert co.shared(co.Reference(None, long), co.Reference(None, short)) == co.Reference(None, long)
    with pytest.raises(VoidPoint, match="differ in kind"):
        co.shared(co.Reference(None, short), co.Reference(300e-12, short))
    for garbled in (co.Reference(float("nan"), short), co.Reference(300e-12, reach(0.0)),
                    co.Reference(300e-12, reach(50e-12, CLK=float("inf")))):
        with pytest.raises(VoidPoint, match="holds no delay or reach"):
            co.shared(garbled, co.Reference(300e-12, short))


class MadeUpRun:
    def describe(self):
        return "a made-up run"


class Trials:
    """Made-up trials that pass from an edge on, each noting its offset, latest and reach."""

    def __init__(self, edge, delay):
        self.edge, self.delay, self.seen = edge, delay, []

    def __call__(self, x, latest, reach):
        self.seen.append((x, latest, reach))
        return x >= self.edge, self.delay, MadeUpRun()


def test_a_search_takes_its_latest_and_reach_from_the_reference_at_the_long_end():
    trials = Trials(10e-12, 200e-12)
    found = co.search_edge(trials, "made-up setup", -100e-12, 100e-12, None, 0.5e-12, co.PUSHOUT,
                           reach_of=lambda run: reach(50e-12, CLK=0.42e-9))
    assert found.value == pytest.approx(10e-12, abs=0.5e-12)
    assert trials.seen[0] == (100e-12, None, co.REFERENCE_REACH)
    # 10% over 200 ps, and the reach of the reference run for every later trial
    assert all(latest == pytest.approx(220e-12, abs=1e-18) and given == reach(50e-12, CLK=0.42e-9)
               for _, latest, given in trials.seen[1:])
    assert found.runs == len(trials.seen)


def test_a_holding_search_runs_its_reference_at_the_short_end_and_one_that_passes_there_is_void():
    trials = Trials(-30e-12, None)
    found = co.search_edge(trials, "made-up removal", -100e-12, 100e-12, None, 0.5e-12, co.PUSHOUT,
                           holding=True, reach_of=lambda run: reach(50e-12, CLK=0.38e-9))
    assert found.value == pytest.approx(-30e-12, abs=0.5e-12)
    assert trials.seen[0] == (-100e-12, None, co.REFERENCE_REACH)
    assert {entry[1:] for entry in trials.seen[1:]} == {(None, reach(50e-12, CLK=0.38e-9))}
    # the long end runs once as a trial, the short end only as the reference
    assert [x for x, _, _ in trials.seen].count(-100e-12) == 1 and 100e-12 in [x for x, _, _ in trials.seen]
    with pytest.raises(VoidPoint, match="short end"):
        co.search_edge(Trials(-200e-12, None), "made-up removal", -100e-12, 100e-12, None, 0.5e-12, co.PUSHOUT,
                       holding=True, reach_of=lambda run: reach(50e-12, CLK=0.38e-9))


def test_a_shared_reference_takes_the_place_of_the_reference_run():
    trials = Trials(10e-12, 200e-12)
    found = co.search_edge(trials, "made-up setup", -100e-12, 100e-12, None, 0.5e-12, co.PUSHOUT,
                           reference=co.Reference(250e-12, reach(50e-12, CLK=0.45e-9)),
                           reach_of=lambda run: pytest.fail("no run"))
    assert found.value == pytest.approx(10e-12, abs=0.5e-12)
    assert all(latest == pytest.approx(275e-12, abs=1e-18) and given == reach(50e-12, CLK=0.45e-9)
               for _, latest, given in trials.seen)
    # both ends are shown as trials, since no run of this point showed either
    assert trials.seen[0][0] == 100e-12 and trials.seen[1][0] == -100e-12
    assert found.runs == len(trials.seen)


def test_the_reach_of_a_reference_run_on_the_scan_cell_holds_its_late_q_on_the_edges_that_it_answers(spice):
    ramp = ramp_time(FAST_SLEW)
    span = co.constraint_span(ramp, ramp)
    passed, delay, run = co.constraint_trial(SCAN, SCAN_CELL, "tt", SCAN_NETLIST, "setup", "rise", span, ramp, ramp,
                                             VDD, "D", {}, None, co.REFERENCE_REACH)
    assert passed and delay > co.SEARCH_REACH and run.outside is None
    found = co.trial_reach(run)
    # the first clock edge stores the 0 that the clear left, so Q answers only the capturing edge, 0.3 ns late
    assert {edge for edge, _ in found.edges} == {("CLK", 2)}
    assert found.after(("CLK", 2)) / co.REACH_GROWTH > 0.29e-9
    assert found.after(("CLK", 0)) is found.after(("CLK", 1)) is found.after(("RESET_B", 0)) is None
    assert found.rest == co.QUIET_REACH
    again = co.constraint_trial(SCAN, SCAN_CELL, "tt", SCAN_NETLIST, "setup", "rise", span, ramp, ramp, VDD, "D", {},
                                None, found)[2]
    assert again.outside is None and again.windows
    # the quiet edges step coarsely sooner, so the trial takes fewer points than its reference
    assert len(again.time) < len(run.time)


def test_column_references_share_where_the_ends_agree_and_keep_none_where_they_do_not(spice, monkeypatch):
    made = {0.0186: (co.Reference(300.0e-12, reach(50e-12, CLK=0.4e-9)), co.Reference(280.0e-12, reach(50e-12))),
            2.5074: (co.Reference(300.05e-12, reach(50e-12, CLK=0.41e-9)), co.Reference(281.0e-12, reach(50e-12)))}
    asked = []

    def references(cell, corner, netlist, check, edge, slew_pin, slew_clock, pin=None):
        asked.append((slew_pin, slew_clock, pin))
        return made[slew_pin]

    monkeypatch.setattr(co, "references", references)
    found = co.column_references(SCAN_CELL, "tt", SCAN_NETLIST, "setup", "rise", (0.0186, 2.5074), 0.3294, "SCE")
    assert found == (co.Reference(300.0e-12, reach(50e-12, CLK=0.41e-9)), None)
    assert asked == [(0.0186, 0.3294, "SCE"), (2.5074, 0.3294, "SCE")]
