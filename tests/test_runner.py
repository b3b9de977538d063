# ------------------------------------------------------------------------------
# test_runner.py             failure rules, cache and deck pool of the runner
# ------------------------------------------------------------------------------

import errno
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pytest

from clampcap.method import decks, kit, ramp, rawfile, runner
from clampcap.method.decks import Deck, Output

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


@pytest.mark.parametrize("corner_name", list(kit.CORNERS))
def test_dc_sweep_reaches_the_rail_at_every_corner(corner_name, tmp_path):
    # a step rounded to six digits overshot 3.0 V and dropped the last point
    pin = next(p for p in kit.load_pins() if p.key == "sg13g2_IOPadIn/pad")
    deck = decks.dc_deck(pin, {}, kit.corner(corner_name), netlist=kit.io_netlist())
    result = runner.run(deck, cache_dir=tmp_path / "cache")
    assert result.points["dc.raw"] == 331
    sweep = rawfile.read_plot(result.raw("dc.raw"))["v(pad)"].real
    low, high = kit.swing("pad", kit.corner(corner_name))
    assert sweep[0] == pytest.approx(high, abs=1e-9)
    assert sweep[-1] == pytest.approx(low, abs=1e-9)


def test_dc_sweep_down_matches_a_sweep_up(tmp_path):
    # the first stage has no hysteresis, so the sweep's direction is free
    pin = next(p for p in kit.load_pins() if p.key == "sg13g2_IOPadOut4mA/c2p")
    down = decks.dc_deck(pin, {}, TYPICAL, netlist=kit.io_netlist())
    line = next(text for text in down.text.splitlines()
                if text.startswith("dc vpin"))
    _, _, high, low, step = line.split()
    up = Deck(down.name + "_up", down.text.replace(line, f"dc vpin {low} {high} {step[1:]}"),
              down.outputs, repaired=down.repaired, files=down.files)
    curves = []
    for deck in (down, up):
        plot = rawfile.read_plot(runner.run(deck, cache_dir=tmp_path).raw("dc.raw"))
        voltage, stage = plot["v(c2p)"].real, plot[f"v(xcell.{pin.stage})"].real
        order = voltage.argsort()
        curves.append((voltage[order], stage[order]))
    assert curves[0][0][0] < curves[0][0][-1]
    assert curves[0][0] == pytest.approx(curves[1][0], abs=1e-9)
    assert curves[0][1] == pytest.approx(curves[1][1], abs=1e-3)
    # the stage inverts: high at the low rail, low at the high rail
    assert curves[0][1][0] > 0.9 * TYPICAL.vdd > 0.1 * TYPICAL.vdd > curves[0][1][-1]


@pytest.mark.parametrize("log, reason, convergence", [
    ("Warning: Dynamic gmin stepping failed\nNote: Transient op started\n",
     "gmin stepping failed, transient operating point fallback", True),
    ("Error: Transient op failed, timestep too small\n", "timestep too small", True),
    ("Error: unknown subckt: xyz\n", "ngspice error", False),
    ("no convergence in transient\n", "no convergence", True),
])
def test_convergence_failures_are_told_apart(log, reason, convergence):
    deck = Deck("probe", "* probe\n.end\n", [], repaired=False)
    with pytest.raises(runner.RunError) as caught:
        runner.check_log(deck, log, kit_tt={})
    assert (caught.value.reason, caught.value.convergence) == (reason, convergence)


# ---- cache integrity ---------------------------------------------------------

C2P = next(p for p in kit.load_pins() if p.key == "sg13g2_IOPadOut4mA/c2p")
TYPICAL = kit.corner(kit.DEFAULT_CORNER)
SLEWS = [0.2, 0.5]                       # ns, two ramps of the c2p sweep range


def c2p_deck():
    return decks.ramp_deck(C2P, {}, TYPICAL, SLEWS)


def c2p_values(result, deck):
    return [row["capacitance_ff"] for output in deck.outputs
            for row in ramp.measure(result.raw(output.raw), C2P, TYPICAL, output,
                                    (10.0, 90.0))]


def edit_samples(path, vector, change, points=None):
    """Change one vector of a binary raw file in place: all, or its peak sample."""
    plot = rawfile.read_plot(path)
    data = bytearray(path.read_bytes())
    start = data.index(b"Binary:\n") + len(b"Binary:\n")
    column = plot.variables.index(vector)
    count = len(plot.variables)
    peak = int(abs(plot[vector].real).argmax())
    for point in range(plot.points) if points is None else [peak]:
        offset = start + 8 * (point * count + column)
        data[offset:offset + 8] = change(bytes(data[offset:offset + 8]))
    path.write_bytes(bytes(data))


