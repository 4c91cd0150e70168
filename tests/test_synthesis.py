from pathlib import Path

import pytest

from wisket import synthesis
from wisket.cli import main as wisket

ROOT = Path(__file__).resolve().parents[1]
LIBRARY = ROOT / "lib" / "wisket_tt.lib"
SAMPLE = ROOT / "lib" / "sample" / "wisket_tt_sg13g2_dfrbp_1.lib"
CASES = Path(__file__).parent / "cases"
LATCHES = CASES / "latches.lib"
SHIFT_REGISTER, PIPELINE = synthesis.DESIGNS
SET_FLOP = synthesis.Design("set_flop", CASES / "set_flop.v", {"sg13g2_dfrbp_1": 1})
LATCH_CELLS = {"sg13g2_dlhq_1", "sg13g2_dllrq_1"}


def small_liberty(path, cells):
    groups = "".join(f"  cell ({cell}) {{\n    area : 1;\n  }}\n" for cell in cells)
    path.write_text(f"library (small) {{\n{groups}}}\n")
    return path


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
