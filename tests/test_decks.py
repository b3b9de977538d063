# ------------------------------------------------------------------------------
# test_decks.py              template notes and the committed deck hashes
# ------------------------------------------------------------------------------

import dataclasses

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


# ---- .ac and sweep decks -----------------------------------------------------

CORNER = "typ_1p5V_3p3V_25C"


def out_pin():
    return next(p for p in kit.load_pins()
                if p.cell == "sg13g2_IOPadOut4mA" and p.pin == "c2p")


def test_plain_ac_deck_holds_no_nodeset():
    deck = decks.ac_deck(out_pin(), {}, kit.corner(CORNER), [0.15, 0.3], kind="window")
    assert ".nodeset" not in deck.text and "starting point" not in deck.text
    assert deck.name == "acwindow_sg13g2_IOPadOut4mA_c2p_none_typ_1p5V_3p3V_25C"


@pytest.mark.parametrize("start, message", [
    ({}, "without a node"),
    ({"pad": float("nan")}, "not a finite voltage"),
    ({"pad": "0.5"}, "not a finite voltage"),
])
def test_garbled_nodeset_fails(start, message):
    with pytest.raises(decks.DeckError, match=message):
        decks.point_deck(out_pin(), {}, kit.corner(CORNER), 0.795, start, "rise", 2)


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
    start = {"xcell.ngate": 1.25, "pad": 3.3, "sub!": 0.0}
    deck = decks.point_deck(out_pin(), {}, corner, 0.99, start, "rise", 2,
                            repaired=True)
    assert deck.name == "acpointriserepaired_sg13g2_IOPadOut4mA_c2p_none_" \
        f"{CORNER}_2"
    lines = deck.text.splitlines()
    assert [line for line in lines if line.startswith(".nodeset")] == [
        ".nodeset v(pad)=3.3", ".nodeset v(sub!)=0", ".nodeset v(xcell.ngate)=1.25"]
    assert "alter vpin dc = 0.99" in lines and len(deck.outputs) == 1
    assert deck.repaired and ".include antenna_repair.lib" in lines
    # the section stands between the cell and its temperature
    assert lines.index("*---- starting point " + "-" * 59) < lines.index(".temp 25")


# ---- copies deck -------------------------------------------------------------

HELD   = {"c2p_en": 0}
POINTS = [(0.15, {"xcell.ngate": 1.25, "pad": 0.5, "c2p": 0.15, "c2p_en": 0.0,
                  "iovdd": 3.3, "sub!": 0.0}),
          (0.3,  {"xcell.ngate": 2.5, "pad": 0.25, "c2p": 0.3})]


def tri_pin(pad_load_ff=0.0):
    """c2p of a three-state pad: c2p_en held, the pad held by a resistor."""
    pin = next(p for p in kit.load_pins()
               if p.cell == "sg13g2_IOPadTriOut16mA" and p.pin == "c2p")
    return dataclasses.replace(pin, pad_load_ff=pad_load_ff)


def copies(pin=None, points=POINTS, state=HELD, repaired=True):
    return decks.copies_deck(pin or tri_pin(), state, kit.corner(CORNER), points,
                             "acwindowrepaired_tri_0", repaired=repaired)


def copy_block(deck, index):
    """Lines of one copy, as tokens, from its ruled title to the blank line."""
    lines = deck.text.splitlines()
    start = next(number for number, line in enumerate(lines)
                 if line.startswith(f"*---- copy {index} "))
    end = lines.index("", start)
    return [line.split() for line in lines[start + 1:end]]


def test_copies_deck_gives_each_point_a_copy_of_its_own():
    deck = copies()
    cell = "sg13g2_IOPadTriOut16mA"
    # supplies, held pins and sub! shared; c2p and pad a net of each copy
    assert copy_block(deck, 0) == [
        ["vpin0", "c2p_0", "0", "dc", "0.15", "ac", "1"],
        ["xcopy0", "vss", "vdd", "iovss", "iovdd", "c2p_0", "c2p_en", "pad_0", cell],
        ["rpadhold0", "pad_0", "iovss", "1e+06"],
        [".nodeset", "v(c2p_0)=0.15"], [".nodeset", "v(pad_0)=0.5"],
        [".nodeset", "v(xcopy0.ngate)=1.25"]]
    assert copy_block(deck, 1) == [
        ["vpin1", "c2p_1", "0", "dc", "0.3", "ac", "1"],
        ["xcopy1", "vss", "vdd", "iovss", "iovdd", "c2p_1", "c2p_en", "pad_1", cell],
        ["rpadhold1", "pad_1", "iovss", "1e+06"],
        [".nodeset", "v(c2p_1)=0.3"], [".nodeset", "v(pad_1)=0.25"],
        [".nodeset", "v(xcopy1.ngate)=2.5"]]
    lines = deck.text.splitlines()
    assert [line.split() for line in lines if line.startswith("vheld_")] == [
        ["vheld_c2p_en", "c2p_en", "0", "0"]]
    assert "xcell" not in deck.text and "write ac.raw v(c2p_0) i(vpin0) v(c2p_1) " \
        "i(vpin1)" in lines
    assert decks.copy_vectors(tri_pin(), 2) == [("v(c2p_0)", "i(vpin0)"),
                                                 ("v(c2p_1)", "i(vpin1)")]
    output, = deck.outputs
    assert (output.raw, output.analysis, output.extra) == \
        ("ac.raw", "ac", dict(biases=[0.15, 0.3]))
    assert deck.name == "acwindowrepaired_tri_0" and deck.repaired
    assert ".include antenna_repair.lib" in lines
    assert not copies(repaired=False).repaired


