"""Tests of the kit check, on the installed kit and on small kits of our own."""

import io
import os
import re
from pathlib import Path

import pytest

from wisket import kit as kitpaths
from wisket import liberty
from wisket.cells.kinds import CELL_KINDS, cell_kind

TOY_KIT = "toykit"
TOY = {
    "toy_dff_1": {"Q": "output", "CLK": "input", "D": "input", "RESET_B": "input"},
    "toy_latch_1": {"Q": "output", "D": "input", "GATE": "input"},
}
SUPPLIES = {"VDD": "POWER", "VSS": "GROUND"}


def check(kit, cells):
    out = io.StringIO()
    code = kitpaths.check(kit, cells, out)
    text = out.getvalue()
    assert "Traceback" not in text
    return code, text


def differences(text):
    """The lines that name a difference, without the cell lines and the closing line."""
    lines = text.splitlines()
    assert lines[-1].startswith("kit check failed")
    return [line for line in lines[:-1] if "  ports " not in line]


def ports_of(text, cell):
    for line in text.splitlines():
        if line.startswith(cell + "  "):
            return re.search(r"  ports (.*?)  ", line).group(1).split()
    raise AssertionError(f"no line for {cell} in\n{text}")


# Writers of a toy kit

def spice_text(cells, supplies=("VDD", "VSS")):
    lines = ["* toy cells", ""]
    for name, pins in cells.items():
        ports = list(pins) + list(supplies)
        # The header runs over a continuation line, as long kit headers do.
        lines += [f".subckt {name} {' '.join(ports[:2])}", "* ports continue", "+ " + " ".join(ports[2:])]
        lines += ["XN0 Q D VSS VSS sg13_lv_nmos w=420.00n l=130.00n", "+ ng=1 m=1", ".ends", ""]
    return "\n".join(lines)


def liberty_text(cells, library, pg_pins=()):
    lines = ["/* toy library", "   of small cells */", f"library ({library}) {{", '  time_unit : "1ns";', "  capacitive_load_unit (1,pf);"]
    for name, pins in cells.items():
        lines += [f"  cell ({name}) {{", "    area : 1.5;"]
        for supply in pg_pins:
            lines += [f"    pg_pin ({supply}) {{", "      voltage_name : " + supply + ";", "    }"]
        for pin, direction in pins.items():
            lines += [f"    pin ({pin}) {{"]
            if direction is not None:
                lines += [f'      direction : "{direction}";']
            if direction == "output":
                lines += ["      timing () {", '        related_pin : "D";', "        cell_rise (delay_2x2) {"]
                lines += ["          values ( \\", '            "0.1, 0.2", \\', '            "0.3, 0.4" \\', "          );"]
                lines += ["        }", "      }"]
            lines += ["    }"]
        # Neither an internal pin nor a pin of the test cell is a port.
        lines += ["    pin (IQ) {", "      direction : internal;", "    }"]
        lines += ["    test_cell () {", "      pin (SCAN_ONLY) {", "        direction : input;", "      }", "    }"]
        lines += ["  }"]
    lines += ["}", ""]
    return "\n".join(lines)


def lef_text(cells, supplies=SUPPLIES):
    lines = ["# toy macros", "VERSION 5.7 ;", "SITE ToySite", "  SIZE 0.48 BY 3.78 ;", "END ToySite", ""]
    for name, pins in cells.items():
        lines += [f"MACRO {name}", "  CLASS CORE ;", f"  FOREIGN {name} 0 0 ;"]
        pin_uses = [(pin, direction.upper() if direction else None, "SIGNAL") for pin, direction in pins.items()]
        pin_uses += [(supply, "INOUT", use) for supply, use in supplies.items()]
        for pin, direction, use in pin_uses:
            lines += [f"  PIN {pin}"]
            if direction is not None:
                lines += [f"    DIRECTION {direction} ;"]
            lines += [f"    USE {use} ;", "    PORT", "      LAYER Metal1 ;", "        RECT 0 0 0.2 0.2 ;", "    END", f"  END {pin}"]
        lines += ["  OBS", "    LAYER Metal1 ;", "      RECT 0 0 1 1 ;", "  END", f"END {name}", ""]
    lines += ["END LIBRARY", ""]
    return "\n".join(lines)


