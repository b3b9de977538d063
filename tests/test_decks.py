# ------------------------------------------------------------------------------
# test_decks.py              template notes and the committed deck hashes
# ------------------------------------------------------------------------------

import pytest

from clampcap.method import decks, kit, runner, sweep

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

def report_hashes(corner_name):
    """Deck hashes that the committed report of a corner names."""
    text = (kit.ROOT / "reports" / f"clampcap_{corner_name}.txt").read_text()
    lines = [line for line in text.splitlines() if line.startswith("decks: ")]
    assert len(lines) == 1
    return set(lines[0].split()[1:])


@pytest.mark.parametrize("corner_name", list(kit.CORNERS))
def test_ramp_decks_are_the_committed_ones(corner_name):
    corner = kit.corner(corner_name)
    thresholds = sweep.slew_thresholds(corner)
    keys = set()
    for pin in kit.load_pins():
        slews = sweep.pin_slews(pin, corner)
        for state in pin.states:
            deck = decks.ramp_deck(pin, state, corner, slews, thresholds=thresholds)
            keys.add(runner.cache_key(deck)[:16])
    assert keys == report_hashes(corner_name)
