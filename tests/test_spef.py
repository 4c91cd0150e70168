"""The SPEF writer and its strict reader, on a pair built in the test and files written as plain text."""

import pytest

from wisket.nets import case as cases
from wisket.nets import spef

from conftest import CASES

PAIR = CASES / "nets" / "pair.spef"
FEMTO = 1e-15


def close(value, rel=1e-6):
    # pytest.approx would allow 1e-12 absolute, which passes any femtofarad
    return pytest.approx(value, rel=rel, abs=0)


def written(tmp_path, *edits, drop=()):
    """pair.spef with each (old, new) replaced once and the lines of drop left out."""
    text = PAIR.read_text()
    for old, new in edits:
        assert text.count(old) >= 1, old
        text = text.replace(old, new, 1)
    text = "\n".join(line for line in text.splitlines() if line not in drop) + "\n"
    path = tmp_path / "net.spef"
    path.write_text(text)
    return path


def test_the_reader_scales_pf_and_kohm():
    nets = spef.read(PAIR)
    victim, aggressor = nets["victim"], nets["aggressor"]
    # 0.0035 pF and 0.02 kohm
    assert victim.total == close(3.5e-15, rel=1e-9)
    assert victim.resistors[0] == ("victim_driver:Q", "victim:1", close(20.0))
    assert victim.coupling == [("victim:1", "aggressor:1", close(1.5e-15))]
    assert aggressor.pins["aggressor_driver:Q"] == ("O", "sg13g2_dfrbp_2")
    assert sum(f for _, f in aggressor.ground) == close(1e-15)


def hand_pair():
    victim = cases.Line("victim", "victim_driver:Q", ["victim_receiver_1:D"],
                        [("victim_driver:Q", "victim:1", 10.0), ("victim:1", "victim_receiver_1:D", 30.0)],
                        {"victim_driver:Q": 1e-15, "victim:1": 2e-15, "victim_receiver_1:D": 0.5e-15})
    aggressor = cases.Line("aggressor", "aggressor_driver:Q", ["aggressor_receiver:D"],
                           [("aggressor_driver:Q", "aggressor_receiver:D", 7.0)],
                           {"aggressor_driver:Q": 0.25e-15, "aggressor_receiver:D": 0.75e-15})
    return cases.Pair(victim, aggressor, {("victim:1", "aggressor_receiver:D"): 0.4e-15})


CELLS = {"victim_driver:Q": "sg13g2_dfrbp_1", "victim_receiver_1:D": "sg13g2_dlhq_1",
         "aggressor_driver:Q": "sg13g2_dfrbp_2", "aggressor_receiver:D": "sg13g2_dllrq_1"}


@pytest.mark.parametrize("factor, victim_total, aggressor_total, grounded", [
    # ground 3.5 and 1 fF, coupling 0.4 fF
    (None, 3.9, 1.4, None),
    (0, 3.5, 1.0, (2.0, 0.75)),
    (2, 4.3, 1.8, (2.8, 1.55)),
])
def test_the_writer_lists_or_grounds_the_coupling(tmp_path, factor, victim_total, aggressor_total, grounded):
    path = tmp_path / "net.spef"
    path.write_text(spef.text(hand_pair(), CELLS, factor))
    nets = spef.read(path)
    assert nets["victim"].total == close(victim_total * FEMTO, rel=1e-6)
    assert nets["aggressor"].total == close(aggressor_total * FEMTO, rel=1e-6)
    if grounded is None:
        assert nets["victim"].coupling == [("victim:1", "aggressor_receiver:D", close(0.4e-15))]
        assert nets["aggressor"].coupling == [("aggressor_receiver:D", "victim:1", close(0.4e-15))]
    else:
        assert not nets["victim"].coupling and not nets["aggressor"].coupling
        assert dict(nets["victim"].ground)["victim:1"] == close(grounded[0] * FEMTO)
        assert dict(nets["aggressor"].ground)["aggressor_receiver:D"] == close(grounded[1] * FEMTO)
    assert nets["victim"].pins == {"victim_driver:Q": ("O", "sg13g2_dfrbp_1"),
                                   "victim_receiver_1:D": ("I", "sg13g2_dlhq_1")}


CONN = ("*CONN", "*I victim_driver:Q O *D sg13g2_dfrbp_1", "*I victim_receiver_1:D I *D sg13g2_dlhq_1")