def make_kit(tmp_path, monkeypatch, spice=TOY, lef=TOY, liberty=None, spice_supplies=("VDD", "VSS"), lef_supplies=SUPPLIES, pg_pins=None):
    """Write a toy kit under tmp_path laid out like the real one and point PDK_ROOT at it."""
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    liberty = liberty or {}
    pg_pins = pg_pins if pg_pins is not None else {"tt": ("VDD", "VSS")}
    paths = {"spice": kitpaths.spice_path(TOY_KIT), "lef": kitpaths.lef_path(TOY_KIT)}
    for corner in kitpaths.CORNERS:
        paths[corner] = kitpaths.liberty_path(corner, TOY_KIT)
    for path in paths.values():
        path.parent.mkdir(parents=True, exist_ok=True)
    paths["spice"].write_text(spice_text(spice, spice_supplies))
    paths["lef"].write_text(lef_text(lef, lef_supplies))
    for corner in kitpaths.CORNERS:
        library = f"toy_{kitpaths.CORNERS[corner].kit_liberty}"
        paths[corner].write_text(liberty_text(liberty.get(corner, TOY), library, pg_pins.get(corner, ())))
    return paths


def changed(cell, pin, direction):
    cells = {name: dict(pins) for name, pins in TOY.items()}
    cells[cell][pin] = direction
    return cells


def dropped(cell, pin):
    cells = {name: dict(pins) for name, pins in TOY.items()}
    del cells[cell][pin]
    return cells


def renamed(cell, old, new):
    cells = {name: dict(pins) for name, pins in TOY.items()}
    cells[cell] = {new if pin == old else pin: direction for pin, direction in cells[cell].items()}
    return cells


# The installed kit

def test_kit_cells_agree():
    code, text = check(kitpaths.KIT, list(kitpaths.CELLS))
    assert code == 0, text
    assert ports_of(text, "sg13g2_dfrbp_1") == ["Q", "Q_N", "CLK", "D", "RESET_B"]
    assert ports_of(text, "sg13g2_sdfbbp_1") == ["Q", "Q_N", "CLK", "D", "RESET_B", "SCD", "SCE", "SET_B"]
    for cell in kitpaths.CELLS:
        line = next(line for line in text.splitlines() if line.startswith(cell + "  "))
        assert re.search(r"spice sg13g2_stdcell\.spice:\d+", line)
        assert re.search(r"lef sg13g2_stdcell\.lef:\d+", line)
        for corner in kitpaths.CORNERS.values():
            assert re.search(rf"sg13g2_stdcell_{corner.kit_liberty}\.lib:\d+", line)


def test_kit_default_cells():
    code, text = check(kitpaths.KIT, [])
    assert code == 0, text
    assert [line.split()[0] for line in text.splitlines()[:-1]] == list(kitpaths.CELLS)


def test_missing_kit_folder():
    code, text = check("nokit", list(kitpaths.CELLS))
    assert code != 0
    assert str(Path(os.environ["PDK_ROOT"]) / "nokit") in text


