"""The pi and Elmore reductions, net_pi.spef, its check, and what OpenSTA reads from it."""

import os
import re
import shutil
import subprocess
import sys

import pytest

from wisket import liberty, sta
from wisket.driver import models as quiet
from wisket.nets import case as cases
from wisket.nets import check, reduce, spef, writer

from conftest import CASES, REPO, code_with

LIBERTY = REPO / "lib" / "wisket_tt.lib"
DRIVERS = ["victim_driver/Q", "aggressor_driver/Q"]
# receivers on stubs of 50 and 20 um and one at the trunk's end
BRANCHING = "metal2_min_far"
HAND = CASES / "nets" / "near_stub" / "case.toml"
FEMTO = 1e-15
PICO = 1e-12


def close(value, rel):
    # pytest.approx would allow 1e-12 absolute, which passes any femtofarad
    return pytest.approx(value, rel=rel, abs=0)


def copied(tmp_path, name=BRANCHING):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def pins_of(case, line):
    loads = writer.pin_loads(case)
    return {load: loads[load] for load in line.loads}


# the two-segment ladder by hand

def ladder(driver_farads=0.0):
    """d -100 ohm- a -300 ohm- b, 1 fF at a with 0.5 fF of coupling grounded at 2, 4 fF at b with a 1 fF pin."""
    ground = {"a": FEMTO, "b": 4 * FEMTO}
    if driver_farads:
        ground["d"] = driver_farads
    line = cases.Line("victim", "d", ["b"], [("d", "a", 100.0), ("a", "b", 300.0)], ground)
    return line, {"b": FEMTO}, {("a", "x"): 0.5 * FEMTO}, 2.0


def test_a_two_segment_ladder_against_a_hand_reduction():
    # C1 = 2 fF at a, C2 = 5 fF at b, R1 = 100 ohm, R2 = 300 ohm, and Y = 1 / (R1 + 1 / (s C1 + s C2 / (1 + s R2 C2)))
    # y1 = C1 + C2 = 7 fF
    # y2 = -(R2 C2^2 + R1 (C1 + C2)^2) = -(7,500 + 4,900) = -12,400 ohm fF^2
    # y3 = R2^2 C2^3 + 2 R1 R2 C2^2 (C1 + C2) + R1^2 (C1 + C2)^3 = 11,250,000 + 10,500,000 + 3,430,000 ohm^2 fF^3
    # far y2^2 / y3 = 6.10643 fF, near 7 fF less that, R1 y3^2 / 12,400^3 = 332.542 ohm
    # Elmore to a 100 * 7 = 700 ohm fF, to b 700 + 300 * 5 = 2,200 ohm fF
    y1, y2, y3 = 7.0, -12_400.0, 25_180_000.0
    reduction = reduce.reduce(*ladder())
    assert reduction.moments[0] == close(y1 * FEMTO, rel=1e-12)
    assert reduction.moments[1] == close(y2 * FEMTO ** 2, rel=1e-12)
    assert reduction.moments[2] == close(y3 * FEMTO ** 3, rel=1e-12)
    far = 153_760_000 / 25_180_000
    assert reduction.pi.far == close(far * FEMTO, rel=1e-12)
    assert reduction.pi.near == close((7 - far) * FEMTO, rel=1e-12)
    assert reduction.pi.resistance == close(25_180_000 ** 2 / 12_400 ** 3, rel=1e-12)
    assert reduction.elmore == {"b": close(2.2 * PICO, rel=1e-12)}
    assert cases.elmore(*ladder())["a"] == close(0.7 * PICO, rel=1e-12)
    # the wire is 1 + 4 fF and the grounded coupling 1 fF, the pin not
    assert reduction.wire == close(6 * FEMTO, rel=1e-12)
    assert reduction.pi.moments() == tuple(close(y, rel=1e-12) for y in reduction.moments)


# a neighbour held by its driver

