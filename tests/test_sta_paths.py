"""OpenSTA's paths from the victim driver's launching clock pin to each receiver, and the SDF of each run."""

import math
import re
import shutil
import subprocess

import pytest

from wisket import liberty, sta
from wisket.driver import models as quiet
from wisket.nets import case as cases
from wisket.nets import reduce, spef, writer

from conftest import CASES, REPO

LIBERTY = REPO / "lib" / "wisket_tt.lib"
LATCH_CASE = "metal2_min_whole"   # sg13g2_dllrq_1 driving two GATE_N pins, at 55 um on a 25 um stub and at 220 um
FLOP_CASE = "metal3_double_far"   # sg13g2_dfrbp_1 driving one CLK pin at 750 um
CLOCK_SLEW_NS = 0.0966
PICO = 1e-12
FEMTO = 1e-15
PICOFARAD = 1e-12


def copied(tmp_path, name=LATCH_CASE):
    folder = tmp_path / name
    shutil.copytree(CASES / name, folder)
    return folder


def edit(path, old, new):
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


def table_at(table, load_pf):
    """A delay table at the clock slew of top.sdc, an index point, and a load between two index points."""
    row = table["values"][table["index_1"].index(CLOCK_SLEW_NS)]
    loads = table["index_2"]
    upper = next(k for k, point in enumerate(loads) if point > load_pf)
    assert upper > 0 and loads[upper - 1] < load_pf, "the load must lie between index points"
    share = (load_pf - loads[upper - 1]) / (loads[upper] - loads[upper - 1])
    return (row[upper - 1] + share * (row[upper] - row[upper - 1])) * 1e-9


# lumped_cap

@pytest.mark.parametrize("name, clock, timing_type", [(LATCH_CASE, "GATE_N", "falling_edge"),
                                                      (FLOP_CASE, "CLK", "rising_edge")])
def test_lumped_cap_is_the_driver_table_at_the_total_load(tmp_path, name, clock, timing_type):
    case = cases.read(CASES / name / "case.toml")
    run = sta.victim_paths(CASES / name, LIBERTY, "lumped_cap", "net_c1.spef", tmp_path)
    totals = cases.wire_totals(case, case.corner)
    wire = totals["victim"] + totals["coupling"]
    tables = {table["table"]: table for table in liberty.read_tables(LIBERTY, case.driver.cell)
              if table["pin"] == "Q" and table["related_pin"] == clock and table["timing_type"] == timing_type}
    hand = {}
    for edge in sta.EDGES:
        pins = sum(liberty.read_pins(LIBERTY, receiver.cell)[receiver.pin][f"{edge}_capacitance"]
                   for receiver in case.receivers) * PICOFARAD
        load_pf = (wire + pins) / PICOFARAD
        hand[edge] = table_at(tables[f"cell_{edge}"], load_pf), table_at(tables[f"{edge}_transition"], load_pf)
    # a swapped edge would be off by more than the 10 ps between them
    assert abs(hand["rise"][0] - hand["fall"][0]) > 10 * PICO
    for node, edges in run.arrivals.items():
        for edge, arrival in edges.items():
            assert arrival.delay == pytest.approx(hand[edge][0], abs=0.1 * PICO), (node, edge)
            assert arrival.slew == pytest.approx(hand[edge][1], abs=0.1 * PICO), (node, edge)
            assert arrival.wire == 0.0


# arnoldi

def delays(name, calculator, spef_name, out):
    return sta.victim_paths(CASES / name, LIBERTY, calculator, spef_name, out).arrivals


def test_arnoldi_is_slower_with_the_coupling_doubled(tmp_path):
    grounded = {spef: delays(LATCH_CASE, "arnoldi", spef, tmp_path) for spef in ("net_c0.spef", "net_c1.spef",
                                                                                  "net_c2.spef")}
    for node, edges in grounded["net_c0.spef"].items():
        for edge, alone in edges.items():
            once = grounded["net_c1.spef"][node][edge].delay
            twice = grounded["net_c2.spef"][node][edge].delay
            assert alone.delay < once < twice, (node, edge)


