import re
import shutil

import numpy as np
import pytest

from wisket.cells import benches, latch_benches
from wisket.cells.kinds import Latch, cell_kind
from wisket.nets import case as cases
from wisket.nets import playback
from wisket.nets.playback import VoidPlayback

from conftest import CASES, FIXTURES, first_crossing

VDD = 1.2
EDGES = ("rise", "fall")
# a latch driver opened by GATE_N falling, with a near receiver on a stub and a far one at the end of the trunk
CASE = CASES / "metal2_min_whole"
DRIVER, NEAR, FAR = "victim_driver:Q", "victim_receiver_1:GATE_N", "victim_receiver_2:GATE_N"
# one committed case for each driver cell
DRIVEN = {
    "sg13g2_dfrbp_1": "metal2_min_far",
    "sg13g2_dfrbp_2": "metal2_min_near",
    "sg13g2_dlhq_1": "metal3_min_near",
    "sg13g2_dllrq_1": "metal2_min_whole",
    "sg13g2_sdfbbp_1": "metal2_double_near",
}


def kept_run(folder, level=0):
    """A case's run, with the deck and the waves it was measured on."""
    kept = {}
    transient = playback.run_transient

    def keep(session, deck, names):
        kept["deck"] = deck
        kept["times"], kept["vectors"] = transient(session, deck, names)
        return kept["times"], kept["vectors"]

    with pytest.MonkeyPatch.context() as patch:
        patch.setattr(playback, "run_transient", keep)
        result = playback.play(folder, FIXTURES, level)
    return result, kept["deck"], kept["times"], kept["vectors"]


@pytest.fixture(scope="module")
def played(spice):
    return kept_run(CASE)


def case_copy(tmp_path, name="metal2_min_whole"):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def bumped(times, wave, at, height):
    """A wave with a triangle of the given height added, peaking on the sample nearest to at."""
    peak = times[np.argmin(np.abs(times - at))]
    return wave + np.interp(times, [peak - 0.1e-9, peak, peak + 0.1e-9], [0.0, height, 0.0])


def held_at(times, wave, at, level):
    """A wave set to a level for 50 ps either side of a time."""
    changed = wave.copy()
    changed[np.abs(times - at) <= 50e-12] = level
    return changed


# the driver alone against its bench

@pytest.mark.parametrize("cell", sorted(DRIVEN))
def test_a_driver_into_its_lumped_net_matches_its_bench(spice, cell):
    folder = CASES / DRIVEN[cell]
    slew = playback.clock_slew(folder, folder.name)
    assert slew == 0.0966
    result = playback.play(folder, FIXTURES, lumped=True, every_output=True)
    assert result.driver == cell
    assert result.nodes == [DRIVER]
    bench = latch_benches.gate_arcs if isinstance(cell_kind(cell), Latch) else benches.clock_arcs
    arcs, _ = bench(cell, "tt", str(FIXTURES / f"{cell}.spice"), slew, result.lumped * 1e12)
    for edge in EDGES:
        assert result.delay[(DRIVER, edge)] == pytest.approx(arcs[f"Q/cell_{edge}"], rel=0, abs=0.5e-12)
        assert result.slew[(DRIVER, edge)] == pytest.approx(arcs[f"Q/{edge}_transition"], rel=0, abs=0.5e-12)
    # rise and fall lie further apart than the bound, so a swap would fail above
    assert abs(arcs["Q/cell_rise"] - arcs["Q/cell_fall"]) > 2e-12
    assert abs(arcs["Q/rise_transition"] - arcs["Q/fall_transition"]) > 2e-12


def test_the_lumped_load_is_the_victims_wire_its_coupling_and_its_pins():
    case = cases.read(CASE / "case.toml")
    totals = cases.wire_totals(case, case.corner)
    hand = totals["victim"] + totals["coupling"] + sum(receiver.capacitance for receiver in case.receivers)
    assert playback.net_capacitance(case, CASE / "net.sp") == pytest.approx(hand, rel=0.01, abs=0)
    assert playback.plan(CASE, FIXTURES, lumped=True).lumped == pytest.approx(67.43e-15, rel=0, abs=0.01e-15)


# the committed case

def test_receivers_arrive_after_the_driver_and_the_far_one_last(played):
    result = played[0]
    assert result.nodes == [DRIVER, NEAR, FAR]
    for edge in EDGES:
        assert result.delay[(NEAR, edge)] > result.delay[(DRIVER, edge)]
        assert result.delay[(FAR, edge)] > result.delay[(NEAR, edge)]
    for node in result.nodes:
        assert abs(result.delay[(node, "rise")] - result.delay[(node, "fall")]) > 50e-12
        assert abs(result.slew[(node, "rise")] - result.slew[(node, "fall")]) > 50e-12


