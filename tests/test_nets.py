"""Coupled net cases: the RC tree, the length cap, the written files and their check."""

import dataclasses
import io
import re
import shutil

import pytest

from wisket import sta
from wisket.driver import models as quiet
from wisket.nets import case as cases
from wisket.nets import check, plan, writer

from conftest import CASES, REPO

HAND = CASES / "nets" / "near_stub" / "case.toml"
LIBERTY = REPO / "lib" / "wisket_tt.lib"
COMMITTED = "metal2_min_far"
DRIVERS = ["victim_driver/Q", "aggressor_driver/Q"]
FEMTO = 1e-15
PICO = 1e-12

# Metal2 in ngspice() of the Magic tech, 0.2 um wide at 0.21 um: 88 mohm/sq, area 18.18 aF/um^2,
# perimeter 34.798 aF/um, sidewall 40.981 aF/um over (s - 0.033 um)
OHMS_PER_UM = 0.44
ALONE_AF = 73.232        # 18.18 * 0.2 + 2 * 34.798
BESIDE_AF = 40.122246    # 18.18 * 0.2 + 34.798 * (1 + 2/pi atan(0.02 * 18.18 * 0.21))
COUPLING_AF = 231.531073  # 40.981 / 0.177


def close(value, rel=1e-6):
    # pytest.approx would allow 1e-12 absolute, which passes any femtofarad
    return pytest.approx(value, rel=rel, abs=0)


def hand_case(**changes):
    return dataclasses.replace(cases.read(HAND), **changes)


def copied(tmp_path, name=COMMITTED):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def edit(path, change):
    path.write_text("\n".join(change(line) for line in path.read_text().splitlines()) + "\n")


# Elmore delay

def test_a_two_segment_ladder_against_a_hand_elmore_delay():
    line = cases.Line("victim", "d", ["b"], [("d", "a", 100.0), ("a", "b", 300.0)],
                      {"d": 9 * FEMTO, "a": 2 * FEMTO, "b": 5 * FEMTO})
    # a: 100 * (2 + 5 + 1) fF, b: a + 300 * (5 + 1) fF; the driver's own cap adds nothing
    delay = cases.elmore(line, {"b": FEMTO})
    assert delay["a"] == close(0.8 * PICO, rel=1e-9)
    assert delay["b"] == close(2.6 * PICO, rel=1e-9)
    # a coupling of 1 fF at b grounded at 2
    delay = cases.elmore(line, {"b": FEMTO}, {("b", "x"): FEMTO}, factor=2)
    assert delay["a"] == close(1.0 * PICO, rel=1e-9)
    assert delay["b"] == close(3.4 * PICO, rel=1e-9)


def test_halving_the_segment_moves_the_far_end_delay_by_under_half_a_picosecond():
    base = hand_case()
    first, last = base.receivers
    long = dataclasses.replace(base, length_um=500.0, receivers=(first, dataclasses.replace(last, tap_um=500.0)))
    pins = {receiver.node: receiver.capacitance for receiver in long.receivers}
    delays = []
    for segment in (5.0, 2.5):
        pair = cases.build(dataclasses.replace(long, segment_um=segment))
        delays.append(cases.elmore(pair.victim, pins, pair.coupling)[last.node])
    assert delays[0] > 5 * PICO
    assert abs(delays[0] - delays[1]) < 0.5 * PICO


# RC tree of the plain-text case

def path_ohms(line, node):
    parent = {b: (a, ohms) for a, b, ohms in line.resistors}
    total = 0.0
    while node != line.driver:
        node, ohms = parent[node]
        total += ohms
    return total


