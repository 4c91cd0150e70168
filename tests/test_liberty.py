import copy
import os
import re
import subprocess
from pathlib import Path

import pytest

from wisket import kit, liberty, pending
from wisket.cells import characterize
from wisket.cells.kinds import cell_kind
from wisket.cells.sample import SAMPLE_TABLES

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "wisket_tt.lib"
SAMPLE = ROOT / "lib" / "sample" / "wisket_tt_sg13g2_dfrbp_1.lib"
CELL = "sg13g2_dfrbp_1"


def timing_tables(path):
    return {(t["pin"], t["related_pin"], t["timing_type"], t["table"]): t for t in liberty.read_tables(path, CELL)}


def test_the_sample_cell_is_the_library_cell_cut_to_the_sample_tables():
    full, cut = timing_tables(LIBRARY), timing_tables(SAMPLE)
    outputs = characterize.table_outputs(CELL)
    expected = {key for name in SAMPLE_TABLES for group in outputs[name] for key in full
                if key[:3] == group[:3] and group[3:] in ((), key[3:])}
    assert set(cut) == expected
    assert all(cut[key] == full[key] for key in cut)
    # every line of the sample's cell lies in the library's cell, in the same order
    lines = iter(liberty.cell_group(LIBRARY.read_text(), CELL).splitlines())
    assert all(line in lines for line in liberty.cell_group(SAMPLE.read_text(), CELL).splitlines())


def test_both_files_name_the_command_that_wrote_them():
    for path in (LIBRARY, SAMPLE):
        assert path.read_text().splitlines()[0].startswith(("/* Written by `wisket characterize",
                                                             "/* Written by `wisket liberty"))


def test_a_missing_or_unclosed_cell_group_fails():
    text = LIBRARY.read_text()
    with pytest.raises(ValueError, match="no cell group"):
        liberty.cell_group(text, "sg13g2_nocell_1")
    cut = text[: text.index(f"cell ({CELL})") + 200]
    with pytest.raises(ValueError, match="not closed"):
        liberty.cell_group(cut, CELL)


def table(rows, columns, start=0.1):
    return {"index_1": [0.01 * (i + 1) for i in range(rows)], "index_2": [0.001 * (j + 1) for j in range(columns)],
            "values": [[start + 0.01 * i + 0.1 * j for j in range(columns)] for i in range(rows)]}


def small_result():
    delay = {"cell_rise": table(2, 3), "rise_transition": table(2, 3), "cell_fall": table(2, 3),
             "fall_transition": table(2, 3)}
    return {
        "cell": CELL,
        "pins": {pin: {"rise_capacitance": 0.002, "fall_capacitance": 0.0021} for pin in ("CLK", "D", "RESET_B")},
        "arcs": [
            {"pin": "Q", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
             "tables": delay},
            {"pin": "Q_N", "related_pin": "CLK", "timing_type": "rising_edge", "timing_sense": "non_unate",
             "tables": copy.deepcopy(delay)},
            {"pin": "Q", "related_pin": "RESET_B", "timing_type": "clear", "timing_sense": "positive_unate",
             "tables": {"cell_fall": table(3, 3), "fall_transition": table(3, 3)}},
            {"pin": "D", "related_pin": "CLK", "timing_type": "setup_rising",
             "tables": {"rise_constraint": table(2, 2), "fall_constraint": table(2, 2)}},
            {"pin": "CLK", "related_pin": "CLK", "timing_type": "min_pulse_width",
             "tables": {"rise_constraint": {"index_1": [0.02, 0.5], "values": [0.1, 0.2]}}},
        ],
        "internal_power": [
            {"pin": "Q", "related_pin": "CLK", "tables": {"rise_power": table(2, 3, 0.03), "fall_power": table(2, 3)}},
            {"pin": "Q", "related_pin": "RESET_B", "tables": {"fall_power": table(3, 3, 0.02)}},
            {"pin": "CLK", "related_pin": None, "when": "!D&RESET_B&!Q&Q_N",
             "tables": {"rise_power": {"index_1": [0.02, 0.5], "values": [0.011, 0.012]},
                        "fall_power": {"index_1": [0.02, 0.5], "values": [0.021, 0.022]}}},
        ],
        "leakage": [{"when": "!CLK&!D&RESET_B&!Q&Q_N", "value": 500.0},
                    {"when": "!CLK&D&RESET_B&Q&!Q_N", "value": 640.0},
                    {"when": "!CLK&!D&!RESET_B&!Q&Q_N", "value": 480.0}],
    }


