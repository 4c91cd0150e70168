import math
import shutil
import tempfile
from functools import cache

import pytest

from wisket.nets import layers, magic
from wisket.nets.layers import ATTO, LayerError

# Metal2 of the kit's ngspice() style and the tech LEF
AREA, FRINGE, SIDEWALL, OFFSET = 18.180, 34.798, 40.981, -0.033
WIDTH, SPACING = 0.20, 0.21
INSIDE_HALO = 7.995


@cache
def extraction(corner):
    pairs = [(name, factor * layers.layer(name, corner).spacing) for name in ("Metal2", "Metal3") for factor in (1, 2)]
    return magic.extract(pairs + [("Metal2", 8.0), ("Metal2", INSIDE_HALO)], corner)


@pytest.fixture
def fresh_layers():
    # layer() caches by name and corner, so a patched kit path would go unseen
    layers.layer.cache_clear()
    yield
    layers.layer.cache_clear()


def changed(text, old, new):
    assert text.count(old) == 1
    return text.replace(old, new)


@pytest.mark.parametrize("corner", list(layers.STYLES))
@pytest.mark.parametrize("name", ["Metal2", "Metal3"])
@pytest.mark.parametrize("factor", [1, 2])
def test_magic_extracts_what_the_layer_rc_gives_within_ten_percent(corner, name, factor):
    rc = layers.layer(name, corner)
    spacing = factor * rc.spacing
    found = extraction(corner)[name, spacing]
    assert rc.coupling_per_um(spacing) == pytest.approx(found.coupling, rel=0.10, abs=0)
    assert rc.ground_per_um(rc.width, spacing) == pytest.approx(found.ground, rel=0.10, abs=0)


def test_metal2_coupling_and_ground_against_a_hand_calculation():
    rc = layers.layer("Metal2", "tt")
    assert (rc.width, rc.spacing) == (WIDTH, SPACING)
    assert rc.coupling_per_um(SPACING) == pytest.approx(SIDEWALL / (SPACING + OFFSET) * ATTO, rel=1e-3, abs=0)
    assert rc.ground_per_um(WIDTH) == pytest.approx((AREA * WIDTH + 2 * FRINGE) * ATTO, rel=1e-3, abs=0)


def test_a_neighbour_at_the_halo_is_none_and_one_just_inside_shields_and_couples():
    rc = layers.layer("Metal2", "tt")
    alone = rc.ground_per_um(WIDTH)
    kept = 2 / math.pi * math.atan(0.02 * AREA * INSIDE_HALO)
    shielded = (AREA * WIDTH + FRINGE * (1 + kept)) * ATTO
    assert rc.halo == 8.0
    assert rc.ground_per_um(WIDTH, 8.0) == alone
    assert rc.ground_per_um(WIDTH, INSIDE_HALO) == pytest.approx(shielded, rel=1e-3, abs=0)
    assert rc.ground_per_um(WIDTH, INSIDE_HALO) < 0.92 * alone
    assert rc.coupling_per_um(8.0) == rc.coupling_per_um(20.0) == 0
    hand = SIDEWALL / (INSIDE_HALO + OFFSET) * ATTO
    assert rc.coupling_per_um(INSIDE_HALO) == pytest.approx(hand, rel=1e-3, abs=0)

    at_halo, inside = extraction("tt")["Metal2", 8.0], extraction("tt")["Metal2", INSIDE_HALO]
    assert at_halo.coupling == 0
    assert at_halo.ground == pytest.approx(alone, rel=1e-3, abs=0)
    assert inside.ground == pytest.approx(shielded, rel=1e-3, abs=0)
    assert inside.coupling == pytest.approx(rc.coupling_per_um(INSIDE_HALO), rel=1e-2, abs=0)


@pytest.mark.parametrize("name, corner, named", [("Metal9", "tt", "'Metal9'"), ("Metal2", "nokit", "'nokit'")])
def test_a_layer_or_corner_not_ours_is_refused_by_name(name, corner, named):
    with pytest.raises(LayerError, match=named):
        layers.layer(name, corner)


@pytest.mark.parametrize("old, new", [
    ("defaultsidewall    allm2 metal2 40.981 -0.033", "defaultsidewall    allm2 metal2 40.98l -0.033"),
    ("defaultareacap     allm2 metal2 18.180", "defaultareacap     allm2 metal2"),
    ("variants (hrhc),(hrlc)", "variants (hrhc),(hrlc"),
], ids=["garbled", "truncated", "variants"])
def test_a_broken_extract_rule_fails_with_its_file_and_line(fresh_layers, monkeypatch, tmp_path, old, new):
    text = changed(layers.extract_path().read_text(), old, new)
    number = text[:text.index(new)].count("\n") + 1
    broken = tmp_path / "ihp-sg13g2-extract.tech"
    broken.write_text(text)
    monkeypatch.setattr(layers, "extract_path", lambda: broken)
    with pytest.raises(LayerError, match=f"{broken} line {number}:"):
        layers.layer("Metal2", "tt")


def test_an_extract_file_cut_short_fails_with_its_file_and_style(fresh_layers, monkeypatch, tmp_path):
    text = layers.extract_path().read_text()
    cut = tmp_path / "ihp-sg13g2-extract.tech"
    cut.write_text(text[:text.index("variants (hrhc),(lrhc)")])
    monkeypatch.setattr(layers, "extract_path", lambda: cut)
    assert layers.layer("Metal2", "tt").area_cap == AREA * ATTO
    with pytest.raises(LayerError, match=rf"{cut}: style ngspice\(hrhc\) gives no defaultsidewall for allm2"):
        layers.layer("Metal2", "ss")


def test_a_tech_lef_without_a_width_fails(fresh_layers, monkeypatch, tmp_path):
    text = layers.tech_lef_path().read_text()
    start = text.index("LAYER Metal2\n")
    section = text[start:text.index("END Metal2\n", start)]
    lef = tmp_path / "sg13g2_tech.lef"
    lef.write_text(text[:start] + changed(section, "  WIDTH\t\t0.20 ;\n", "") + text[start + len(section):])
    monkeypatch.setattr(layers, "tech_lef_path", lambda: lef)
    with pytest.raises(LayerError, match=f"{lef}: layer Metal2 has no minimum width"):
        layers.layer("Metal2", "tt")


def test_a_missing_magic_fails_by_name(monkeypatch, tmp_path):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(magic.MagicError, match=r"Metal2 in ngspice\(\): magic is not on PATH"):
        magic.pair("Metal2", SPACING)


@pytest.mark.parametrize("body, message", [
    ("exit 3", "magic exited with 3"),
    ("exit 0", r"pair0_100\.ext is missing"),
    (f"exec {shutil.which('sleep')} 5", r"magic took longer than 0\.5 s"),
], ids=["status", "silent", "slow"])
def test_a_magic_that_fails_writes_nothing_or_hangs_is_caught(monkeypatch, tmp_path, body, message):
    fake = tmp_path / "bin" / "magic"
    fake.parent.mkdir()
    fake.write_text(f"#!/bin/sh\n{body}\n")
    fake.chmod(0o755)
    monkeypatch.setenv("PATH", str(fake.parent))
    monkeypatch.setattr(magic, "TIMEOUT", 0.5)
    # the failed run's folder is kept, here inside tmp_path
    monkeypatch.setattr(tempfile, "tempdir", str(tmp_path))
    with pytest.raises(magic.MagicError, match=rf"Metal3 (at 0.42 um )?in ngspice\(lrlc\): .*{message}"):
        magic.pair("Metal3", 0.42, "ff")
    assert list(tmp_path.glob("wisket-magic-*/pairs.tcl"))