def test_arnoldi_reaches_the_far_receiver_later(tmp_path):
    for spef_name in ("net_c0.spef", "net_c2.spef"):
        arrivals = delays(LATCH_CASE, "arnoldi", spef_name, tmp_path)
        for edge in sta.EDGES:
            near, far = (arrivals[node][edge] for node in ("victim_receiver_1:GATE_N", "victim_receiver_2:GATE_N"))
            assert far.delay > near.delay, (spef_name, edge)
            assert far.wire > near.wire, (spef_name, edge)


@pytest.mark.parametrize("calculator, spef_name, factor", [("dmp_ceff_elmore", "net_c1.spef", 1),
                                                           ("arnoldi", "net_c0.spef", 0),
                                                           ("arnoldi", "net_c2.spef", 2)])
def test_wire_delay_against_a_hand_elmore_delay(tmp_path, calculator, spef_name, factor):
    # A ramp of a few hundred ps through a tree whose Elmore delay is a few ps lags by about that Elmore delay.
    # On this case dmp_ceff_elmore came within 0.2% of it and arnoldi within 1.1%.
    case = cases.read(CASES / LATCH_CASE / "case.toml")
    pair = cases.build(case)
    pins = {receiver.node: receiver.capacitance for receiver in case.receivers}
    hand = cases.elmore(pair.victim, pins, pair.coupling, factor=factor)
    for node, edges in delays(LATCH_CASE, calculator, spef_name, tmp_path).items():
        for edge, arrival in edges.items():
            assert arrival.wire == pytest.approx(hand[node], rel=0.02, abs=0), (node, edge)


# where the arrival comes from

REPORT_WORST = """read_liberty $::env(WISKET_LIBERTY)
read_verilog $::env(WISKET_CASE)/top.v
link_design top
read_sdc $::env(WISKET_CASE)/top.sdc
set_propagated_clock [all_clocks]
read_spef $::env(WISKET_CASE)/net_c1.spef
sta::find_timing 1
puts "worst [get_property [get_pins victim_receiver_1/GATE_N] arrival_max_rise]"
"""


def worst_rise(tmp_path, folder):
    script = tmp_path / "worst.tcl"
    script.write_text(REPORT_WORST)
    lines = sta.run(script, {"WISKET_LIBERTY": str(LIBERTY), "WISKET_CASE": str(folder)}, "worst arrival")
    return float(next(line.split()[1] for line in lines if line.startswith("worst "))) * 1e-9


@pytest.mark.parametrize("name, late_ns", [(LATCH_CASE, 7), ("metal3_min_near", 2)])
def test_the_arrival_comes_through_the_clock_pin_and_not_d(tmp_path, name, late_ns):
    committed = delays(name, "arnoldi", "net_c1.spef", tmp_path / "committed")
    quiet = copied(tmp_path / "quiet", name)
    edit(quiet / "top.sdc", "[get_ports {clk aggressor_clk}]", "[get_ports {clk aggressor_clk victim_driver_d}]")
    assert sta.victim_paths(quiet, LIBERTY, "arnoldi", "net_c1.spef", tmp_path).arrivals == committed
    # D arriving while the latch is open passes through it and becomes the worst arrival at the receiver
    late = copied(tmp_path / "late", name)
    with (late / "top.sdc").open("a") as sdc:
        sdc.write(f"set_input_delay {late_ns} -clock clk [get_ports victim_driver_d]\n")
    assert worst_rise(tmp_path, late) > late_ns * 1e-9
    assert worst_rise(tmp_path, CASES / name) < late_ns * 1e-9
    assert sta.victim_paths(late, LIBERTY, "arnoldi", "net_c1.spef", tmp_path).arrivals == committed


@pytest.mark.parametrize("cell, pin, edge", [("sg13g2_dfrbp_1", "CLK", "rise"), ("sg13g2_dfrbp_2", "CLK", "rise"),
                                             ("sg13g2_sdfbbp_1", "CLK", "rise"), ("sg13g2_dlhq_1", "GATE", "rise"),
                                             ("sg13g2_dllrq_1", "GATE_N", "fall")])