def flip_bit(value):
    # lowest exponent-side mantissa bit: about 6 % of the sample
    return value[:6] + bytes([value[6] ^ 0x01]) + value[7:]


def tripled(value):
    import struct
    return struct.pack("<d", 3.0 * struct.unpack("<d", value)[0])


def test_manifest_holds_size_and_hash(tmp_path):
    deck = c2p_deck()
    result = runner.run(deck, cache_dir=tmp_path / "cache")
    data = __import__("json").loads((result.folder / "manifest.json").read_text())
    for output in deck.outputs:
        path = result.raw(output.raw)
        assert data["files"][output.raw] == dict(size=path.stat().st_size,
                                                 sha256=runner.file_digest(path))


@pytest.mark.parametrize("change, points", [(flip_bit, "peak"), (tripled, None)],
                         ids=["one bit of one sample", "tripled current"])
def test_altered_raw_file_is_set_aside_and_run_again(tmp_path, capsys, change, points):
    cache = tmp_path / "cache"
    deck = c2p_deck()
    first = runner.run(deck, cache_dir=cache)
    clean = c2p_values(first, deck)
    raw = first.raw(deck.outputs[1].raw)
    edit_samples(raw, "i(vpin)", change, points)
    assert c2p_values(first, deck) != clean

    again = runner.run(deck, cache_dir=cache)
    message = capsys.readouterr().err
    assert not again.cached and again.key == first.key
    assert deck.name in message and str(first.folder) in message
    assert "SHA-256" in message
    assert c2p_values(again, deck) == clean
    assert len(list((cache / "rejected").iterdir())) == 1
    assert runner.run(deck, cache_dir=cache).cached


def test_same_entry_set_aside_twice_leaves_two(tmp_path):
    cache = tmp_path / "cache"
    entry = cache / "ab" / "abcd"
    for _ in range(2):
        entry.mkdir(parents=True)
        (entry / "manifest.json").write_text("{ garbled")
        runner.set_aside(entry, cache)
    assert not entry.exists()
    assert len(list((cache / "rejected").iterdir())) == 2


@pytest.mark.parametrize("damage", ["truncated raw", "missing raw", "garbled manifest",
                                    "manifest without hashes"])
def test_damaged_entry_is_set_aside_and_run_again(tmp_path, capsys, damage):
    cache = tmp_path / "cache"
    deck = c2p_deck()
    first = runner.run(deck, cache_dir=cache)
    raw, manifest = first.raw(deck.outputs[0].raw), first.folder / "manifest.json"
    if damage == "truncated raw":
        raw.write_bytes(raw.read_bytes()[:-800])
    elif damage == "missing raw":
        raw.unlink()
    elif damage == "garbled manifest":
        manifest.write_text("{ garbled")
    else:
        data = __import__("json").loads(manifest.read_text())
        del data["files"]
        manifest.write_text(__import__("json").dumps(data))
    again = runner.run(deck, cache_dir=cache)
    assert not again.cached
    assert deck.name in capsys.readouterr().err
    assert runner.read_entry(deck, again.folder)[1] is None


def test_second_failure_names_the_deck(tmp_path):
    cache = tmp_path / "cache"
    deck = c2p_deck()
    first = runner.run(deck, cache_dir=cache)
    edit_samples(first.raw(deck.outputs[0].raw), "i(vpin)", flip_bit, "peak")

    def refuse(deck, folder):
        raise runner.RunError(deck.name, "rerun refused by the test's check")

    with pytest.raises(runner.RunError, match=deck.name):
        runner.run(deck, check=refuse, cache_dir=cache)
    assert not (first.folder / "manifest.json").exists()


# ---- cache writes ------------------------------------------------------------
# An entry is copied into the cache's tmp/ and renamed into place; a write
# that fails part way leaves neither an entry nor a temporary folder.

def full_disk_after(count):
    """copy_file that copies count files, then finds the disk full."""
    copied = []

    def copy(source, target):
        if len(copied) == count:
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC), str(target))
        copied.append(Path(target).name)
        shutil.copy2(source, target)
    return copy, copied


def entries(cache):
    return sorted(path for path in cache.glob("??/*") if path.is_dir())