def test_the_wire_adds_its_elmore_delay_with_the_quiet_coupling_counted_once(played):
    """Q's edge is a hundred times slower than the line, so each receiver lags Q by about its Elmore delay.

    Coupling grounded at 0 or 2 gives 0.4 and 2.6 ps to the near receiver and
    0.8 and 5.8 ps to the far one, where 1 gives 1.5 and 3.3 ps.
    """
    result = played[0]
    case = cases.read(CASE / "case.toml")
    pair = cases.build(case)
    elmore = cases.elmore(pair.victim, {r.node: r.capacitance for r in case.receivers}, pair.coupling, 1.0)
    for node in (NEAR, FAR):
        for edge in EDGES:
            lag = result.delay[(node, edge)] - result.delay[(DRIVER, edge)]
            assert lag == pytest.approx(elmore[node], rel=0.1, abs=0)


def test_q_is_low_before_the_rising_launch_and_high_before_the_falling_one(played):
    result, deck, times, vectors = played
    gate, q, far = (vectors[f"v({node})"] for node in ("victim_driver_gate_n", "victim_driver_q",
                                                        "victim_receiver_2_gate_n"))
    # GATE_N rests high with the latch shut, and each launch is its falling edge
    assert gate[0] == pytest.approx(VDD, rel=0, abs=1e-9)
    first = first_crossing(times, gate, VDD / 2, False, 0.0)
    second = first_crossing(times, gate, VDD / 2, False, first + 0.5e-9)
    assert np.interp(first, times, q) < 0.1 * VDD
    assert np.interp(second, times, q) > 0.9 * VDD
    assert first == pytest.approx(deck.launches[0][0], rel=0, abs=1e-15)
    assert second == pytest.approx(deck.launches[1][0], rel=0, abs=1e-15)
    for launch, rising, edge in ((first, True, "rise"), (second, False, "fall")):
        arrival = first_crossing(times, far, VDD / 2, rising, launch)
        assert result.delay[(FAR, edge)] == pytest.approx(arrival - launch, rel=0, abs=1e-15)


def test_the_aggressor_held_high_moves_the_receivers(spice):
    folder = CASES / "metal4_double_far"
    low, _, _, _ = kept_run(folder, 0)
    high, deck, times, vectors = kept_run(folder, 1)
    for _, node in deck.quiet:
        assert np.median(vectors[f"v({node})".lower()]) == pytest.approx(VDD, rel=0, abs=0.01)
    far = "victim_receiver_2:SCE"
    for edge in EDGES:
        assert abs(high.delay[(far, edge)] - low.delay[(far, edge)]) > 2e-12


# limits of a run, on the committed case's waves

def test_a_node_just_inside_and_just_past_its_rail_as_a_launch_begins(played):
    _, deck, times, vectors = played
    begin = deck.launches[1][0] - deck.ramp / 2
    for level, fails in ((0.901 * VDD, False), (0.899 * VDD, True)):
        changed = dict(vectors, **{"v(victim_receiver_2_gate_n)": held_at(times, vectors["v(victim_receiver_2_gate_n)"],
                                                                         begin, level)})
        if fails:
            with pytest.raises(VoidPlayback, match="metal2_min_whole.*victim_receiver_2:GATE_N lies at 1.079 V"):
                playback.timing(deck, times, changed)
        else:
            playback.timing(deck, times, changed)
    # Q itself before the rising launch
    begin = deck.launches[0][0] - deck.ramp / 2
    changed = dict(vectors, **{"v(victim_driver_q)": held_at(times, vectors["v(victim_driver_q)"], begin,
                                                             0.101 * VDD)})
    with pytest.raises(VoidPlayback, match="victim_driver:Q lies at 0.121 V as launch 1 begins"):
        playback.timing(deck, times, changed)


def test_a_node_just_inside_and_just_past_its_rail_at_the_stop(played):
    _, deck, times, vectors = played
    for level, fails in ((0.099 * VDD, False), (0.101 * VDD, True)):
        wave = vectors["v(victim_receiver_1_gate_n)"].copy()
        wave[-3:] = level
        changed = dict(vectors, **{"v(victim_receiver_1_gate_n)": wave})
        if fails:
            with pytest.raises(VoidPlayback, match="victim_receiver_1:GATE_N lies at 0.121 V at the stop"):
                playback.timing(deck, times, changed)
        else:
            playback.timing(deck, times, changed)


