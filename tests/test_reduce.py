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
    for line, other in ((pair.victim, case.aggressor), (pair.aggressor, case.driver)):
        # the mean of the two levels, taken here apart from the writer
        ohms = (holding[other.cell][0] + holding[other.cell][1]) / 2
        pi = reduce.reduce_held(pair, writer.pin_loads(case), line, ohms).pi
        written = read_back(CASES / BRANCHING, line.name, writer.pin_loads(case)).pi
        assert written == reduce.Pi(close(pi.near, rel=1e-8), close(pi.resistance, rel=1e-8), close(pi.far, rel=1e-8))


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


def block(path, name):
    """The lines of one *D_NET as written, up to its *END."""
    text = path.read_text()
    rest = text[text.index(f"*D_NET {name} "):]
    return rest[:rest.index("*END")].splitlines()


def read_back(folder, name, pins):
    """The pi and Elmore delays that the written tree of a net reduces to with the given pins."""
    tree = spef.read_reduced(folder / "net_pi.spef")[name].tree
    return reduce.reduce(tree, {load: pins[load] for load in tree.loads})


def test_net_pi_holds_the_held_pi_the_elmore_delays_and_the_capacitance_of_net_c1():
    folder = CASES / BRANCHING
    case = cases.read(folder / "case.toml")
    pair = cases.build(case)
    totals = {line.split()[1]: line.split()[2] for line in (folder / "net_c1.spef").read_text().splitlines()
              if line.startswith("*D_NET")}
    for line in pair.lines():
        pins = pins_of(case, line)
        other = case.aggressor if line is pair.victim else case.driver
        held = writer.holding_ohms(quiet.read(case.corner), other.cell)
        pi = reduce.reduce_held(pair, writer.pin_loads(case), line, held).pi
        back = read_back(folder, line.name, pins)
        # nine digits
        assert (back.pi.near, back.pi.resistance, back.pi.far) == (
            close(pi.near, rel=1e-8), close(pi.resistance, rel=1e-8), close(pi.far, rel=1e-8))
        assert back.elmore == {load: close(seconds, rel=1e-8)
                               for load, seconds in cases.elmore(line, pins, pair.coupling, 1).items()
                               if load in line.loads}
        # net_c1.spef's total leaves the pins out, and so does the tree's
        words = block(folder / "net_pi.spef", line.name)[0].split()
        assert words[:2] == ["*D_NET", line.name]
        assert f"{float(words[2]):.6g}" == totals[line.name]


# the tree that OpenSTA reduces back to our pi

def test_the_tree_of_the_two_segment_ladder_against_a_hand_calculation():
    # The pin of 1 fF at b hangs from d through its Elmore delay over its pin, 2,200 ohm fF / 1 fF = 2,200 ohm,
    # which takes 2,200 ohm fF^2 from -y2 and 2,200^2 ohm^2 fF^3 from y3 and leaves y1 = 6 fF, y2 = -10,200 and
    # y3 = 20,340,000. Their pi has 10,200^2 / 20,340,000 = 5.11504 fF behind 20,340,000^2 / 10,200^3 = 389.855
    # ohm, and 0.884956 fF at d.
    reduction = reduce.reduce(*ladder())
    tree = reduce.pi_tree(reduction, {"b": FEMTO})
    far = 10_200 ** 2 / 20_340_000
    assert tree.ground == {"d": close((6 - far) * FEMTO, rel=1e-12), "victim:1": close(far * FEMTO, rel=1e-12)}
    assert tree.resistors == [("d", "victim:1", close(20_340_000 ** 2 / 10_200 ** 3, rel=1e-12)),
                              ("d", "b", close(2200.0, rel=1e-12))]
    assert tree.loads == ["b"]
    back = reduce.reduce(tree, {"b": FEMTO})
    assert back.moments == tuple(close(y, rel=1e-12) for y in reduction.moments)
    assert back.elmore == {"b": close(2.2 * PICO, rel=1e-12)}


def test_every_committed_tree_reduces_back_to_its_pi_and_elmore_delays():
    holding = quiet.read("tt")
    for folder in check.case_folders(CASES):
        case = cases.read(folder / "case.toml")
        loads = writer.pin_loads(case)
        for reduction in writer.reductions(case, cases.build(case), holding):
            back = reduce.reduce(reduce.pi_tree(reduction, loads), loads)
            assert back.pi == reduce.Pi(close(reduction.pi.near, rel=1e-12),
                                        close(reduction.pi.resistance, rel=1e-12),
                                        close(reduction.pi.far, rel=1e-12)), folder.name
            assert back.elmore == {load: close(seconds, rel=1e-12) for load, seconds in reduction.elmore.items()}