@pytest.mark.parametrize("failure", ["first file", "third file", "manifest"])
def test_write_failing_part_way_leaves_no_entry(tmp_path, monkeypatch, failure):
    cache = tmp_path / "cache"
    monkeypatch.setattr(runner, "RUN_DIR", tmp_path / "runs")
    deck = diode_deck(repaired=True)
    key = runner.cache_key(deck)
    if failure == "manifest":
        def write_manifest(folder, record):
            (folder / "manifest.json").write_text('{"deck": ')
            raise OSError(errno.ENOSPC, os.strerror(errno.ENOSPC))
        monkeypatch.setattr(runner, "write_manifest", write_manifest)
        copied = None
    else:
        copy, copied = full_disk_after(0 if failure == "first file" else 2)
        monkeypatch.setattr(runner, "copy_file", copy)

    with pytest.raises(runner.RunError) as caught:
        runner.run(deck, cache_dir=cache)
    message = str(caught.value)
    assert "\n" not in message
    assert message.startswith(f"deck {deck.name}: cache entry {cache / key[:2] / key} "
                              "not written: No space left on device")
    assert copied is None or len(copied) == (0 if failure == "first file" else 2)
    assert entries(cache) == []
    assert list((cache / runner.TEMPORARY).iterdir()) == []
    # the run folder stays, as a failed run's does, with its log
    assert caught.value.log.is_file() and caught.value.log.parent.parent == tmp_path / "runs"

    monkeypatch.undo()
    again = runner.run(deck, cache_dir=cache)
    assert not again.cached and again.folder == cache / key[:2] / key
    assert runner.read_entry(deck, again.folder)[1] is None
    assert runner.run(deck, cache_dir=cache).cached
    assert list((cache / runner.TEMPORARY).iterdir()) == []


def test_entry_is_renamed_into_place_from_the_cache_tmp(tmp_path, monkeypatch):
    cache = tmp_path / "cache"
    monkeypatch.setattr(runner, "RUN_DIR", tmp_path / "runs")
    renames = []
    rename = os.rename

    def noted(source, target):
        renames.append((Path(source), Path(target)))
        rename(source, target)
    monkeypatch.setattr(runner.os, "rename", noted)
    result = runner.run(diode_deck(repaired=True), cache_dir=cache)
    assert renames == [(cache / runner.TEMPORARY / f"{result.key}.{os.getpid()}."
                        f"{renames[0][0].name.split('.')[-1]}", result.folder)]
    # the run folder is removed once its entry stands
    assert list((tmp_path / "runs").iterdir()) == []


def test_entry_run_again_by_force_is_replaced_whole(tmp_path):
    cache = tmp_path / "cache"
    deck = diode_deck(repaired=True)
    first = runner.run(deck, cache_dir=cache)
    (first.folder / "stale").write_text("left by the first run\n")
    again = runner.run(deck, cache_dir=cache, force=True)
    assert not again.cached and again.folder == first.folder
    assert not (again.folder / "stale").exists()
    assert runner.read_entry(deck, again.folder)[1] is None
    assert list((cache / runner.TEMPORARY).iterdir()) == []


def ended_pid():
    process = subprocess.Popen([sys.executable, "-c", "pass"])
    process.wait()
    return process.pid


def test_leftover_temporary_is_never_read_as_an_entry(tmp_path):
    cache = tmp_path / "cache"
    deck = diode_deck(repaired=True)
    first = runner.run(deck, cache_dir=cache)
    # a killed run's whole copy, and the entry gone
    leftover = cache / runner.TEMPORARY / f"{first.key}.{ended_pid()}.1"
    shutil.copytree(first.folder, leftover)
    shutil.rmtree(first.folder)
    again = runner.run(deck, cache_dir=cache)
    assert not again.cached and again.folder == first.folder
    assert leftover.is_dir()


def test_pool_removes_temporaries_of_ended_processes_only(tmp_path):
    cache = tmp_path / "cache"
    folder = cache / runner.TEMPORARY
    ended = folder / f"{'a' * 64}.{ended_pid()}.3"
    mine  = folder / f"{'b' * 64}.{os.getpid()}.4"
    other = folder / "notes"
    for path in (ended, mine, other):
        path.mkdir(parents=True)
    runner.run_decks([], workers=1, progress=runner.Progress("pool", 0, print),
                     cache_dir=cache)
    assert sorted(folder.iterdir()) == sorted([mine, other])


# ---- checkout-free decks -----------------------------------------------------

