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
from clampcap.yosys_map import INPUT_CELL, OUTPUT_CELL, mapped_checks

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


def test_library_without_pads_says_so(tmp_path):
    result = yosys_map.yosys_map(CORNER, NO_PADS, work_dir=tmp_path)
    assert result.passes, result.problems
    assert result.pads == ()
    assert "core logic is mapped alone" in result.note
    assert "core logic is mapped alone" in yosys_map.report_text(result)


@pytest.mark.parametrize("library", [GARBLED, CASES / "yosys" / "absent.lib"])
def test_garbled_or_absent_library_fails(tmp_path, library):
    result = yosys_map.yosys_map(CORNER, library, work_dir=tmp_path)
    assert not result.passes
    assert result.problems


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