def test_copies_deck_loads_each_copys_pad():
    deck = copies(tri_pin(pad_load_ff=5.0))
    for index in (0, 1):
        assert copy_block(deck, index)[2:4] == [
            [f"cpadload{index}", f"pad_{index}", "0", "5.0f"],
            [f"rpadhold{index}", f"pad_{index}", "iovss", "1e+06"]]
    # a pad with no load and no enable has neither
    deck = decks.copies_deck(out_pin(), {}, kit.corner(CORNER), POINTS[1:],
                             "acwindow_x_0")
    assert not any(line[0].startswith(("cpadload", "rpadhold"))
                   for line in copy_block(deck, 0))


@pytest.mark.parametrize("node, named", [
    ("xcell.ngate",               "xcopy3.ngate"),
    ("xcell.xgatedec.ngate_core", "xcopy3.xgatedec.ngate_core"),
    ("pad",                       "pad_3"),
    ("c2p",                       "c2p_3"),
    ("iovdd",                     None),
    ("c2p_en",                    None),
    ("sub!",                      None),
])
def test_copy_node_renames_per_copy(node, named):
    ports = decks.subckt_ports(decks.staged_netlist(), "sg13g2_IOPadTriOut16mA")
    assert decks.copy_node(node, 3, decks.shared_nets(HELD), ports) == named


@pytest.mark.parametrize("node", [
    "xother.n1",
    "net7",
])
def test_node_off_the_cell_and_its_ports_fails(node):
    with pytest.raises(decks.DeckError, match=f"node {node} is neither the cell's nor "
                                              "a port net"):
        copies(points=[(0.15, {"pad": 0.5, node: 0.7})])


@pytest.mark.parametrize("points, message", [
    ([],                                      "a copies deck without a point"),
    ([POINTS[0], (0.3, {})],                  "copy 1 has no .nodeset start"),
    ([(0.15, None)],                          "copy 0 has no .nodeset start"),
    ([(0.15, {"pad": float("nan")})],         "not a finite voltage"),
    ([(0.15, {"xcell.ngate": float("inf")})], "not a finite voltage"),
    ([(0.15, {"pad": "0.5"})],                "not a finite voltage"),
])
def test_garbled_copies_deck_fails(points, message):
    with pytest.raises(decks.DeckError, match=message):
        copies(points=points)


# ---- jump deck ---------------------------------------------------------------

# from the point before, to the rail, back to the point after, then held
PATH = [(0.0, 0.5), (1e-9, 0.5), (2e-9, 1.5), (4e-9, 1.5), (5e-9, 0.6), (15e-9, 0.6)]


def jump(path=PATH, steps=1000):
    return decks.jump_deck(out_pin(), {}, kit.corner(CORNER), path,
                           {"xcell.ngate": 1.25, "pad": 0.5}, steps,
                           "acjump_sg13g2_IOPadOut4mA_c2p_none_rise_40")


def test_jump_deck_runs_the_pin_along_its_path():
    deck = jump()
    lines = [" ".join(line.split()) for line in deck.text.splitlines()]
    assert "vpin c2p 0 pwl(0 0.5 1e-09 0.5 2e-09 1.5 4e-09 1.5 5e-09 0.6 1.5e-08 " \
        "0.6)" in lines
    assert [line for line in lines if line.startswith(".nodeset")] == [
        ".nodeset v(pad)=0.5", ".nodeset v(xcell.ngate)=1.25"]
    # 15 ns over 1000 steps; five times the steps and ten
    assert "tran 1.5e-11 1.5e-08" in lines and "stop after 5050" in lines
    assert "write jump.raw all" in lines
    output, = deck.outputs
    assert (output.raw, output.analysis, output.tstop, output.limit) == \
        ("jump.raw", "tran", 1.5e-8, 5050)
    assert output.extra == dict(path=PATH)
    assert deck.repaired and deck.name.endswith("_rise_40")


@pytest.mark.parametrize("path, steps, message", [
    (PATH[:1],                                         1000, "two or more corners"),
    ([],                                               1000, "two or more corners"),
    ([(1e-9, 0.5), (2e-9, 1.5)],                       1000, "from 0 s"),
    ([(0.0, 0.5), (2e-9, 1.5), (2e-9, 0.6)],           1000, "at rising times"),
    ([(0.0, 0.5), (2e-9, 1.5), (1e-9, 0.6)],           1000, "at rising times"),
    # rising, but equal as the deck prints them
    ([(0.0, 0.5), (1e-9, 1.5), (1.0000001e-9, 0.6)],   1000, "at rising times"),
    (PATH,                                             0,    "0 steps, one or more "
                                                             "needed"),
])
def test_garbled_jump_deck_fails(path, steps, message):
    with pytest.raises(decks.DeckError, match=message):
        jump(path, steps)


def test_dc_deck_text_keeps_its_two_vectors():
    pin = out_pin()
    deck = decks.dc_deck(pin, {}, kit.corner(CORNER))
    assert f"write dc.raw v(c2p) v(xcell.{pin.stage})" in deck.text
    assert deck.repaired and deck.outputs[0].extra == dict(points=331, direction="down")
