# ------------------------------------------------------------------------------
# test_yosys_map.py          Yosys map proof and its netlist checks
# ------------------------------------------------------------------------------
#
# The pad libraries in cases/path and cases/yosys hold made-up test values.
# The netlist checks run on a small mapped netlist built here, in the form
# Yosys's write_json gives.

import json
from pathlib import Path

import pytest

from clampcap import kit, yosys_map
from clampcap.yosys_map import INPUT_CELL, NOT_JUDGED, OUTPUT_CELL, mapped_checks

CASES     = Path(__file__).resolve().parent / "cases"
BOTH      = CASES / "path" / "pads.lib"
INPUTS    = CASES / "yosys" / "input_only.lib"
NO_PADS   = CASES / "yosys" / "no_pads.lib"
GARBLED   = CASES / "yosys" / "garbled.lib"
CORNER    = kit.DEFAULT_CORNER
PADS      = (INPUT_CELL, OUTPUT_CELL)
FLIP_FLOP = "sg13g2_dfrbpq_1"
TRUE      = "00000000000000000000000000000001"


def stdcell():
    return kit.stdcell_liberty(kit.corner(CORNER))


# ---- whole proof -------------------------------------------------------------

def test_library_with_both_sample_cells_maps(tmp_path):
    result = yosys_map.yosys_map(CORNER, BOTH, work_dir=tmp_path)
    assert result.passes, result.problems
    assert result.pads == PADS
    assert result.counts[INPUT_CELL] == 3
    assert result.counts[OUTPUT_CELL] == 8
    assert result.counts[FLIP_FLOP] == 8
    assert not [name for name in result.counts if name.startswith("$")]
    assert "Chip area" in result.statistics
    report = yosys_map.write_report(result, tmp_path).read_text()
    assert report.rstrip().endswith("PASS")


def test_missing_pad_cell_fails(tmp_path):
    result = yosys_map.yosys_map(CORNER, INPUTS, cells=PADS, work_dir=tmp_path)
    assert not result.passes
    assert OUTPUT_CELL in " ".join(result.problems)
    report = yosys_map.write_report(result, tmp_path).read_text()
    assert report.rstrip().endswith("FAIL")


def test_only_the_held_pad_cells_are_used(tmp_path):
    result = yosys_map.yosys_map(CORNER, INPUTS, work_dir=tmp_path)
    assert result.passes, result.problems
    assert result.pads == (INPUT_CELL,)
    assert result.counts[INPUT_CELL] == 3
    assert result.counts[OUTPUT_CELL] == 0


def test_library_without_pads_is_not_judged(tmp_path):
    result = yosys_map.yosys_map(CORNER, NO_PADS, work_dir=tmp_path)
    assert not result.passes
    assert result.problems == []
    assert result.pads == ()
    assert result.result == NOT_JUDGED
    assert f"neither {INPUT_CELL} nor {OUTPUT_CELL}" in result.note
    path = yosys_map.write_report(result, tmp_path)
    lines = path.read_text().splitlines()
    assert lines[-1] == "result       NOT JUDGED: no pad cell"
    assert "judged no pad cell" in path.read_text()
    assert yosys_map.read_report(path, CORNER) == ((), False)


def test_reader_gives_both_sample_cells_and_pass(tmp_path):
    result = yosys_map.yosys_map(CORNER, BOTH, work_dir=tmp_path)
    path = yosys_map.write_report(result, tmp_path)
    verdict = yosys_map.read_report(path, CORNER)
    assert verdict.pads == PADS
    assert verdict.passes


def test_reader_gives_a_failed_map(tmp_path):
    result = yosys_map.yosys_map(CORNER, INPUTS, cells=PADS, work_dir=tmp_path)
    path = yosys_map.write_report(result, tmp_path)
    assert yosys_map.read_report(path, CORNER) == (PADS, False)


def test_not_judged_names_the_gates_that_left_the_pads_out(tmp_path):
    folder = tmp_path / CORNER
    folder.mkdir()
    (folder / "gates.csv").write_text(
        "cell,pin,gate,passes,figure,limit\n"
        f"{INPUT_CELL},pad,ac_check,True,x,y\n"
        f"{INPUT_CELL},pad,kit_median,False,x,y\n"
        f"{OUTPUT_CELL},c2p,path_check,False,x,y\n")
    reason = yosys_map.gate_reason(CORNER, PADS, tmp_path)
    assert f"{INPUT_CELL} missed kit_median;" in reason
    assert f"{OUTPUT_CELL} missed path_check" in reason
    assert "ac_check" not in reason
    (folder / "gates.csv").write_text("cell,pin,gate,passes\n"
                                      f"{INPUT_CELL},pad,kit_median,maybe\n")
    assert "garbled" in yosys_map.gate_reason(CORNER, PADS, tmp_path)
    (folder / "gates.csv").write_text("\n")
    assert "holds no row" in yosys_map.gate_reason(CORNER, PADS, tmp_path)
    (folder / "gates.csv").write_text("cell,pin,gate,passes\n"
                                      f"{INPUT_CELL},pad,kit_median,True\n")
    reason = yosys_map.gate_reason(CORNER, PADS, tmp_path)
    assert f"{INPUT_CELL} passed every gate; {OUTPUT_CELL} was not measured" in reason
    (folder / "gates.csv").unlink()
    assert "no gate record" in yosys_map.gate_reason(CORNER, PADS, tmp_path)