def test_pdk_root_unset(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    code, text = check(kitpaths.KIT, list(kitpaths.CELLS))
    assert code != 0
    assert "PDK_ROOT is not set" in text


def test_unknown_cell():
    code, text = check(kitpaths.KIT, ["sg13g2_dfrbp_1", "sg13g2_nocell_1"])
    assert code != 0
    assert "sg13g2_nocell_1 missing in spice, lef, liberty tt, liberty ss, liberty ff" in text
    assert "sg13g2_dfrbp_1 " not in text.split("sg13g2_nocell_1  ports")[1]


# A toy kit of our own

def test_toy_kit_agrees(tmp_path, monkeypatch):
    make_kit(tmp_path, monkeypatch)
    code, text = check(TOY_KIT, list(TOY))
    assert code == 0, text
    assert ports_of(text, "toy_dff_1") == ["Q", "CLK", "D", "RESET_B"]
    assert "spice sg13g2_stdcell.spice:3" in text
    assert "lef sg13g2_stdcell.lef:7" in text


def test_pin_missing_in_one_corner(tmp_path, monkeypatch):
    make_kit(tmp_path, monkeypatch, liberty={"ss": dropped("toy_dff_1", "RESET_B")})
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert differences(text) == ["toy_dff_1 pin RESET_B missing in liberty ss"]


def test_pin_only_in_lef(tmp_path, monkeypatch):
    make_kit(tmp_path, monkeypatch, lef=changed("toy_dff_1", "SCE", "input"))
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert differences(text) == ["toy_dff_1 pin SCE in lef, not in spice"]


def test_pin_renamed_in_spice(tmp_path, monkeypatch):
    make_kit(tmp_path, monkeypatch, spice=renamed("toy_latch_1", "GATE", "GATE_N"))
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    for view in ("lef", "liberty tt", "liberty ss", "liberty ff"):
        assert f"toy_latch_1 pin GATE_N missing in {view}" in text
        assert f"toy_latch_1 pin GATE in {view}, not in spice" in text


def test_cell_missing_in_lef(tmp_path, monkeypatch):
    make_kit(tmp_path, monkeypatch, lef={"toy_dff_1": TOY["toy_dff_1"]})
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert differences(text) == ["toy_latch_1 missing in lef"]
    assert "lef missing" in text


def test_direction_output_in_liberty(tmp_path, monkeypatch):
    make_kit(tmp_path, monkeypatch, liberty={"tt": changed("toy_dff_1", "D", "output")})
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert differences(text) == ["toy_dff_1 pin D is output in liberty tt, input in lef"]


def test_direction_input_in_liberty(tmp_path, monkeypatch):
    make_kit(tmp_path, monkeypatch, liberty={"ff": changed("toy_latch_1", "Q", "input")})
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert differences(text) == ["toy_latch_1 pin Q is input in liberty ff, output in lef"]


def test_direction_missing(tmp_path, monkeypatch):
    no_direction = changed("toy_dff_1", "CLK", None)
    make_kit(tmp_path, monkeypatch, liberty={"ss": no_direction}, lef=no_direction)
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert differences(text) == [
        "toy_dff_1 pin CLK has no direction in lef",
        "toy_dff_1 pin CLK has no direction in liberty ss",
    ]


def test_power_pin_marked_signal(tmp_path, monkeypatch):
    make_kit(tmp_path, monkeypatch, lef_supplies={"VDD": "SIGNAL", "VSS": "GROUND"})
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert differences(text) == [f"{cell} supply pin VDD is USE SIGNAL in lef, not POWER" for cell in TOY]


def test_supplies_swapped_in_lef(tmp_path, monkeypatch):
    make_kit(tmp_path, monkeypatch, lef_supplies={"VDD": "GROUND", "VSS": "POWER"})
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert "toy_dff_1 supply pin VDD is USE GROUND in lef, not POWER" in text
    assert "toy_dff_1 supply pin VSS is USE POWER in lef, not GROUND" in text


def test_supply_missing_in_spice(tmp_path, monkeypatch):
    make_kit(tmp_path, monkeypatch, spice_supplies=("VDD",))
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert "toy_dff_1 supply pin VSS missing in spice" in text


def test_pg_pin_differs(tmp_path, monkeypatch):
    make_kit(tmp_path, monkeypatch, pg_pins={"tt": ("VDD", "VPWR")})
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert "toy_dff_1 pg_pin VPWR in liberty tt, not a supply in spice" in text
    assert "toy_dff_1 pg_pin VSS missing in liberty tt" in text


def test_missing_lef_file(tmp_path, monkeypatch):
    paths = make_kit(tmp_path, monkeypatch)
    paths["lef"].unlink()
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert f"missing {paths['lef']}" in text


GARBLED_LIBERTY = {
    "unparsed line": (lambda text: text.replace("    area : 1.5;", "    area 1.5"), "line 7"),
    "group not closed": (lambda text: text.rstrip().rstrip("}"), "file ends inside a library group"),
    "brace too many": (lambda text: text + "}\n", "closes no group"),
    "comment not closed": (lambda text: text + "/* trailing\n", "comment not closed"),
    "direction unknown": (lambda text: text.replace('"input"', '"sideways"', 1), "unknown direction sideways"),
    "binary": (lambda text: text[:200] + "\0\1\2" + text[200:], "not text"),
}


@pytest.mark.parametrize("fault", list(GARBLED_LIBERTY))
def test_garbled_liberty(tmp_path, monkeypatch, fault):
    paths = make_kit(tmp_path, monkeypatch)
    garble, message = GARBLED_LIBERTY[fault]
    paths["ss"].write_text(garble(paths["ss"].read_text()))
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert str(paths["ss"]) in text
    assert message in text


def test_liberty_not_utf8(tmp_path, monkeypatch):
    paths = make_kit(tmp_path, monkeypatch)
    paths["tt"].write_bytes(paths["tt"].read_bytes() + b"\xff\xfe\n")
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert f"{paths['tt']} line" in text and "not text" in text


GARBLED_LEF = {
    "wrong END": (lambda text: text.replace("  END Q\n", "  END D\n", 1), "END D closes PIN Q"),
    "truncated": (lambda text: text[: text.index("  OBS")], "file ends inside MACRO toy_dff_1"),
    "unparsed line": (lambda text: text.replace("  CLASS CORE ;", "  CLASS CORE", 1), "cannot parse"),
}


@pytest.mark.parametrize("fault", list(GARBLED_LEF))
def test_garbled_lef(tmp_path, monkeypatch, fault):
    paths = make_kit(tmp_path, monkeypatch)
    garble, message = GARBLED_LEF[fault]
    paths["lef"].write_text(garble(paths["lef"].read_text()))
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert str(paths["lef"]) in text
    assert message in text


GARBLED_SPICE = {
    "no .ends": (lambda text: text.replace(".ends", "", 1), ".subckt inside toy_dff_1"),
    ".ends of another cell": (lambda text: text.replace(".ends", ".ends toy_latch_1", 1), ".ends toy_latch_1 closes toy_dff_1"),
    "last .ends missing": (lambda text: text[: text.rindex(".ends")], "toy_latch_1 has no .ends"),
    "leading continuation": (lambda text: "+ Q D\n" + text, "continuation with no line"),
    "port after parameter": (lambda text: text.replace(".subckt toy_dff_1 Q CLK", ".subckt toy_dff_1 Q w=1 CLK"), "port CLK of toy_dff_1 after its parameters"),
}


@pytest.mark.parametrize("fault", list(GARBLED_SPICE))
def test_garbled_spice(tmp_path, monkeypatch, fault):
    paths = make_kit(tmp_path, monkeypatch)
    garble, message = GARBLED_SPICE[fault]
    paths["spice"].write_text(garble(paths["spice"].read_text()))
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    assert str(paths["spice"]) in text
    assert message in text


def test_every_garbled_file_named(tmp_path, monkeypatch):
    paths = make_kit(tmp_path, monkeypatch)
    paths["lef"].write_text(GARBLED_LEF["wrong END"][0](paths["lef"].read_text()))
    paths["ff"].write_text(GARBLED_LIBERTY["brace too many"][0](paths["ff"].read_text()))
    code, text = check(TOY_KIT, list(TOY))
    assert code != 0
    failed = [line for line in text.splitlines() if line.startswith("kit check failed")]
    assert len(failed) == 2
    assert str(paths["lef"]) in failed[0] and str(paths["ff"]) in failed[1]


# Index grids against the kit's templates

DELAY_VARIABLES = ("input_net_transition", "total_output_net_capacitance")
CONSTRAINT_VARIABLES = ("constrained_pin_transition", "related_pin_transition")


def templates(path):
    """Variables and indices of every lu_table_template of a Liberty file, by name."""
    found, name = {}, None
    for number, line in kitpaths.liberty_statements(path):
        opening = re.fullmatch(r"lu_table_template\s*\(\s*\"?(\w+)\"?\s*\)\s*\{", line)
        if opening:
            name = opening.group(1)
            found[name] = {}
        elif name is not None and line == "}":
            for key in ("variable_1", "index_1"):
                if key not in found[name]:
                    raise ValueError(f"{path} line {number}: template {name} has no {key}")
            name = None
        elif name is not None:
            variable = re.fullmatch(r"(variable_[12])\s*:\s*(\w+)\s*;", line)
            index = re.fullmatch(r"(index_[12])\s*\(\s*\"([^\"]*)\"\s*\)\s*;", line)
            if variable:
                found[name][variable.group(1)] = variable.group(2)
            elif index:
                try:
                    found[name][index.group(1)] = tuple(float(word) for word in index.group(2).split(","))
                except ValueError:
                    raise ValueError(f"{path} line {number}: index of {name} is not a list of numbers") from None
            else:
                raise ValueError(f"{path} line {number}: cannot parse {line!r} in template {name}")
    if name is not None:
        raise ValueError(f"{path}: template {name} is not closed")
    return found


def template_of(found, variables):
    matches = [t for t in found.values() if (t.get("variable_1"), t.get("variable_2")) == variables]
    assert len(matches) == 1, f"{len(matches)} templates over {variables}"
    return matches[0]


def rising(values):
    return len(values) >= 2 and all(b > a for a, b in zip(values, values[1:]))


def test_index_grids_are_those_of_the_kit_templates():
    found = templates(kitpaths.liberty_path("tt"))
    delay = template_of(found, DELAY_VARIABLES)
    constraint = template_of(found, CONSTRAINT_VARIABLES)
    assert kitpaths.SLEW_INDEX == delay["index_1"]
    assert kitpaths.LOAD_INDEX == delay["index_2"]
    assert kitpaths.CONSTRAINT_INDEX == constraint["index_1"] == constraint["index_2"]
    for grid in (kitpaths.SLEW_INDEX, kitpaths.LOAD_INDEX, kitpaths.CONSTRAINT_INDEX):
        assert rising(grid), grid


DELAY_TABLES = ("cell_rise", "cell_fall", "rise_transition", "fall_transition")


@pytest.mark.parametrize("cell", sorted(CELL_KINDS))
def test_each_cell_loads_on_the_steps_of_its_kit_tables(cell):
    tables = liberty.read_tables(kitpaths.liberty_path("tt"), cell)
    grids = {tuple(table["index_2"]) for table in tables if table["table"] in DELAY_TABLES}
    assert grids == {cell_kind(cell).load_index}
    assert rising(cell_kind(cell).load_index)


def test_a_grid_that_stalls_or_falls_is_not_rising():
    assert rising((0.1, 0.2))
    assert not rising((0.1, 0.1))
    assert not rising((0.2, 0.1))
    assert not rising((0.1,))
    assert not rising(())
    # the slew grid with its fourth point doubled
    assert not rising((0.0186, 0.0966, 0.174, 0.6588, 0.6408, 1.263, 2.5074))


def test_template_of_wants_exactly_one_match():
    delay = {"variable_1": DELAY_VARIABLES[0], "variable_2": DELAY_VARIABLES[1], "index_1": (0.1, 0.2)}
    assert template_of({"a": delay}, DELAY_VARIABLES) is delay
    with pytest.raises(AssertionError, match="0 templates"):
        template_of({"a": delay}, CONSTRAINT_VARIABLES)
    with pytest.raises(AssertionError, match="2 templates"):
        template_of({"a": delay, "b": dict(delay)}, DELAY_VARIABLES)


TEMPLATE = """library (toy) {
  lu_table_template (delay_2x2) {
    variable_1 : input_net_transition;
    variable_2 : total_output_net_capacitance;
    index_1 ("0.1, 0.2");
    index_2 ("0.001, 0.3");
  }
}
"""


def test_a_template_reads_back(tmp_path):
    path = tmp_path / "toy.lib"
    path.write_text(TEMPLATE)
    assert templates(path) == {"delay_2x2": {"variable_1": DELAY_VARIABLES[0], "variable_2": DELAY_VARIABLES[1],
                                             "index_1": (0.1, 0.2), "index_2": (0.001, 0.3)}}


GARBLED_TEMPLATE = {
    "index not numbers": (lambda text: text.replace('"0.1, 0.2"', '"0.1, 0.2x"'), "line 5: index of delay_2x2"),
    "index unquoted": (lambda text: text.replace('("0.1, 0.2")', "(0.1, 0.2)"), "line 5: cannot parse"),
    "no index_1": (lambda text: text.replace('    index_1 ("0.1, 0.2");\n', ""), "has no index_1"),
    "not closed": (lambda text: text.replace("  }\n}\n", ""), "delay_2x2 is not closed"),
}


@pytest.mark.parametrize("fault", list(GARBLED_TEMPLATE))
def test_a_garbled_template_fails(tmp_path, fault):
    garble, message = GARBLED_TEMPLATE[fault]
    path = tmp_path / "toy.lib"
    path.write_text(garble(TEMPLATE))
    with pytest.raises(ValueError, match=message):
        templates(path)


def test_a_missing_liberty_fails(tmp_path):
    with pytest.raises(kitpaths.KitError, match="cannot read"):
        templates(tmp_path / "none.lib")
