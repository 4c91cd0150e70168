import re
from pathlib import Path

import numpy as np
import pytest

from wisket.cells import benches
from wisket import liberty
from wisket.spice import measure
from wisket.cells.kinds import cell_kind
from wisket.spice.decks import Run, VoidPoint, simulate, voltage
from wisket.spice.stimulus import FAST_SLEW, Wave, max_step, ramp_time

from conftest import NETLIST, NETLISTS, first_crossing

LIBRARY = Path(__file__).resolve().parents[1] / "lib" / "wisket_tt.lib"

CELL = "sg13g2_dfrbp_1"
VDD = 1.2


def flat_run(level, stop=4e-9):
    time = np.linspace(0.0, stop, 401)
    run = Run(CELL, "tt", "none", {}, {}, stop, 1e-12, bench="synthetic")
    run.time, run.vectors = time, {"v(q)": np.full_like(time, level)}
    return run


@pytest.fixture
def kept_runs(spice, monkeypatch):
    """Every run that the benches simulate, kept for the test to read."""
    runs = []
    simulate = benches.simulate

    def keep(run, outputs):
        runs.append(simulate(run, outputs))
        return run

    monkeypatch.setattr(benches, "simulate", keep)
    return runs


def test_clock_to_output_against_the_clock_edge(spice):
    results, runs = benches.clock_arcs(CELL, "tt", str(NETLIST), 0.0186, 0.001)
    assert runs == 1
    # both outputs switch into 1 fF in roughly 0.16 to 0.2 ns; a swapped edge or lost factor would show
    for output in ("Q", "Q_N"):
        for edge in ("rise", "fall"):
            delay, slew = results[f"{output}/cell_{edge}"], results[f"{output}/{edge}_transition"]
            assert 0.1e-9 < delay < 0.25e-9
            assert 10e-12 < slew < 40e-12


def test_a_held_level_just_inside_and_just_past_the_band():
    benches.require_level(flat_run(VDD * 0.901), VDD, "Q", VDD, 1e-9)
    run = flat_run(VDD * 0.899)
    with pytest.raises(VoidPoint, match="holds"):
        benches.require_level(run, VDD, "Q", VDD, 1e-9)
    with pytest.raises(measure.MeasureError):
        benches.require_level(run, VDD, "Q", VDD, 5e-9)


def bumped_run(level, bump, at=2e-9, stop=4e-9):
    run = flat_run(level, stop)
    run.vectors["v(q)"] = run.vectors["v(q)"] + np.interp(run.time, [at - 0.1e-9, at, at + 0.1e-9], [0.0, bump, 0.0])
    return run


def test_a_level_held_from_a_start_just_inside_and_just_past_the_band_either_way():
    for level, sign in ((0.0, 1), (VDD, -1)):
        benches.require_held(bumped_run(level, sign * 0.099 * VDD), VDD, "Q", level, 1e-9)
        with pytest.raises(VoidPoint, match="leaves"):
            benches.require_held(bumped_run(level, sign * 0.101 * VDD), VDD, "Q", level, 1e-9)
    # a bump before the start does not count, and one after it does
    benches.require_held(bumped_run(0.0, 0.5 * VDD, at=1e-9), VDD, "Q", 0.0, 1.2e-9)
    with pytest.raises(VoidPoint, match="leaves"):
        benches.require_held(bumped_run(0.0, 0.5 * VDD, at=1e-9), VDD, "Q", 0.0, 0.95e-9)


def test_a_held_level_past_the_stop_or_on_a_garbled_wave_fails():
    with pytest.raises(measure.MeasureError):
        benches.require_held(flat_run(0.0), VDD, "Q", 0.0, 5e-9)
    garbled = flat_run(0.0)
    garbled.vectors["v(q)"][200] = np.nan
    with pytest.raises(measure.MeasureError):
        benches.require_held(garbled, VDD, "Q", 0.0, 1e-9)


def test_capacitance_from_charge_by_edge_and_sign():
    # 2.4 fC over 1.2 V is 2 fF; the source gives it out on a rise and takes it back on a fall
    assert benches.capacitance_from_charge(-2.4e-15, "rise", VDD) == pytest.approx(2e-15, rel=1e-12, abs=0)
    assert benches.capacitance_from_charge(2.4e-15, "fall", VDD) == pytest.approx(2e-15, rel=1e-12, abs=0)
    for charge, edge in ((2.4e-15, "rise"), (-2.4e-15, "fall"), (0.0, "rise")):
        with pytest.raises(ValueError):
            benches.capacitance_from_charge(charge, edge, VDD)