def held_pair(aggressor_farads=3 * FEMTO):
    """d -200 ohm- v with 2 fF to ground and 1.5 fF to a, where the aggressor's driver is a itself."""
    victim = cases.Line("victim", "d", ["v"], [("d", "v", 200.0)], {"v": 2 * FEMTO})
    aggressor = cases.Line("aggressor", "a", [], [], {"a": aggressor_farads})
    return cases.Pair(victim, aggressor, {("v", "a"): 1.5 * FEMTO})


def test_a_held_neighbour_against_a_hand_reduction():
    # The coupling Cc reaches ground through Rh parallel to Ca: s Cc (1 + s Rh Ca) / (1 + s Rh (Ca + Cc)),
    # which is s Cc - s^2 Rh Cc^2 + s^3 Rh^2 Cc^2 (Ca + Cc). With Cv beside it at v and R in series,
    # y1 = a1, y2 = a2 - R a1^2 and y3 = a3 - 2 R a1 a2 + R^2 a1^3.
    resistance, held, cv, cc, ca = 200.0, 1000.0, 2 * FEMTO, 1.5 * FEMTO, 3 * FEMTO
    a1, a2, a3 = cv + cc, -held * cc ** 2, held ** 2 * cc ** 2 * (ca + cc)
    hand = (a1, a2 - resistance * a1 ** 2, a3 - 2 * resistance * a1 * a2 + resistance ** 2 * a1 ** 3)
    pair = held_pair()
    found = reduce.held_moments(pair, {}, pair.victim, held)
    assert found == tuple(close(y, rel=1e-12) for y in hand)
    # held harder, the neighbour is ground, and the victim's own ladder gives the same
    stiff = reduce.held_moments(pair, {}, pair.victim, 1e-9)
    grounded = reduce.moments(pair.victim, {}, pair.coupling, 1.0)
    assert stiff == tuple(close(y, rel=1e-9) for y in grounded)
    # the coupling behind the holding resistance adds to the second moment as a wire would
    assert found[1] < grounded[1]


def test_the_held_reduction_of_a_committed_case_keeps_the_whole_coupling_at_its_first_moment():
    case = cases.read(CASES / BRANCHING / "case.toml")
    pair = cases.build(case)
    loads = writer.pin_loads(case)
    for line in pair.lines():
        grounded = reduce.reduce(line, pins_of(case, line), pair.coupling, 1.0)
        # the neighbour's own wire lies between the coupling and its driver, so even a stiff driver is no ground
        stiff, held = (reduce.reduce_held(pair, loads, line, ohms) for ohms in (1e-6, 1113.0))
        for found in (stiff, held):
            assert found.moments[0] == close(grounded.moments[0], rel=1e-12)
            assert found.elmore == grounded.elmore
            assert found.pi.moments() == tuple(close(y, rel=1e-9) for y in found.moments)
        assert grounded.moments[1] > stiff.moments[1] > held.moments[1]


@pytest.mark.parametrize("held", [0.0, -5.0, float("nan"), float("inf")])
def test_a_neighbour_held_through_no_resistance_fails(held):
    pair = held_pair()
    with pytest.raises(reduce.ReductionError, match="the other line is held through"):
        reduce.held_moments(pair, {}, pair.victim, held)


def test_the_written_pi_holds_the_neighbour_through_its_drivers_quiet_q():
    case = cases.read(CASES / BRANCHING / "case.toml")
    pair = cases.build(case)
    holding = quiet.read(case.corner)
    # the aggressor's sg13g2_dfrbp_2 holds the victim's neighbour, and the victim's sg13g2_dfrbp_1 the other way
    assert (case.driver.cell, case.aggressor.cell) == ("sg13g2_dfrbp_1", "sg13g2_dfrbp_2")
    written = spef.read_reduced(CASES / BRANCHING / "net_pi.spef")
    for line, other in ((pair.victim, case.aggressor), (pair.aggressor, case.driver)):
        # the mean of the two levels, taken here apart from the writer
        ohms = (holding[other.cell][0] + holding[other.cell][1]) / 2
        pi = reduce.reduce_held(pair, writer.pin_loads(case), line, ohms).pi
        assert written[line.name].pi == (close(pi.near, rel=1e-8), close(pi.resistance, rel=1e-8),
                                         close(pi.far, rel=1e-8))