def test_the_launching_pin_of_each_cell(cell, pin, edge):
    assert sta.launching_pin(cell) == (pin, edge)


def test_a_driver_that_is_not_ours_fails():
    with pytest.raises(sta.StaError, match="sg13g2_inv_1 is not one of our cells"):
        sta.launching_pin("sg13g2_inv_1")


# SDF

def test_the_sdf_holds_an_interconnect_to_each_receiver(tmp_path):
    run = sta.victim_paths(CASES / LATCH_CASE, LIBERTY, "arnoldi", "net_c1.spef", tmp_path)
    assert run.sdf == tmp_path / "metal2_min_whole_arnoldi_net_c1.sdf"
    text = run.sdf.read_text()
    for node, edges in run.arrivals.items():
        entries = re.findall(r"\(INTERCONNECT victim_driver/Q " + re.escape(node.replace(":", "/")) +
                             r" \((\S+)::\S+\) \((\S+)::\S+\)\)", text)
        assert len(entries) == 1, node
        # written to 1e-6 ns
        for edge, value in zip(sta.EDGES, entries[0]):
            assert float(value) * 1e-9 == pytest.approx(edges[edge].wire, abs=0.6 * FEMTO), (node, edge)
            assert edges[edge].wire > 1 * PICO


def test_the_lumped_sdf_holds_a_zero_interconnect_to_each_receiver(tmp_path):
    run = sta.victim_paths(CASES / LATCH_CASE, LIBERTY, "lumped_cap", "net_c1.spef", tmp_path)
    text = run.sdf.read_text()
    for node in run.arrivals:
        assert f"(INTERCONNECT victim_driver/Q {node.replace(':', '/')} (0.000000::0.000000)" in text


def renamed_driver(text):
    return text.replace("(INSTANCE victim_driver)", "(INSTANCE victim_driver_9)", 1)


def launching_arc_left_out(text):
    # the first IOPATH from GATE_N to Q after the driver's INSTANCE line
    start = text.index("(INSTANCE victim_driver)")
    line = re.compile(r"^ *\(IOPATH GATE_N Q .*\n", re.MULTILINE).search(text, start)
    return text[:line.start()] + text[line.end():]


@pytest.mark.parametrize("change, message", [(renamed_driver, "sdf printed a warning"),
                                             (launching_arc_left_out, "read_sdf left arcs unannotated")],
                         ids=["unknown-instance", "arc-left-out"])
def test_an_sdf_that_warns_or_leaves_an_arc_out_fails_on_reading_back(tmp_path, change, message):
    run = sta.victim_paths(CASES / LATCH_CASE, LIBERTY, "arnoldi", "net_c1.spef", tmp_path)
    back = sta.read_back(CASES / LATCH_CASE, LIBERTY, run.sdf)["victim_receiver_2:GATE_N"]["rise"]
    assert back.delay == pytest.approx(run.arrivals["victim_receiver_2:GATE_N"]["rise"].delay, abs=sta.READ_BACK)
    text = run.sdf.read_text()
    run.sdf.write_text(change(text))
    assert run.sdf.read_text() != text
    with pytest.raises(sta.StaError, match=message):
        sta.read_back(CASES / LATCH_CASE, LIBERTY, run.sdf)


# failures

def test_a_missing_spef_fails(tmp_path):
    folder = copied(tmp_path)
    (folder / "net_pi.spef").unlink()
    with pytest.raises(sta.StaError, match=r"net_pi.spef is missing"):
        sta.victim_paths(folder, LIBERTY, "dmp_ceff_elmore", "net_pi.spef", tmp_path / "out")


def test_a_missing_case_toml_fails(tmp_path):
    folder = copied(tmp_path)
    (folder / "case.toml").unlink()
    with pytest.raises(sta.StaError, match="case.toml is missing"):
        sta.victim_paths(folder, LIBERTY, "arnoldi", "net_c1.spef", tmp_path)