@pytest.mark.parametrize("edits, drop, message", [
    ((), CONN, "net victim has no *CONN before its *CAP"),
    ((), CONN[1:], "net victim has an empty *CONN"),
    # a pin that OpenSTA would take without a word
    ((), CONN[2:], "net victim names node victim_receiver_1:D, which is neither its pin nor its node"),
    ((("2 victim:1 victim_receiver_1:D", "2 ghost:1 victim_receiver_1:D"),), (),
     "net victim names node ghost:1, which is neither its pin nor its node"),
    ((("4 victim:1 aggressor:1", "4 victim:1 victim:1"),), (), "a coupling of net victim reaches node victim:1"),
    ((("*D_NET victim 0.0035", "*D_NET victim 0.007"),), (),
     "net victim gives a total of 7 fF, but its capacitors add up to 3.5 fF"),
    # just past the reader's 0.1% on a total
    ((("*D_NET victim 0.0035", "*D_NET victim 0.003504"),), (), "net victim gives a total of 3.504 fF"),
    ((("*D_NET aggressor 0.0025", "*D_NET aggressor 0.001"),), ("4 aggressor:1 victim:1 0.0015",),
     "the coupling between aggressor:1 and victim:1 is not listed once in each of its two nets"),
    ((("4 aggressor:1 victim:1 0.0015", "4 aggressor:1 victim:1 0.0016"),
      ("*D_NET aggressor 0.0025", "*D_NET aggressor 0.0026")),
     (), "the coupling between aggressor:1 and victim:1 is not listed once in each of its two nets with one value"),
    # twice in the victim and never in the aggressor
    ((("*D_NET victim 0.0035", "*D_NET victim 0.005"),
      ("*RES\n1 victim_driver", "5 victim:1 aggressor:1 0.0015\n*RES\n1 victim_driver"),
      ("*D_NET aggressor 0.0025", "*D_NET aggressor 0.001")), ("4 aggressor:1 victim:1 0.0015",),
     "the coupling between aggressor:1 and victim:1 is not listed once in each of its two nets"),
    ((("*C_UNIT 1 PF", "*C_UNIT 1 AF"),), (), "line 12: unknown unit 1 AF"),
    ((("*R_UNIT 1 KOHM", "*R_UNIT 10 OHM"),), (), "line 13: unknown unit 10 OHM"),
    ((), ("*C_UNIT 1 PF",), "*C_UNIT and *R_UNIT must come before the first net"),
    ((("1 victim_driver:Q victim:1 0.02", "1 victim_driver:Q victim:1 -0.02"),), (), "-0.02 is negative"),
    ((("3 victim_receiver_1:D 0.0005", "3 victim_receiver_1:D half"),), (), "'half' is not a number"),
    ((("*RES\n1 victim_driver:Q victim:1 0.02\n2 victim:1 victim_receiver_1:D 0.03\n", ""),), (),
     "net victim ends before its *RES"),
    ((("2 victim:1 victim_receiver_1:D 0.03\n*END", "2 victim:1 victim_receiver_1:D 0.03"),), (),
     "line 29: cannot parse '*D_NET aggressor 0.0025'"),
], ids=["no-conn", "empty-conn", "pin-left-out", "unknown-node", "coupling-to-itself", "wrong-total",
        "total-just-past", "coupling-in-one-net", "coupling-two-values", "coupling-twice-in-one-net", "unknown-c-unit",
        "unit-scale", "no-c-unit", "negative", "not-a-number", "no-res", "end-left-out"])
def test_a_garbled_spef_fails_naming_the_file(tmp_path, edits, drop, message):
    path = written(tmp_path, *edits, drop=drop)
    with pytest.raises(spef.SpefError) as error:
        spef.read(path)
    assert str(path) in str(error.value)
    assert message in str(error.value)


def test_a_total_just_within_the_limit_passes(tmp_path):
    path = written(tmp_path, ("*D_NET victim 0.0035", "*D_NET victim 0.003503"))
    assert spef.read(path)["victim"].total == close(3.503e-15)


def test_a_truncated_or_missing_spef_fails(tmp_path):
    text = PAIR.read_text()
    cut = tmp_path / "cut.spef"
    cut.write_text(text[:text.rindex("*END")])
    with pytest.raises(spef.SpefError, match="net aggressor has no \\*END"):
        spef.read(cut)
    cut.write_text(text[:text.index("*D_NET")])
    with pytest.raises(spef.SpefError, match="holds no \\*D_NET"):
        spef.read(cut)
    with pytest.raises(spef.SpefError, match="cannot read .*absent.spef"):
        spef.read(tmp_path / "absent.spef")