@pytest.mark.parametrize("share, holds", [(2e-9, True), (0.5e-9, False), (0.0, False)])
def test_a_pi_with_next_to_nothing_at_the_driver_fails(share, holds):
    # one RC behind the driver is its own pi, so the driver's capacitance is the near one
    line = cases.Line("victim", "d", ["a"], [("d", "a", 300.0)], {"a": 5 * FEMTO})
    if share:
        line.ground["d"] = 5 * FEMTO * share / (1 - share)
    if holds:
        pi = reduce.reduce(line, {}).pi
        assert pi.near == close(line.ground["d"], rel=1e-5)
        assert pi.far == close(5 * FEMTO, rel=1e-9)
        assert pi.resistance == close(300.0, rel=1e-9)
    else:
        with pytest.raises(reduce.ReductionError, match="net victim gives a pi with C2 .* which is not above"):
            reduce.reduce(line, {})


def broken(change):
    line, pins, coupling, factor = ladder(0.5 * FEMTO)
    change(line)
    return line, pins, coupling, factor


@pytest.mark.parametrize("change, error, message", [
    (lambda line: line.resistors.append(("b", "d", 50.0)), cases.CaseError, "net victim is not a tree at"),
    (lambda line: line.resistors.append(("a", "b", 50.0)), cases.CaseError, "net victim is not a tree at b"),
    (lambda line: line.resistors.append(("b", "b", 50.0)), cases.CaseError, "net victim is not a tree at b"),
    (lambda line: line.resistors.append(("x", "y", 50.0)), cases.CaseError,
     "the resistor x-y is not joined to d"),
    (lambda line: line.ground.update(z=FEMTO), cases.CaseError, "has capacitance on z, which no resistor joins to d"),
    (lambda line: line.resistors.clear(), cases.CaseError, "has capacitance on a"),
], ids=["loop", "parallel", "to-itself", "stray-resistor", "stray-capacitor", "no-resistor"])
def test_a_net_that_is_no_tree_fails(change, error, message):
    line, pins, coupling, factor = broken(change)
    with pytest.raises(error, match=message):
        reduce.reduce(line, pins, coupling, factor)
    with pytest.raises(error, match=message):
        cases.elmore(line, pins, coupling, factor)


def test_a_net_with_no_capacitance_or_no_resistance_fails():
    line = cases.Line("victim", "d", ["b"], [("d", "a", 100.0), ("a", "b", 300.0)], {})
    with pytest.raises(reduce.ReductionError, match="net victim has no capacitance"):
        reduce.reduce(line, {})
    lumped = cases.Line("victim", "d", ["d"], [], {"d": FEMTO})
    with pytest.raises(reduce.ReductionError, match="gives moments y2 0 and y3 0"):
        reduce.reduce(lumped, {})
    with pytest.raises(reduce.ReductionError, match="has no capacitance"):
        reduce.pi_model(0.0, -1e-27, 1e-39)
    with pytest.raises(reduce.ReductionError, match="where an RC tree with resistance gives y2 < 0 < y3"):
        reduce.pi_model(7e-15, 1.24e-26, 2.5e-38)


def test_a_pin_that_no_resistor_reaches_gets_no_delay_and_no_share_of_the_pi():
    line, pins, coupling, factor = ladder(0.5 * FEMTO)
    line.loads.append("c")
    pins = dict(pins, c=3 * FEMTO)
    reduction = reduce.reduce(line, pins, coupling, factor)
    assert set(reduction.elmore) == {"b"}
    assert reduction.moments == reduce.reduce(*ladder(0.5 * FEMTO)).moments


# the reductions of the committed cases

@pytest.mark.parametrize("path", [CASES / BRANCHING / "case.toml", HAND], ids=[BRANCHING, "near_stub"])
def test_the_pi_of_a_branching_net_has_the_net_s_three_moments(path):
    case = cases.read(path)
    pair = cases.build(case)
    assert any(receiver.stub_um > 0 for receiver in case.receivers)
    for reduction in writer.reductions(case, pair, quiet.read(case.corner)):
        assert reduction.pi.moments() == tuple(close(y, rel=1e-9) for y in reduction.moments)