def lone_pin(wire_at_pin):
    """d -1 kohm- b, 2 fF at d, the 3 fF pin at b and some wire there too."""
    line = cases.Line("victim", "d", ["b"], [("d", "b", 1000.0)], {"d": 2 * FEMTO, "b": wire_at_pin})
    return reduce.reduce(line, {"b": 3 * FEMTO})


@pytest.mark.parametrize("wire, holds", [(0.01 * FEMTO, True), (0.0, False)])
def test_a_net_whose_pin_takes_all_its_resistance_has_no_tree_of_this_form(wire, holds):
    # with no wire behind the resistance the pin's branch is the whole of y2 and y3, and no pi is left for the rest
    reduction = lone_pin(wire)
    if holds:
        back = reduce.reduce(reduce.pi_tree(reduction, {"b": 3 * FEMTO}), {"b": 3 * FEMTO})
        assert back.elmore == {"b": close(reduction.elmore["b"], rel=1e-9)}
    else:
        with pytest.raises(reduce.ReductionError, match="net victim less its receivers' branches"):
            reduce.pi_tree(reduction, {"b": 3 * FEMTO})


@pytest.mark.parametrize("pins", [{}, {"b": 0.0}, {"b": -FEMTO}], ids=["missing", "zero", "negative"])
def test_a_receiver_with_no_pin_gets_no_tree(pins):
    with pytest.raises(reduce.ReductionError, match="receiver b has no pin capacitance"):
        reduce.pi_tree(reduce.reduce(*ladder()), pins)


# the reduced SPEF reader

def garbled(tmp_path, old, new):
    text = (CASES / BRANCHING / "net_pi.spef").read_text()
    assert old in text, old
    path = tmp_path / "net_pi.spef"
    path.write_text(text.replace(old, new, 1))
    return path


def coupled(text):
    # the far capacitance of the victim moved onto a coupling to the aggressor's inner node, listed in both nets
    text = text.replace("2 victim:1 65.6845525", "2 victim:1 aggressor:1 65.6845525")
    text = text.replace("*D_NET aggressor 74.7046628", "*D_NET aggressor 140.389215")
    return text.replace("2 aggressor:1 39.7260445\n", "2 aggressor:1 39.7260445\n3 aggressor:1 victim:1 65.6845525\n")


@pytest.mark.parametrize("old, new, message", [
    ("*I victim_receiver_1:D I", "*I victim_receiver_1:D O", "net victim has 2 driving pins, where a reduced net has one"),
    ("*I victim_driver:Q O", "*I victim_driver:Q I", "net victim has 0 driving pins"),
    ("2 victim:1 65.6845525", "2 victim:1 lots", "'lots' is not a number"),
    ("*D_NET aggressor 74.7046628", "*R_NET aggressor 74.7046628", "an *R_NET, which OpenSTA 3.1.0 keeps for the rising"),
    ("*D_NET aggressor 74.7046628", "*D_NET victim 74.7046628", "net victim is written twice"),
    ("*C_UNIT 1 FF\n", "", "*C_UNIT and *R_UNIT must come before the first net"),
], ids=["two-drivers", "no-driver", "word", "r-net", "net-twice", "no-unit"])
def test_a_garbled_net_pi_fails_naming_the_file(tmp_path, old, new, message):
    path = garbled(tmp_path, old, new)
    with pytest.raises(spef.SpefError) as error:
        spef.read_reduced(path)
    assert str(path) in str(error.value)
    assert message in str(error.value)


def test_a_coupling_in_net_pi_fails(tmp_path):
    path = tmp_path / "net_pi.spef"
    path.write_text(coupled((CASES / BRANCHING / "net_pi.spef").read_text()))
    # the detailed reader takes it, the reduced one does not
    assert spef.read(path)["victim"].coupling == [("victim:1", "aggressor:1", close(65.6845525 * FEMTO, rel=1e-12))]
    with pytest.raises(spef.SpefError, match="net victim holds a coupling capacitor, where a reduced net holds none"):
        spef.read_reduced(path)


