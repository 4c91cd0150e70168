import argparse
import csv
import shutil

import pytest

from wisket import paths
from wisket.nets import case as net_cases

from conftest import CASES, FIXTURES, REPO

PICO = 1e-12


def edges(rise, fall, slew=80 * PICO):
    return {"rise": (rise, slew), "fall": (fall, slew)}


def test_the_error_of_a_path_against_a_hand_figure():
    # 330 ps against 300 ps is 10% whichever side it lies
    assert paths.error_pct(330 * PICO, 300 * PICO) == pytest.approx(10.0, rel=1e-12, abs=0)
    assert paths.error_pct(270 * PICO, 300 * PICO) == pytest.approx(10.0, rel=1e-12, abs=0)
    # and 300 ps against 330 ps is not
    assert paths.error_pct(300 * PICO, 330 * PICO) == pytest.approx(100 * 30 / 330, rel=1e-12, abs=0)


@pytest.mark.parametrize("timed, reference", [(1e-10, 0.0), (1e-10, -1e-10), (float("nan"), 1e-10),
                                              (1e-10, float("inf")), ("1e-10", 1e-10), (None, 1e-10)])
def test_a_figure_that_is_no_time_fails(timed, reference):
    with pytest.raises(paths.PathError):
        paths.error_pct(timed, reference)


def test_each_receiver_and_edge_becomes_a_row_with_its_own_error():
    timed = {"r1:D": edges(310 * PICO, 200 * PICO), "r2:CLK": edges(420 * PICO, 300 * PICO)}
    reference = {"r1:D": edges(300 * PICO, 200 * PICO), "r2:CLK": edges(400 * PICO, 330 * PICO)}
    rows = paths.compare("case", "tt", 0, "arnoldi", "net_c1.spef", timed, reference)
    found = {(row["receiver"], row["edge"]): row["delay_error_pct"] for row in rows}
    assert found == pytest.approx({("r1:D", "rise"): 100 / 30, ("r1:D", "fall"): 0.0,
                                   ("r2:CLK", "rise"): 5.0, ("r2:CLK", "fall"): 100 / 11}, rel=1e-12, abs=1e-12)


def test_a_receiver_or_edge_on_one_side_only_fails():
    reference = {"r1:D": edges(300 * PICO, 200 * PICO)}
    with pytest.raises(paths.PathError, match="r2:D"):
        paths.compare("case", "tt", 0, "arnoldi", "net_c1.spef", {**reference, "r2:D": edges(1e-10, 1e-10)}, reference)
    with pytest.raises(paths.PathError, match="no fall"):
        paths.compare("case", "tt", 0, "arnoldi", "net_c1.spef", {"r1:D": {"rise": (3e-10, 8e-11)}}, reference)


def test_the_worst_path_is_picked_in_either_order():
    low = {"delay_error_pct": 2.0, "receiver": "a"}
    high = {"delay_error_pct": 7.5, "receiver": "b"}
    assert paths.worst([low, high]) is high
    assert paths.worst([high, low]) is high
    with pytest.raises(paths.PathError):
        paths.worst([])


def test_the_summary_gives_worst_and_median_of_each_run_in_order():
    rows = [{"calculator": calculator, "spef": spef, "delay_error_pct": value}
            for calculator, spef, value in (("arnoldi", "net_c1.spef", 1.0), ("lumped_cap", "net_c1.spef", 9.0),
                                            ("arnoldi", "net_c1.spef", 4.0), ("lumped_cap", "net_c1.spef", 3.0),
                                            ("arnoldi", "net_c1.spef", 2.0))]
    assert paths.summary(rows) == [("lumped_cap", "net_c1.spef", 2, 9.0, 6.0), ("arnoldi", "net_c1.spef", 3, 4.0, 2.0)]
    with pytest.raises(paths.PathError):
        paths.summary([])


def test_the_csv_holds_every_row_in_ps(tmp_path):
    rows = paths.compare("case", "tt", 1, "dmp_ceff_elmore", "net_pi.spef", {"r1:D": edges(310 * PICO, 200 * PICO)},
                         {"r1:D": edges(300 * PICO, 200 * PICO, 100 * PICO)})
    path = paths.write_csv(tmp_path / "report" / "paths.csv", rows)
    with open(path, newline="") as handle:
        written = list(csv.DictReader(handle))
    assert [row["edge"] for row in written] == ["rise", "fall"]
    assert written[0] == {"case": "case", "corner": "tt", "aggressor_level": "1", "calculator": "dmp_ceff_elmore",
                          "spef": "net_pi.spef",
                          "receiver": "r1:D", "edge": "rise", "sta_delay_ps": "310.000", "spice_delay_ps": "300.000",
                          "delay_error_pct": "3.333", "sta_slew_ps": "80.000", "spice_slew_ps": "100.000",
                          "slew_error_pct": "20.000"}


