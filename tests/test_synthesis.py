import json
from pathlib import Path

import pytest

from wisket import synthesis
from wisket.cli import main as wisket

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "wisket_tt.lib"
SAMPLE = ROOT / "lib" / "sample" / "wisket_tt_sg13g2_dfrbp_1.lib"
CASES = Path(__file__).parent / "cases"
LATCHES = CASES / "latches.lib"
DIRECT_LIBERTY = CASES / "direct.lib"
SHIFT_REGISTER, PIPELINE, DIRECT = synthesis.DESIGNS
SET_FLOP = synthesis.Design("set_flop", CASES / "set_flop.v", {"sg13g2_dfrbp_1": 1})
WRONG_PORT = synthesis.Design("wrong_port", CASES / "wrong_port.v", {"sg13g2_sdfbbp_1": 1}, linked=True)
LINKED_FLOP = synthesis.Design("linked_flop", CASES / "linked_flop.v", {"sg13g2_dfrbp_2": 1, "sg13g2_sdfbbp_1": 1},
                               linked=True)
DOUBLE_DRIVER = synthesis.Design("double_driver", CASES / "double_driver.v", {"sg13g2_dfrbp_2": 2}, linked=True)
MISSING_DATA = synthesis.Design("missing_data", CASES / "missing_data.v", {"sg13g2_dfrbp_2": 1, "sg13g2_sdfbbp_1": 1},
                                linked=True)
LATCH_CELLS = {"sg13g2_dlhq_1", "sg13g2_dllrq_1"}
DIRECT_CELLS = {"sg13g2_dfrbp_2": 2, "sg13g2_sdfbbp_1": 2}


def small_liberty(path, cells):
    groups = "".join(f"  cell ({cell}) {{\n    area : 1;\n  }}\n" for cell in cells)
    path.write_text(f"library (small) {{\n{groups}}}\n")
    return path


def cell_group(liberty, cell):
    text = liberty.read_text()
    start = text.index(f"  cell ({cell}) {{\n")
    return text[start:text.index("\n  }\n", start) + len("\n  }\n")]


def without(text, part):
    assert part in text
    return text.replace(part, "", 1)