def test_an_unknown_calculator_fails(tmp_path):
    with pytest.raises(sta.StaError, match="delay calculator elmore not found"):
        sta.victim_paths(CASES / LATCH_CASE, LIBERTY, "elmore", "net_c1.spef", tmp_path)


def test_a_receiver_that_the_netlist_lacks_fails(tmp_path):
    folder = copied(tmp_path)
    edit(folder / "case.toml", 'instance = "victim_receiver_2"', 'instance = "victim_receiver_9"')
    with pytest.raises(sta.StaError, match="top.v has no pin victim_receiver_9/GATE_N"):
        sta.victim_paths(folder, LIBERTY, "arnoldi", "net_c1.spef", tmp_path)


def test_a_receiver_off_the_victim_net_fails(tmp_path):
    folder = copied(tmp_path)
    text = (folder / "case.toml").read_text()
    text = text.replace('instance = "victim_receiver_2"\ncell = "sg13g2_dllrq_1"\npin = "GATE_N"',
                        'instance = "victim_receiver_2"\ncell = "sg13g2_dllrq_1"\npin = "D"')
    assert 'pin = "D"' in text
    (folder / "case.toml").write_text(text)
    with pytest.raises(sta.StaError, match="victim_receiver_2/D is not on the victim net"):
        sta.victim_paths(folder, LIBERTY, "arnoldi", "net_c1.spef", tmp_path)


def test_a_spef_that_warns_fails(tmp_path):
    folder = copied(tmp_path)
    edit(folder / "net_c1.spef", "*I victim_receiver_1:GATE_N I", "*I victim_receiver_7:GATE_N I")
    with pytest.raises(sta.StaError, match="spef printed a warning"):
        sta.victim_paths(folder, LIBERTY, "arnoldi", "net_c1.spef", tmp_path)


# an sta that prints too little or the wrong thing

RECEIVERS = ("victim_receiver_1/GATE_N", "victim_receiver_2/GATE_N")


def path_line(pin, edge, arrival=5.435e-9, slew="2.800000000e-10"):
    return f"wisket path {pin} {edge} clock 5.000000000e-09 driver 5.433000000e-09 arrival {arrival:.9e} slew {slew}"


def all_lines(changes=None):
    changes = changes or {}
    return [changes.get((pin, edge), path_line(pin, edge)) for pin in RECEIVERS for edge in sta.EDGES]


def fake_sta(tmp_path, monkeypatch, written, read_back=None, writes_sdf=True):
    (tmp_path / "written.txt").write_text("\n".join(written) + "\n")
    (tmp_path / "read_back.txt").write_text("\n".join(all_lines() if read_back is None else read_back) + "\n")
    touch = 'touch "$WISKET_WRITE_SDF"' if writes_sdf else ""
    fake = tmp_path / "sta"
    fake.write_text(f'#!/bin/sh\nif [ -n "$WISKET_READ_SDF" ]; then cat {tmp_path}/read_back.txt; exit 0; fi\n'
                    f"{touch}\ncat {tmp_path}/written.txt\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", f"{tmp_path}:/usr/bin:/bin")
    return lambda spef="net_c1.spef", calculator="arnoldi": sta.victim_paths(CASES / LATCH_CASE, LIBERTY, calculator,
                                                                             spef, tmp_path / "out")


def test_a_fake_sta_that_prints_every_path_passes(tmp_path, monkeypatch):
    run = fake_sta(tmp_path, monkeypatch, all_lines())()
    arrival = run.arrivals["victim_receiver_2:GATE_N"]["fall"]
    assert arrival.delay == pytest.approx(0.435e-9, abs=1e-21)
    assert arrival.wire == pytest.approx(2e-12, abs=1e-21)


