import csv

import pytest

from wisket import cli
from wisket.cells import definition as study
from wisket.cells.constraints import Pushout
from wisket.cells.search import Edge

INDEX = "0.0186, 0.51636, 1.263, 2.5074"

# rows are the constrained pin's transition, columns the clock's; every value differs
KIT_4X4 = f"""\
library (kit) {{
  time_unit : "1ns";
  cell (sg13g2_dfrbp_1) {{
    pin (D) {{
      direction : input;
      timing () {{
        related_pin : "CLK";
        timing_type : setup_rising;
        rise_constraint (CONSTRAINT_4x4) {{
          index_1 ("{INDEX}");
          index_2 ("{INDEX}");
          values ("0.111, 0.112, 0.113, 0.114", \\
                  "0.121, 0.122, 0.123, 0.124", \\
                  "0.131, 0.132, 0.133, 0.134", \\
                  "0.141, 0.142, 0.143, 0.144");
        }}
        fall_constraint (CONSTRAINT_4x4) {{
          index_1 ("{INDEX}");
          index_2 ("{INDEX}");
          values ("0.211, 0.212, 0.213, 0.214", \\
                  "0.221, 0.222, 0.223, 0.224", \\
                  "0.231, 0.232, 0.233, 0.234", \\
                  "0.241, 0.242, 0.243, 0.244");
        }}
      }}
      timing () {{
        related_pin : "CLK";
        timing_type : hold_rising;
        rise_constraint (CONSTRAINT_4x4) {{
          index_1 ("{INDEX}");
          index_2 ("{INDEX}");
          values ("-0.011, -0.012, -0.013, -0.014", \\
                  "-0.021, -0.022, -0.023, -0.024", \\
                  "-0.031, -0.032, -0.033, -0.034", \\
                  "-0.041, -0.042, -0.043, -0.044");
        }}
      }}
    }}
  }}
}}
"""


@pytest.fixture
def kit_path(tmp_path):
    path = tmp_path / "kit.lib"
    path.write_text(KIT_4X4)
    return path


def test_the_kit_value_at_a_grid_point(kit_path):
    tables = study.kit_tables(kit_path)
    # third constrained transition, first clock transition: row 2, column 0
    assert study.kit_value(tables, "setup", "rise", 1.263, 0.0186) == pytest.approx(0.131)
    assert study.kit_value(tables, "setup", "rise", 0.0186, 1.263) == pytest.approx(0.113)
    assert study.kit_value(tables, "setup", "fall", 2.5074, 0.51636) == pytest.approx(0.242)
    assert study.kit_value(tables, "hold", "rise", 0.51636, 0.51636) == pytest.approx(-0.022)


def test_rows_from_search_results_and_kit_tables(kit_path):
    tables = study.kit_tables(kit_path)
    cases = [
        study.Case("setup", "rise", 0.51636, 0.0186, Pushout(share=0.10)),
        study.Case("setup", "fall", 0.0186, 2.5074, Pushout(any_delay=True)),
        study.Case("hold", "rise", 1.263, 1.263, Pushout(fixed=10e-12)),
    ]
    found = [Edge(150e-12, 0.5e-12, 13), Edge(200e-12, 0.25e-12, 14), Edge(-40e-12, 0.75e-12, 12)]
    rows = study.assemble(cases, found, tables)
    assert [row["criterion"] for row in rows] == ["10%", "capture", "10 ps"]
    assert [row["ours_ps"] for row in rows] == pytest.approx([150.0, 200.0, -40.0])
    assert [row["kit_ps"] for row in rows] == pytest.approx([121.0, 214.0, -33.0])
    assert [row["difference_ps"] for row in rows] == pytest.approx([29.0, -14.0, -7.0])
    assert [row["runs"] for row in rows] == [13, 14, 12]
    assert [row["interval_ps"] for row in rows] == pytest.approx([0.5, 0.25, 0.75])
    assert (rows[2]["check"], rows[2]["edge"], rows[2]["constrained_ns"], rows[2]["related_ns"]) == \
        ("hold", "rise", 1.263, 1.263)


def test_rows_need_one_result_per_search(kit_path):
    cases = [study.Case("setup", "rise", 0.0186, 0.0186, Pushout(share=0.10))]
    with pytest.raises(study.StudyError, match="0 search results for 1 searches"):
        study.assemble(cases, [], study.kit_tables(kit_path))