def rnet(path, name):
    """The words of one *R_NET as written."""
    text = path.read_text()
    block = text[text.index(f"*R_NET {name} "):]
    return [line.split() for line in block[:block.index("*END")].splitlines()]


def test_net_pi_holds_the_elmore_delays_and_the_capacitance_of_net_c1():
    folder = CASES / BRANCHING
    case = cases.read(folder / "case.toml")
    pair = cases.build(case)
    totals = {line.split()[1]: line.split()[2] for line in (folder / "net_c1.spef").read_text().splitlines()
              if line.startswith("*D_NET")}
    for line in pair.lines():
        pins = pins_of(case, line)
        words = rnet(folder / "net_pi.spef", line.name)
        delays = cases.elmore(line, pins, pair.coupling, 1)
        written = {row[1]: row[2] for row in words if row[0] == "*RC"}
        assert written == {load: f"{delays[load] / 1e-9:.6g}" for load in line.loads}
        other = case.aggressor if line is pair.victim else case.driver
        held = writer.holding_ohms(quiet.read(case.corner), other.cell)
        pi = reduce.reduce_held(pair, writer.pin_loads(case), line, held).pi
        # the near capacitance first, as OpenSTA reads it
        assert next(row for row in words if row[0] == "*C2_R1_C1")[1:] == [
            f"{pi.near / FEMTO:.9g}", f"{pi.resistance:.9g}", f"{pi.far / FEMTO:.9g}"]
        assert pi.near < pi.far
        near, _, far = (float(word) for word in next(row for row in words if row[0] == "*C2_R1_C1")[1:])
        # net_c1.spef's total leaves the pins out, the pi holds them
        assert f"{near + far - sum(pins.values()) / FEMTO:.6g}" == totals[line.name]
        assert words[0] == ["*R_NET", line.name, totals[line.name]]


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("bound", ["min", "max"])
def test_our_pi_and_elmore_against_opensta_s_own_reduction_of_net_c1(edge, bound):
    # OpenSTA reduces a detailed net for each edge with the pins' capacitance of that edge; net_c1.spef's six
    # digits leave about 2e-6 between the two
    case = cases.read(CASES / BRANCHING / "case.toml")
    pair = cases.build(case)
    _, pis, elmore = sta.net_models(CASES / BRANCHING, "net_c1.spef", LIBERTY, DRIVERS)
    cells = {receiver.node: receiver for receiver in (*case.receivers, case.aggressor_receiver)}
    for line in pair.lines():
        pins = {load: liberty.read_pins(LIBERTY, cells[load].cell)[cells[load].pin][f"{edge}_capacitance"] * 1e-12
                for load in line.loads}
        reduction = reduce.reduce(line, pins, pair.coupling, 1)
        pi = reduction.pi
        key = (line.name, edge, bound)
        assert (pi.near, pi.resistance, pi.far) == tuple(close(value, rel=1e-5) for value in pis[key])
        assert {load.replace(":", "/"): close(seconds, rel=1e-5) for load, seconds in reduction.elmore.items()} == (
            elmore[key])


# the reduced SPEF reader

def garbled(tmp_path, old, new):
    text = (CASES / BRANCHING / "net_pi.spef").read_text()
    assert old in text, old
    path = tmp_path / "net_pi.spef"
    path.write_text(text.replace(old, new, 1))
    return path


