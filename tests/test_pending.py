import io
from pathlib import Path

import pytest

from wisket import pending


def write(tmp_path, text):
    path = tmp_path / "pending"
    path.write_text(text)
    return path


@pytest.mark.parametrize("key", [
    "wisket:spec:driver_delay", "wisket:spec:driver_slew", "wisket:spec:path_delay",
    "wisket:spec:delta_same", "wisket:spec:delta_opposite", "wisket:spec:glitch_peak",
    "wisket:reference", "wisket:reference:tt", "wisket:spec:constraint_between",
    "wisket:spec:constraint_between:tt", "wisket:spec:constraint_between_sg13g2_dllrq_1",
    "wisket:spec:constraint_between_sg13g2_dlhq_1:tt",
])
def test_an_accuracy_row_fails(tmp_path, key):
    out = io.StringIO()
    path = write(tmp_path, f"unbuilt:report  not built yet\n{key}  missed\n")
    assert pending.main(path, out) == 1
    assert key in out.getvalue()


@pytest.mark.parametrize("key", [
    "wisket:spec:glitch_coverage", "wisket:spec:glitch_peakish", "unbuilt:driver", "wisket:liberty:ss/present",
    "wisket:arcs", "other:reference", "wisket:spec:constraint_betweenness",
    "left_out:sg13g2_dfrbp_1/tt/D/hold_rising/fall_constraint",
])
def test_rows_just_beside_the_gates_pass(tmp_path, key):
    out = io.StringIO()
    assert pending.main(write(tmp_path, f"# open items\n\n{key}  not met yet\n"), out) == 0
    assert key in out.getvalue()


def test_a_missing_or_garbled_list_fails(tmp_path):
    out = io.StringIO()
    assert pending.main(tmp_path / "nothing", out) == 2
    assert pending.main(write(tmp_path, "unbuilt:report\n"), out) == 2
    assert pending.main(write(tmp_path, "no key here at all\n"), out) == 2
    assert "is missing" in out.getvalue() and "line 1" in out.getvalue()


def test_the_row_of_a_table_left_out_is_a_key_and_no_gate(tmp_path):
    key = pending.left_out_key("sg13g2_dfrbp_1", "tt", "D", "hold_rising", "fall_constraint")
    assert key == "left_out:sg13g2_dfrbp_1/tt/D/hold_rising/fall_constraint"
    out = io.StringIO()
    assert pending.main(write(tmp_path, f"{key}  misses by 1.36 of the bound\n"), out) == 0


LIMITS = '[[corner]]\nname = "tt"\n[[corner]]\nname = "ss"\n'


def test_a_corner_without_a_lib_is_found(tmp_path):
    limits = write_file(tmp_path, "limits.toml", LIMITS)
    with_tt = write_file(tmp_path, "one.toml", '[[corner]]\nname = "tt"\nlib = ["lib/wisket_tt.lib"]\n')
    with_both = write_file(tmp_path, "two.toml", '[[corner]]\nname = "tt"\nlib = ["a.lib"]\n'
                                                 '[[corner]]\nname = "ss"\nlib = ["b.lib"]\n')
    empty_lib = write_file(tmp_path, "three.toml", '[[corner]]\nname = "tt"\nlib = ["a.lib"]\n'
                                                   '[[corner]]\nname = "ss"\nlib = []\n')
    assert pending.corners_without_lib(limits, with_tt) == ["ss"]
    assert pending.corners_without_lib(limits, with_both) == []
    assert pending.corners_without_lib(limits, empty_lib) == ["ss"]


def test_a_corner_without_a_lib_must_stand_open_and_one_with_its_lib_must_not(tmp_path):
    limits = write_file(tmp_path, "limits.toml", LIMITS)
    with_tt = write_file(tmp_path, "one.toml", '[[corner]]\nname = "tt"\nlib = ["a.lib"]\n')
    out = io.StringIO()
    listed = write(tmp_path, "unbuilt:corner_ss  tool: no lib yet\n")
    assert pending.main(listed, out, limits, with_tt) == 0
    unlisted = write(tmp_path, "unbuilt:nets  not built\n")
    assert pending.main(unlisted, out, limits, with_tt) == 1
    assert "corner ss has no lib" in out.getvalue()
    stale = write(tmp_path, "unbuilt:corner_ss  tool: no lib yet\nunbuilt:corner_tt  tool: no lib yet\n")
    assert pending.main(stale, out, limits, with_tt) == 1
    assert "corner tt has its lib" in out.getvalue()


def test_garbled_or_missing_corner_files_fail(tmp_path):
    out = io.StringIO()
    rows = write(tmp_path, "unbuilt:corner_ss  tool: no lib yet\n")
    garbled = write_file(tmp_path, "garbled.toml", "[[corner]\nname = tt\n")
    no_corner = write_file(tmp_path, "none.toml", 'kind = "models"\n')
    configuration = write_file(tmp_path, "one.toml", '[[corner]]\nname = "tt"\nlib = ["a.lib"]\n')
    assert pending.main(rows, out, garbled, configuration) == 2
    assert pending.main(rows, out, no_corner, configuration) == 2
    assert pending.main(rows, out, tmp_path / "missing.toml", configuration) == 2
    assert "names no corner" in out.getvalue()


def test_the_project_lists_each_corner_without_a_lib():
    root = Path(__file__).resolve().parents[1]
    out = io.StringIO()
    assert pending.main(root / "signoff" / "pending", out, root / "signoff" / "wisket.limits.toml",
                        root / "signoff" / "wisket.toml") == 0, out.getvalue()


def write_file(folder, name, text):
    path = folder / name
    path.write_text(text)
    return path