def test_the_csv_and_the_printed_table(kit_path, tmp_path):
    cases = [study.Case("setup", "rise", 0.0186, 0.0186, pushout) for pushout in (Pushout(share=0.05),
                                                                                  Pushout(any_delay=True))]
    rows = study.assemble(cases, [Edge(130e-12, 0.6e-12, 13), Edge(112e-12, 0.6e-12, 13)],
                          study.kit_tables(kit_path))
    path = study.write_csv(tmp_path / "report" / "definition.csv", rows)
    with open(path, newline="") as handle:
        written = list(csv.DictReader(handle))
    assert [row["criterion"] for row in written] == ["5%", "capture"]
    assert written[0]["ours_ps"] == "130.000" and written[0]["kit_ps"] == "111.000"
    assert written[1]["runs"] == "13" and written[1]["interval_ps"] == "0.600"
    lines = study.table_text(rows).splitlines()
    assert lines[0].split() == ["check", "edge", "slews", "(ns)", "5%", "capture", "kit"]
    assert lines[1].split() == ["setup", "rise", "0.0186,", "0.0186", "130.0", "112.0", "111.0"]


def test_the_study_covers_every_check_edge_point_and_criterion():
    cases = study.cases()
    assert len(cases) == 2 * 2 * 2 * 5
    assert len(set(cases)) == len(cases)
    assert [case.pushout.name for case in cases[:5]] == ["5%", "10%", "20%", "10 ps", "capture"]


def test_the_median_share_does_not_depend_on_order():
    def row(criterion, ours, kit):
        return {"check": "setup", "edge": "rise", "constrained_ns": 0.0186, "criterion": criterion,
                "ours_ps": ours, "kit_ps": kit, "difference_ps": ours - kit}

    rows = [row("10%", 110.0, 100.0), row("10%", 80.0, -100.0), row("10%", 150.0, 100.0),
            row("capture", 100.0, 100.0), row("capture", 95.0, 100.0)]
    assert study.median_shares(rows) == pytest.approx({"10%": 0.5, "capture": 0.025})
    assert study.median_shares(rows[::-1]) == pytest.approx({"10%": 0.5, "capture": 0.025})
    with pytest.raises(study.StudyError, match="zero"):
        study.median_shares([row("10%", 5.0, 0.0)])


def test_a_missing_kit_liberty_fails(tmp_path):
    with pytest.raises(study.StudyError, match=r"cannot read the kit's Liberty: .*none\.lib is missing"):
        study.kit_tables(tmp_path / "none.lib")


def test_a_garbled_kit_liberty_fails(tmp_path):
    path = tmp_path / "garbled.lib"
    path.write_text(KIT_4X4.replace('"0.121, 0.122, 0.123, 0.124"', '"0.121, 0.122, twelve, 0.124"'))
    # a continued statement is numbered by its first line
    message = r"cannot read the kit's Liberty: .*garbled\.lib line 12: .*not a list of numbers"
    with pytest.raises(study.StudyError, match=message):
        study.kit_tables(path)
    path.write_text(KIT_4X4[:KIT_4X4.index("fall_constraint")])
    with pytest.raises(study.StudyError, match="cannot read the kit's Liberty: .*ends inside"):
        study.kit_tables(path)


def test_a_missing_kit_table_fails(kit_path):
    tables = study.kit_tables(kit_path)
    with pytest.raises(study.StudyError, match="no hold_rising fall_constraint of D against CLK"):
        study.kit_value(tables, "hold", "fall", 0.0186, 0.0186)


@pytest.mark.parametrize("constrained, related, variable", [
    (3.0, 0.0186, "constrained pin transition"),
    (0.3, 0.0186, "constrained pin transition"),
    (0.0186, 0.01, "related pin transition"),
])
def test_a_point_off_the_kit_index_fails(kit_path, constrained, related, variable):
    tables = study.kit_tables(kit_path)
    with pytest.raises(study.StudyError, match=f"is not on the {variable} index"):
        study.kit_value(tables, "setup", "rise", constrained, related)


def test_the_command_fails_before_any_run_without_the_kit(tmp_path, monkeypatch, capsys):
    (tmp_path / "build" / "extracted").mkdir(parents=True)
    (tmp_path / "build" / "extracted" / "sg13g2_dfrbp_1.spice").write_text("* not simulated\n")
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "pdk"))
    assert cli.main(["study", "definition", "--build", str(tmp_path / "build")]) == 1
    assert "definition study failed: cannot read the kit's Liberty" in capsys.readouterr().err
    assert not (tmp_path / "build" / "run").exists()
    assert not (tmp_path / "build" / "report").exists()