def test_a_truncated_or_missing_net_pi_fails(tmp_path):
    text = (CASES / BRANCHING / "net_pi.spef").read_text()
    path = tmp_path / "net_pi.spef"
    path.write_text(text[:text.rindex("*END")])
    with pytest.raises(spef.SpefError, match="net aggressor has no \\*END"):
        spef.read_reduced(path)
    path.write_text(text[:text.index("*D_NET")])
    with pytest.raises(spef.SpefError, match="holds no \\*D_NET"):
        spef.read_reduced(path)
    with pytest.raises(spef.SpefError, match="cannot read .*absent.spef"):
        spef.read_reduced(tmp_path / "absent.spef")


def test_the_reader_gives_the_tree_in_farads_and_ohms():
    victim = spef.read_reduced(CASES / BRANCHING / "net_pi.spef")["victim"]
    assert (victim.driver, victim.cell) == ("victim_driver:Q", "sg13g2_dfrbp_1")
    assert victim.total == close(99.9697028 * FEMTO, rel=1e-12)
    assert victim.tree.loads == ["victim_receiver_1:D", "victim_receiver_2:D", "victim_receiver_3:GATE"]
    assert victim.tree.ground == {"victim_driver:Q": close(34.2851503 * FEMTO, rel=1e-12),
                                  "victim:1": close(65.6845525 * FEMTO, rel=1e-12)}
    assert victim.tree.resistors[3] == ("victim_driver:Q", "victim_receiver_3:GATE", close(5830.03715, rel=1e-12))


def test_the_reader_scales_pf_and_kohm(tmp_path):
    path = garbled(tmp_path, "*C_UNIT 1 FF\n*R_UNIT 1 OHM", "*C_UNIT 1 PF\n*R_UNIT 1 KOHM")
    victim = spef.read_reduced(path)["victim"]
    assert victim.tree.ground["victim:1"] == close(65.6845525e-12, rel=1e-12)
    assert victim.tree.resistors[0][2] == close(1046.23968e3, rel=1e-12)


# the check of net_pi.spef

def edited(folder, change):
    path = folder / "net_pi.spef"
    path.write_text("\n".join(change(line) for line in path.read_text().splitlines()) + "\n")
    return path


def reduced_problems(folder):
    case = cases.read(folder / "case.toml")
    return check.check_reduced(case, check.expected(case), folder / "net_pi.spef")


def sta_problems(folder):
    case = cases.read(folder / "case.toml")
    return check.check_pi_in_sta(case, check.expected(case), folder, LIBERTY, DRIVERS)


def test_the_committed_net_pi_holds(tmp_path):
    folder = copied(tmp_path)
    assert reduced_problems(folder) == []
    assert sta_problems(folder) == []


def test_a_dropped_load_fails(tmp_path):
    folder = copied(tmp_path)
    path = edited(folder, lambda line: "" if line == "3 victim_driver:Q victim_receiver_2:D 5646.09375" else line)
    assert reduced_problems(folder) == [f"{path}: receiver victim_receiver_2:D is not on the victim net"]
    # OpenSTA takes a driver with a load that no resistor reaches for one with no parasitics
    with pytest.raises(sta.StaError, match="victim_driver/Q has no parasitics"):
        sta_problems(folder)


def test_a_load_that_is_no_receiver_fails(tmp_path):
    folder = copied(tmp_path)
    edited(folder, lambda line: line.replace("aggressor_receiver:D", "victim_receiver_9:D"))
    problems = reduced_problems(folder)
    assert any("victim_receiver_9:D is a load of the aggressor net but none of its receivers" in problem
               for problem in problems)
    assert any("receiver aggressor_receiver:D is not on the aggressor net" in problem for problem in problems)


@pytest.mark.parametrize("scale, holds", [(1000, False), (1e-3, False), (1.5, True)])
def test_an_elmore_delay_outside_its_path_bounds_fails(tmp_path, scale, holds):
    # victim_receiver_3 at 550 um: 242 ohm times its 2.90408 fF pin is 0.7028 ps, times the whole 108.08 fF 26.16 ps
    folder = copied(tmp_path)
    edited(folder, lambda line: f"4 victim_driver:Q victim_receiver_3:GATE {5830.03715 * scale:.9g}"
           if line.startswith("4 victim_driver:Q victim_receiver_3:GATE") else line)
    problems = reduced_problems(folder)
    assert (problems == []) == holds, problems
    if not holds:
        assert "outside the 0.7028 to 26.16 ps of its path resistance" in problems[0]
    # OpenSTA's own Elmore delay of each edge and bound is held to the same bounds
    problems = sta_problems(folder)
    assert (problems == []) == holds, problems
    if not holds:
        assert [problem.split(" in OpenSTA for the ")[1] for problem in problems] == [
            f"{edge} edge at {bound}" for edge in ("rise", "fall") for bound in ("min", "max")]
        assert all("the Elmore delay to victim_receiver_3:GATE is" in problem for problem in problems)