def test_deck_text_and_key_do_not_name_the_checkout(tmp_path):
    deck = c2p_deck()
    assert str(kit.ROOT) not in deck.text
    assert str(kit.build_dir()) not in deck.text
    assert ".include antenna_repair.lib" in deck.text
    assert ".include sg13g2_io.spi" in deck.text
    names = dict(runner.deck_files(deck))
    assert names["antenna_repair.lib"] == decks.ANTENNA_REPAIR.resolve()


def test_key_is_the_same_from_another_checkout(tmp_path):
    copy = tmp_path / "copy"
    shutil.copytree(kit.ROOT / "models", copy / "models")
    shutil.copy(decks.staged_netlist(), tmp_path / "sg13g2_io.spi")
    deck = c2p_deck()
    moved = Deck(deck.name, deck.text, deck.outputs, deck.repaired,
                 files={"antenna_repair.lib": copy / "models" / "antenna_repair.lib",
                        "sg13g2_io.spi": tmp_path / "sg13g2_io.spi"})
    assert runner.cache_key(moved) == runner.cache_key(deck)
    (copy / "models" / "antenna_repair.lib").write_text(
        decks.ANTENNA_REPAIR.read_text() + "* one more line\n")
    assert runner.cache_key(moved) != runner.cache_key(deck)


# ---- kit cards shown by every deck that keeps them ---------------------------

def test_kit_card_deck_that_prints_no_tt_fails():
    with pytest.raises(runner.RunError, match="does not show tt of darea"):
        runner.check_log(diode_deck(repaired=False), "No. of Data Rows : 10\n")


def test_kit_card_deck_showing_another_tt_fails():
    log = "@darea[tt] = 7.009000e-07\n@dperim[tt] = 7.000000e-07\n"
    with pytest.raises(runner.RunError, match="not the kit's"):
        runner.check_log(diode_deck(repaired=False), log)


def test_kit_tt_is_read_from_the_cards():
    values = runner.kit_diode_tt(runner.loaded_files(diode_deck(repaired=False)))
    # diodes.lib of the kit: tt=7.009E-007 on both cards
    assert values == {"darea": 7.009e-07, "dperim": 7.009e-07}


def test_deck_without_diode_cards_needs_no_tt(tmp_path):
    model = tmp_path / "model_card.lib"
    shutil.copy(CASES / "model_card.lib", model)
    runner.check_log(cache_deck(model), "No. of Data Rows : 1\n")


def test_ngspice_missing_from_path_is_one_line(monkeypatch, tmp_path, folder):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(runner.RunError, match="ngspice is not on PATH"):
        runner.execute(diode_deck(repaired=True), folder)


# ---- deck pool ---------------------------------------------------------------
# runner.run is replaced by a fake, so no ngspice runs here: each fake deck
# returns a result, raises its planted failure, or waits for its turn.

def pool_deck(name):
    return Deck(name, f"* {name}\n.end\n", [], repaired=False)


def pool_result(deck, cached=False, seconds=1.0):
    return runner.RunResult(deck.name, f"{deck.name}_key", Path(deck.name), cached=cached,
                            seconds=seconds)


def fake_runs(monkeypatch, behaviour=None):
    """runner.run replaced; every call noted as (deck, check, force, cache_dir)."""
    calls, lock = [], threading.Lock()
    behaviour = behaviour or {}

    def run(deck, check=None, force=False, cache_dir=None, live=None):
        with lock:
            calls.append((deck.name, check, force, cache_dir))
        action = behaviour.get(deck.name)
        if action is not None:
            return action(deck)
        return pool_result(deck)

    monkeypatch.setattr(runner, "run", run)
    return calls


def planted(reason):
    def fail(deck):
        raise runner.RunError(deck.name, reason, log=Path(f"{deck.name}.log"))
    return fail


@pytest.mark.parametrize("completion", [("deck_a", "deck_b", "deck_c"),
                                        ("deck_c", "deck_b", "deck_a")],
                         ids=["submitted order", "reversed order"])
def test_results_keyed_by_deck_whatever_the_completion_order(monkeypatch, completion):
    # each deck waits for its turn; the progress line of one releases the next
    turns = {name: threading.Event() for name in completion}
    turns[completion[0]].set()

    def in_turn(deck):
        assert turns[deck.name].wait(30), f"{deck.name} never released"
        return pool_result(deck, seconds=float(completion.index(deck.name) + 1))

    calls = fake_runs(monkeypatch, {name: in_turn for name in completion})
    lines = []

    def show(line):
        lines.append(line)
        if len(lines) < len(completion):
            turns[completion[len(lines)]].set()

    built = [pool_deck(name) for name in ("deck_a", "deck_b", "deck_c")]
    progress = runner.Progress("pool", len(built), show)
    results = runner.run_decks(built, workers=len(built), progress=progress)
    assert sorted(results) == ["deck_a", "deck_b", "deck_c"]
    assert list(results) == list(completion)
    for name, result in results.items():
        assert result.deck == name and result.key == f"{name}_key"
        assert result.seconds == completion.index(name) + 1
    assert [line.split()[2] for line in lines] == list(completion)
    assert sorted(name for name, *_ in calls) == ["deck_a", "deck_b", "deck_c"]
    progress.close()


