import json

import pytest

from wisket import kit
from wisket.cells.kinds import CELL_KINDS
from wisket.driver import models, quiet

from conftest import NETLISTS, REPO

VDD = kit.CORNERS["tt"].vdd


def committed():
    return models.read("tt", REPO / "models")


@pytest.mark.parametrize("cell", sorted(CELL_KINDS))
def test_the_committed_model_is_what_the_cells_measure_now(spice, cell):
    for level in (0, 1):
        ohms = quiet.resistance(cell, "tt", str(NETLISTS[cell]), level)
        assert ohms == pytest.approx(committed()[cell][level], rel=1e-3, abs=0), (cell, level)


@pytest.mark.parametrize("level", [0, 1])
def test_a_current_source_of_the_chord_pulls_q_a_tenth_of_vdd_off_its_rail(spice, level):
    # a second run: the same cell driven by a current source in place of the voltage source
    cell = "sg13g2_dfrbp_1"
    ohms = committed()[cell][level]
    lines = quiet.deck(cell, "tt", str(NETLISTS[cell]), level)
    at_rail = quiet.current_at(spice_loaded(spice, lines, ("rail", level)), VDD * level)
    # what the cell draws at its rail still flows, and the chord's current comes on top of it
    pulled = 0.1 * VDD / ohms * (1 if level == 0 else -1)
    current = [line for line in lines if line.startswith("VQ ")]
    assert current == ["VQ Q 0 {vq}"]
    lines = [f"IQ 0 Q {at_rail + pulled:.9g}" if line.startswith("VQ ") else line for line in lines]
    # Q is free now, so the operating point is told where Q starts as well as the inner nodes
    lines.insert(-1, f".nodeset v(q)={VDD * level}")
    session = spice_loaded(spice, lines, ("current", level))
    session.command("op")
    volts = session.vector("v(q)")[0]
    session.command("destroy all")
    assert volts == pytest.approx(VDD * level + (0.1 if level == 0 else -0.1) * VDD, rel=0, abs=1e-4)


def spice_loaded(spice, lines, key):
    spice.load(("quiet test", *key), lines)
    return spice


def test_a_held_q_that_draws_no_current_when_pulled_fails(spice, monkeypatch):
    monkeypatch.setattr(quiet, "current_at", lambda session, volts: 1e-9)
    with pytest.raises(models.QuietError, match="draws 0 A when pulled"):
        quiet.resistance("sg13g2_dlhq_1", "tt", str(NETLISTS["sg13g2_dlhq_1"]), 0)


def test_a_held_q_that_pushes_back_the_wrong_way_fails(spice, monkeypatch):
    # pulled up from 0, a held Q takes current in; giving current out is a cell that lost its level
    monkeypatch.setattr(quiet, "current_at", lambda session, volts: -volts * 1e-3)
    with pytest.raises(models.QuietError, match="when pulled \\+0.120 V off its rail"):
        quiet.resistance("sg13g2_dlhq_1", "tt", str(NETLISTS["sg13g2_dlhq_1"]), 0)


def written(tmp_path, change):
    record = json.loads((REPO / "models" / "quiet_tt.json").read_text())
    change(record)
    (tmp_path / "quiet_tt.json").write_text(json.dumps(record))
    return tmp_path


@pytest.mark.parametrize("change, message", [
    (lambda record: record.update(corner="ss"), "is not the quiet model of Q at tt"),
    (lambda record: record.update(pin="Q_N"), "is not the quiet model of Q at tt"),
    (lambda record: record.pop("ohms"), "holds no ohms"),
    (lambda record: record["ohms"].pop("sg13g2_dllrq_1"), "gives sg13g2_dllrq_1 no resistance at both levels"),
    (lambda record: record["ohms"]["sg13g2_dlhq_1"].pop("1"), "gives sg13g2_dlhq_1 no resistance at both levels"),
    (lambda record: record["ohms"]["sg13g2_dfrbp_2"].update({"0": -556.6}), "sg13g2_dfrbp_2 at 0 holds -556.6"),
    (lambda record: record["ohms"]["sg13g2_dfrbp_2"].update({"0": 0}), "sg13g2_dfrbp_2 at 0 holds 0"),
    (lambda record: record["ohms"]["sg13g2_dfrbp_2"].update({"1": "936"}), "sg13g2_dfrbp_2 at 1 holds '936'"),
    (lambda record: record["ohms"]["sg13g2_dfrbp_2"].update({"1": True}), "sg13g2_dfrbp_2 at 1 holds True"),
], ids=["corner", "pin", "no-ohms", "no-cell", "no-level", "negative", "zero", "text", "boolean"])
def test_a_garbled_model_fails(tmp_path, change, message):
    with pytest.raises(models.QuietError, match=message):
        models.read("tt", written(tmp_path, change))


def test_a_missing_or_unreadable_model_fails(tmp_path):
    with pytest.raises(models.QuietError, match="quiet_tt.json is missing; run `wisket quiet --corner tt`"):
        models.read("tt", tmp_path)
    (tmp_path / "quiet_tt.json").write_text("{ohms")
    with pytest.raises(models.QuietError, match="quiet_tt.json"):
        models.read("tt", tmp_path)


def test_the_model_says_what_wrote_it():
    record = json.loads((REPO / "models" / "quiet_tt.json").read_text())
    assert record["written_by"] == "wisket quiet --corner tt"
    assert record["note"] == "generated; do not edit"
    assert record["share_of_vdd"] == quiet.SHARE == 0.1