def test_clock_energy_against_the_supply_integral_of_the_same_run(kept_runs):
    load, slew = 0.3, 0.0966
    results, _ = benches.clock_arcs(CELL, "tt", str(NETLIST), slew, load)
    run = kept_runs[0]
    # the capture of 1, from the start of the clock ramp to the start of its fall
    ramp = slew * 1e-9 / 0.6
    rises = [t for t, v in run.waves["CLK"].points[1:] if v == VDD]
    start, end = rises[0] - ramp, run.waves["CLK"].points[3][0]
    inside = (run.time >= start) & (run.time <= end)
    t, i = run.time[inside], -run.vectors["i(vvdd)"][inside]
    q = run.vectors["v(q)"][inside]
    drawn = VDD * np.sum((i[1:] + i[:-1]) / 2 * np.diff(t))
    # the load still takes charge at the end, which is no leakage
    still = load * 1e-12 * (q[-1] - q[-2]) / (t[-1] - t[-2])
    leaking = VDD * (i[-1] - still) * (t[-1] - t[0])
    stored = load * 1e-12 * VDD * (q[-1] - q[0])
    by_hand = drawn - leaking - stored
    # about 26 fJ against 432 fJ for the load, so a missing C*V^2 or a factor of 2 is far outside 3%
    assert 15e-15 < by_hand < 40e-15
    assert results["Q/rise_power"] == pytest.approx(by_hand, rel=0.03, abs=0)
    assert results["Q_N/fall_power"] == results["Q/rise_power"]


def test_input_energy_takes_the_supply_from_before_the_ramp():
    ramp = ramp_time(benches.PIN_CAP_SLEW)
    window, t_edge = ramp / 2 + 1.0e-9, 1.5e-9
    start = t_edge - ramp / 2
    time = np.linspace(0.0, 4e-9, 40001)
    run = Run(CELL, "tt", "none", {}, {}, 4e-9, 1e-12, bench="synthetic")
    # 2.4 fC into the pin over its ramp, and 2 fC from VDD in the ramp's first 40 ps over 1 uA of leakage
    into_pin = np.where((time >= start) & (time <= start + ramp), -2.4e-15 / ramp, 0.0)
    pulse = np.interp(time, [start + 5e-12, start + 25e-12, start + 45e-12], [0.0, 1e-4, 0.0], left=0.0, right=0.0)
    run.time, run.vectors = time, {"i(vclk)": into_pin, "i(vvdd)": -(1e-6 + pulse)}
    result = benches.input_edges(run, "CLK", VDD, ramp, window, [("rise", t_edge)])
    assert result["rise"] == pytest.approx(2e-15, rel=1e-3, abs=0)
    assert result["rise_power"] == pytest.approx(VDD * 2e-15, rel=1e-3, abs=0)


def test_clear_arcs_against_the_crossings_of_the_same_run(kept_runs):
    results, _ = benches.clear_arc(CELL, "tt", str(NETLIST), 0.0966, 0.0234, clock_level=0, data_level=0)
    run = kept_runs[0]
    t, reset = run.time, run.vectors["v(reset_b)"]
    t_ramp = run.waves["RESET_B"].points[-2][0]
    t_clear = first_crossing(t, reset, VDD / 2, False, after=t_ramp)
    # Q held at 1 falls and Q_N rises, each timed from the same RESET_B edge
    assert {key.split("/")[1] for key in results} == {"cell_fall", "fall_transition", "fall_power",
                                                      "cell_rise", "rise_transition", "rise_power"}
    for output, rising in (("Q", False), ("Q_N", True)):
        edge = "rise" if rising else "fall"
        wave = run.vectors[f"v({output.lower()})"]
        t_out = first_crossing(t, wave, VDD / 2, rising, after=t_clear)
        low, high = (first_crossing(t, wave, VDD * share, rising, after=t_ramp) for share in (0.2, 0.8))
        assert results[f"{output}/cell_{edge}"] == pytest.approx(t_out - t_clear, abs=0.05e-12)
        assert results[f"{output}/{edge}_transition"] == pytest.approx(abs(high - low), abs=0.05e-12)
        # the library holds about 0.32 ns here, in the slowest side state
        assert 0.2e-9 < t_out - t_clear < 0.45e-9