class WatchedPool(ThreadPoolExecutor):
    """A pool that tells when its shutdown has cancelled the decks not started."""
    shut = None

    def shutdown(self, wait=True, *, cancel_futures=False):
        super().shutdown(wait=False, cancel_futures=cancel_futures)
        WatchedPool.shut.set()
        if wait:
            super().shutdown(wait=True)


def test_first_failure_cancels_the_decks_not_started_and_raises(monkeypatch):
    # one worker: deck_a fails, deck_b holds the worker until the shutdown has
    # cancelled, so deck_c and deck_d never start
    WatchedPool.shut = threading.Event()
    monkeypatch.setattr(runner, "ThreadPoolExecutor", WatchedPool)

    def hold(deck):
        assert WatchedPool.shut.wait(30), "the pool was never shut down"
        return pool_result(deck)

    calls = fake_runs(monkeypatch, {"deck_a": planted("planted failure"),
                                    "deck_b": hold})
    built = [pool_deck(name) for name in ("deck_a", "deck_b", "deck_c", "deck_d")]
    with pytest.raises(runner.RunError, match="deck deck_a: planted failure"):
        runner.run_decks(built, workers=1, progress="pool")
    started = [name for name, *_ in calls]
    assert started[0] == "deck_a"
    assert "deck_c" not in started and "deck_d" not in started


@pytest.mark.parametrize("names", [("deck_a", "deck_m", "deck_z"),
                                   ("deck_z", "deck_m", "deck_a")],
                         ids=["submitted a to z", "submitted z to a"])
def test_without_stop_every_deck_runs_and_a_failure_is_its_error(monkeypatch, capsys,
                                                                 names):
    calls = fake_runs(monkeypatch, {"deck_a": planted("first planted failure"),
                                    "deck_z": planted("last planted failure")})
    results = runner.run_decks([pool_deck(name) for name in names], workers=2,
                               progress="pool", stop_on_failure=False)
    assert sorted(results) == ["deck_a", "deck_m", "deck_z"]
    assert isinstance(results["deck_a"], runner.RunError)
    assert isinstance(results["deck_z"], runner.RunError)
    assert results["deck_a"].reason == "first planted failure"
    assert results["deck_z"].reason == "last planted failure"
    assert isinstance(results["deck_m"], runner.RunResult)
    failed = runner.failures(results)
    assert [error.deck for error in failed] == ["deck_a", "deck_z"]
    assert failed == [results["deck_a"], results["deck_z"]]
    assert sorted(name for name, *_ in calls) == ["deck_a", "deck_m", "deck_z"]
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 3
    assert {line.split(" ", 2)[2] for line in lines} == {
        "deck_a failed, first planted failure", "deck_m 1.00 s",
        "deck_z failed, last planted failure"}
    assert sorted(line.split()[1] for line in lines) == ["1/3", "2/3", "3/3"]


def test_failures_of_a_pool_without_one_is_empty():
    results = {"deck_b": pool_result(pool_deck("deck_b")),
               "deck_a": pool_result(pool_deck("deck_a"))}
    assert runner.failures(results) == []


def test_one_check_reaches_every_run(monkeypatch):
    calls = fake_runs(monkeypatch)

    def check(deck, folder):
        pass

    runner.run_decks([pool_deck("deck_a"), pool_deck("deck_b")], workers=2,
                     check=check, progress=runner.Progress("pool", 2, lambda line: None),
                     force=True, cache_dir=Path("elsewhere"))
    assert sorted(calls, key=lambda call: call[0]) == [
        ("deck_a", check, True, Path("elsewhere")),
        ("deck_b", check, True, Path("elsewhere"))]


def test_a_table_of_checks_reaches_each_deck_by_name(monkeypatch):
    calls = fake_runs(monkeypatch)

    def check_a(deck, folder):
        pass

    def check_b(deck, folder):
        pass

    runner.run_decks([pool_deck(name) for name in ("deck_a", "deck_b", "deck_c")],
                     workers=3, check={"deck_b": check_b, "deck_a": check_a},
                     progress=runner.Progress("pool", 3, lambda line: None))
    reached = {name: check for name, check, _, _ in calls}
    assert reached == {"deck_a": check_a, "deck_b": check_b, "deck_c": None}