def test_the_tree_of_the_plain_text_case():
    case = cases.read(HAND)
    pair = cases.build(case)
    # near span 0 to 50 um; stub of 12 um at 30 um
    assert sum(pair.coupling.values()) == close(50 * COUPLING_AF * 1e-18, rel=1e-5)
    assert sum(pair.victim.ground.values()) == close((50 * BESIDE_AF + 62 * ALONE_AF) * 1e-18, rel=1e-5)
    assert sum(pair.aggressor.ground.values()) == close(50 * BESIDE_AF * 1e-18, rel=1e-5)
    # a node at 15 um, inside the span, and one at 75 um, past it
    assert pair.victim.ground["victim:3"] == close(5 * BESIDE_AF * 1e-18, rel=1e-5)
    assert pair.victim.ground["victim:15"] == close(5 * ALONE_AF * 1e-18, rel=1e-5)
    assert path_ohms(pair.victim, "victim_receiver_1:D") == close(42 * OHMS_PER_UM, rel=1e-9)
    assert path_ohms(pair.victim, "victim_receiver_2:GATE") == close(100 * OHMS_PER_UM, rel=1e-9)
    assert path_ohms(pair.aggressor, "aggressor_receiver:D") == close(50 * OHMS_PER_UM, rel=1e-9)
    # 20 trunk pieces of 5 um and the stub in 3 of 4 um
    assert len(pair.victim.resistors) == 23 and len(pair.aggressor.resistors) == 10
    assert max(ohms for line in pair.lines() for _, _, ohms in line.resistors) <= 5 * OHMS_PER_UM * (1 + 1e-9)
    # the aggressor runs against the victim, and only the first 50 um couple
    assert ("victim_driver:Q", "aggressor_receiver:D") in pair.coupling
    assert ("victim:10", "aggressor_driver:Q") in pair.coupling
    assert {a for a, _ in pair.coupling} == {"victim_driver:Q", *(f"victim:{k}" for k in range(1, 11))}
    assert all(b in pair.aggressor.ground for _, b in pair.coupling)


# length cap at ss

@pytest.mark.parametrize("aggressor_ff, limiting, cap_um", [
    # victim: (79.9942 + 43.938372) / 2 + 254.533708 aF/um after 5.5 fF of pins and 12 um of stub
    (600, "victim", 927.4568),
    # aggressor: 43.938372 / 2 + 254.533708 aF/um after 2 fF of pin
    (100, "aggressor", 354.4267),
])
def test_a_case_at_its_length_cap_passes_and_one_percent_past_fails(aggressor_ff, limiting, cap_um):
    base = hand_case()
    case = dataclasses.replace(base, aggressor=dataclasses.replace(base.aggressor,
                                                                   max_capacitance=aggressor_ff * FEMTO))
    cap = plan.length_cap(case, "ss")
    assert cap == close(cap_um, rel=1e-5)
    assert plan.overloads(dataclasses.replace(case, length_um=cap), "ss") == []
    past = plan.overloads(dataclasses.replace(case, length_um=1.01 * cap), "ss")
    assert [name for name, _, _ in past] == [limiting]
    assert past[0][1] > past[0][2]


# garbled case.toml

@pytest.mark.parametrize("old, new, message", [
    ("width_um = 0.2", 'width_um = "wide"', "width_um is not a float"),
    ("segment_um = 5", "segment_um = 0", "segment_um must be above zero"),
    ("spacing_um = 0.21\n", "", "no spacing_um"),
    ("tap_um = 100\n", "", "[[receivers]] 2: no tap_um"),
    ("tap_um = 100", "tap_um = 101", "receiver victim_receiver_2 sits off the trunk"),
    ('coupling = "near"', 'coupling = "middle"', "coupling 'middle' is not one of whole, near, far"),
    ('direction = "opposite"', 'direction = "sideways"', "direction 'sideways' is not one of same, opposite"),
    ('layer = "Metal2"', 'layer = "Metal9"', "layer 'Metal9' is not one of"),
    ('instance = "aggressor_receiver"', 'instance = "victim_driver"', "an instance name is used twice"),
    ("[aggressor]", "[aggressor", "does not parse"),
    ('layer = "Metal2"', 'layer = "Metal2"\nshield = "Metal3"', "unknown keys shield"),
], ids=["bad-value", "zero-segment", "missing-key", "missing-tap", "tap-past-end", "unknown-coupling",
        "unknown-direction", "unknown-layer", "instance-twice", "not-toml", "unknown-key"])
def test_a_garbled_case_fails_naming_the_file(tmp_path, old, new, message):
    text = HAND.read_text()
    assert old in text
    path = tmp_path / "case.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(cases.CaseError) as error:
        cases.read(path)
    assert message in str(error.value)
    assert str(path) in str(error.value)


