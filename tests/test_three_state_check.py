# ------------------------------------------------------------------------------
# test_three_state_check.py  pad in z against a pull, limit and runs
# ------------------------------------------------------------------------------

import math
import re
from pathlib import Path

import pandas as pd
import pytest

from clampcap.method import decks, kit, runner
from clampcap.proofs import three_state_check
from clampcap.proofs.three_state_check import (LIMIT_AMPERES, RESISTOR_OHMS,
                                               ThreeStateError, judge, main,
                                               measure_point, worst)
from command_line import one_line_error, parser_of

# standin.spi holds ideal resistors in the ports of a three-state pad, so the
# check's deck has an answer in closed form: V / (R1 + R2) into the pad, R1
# the check's pull and R2 = 300 kOhm. without_current.raw lacks the pull
# current; pull_off_rail.raw holds the pull at half of iovdd.
CASES    = Path(__file__).resolve().parent / "cases" / "three_state"
STANDIN  = CASES / "standin.spi"
CORNER   = kit.corner(kit.DEFAULT_CORNER)
STANDIN_OHMS = 300e3
CLOSED_FORM  = 1e-6            # relative; a linear circuit, solved exactly
ZERO_AMPERES = 1e-15           # against 8.25 uA


def run_standin(cell, tmp_path):
    deck = three_state_check.three_state_deck(cell, CORNER, STANDIN)
    result = runner.run(deck, three_state_check.point_check(CORNER),
                        cache_dir=tmp_path / "cache")
    return three_state_check.measure_deck(result, deck, CORNER)


def point(rail, cell="standin"):
    return decks.Output(raw="op_0.raw", analysis="op",
                        extra=dict(cell=cell, c2p=0, rail=rail))


# ---- limit -------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1, -1])
def test_just_below_the_limit_passes_and_just_above_fails(sign):
    assert judge(sign * LIMIT_AMPERES * (1 - 1e-6))
    assert not judge(sign * LIMIT_AMPERES * (1 + 1e-6))
    assert not judge(sign * LIMIT_AMPERES)


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_current_that_is_not_finite_fails(value):
    with pytest.raises(ThreeStateError, match="not finite"):
        judge(value)


def test_limit_keeps_the_pad_within_a_tenth_of_a_volt():
    assert LIMIT_AMPERES * RESISTOR_OHMS == pytest.approx(0.1, rel=1e-12)


@pytest.mark.parametrize("currents", [[2e-7, -5e-7], [-5e-7, 2e-7],
                                      [5e-7, -2e-7], [-2e-7, 5e-7]])
def test_worst_is_the_largest_magnitude_in_either_order(currents):
    frame = pd.DataFrame(dict(cell=["a", "b"], current_a=currents))
    largest = max(currents, key=abs)
    assert worst(frame)["current_a"] == largest
    assert worst(frame)["cell"] == "ab"[currents.index(largest)]


def test_worst_of_no_row_fails():
    with pytest.raises(ThreeStateError, match="no row"):
        worst(pd.DataFrame(dict(cell=[], current_a=[])))


# ---- deck machinery against a closed form ------------------------------------

def test_standin_current_is_the_hand_calculation(tmp_path):
    iovdd = CORNER.iovdd
    expected = iovdd / (RESISTOR_OHMS + STANDIN_OHMS)
    rows = run_standin("standin_down", tmp_path) + run_standin("standin_up", tmp_path)
    assert len(rows) == 8
    for row in rows:
        # into the pad from the pull; the stand-in's resistor to its own rail
        own = 0.0 if row["cell"] == "standin_down" else iovdd
        current = (row["rail_v"] - own) / (RESISTOR_OHMS + STANDIN_OHMS)
        assert row["current_a"] == pytest.approx(current, rel=CLOSED_FORM,
                                                 abs=ZERO_AMPERES), row
        assert row["pad_v"] == pytest.approx(row["rail_v"] - current * RESISTOR_OHMS,
                                             rel=CLOSED_FORM, abs=1e-9), row
        assert row["passes"] == (abs(current) < LIMIT_AMPERES)
    pulled_up   = [r for r in rows if r["cell"] == "standin_down" and r["rail"] == "iovdd"]
    pulled_down = [r for r in rows if r["cell"] == "standin_up" and r["rail"] == "iovss"]
    assert [r["current_a"] for r in pulled_up] == pytest.approx([expected] * 2,
                                                                rel=CLOSED_FORM, abs=0)
    assert [r["current_a"] for r in pulled_down] == pytest.approx([-expected] * 2,
                                                                  rel=CLOSED_FORM, abs=0)
    assert [r["pad_v"] for r in pulled_up] == pytest.approx([0.75 * iovdd] * 2,
                                                            rel=CLOSED_FORM)


def standin_cells(monkeypatch):
    """Cells of the stand-in netlist taken as they are asked for."""
    monkeypatch.setattr(three_state_check, "select_cells",
                        lambda cells=None, pins_path=None: list(cells))