def test_a_deck_standing_twice_is_refused_before_any_run(monkeypatch):
    calls = fake_runs(monkeypatch)
    built = [pool_deck("deck_a"), pool_deck("deck_b"), pool_deck("deck_a")]
    with pytest.raises(runner.RunError, match="deck deck_a: the deck stands twice"):
        runner.run_decks(built, workers=2)
    assert calls == []


@pytest.mark.parametrize("workers", [0, -1, 1.5, True, "2"])
def test_worker_counts_below_one_or_not_whole_are_refused(monkeypatch, workers):
    calls = fake_runs(monkeypatch)
    with pytest.raises(runner.RunError, match=re.escape(f"{workers!r} workers: at "
                                                        "least one is needed")):
        runner.worker_count(workers)
    with pytest.raises(runner.RunError, match="at least one is needed"):
        runner.run_decks([pool_deck("deck_a")], workers=workers)
    assert calls == []


def test_worker_count_of_one_and_of_none():
    assert runner.worker_count(1) == 1
    assert runner.worker_count(None) == len(os.sched_getaffinity(0))
    assert runner.worker_count() == len(os.sched_getaffinity(0))


# ---- interruption ------------------------------------------------------------
# SIGINT reaches the pool as KeyboardInterrupt in the main thread. Each fake
# deck starts a process that only a kill ends, in a run folder of its own.

SLEEPER = [sys.executable, "-c", "import time; time.sleep(120)"]


def test_stopped_runs_start_no_process_and_lose_their_folders(tmp_path):
    live = runner.LiveRuns()
    folders = [tmp_path / name for name in ("one", "two")]
    for folder in folders:
        folder.mkdir()
        live.add(folder)
    process = live.start(pool_deck("one"), folders[0], SLEEPER)
    live.stop()
    assert process.wait() == -signal.SIGKILL
    with pytest.raises(runner.RunError, match="interrupted before ngspice started"):
        live.start(pool_deck("two"), folders[1], SLEEPER)
    assert live.remove_unfinished() == 2
    assert not any(folder.exists() for folder in folders)


def test_stopped_run_stores_no_entry(tmp_path):
    # a pool stopped before the deck's turn makes no run folder for it
    cache = tmp_path / "cache"
    live = runner.LiveRuns()
    live.stop()
    deck = diode_deck(repaired=True)
    runs_before = set(runner.RUN_DIR.glob(f"{deck.name}.*")) if runner.RUN_DIR.exists() \
        else set()
    with pytest.raises(runner.RunError, match="interrupted before its run folder was "
                                              "made"):
        runner.run(deck, cache_dir=cache, live=live)
    assert live.remove_unfinished() == 0
    assert set(runner.RUN_DIR.glob(f"{deck.name}.*")) == runs_before
    assert entries(cache) == []


def test_ngspice_ended_by_sigint_stops_the_pool(tmp_path):
    # Ctrl-C reaches ngspice before the pool's handler: no deck starts after it
    live = runner.LiveRuns()
    deck = diode_deck(repaired=True)
    folder = tmp_path / "run"
    folder.mkdir()
    stand_in = tmp_path / "bin"
    stand_in.mkdir()
    # a shell started with SIGINT ignored cannot take it back, so Python
    (stand_in / "ngspice").write_text(
        f"#!{sys.executable}\nimport os, signal\n"
        "signal.signal(signal.SIGINT, signal.SIG_DFL)\n"
        "os.kill(os.getpid(), signal.SIGINT)\n")
    (stand_in / "ngspice").chmod(0o755)
    with pytest.MonkeyPatch.context() as patch:
        patch.setenv("PATH", f"{stand_in}:{os.environ['PATH']}")
        with pytest.raises(runner.RunError, match="ngspice ended by SIGINT"):
            runner.execute(deck, folder, [], live)
    assert live.stopped
    with pytest.raises(runner.RunError, match="interrupted before its run folder"):
        live.add(tmp_path / "next", deck.name)