@pytest.mark.parametrize("written, message", [
    (all_lines()[:-1], "sta printed no fall of victim_receiver_2:GATE_N"),
    (all_lines()[:2], "sta printed no rise or fall of victim_receiver_2:GATE_N"),
    (all_lines() + [path_line(RECEIVERS[0], "rise")], "printed the rise of victim_receiver_1:GATE_N twice"),
    (all_lines() + [path_line("victim_receiver_3/GATE_N", "rise")], "a path to victim_receiver_3:GATE_N, which is no"),
    (all_lines({(RECEIVERS[0], "rise"): path_line(RECEIVERS[0], "rise")[:-20]}), "cannot parse"),
    (all_lines({(RECEIVERS[0], "rise"): path_line(RECEIVERS[0], "rise", slew="nan")}), "is not finite"),
    (all_lines({(RECEIVERS[0], "rise"): path_line(RECEIVERS[0], "rise", slew="inf")}), "is not finite"),
    (all_lines({(RECEIVERS[0], "rise"): path_line(RECEIVERS[0], "rise", slew="2.8e-1O")}), "is not a number"),
    (all_lines({(RECEIVERS[0], "rise"): path_line(RECEIVERS[0], "rise", arrival=5.4e-9)}), "wire delay of -3"),
    (all_lines({(RECEIVERS[0], "rise"): path_line(RECEIVERS[0], "rise", slew="0")}), "a slew of 0 s"),
    (all_lines() + ["Warning: victim has no driver"], "Warning: victim has no driver"),
], ids=["no-fall", "no-receiver", "twice", "not-a-receiver", "cut-short", "nan", "inf", "garbled", "negative-wire",
        "zero-slew", "warning"])
def test_a_fake_sta_that_prints_too_little_or_garbage_fails(tmp_path, monkeypatch, written, message):
    with pytest.raises(sta.StaError, match=message):
        fake_sta(tmp_path, monkeypatch, written)()


def test_a_run_that_writes_no_sdf_fails(tmp_path, monkeypatch):
    with pytest.raises(sta.StaError, match="sta wrote no .*metal2_min_whole_arnoldi_net_c1.sdf"):
        fake_sta(tmp_path, monkeypatch, all_lines(), writes_sdf=False)()


def test_a_read_back_that_prints_too_little_fails(tmp_path, monkeypatch):
    with pytest.raises(sta.StaError, match="read back: sta printed no fall of victim_receiver_2:GATE_N"):
        fake_sta(tmp_path, monkeypatch, all_lines(), all_lines()[:-1])()


@pytest.mark.parametrize("moved, holds", [(1.9e-15, True), (2.1e-15, False), (-1.9e-15, True), (-2.1e-15, False)])
def test_a_read_back_delay_just_within_and_past_its_rounding(tmp_path, monkeypatch, moved, holds):
    pin = RECEIVERS[1]
    read_back = all_lines({(pin, "fall"): path_line(pin, "fall", arrival=5.435e-9 + moved)})
    run = fake_sta(tmp_path, monkeypatch, all_lines(), read_back)
    if holds:
        assert math.isclose(run().arrivals["victim_receiver_2:GATE_N"]["fall"].delay, 0.435e-9, abs_tol=1e-21)
    else:
        with pytest.raises(sta.StaError, match="read back: the fall of victim_receiver_2:GATE_N moved by"):
            run()


# the reduced nets as OpenSTA reads them, with no command that sets a pi

@pytest.mark.parametrize("name", [LATCH_CASE, "metal2_min_far"])
def test_a_reduced_spef_times_both_edges_as_opensta_reduces_the_detailed_one(tmp_path, name):
    # A reduced SPEF with the coupling grounded once must give what OpenSTA's own reduction of net_c1.spef gives,
    # on the falling edge as on the rising one.
    folder = copied(tmp_path, name)
    case = cases.read(folder / "case.toml")
    pair = cases.build(case)
    loads = writer.pin_loads(case)
    trees = [reduce.pi_tree(reduce.reduce(line, {load: loads[load] for load in line.loads}, pair.coupling, 1.0),
                            loads) for line in pair.lines()]
    (folder / "net_pi.spef").write_text(spef.reduced_text(trees, writer.pin_cells(case)))
    reduced = sta.victim_paths(folder, LIBERTY, "dmp_ceff_elmore", "net_pi.spef", tmp_path / "out").arrivals
    detailed = delays(name, "dmp_ceff_elmore", "net_c1.spef", tmp_path)
    for node, edges in detailed.items():
        for edge, arrival in edges.items():
            assert reduced[node][edge].delay == pytest.approx(arrival.delay, abs=0.1 * PICO), (node, edge)
            assert reduced[node][edge].wire > 5 * FEMTO