def test_command_line_not_judged_exits_zero(tmp_path, monkeypatch, capsys):
    monkeypatch.setattr(yosys_map, "PROOF_DIR", tmp_path)
    assert yosys_map.main(["--corner", CORNER, "--liberty", str(NO_PADS)]) == 0
    out = capsys.readouterr().out
    assert "judged no pad cell" in out
    assert "NOT JUDGED: no pad cell" in out
    assert "PASS" not in out
    path = tmp_path / CORNER / "yosys_map.txt"
    assert yosys_map.read_report(path) == ((), False)


@pytest.mark.parametrize("library", [GARBLED, CASES / "yosys" / "absent.lib"])
def test_garbled_or_absent_library_fails(tmp_path, library):
    result = yosys_map.yosys_map(CORNER, library, work_dir=tmp_path)
    assert not result.passes
    assert result.problems


# ---- report reader -----------------------------------------------------------

def sample_report(pads=PADS, problems=()):
    result = yosys_map.MapResult(corner=CORNER, liberty="pads.lib", passes=False,
                                 pads=pads, problems=list(problems),
                                 statistics="   Chip area: 1.0")
    return yosys_map.report_text(result)


@pytest.mark.parametrize("change, message", [
    ("no result",    "no result line"),
    ("unknown",      "unknown result"),
    ("not last",     "no result line"),
    ("no title",     "title"),
    ("no pad line",  "pad cells"),
    ("unknown pad",  "names pad cells"),
    ("empty pass",   "result PASS with pad cells none"),
    ("judged none",  "NOT JUDGED: no pad cell with pad cells"),
    ("other corner", "not typ_1p2V_3p3V_25C"),
    ("empty",        "title"),
])
def test_garbled_report_raises(tmp_path, change, message):
    text = sample_report()
    if change == "no result":
        text = text.replace("result       PASS\n", "")
    elif change == "unknown":
        text = text.replace("result       PASS", "result       MAYBE")
    elif change == "not last":
        text += "trailing words\n"
    elif change == "no title":
        text = text.split("\n", 1)[1]
    elif change == "no pad line":
        text = text.replace("pad cells ", "pad cell  ")
    elif change == "unknown pad":
        text = text.replace(INPUT_CELL, "sg13g2_IOPadOut30mA")
    elif change == "empty pass":
        text = sample_report(pads=())
        text = text.replace("NOT JUDGED: no pad cell", "PASS")
    elif change == "judged none":
        text = text.replace("result       PASS", "result       NOT JUDGED: no pad cell")
    elif change == "other corner":
        text = text.replace(CORNER, "fast_1p65V_3p6V_m40C")
    elif change == "empty":
        text = ""
    path = tmp_path / "yosys_map.txt"
    path.write_text(text)
    with pytest.raises(yosys_map.YosysMapError, match=message):
        yosys_map.read_report(path, CORNER)


def test_reader_on_sample_texts_both_orders(tmp_path):
    path = tmp_path / "yosys_map.txt"
    path.write_text(sample_report(pads=(OUTPUT_CELL, INPUT_CELL)))
    assert yosys_map.read_report(path) == ((OUTPUT_CELL, INPUT_CELL), True)
    path.write_text(sample_report(pads=(INPUT_CELL,), problems=["lost"]))
    assert yosys_map.read_report(path) == ((INPUT_CELL,), False)


def test_missing_report_raises(tmp_path):
    with pytest.raises(yosys_map.YosysMapError, match="not found"):
        yosys_map.read_report(tmp_path / "yosys_map.txt")


# ---- netlist checks ----------------------------------------------------------

def mapped_netlist(flip_flops=8):
    """Netlist of the design as mapped, with pad pins on top port bits."""
    ports, cells, bit = {}, {}, 2
    for name in yosys_map.INPUTS:
        ports[f"{name}_pad"] = {"direction": "input", "bits": [bit]}
        cells[f"{name}_in"] = {"type": INPUT_CELL,
                               "connections": {"pad": [bit], "p2c": [bit + 100]}}
        bit += 1
    for index in range(yosys_map.WIDTH):
        ports[f"count_pad{index}"] = {"direction": "output", "bits": [bit]}
        cells[f"count_out{index}"] = {"type": OUTPUT_CELL,
                                      "connections": {"c2p": [bit + 100], "pad": [bit]}}
        bit += 1
    for index in range(flip_flops):
        cells[f"register{index}"] = {"type": FLIP_FLOP, "connections": {}}
    black_box = {"attributes": {"blackbox": TRUE}}
    return {"modules": {"top": {"ports": ports, "cells": cells},
                        INPUT_CELL: dict(black_box), OUTPUT_CELL: dict(black_box)}}