@pytest.mark.parametrize("old, new, message", [
    ("*C2_R1_C1 39.2608814 978.404976 68.8196014", "*C2_R1_C1 39.2608814 978.404976",
     "*C2_R1_C1 needs three numbers"),
    ("*C2_R1_C1 39.2608814 978.404976 68.8196014", "*C2_R1_C1 39.2608814 0 68.8196014", "0 is not above zero"),
    ("*C2_R1_C1 39.2608814 978.404976 68.8196014", "*C2_R1_C1 39.2608814 978.404976 -68.8196014",
     "-68.8196014 is negative"),
    ("*C2_R1_C1 39.2608814 978.404976 68.8196014", "*C2_R1_C1 39.2608814 978.404976 lots", "'lots' is not a number"),
    ("*RC victim_receiver_1:D 0.0119552", "*RC victim_receiver_1:D", "*RC needs a pin and a delay"),
    ("*RC victim_receiver_2:D 0.015123", "*RC victim_receiver_1:D 0.015123", "lists load victim_receiver_1:D twice"),
    ("*LOADS\n*RC victim_receiver_1:D", "*RC victim_receiver_1:D", "has *RC where *LOADS should come"),
    ("*CELL sg13g2_dfrbp_1\n", "", "has *C2_R1_C1 where *CELL should come"),
    ("*RC aggressor_receiver:D 0.00482555\n*END", "*END", "has *END where *RC should come"),
    ("*T_UNIT 1 NS", "*T_UNIT 1 US", "unknown unit 1 US"),
    ("*T_UNIT 1 NS\n", "", "*T_UNIT, *C_UNIT and *R_UNIT must come before the first net"),
    ("*R_NET aggressor 74.7047", "*D_NET aggressor 74.7047", "cannot parse '*D_NET aggressor 74.7047'"),
    ("*R_NET aggressor 74.7047", "*R_NET victim 74.7047", "net victim is written twice"),
], ids=["pi-short", "pi-zero", "pi-negative", "pi-word", "rc-short", "rc-twice", "no-loads", "no-cell", "no-rc",
        "time-unit", "no-time-unit", "detailed-net", "net-twice"])
def test_a_garbled_net_pi_fails_naming_the_file(tmp_path, old, new, message):
    path = garbled(tmp_path, old, new)
    with pytest.raises(spef.SpefError) as error:
        spef.read_reduced(path)
    assert str(path) in str(error.value)
    assert message in str(error.value)


def test_a_truncated_or_missing_net_pi_fails(tmp_path):
    text = (CASES / BRANCHING / "net_pi.spef").read_text()
    path = tmp_path / "net_pi.spef"
    path.write_text(text[:text.rindex("*END")])
    with pytest.raises(spef.SpefError, match="net aggressor has no \\*END"):
        spef.read_reduced(path)
    path.write_text(text[:text.index("*R_NET")])
    with pytest.raises(spef.SpefError, match="holds no \\*R_NET"):
        spef.read_reduced(path)
    with pytest.raises(spef.SpefError, match="cannot read .*absent.spef"):
        spef.read_reduced(tmp_path / "absent.spef")


def test_the_reader_gives_the_pi_in_farads_and_ohms_and_the_delays_in_seconds():
    nets = spef.read_reduced(CASES / BRANCHING / "net_pi.spef")
    victim = nets["victim"]
    assert (victim.driver, victim.cell) == ("victim_driver:Q", "sg13g2_dfrbp_1")
    assert victim.total == close(99.9697 * FEMTO, rel=1e-12)
    assert victim.pi == (close(39.2608814 * FEMTO, rel=1e-12), close(978.404976, rel=1e-12),
                         close(68.8196014 * FEMTO, rel=1e-12))
    assert victim.loads["victim_receiver_3:GATE"] == close(16.9309 * PICO, rel=1e-12)


def test_the_reader_scales_ps_and_pf(tmp_path):
    path = garbled(tmp_path, "*T_UNIT 1 NS\n*C_UNIT 1 FF", "*T_UNIT 1 PS\n*C_UNIT 1 PF")
    victim = spef.read_reduced(path)["victim"]
    assert victim.loads["victim_receiver_3:GATE"] == close(0.0169309 * PICO, rel=1e-12)
    assert victim.pi[2] == close(68.8196014e-12, rel=1e-12)


# the check of net_pi.spef

def edited(folder, change):
    path = folder / "net_pi.spef"
    path.write_text("\n".join(change(line) for line in path.read_text().splitlines()) + "\n")
    return path