@pytest.mark.parametrize("name", ["metal4_min_whole", LATCH_CASE])
def test_the_committed_net_pi_adds_its_elmore_delay_on_both_edges(tmp_path, name):
    # dmp_ceff_elmore adds about the Elmore delay that net_pi.spef carries, that of the line with its coupling
    # grounded once; an edge that found no pi would add none
    case = cases.read(CASES / name / "case.toml")
    pair = cases.build(case)
    hand = cases.elmore(pair.victim, {receiver.node: receiver.capacitance for receiver in case.receivers},
                        pair.coupling, factor=1)
    for node, edges in delays(name, "dmp_ceff_elmore", "net_pi.spef", tmp_path).items():
        for edge, arrival in edges.items():
            assert arrival.wire == pytest.approx(hand[node], rel=0.02, abs=0), (node, edge)


def rising_only(case):
    """A reduced SPEF of a case in *R_NET, which OpenSTA 3.1.0 keeps for the rising edge at max only."""
    pair = cases.build(case)
    cells = writer.pin_cells(case)
    lines = list(spef.HEADER)
    for reduction in writer.reductions(case, pair, quiet.read(case.corner)):
        pi = reduction.pi
        lines += ["", f"*R_NET {reduction.line} {reduction.wire / FEMTO:.6g}", f"*DRIVER {reduction.driver}",
                  f"*CELL {cells[reduction.driver]}",
                  f"*C2_R1_C1 {pi.near / FEMTO:.9g} {pi.resistance:.9g} {pi.far / FEMTO:.9g}", "*LOADS",
                  *(f"*RC {load} {seconds / 1e-9:.6g}" for load, seconds in reduction.elmore.items()), "*END"]
    return "\n".join(lines) + "\n"


def test_a_reduced_spef_that_opensta_keeps_for_one_edge_fails(tmp_path):
    folder = copied(tmp_path)
    (folder / "rising.spef").write_text(rising_only(cases.read(folder / "case.toml")))
    with pytest.raises(sta.StaError, match="net victim holds no pi for the rise edge at min"):
        sta.victim_paths(folder, LIBERTY, "dmp_ceff_elmore", "rising.spef", tmp_path / "out")
    # arnoldi reads no pi, so it asks for none
    sta.victim_paths(folder, LIBERTY, "arnoldi", "net_c1.spef", tmp_path / "out")


@pytest.mark.parametrize("printed, failure", [
    ("all is well", None),
    ("Warning: a reader's note", "wisket failed: probe printed a warning"),
    ("DMP failed for driver victim_driver/Q", "wisket failed: probe: the dmp_ceff calculator failed"),
])
def test_every_step_of_the_scripts_fails_on_a_warning_or_a_failed_dmp(tmp_path, printed, failure):
    script = tmp_path / "probe.tcl"
    script.write_text(f"source {sta.STA / 'quiet.tcl'}\nquietly probe {{puts \"{printed}\"}}\nputs done\n")
    done = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)], capture_output=True, text=True,
                          timeout=60)
    if failure is None:
        assert (done.returncode, done.stdout.splitlines()[-1]) == (0, "done")
    else:
        assert done.returncode == 2 and done.stdout.splitlines()[-1] == failure, done.stdout


def test_a_case_whose_clock_is_ideal_fails(tmp_path):
    folder = copied(tmp_path)
    edit(folder / "top.sdc", "set_propagated_clock [all_clocks]\n", "")
    with pytest.raises(sta.StaError, match="top.sdc leaves clk ideal"):
        sta.victim_paths(folder, LIBERTY, "lumped_cap", "net_c1.spef", tmp_path / "out")