def test_operating_point_through_the_fallback_fails_naming_the_deck(monkeypatch, capsys):
    standin_cells(monkeypatch)
    deck = three_state_check.three_state_deck("standin_floating", CORNER, STANDIN)
    good = three_state_check.three_state_deck("standin_down", CORNER, STANDIN)
    with pytest.raises(ThreeStateError) as caught:
        three_state_check.three_state_check(CORNER, ["standin_floating", "standin_down"],
                                            jobs=2, netlist=STANDIN)
    message = str(caught.value)
    assert deck.name in message and good.name not in message
    log = Path(message.split("(log ")[1].rstrip(")"))
    assert "transient op started" in log.read_text().lower()
    lines = {line.split()[2]: line for line in capsys.readouterr().out.splitlines()}
    assert sorted(lines) == sorted([deck.name, good.name])
    assert re.fullmatch(rf"three_state_check: [12]/2 {good.name} (\d+\.\d\d s|cached)",
                        lines[good.name]), lines
    assert re.fullmatch(rf"three_state_check: [12]/2 {deck.name} failed, .*transient "
                        "operating point fallback", lines[deck.name]), lines


def test_every_failed_deck_is_named_in_one_error(tmp_path, monkeypatch):
    # a second floating stand-in under its own name
    text = STANDIN.read_text()
    body = text[text.index(".subckt standin_floating "):]
    body = body[:body.index(".ends") + len(".ends")]
    netlist = tmp_path / "standin.spi"
    netlist.write_text(text + "\n" + body.replace("standin_floating", "standin_adrift")
                       + "\n")
    standin_cells(monkeypatch)
    names = [three_state_check.three_state_deck(cell, CORNER, netlist).name
             for cell in ("standin_floating", "standin_down", "standin_adrift")]
    with pytest.raises(ThreeStateError) as caught:
        three_state_check.three_state_check(
            CORNER, ["standin_floating", "standin_down", "standin_adrift"], jobs=3,
            netlist=netlist)
    failures = str(caught.value).split("; ")
    assert len(failures) == 2
    assert failures[0].startswith(f"deck {names[2]}: ")
    assert failures[1].startswith(f"deck {names[0]}: ")
    assert names[1] not in str(caught.value)


def test_cell_without_enable_refused():
    with pytest.raises(decks.DeckError, match="c2p_en is not a port"):
        three_state_check.three_state_deck("standin_without_enable", CORNER, STANDIN)


@pytest.mark.parametrize("jobs", [0, -1])
def test_workers_below_one_refused(monkeypatch, jobs):
    def run(*arguments, **options):
        raise AssertionError("a deck ran")
    monkeypatch.setattr(runner, "run", run)
    with pytest.raises(runner.RunError, match=f"{jobs} workers: at least one is needed"):
        three_state_check.three_state_check(CORNER, jobs=jobs)


def test_every_flag_has_a_help_text(monkeypatch):
    actions = [action for action in parser_of(three_state_check, monkeypatch)._actions
               if action.dest != "help"]
    assert {action.dest for action in actions} == {"corner", "cells", "jobs", "proofs"}
    assert all(action.help and len(action.help) > 10 for action in actions)


# ---- garbled input -----------------------------------------------------------

def test_raw_file_without_the_pull_current_fails():
    with pytest.raises(ThreeStateError, match=r"i\(vpull\)"):
        measure_point(CASES / "without_current.raw", point("iovdd"), CORNER)


def test_pull_off_its_rail_fails():
    with pytest.raises(ThreeStateError, match="not the iovdd rail"):
        measure_point(CASES / "pull_off_rail.raw", point("iovdd"), CORNER)


@pytest.mark.parametrize("arguments, cause", [
    (["--corner", "nokit"], "unknown corner 'nokit'"),
    (["--cells", "sg13g2_IOPadNothing"], "unknown cell sg13g2_IOPadNothing"),
    (["--cells", "sg13g2_IOPadIn"], "sg13g2_IOPadIn has no c2p_en"),
    (["--jobs", "0"], "at least one"),
    (["--out", "proofs"], "unrecognized arguments")])
def test_bad_input_ends_in_one_line(arguments, cause, capsys, tmp_path):
    line = one_line_error(capsys, main(arguments + ["--proofs", str(tmp_path)]))
    assert line.startswith("three_state_check: error:") and cause in line


def test_failed_run_leaves_no_earlier_record(capsys, tmp_path):
    stale = three_state_check.record_path(kit.DEFAULT_CORNER, tmp_path)
    stale.parent.mkdir(parents=True)
    stale.write_text("stale\n")
    one_line_error(capsys, main(["--cells", "sg13g2_IOPadIn", "--proofs", str(tmp_path)]))
    assert not stale.exists()


# ---- one cell of the kit -----------------------------------------------------

def test_kit_cell_gives_its_record(capsys, tmp_path):
    code = main(["--cells", "sg13g2_IOPadInOut4mA", "--jobs", "1",
                 "--proofs", str(tmp_path)])
    printed = capsys.readouterr().out
    assert "three_state_check: 1/1 three_state_sg13g2_IOPadInOut4mA_" in printed
    # a progress line and the verdict; the table stands in the report
    lines = printed.splitlines()
    assert len(lines) == 2 and lines[1].startswith("three_state_check: 4 points, ")
    assert re.search(r"; \d+\.\d\d s; record ", lines[1])
    frame = pd.read_csv(three_state_check.record_path(kit.DEFAULT_CORNER, tmp_path),
                        dtype={"deck_hash": str})
    assert list(frame.columns) == list(three_state_check.COLUMNS)
    assert sorted(zip(frame["c2p"], frame["rail"])) == [
        (0, "iovdd"), (0, "iovss"), (1, "iovdd"), (1, "iovss")]
    assert list(frame["passes"]) == [judge(value) for value in frame["current_a"]]
    assert code == (0 if frame["passes"].all() else 1)
