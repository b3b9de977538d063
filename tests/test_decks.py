# ------------------------------------------------------------------------------
# test_decks.py              template notes and the committed deck hashes
# ------------------------------------------------------------------------------

import pytest

from clampcap.method import decks, kit, runner, sweep
from clampcap.verdict import report

TEMPLATES = sorted(path.name for path in decks.DECK_DIR.glob("*.sp.in"))


# ---- template notes ----------------------------------------------------------

@pytest.mark.parametrize("name", TEMPLATES)
def test_template_notes_never_reach_a_deck(name):
    raw = (decks.DECK_DIR / name).read_text()
    text = decks.template(name)
    notes = [line for line in raw.splitlines() if line.startswith(decks.NOTE)]
    assert decks.NOTE not in text
    assert text.splitlines() == [line for line in raw.splitlines()
                                 if not line.startswith(decks.NOTE)]
    # every template that prints the antenna cards says why
    if "print @darea[tt] @dperim[tt]" in raw:
        assert any("tt of both antenna cards" in note for note in notes), name


def test_a_note_opens_its_line(tmp_path, monkeypatch):
    # a *# inside a line is deck text, not a note
    (tmp_path / "case.sp.in").write_text("* title\n*# a note\nr1 a b 1 *# kept\n")
    monkeypatch.setattr(decks, "DECK_DIR", tmp_path)
    assert decks.template("case.sp.in") == "* title\nr1 a b 1 *# kept\n"


# ---- deck text against the committed reports ---------------------------------

def report_decks(corner_name):
    """Deck name and hash of each ramp deck the committed report of a corner lists."""
    text = (kit.ROOT / "reports" / f"clampcap_{corner_name}.txt").read_text()
    return report.deck_hashes(text)


@pytest.mark.parametrize("corner_name", list(kit.CORNERS))
def test_ramp_decks_are_the_committed_ones(corner_name):
    corner = kit.corner(corner_name)
    thresholds = sweep.slew_thresholds(corner)
    keys = {}
    for pin in kit.load_pins():
        slews = sweep.pin_slews(pin, corner)
        for state in pin.states:
            deck = decks.ramp_deck(pin, state, corner, slews, thresholds=thresholds)
            keys[deck.name] = runner.cache_key(deck)[:16]
    assert keys == report_decks(corner_name)


# ---- continuation decks ------------------------------------------------------

CORNER = "typ_1p5V_3p3V_25C"


def out_pin():
    return next(p for p in kit.load_pins()
                if p.cell == "sg13g2_IOPadOut4mA" and p.pin == "c2p")


def test_plain_ac_deck_holds_no_nodeset():
    deck = decks.ac_deck(out_pin(), {}, kit.corner(CORNER), [0.15, 0.3], kind="window")
    assert ".nodeset" not in deck.text and "starting point" not in deck.text
    assert deck.name == "acwindow_sg13g2_IOPadOut4mA_c2p_none_typ_1p5V_3p3V_25C"


def test_continued_deck_starts_its_one_point_from_the_nodesets():
    start = {"xcell.ngate": 1.25, "pad": 0.5, "sub!": 0.0}
    deck = decks.continued_deck(out_pin(), {}, kit.corner(CORNER), 0.795, start, 43,
                                repaired=True)
    assert deck.name == ("accontinuedrepaired_sg13g2_IOPadOut4mA_c2p_none_"
                         "typ_1p5V_3p3V_25C_43")
    lines = deck.text.splitlines()
    assert [line for line in lines if line.startswith(".nodeset")] == [
        ".nodeset v(pad)=0.5", ".nodeset v(sub!)=0", ".nodeset v(xcell.ngate)=1.25"]
    assert "alter vpin dc = 0.795" in lines and len(deck.outputs) == 1
    assert deck.repaired and ".include antenna_repair.lib" in lines
    # the section stands between the cell and its temperature
    assert lines.index("*---- starting point " + "-" * 59) < lines.index(".temp 25")


@pytest.mark.parametrize("start, message", [
    ({}, "without a node"),
    ({"pad": float("nan")}, "not a finite voltage"),
    ({"pad": "0.5"}, "not a finite voltage"),
])
def test_garbled_nodeset_fails(start, message):
    with pytest.raises(decks.DeckError, match=message):
        decks.continued_deck(out_pin(), {}, kit.corner(CORNER), 0.795, start, 43)


def test_nodesets_serve_one_point_only():
    with pytest.raises(decks.DeckError, match="serves one bias point, not 2"):
        decks.ac_deck(out_pin(), {}, kit.corner(CORNER), [0.1, 0.2], start={"pad": 0.5})


def test_sweep_deck_writes_every_node_on_its_own_cards():
    corner = kit.corner(CORNER)
    kit_cards = decks.sweep_deck(out_pin(), {}, corner)
    repaired = decks.sweep_deck(out_pin(), {}, corner, repaired=True)
    assert kit_cards.name.startswith("acsweep_") and repaired.name.startswith(
        "acsweeprepaired_")
    assert "write dc.raw all" in kit_cards.text
    assert not kit_cards.repaired and repaired.repaired
    # 1 % of the 1.5 V swing, down from the rail, 101 points
    assert "dc vpin 1.5 0 -0.014999999999999999" in kit_cards.text
    assert kit_cards.outputs[0].extra == dict(points=101, direction="down")
    assert ".nodeset" not in kit_cards.text


def test_upward_sweep_starts_from_its_nodesets():
    corner = kit.corner(CORNER)
    up = decks.sweep_deck(out_pin(), {}, corner, repaired=True, direction="up",
                          start={"xcell.ngate": 3.3, "pad": 0.25})
    assert up.name.startswith("acsweepuprepaired_") and up.repaired
    # 1 % of the 1.5 V swing, up from the low rail
    assert "dc vpin 0 1.5 0.014999999999999999" in up.text
    assert ".nodeset v(pad)=0.25\n.nodeset v(xcell.ngate)=3.3" in up.text
    assert up.outputs[0].extra == dict(points=101, direction="up")


def test_reference_deck_writes_every_node_of_one_slow_ramp():
    corner = kit.corner(CORNER)
    deck = decks.reference_deck(out_pin(), {}, corner, 10240.0)
    assert deck.name.startswith("rampreference_sg13g2_IOPadOut4mA_c2p_")
    assert "write ramp_0.raw all" in deck.text and deck.repaired
    assert [output.extra["slew_ns"] for output in deck.outputs] == [10240.0]
    # 10.24 us over 50 steps
    assert "tran 2.048e-07 " in deck.text


def test_point_deck_names_its_edge_and_starts_from_its_branch():
    corner = kit.corner(CORNER)
    deck = decks.point_deck(out_pin(), {}, corner, 0.99, {"pad": 3.3}, "rise", 2,
                            repaired=True)
    assert deck.name == "acpointriserepaired_sg13g2_IOPadOut4mA_c2p_none_" \
        f"{CORNER}_2"
    assert "alter vpin dc = 0.99" in deck.text and ".nodeset v(pad)=3.3" in deck.text


def test_dc_deck_text_keeps_its_two_vectors():
    pin = out_pin()
    deck = decks.dc_deck(pin, {}, kit.corner(CORNER))
    assert f"write dc.raw v(c2p) v(xcell.{pin.stage})" in deck.text
    assert deck.repaired and deck.outputs[0].extra == dict(points=331, direction="down")