def reduced_problems(folder):
    case = cases.read(folder / "case.toml")
    return check.check_reduced(case, check.expected(case), folder / "net_pi.spef")


def test_the_committed_net_pi_holds(tmp_path):
    folder = copied(tmp_path)
    assert reduced_problems(folder) == []
    case = cases.read(folder / "case.toml")
    assert check.check_pi_in_sta(case, check.expected(case), folder, LIBERTY, DRIVERS) == []


def test_a_dropped_load_fails(tmp_path):
    folder = copied(tmp_path)
    path = edited(folder, lambda line: "" if line.startswith("*RC victim_receiver_2:D") else line)
    problems = reduced_problems(folder)
    assert problems == [f"{path}: receiver victim_receiver_2:D is not on the victim net"]
    # OpenSTA takes a driver with a load and no *RC for one with no parasitics
    case = cases.read(folder / "case.toml")
    with pytest.raises(sta.StaError, match="victim_driver/Q has no parasitics"):
        check.check_pi_in_sta(case, check.expected(case), folder, LIBERTY, DRIVERS)


def test_a_load_that_is_no_receiver_fails(tmp_path):
    folder = copied(tmp_path)
    edited(folder, lambda line: line.replace("*RC aggressor_receiver:D", "*RC victim_receiver_9:D"))
    problems = reduced_problems(folder)
    assert any("victim_receiver_9:D has an *RC on the aggressor net but is none of its receivers" in problem
               for problem in problems)
    assert any("receiver aggressor_receiver:D is not on the aggressor net" in problem for problem in problems)


@pytest.mark.parametrize("scale, holds", [(1000, False), (1e-3, False), (1.5, True)])
def test_an_elmore_delay_outside_its_path_bounds_fails(tmp_path, scale, holds):
    # victim_receiver_3 at 550 um: 242 ohm times its 2.90408 fF pin is 0.7028 ps, times the whole 108.08 fF 26.16 ps
    folder = copied(tmp_path)
    edited(folder, lambda line: f"*RC victim_receiver_3:GATE {0.0169309 * scale:.6g}"
           if line.startswith("*RC victim_receiver_3:GATE") else line)
    problems = reduced_problems(folder)
    assert (problems == []) == holds, problems
    if not holds:
        assert "outside the 0.7028 to 26.16 ps of its path resistance" in problems[0]


def test_a_doubled_total_fails(tmp_path):
    folder = copied(tmp_path)
    path = edited(folder, lambda line: line.replace("*R_NET victim 99.9697", "*R_NET victim 199.939"))
    assert reduced_problems(folder) == [
        f"{path}: victim capacitance is 199.9 fF where the case gives 99.97 fF with its whole coupling"]


def shifted_pi(folder, name, share):
    """net_pi.spef with the far capacitance of a net moved so that its pi holds the case's total times 1 + share."""
    case = cases.read(folder / "case.toml")
    wanted = check.pi_total(case, check.expected(case), name) / FEMTO
    words = rnet(folder / "net_pi.spef", name)
    near, resistance, far = next(row for row in words if row[0] == "*C2_R1_C1")[1:]
    old = f"*C2_R1_C1 {near} {resistance} {far}"
    edited(folder, lambda line: line.replace(
        old, f"*C2_R1_C1 {near} {resistance} {wanted * (1 + share) - float(near):.9g}"))
    return case


@pytest.mark.parametrize("name", ["victim", "aggressor"])
@pytest.mark.parametrize("share, holds", [(0.8e-6, True), (1.2e-6, False), (-0.8e-6, True), (-1.2e-6, False)])
def test_the_pi_in_opensta_just_within_and_past_its_limit(tmp_path, name, share, holds):
    folder = copied(tmp_path)
    case = shifted_pi(folder, name, share)
    problems = check.check_pi_in_sta(case, check.expected(case), folder, LIBERTY, DRIVERS)
    assert (problems == []) == holds, problems
    if not holds:
        assert f"OpenSTA's pi on the {name} driver holds" in problems[0]


