# ------------------------------------------------------------------------------
# test_hand_edges.py         written rise and fall against a hand deck
# ------------------------------------------------------------------------------

import dataclasses
import re
import shutil
import subprocess

import pytest

from clampcap.liberty import reader
from clampcap.liberty import writer as liberty_writer
from clampcap.method import characterise, decks, kit

HAND_DECK = kit.ROOT / "tests" / "cases" / "hand" / "c2p_edges.sp"
ENABLED_DECK = kit.ROOT / "tests" / "cases" / "hand" / "c2p_enabled_edges.sp"
PAD_DECK     = kit.ROOT / "tests" / "cases" / "hand" / "pad_edges.sp"
CORNER    = kit.DEFAULT_CORNER
TYPICAL   = kit.corner(CORNER)
EDGE_GAP_FF = 1.0            # the edges must differ clearly for the check to bite


def hand_values(tmp_path, deck=HAND_DECK):
    text = deck.read_text().replace("ANTENNA_REPAIR", str(decks.ANTENNA_REPAIR)) \
                                .replace("NETLIST", str(kit.io_netlist()))
    (tmp_path / "hand.sp").write_text(text)
    shutil.copy(kit.spiceinit(), tmp_path / ".spiceinit")
    result = subprocess.run(["ngspice", "-b", "hand.sp"], cwd=tmp_path, text=True,
                            capture_output=True, env=kit.ngspice_env())
    assert result.returncode == 0, result.stdout + result.stderr
    values = dict(re.findall(r"^(rise_capacitance|fall_capacitance) = (\S+)$",
                             result.stdout, re.M))
    assert set(values) == {"rise_capacitance", "fall_capacitance"}, result.stdout
    return {edge: float(value) * 1e15 for edge, value in values.items()}


def built_library(folder):
    """c2p of sg13g2_IOPadOut4mA characterised and written here."""
    pins = [p for p in characterise.select_pins(cells=["sg13g2_IOPadOut4mA"])
            if p.pin == "c2p"]
    _, summary, _, _ = characterise.characterise(TYPICAL, pins)
    header = liberty_writer.write_header(CORNER, folder / "header.lib")
    cell = liberty_writer.write_cell(CORNER, "sg13g2_IOPadOut4mA", summary,
                                     folder / "sg13g2_IOPadOut4mA.cell")
    return liberty_writer.merge(header, [cell], folder / "built.lib")


def test_written_edges_match_the_hand_deck(tmp_path):
    hand = hand_values(tmp_path)
    pins = reader.pin_capacitance(built_library(tmp_path))
    c2p = pins[(pins["cell"] == "sg13g2_IOPadOut4mA") & (pins["pin"] == "c2p")].iloc[0]
    rise, fall = float(c2p["rise_max"]), float(c2p["fall_max"])
    gap = abs(fall - rise)
    assert gap > EDGE_GAP_FF
    assert abs(hand["rise_capacitance"] - rise) < gap / 2
    assert abs(hand["fall_capacitance"] - fall) < gap / 2


@pytest.mark.parametrize("deck, pin_key, state, slew_ns", [
    (ENABLED_DECK, "sg13g2_IOPadInOut4mA/c2p",  {"c2p_en": 1},           0.223607),
    (PAD_DECK,     "sg13g2_IOPadInOut30mA/pad", {"c2p": 0, "c2p_en": 0}, 1.50607),
])
def test_three_state_cell_edges_match_the_hand_deck(tmp_path, deck, pin_key, state,
                                                     slew_ns):
    # one ramp of the records, where its edges differ most
    hand = hand_values(tmp_path, deck)
    pin = next(p for p in kit.load_pins() if p.key == pin_key)
    ramps, _, _, _ = characterise.characterise(TYPICAL, [dataclasses.replace(
        pin, states=(state,))])
    rows = ramps[ramps["slew_ns"].sub(slew_ns).abs() < 1e-5]
    value = {edge: float(rows.loc[rows["edge"] == edge, "capacitance_ff"].iloc[0])
             for edge in ("rise", "fall")}
    gap = abs(value["rise"] - value["fall"])
    assert gap > EDGE_GAP_FF
    assert hand["rise_capacitance"] == pytest.approx(value["rise"], abs=gap / 2)
    assert hand["fall_capacitance"] == pytest.approx(value["fall"], abs=gap / 2)
