# ------------------------------------------------------------------------------
# test_runner.py             failure rules and cache key of the runner
# ------------------------------------------------------------------------------

import shutil
from pathlib import Path

import pytest

from clampcap import decks, kit, rawfile, runner
from clampcap.decks import Deck, Output

CASES = Path(__file__).parent / "cases" / "runner"
REPAIR = f".include {decks.ANTENNA_REPAIR}"
CLEAN_POINTS = 1214          # diode ramp with the repair, tran 10p 12n


def diode_deck(repaired, limit=5 * CLEAN_POINTS):
    text = (CASES / "diode_ramp.sp.in").read_text().format(
        repair=REPAIR if repaired else "", limit=limit)
    name = "diode_ramp_repaired" if repaired else "diode_ramp_kit_cards"
    return Deck(name, text, [Output("diode_ramp.raw", "tran", tstop=12e-9, limit=limit)],
                repaired=repaired)


def pad_deck(tie):
    text = (CASES / "pad_operating_point.sp.in").read_text().format(
        netlist=kit.io_netlist(), tie_state="present" if tie else "missing",
        tie=".global sub!\nrsubtie sub! iovss 1" if tie else "")
    return Deck("pad_operating_point", text, [Output("op.raw", "op")], repaired=False)


@pytest.fixture
def folder(tmp_path):
    path = tmp_path / "run"
    path.mkdir()
    return path


# ---- antenna diode stall -----------------------------------------------------

def test_kit_cards_stall_at_the_count(folder):
    deck = diode_deck(repaired=False)
    with pytest.raises(runner.RunError) as error:
        runner.execute(deck, folder)
    assert "diode_ramp_kit_cards" in str(error.value)
    assert "interrupted" in str(error.value)
    assert rawfile.read_plot(folder / "diode_ramp.raw").points == 5 * CLEAN_POINTS


def test_kit_cards_refused_before_running():
    with pytest.raises(runner.RunError, match="without the antenna repair"):
        runner.check_deck(diode_deck(repaired=False), [])


def test_repair_finishes_and_shows_tt(tmp_path):
    result = runner.run(diode_deck(repaired=True), cache_dir=tmp_path / "cache")
    assert result.points["diode_ramp.raw"] == CLEAN_POINTS
    log = (result.folder / "ngspice.log").read_text()
    assert "@darea[tt] = 0.000000e+00" in log


def test_repaired_log_without_tt_fails():
    with pytest.raises(runner.RunError, match="does not show tt"):
        runner.check_log(diode_deck(repaired=True), "No. of Data Rows : 10\n")


def test_repaired_log_with_kit_tt_fails():
    log = "@darea[tt] = 7.009000e-07\n@dperim[tt] = 0.000000e+00\n"
    with pytest.raises(runner.RunError, match="tt of darea"):
        runner.check_log(diode_deck(repaired=True), log)


# ---- point limit and tstop ---------------------------------------------------

def test_raw_file_at_exactly_the_limit_fails(tmp_path):
    result = runner.run(diode_deck(repaired=True), cache_dir=tmp_path / "cache")
    raw = result.raw("diode_ramp.raw")
    at_limit = Output("diode_ramp.raw", "tran", tstop=12e-9, limit=CLEAN_POINTS)
    with pytest.raises(runner.RunError, match="at the limit"):
        runner.check_output(diode_deck(True), at_limit, raw)
    above = Output("diode_ramp.raw", "tran", tstop=12e-9, limit=CLEAN_POINTS + 1)
    assert runner.check_output(diode_deck(True), above, raw) == CLEAN_POINTS


def test_raw_file_cut_before_ninety_percent_fails(folder):
    deck = diode_deck(repaired=True, limit=int(0.85 * CLEAN_POINTS))
    with pytest.raises(runner.RunError, match="interrupted"):
        runner.execute(deck, folder)
    short = Output("diode_ramp.raw", "tran", tstop=12e-9, limit=0)
    with pytest.raises(runner.RunError, match="short of tstop"):
        runner.check_output(deck, short, folder / "diode_ramp.raw")


def test_missing_raw_file_fails(folder):
    with pytest.raises(runner.RunError, match="not written"):
        runner.check_output(diode_deck(True), Output("none.raw", "tran", 1e-9, 10),
                            folder / "none.raw")