@pytest.mark.parametrize("node", ["aggressor_driver_q", "aggressor_receiver_d"])
def test_an_aggressor_just_inside_and_just_past_a_tenth_of_vdd_as_a_launch_begins_or_at_the_stop(played, node):
    _, deck, times, vectors = played
    name = f"v({node})"
    begin = deck.launches[1][0] - deck.ramp / 2
    for sign in (1, -1):
        playback.timing(deck, times, dict(vectors, **{name: held_at(times, vectors[name], begin, sign * 0.099 * VDD)}))
        past = dict(vectors, **{name: held_at(times, vectors[name], begin, sign * 0.101 * VDD)})
        shown = re.escape(f"lies at {sign * 0.121:.3f} V as launch 2 begins")
        with pytest.raises(VoidPlayback, match=f"aggressor held at 0: the aggressor at .* {shown}"):
            playback.timing(deck, times, past)
    wave = vectors[name].copy()
    wave[-3:] = 0.101 * VDD
    with pytest.raises(VoidPlayback, match="lies at 0.121 V at the stop"):
        playback.timing(deck, times, dict(vectors, **{name: wave}))


def test_an_aggressor_glitch_while_the_victim_switches_stands(played):
    _, deck, times, vectors = played
    name = "v(aggressor_receiver_d)"
    # 0.36 V either way, 0.2 ns after the first launch, as the coupled nets give
    for height in (0.3 * VDD, -0.3 * VDD):
        playback.timing(deck, times, dict(vectors, **{name: bumped(times, vectors[name], deck.launches[0][0] + 0.2e-9,
                                                                    height)}))


@pytest.mark.parametrize("floor, what", [(0.55, "half"), (0.3, "its 20% level")])
def test_a_receiver_that_never_falls_through_voids_the_run(played, monkeypatch, floor, what):
    _, deck, times, vectors = played
    later = times > deck.launches[1][0]
    wave = vectors["v(victim_receiver_2_gate_n)"].copy()
    wave[later] = np.maximum(wave[later], floor * VDD)
    changed = dict(vectors, **{"v(victim_receiver_2_gate_n)": wave})
    monkeypatch.setattr(playback, "run_transient", lambda session, deck, names: (times, changed))
    with pytest.raises(VoidPlayback, match="case metal2_min_whole .*victim_receiver_2:GATE_N has no whole fall edge "
                                           "after launch 2"):
        playback.play(CASE, FIXTURES)


def test_a_clock_that_never_launches_voids_the_run(played, monkeypatch):
    _, deck, times, vectors = played
    changed = dict(vectors, **{"v(victim_driver_gate_n)": np.full_like(times, VDD)})
    monkeypatch.setattr(playback, "run_transient", lambda session, deck, names: (times, changed))
    with pytest.raises(VoidPlayback, match="case metal2_min_whole .*no fall crossing for launch 1"):
        playback.play(CASE, FIXTURES)


