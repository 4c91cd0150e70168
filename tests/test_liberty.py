import copy
import os
import subprocess
from pathlib import Path

import pytest

from wisket import liberty

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "wisket_tt.lib"
SAMPLE = ROOT / "lib" / "sample" / "wisket_tt_sg13g2_dfrbp_1.lib"
CELL = "sg13g2_dfrbp_1"


def test_the_sample_cell_equals_the_library_cell():
    full = liberty.cell_group(LIBRARY.read_text(), CELL)
    sample = liberty.cell_group(SAMPLE.read_text(), CELL)
    assert sample == full


def test_both_files_name_the_command_that_wrote_them():
    for path in (LIBRARY, SAMPLE):
        assert path.read_text().splitlines()[0].startswith("/* Written by `wisket characterize")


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