def test_run_stopped_after_ngspice_stores_no_entry(tmp_path):
    # the stop comes while the deck's check runs, after ngspice has finished
    cache = tmp_path / "cache"
    live = runner.LiveRuns()

    def stop(deck, folder):
        live.stop()

    with pytest.raises(runner.RunError, match="interrupted before its cache entry"):
        runner.run(diode_deck(repaired=True), check=stop, cache_dir=cache, live=live)
    assert entries(cache) == []
    assert list((cache / runner.TEMPORARY).iterdir()) == []
    assert live.remove_unfinished() == 1


def test_ngspice_ended_by_sigint_leaves_an_unfinished_run(tmp_path, monkeypatch):
    # a terminal's Ctrl-C reaches ngspice as well as the pool
    real = shutil.which("ngspice")
    stand_in = tmp_path / "bin" / "ngspice"
    stand_in.parent.mkdir()
    stand_in.write_text(f"""#!{sys.executable}
import os, signal, sys
if sys.argv[1:] == ["-v"]:
    os.execv({real!r}, [{real!r}, "-v"])
signal.signal(signal.SIGINT, signal.SIG_DFL)
os.kill(os.getpid(), signal.SIGINT)
""")
    stand_in.chmod(0o755)
    monkeypatch.setenv("PATH", f"{stand_in.parent}:{os.environ['PATH']}")
    monkeypatch.setattr(runner, "RUN_DIR", tmp_path / "runs")
    live = runner.LiveRuns()
    with pytest.raises(runner.RunError, match="ngspice ended by SIGINT") as caught:
        runner.run(diode_deck(repaired=True), cache_dir=tmp_path / "cache", live=live)
    assert caught.value.interrupted
    # still noted as unfinished, so the pool's stop removes it
    assert live.remove_unfinished() == 1
    assert list((tmp_path / "runs").iterdir()) == []
    assert entries(tmp_path / "cache") == []


def interrupt_when(*events):
    """A thread that sends SIGINT to this process once every event is set."""
    def send():
        if all(event.wait(30) for event in events):
            os.kill(os.getpid(), signal.SIGINT)
    return threading.Thread(target=send)


def sleeping_runs(monkeypatch, tmp_path, sleepers):
    """runner.run replaced: sleepers sleep in a folder of their own until killed.

    running is set once every sleeper's process has started.
    """
    running, calls, processes = threading.Event(), [], []

    def run(deck, check=None, force=False, cache_dir=None, live=None):
        calls.append(deck.name)
        if deck.name not in sleepers:
            return pool_result(deck)
        folder = tmp_path / deck.name
        folder.mkdir()
        live.add(folder)
        process = live.start(deck, folder, SLEEPER)
        processes.append(process)
        if len(processes) == len(sleepers):
            running.set()
        process.wait()
        raise runner.RunError(deck.name, f"exit code {process.returncode}")

    monkeypatch.setattr(runner, "run", run)
    return running, calls, processes


def test_sigint_kills_the_live_runs_and_removes_their_folders(monkeypatch, tmp_path):
    running, calls, processes = sleeping_runs(monkeypatch, tmp_path, {"deck_a", "deck_b"})

    # SIGINT once both workers sleep; deck_c and deck_d wait in the queue
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    sender = interrupt_when(running)
    sender.start()
    try:
        with pytest.raises(runner.Interrupted) as caught:
            runner.run_decks([pool_deck(name) for name in
                              ("deck_a", "deck_b", "deck_c", "deck_d")], workers=2,
                             progress=runner.Progress("pool", 4, print))
    finally:
        sender.join()
        signal.signal(signal.SIGINT, previous)
    assert caught.value.removed == 2
    assert sorted(calls) == ["deck_a", "deck_b"]
    assert [process.returncode for process in processes] == [-signal.SIGKILL] * 2
    assert list(tmp_path.iterdir()) == []


def test_sigint_while_a_failed_pool_waits_for_its_runs(monkeypatch, tmp_path):
    # deck_a fails; the pool waits for deck_b, which only a kill ends
    running, calls, processes = sleeping_runs(monkeypatch, tmp_path, {"deck_b"})
    real_run = runner.run

    def run(deck, *arguments, **options):
        if deck.name == "deck_a":
            assert running.wait(30), "deck_b never started"
            raise runner.RunError(deck.name, "planted failure")
        return real_run(deck, *arguments, **options)

    monkeypatch.setattr(runner, "run", run)
    WatchedPool.shut = threading.Event()
    monkeypatch.setattr(runner, "ThreadPoolExecutor", WatchedPool)
    previous = signal.signal(signal.SIGINT, signal.default_int_handler)
    sender = interrupt_when(WatchedPool.shut)
    sender.start()
    try:
        with pytest.raises(runner.Interrupted) as caught:
            runner.run_decks([pool_deck("deck_a"), pool_deck("deck_b")], workers=2,
                             progress=runner.Progress("pool", 2, print))
    finally:
        sender.join()
        signal.signal(signal.SIGINT, previous)
    assert caught.value.removed == 1
    assert [process.returncode for process in processes] == [-signal.SIGKILL]
    assert list(tmp_path.iterdir()) == []


