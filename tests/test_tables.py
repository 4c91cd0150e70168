"""Units and axes of the tables that characterisation hands to the Liberty writer."""

import numpy as np
import pytest

from wisket import liberty
from wisket.cells.characterize import NS, table

SLEWS = [0.0186, 0.51636, 1.263]
LOADS = [0.001, 0.3]


def test_a_pulse_width_table_goes_from_seconds_to_ns():
    written = table(SLEWS, None, [52e-12, 61e-12, 140e-12], NS)
    assert written["index_1"] == SLEWS
    assert "index_2" not in written
    assert written["values"] == pytest.approx([0.052, 0.061, 0.14], rel=1e-12)


def test_a_delay_table_goes_from_seconds_to_ns_with_a_row_per_slew():
    seconds = [[101e-12, 203e-12], [305e-12, 407e-12], [509e-12, 611e-12]]
    written = table(SLEWS, LOADS, seconds, NS)
    assert written["index_1"] == SLEWS and written["index_2"] == LOADS
    assert np.array(written["values"]) == pytest.approx(np.array([[0.101, 0.203], [0.305, 0.407], [0.509, 0.611]]),
                                                        rel=1e-12)


def library_text(name, written):
    lines = ["library (toy) {", "  cell (toy_dff_1) {", "    pin (Q) {", "      timing () {",
             '        related_pin : "CLK";', "        timing_type : rising_edge;"]
    lines += liberty._table_lines(name, written, 8)
    lines += ["      }", "    }", "  }", "}"]
    return "\n".join(lines) + "\n"


def test_both_kinds_of_table_read_back_from_liberty(tmp_path):
    path = tmp_path / "toy.lib"
    for name, written in (("rise_constraint", table(SLEWS, None, [52e-12, 61e-12, 140e-12], NS)),
                          ("cell_rise", table(SLEWS, LOADS, [[1e-10, 2e-10], [3e-10, 4e-10], [5e-10, 6e-10]], NS))):
        path.write_text(library_text(name, written))
        [read] = liberty.read_tables(path, "toy_dff_1")
        assert read["table"] == name and read["index_1"] == SLEWS
        assert read["index_2"] == written.get("index_2")
        assert np.array(read["values"]) == pytest.approx(np.array(written["values"]), rel=1e-5)


def test_a_table_with_its_axes_swapped_does_not_read_back(tmp_path):
    # a row per load where the index wants a row per slew
    swapped = table(SLEWS, LOADS, [[1e-10, 3e-10, 5e-10], [2e-10, 4e-10, 6e-10]], NS)
    path = tmp_path / "toy.lib"
    path.write_text(library_text("cell_rise", swapped))
    with pytest.raises(liberty.LibertyError, match="not 3 rows of 2 values"):
        liberty.read_tables(path, "toy_dff_1")


def test_a_short_pulse_width_table_does_not_read_back(tmp_path):
    written = table(SLEWS, None, [52e-12, 61e-12], NS)
    path = tmp_path / "toy.lib"
    path.write_text(library_text("rise_constraint", written))
    with pytest.raises(liberty.LibertyError, match="not 3 values in one row"):
        liberty.read_tables(path, "toy_dff_1")