def test_the_writer_writes_nothing_when_one_case_of_several_is_bad(tmp_path):
    good = cases.read(HAND)
    bad = dataclasses.replace(good, name="bad", driver=dataclasses.replace(good.driver, cell="sg13g2_inv_1"))
    drawn = {"good": (good, HAND.read_text()), "bad": (bad, HAND.read_text())}
    out = tmp_path / "cases"
    out.mkdir()
    with pytest.raises(cases.CaseError, match="cell sg13g2_inv_1 of victim_driver is not one of ours"):
        writer.write_all(out, drawn)
    assert list(out.iterdir()) == []


# check of a written case

def test_a_committed_case_holds(tmp_path):
    assert check.check_case(copied(tmp_path), LIBERTY) == []


def coupling_to_ground(path):
    head, tail = path.read_text().split("* coupling\n")
    path.write_text(head + "* coupling\n" + re.sub(r"^(C\d+ \S+) \S+ (\S+)$", r"\1 0 \2", tail, flags=re.M))


def ground_times(factor):
    def change(line):
        found = re.fullmatch(r"(C\d+ \S+ 0) (\S+)", line)
        return f"{found.group(1)} {float(found.group(2)) * factor:.6g}" if found else line
    return change


def doubled_coupling(folder):
    """net_c2.spef with each grounded coupling doubled, as 2 c2 - c0 line by line."""
    c0 = (folder / "net_c0.spef").read_text().splitlines()
    c2 = (folder / "net_c2.spef").read_text().splitlines()
    assert len(c0) == len(c2)
    lines = []
    for zero, two in zip(c0, c2):
        if zero != two:
            words = two.split()
            words[-1] = f"{2 * float(words[-1]) - float(zero.split()[-1]):.6g}"
            two = " ".join(words)
        lines.append(two)
    (folder / "net_c2.spef").write_text("\n".join(lines) + "\n")


def test_coupling_moved_to_ground_in_net_sp_fails(tmp_path):
    folder = copied(tmp_path)
    coupling_to_ground(folder / "net.sp")
    problems = check.check_case(folder, LIBERTY)
    assert problems and all(str(folder / "net.sp") in problem for problem in problems)
    # 275 um of the far half at 231.531 aF/um
    assert any("coupling is 0 fF where the case gives 63.67 fF" in problem for problem in problems)


def test_a_capacitor_within_the_victim_fails(tmp_path):
    folder = copied(tmp_path)
    edit(folder / "net.sp", lambda line: line.replace("C362 victim_109 aggressor_1", "C362 victim_109 victim_108"))
    case = cases.read(folder / "case.toml")
    problems = check.check_netlist(case, check.expected(case), folder / "net.sp")
    assert (f"{folder / 'net.sp'}: the capacitor between victim_109 and victim_108 does not join the victim "
            "to the aggressor") in problems


def test_a_resistor_closing_a_loop_in_net_sp_fails(tmp_path):
    # 88 ohm beside the first 200 um halves their resistance, and no receiver taps the nodes it reaches first
    folder = copied(tmp_path)
    text = (folder / "net.sp").read_text()
    (folder / "net.sp").write_text(text.replace(".ends", "R999 victim_driver_Q victim_40 88\n.ends"))
    case = cases.read(folder / "case.toml")
    problems = check.check_netlist(case, check.expected(case), folder / "net.sp")
    assert problems and all(str(folder / "net.sp") in problem for problem in problems)


def test_a_receiver_resistor_dropped_from_net_spef_fails(tmp_path):
    folder = copied(tmp_path)
    edit(folder / "net.spef", lambda line: "" if line.endswith(" victim_receiver_1:D 2.2") else line)
    assert "victim_receiver_1:D 2.2" not in (folder / "net.spef").read_text()
    problems = check.check_case(folder, LIBERTY)
    assert problems and all(str(folder / "net.spef") in problem for problem in problems)
    assert any("receiver victim_receiver_1:D is not on the victim net" in problem for problem in problems)


def test_a_doubled_coupling_in_net_c2_fails(tmp_path):
    folder = copied(tmp_path)
    doubled_coupling(folder)
    problems = check.check_case(folder, LIBERTY)
    assert problems and all("net_c2.spef" in problem for problem in problems)
    # 36.30 fF of ground and 63.67 fF of coupling, grounded at 4 where the case wants 2
    assert f"{folder / 'net_c2.spef'}: victim capacitance to ground is 291 fF where the case gives 163.6 fF" in (
        problem.split(" (")[0] for problem in problems)
    assert any("victim driver grows by 191 fF from net_c1.spef to net_c2.spef" in problem for problem in problems)