def test_interrupt_outside_a_pool_removes_the_run_folder(monkeypatch, tmp_path):
    monkeypatch.setattr(runner, "RUN_DIR", tmp_path / "runs")
    started = []

    def start(self, deck, folder, command, **options):
        started.append(folder)
        raise KeyboardInterrupt
    monkeypatch.setattr(runner.LiveRuns, "start", start)
    with pytest.raises(runner.Interrupted) as caught:
        runner.run(diode_deck(repaired=True), cache_dir=tmp_path / "cache")
    assert caught.value.removed == 1 and len(started) == 1
    assert list((tmp_path / "runs").iterdir()) == []
    assert entries(tmp_path / "cache") == []


# ---- progress ----------------------------------------------------------------

def test_progress_line_of_a_run_a_cached_run_and_a_failure():
    lines = []
    progress = runner.Progress("tool", 4, lines.append)
    progress.finished(pool_result(pool_deck("deck_one"), seconds=12.345))
    progress.finished(pool_result(pool_deck("deck_two"), cached=True, seconds=9.0))
    progress.failed("deck_three", "exit code 1")
    progress.skipped("deck_four", "an earlier deck failed")
    progress.close()
    assert lines == ["tool: 1/4 deck_one 12.35 s", "tool: 2/4 deck_two cached",
                     "tool: 3/4 deck_three failed, exit code 1",
                     "tool: 4/4 deck_four not run, an earlier deck failed"]


def test_every_command_prints_seconds_in_one_format():
    # a formatted figure followed by " s" anywhere but runner.duration
    pattern = re.compile(r"\{[^{}]*:[^{}]*\.\d+f\}\s*s\b")
    found = [f"{path.relative_to(kit.ROOT)}:{number}"
             for folder in ("clampcap", "scripts")
             for path in sorted((kit.ROOT / folder).rglob("*.py"))
             for number, line in enumerate(path.read_text().splitlines(), 1)
             if pattern.search(line)]
    assert found == ["clampcap/method/runner.py:"
                     f"{runner.duration.__code__.co_firstlineno + 2}"]
    assert runner.duration(12.345) == "12.35 s" and runner.duration(0.5) == "0.50 s"


def test_progress_of_a_pool_prints_one_line_a_deck(monkeypatch, capsys):
    fake_runs(monkeypatch, {"deck_b": lambda deck: pool_result(deck, cached=True)})
    runner.run_decks([pool_deck("deck_a"), pool_deck("deck_b")], workers=1,
                     progress="tool")
    # one worker finishes deck_a first
    assert capsys.readouterr().out.splitlines() == ["tool: 1/2 deck_a 1.00 s",
                                                    "tool: 2/2 deck_b cached"]


def test_progress_refuses_a_count_past_its_total_and_a_close_short_of_it():
    lines = []
    progress = runner.Progress("tool", 2, lines.append)
    progress.finished(pool_result(pool_deck("deck_one")))
    with pytest.raises(runner.RunError, match="tool: 1 decks accounted for, 2 counted"):
        progress.close()
    progress.failed("deck_two", "planted failure")
    progress.close()
    with pytest.raises(runner.RunError, match="deck deck_three: tool: deck 3 of 2 counted"):
        progress.finished(pool_result(pool_deck("deck_three")))
    assert lines == ["tool: 1/2 deck_one 1.00 s", "tool: 2/2 deck_two failed, planted failure"]


def test_progress_grows_by_the_decks_a_wave_adds():
    lines = []
    progress = runner.Progress("tool", 1, lines.append)
    progress.finished(pool_result(pool_deck("deck_one")))
    progress.extend(2, "deck_one needed more")
    progress.finished(pool_result(pool_deck("deck_two")))
    with pytest.raises(runner.RunError, match="tool: 2 decks accounted for, 3 counted"):
        progress.close()
    progress.skipped("deck_three", "not needed")
    progress.close()
    assert lines == ["tool: 1/1 deck_one 1.00 s", "tool: 2 more deck(s), deck_one "
                     "needed more", "tool: 2/3 deck_two 1.00 s",
                     "tool: 3/3 deck_three not run, not needed"]
