# ------------------------------------------------------------------------------
# test_kit_header.py         kit Liberty header checked before any deck
# ------------------------------------------------------------------------------

from pathlib import Path

import pandas as pd
import pytest

from clampcap.method import characterise, decks, kit, kit_header, runner, sweep
from clampcap.proofs import ac_check, path_check, three_state_check

from command_line import one_line_error
from sealed import seal

CORNER = kit.DEFAULT_CORNER
CASES  = Path(__file__).resolve().parent / "cases"


def kit_copy(tmp_path, old, new):
    """The corner's kit Liberty with one line changed, read in its place."""
    source = kit.io_liberty(CORNER).read_text()
    assert source.count(old) == 1, old
    copy = tmp_path / "kit" / f"sg13g2_io_{CORNER}.lib"
    copy.parent.mkdir()
    copy.write_text(source.replace(old, new))
    return copy


def read_in_place_of_the_kit(monkeypatch, copy):
    monkeypatch.setattr(kit, "io_liberty", lambda corner, kit_name=None: copy)


# ---- the header --------------------------------------------------------------

@pytest.mark.parametrize("corner_name", list(kit.CORNERS))
def test_every_shipped_corner_reads(corner_name):
    header = kit_header.read(corner_name)
    assert header.shipped and header.path == kit.io_liberty(corner_name)
    assert dict(header.items)["nom_voltage"] == kit.corner(corner_name).vdd


def test_a_corner_the_kit_does_not_ship_reads_the_typical_header():
    corner = kit.Corner("slow_1p08V_3p0V_100C_case", "ss", "wcs", 1.08, 3.0, 100,
                        "slow_1p08V_125C")
    header = kit_header.read(corner)
    assert not header.shipped and header.path == kit.io_liberty(kit_header.TYPICAL_CORNER)
    assert header.default == corner.name
    assert dict(header.items)["nom_voltage"] == "1.08"


@pytest.mark.parametrize("old, new, cause", [
    ("  nom_voltage : 1.2;\n",      "",                           "lacks nom_voltage"),
    ("  nom_temperature : 25;\n",   "",                           "lacks nom_temperature"),
    ("nom_voltage : 1.2;",          "nom_voltage : one;",         "nom_voltage 'one' is "
                                                                  "not a number"),
    ("voltage_map (iovss, 0);",     "",                           "no voltage_map for "
                                                                  "iovss"),
    ("voltage_map (iovdd, 3.3);",   "voltage_map (iovdd, high);", "voltage_map"),
    ("default_operating_conditions : sg13g2_io_typ_1p2V_3p3V_25C;",
     "default_operating_conditions : sg13g2_io_none;",           "names no "
                                                                  "operating_conditions"),
], ids=["no nom_voltage", "no nom_temperature", "garbled nom_voltage", "no iovss",
        "garbled voltage_map", "default names no group"])
def test_a_broken_header_is_refused_naming_its_file(tmp_path, monkeypatch, old, new,
                                                    cause):
    copy = kit_copy(tmp_path, old, new)
    read_in_place_of_the_kit(monkeypatch, copy)
    with pytest.raises(kit_header.KitHeaderError) as caught:
        kit_header.read(CORNER)
    assert str(copy) in str(caught.value) and cause in str(caught.value)


def test_a_missing_kit_liberty_is_refused(tmp_path, monkeypatch):
    read_in_place_of_the_kit(monkeypatch, tmp_path / "none.lib")
    with pytest.raises(kit_header.KitHeaderError, match="none.lib not found"):
        kit_header.read(CORNER)


# ---- before any deck ---------------------------------------------------------
# run_decks is replaced by one that notes the call and stops the command; with
# the kit's own header each command reaches it, without nom_voltage none does.

def commands(tmp_path):
    records = tmp_path / "records"
    (records / CORNER).mkdir(parents=True)
    # the case's ramps, at the deck hash of today's ramp deck
    ramps = pd.read_csv(CASES / "ac" / "ramps_stale.csv", dtype={"deck_hash": str})
    pin   = next(pin for pin in kit.load_pins() if pin.key == "sg13g2_IOPadIn/pad")
    deck  = decks.ramp_deck(pin, {}, kit.corner(CORNER),
                            sweep.pin_slews(pin, kit.corner(CORNER)),
                            thresholds=sweep.slew_thresholds(kit.corner(CORNER)))
    ramps["deck_hash"] = runner.cache_key(deck)[:16]
    ramps.to_csv(records / CORNER / "ramps.csv", index=False)
    pd.DataFrame([dict(corner=CORNER, cell="sg13g2_IOPadOut4mA", pin="c2p",
                       pin_class="core data")]).to_csv(records / CORNER / "summary.csv",
                                                       index=False)
    seal(records / CORNER / "ramps.csv", records / CORNER / "summary.csv")
    proofs = str(tmp_path / "proofs")
    return {
        "characterise":      (characterise.main,
                              ["--cells", "sg13g2_IOPadIn", "--jobs", "1",
                               "--records", str(records)]),
        "ac_check":          (ac_check.main,
                              ["--records", str(records), "--proofs", proofs,
                               "--jobs", "1"]),
        "path_check":        (path_check.main,
                              ["--liberty", str(CASES / "path" / "pads.lib"),
                               "--records", str(records), "--proofs", proofs,
                               "--jobs", "1"]),
        "three_state_check": (three_state_check.main,
                              ["--cells", "sg13g2_IOPadTriOut16mA", "--proofs", proofs,
                               "--jobs", "1"]),
    }


def noted_pools(monkeypatch):
    calls = []

    def run_decks(decks, *arguments, **options):
        calls.append([deck.name for deck in decks])
        raise runner.RunError(None, "the test runs no deck")

    monkeypatch.setattr(runner, "run_decks", run_decks)
    return calls


@pytest.mark.parametrize("tool", ["characterise", "ac_check", "path_check",
                                  "three_state_check"])
def test_kit_header_without_nom_voltage_stops_before_any_deck(tmp_path, monkeypatch,
                                                              capsys, tool):
    monkeypatch.setattr(runner, "RUN_DIR", tmp_path / "runs")
    main, arguments = commands(tmp_path)[tool]

    # the kit's own header: the command reaches the pool
    calls = noted_pools(monkeypatch)
    assert "the test runs no deck" in one_line_error(capsys, main(arguments))
    assert len(calls) == 1 and calls[0]

    # without nom_voltage: one line naming the file, and no pool
    copy = kit_copy(tmp_path, "  nom_voltage : 1.2;\n", "")
    read_in_place_of_the_kit(monkeypatch, copy)
    calls.clear()
    line = one_line_error(capsys, main(arguments))
    assert str(copy) in line and "nom_voltage" in line
    assert line.startswith(f"{tool}: ")
    assert calls == []
    assert not (tmp_path / "runs").exists()