def test_doubled_ground_in_net_sp_fails(tmp_path):
    folder = copied(tmp_path)
    edit(folder / "net.sp", ground_times(2))
    problems = check.check_case(folder, LIBERTY)
    assert problems and all(str(folder / "net.sp") in problem for problem in problems)
    # 275 um beside at 40.1222 aF/um and 345 um alone at 73.232 aF/um
    assert any("victim capacitance to ground is 72.6 fF where the case gives 36.3 fF" in problem
               for problem in problems)


@pytest.mark.parametrize("factor, holds", [(1.009, True), (1.011, False), (0.991, True), (0.989, False)])
def test_ground_just_within_and_past_one_percent(tmp_path, factor, holds):
    folder = copied(tmp_path)
    edit(folder / "net.sp", ground_times(factor))
    case = cases.read(folder / "case.toml")
    problems = check.check_netlist(case, check.expected(case), folder / "net.sp")
    assert (problems == []) == holds, problems


def test_check_main_statuses(tmp_path):
    out = io.StringIO()
    assert check.main(tmp_path, LIBERTY, out) == 2
    assert "holds no case folder" in out.getvalue()
    copied(tmp_path, "metal3_double_near")
    broken = copied(tmp_path)
    edit(broken / "net.sp", ground_times(2))
    out = io.StringIO()
    assert check.main(tmp_path, LIBERTY, out) == 1
    text = out.getvalue()
    assert f"net check failed: {COMMITTED}: {broken / 'net.sp'}" in text
    assert "metal3_double_near" not in text
    assert text.endswith("net check: 1 of 2 cases hold\n")


@pytest.mark.parametrize("share, holds", [(0.99995, True), (0.9998, False), (1.00005, True), (1.0002, False)])
def test_a_node_of_net_c2_just_within_and_past_its_grounded_coupling(tmp_path, share, holds):
    folder = copied(tmp_path)
    # victim:60 is one node inside the coupled span, whose coupling net_c2.spef carries twice
    edit(folder / "net_c2.spef", lambda line: (
        f"{line.split()[0]} victim:60 {float(line.split()[2]) * share:.9g}"
        if re.fullmatch(r"\d+ victim:60 \S+", line) else line))
    problems = check.check_case(folder, LIBERTY)
    moved = [problem for problem in problems if "node victim:60 carries" in problem]
    assert (not moved) == holds, problems


def test_grounded_coupling_moved_to_the_next_node_fails(tmp_path):
    folder = copied(tmp_path)
    lines = (folder / "net_c1.spef").read_text().splitlines()
    first = next(k for k, line in enumerate(lines) if re.fullmatch(r"\d+ victim:60 \S+", line))
    second = next(k for k, line in enumerate(lines) if re.fullmatch(r"\d+ victim:61 \S+", line))
    moved = float(lines[first].split()[2]) / 2
    lines[first] = f"{lines[first].split()[0]} victim:60 {moved:.9g}"
    lines[second] = f"{lines[second].split()[0]} victim:61 {float(lines[second].split()[2]) + moved:.9g}"
    (folder / "net_c1.spef").write_text("\n".join(lines) + "\n")
    problems = check.check_case(folder, LIBERTY)
    assert any("net_c1.spef: node victim:60 carries" in problem for problem in problems), problems


# the plan and the committed cases

@pytest.mark.parametrize("old, new, message", [
    ("receivers = [1, 2, 3]", "receivers = [0, 2, 3]", "one receiver or more, not 0"),
    ("spacings = [1, 2]", "spacings = [1, 3]", "spacing 3 is not one of"),
    ('couplings = ["whole", "near", "far"]', 'couplings = ["whole", "middle"]', "coupling 'middle' is not one of"),
    ("length_um = [200.0, 1000.0]", "length_um = [1000.0, 200.0]", "length_um must rise"),
    ("seed = 20261221\n", "", "has no seed"),
    ("seed = 20261221", "seed = 20261221\nshield = 1", "unknown keys shield"),
])
def test_a_garbled_plan_fails_naming_the_file(tmp_path, old, new, message):
    text = (CASES / "plan.toml").read_text()
    assert old in text
    path = tmp_path / "plan.toml"
    path.write_text(text.replace(old, new, 1))
    with pytest.raises(plan.PlanError) as error:
        plan.read(path)
    assert message in str(error.value)
    assert str(path) in str(error.value)