def test_a_missing_or_garbled_wave_voids_the_run(played):
    _, deck, times, vectors = played
    missing = {name: wave for name, wave in vectors.items() if name != "v(aggressor_receiver_d)"}
    with pytest.raises(VoidPlayback, match="metal2_min_whole.*no vector v\\(aggressor_receiver_d\\)"):
        playback.timing(deck, times, missing)
    wave = vectors["v(victim_driver_q)"].copy()
    wave[len(wave) // 2] = np.nan
    with pytest.raises(VoidPlayback, match="metal2_min_whole.*NaN"):
        playback.timing(deck, times, dict(vectors, **{"v(victim_driver_q)": wave}))


# cases that cannot be built

def test_a_case_without_its_net_fails(tmp_path):
    folder = case_copy(tmp_path)
    (folder / "net.sp").unlink()
    with pytest.raises(VoidPlayback, match="case metal2_min_whole: .*net.sp is missing"):
        playback.play(folder, FIXTURES)


def test_a_receiver_pin_that_net_sp_lacks_fails(tmp_path):
    folder = case_copy(tmp_path)
    text = (folder / "case.toml").read_text()
    (folder / "case.toml").write_text(text.replace('pin = "GATE_N"', 'pin = "D"', 1))
    with pytest.raises(VoidPlayback, match="case metal2_min_whole: .*lacks victim_receiver_1_D"):
        playback.play(folder, FIXTURES)


def test_a_receiver_pin_that_its_cell_lacks_fails(tmp_path):
    folder = case_copy(tmp_path)
    text = (folder / "case.toml").read_text()
    (folder / "case.toml").write_text(text.replace('pin = "GATE_N"', 'pin = "SCE"', 1))
    net = (folder / "net.sp").read_text()
    (folder / "net.sp").write_text(net.replace("victim_receiver_1_GATE_N", "victim_receiver_1_SCE"))
    with pytest.raises(VoidPlayback, match="case metal2_min_whole: SCE of victim_receiver_1 is not an input of "
                                           "sg13g2_dllrq_1"):
        playback.play(folder, FIXTURES)


def test_a_cell_netlist_without_the_clock_pin_fails(tmp_path):
    netlists = tmp_path / "netlists"
    shutil.copytree(FIXTURES, netlists)
    path = netlists / "sg13g2_dllrq_1.spice"
    path.write_text(path.read_text().replace(".subckt sg13g2_dllrq_1 Q D GATE_N RESET_B VDD VSS",
                                             ".subckt sg13g2_dllrq_1 Q D RESET_B VDD VSS"))
    with pytest.raises(VoidPlayback, match="case metal2_min_whole: .* no pin GATE_N"):
        playback.play(CASE, netlists)


def test_a_clock_slew_that_top_sdc_does_not_give_once_fails(tmp_path):
    folder = case_copy(tmp_path)
    sdc = folder / "top.sdc"
    text = sdc.read_text()
    for changed, message in ((text.replace("set_input_transition 0.0966", "set_input_transition fast"), "no number"),
                             (text + "set_input_transition 0.2 [all_inputs]\n", "2 set_input_transition lines"),
                             (text.replace("set_input_transition", "set_load"), "0 set_input_transition lines"),
                             (text.replace("set_input_transition 0.0966", "set_input_transition 0"),
                              "input transition of 0.0 ns")):
        sdc.write_text(changed)
        with pytest.raises(VoidPlayback, match=f"case metal2_min_whole: .*{message}"):
            playback.plan(folder, FIXTURES)
    sdc.unlink()
    with pytest.raises(VoidPlayback, match="case metal2_min_whole: cannot read .*top.sdc"):
        playback.plan(folder, FIXTURES)


def test_an_aggressor_level_other_than_0_or_1_and_a_loaded_path_fail():
    for level in (2, -1, 0.5, "0"):
        with pytest.raises(VoidPlayback, match="held at 0 or 1"):
            playback.plan(CASE, FIXTURES, level)
    with pytest.raises(VoidPlayback, match="only a lumped driver"):
        playback.plan(CASE, FIXTURES, every_output=True)


# resting states

def test_the_stored_bit_follows_clear_preset_scan_and_data():
    flop, scan, latch = (cell_kind(cell) for cell in ("sg13g2_dfrbp_1", "sg13g2_sdfbbp_1", "sg13g2_dllrq_1"))
    assert playback.stored_bit(flop, {"CLK": 0, "D": 1, "RESET_B": 1}) == 1
    assert playback.stored_bit(flop, {"CLK": 0, "D": 1, "RESET_B": 0}) == 0
    levels = {"CLK": 0, "D": 0, "RESET_B": 1, "SET_B": 1, "SCE": 1, "SCD": 1}
    assert playback.stored_bit(scan, levels) == 1
    assert playback.stored_bit(scan, dict(levels, SCE=0)) == 0
    assert playback.stored_bit(scan, dict(levels, SCE=0, SET_B=0)) == 1
    with pytest.raises(VoidPlayback, match="clear and preset both asserted"):
        playback.stored_bit(scan, dict(levels, SET_B=0, RESET_B=0))
    assert playback.stored_bit(latch, {"GATE_N": 1, "D": 1, "RESET_B": 1}) == 1
    assert playback.stored_bit(latch, {"GATE_N": 1, "D": 1, "RESET_B": 0}) == 0


def test_the_inner_nodes_of_a_cell_and_a_line_that_does_not_parse(tmp_path):
    nodes = playback.inner_nodes(FIXTURES / "sg13g2_dfrbp_1.spice", "sg13g2_dfrbp_1")
    assert nodes == ("clkneg", "clkpos", "db", *sorted(f"net{k}" for k in range(1, 13)))
    path = tmp_path / "sg13g2_dfrbp_1.spice"
    path.write_text((FIXTURES / "sg13g2_dfrbp_1.spice").read_text().replace("X5 clkneg", "R5 clkneg"))
    with pytest.raises(VoidPlayback, match="cannot read 'R5 clkneg"):
        playback.inner_nodes(path, "sg13g2_dfrbp_1")