def read_with_opensta(path):
    env = dict(os.environ, WISKET_LIBERTY=str(path))
    return subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(ROOT / "sta" / "read_liberty.tcl")],
                          capture_output=True, text=True, env=env, timeout=60)


def test_opensta_reads_a_written_library_of_mixed_table_sizes(tmp_path):
    path = liberty.write(tmp_path / "small.lib", "small", "tt", [small_result()], {CELL: 52.6176}, "pytest")
    text = path.read_text()
    for template in ("delay_template_2x3", "delay_template_3x3", "constraint_template_2x2", "pulse_template_2"):
        assert f"lu_table_template ({template})" in text
    for template in ("power_template_2x3", "power_template_3x3", "passive_template_2"):
        assert f"power_lut_template ({template})" in text
    done = read_with_opensta(path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert f"cell {CELL}" in done.stdout
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr


def test_opensta_refuses_a_garbled_library(tmp_path):
    path = liberty.write(tmp_path / "small.lib", "small", "tt", [small_result()], {CELL: 52.6176}, "pytest")
    path.write_text(path.read_text().replace("timing_type : clear;", "timing_type : clear {"))
    done = read_with_opensta(path)
    assert done.returncode != 0 or "Error" in done.stdout + done.stderr


def test_an_input_pin_with_no_capacitance_is_refused(tmp_path):
    result = small_result()
    del result["pins"]["D"]
    with pytest.raises(ValueError, match="D has no measured capacitance"):
        liberty.write(tmp_path / "small.lib", "small", "tt", [result], {CELL: 52.6176}, "pytest")


def test_values_are_written_in_index_order():
    lines = liberty.cell_lines(small_result(), 52.6176)
    start = lines.index("        cell_rise (delay_template_2x3) {")
    assert lines[start + 1].strip() == 'index_1 ("0.01, 0.02");'
    assert lines[start + 2].strip() == 'index_2 ("0.001, 0.002, 0.003");'
    assert lines[start + 4].strip() == '"0.1, 0.2, 0.3", \\'
    assert lines[start + 5].strip() == '"0.11, 0.21, 0.31" \\'


def test_a_table_of_unknown_name_is_refused():
    result = small_result()
    result["arcs"][0]["tables"]["cell_rize"] = table(2, 3)
    with pytest.raises(ValueError, match="unknown table"):
        liberty.cell_lines(result, 52.6176)


def pin_attributes(lines, key):
    """The value of one attribute in each pin group of written cell lines, by pin."""
    found, pin = {}, None
    for line in lines:
        opening = re.fullmatch(r"\s*pin \((\w+)\) \{", line)
        if opening:
            pin = opening.group(1)
        attribute = re.fullmatch(rf"\s*{key} : (.*);", line)
        if attribute:
            assert pin not in found, f"{key} twice on {pin}"
            found[pin] = attribute.group(1)
    return found


def ending_at(load, rows=2):
    """A delay table whose load index ends at the given load."""
    written = table(rows, 3)
    written["index_2"] = [0.001, 0.002, load]
    return written


def test_each_output_gets_the_largest_load_of_its_tables():
    result = small_result()
    for name in liberty.DELAY_TABLES:
        result["arcs"][1]["tables"][name] = ending_at(0.25)
    lines = liberty.cell_lines(result, 52.6176)
    assert pin_attributes(lines, "max_capacitance") == {"Q": "0.003", "Q_N": "0.25"}
    # right after the function
    start = lines.index("    pin (Q_N) {")
    assert lines[start + 1:start + 4] == ['      direction : "output";', '      function : "IQN";',
                                          "      max_capacitance : 0.25;"]


@pytest.mark.parametrize("first, last", [(0.003, 0.0030001), (0.0030001, 0.003)])
def test_unequal_end_loads_of_one_output_are_refused(first, last):
    result = small_result()
    result["arcs"][0]["tables"]["cell_rise"] = ending_at(first)
    result["arcs"][2]["tables"]["fall_transition"] = ending_at(last, rows=3)
    with pytest.raises(ValueError, match=r"pin Q has delay tables that end at different loads: 0\.003, 0\.0030001"):
        liberty.cell_lines(result, 52.6176)


@pytest.mark.parametrize("first, last", [(0.2, 0.3), (0.3, 0.2)])
def test_unequal_end_loads_within_one_arc_are_refused(first, last):
    result = small_result()
    result["arcs"][1]["tables"]["cell_rise"] = ending_at(first)
    result["arcs"][1]["tables"]["fall_transition"] = ending_at(last)
    for name in ("rise_transition", "cell_fall"):
        result["arcs"][1]["tables"][name] = ending_at(0.3)
    with pytest.raises(ValueError, match="pin Q_N has delay tables that end at different loads"):
        liberty.cell_lines(result, 52.6176)


def test_an_output_with_no_delay_table_is_refused():
    result = small_result()
    result["arcs"] = [arc for arc in result["arcs"] if arc["pin"] != "Q_N"]
    with pytest.raises(ValueError, match="pin Q_N has no delay table"):
        liberty.cell_lines(result, 52.6176)


def test_a_delay_table_with_no_load_index_is_refused():
    result = small_result()
    del result["arcs"][0]["tables"]["rise_transition"]["index_2"]
    with pytest.raises(ValueError, match="pin Q: rise_transition has no load index"):
        liberty.cell_lines(result, 52.6176)


def output_max_capacitances(text, cell):
    """max_capacitance of each output pin of a cell, from the text of its group."""
    found, pin, depth = {}, None, 0
    for line in liberty.cell_group(text, cell).splitlines():
        opening = re.fullmatch(r"\s*pin\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", line)
        if opening and depth == 1:
            pin = opening.group(1)
            found[pin] = {"direction": None, "max_capacitance": []}
        if depth == 2 and pin is not None:
            direction = re.fullmatch(r"\s*direction\s*:\s*\"?(\w+)\"?\s*;", line)
            cap = re.fullmatch(r"\s*max_capacitance\s*:\s*(\S+)\s*;", line)
            if direction:
                found[pin]["direction"] = direction.group(1)
            if cap:
                found[pin]["max_capacitance"].append(float(cap.group(1)))
        depth += line.count("{") - line.count("}")
    caps = {}
    for pin, attributes in found.items():
        if attributes["direction"] != "output":
            continue
        if len(attributes["max_capacitance"]) != 1:
            raise ValueError(f"output {pin} has {len(attributes['max_capacitance'])} max_capacitance")
        caps[pin] = attributes["max_capacitance"][0]
    if not caps:
        raise ValueError(f"{cell} has no output pin")
    return caps


def reach_problems(path, cell):
    """Each delay table of an output that does not end at that output's max_capacitance."""
    tables = liberty.read_tables(path, cell)
    caps = output_max_capacitances(Path(path).read_text(), cell)
    problems, reached = [], set()
    for entry in tables:
        if entry["pin"] in caps and entry["table"] in liberty.DELAY_TABLES:
            reached.add(entry["pin"])
            if entry["index_2"][-1] != caps[entry["pin"]]:
                problems.append(f"{entry['pin']} {entry['timing_type']} {entry['table']} ends at "
                                f"{entry['index_2'][-1]}, not {caps[entry['pin']]}")
    problems += [f"{pin} has no delay table" for pin in sorted(set(caps) - reached)]
    return problems


def test_the_library_tables_reach_exactly_max_capacitance():
    assert output_max_capacitances(LIBRARY.read_text(), CELL) == {"Q": 0.3, "Q_N": 0.3}
    assert reach_problems(LIBRARY, CELL) == []


def cell_start(text):
    return text.index(f"cell ({CELL})")


@pytest.mark.parametrize("garble, expected", [
    # a max_capacitance of Q just past its tables, and one just short of them
    (lambda text: text.replace("max_capacitance : 0.3;", "max_capacitance : 0.30001;", 1), (6, "not 0.30001")),
    (lambda text: text.replace("max_capacitance : 0.3;", "max_capacitance : 0.29999;", 1), (6, "not 0.29999")),
    # the first table of Q ends short of the others
    (lambda text: text[:cell_start(text)] + text[cell_start(text):].replace('0.18, 0.3");', '0.18, 0.29");', 1),
     (1, "cell_rise ends at 0.29, not 0.3")),
])
def test_a_library_off_its_max_capacitance_is_caught(tmp_path, garble, expected):
    count, ending = expected
    path = tmp_path / "wisket_tt.lib"
    path.write_text(garble(LIBRARY.read_text()))
    problems = reach_problems(path, CELL)
    assert len(problems) == count, problems
    assert all(line.startswith("Q ") and line.endswith(ending) for line in problems), problems


def test_a_library_with_no_max_capacitance_or_no_file_fails(tmp_path):
    path = tmp_path / "wisket_tt.lib"
    path.write_text(LIBRARY.read_text().replace("      max_capacitance : 0.3;\n", "", 1))
    with pytest.raises(ValueError, match="output Q has 0 max_capacitance"):
        reach_problems(path, CELL)
    with pytest.raises(liberty.LibertyError, match="is missing"):
        reach_problems(tmp_path / "none.lib", CELL)


def test_leakage_is_written_per_state_with_its_mean():
    lines = liberty.cell_lines(small_result(), 52.6176)
    assert "    cell_leakage_power : 540;" in lines
    at = lines.index('      when : "!CLK&D&RESET_B&Q&!Q_N";')
    assert lines[at - 1] == "      value : 640;"


def test_a_cell_with_no_leakage_is_refused():
    result = small_result()
    result["leakage"] = []
    with pytest.raises(ValueError, match="no measured leakage"):
        liberty.cell_lines(result, 52.6176)


def test_internal_power_lies_in_its_pin_with_its_related_pin():
    text = "\n".join(liberty.cell_lines(small_result(), 52.6176))
    q = text.split("pin (Q) {")[1].split("pin (Q_N)")[0]
    clock, reset = q.split("internal_power () {")[1:]
    assert 'related_pin : "CLK";' in clock and "rise_power (power_template_2x3)" in clock
    assert 'related_pin : "RESET_B";' in reset and "fall_power (power_template_3x3)" in reset
    assert "rise_power" not in reset
    passive = text.split("pin (CLK) {")[1].split("pin (D)")[0].split("internal_power () {")[1]
    assert "rise_power (passive_template_2)" in passive and "related_pin" not in passive
    assert 'when : "!D&RESET_B&!Q&Q_N";' in passive


def test_an_empty_or_unknown_power_table_is_refused():
    result = small_result()
    result["internal_power"][1]["tables"] = {}
    with pytest.raises(ValueError, match="no table"):
        liberty.cell_lines(result, 52.6176)
    result = small_result()
    result["internal_power"][0]["tables"]["rise_energy"] = table(2, 3)
    with pytest.raises(ValueError, match="rise_energy"):
        liberty.cell_lines(result, 52.6176)


def library_attributes(path):
    """Attributes of the library group itself, as (name, value) in order, up to its first cell."""
    found, depth = [], 0
    for number, statement in kit.liberty_statements(path):
        if statement.startswith("cell ("):
            break
        if depth == 1 and not statement.endswith("{") and statement != "}":
            match = (re.fullmatch(r'(\w+) : "?([^";]*)"?;', statement)
                     or re.fullmatch(r"(\w+) \(([^)]*)\);", statement))
            assert match, f"{path} line {number}: unparsed library attribute {statement}"
            found.append(match.groups())
        depth += statement.count("{") - statement.count("}")
    return found


KIT_ATTRIBUTES = re.compile(r"\w+_unit|\w+_threshold_pct_(fall|rise)|nom_\w+")


@pytest.mark.parametrize("corner", sorted(kit.CORNERS))
def test_every_unit_and_threshold_of_the_header_is_the_kits(tmp_path, corner):
    theirs = [item for item in library_attributes(kit.liberty_path(corner)) if KIT_ATTRIBUTES.fullmatch(item[0])]
    # six units, eight thresholds and the three nominal conditions
    assert len(theirs) == 17
    header = tmp_path / f"wisket_{corner}.lib"
    header.write_text("\n".join(liberty.header(f"wisket_{corner}", corner, "wisket liberty", []) + ["}"]) + "\n")
    for path in [header] + ([LIBRARY] if corner == "tt" else []):
        ours = [item for item in library_attributes(path) if KIT_ATTRIBUTES.fullmatch(item[0])]
        assert sorted(ours) == sorted(theirs)


def arc_problems(path, cell, listed):
    """Delay arcs of the characteriser that the Liberty lacks with no row, or that it holds with one."""
    found = {(t["pin"], t["related_pin"], t["timing_type"]) for t in liberty.read_tables(path, cell)}
    problems = []
    for _, arcs in characterize.delay_grids(cell_kind(cell), cell, "tt", "netlist"):
        for pin, related, timing_type, _ in arcs:
            key = pending.left_out_arc_key(cell, "tt", pin, related, timing_type)
            if (pin, related, timing_type) not in found and key not in listed:
                problems.append(f"{key} is left out and not listed")
            elif (pin, related, timing_type) in found and key in listed:
                problems.append(f"{key} is listed and written")
    return problems


def library_cells(path):
    return re.findall(r"^  cell \((\w+)\) \{", Path(path).read_text(), re.MULTILINE)


def test_every_delay_arc_is_written_or_listed():
    listed = {key for key, _ in pending.read(ROOT / "signoff" / "pending")}
    assert library_cells(LIBRARY)
    for cell in library_cells(LIBRARY):
        assert arc_problems(LIBRARY, cell, listed) == []


def without_timing(text, pin, related):
    """The library without the first timing group of a pin of sg13g2_dfrbp_1 whose related pin is given."""
    group = liberty.cell_group(text, CELL)
    start = group.index(f"    pin ({pin}) {{")
    related_at = group.index(f'related_pin : "{related}";', start)
    opening = group.rindex("timing () {", start, related_at)
    depth, end = 0, opening
    for end in range(group.index("{", opening), len(group)):
        depth += {"{": 1, "}": -1}.get(group[end], 0)
        if depth == 0:
            break
    return text.replace(group, group[:opening] + group[end + 1:])


def test_an_arc_left_out_must_stand_in_the_list_and_a_written_one_must_not(tmp_path):
    cut = tmp_path / "cut.lib"
    cut.write_text(without_timing(LIBRARY.read_text(), "Q_N", "RESET_B"))
    key = "left_out:sg13g2_dfrbp_1/tt/Q_N/RESET_B/preset"
    assert arc_problems(cut, CELL, set()) == [f"{key} is left out and not listed"]
    assert arc_problems(cut, CELL, {key}) == []
    assert arc_problems(LIBRARY, CELL, {key}) == [f"{key} is listed and written"]


def test_arcs_of_a_missing_or_garbled_library_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        arc_problems(tmp_path / "absent.lib", CELL, set())
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(LIBRARY.read_text().replace('related_pin : "CLK";', 'related_pin "CLK"', 1))
    with pytest.raises(liberty.LibertyError):
        arc_problems(garbled, CELL, set())


def test_pin_figures_of_a_cell_read_from_the_committed_library():
    pins = liberty.read_pins(LIBRARY, "sg13g2_sdfbbp_1")
    assert pins["Q"] == {"max_capacitance": 0.3}
    assert set(pins["SCE"]) == {"capacitance", "rise_capacitance", "fall_capacitance"}
    assert liberty.read_pins(LIBRARY, "sg13g2_dfrbp_2")["Q"]["max_capacitance"] == 0.6


def test_pin_figures_of_a_missing_file_cell_or_number_fail(tmp_path):
    with pytest.raises(liberty.LibertyError, match="is missing"):
        liberty.read_pins(tmp_path / "none.lib", "sg13g2_dfrbp_1")
    with pytest.raises(liberty.LibertyError, match="has no cell sg13g2_inv_1"):
        liberty.read_pins(LIBRARY, "sg13g2_inv_1")
    text = LIBRARY.read_text()
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(text.replace("max_capacitance : 0.3;", "max_capacitance : O.3;", 1))
    with pytest.raises(liberty.LibertyError, match=r"garbled.lib line \d+: max_capacitance 'O.3' is not a number"):
        liberty.read_pins(garbled, "sg13g2_dfrbp_1")


def test_a_cell_written_again_replaces_its_group_alone(tmp_path):
    path = tmp_path / "wisket_tt.lib"
    path.write_text(LIBRARY.read_text())
    liberty.replace_cells(path, [small_result()], {CELL: 52.6176}, "pytest")
    before, after = LIBRARY.read_text(), path.read_text()
    assert liberty.cell_group(after, CELL) == "\n".join(liberty.cell_lines(small_result(), 52.6176))
    for cell in kit.CELLS:
        if cell != CELL and f"cell ({cell})" in before:
            assert liberty.cell_group(after, cell) == liberty.cell_group(before, cell)
    first = after.splitlines()[0]
    assert first.startswith(before.splitlines()[0][:-len("; do not edit. */")] + ", and the groups of sg13g2_dfrbp_1")
    assert first.endswith("by `pytest`; do not edit. */")
    # the small tables' templates come in once, before the first cell, and a second pass adds none
    liberty.replace_cells(path, [small_result()], {CELL: 52.6176}, "pytest")
    again = path.read_text()
    for template in ("delay_template_2x3", "constraint_template_2x2", "pulse_template_2", "power_template_2x3"):
        groups = [m.start() for m in re.finditer(rf"^  \w+_template \({template}\) {{$", again, re.MULTILINE)]
        assert len(groups) == 1 and groups[0] < again.index("  cell (")
    done = read_with_opensta(path)
    assert done.returncode == 0, done.stdout + done.stderr
    assert "Warning" not in done.stdout + done.stderr and "Error" not in done.stdout + done.stderr


def test_replacing_in_a_missing_or_unsigned_library_or_a_cell_it_lacks_fails(tmp_path):
    with pytest.raises(liberty.LibertyError, match="missing"):
        liberty.replace_cells(tmp_path / "none.lib", [small_result()], {CELL: 52.6176}, "pytest")
    copied = tmp_path / "copied.lib"
    copied.write_text(LIBRARY.read_text())
    with pytest.raises(liberty.LibertyError, match="no cell to write again"):
        liberty.replace_cells(copied, [], {}, "pytest")
    assert copied.read_text() == LIBRARY.read_text()
    unsigned = tmp_path / "unsigned.lib"
    unsigned.write_text(LIBRARY.read_text().split("\n", 1)[1])
    with pytest.raises(liberty.LibertyError, match="naming the command"):
        liberty.replace_cells(unsigned, [small_result()], {CELL: 52.6176}, "pytest")
    assert unsigned.read_text() == LIBRARY.read_text().split("\n", 1)[1]
    lacking = tmp_path / "lacking.lib"
    lacking.write_text(LIBRARY.read_text().replace(f"cell ({CELL})", "cell (sg13g2_nocell_1)"))
    with pytest.raises(liberty.LibertyError, match=f"no cell group {CELL}"):
        liberty.replace_cells(lacking, [small_result()], {CELL: 52.6176}, "pytest")
    assert lacking.read_text() == LIBRARY.read_text().replace(f"cell ({CELL})", "cell (sg13g2_nocell_1)")