def test_the_ci_list_names_committed_cases_once_each(tmp_path):
    folders = paths.ci_cases()
    assert 3 <= len(folders) <= 6
    assert all((folder / "case.toml").is_file() for folder in folders)
    # one of each driver cell keeps every launching arc in the bench
    drivers = {net_cases.read(folder / "case.toml").driver.cell for folder in folders}
    assert len(drivers) == len(folders)


@pytest.mark.parametrize("text, message", [
    (None, "missing"),
    ("cases = [", "ci.toml"),
    ("names = ['metal2_min_whole']", "no list"),
    ("cases = []", "no list"),
    ("cases = ['metal2_min_whole', 'metal2_min_whole']", "twice"),
    ("cases = ['metal9_min_whole']", "no case.toml"),
])
def test_a_missing_or_garbled_ci_list_fails(tmp_path, text, message):
    path = tmp_path / "ci.toml"
    if text is not None:
        path.write_text(text + "\n")
        (tmp_path / "metal2_min_whole").mkdir()
        (tmp_path / "metal2_min_whole" / "case.toml").write_text("name = 'metal2_min_whole'\n")
    with pytest.raises(paths.PathError, match=message):
        paths.ci_cases(path)


def test_the_bench_prints_the_worst_path_of_its_cases_at_both_levels(spice, tmp_path, monkeypatch, capsys):
    (tmp_path / "ci.toml").write_text('cases = ["metal2_min_whole"]\n')
    shutil.copytree(CASES / "metal2_min_whole", tmp_path / "metal2_min_whole")
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path / "signoff"))
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.delenv("SIGNOFF_NETLIST", raising=False)
    args = argparse.Namespace(corner="tt", lib=str(REPO / "lib" / "wisket_tt.lib"), cases=str(tmp_path / "ci.toml"),
                              netlists=str(FIXTURES))
    assert paths.bench(args) == 0
    lines = capsys.readouterr().out.splitlines()
    errors = [float(line.rsplit(" ", 1)[1].rstrip("%")) for line in lines if line.startswith("metal2_min_whole ")]
    # two receivers, two edges, two levels
    assert len(errors) == 8
    # the rows print two decimals and the figure four
    assert lines[-1].startswith("delay_error_pct = ")
    assert float(lines[-1].split(" = ")[1]) == pytest.approx(max(errors), abs=0.005)
    assert 0 < max(errors) < 10


def test_the_bench_refuses_a_case_written_at_another_corner(tmp_path, monkeypatch, capsys):
    shutil.copytree(CASES / "metal2_min_whole", tmp_path / "metal2_min_whole")
    (tmp_path / "ci.toml").write_text('cases = ["metal2_min_whole"]\n')
    args = argparse.Namespace(corner="ff", lib=str(REPO / "lib" / "wisket_tt.lib"), cases=str(tmp_path / "ci.toml"),
                              netlists=str(FIXTURES))
    assert paths.bench(args) == 1
    assert "metal2_min_whole is written at tt, not ff" in capsys.readouterr().err
    args.corner = "nocorner"
    assert paths.bench(args) == 2


def test_the_bench_takes_the_cell_that_signoff_names_from_its_netlist(tmp_path):
    given = tmp_path / "cells.spice"
    text = (FIXTURES / "sg13g2_dfrbp_1.spice").read_text()
    given.write_text("* signoff's netlist\n" + text)
    folder, taken = paths.netlist_folder(given, FIXTURES, tmp_path / "netlists")
    assert taken == ["sg13g2_dfrbp_1"]
    assert (folder / "sg13g2_dfrbp_1.spice").read_text() == given.read_text()
    for cell in ("sg13g2_dfrbp_2", "sg13g2_dlhq_1", "sg13g2_dllrq_1", "sg13g2_sdfbbp_1"):
        assert (folder / f"{cell}.spice").read_bytes() == (FIXTURES / f"{cell}.spice").read_bytes()


def test_a_signoff_netlist_that_is_missing_or_holds_none_of_our_cells_fails(tmp_path):
    with pytest.raises(paths.PathError, match="cells.spice is missing"):
        paths.netlist_folder(tmp_path / "cells.spice", FIXTURES, tmp_path / "netlists")
    (tmp_path / "cells.spice").write_text(".subckt sg13g2_inv_1 A Y VDD VSS\n.ends\n")
    with pytest.raises(paths.PathError, match="holds none of our cells"):
        paths.netlist_folder(tmp_path / "cells.spice", FIXTURES, tmp_path / "netlists")
    (tmp_path / "cells.spice").write_text((FIXTURES / "sg13g2_dfrbp_1.spice").read_text())
    with pytest.raises(paths.PathError, match="nowhere/sg13g2_dfrbp_2.spice is missing"):
        paths.netlist_folder(tmp_path / "cells.spice", tmp_path / "nowhere", tmp_path / "netlists")


def test_a_study_of_a_folder_without_cases_fails(tmp_path, capsys):
    args = argparse.Namespace(cases=str(tmp_path), lib_dir=str(REPO / "lib"), netlists=str(FIXTURES),
                              build=str(tmp_path / "build"), workers=1)
    assert paths.study(args) == 1
    assert "holds no case folder with a case.toml" in capsys.readouterr().err
