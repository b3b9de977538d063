# ------------------------------------------------------------------------------
# test_operating_points.py   every cell and state converges without fallback
# ------------------------------------------------------------------------------

from concurrent.futures import ThreadPoolExecutor

import pytest

from clampcap import decks, kit, rawfile, runner

# the six shipped conditions, and the typical one at -40, 125 and 150 C
CONDITIONS = [(name, None) for name in kit.CORNERS] + \
             [(kit.DEFAULT_CORNER, temp) for temp in (-40, 125, 150)]


def all_decks():
    return [deck for corner_name, temp in CONDITIONS for cell in kit.CELLS
            for deck in decks.op_decks(cell, kit.corner(corner_name), kit.io_netlist(), temp)]


def test_every_state_converges_without_fallback(tmp_path):
    with ThreadPoolExecutor() as pool:
        results = list(pool.map(lambda d: runner.run(d, cache_dir=tmp_path / "cache"),
                                all_decks()))
    states = sum(len(result.points) for result in results)
    assert states == len(CONDITIONS) * 24
    for result in results:
        for raw in result.points:
            plot = rawfile.read_plot(result.raw(raw))
            assert abs(plot["v(sub!)"].real[0]) < 1e-3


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