def test_a_doubled_net_fails(tmp_path):
    folder = copied(tmp_path)
    doubled = {"*D_NET victim 99.9697028": "*D_NET victim 199.939406",
               "1 victim_driver:Q 34.2851503": "1 victim_driver:Q 68.5703006",
               "2 victim:1 65.6845525": "2 victim:1 131.369105"}
    path = edited(folder, lambda line: doubled.get(line, line))
    assert reduced_problems(folder) == [
        f"{path}: victim capacitance is 199.9 fF where the case gives 99.97 fF with its whole coupling"]
    problems = sta_problems(folder)
    assert [problem.split(" holds")[0] for problem in problems] == [
        f"{path}: OpenSTA's pi on the victim driver for the {edge} edge at {bound}"
        for edge in ("rise", "fall") for bound in ("min", "max")]
    # twice the 99.9697 fF of wire and coupling, and the pins' 8.10311 fF rising and 8.11078 fF falling once
    assert "holds 208.0425 fF, where the case and the pins of the Liberty give 108.0728 fF" in problems[0]
    assert "holds 208.0502 fF, where the case and the pins of the Liberty give 108.0805 fF" in problems[2]


def shifted(folder, name, share):
    """net_pi.spef with the far capacitance of a net moved so that its pi holds the case's total times 1 + share."""
    case = cases.read(folder / "case.toml")
    wanted = check.pi_total(case, check.expected(case), name) / FEMTO
    far = next(line for line in block(folder / "net_pi.spef", name) if line.startswith(f"2 {name}:1 "))
    value = float(far.split()[2])
    edited(folder, lambda line: f"2 {name}:1 {value + share * wanted:.9g}" if line == far else line)


@pytest.mark.parametrize("name", ["victim", "aggressor"])
@pytest.mark.parametrize("share, holds", [(0.8e-6, True), (1.2e-6, False), (-0.8e-6, True), (-1.2e-6, False)])
def test_the_pi_in_opensta_just_within_and_past_its_limit(tmp_path, name, share, holds):
    folder = copied(tmp_path)
    shifted(folder, name, share)
    problems = sta_problems(folder)
    assert (problems == []) == holds, problems
    if not holds:
        assert len(problems) == 4
        assert all(f"OpenSTA's pi on the {name} driver for the" in problem for problem in problems)


CAPACITANCE = "      capacitance : 0.00252661;\n"
EDGE_CAPACITANCES = ("      rise_capacitance : 0.00252502;\n", "      fall_capacitance : 0.00252821;\n")


@pytest.mark.parametrize("dropped, failure", [
    (EDGE_CAPACITANCES, None),
    ((CAPACITANCE, *EDGE_CAPACITANCES), "gives sg13g2_dllrq_1 pin D no capacitance"),
], ids=["capacitance-alone", "none"])
def test_a_pin_without_its_edge_capacitances_takes_its_capacitance_as_opensta_does(tmp_path, dropped, failure):
    # D of sg13g2_dllrq_1 receives on both nets of metal2_min_far
    text = LIBERTY.read_text()
    for line in dropped:
        assert text.count(line) == 1
        text = text.replace(line, "")
    library = tmp_path / "wisket_tt.lib"
    library.write_text(text)
    folder = copied(tmp_path)
    case = cases.read(folder / "case.toml")
    if failure is None:
        assert check.check_pi_in_sta(case, check.expected(case), folder, library, DRIVERS) == []
    else:
        with pytest.raises(sta.StaError, match=failure):
            check.check_pi_in_sta(case, check.expected(case), folder, library, DRIVERS)
    with pytest.raises(sta.StaError, match="absent.lib"):
        check.check_pi_in_sta(case, check.expected(case), folder, tmp_path / "absent.lib", DRIVERS)