def test_the_plan_draws_the_committed_cases_byte_for_byte(tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    drawn = plan.draw(plan.read(CASES / "plan.toml"))
    assert len(drawn) == 24
    assert [folder.name for folder in check.case_folders(CASES)] == sorted(drawn)
    written = writer.write_all(tmp_path, drawn)
    for folder in written:
        for name in ("case.toml", *writer.FILES):
            assert (folder / name).read_bytes() == (CASES / folder.name / name).read_bytes(), f"{folder.name}/{name}"
        # the files follow from case.toml alone
        case = cases.read(folder / "case.toml")
        assert writer.texts(case, quiet.read(case.corner, REPO / "models")) == {
            name: (folder / name).read_text() for name in writer.FILES}, folder.name


# OpenSTA

def test_opensta_loads_against_a_hand_sum():
    loads = sta.net_loads(CASES / COMMITTED, "net_c0.spef", LIBERTY, DRIVERS)
    total, pins, wire = loads["victim"]
    # receivers of 2.52821, 2.67849 and 2.90408 fF; 275 um beside and 345 um alone
    assert pins == close(8.11078 * FEMTO, rel=1e-5)
    assert wire == close((275 * BESIDE_AF + 345 * ALONE_AF) * 1e-18, rel=1e-4)
    assert total == close(pins + wire, rel=1e-6)


def test_an_unknown_instance_in_net_spef_fails_in_opensta(tmp_path):
    folder = copied(tmp_path)
    edit(folder / "net.spef", lambda line: line.replace("victim_receiver_3:", "victim_receiver_9:"))
    with pytest.raises(sta.StaError, match="instance victim_receiver_9:GATE not found"):
        sta.net_loads(folder, "net.spef", LIBERTY, DRIVERS)


def test_sta_missing_from_path_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(sta.StaError, match="sta is not on PATH"):
        sta.net_loads(CASES / COMMITTED, "net.spef", LIBERTY, DRIVERS)


def test_a_plan_whose_shortest_line_is_past_a_cap_fails(tmp_path, monkeypatch):
    monkeypatch.chdir(REPO)
    # metal2_min_whole is capped at 528.3 um at ss
    text = (CASES / "plan.toml").read_text().replace("length_um = [200.0, 1000.0]", "length_um = [530.0, 1000.0]")
    path = tmp_path / "plan.toml"
    path.write_text(text)
    with pytest.raises(plan.PlanError, match=r"metal2_min_whole: the length cap of 528.3 um at ss is below "
                                             r"the plan's shortest line of 530.0 um"):
        plan.draw(plan.read(path))
    text = text.replace("length_um = [530.0, 1000.0]", "length_um = [520.0, 1000.0]")
    path.write_text(text)
    assert len(plan.draw(plan.read(path))) == 24


def test_an_sta_that_hangs_or_warns_fails(tmp_path, monkeypatch):
    fake = tmp_path / "sta"
    fake.write_text("#!/bin/sh\nsleep 5\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    monkeypatch.setattr(sta, "TIMEOUT", 0.5)
    with pytest.raises(sta.StaError, match="took longer than 0.5 s"):
        sta.net_loads(CASES / COMMITTED, "net.spef", LIBERTY, DRIVERS)
    fake.write_text("#!/bin/sh\necho 'Warning: something'\necho 'wisket load victim total 1 pin 1 wire 1'\n")
    with pytest.raises(sta.StaError, match="Warning: something"):
        sta.net_loads(CASES / COMMITTED, "net.spef", LIBERTY, DRIVERS)
    fake.write_text("#!/bin/sh\necho 'wisket load victim total 1 pin 1 wire 1'\n")
    with pytest.raises(sta.StaError, match="printed no load of aggressor"):
        sta.net_loads(CASES / COMMITTED, "net.spef", LIBERTY, DRIVERS)
