"""The kit's other RC sources, read for the record: each figure against its own row or a hand calculation."""

import pytest

from wisket.nets import sources
from wisket.nets.sources import SourceError

ATTO = 1e-18


def close(value, rel=1e-4):
    return pytest.approx(value, rel=rel, abs=0)


def by_source(layer="Metal2"):
    return {figures.source: figures for figures in sources.spread(layer)}


def test_metal2_of_each_source_against_its_row_or_a_hand_calculation():
    found = by_source()
    # IHP_rcx_patterns.rules, Metal 2 OVER 0 at width 0.2: "0.21 0.000117597 1.62371e-05 0.00022",
    # and the lone last row "2.52 0 4.0774e-05 0.00022"
    patterns = found["IHP OpenRCX patterns"]
    assert patterns.coupling == close(117.597 * ATTO)
    assert patterns.ground == close(2 * 40.774 * ATTO)
    assert patterns.resistance == close(0.44)
    # the ITF's Metal2 is 0.49 um thick in ox2 of permittivity 4.1
    assert found["ITF parallel plate"].coupling == close(8.854 * 4.1 * 0.49 / 0.21 * ATTO)
    # the LEF's CPERSQDIST 1.81e-5 pF/um^2 and EDGECAPACITANCE 4.47e-5 pF/um, and RPERSQ 0.103 over 0.2 um
    lef = found["tech LEF"]
    assert lef.ground == close((1.81e-5 * 0.2 + 2 * 4.47e-5) * 1e-12)
    assert lef.resistance == close(0.515)
    assert lef.coupling is None
    # ours counts one neighbour, as the OpenRCX magic rules do at twice the figure
    ours = found["Magic ngspice(), ours"]
    assert ours.coupling == close(40.981 / 0.177 * ATTO)
    assert 1.9 < found["OpenRCX magic rules"].coupling / ours.coupling < 2.1


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


def test_openrcx_rules_without_the_width_or_with_a_garbled_row_fail(tmp_path):
    rules = sources.openrcx_paths()["IHP OpenRCX patterns"].read_text()
    narrow = write(tmp_path, "narrow.rules", rules.replace("DIST count 12 width 0.2\n", "DIST count 12 width 0.3\n"))
    with pytest.raises(SourceError, match="no rows of Metal 2 OVER 0 at width 0.2"):
        sources.read_openrcx(narrow, "Metal2", 0.2)
    garbled = write(tmp_path, "garbled.rules", rules.replace("0.21 0.000117597 1.62371e-05 0.00022",
                                                             "0.21 0.000117597 1.6237l-05 0.00022", 1))
    with pytest.raises(SourceError, match=r"garbled.rules line \d+: a row of Metal 2 OVER 0 does not parse"):
        sources.read_openrcx(garbled, "Metal2", 0.2)
    with pytest.raises(SourceError, match="cannot read"):
        sources.read_openrcx(tmp_path / "missing.rules", "Metal2", 0.2)


def test_an_itf_without_the_ground_layer_or_with_a_bad_number_fails(tmp_path):
    itf = sources.itf_path().read_text()
    groundless = write(tmp_path, "groundless.itf", itf.replace("DIELECTRIC Trench", "DIELECTRIC Moat"))
    with pytest.raises(SourceError, match="lacks the conductor Metal2 or the dielectric Trench"):
        sources.itf_figures(groundless, "Metal2", 0.21)
    line = "Metal2            {THICKNESS=0.490"
    bad = write(tmp_path, "bad.itf", itf.replace(line, line.replace("0.490", "O.490")))
    with pytest.raises(SourceError, match="a field of Metal2 is not a number"):
        sources.itf_figures(bad, "Metal2", 0.21)