def test_a_doubled_capacitance_in_the_pi_fails_the_net_check(tmp_path):
    folder = copied(tmp_path)
    edited(folder, lambda line: line.replace("68.8196014", "137.639203"))
    problems = check.check_case(folder, LIBERTY)
    assert [problem.split(" where")[0] for problem in problems] == [
        f"{folder / 'net_pi.spef'}: OpenSTA's pi on the victim driver holds 176.9001 fF,"]


def test_the_writer_with_a_dropped_receiver_still_writes_and_the_check_names_it(tmp_path):
    # the signoff fault receiver_dropped must leave `wisket nets` a net to write
    copy = code_with(tmp_path / "copy", "receiver_dropped.patch")
    folder = copied(tmp_path)
    script = ("import sys; from pathlib import Path; from wisket.nets import case, writer; "
              "from wisket.driver import models; folder = Path(sys.argv[1]); c = case.read(folder / 'case.toml'); "
              f"texts = writer.texts(c, models.read(c.corner, {str(REPO / 'models')!r})); "
              "[(folder / name).write_text(text) for name, text in texts.items()]")
    # python -c puts its working folder first on the path, so it runs beside the copy, not in the repository
    done = subprocess.run([sys.executable, "-c", script, str(folder)], cwd=tmp_path, capture_output=True, text=True,
                          env=dict(os.environ, PYTHONPATH=str(copy)))
    assert done.returncode == 0, done.stderr
    assert reduced_problems(folder) == [
        f"{folder / 'net_pi.spef'}: receiver victim_receiver_3:GATE is not on the victim net"]


# OpenSTA

def test_opensta_reads_net_pi_quietly_as_written():
    nets = spef.read_reduced(CASES / BRANCHING / "net_pi.spef")
    _, pis, elmore = sta.net_models(CASES / BRANCHING, "net_pi.spef", LIBERTY, DRIVERS)
    for name, net in nets.items():
        # single precision
        assert pis[name] == tuple(close(value, rel=1e-6) for value in net.pi)
        assert elmore[name] == {load.replace(":", "/"): close(seconds, rel=1e-6) for load, seconds in net.loads.items()}


PROBE = """read_liberty $::env(WISKET_LIBERTY)
read_verilog $::env(WISKET_CASE)/top.v
link_design top
read_sdc $::env(WISKET_CASE)/top.sdc
set_delay_calculator dmp_ceff_elmore
read_spef $::env(WISKET_CASE)/$::env(WISKET_SPEF)
report_checks -path_delay max -format end
set driver [get_pins victim_driver/Q]
set load [get_pins victim_receiver_1/D]
puts "probe kept {[sta::find_pi_elmore $driver rise min]} {[sta::find_pi_elmore $driver fall max]}"
puts "probe elmore [sta::find_elmore $driver $load rise max]"
puts "probe wire [expr {[get_property $load arrival_max_rise] - [get_property $driver arrival_max_rise]}]"
report_dcalc -from victim_driver/CLK -to victim_driver/Q -digits 6
"""


def probe(tmp_path, folder, name, victim, time_unit="NS"):
    """OpenSTA's view of a case whose victim is replaced by the given net, its aggressor as in net_pi.spef."""
    aggressor = "\n".join(" ".join(row) for row in rnet(folder / "net_pi.spef", "aggressor")) + "\n*END\n"
    header = "\n".join(spef.HEADER).replace("*T_UNIT 1 NS", f"*T_UNIT 1 {time_unit}")
    (folder / name).write_text(f"{header}\n\n{victim}\n{aggressor}")
    script = tmp_path / "probe.tcl"
    script.write_text(PROBE)
    lines = sta.run(script, {"WISKET_LIBERTY": str(LIBERTY), "WISKET_CASE": str(folder), "WISKET_SPEF": name}, name)
    found = {}
    for line in lines:
        if line.startswith("probe "):
            key, value = line[6:].split(" ", 1)
            found[key] = value
        elif "Ceff" not in found and (pi := re.match(r"Pi model C2=\S+ Rpi=\S+ C1=\S+, Ceff=(\S+)", line)):
            found["Ceff"] = pi.group(1)
        elif "Delay" not in found and line.startswith("Delay = "):
            found["Delay"] = line.split()[-1]
    return found