def test_garbled_raw_file_fails(folder):
    path = folder / "garbled.raw"
    path.write_text("Title: garbled\nNo. Points: x\n")
    with pytest.raises(runner.RunError, match="garbled.raw"):
        runner.check_output(diode_deck(True), Output("garbled.raw", "tran", 1e-9, 10), path)


def test_error_lines_fail():
    deck = diode_deck(repaired=False)
    for line in ("Error: no such vector v(x)", "doAnalyses: TRAN:  Timestep too small",
                 "Warning: singular matrix:  check node sub!",
                 "Warning: Dynamic gmin stepping failed",
                 "Warning: source stepping failed", "Note: Transient op started",
                 "doAnalyses: pause requested"):
        with pytest.raises(runner.RunError):
            runner.check_log(deck, line + "\n")


# ---- substrate tie -----------------------------------------------------------

def test_deck_without_sub_path_refused():
    deck = pad_deck(tie=False)
    files = runner.loaded_files(deck)
    with pytest.raises(runner.RunError, match="sub!"):
        runner.check_deck(deck, files)


def test_deck_without_sub_path_fails_in_ngspice(folder):
    with pytest.raises(runner.RunError, match="singular matrix|gmin|source stepping"):
        runner.execute(pad_deck(tie=False), folder)


def test_deck_with_sub_path_runs(tmp_path):
    result = runner.run(pad_deck(tie=True), cache_dir=tmp_path / "cache")
    plot = rawfile.read_plot(result.raw("op.raw"))
    assert abs(plot["v(p2c)"].real[0]) < 0.01


# ---- cache key ---------------------------------------------------------------

def cache_deck(model):
    text = (CASES / "cache_deck.sp.in").read_text().format(model=model)
    return Deck("cache_deck", text, [Output("op.raw", "op")], repaired=False)


def test_model_parameter_change_misses_cache(tmp_path):
    model = tmp_path / "model_card.lib"
    shutil.copy(CASES / "model_card.lib", model)
    cache = tmp_path / "cache"
    first = runner.run(cache_deck(model), cache_dir=cache)
    again = runner.run(cache_deck(model), cache_dir=cache)
    assert not first.cached and again.cached and again.key == first.key
    model.write_text(model.read_text().replace("cj0=100f", "cj0=120f"))
    changed = runner.run(cache_deck(model), cache_dir=cache)
    assert changed.key != first.key and not changed.cached


def test_key_covers_nested_includes_and_osdi():
    deck = decks.ramp_deck(kit.load_pins()[0], {}, kit.corner(kit.DEFAULT_CORNER), [1.0],
                           netlist=kit.io_netlist())
    files = {path.name for path in runner.loaded_files(deck)}
    assert {"cornerMOSlv.lib", "sg13g2_moslv_mod.lib", "diodes.lib",
            "antenna_repair.lib", "sg13g2_io.spi"} <= files
    binaries = {path.name for path in runner.osdi_binaries(kit.spiceinit())}
    assert "psp103.osdi" in binaries


def test_missing_include_fails():
    deck = cache_deck("/nonexistent/model_card.lib")
    with pytest.raises(runner.RunError, match="not found"):
        runner.loaded_files(deck)


def test_kit_card_deck_showing_tt_zero_fails():
    log = "@darea[tt] = 0.000000e+00\n@dperim[tt] = 7.009000e-07\n"
    with pytest.raises(runner.RunError, match="keeps the kit's cards"):
        runner.check_log(diode_deck(repaired=False), log)
    runner.check_log(diode_deck(repaired=False), log.replace("0.000000e+00", "7.009e-07"))


def test_dc_sweep_short_of_its_points_fails(tmp_path):
    pin = kit.load_pins()[1]
    deck = decks.dc_deck(pin, {}, kit.corner(kit.DEFAULT_CORNER), points=41,
                         netlist=kit.io_netlist())
    result = runner.run(deck, cache_dir=tmp_path / "cache")
    assert result.points["dc.raw"] == 41
    short = Output("dc.raw", "dc", limit=205, extra=dict(points=42))
    with pytest.raises(runner.RunError, match="41 sweep points, expected 42"):
        runner.check_output(deck, short, result.raw("dc.raw"))
