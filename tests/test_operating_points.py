# ------------------------------------------------------------------------------
# test_operating_points.py   every cell and state converges without fallback
# ------------------------------------------------------------------------------

import pytest

from clampcap.method import decks, kit, rawfile, runner

# the six shipped conditions, and the typical one at -40, 125 and 150 C
CONDITIONS = [(name, None) for name in kit.CORNERS] + \
             [(kit.DEFAULT_CORNER, temp) for temp in (-40, 125, 150)]


def all_decks():
    return [deck for corner_name, temp in CONDITIONS for cell in kit.CELLS
            for deck in decks.op_decks(cell, kit.corner(corner_name), kit.io_netlist(), temp)]


def logic_problems(deck, result, corner):
    """Where an operating point is not the cell's logic, within 10 % of a rail."""
    problems = []
    for output in deck.outputs:
        plot  = rawfile.read_plot(result.raw(output.raw))
        state = output.extra["state"]
        level = {name: plot[f"v({name})"].real[0] for name in ("pad", "p2c", "c2p")
                 if f"v({name})" in plot}
        driven = "c2p" in state and state.get("c2p_en", 1) == 1
        pad = state["c2p"] if driven else state["pad"]
        if driven and abs(level["pad"] - pad * corner.iovdd) > 0.1 * corner.iovdd:
            problems.append(f"{deck.name} {state}: pad at {level['pad']:.3f} V")
        if "p2c" in level and abs(level["p2c"] - pad * corner.vdd) > 0.1 * corner.vdd:
            problems.append(f"{deck.name} {state}: p2c at {level['p2c']:.3f} V")
    return problems


def test_every_state_converges_without_fallback(tmp_path):
    # the runner fails a run on a singular matrix, failed stepping or the
    # transient fallback; here every state also holds the cell's logic
    jobs = [(deck, kit.corner(name)) for name, temp in CONDITIONS for cell in kit.CELLS
            for deck in decks.op_decks(cell, kit.corner(name), kit.io_netlist(), temp)]
    results = runner.run_decks([deck for deck, _ in jobs], progress="operating points",
                               cache_dir=tmp_path / "cache")
    states = sum(len(result.points) for result in results.values())
    assert states == len(CONDITIONS) * 24
    problems = [p for deck, corner in jobs
                for p in logic_problems(deck, results[deck.name], corner)]
    assert problems == []


def test_logic_check_catches_a_wrong_level(tmp_path):
    cor = kit.corner(kit.DEFAULT_CORNER)
    deck = decks.op_decks("sg13g2_IOPadIn", cor, kit.io_netlist())[0]
    result = runner.run(deck, cache_dir=tmp_path / "cache")
    assert logic_problems(deck, result, cor) == []
    for output in deck.outputs:
        output.extra["state"] = dict(pad=1 - output.extra["state"]["pad"])
    assert len(logic_problems(deck, result, cor)) == len(deck.outputs)


def test_disabled_pad_is_held():
    # a three-state pad with its driver off has no DC level of its own: the
    # operating point of sg13g2_IOPadTriOut16mA then needs the transient fallback
    states = decks.cell_states("sg13g2_IOPadTriOut16mA",
                               decks.subckt_ports(kit.io_netlist(), "sg13g2_IOPadTriOut16mA"))
    assert [s for s in states if s["c2p_en"] == 0] == [
        dict(c2p=0, c2p_en=0, pad=0), dict(c2p=0, c2p_en=0, pad=1),
        dict(c2p=1, c2p_en=0, pad=0), dict(c2p=1, c2p_en=0, pad=1)]


def test_inout_pad_held_only_with_the_driver_off():
    states = decks.cell_states("sg13g2_IOPadInOut4mA",
                               decks.subckt_ports(kit.io_netlist(), "sg13g2_IOPadInOut4mA"))
    assert all(("pad" in s) == (s["c2p_en"] == 0) for s in states)
    assert len(states) == 6


def test_mixed_held_sets_refused():
    with pytest.raises(decks.DeckError, match="same pins"):
        decks.op_deck("sg13g2_IOPadInOut4mA", kit.corner(kit.DEFAULT_CORNER),
                      [dict(c2p=0, c2p_en=0, pad=0), dict(c2p=0, c2p_en=1)],
                      kit.io_netlist())


# ---- ramp decks of a three-state cell ----------------------------------------

@pytest.mark.parametrize("pin_key, held", [
    ("sg13g2_IOPadTriOut16mA/c2p",    True),
    ("sg13g2_IOPadInOut4mA/c2p_en",   True),
    ("sg13g2_IOPadInOut4mA/pad",      False),
    ("sg13g2_IOPadOut4mA/c2p",        False),
])
def test_ramp_deck_pulls_a_pad_no_driver_may_set(pin_key, held):
    pin = next(p for p in kit.load_pins() if p.key == pin_key)
    cor = kit.corner(kit.DEFAULT_CORNER)
    for state in pin.states:
        deck = decks.ramp_deck(pin, state, cor, [1.0], kit.io_netlist())
        assert ("rpadhold pad iovss 1e+06" in deck.text) == held, deck.name
        for name, level in state.items():
            volts = decks.held_voltage(name, level, cor)
            assert f"vheld_{name:<6} {name:<6} 0      {volts:.6g}" in deck.text


def test_stage_vector_only_where_a_stage_exists():
    pins = {p.key: p for p in kit.load_pins()}
    cor  = kit.corner(kit.DEFAULT_CORNER)
    tri  = pins["sg13g2_IOPadTriOut16mA/pad"]
    text = decks.ramp_deck(tri, tri.states[0], cor, [1.0], kit.io_netlist()).text
    assert "write ramp_0.raw v(pad) i(vpin)\n" in text
    with pytest.raises(decks.DeckError, match="no first stage"):
        decks.dc_deck(tri, tri.states[0], cor, netlist=kit.io_netlist())
    inout = pins["sg13g2_IOPadInOut4mA/pad"]
    text = decks.ramp_deck(inout, inout.states[0], cor, [1.0], kit.io_netlist()).text
    assert "v(xcell.xleveldown.padres_n)" in text