def test_opensta_loads_net_pi_as_net_c1():
    # the tree's capacitance and the pins, as for any *D_NET; net_c1.spef's six digits set the 1e-5
    for folder in check.case_folders(CASES):
        case = cases.read(folder / "case.toml")
        drivers = [f"{case.driver.instance}/{case.driver.pin}", f"{case.aggressor.instance}/{case.aggressor.pin}"]
        reduced, detailed = (sta.net_loads(folder, name, LIBERTY, drivers) for name in ("net_pi.spef", "net_c1.spef"))
        for name in ("victim", "aggressor"):
            assert reduced[name][0] == close(detailed[name][0], rel=1e-5), (folder.name, name)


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


def test_every_committed_net_pi_holds_without_opensta():
    for folder in check.case_folders(CASES):
        assert reduced_problems(folder) == [], folder.name


def test_a_wrong_cell_at_a_driver_fails(tmp_path):
    folder = copied(tmp_path)
    edited(folder, lambda line: line.replace("*I aggressor_driver:Q O *D sg13g2_dfrbp_2",
                                             "*I aggressor_driver:Q O *D sg13g2_dfrbp_1"))
    case = cases.read(folder / "case.toml")
    assert reduced_problems(folder) == [
        f"{folder / 'net_pi.spef'}: net aggressor is driven by aggressor_driver:Q of sg13g2_dfrbp_1, where the case "
        f"gives aggressor_driver:Q of {case.aggressor.cell}"]


def test_a_loop_in_net_pi_fails(tmp_path):
    folder = copied(tmp_path)
    path = edited(folder, lambda line: f"{line}\n5 victim:1 victim_receiver_1:D 10" if line.startswith("4 victim_")
                  else line)
    assert reduced_problems(folder) == [f"{path}: net victim is not a tree at victim_receiver_1:D"]


# OpenSTA

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_opensta_reduces_net_pi_to_our_pi_on_each_edge_at_min_and_max(edge):
    folder = CASES / BRANCHING
    case = cases.read(folder / "case.toml")
    _, pis, elmore = sta.net_models(folder, "net_pi.spef", LIBERTY, DRIVERS)
    cells = {receiver.node: receiver for receiver in (*case.receivers, case.aggressor_receiver)}
    pins = {node: liberty.read_pins(LIBERTY, receiver.cell)[receiver.pin][f"{edge}_capacitance"] * 1e-12
            for node, receiver in cells.items()}
    for name in ("victim", "aggressor"):
        back = read_back(folder, name, pins)
        for bound in ("min", "max"):
            # single precision
            assert pis[(name, edge, bound)] == (close(back.pi.near, rel=1e-6), close(back.pi.resistance, rel=1e-6),
                                                close(back.pi.far, rel=1e-6))
            assert elmore[(name, edge, bound)] == {load.replace(":", "/"): close(seconds, rel=1e-6)
                                                   for load, seconds in back.elmore.items()}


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
    aggressor = "\n".join(block(folder / "net_pi.spef", "aggressor")) + "\n*END\n"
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
    # a detailed net has its pi on every edge at min and max
    assert "{}" not in whole["kept"]


def test_opensta_reads_rc_in_the_time_unit_and_keeps_an_r_net_for_the_rising_edge_at_max(tmp_path):
    folder = copied(tmp_path)
    nano = probe(tmp_path, folder, "nano.spef", reduced_victim(100, 9.10311, rc="0.05"))
    pico = probe(tmp_path, folder, "pico.spef", reduced_victim(100, 9.10311, rc="50"), time_unit="PS")
    assert float(nano["elmore"]) == close(50 * PICO, rel=1e-6)
    assert (pico["elmore"], pico["wire"]) == (nano["elmore"], nano["wire"])
    # an Elmore delay under a thousandth of the driver's 440 ps slew is the wire's delay itself
    tiny = probe(tmp_path, folder, "tiny.spef", reduced_victim(100, 9.10311, rc="0.00001"))
    assert float(tiny["elmore"]) == close(0.01 * PICO, rel=1e-6)
    assert float(tiny["wire"]) * 1e-9 == pytest.approx(0.01 * PICO, rel=0.15, abs=0)
    # the falling edge and the min analysis find no pi, so they time the pins alone, which is why net_pi.spef
    # holds a *D_NET
    assert nano["kept"] == "{} {}"