def test_the_preset_arc_against_a_run_that_asserts_set_b(spice):
    scan, slew, load = "sg13g2_sdfbbp_1", 0.0966, 0.0234
    netlist = str(NETLISTS[scan])
    results, _ = benches.preset_arc(scan, "tt", netlist, slew, load, clock_level=0, data_level=0)
    # a run of our own: a clock edge stores 0 with RESET_B high throughout, then SET_B falls
    ramp, fast = ramp_time(slew), ramp_time(FAST_SLEW)
    t_set = 2.0e-9
    waves = {"CLK": Wave(0.0).ramp(0.3e-9, VDD, fast).ramp(0.8e-9, 0.0, fast), "D": Wave(0.0), "SCD": Wave(0.0),
             "SCE": Wave(0.0), "RESET_B": Wave(VDD), "SET_B": Wave(VDD).ramp(t_set, 0.0, ramp)}
    run = Run(scan, "tt", netlist, waves, {"Q": load * 1e-12, "Q_N": load * 1e-12}, t_set + 1.5e-9, max_step(ramp),
              bench="own_preset")
    simulate(run, cell_kind(scan).outputs)
    t = run.time
    t_preset = first_crossing(t, voltage(run, "SET_B"), VDD / 2, False, after=t_set - ramp)
    # Q stored low rises and Q_N falls
    assert sorted(results) == ["Q/cell_rise", "Q/rise_power", "Q/rise_transition",
                               "Q_N/cell_fall", "Q_N/fall_power", "Q_N/fall_transition"]
    for output, rising in (("Q", True), ("Q_N", False)):
        edge = "rise" if rising else "fall"
        wave = voltage(run, output)
        assert measure.value_at(t, wave, t_set - ramp) == pytest.approx(0.0 if rising else VDD, abs=0.05 * VDD)
        t_out = first_crossing(t, wave, VDD / 2, rising, after=t_preset)
        low, high = (first_crossing(t, wave, VDD * share, rising, after=t_preset - ramp) for share in (0.2, 0.8))
        assert results[f"{output}/cell_{edge}"] == pytest.approx(t_out - t_preset, rel=0, abs=0.5e-12)
        assert results[f"{output}/{edge}_transition"] == pytest.approx(abs(high - low), rel=0, abs=0.5e-12)


def test_clear_and_preset_together_as_the_library_writes_them(spice):
    scan = "sg13g2_sdfbbp_1"
    levels, runs = benches.both_forced(scan, "tt", str(NETLISTS[scan]))
    assert runs == 1
    group = liberty.cell_group(LIBRARY.read_text(), scan)
    written = dict(re.findall(r'(clear_preset_var[12]) : "(\w)";', group))
    assert written == {"clear_preset_var1": levels["Q"], "clear_preset_var2": levels["Q_N"]}
    # the outputs of this netlist stand apart, so the run cannot have read one rail twice
    assert levels["Q"] != levels["Q_N"]


def test_clear_and_preset_need_a_preset_pin(spice):
    with pytest.raises(VoidPoint, match="no preset pin"):
        benches.both_forced(CELL, "tt", str(NETLIST))


def held_at(q, q_n):
    def simulate(run, outputs):
        run.time = np.linspace(0.0, run.stop, 101)
        run.vectors = {"v(q)": np.full(101, q), "v(q_n)": np.full(101, q_n)}
        return run
    return simulate


def test_an_output_between_the_rails_with_both_forced_voids(spice, monkeypatch):
    monkeypatch.setattr(benches, "simulate", held_at(VDD / 2, VDD / 2))
    with pytest.raises(VoidPoint, match="at neither rail"):
        benches.both_forced("sg13g2_sdfbbp_1", "tt", "netlist")


def test_both_forced_levels_just_inside_and_just_past_the_band(spice, monkeypatch):
    # 10% of VDD from a rail reads as that rail, and the outputs may stand either way round
    for q, q_n, expected in ((0.901 * VDD, 0.099 * VDD, {"Q": "H", "Q_N": "L"}),
                             (0.099 * VDD, 0.901 * VDD, {"Q": "L", "Q_N": "H"})):
        monkeypatch.setattr(benches, "simulate", held_at(q, q_n))
        assert benches.both_forced("sg13g2_sdfbbp_1", "tt", "netlist")[0] == expected
    for q, q_n in ((0.899 * VDD, 0.0), (VDD, 0.101 * VDD)):
        monkeypatch.setattr(benches, "simulate", held_at(q, q_n))
        with pytest.raises(VoidPoint, match="at neither rail"):
            benches.both_forced("sg13g2_sdfbbp_1", "tt", "netlist")