LOADS = "*LOADS\n*RC victim_receiver_1:D {rc}\n*RC victim_receiver_2:D 0.005\n*RC victim_receiver_3:GATE 0.005\n"


def reduced_victim(near, far, rc="0.005"):
    return (f"*R_NET victim 101\n*DRIVER victim_driver:Q\n*CELL sg13g2_dfrbp_1\n*C2_R1_C1 {near} 5000 {far}\n"
            + LOADS.format(rc=rc) + "*END\n")


def test_opensta_takes_c2_at_the_driver(tmp_path):
    # 100 fF at the driver's pin and 1 fF 5 kohm away, where the receivers' rise capacitance adds 8.10311 fF
    folder = copied(tmp_path)
    detailed = ("*D_NET victim 101\n*CONN\n*I victim_driver:Q O *D sg13g2_dfrbp_1\n"
                "*I victim_receiver_1:D I *D sg13g2_dllrq_1\n*I victim_receiver_2:D I *D sg13g2_dlhq_1\n"
                "*I victim_receiver_3:GATE I *D sg13g2_dlhq_1\n*CAP\n1 victim_driver:Q 100\n2 victim:1 1\n*RES\n"
                "1 victim_driver:Q victim:1 5000\n2 victim:1 victim_receiver_1:D 0.001\n"
                "3 victim:1 victim_receiver_2:D 0.001\n4 victim:1 victim_receiver_3:GATE 0.001\n*END\n")
    whole = probe(tmp_path, folder, "detailed.spef", detailed)
    near = probe(tmp_path, folder, "near.spef", reduced_victim(100, 9.10311))
    far = probe(tmp_path, folder, "far.spef", reduced_victim(9.10311, 100))
    assert (near["Ceff"], near["Delay"]) == (whole["Ceff"], whole["Delay"])
    assert float(near["Ceff"]) > 0.1 > 5 * float(far["Ceff"])
    assert float(near["Delay"]) > 2 * float(far["Delay"])


def test_opensta_reads_rc_in_the_time_unit_and_keeps_the_pi_for_the_rising_edge_at_max(tmp_path):
    folder = copied(tmp_path)
    nano = probe(tmp_path, folder, "nano.spef", reduced_victim(100, 9.10311, rc="0.05"))
    pico = probe(tmp_path, folder, "pico.spef", reduced_victim(100, 9.10311, rc="50"), time_unit="PS")
    assert float(nano["elmore"]) == close(50 * PICO, rel=1e-6)
    assert (pico["elmore"], pico["wire"]) == (nano["elmore"], nano["wire"])
    # an Elmore delay under a thousandth of the driver's 440 ps slew is the wire's delay itself
    tiny = probe(tmp_path, folder, "tiny.spef", reduced_victim(100, 9.10311, rc="0.00001"))
    assert float(tiny["elmore"]) == close(0.01 * PICO, rel=1e-6)
    assert float(tiny["wire"]) * 1e-9 == pytest.approx(0.01 * PICO, rel=0.15, abs=0)
    # the falling edge and the min analysis find no pi, so they time the pins alone
    assert nano["kept"] == "{} {}"


def test_every_committed_net_pi_holds_without_opensta():
    for folder in check.case_folders(CASES):
        assert reduced_problems(folder) == [], folder.name


def test_a_wrong_cell_at_a_driver_fails(tmp_path):
    folder = copied(tmp_path)
    edited(folder, lambda line: line.replace("*CELL sg13g2_dfrbp_2", "*CELL sg13g2_dfrbp_1"))
    case = cases.read(folder / "case.toml")
    assert reduced_problems(folder) == [
        f"{folder / 'net_pi.spef'}: net aggressor is driven by aggressor_driver:Q of sg13g2_dfrbp_1, where the case "
        f"gives aggressor_driver:Q of {case.aggressor.cell}"]