def changed(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


def direct_with(folder, *edits):
    """synth/direct_instances.v with each (old, new) of its text replaced, as a linked design."""
    text = DIRECT.source.read_text()
    for old, new in edits:
        text = changed(text, old, new)
    source = folder / "direct_instances.v"
    source.write_text(text)
    return synthesis.Design("direct_instances", source, DIRECT_CELLS, linked=True)


@pytest.mark.parametrize("liberty", [SAMPLE, LIBRARY], ids=["sample", "library"])
def test_the_shift_register_maps_onto_the_flop(liberty):
    assert synthesis.map_design(liberty, SHIFT_REGISTER) == {"sg13g2_dfrbp_1": 4}


def test_the_pipeline_maps_onto_both_latches():
    assert synthesis.map_liberty(LATCHES) == {"latch_pipeline": {"sg13g2_dlhq_1": 4, "sg13g2_dllrq_1": 4}}


def test_the_pipeline_maps_onto_the_latches_of_the_library():
    assert LATCH_CELLS <= set(synthesis.liberty_cells(LIBRARY))
    assert synthesis.map_design(LIBRARY, PIPELINE) == {"sg13g2_dlhq_1": 4, "sg13g2_dllrq_1": 4}


def test_a_flop_the_library_lacks_fails_naming_the_cells_left():
    with pytest.raises(synthesis.MappingError, match=r"unmapped, 1 \$_NOT_"):
        synthesis.map_design(SAMPLE, SET_FLOP)


def test_yosys_failing_to_map_fails():
    with pytest.raises(synthesis.MappingError, match=r"yosys exited with 1 .*\$_DFF_PN1_"):
        synthesis.map_design(LATCHES, SET_FLOP)


def test_a_target_cell_missing_from_the_netlist_fails():
    with pytest.raises(synthesis.MappingError, match="mapped 3 sg13g2_dfrbp_1, expected 4"):
        synthesis.judge({"sg13g2_dfrbp_1": 3}, SHIFT_REGISTER, SAMPLE)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(synthesis.MappingError, match="missing"):
        synthesis.map_liberty(tmp_path / "absent.lib")


def test_a_liberty_without_target_cells_fails(tmp_path):
    with pytest.raises(synthesis.MappingError, match="nothing to map"):
        synthesis.map_liberty(small_liberty(tmp_path / "inverter.lib", ["sg13g2_inv_1"]))
    with pytest.raises(synthesis.MappingError, match="nothing to map"):
        synthesis.map_liberty(small_liberty(tmp_path / "one_latch.lib", ["sg13g2_dlhq_1"]))


def test_missing_yosys_fails(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(synthesis.MappingError, match="yosys is not on PATH"):
        synthesis.map_design(SAMPLE, SHIFT_REGISTER)


def test_a_garbled_stat_section_fails():
    log = synthesis.run_yosys(SAMPLE, SHIFT_REGISTER)
    assert synthesis.parse_stat(log, "shift_register") == {"sg13g2_dfrbp_1": 4}
    with pytest.raises(synthesis.MappingError, match="cannot parse the stat line"):
        synthesis.parse_stat(log.replace("4   210.47   sg13g2_dfrbp_1", "four sg13g2_dfrbp_1"), "shift_register")
    with pytest.raises(synthesis.MappingError, match="3 cells under a total of 4"):
        synthesis.parse_stat(log.replace("4   210.47   sg13g2_dfrbp_1", "3   210.47   sg13g2_dfrbp_1"),
                             "shift_register")
    with pytest.raises(synthesis.MappingError, match="0 stat sections"):
        synthesis.parse_stat(log.replace("Printing statistics.", "Printing"), "shift_register")
    with pytest.raises(synthesis.MappingError, match="runs to the end"):
        synthesis.parse_stat(log[: log.index("Chip area")], "shift_register")


def test_the_command_prints_each_mapping_and_fails_on_any(tmp_path, capsys):
    assert wisket(["map", "--lib", str(SAMPLE), "--lib", str(LATCHES)]) == 0
    printed = capsys.readouterr().out
    assert "shift_register: 4 sg13g2_dfrbp_1" in printed
    assert "latch_pipeline: 4 sg13g2_dlhq_1, 4 sg13g2_dllrq_1" in printed
    assert wisket(["map", "--lib", str(SAMPLE), "--lib", str(tmp_path / "absent.lib")]) == 1
    assert "map failed" in capsys.readouterr().out


def test_the_direct_instances_link_against_the_test_liberty():
    assert synthesis.plan(DIRECT_LIBERTY)[0] == [DIRECT]
    assert synthesis.map_liberty(DIRECT_LIBERTY) == {"direct_instances": DIRECT_CELLS}


def test_the_direct_instances_link_against_the_library():
    assert synthesis.map_design(LIBRARY, DIRECT) == DIRECT_CELLS


def test_a_wrong_port_name_in_the_design_fails():
    with pytest.raises(synthesis.MappingError, match=r"exited with 1 linking wrong_port .*port named 'SET'"):
        synthesis.map_design(DIRECT_LIBERTY, WRONG_PORT)


def test_a_port_the_liberty_lacks_fails(tmp_path):
    scan = cell_group(DIRECT_LIBERTY, "sg13g2_sdfbbp_1")
    enable = scan[scan.index("    pin (SCE) {\n"):]
    enable = enable[:enable.index("\n    }\n") + len("\n    }\n")]
    liberty = tmp_path / "no_scan_enable.lib"
    liberty.write_text(without(DIRECT_LIBERTY.read_text(), enable))
    with pytest.raises(synthesis.MappingError, match=r"sg13g2_sdfbbp_1' .* port named 'SCE'"):
        synthesis.map_design(liberty, DIRECT)


@pytest.mark.parametrize("cell", ["sg13g2_sdfbbp_1", "sg13g2_dfrbp_2"])
def test_linking_against_a_liberty_without_a_cell_fails(tmp_path, cell):
    liberty = tmp_path / "one_cell.lib"
    liberty.write_text(without(DIRECT_LIBERTY.read_text(), cell_group(DIRECT_LIBERTY, cell)))
    with pytest.raises(synthesis.MappingError, match=rf"{cell}' referenced .* is not part of the design"):
        synthesis.map_design(liberty, DIRECT)


@pytest.mark.parametrize("kept, lacked", [("sg13g2_dfrbp_2", "sg13g2_sdfbbp_1"),
                                          ("sg13g2_sdfbbp_1", "sg13g2_dfrbp_2")])
def test_a_liberty_lacking_one_instance_lists_the_design_as_not_mapped(tmp_path, capsys, kept, lacked):
    latches = LATCHES.read_text()
    end = latches.rindex("}")
    liberty = tmp_path / "latches_and_one.lib"
    liberty.write_text(latches[:end] + cell_group(DIRECT_LIBERTY, kept) + latches[end:])
    assert synthesis.plan(liberty) == ([PIPELINE], {"shift_register": ["sg13g2_dfrbp_1"], "direct_instances": [lacked]})
    assert wisket(["map", "--lib", str(liberty)]) == 0
    printed = capsys.readouterr().out
    assert "  latch_pipeline: 4 sg13g2_dlhq_1, 4 sg13g2_dllrq_1\n" in printed
    assert f"  direct_instances: not mapped, the Liberty lacks {lacked}\n" in printed


def test_a_liberty_with_neither_instance_lists_both(capsys):
    assert wisket(["map", "--lib", str(SAMPLE)]) == 0
    printed = capsys.readouterr().out
    assert "  direct_instances: not mapped, the Liberty lacks sg13g2_dfrbp_2, sg13g2_sdfbbp_1\n" in printed


def test_missing_yosys_fails_to_link(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(synthesis.MappingError, match="yosys is not on PATH"):
        synthesis.map_design(DIRECT_LIBERTY, DIRECT)


def test_a_missing_or_cut_input_fails_to_link(tmp_path):
    absent = synthesis.Design("direct_instances", tmp_path / "absent.v", DIRECT_CELLS, linked=True)
    with pytest.raises(synthesis.MappingError, match=r"exited with 1 linking direct_instances .*absent\.v' not found"):
        synthesis.map_design(DIRECT_LIBERTY, absent)
    text = DIRECT_LIBERTY.read_text()
    cut = tmp_path / "cut.lib"
    cut.write_text(text[: text.index("    pin (SCD)")])
    with pytest.raises(synthesis.MappingError, match="file ends inside a cell group"):
        synthesis.map_liberty(cut)


def test_behavioural_logic_beside_the_instances_fails():
    with pytest.raises(synthesis.MappingError, match=r"Yosys cells beside the instances, 1 \$dff"):
        synthesis.map_design(DIRECT_LIBERTY, LINKED_FLOP)


def test_two_instances_driving_one_net_fail():
    with pytest.raises(synthesis.MappingError, match=r"check -assert.*conflicting drivers for double_driver.\\q"):
        synthesis.map_design(DIRECT_LIBERTY, DOUBLE_DRIVER)


@pytest.mark.parametrize("cell", sorted(DIRECT_CELLS))
@pytest.mark.parametrize("count", [1, 3])
def test_a_stat_with_one_instance_too_few_or_too_many_fails(tmp_path, cell, count):
    log = synthesis.run_yosys(DIRECT_LIBERTY, DIRECT, tmp_path / "direct_instances.json")
    assert synthesis.parse_stat(log, "direct_instances") == DIRECT_CELLS
    row = f"2   {cell}\n"
    assert log.count(row) == 1 and log.count(" 4 cells\n") == 1
    changed = log.replace(row, f"{count}   {cell}\n").replace(" 4 cells\n", f" {count + 2} cells\n")
    cells = synthesis.parse_stat(changed, "direct_instances")
    assert cells[cell] == count
    expected = "expected 2 sg13g2_dfrbp_2, 2 sg13g2_sdfbbp_1"
    with pytest.raises(synthesis.MappingError, match=rf"linked .*{count} {cell}.*, {expected}"):
        synthesis.judge(cells, DIRECT, DIRECT_LIBERTY)
    with pytest.raises(synthesis.MappingError, match=f"{count + 2} cells under a total of 4"):
        synthesis.parse_stat(log.replace(row, f"{count}   {cell}\n"), "direct_instances")


def test_an_instance_leaving_d_off_fails():
    with pytest.raises(synthesis.MappingError,
                       match=r"^missing_data on \S+direct\.lib: stage \(sg13g2_dfrbp_2\) leaves D off$"):
        synthesis.map_design(DIRECT_LIBERTY, MISSING_DATA)


@pytest.mark.parametrize("old, new, fault", [
    (".D(data_out[0])", ".D()", r"stage_second \(sg13g2_dfrbp_2\) connects D to nothing"),
    (".D(data_out[0])", ".D(1'bx)", r"stage_second \(sg13g2_dfrbp_2\) ties D to x"),
    (".D(data_out[0])", ".D(1'bz)", r"stage_second \(sg13g2_dfrbp_2\) ties D to z"),
    (".SCD(chain[0]), ", "", r"scan_second \(sg13g2_sdfbbp_1\) leaves SCD off"),
], ids=["empty", "x", "z", "left_off"])
def test_an_instance_with_a_pin_connected_to_nothing_fails(tmp_path, old, new, fault):
    design = direct_with(tmp_path, (old, new))
    with pytest.raises(synthesis.MappingError, match=rf"^direct_instances on \S+direct\.lib: {fault}$"):
        synthesis.map_design(DIRECT_LIBERTY, design)


def test_every_pin_at_fault_is_named(tmp_path):
    design = direct_with(tmp_path, (".D(data_out[0])", ".D()"), (".SCD(chain[0]), ", ""))
    with pytest.raises(synthesis.MappingError, match=r": scan_second \(sg13g2_sdfbbp_1\) leaves SCD off; "
                                                     r"stage_second \(sg13g2_dfrbp_2\) connects D to nothing$"):
        synthesis.map_design(DIRECT_LIBERTY, design)


def test_a_pin_tied_to_a_constant_links(tmp_path):
    design = direct_with(tmp_path, (".SCD(scan_in), .SCE(scan_enable)", ".SCD(scan_in), .SCE(1'b0)"))
    assert synthesis.map_design(DIRECT_LIBERTY, design) == DIRECT_CELLS


def test_a_missing_or_garbled_netlist_fails(tmp_path):
    netlist = tmp_path / "direct_instances.json"
    cells = synthesis.parse_stat(synthesis.run_yosys(DIRECT_LIBERTY, DIRECT, netlist), "direct_instances")
    instances = synthesis.read_netlist(netlist, "direct_instances")
    synthesis.check_ports(instances, cells, DIRECT, DIRECT_LIBERTY)
    with pytest.raises(ValueError, match="needs a path for the JSON netlist"):
        synthesis.run_yosys(DIRECT_LIBERTY, DIRECT)
    with pytest.raises(synthesis.MappingError, match="cannot read the netlist .*absent.json"):
        synthesis.read_netlist(tmp_path / "absent.json", "direct_instances")
    text = netlist.read_text()
    garbled = tmp_path / "garbled.json"
    for cut in (text[: len(text) // 2].encode(), b"", b"\xff{}"):
        garbled.write_bytes(cut)
        with pytest.raises(synthesis.MappingError, match="cannot parse the netlist .*garbled.json"):
            synthesis.read_netlist(garbled, "direct_instances")
    with pytest.raises(synthesis.MappingError, match="holds no module shift_register"):
        synthesis.read_netlist(netlist, "shift_register")
    loaded = json.loads(text)
    connections = loaded["modules"]["direct_instances"]["cells"]["stage_first"]["connections"]
    for bits in (["q"], [True], "D"):
        connections["D"] = bits
        garbled.write_text(json.dumps(loaded))
        with pytest.raises(synthesis.MappingError, match="cannot parse port D of stage_first"):
            synthesis.read_netlist(garbled, "direct_instances")


def test_a_netlist_that_disagrees_with_stat_fails(tmp_path):
    netlist = tmp_path / "direct_instances.json"
    cells = synthesis.parse_stat(synthesis.run_yosys(DIRECT_LIBERTY, DIRECT, netlist), "direct_instances")
    instances = synthesis.read_netlist(netlist, "direct_instances")
    fewer = {name: instance for name, instance in instances.items() if name != "stage_first"}
    with pytest.raises(synthesis.MappingError, match="netlist holds 1 sg13g2_dfrbp_2, 2 sg13g2_sdfbbp_1, "
                                                     "but stat counted 2 sg13g2_dfrbp_2"):
        synthesis.check_ports(fewer, cells, DIRECT, DIRECT_LIBERTY)
    stranger = dict(instances, stage_first=("sg13g2_dfrbp_1", instances["stage_first"][1]))
    counted = {"sg13g2_dfrbp_1": 1, "sg13g2_dfrbp_2": 1, "sg13g2_sdfbbp_1": 2}
    with pytest.raises(synthesis.MappingError, match="stage_first is a sg13g2_dfrbp_1, which the Liberty lacks"):
        synthesis.check_ports(stranger, counted, DIRECT, DIRECT_LIBERTY)


def test_a_link_that_writes_no_netlist_fails(tmp_path, monkeypatch):
    script = tmp_path / "link.tcl"
    script.write_text(without(synthesis.LINK_SCRIPT.read_text(), "yosys write_json $::env(WISKET_NETLIST)\n"))
    monkeypatch.setattr(synthesis, "LINK_SCRIPT", script)
    with pytest.raises(synthesis.MappingError, match=r"cannot read the netlist \S+direct_instances\.json"):
        synthesis.map_design(DIRECT_LIBERTY, DIRECT)