def problems_of(tmp_path, netlist):
    path = tmp_path / "mapped.json"
    path.write_text(json.dumps(netlist))
    stdcell_cells = set(yosys_map.liberty_cells(stdcell()))
    problems, _ = mapped_checks(path, PADS, set(PADS), stdcell_cells,
                                yosys_map.sequential_cells(stdcell()))
    return problems


def test_clean_netlist_has_no_problem(tmp_path):
    assert problems_of(tmp_path, mapped_netlist()) == []


def test_flip_flops_are_read_from_the_stdcell_library():
    cells = yosys_map.sequential_cells(stdcell())
    assert FLIP_FLOP in cells
    assert "sg13g2_buf_1" not in cells
    assert "sg13g2_dlhq_1" not in cells


@pytest.mark.parametrize("change, message", [
    ("unmapped",  "unmapped $_AND_"),
    ("unknown",   "not in the stdcell library"),
    ("register",  "7 flip-flops"),
    ("lost pad",  "count_out3"),
    ("open box",  "not a black box"),
    ("inner pad", "pad pin is not a top port"),
])
def test_netlist_faults_are_caught(tmp_path, change, message):
    netlist = mapped_netlist(flip_flops=7 if change == "register" else 8)
    top = netlist["modules"]["top"]
    if change == "unmapped":
        top["cells"]["logic"] = {"type": "$_AND_", "connections": {}}
    elif change == "unknown":
        top["cells"]["logic"] = {"type": "sg13g2_made_up_1", "connections": {}}
    elif change == "lost pad":
        del top["cells"]["count_out3"]
    elif change == "open box":
        netlist["modules"][OUTPUT_CELL] = {"attributes": {}}
    elif change == "inner pad":
        top["cells"]["clock_in"]["connections"]["pad"] = [999]
    problems = problems_of(tmp_path, netlist)
    assert any(message in problem for problem in problems), problems


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "mapped.json"
    path.write_text("{\"modules\": ")
    with pytest.raises(yosys_map.YosysMapError):
        mapped_checks(path, PADS, set(PADS), set(), set())


# ---- command line ------------------------------------------------------------

def one_line(text):
    return len(text.strip().splitlines()) == 1 and "Traceback" not in text


def test_every_flag_has_a_help_text():
    for action in yosys_map.command_parser()._actions:
        assert action.help and action.help.strip(), action.option_strings


@pytest.mark.parametrize("cells, library", [
    (["nosuchcell"],               BOTH),
    (["sg13g2_IOPadOut30mA"],      BOTH),
    ([OUTPUT_CELL],                INPUTS),
    ([INPUT_CELL, INPUT_CELL],     BOTH),
])
def test_refused_cells_leave_the_report_unchanged(tmp_path, monkeypatch, capsys,
                                                  cells, library):
    monkeypatch.setattr(yosys_map, "PROOF_DIR", tmp_path)
    report = tmp_path / CORNER / "yosys_map.txt"
    report.parent.mkdir()
    earlier = b"Yosys map proof of an earlier run\r\n\x00 kept as it was\n"
    report.write_bytes(earlier)
    status = yosys_map.main(["--corner", CORNER, "--liberty", str(library),
                             "--cells", *cells])
    err = capsys.readouterr().err
    assert status != 0
    assert one_line(err) and "--cells" in err
    assert report.read_bytes() == earlier
    assert sorted(path.name for path in report.parent.iterdir()) == ["yosys_map.txt"]


def test_yosys_missing_from_path(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    monkeypatch.setattr(yosys_map, "PROOF_DIR", tmp_path / "proofs")
    status = yosys_map.main(["--corner", CORNER, "--liberty", str(BOTH)])
    err = capsys.readouterr().err
    assert status != 0
    assert one_line(err) and "(yosys) is not on PATH" in err
    assert not (tmp_path / "proofs").exists()


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "",                "--liberty", str(BOTH)], "unknown corner ''"),
    (["--corner", " " + CORNER,      "--liberty", str(BOTH)], f"unknown corner ' {CORNER}'"),
    (["--corner", "typ_1p2V_3p3V",   "--liberty", str(BOTH)], "unknown corner"),
    (["--corner", CORNER], "--liberty"),
    (["--corner", CORNER, "--liberty", str(CASES / "yosys" / "absent.lib")], "not found"),
    (["--corner", CORNER, "--liberty", str(CASES / "yosys")], "is not a file"),
])
def test_bad_command_lines_end_in_one_line(tmp_path, monkeypatch, capsys, arguments,
                                           message):
    monkeypatch.setattr(yosys_map, "PROOF_DIR", tmp_path / "proofs")
    status = yosys_map.main(arguments)
    captured = capsys.readouterr()
    assert status != 0
    assert one_line(captured.err) and message in captured.err
    assert captured.out == ""
    assert not (tmp_path / "proofs").exists()