def pi_lines(skip=None, change=None):
    lines = ["wisket load victim total 1e-13 pin 8e-15 wire 9.2e-14",
             "wisket load aggressor total 8e-14 pin 3e-15 wire 7.7e-14"]
    for name in ("victim", "aggressor"):
        for edge in ("rise", "fall"):
            for bound in ("min", "max"):
                if (name, edge, bound) == skip:
                    continue
                line = f"wisket pi {name} {edge} {bound} c2 3.4e-14 r1 1.046e+03 c1 7.4e-14"
                lines += [change if change and (name, edge, bound) == ("victim", "fall", "min") else line,
                          f"wisket elmore {name} {edge} {bound} {name}_receiver_1/D 1.2e-11"]
    return lines


def fake_models(tmp_path, monkeypatch, lines):
    fake = tmp_path / "sta"
    fake.write_text("#!/bin/sh\n" + "".join(f"echo '{line}'\n" for line in lines))
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    return sta.net_models(CASES / BRANCHING, "net_pi.spef", LIBERTY, DRIVERS)


def test_a_fake_sta_that_prints_every_pi_passes(tmp_path, monkeypatch):
    _, pis, elmore = fake_models(tmp_path, monkeypatch, pi_lines())
    assert pis[("victim", "fall", "min")] == (3.4e-14, 1046.0, 7.4e-14)
    assert elmore[("aggressor", "rise", "max")] == {"aggressor_receiver_1/D": 1.2e-11}


@pytest.mark.parametrize("lines, message", [
    (pi_lines(skip=("victim", "fall", "min")), "OpenSTA holds no pi for victim fall min"),
    (pi_lines(skip=("aggressor", "rise", "max")), "OpenSTA holds no pi for aggressor rise max"),
    (pi_lines(change="wisket pi victim fall min c2 3.4e-14 r1 1.046e+03"), "cannot parse"),
    (pi_lines(change="wisket pi victim fall at c2 3.4e-14 r1 1.046e+03 c1 7.4e-14"), "cannot parse"),
    (pi_lines(change="wisket pi victim fall min c2 3.4e-14 r1 1.O46e+03 c1 7.4e-14"), "is not a number"),
    (pi_lines(change="wisket pi victim fall min c2 3.4e-14 r1 0 c1 7.4e-14"), "is not above zero"),
    (pi_lines(change="wisket pi victim fall min c2 nan r1 1.046e+03 c1 7.4e-14"), "is not above zero"),
    (pi_lines() + ["wisket elmore victim fall min victim_receiver_1/D -1e-12"], "is not above zero"),
], ids=["fall-min", "rise-max", "short", "no-bound", "garbled", "zero", "nan", "negative-elmore"])
def test_a_fake_sta_that_prints_too_little_or_garbage_fails(tmp_path, monkeypatch, lines, message):
    with pytest.raises(sta.StaError, match=message):
        fake_models(tmp_path, monkeypatch, lines)


ELMORE_DROPPED = """source {quiet}
source {pi_elmore}
quietly liberty {{read_liberty $::env(WISKET_LIBERTY)}}
quietly verilog {{read_verilog $::env(WISKET_CASE)/top.v}}
quietly link {{link_design top}}
quietly sdc {{read_sdc $::env(WISKET_CASE)/top.sdc}}
calculator dmp_ceff_elmore
quietly spef {{read_spef $::env(WISKET_CASE)/net_pi.spef}}
quietly timing {{sta::find_timing 1}}
{change}
pi_elmore victim
puts done
"""


@pytest.mark.parametrize("change, failure", [
    ("", None),
    # a pi set anew drops the Elmore delays of its edge and bound
    ("set driver [get_pins victim_driver/Q]\nsta::set_pi_model_cmd $driver fall min {*}[sta::find_pi_elmore $driver "
     "fall min]", "net victim holds no Elmore delay to victim_receiver_3/GATE for the fall edge at min"),
], ids=["kept", "dropped"])
def test_the_pi_of_each_edge_needs_an_elmore_delay_to_every_load(tmp_path, change, failure):
    script = tmp_path / "dropped.tcl"
    script.write_text(ELMORE_DROPPED.format(quiet=sta.STA / "quiet.tcl", pi_elmore=sta.STA / "pi_elmore.tcl",
                                            change=change))
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=60, env=dict(os.environ, WISKET_LIBERTY=str(LIBERTY),
                                               WISKET_CASE=str(CASES / BRANCHING)))
    last = done.stdout.splitlines()[-1]
    if failure is None:
        assert (done.returncode, last) == (0, "done"), done.stdout
        assert sum(line.startswith("wisket elmore victim ") for line in done.stdout.splitlines()) == 12
    else:
        assert (done.returncode, last) == (2, f"wisket failed: {failure}"), done.stdout
