import io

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
    "wisket:spec:constraint_between:tt",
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
