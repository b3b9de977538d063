# ------------------------------------------------------------------------------
# test_yosys_map.py          Yosys map proof and its netlist checks
# ------------------------------------------------------------------------------

import json
import re
from collections import Counter
from pathlib import Path

import pytest
from liberty.parser import parse_liberty

from clampcap.method import kit
from clampcap.proofs import yosys_map
from clampcap.proofs.yosys_map import (INOUT_CELL, INPUT_CELL, NOT_JUDGED, OUTPUT_CELL,
                                       PAD_CELLS, STRONG_INOUT_CELL, STRONG_OUTPUT_CELL,
                                       THREE_STATE_CELL, mapped_checks)
from command_line import parser_of
from sealed import seal

# The pad libraries hold made-up test values. The netlist checks run on a
# small mapped netlist built here, in the form Yosys's write_json gives.
CASES     = Path(__file__).resolve().parent / "cases"
SIX       = CASES / "yosys" / "six_pads.lib"
SAMPLE    = CASES / "path" / "pads.lib"
INPUTS    = CASES / "yosys" / "input_only.lib"
NO_PADS   = CASES / "yosys" / "no_pads.lib"
GARBLED   = CASES / "yosys" / "garbled.lib"
CORNER    = kit.DEFAULT_CORNER
PADS      = (INPUT_CELL, OUTPUT_CELL)
SAMPLED   = (INPUT_CELL, OUTPUT_CELL, THREE_STATE_CELL)   # cells of the path case
FLIP_FLOP = "sg13g2_dfrbpq_1"
TRUE      = "00000000000000000000000000000001"

# instances of each pad cell in the design
INSTANCES = {INPUT_CELL: 3, OUTPUT_CELL: 3, STRONG_OUTPUT_CELL: 3,
             THREE_STATE_CELL: 1, INOUT_CELL: 1, STRONG_INOUT_CELL: 1}


def stdcell():
    return kit.stdcell_liberty(kit.corner(CORNER))


def library_of(tmp_path, cells, change=None):
    """The six-cell case cut to the given cells, with an optional edit."""
    def keep(match):
        return match.group(0) if match.group(1) in cells else ""
    text = re.sub(r"  cell \((\w+)\) \{\n.*?\n  \}\n", keep, SIX.read_text(), flags=re.S)
    if change:
        text = change(text)
    path = tmp_path / "pads.lib"
    path.write_text(text)
    return path


def cell_edit(cell, old, new):
    """Replace text inside one cell group of a library."""
    def change(text):
        start = text.index(f"  cell ({cell}) {{")
        end   = text.index("\n  }\n", start)
        body  = text[start:end]
        assert old in body
        return text[:start] + body.replace(old, new) + text[end:]
    return change


# ---- design and pin table ----------------------------------------------------

def test_design_covers_the_six_cells_of_the_kit():
    assert PAD_CELLS == kit.CELLS
    assert {site.cell for site in yosys_map.SITES} == set(PAD_CELLS)
    assert {cell: sum(site.cell == cell for site in yosys_map.SITES)
            for cell in PAD_CELLS} == INSTANCES


def test_roles_agree_with_the_pin_table():
    table = {}
    for group in kit.load_groups():
        table.setdefault(group.cell, {})[group.pin] = group.direction
    for cell in PAD_CELLS:
        assert yosys_map.pin_directions(cell) == table[cell], cell


def test_six_cell_case_follows_the_pin_table():
    library = parse_liberty(SIX.read_text())
    groups  = {(g.cell, g.pin): g for g in kit.load_groups()}
    found   = set()
    for cell in library.get_groups("cell"):
        name = str(cell.args[0])
        assert sorted(str(g.args[0]) for g in cell.get_groups("pg_pin")) == \
            ["iovdd", "iovss", "vdd", "vss"]
        for pin in cell.get_groups("pin"):
            group = groups[(name, str(pin.args[0]))]
            found.add((name, group.pin))

            def value(attribute):
                return str(pin.get(attribute) or "").strip('"')
            assert value("direction")   == group.direction
            assert value("function")    == (group.function or "")
            assert value("three_state") == (group.three_state or "")
            assert (value("is_pad") == "true") == (group.domain == "pad")
            assert value("related_power_pin") == \
                ("iovdd" if group.domain == "pad" else "vdd")
            assert value("related_ground_pin") == \
                ("iovss" if group.domain == "pad" else "vss")
    assert found == set(groups)


def test_design_instantiates_only_the_given_cells():
    text = yosys_map.design_verilog((THREE_STATE_CELL, STRONG_INOUT_CELL))
    assert "sg13g2_IOPadTriOut16mA count_out6 (.c2p(count[6]), .c2p_en(enable)" in text
    assert "sg13g2_IOPadInOut30mA bus_inout1" in text
    assert "inout bus_pad1;" in text
    assert "assign bus_pad0 = count[7];" in text
    assert "assign bus[0] = count[7];" in text
    assert "assign clock = clock_pad;" in text
    for cell in (INPUT_CELL, OUTPUT_CELL, STRONG_OUTPUT_CELL, INOUT_CELL):
        assert f"{cell} " not in text
    with pytest.raises(yosys_map.YosysMapError, match="no design use"):
        yosys_map.design_verilog(("sg13g2_IOPadVdd",))


# ---- whole proof -------------------------------------------------------------

def test_library_with_the_six_cells_maps(tmp_path):
    result = yosys_map.yosys_map(CORNER, SIX, work_dir=tmp_path)
    assert result.passes, result.problems
    assert result.pads == PAD_CELLS
    assert result.not_judged == ()
    assert result.note == ""
    for cell, count in INSTANCES.items():
        assert result.counts[cell] == count, cell
    assert result.counts[FLIP_FLOP] == 8
    assert not [name for name in result.counts if name.startswith("$")]
    assert "Chip area" in result.statistics
    path = yosys_map.write_report(result, tmp_path)
    text = path.read_text()
    assert "not judged   none\n" in text
    assert text.rstrip().endswith("result       PASS")
    assert yosys_map.read_report(path, CORNER) == (PAD_CELLS, True)


def test_path_case_library_maps(tmp_path):
    result = yosys_map.yosys_map(CORNER, SAMPLE, work_dir=tmp_path)
    assert result.passes, result.problems
    assert result.pads == SAMPLED
    assert result.counts[INPUT_CELL] == 3
    assert result.counts[OUTPUT_CELL] == 3
    assert result.counts[THREE_STATE_CELL] == 1
    assert result.counts[FLIP_FLOP] == 8
    assert not [name for name in result.counts if name.startswith("$")]
    assert "Chip area" in result.statistics
    report = yosys_map.write_report(result, tmp_path).read_text()
    assert report.rstrip().endswith("PASS")


@pytest.mark.parametrize("cells", [
    (THREE_STATE_CELL, STRONG_INOUT_CELL),
    (INOUT_CELL,),
    (OUTPUT_CELL, STRONG_OUTPUT_CELL, THREE_STATE_CELL),
    (INPUT_CELL, INOUT_CELL, STRONG_INOUT_CELL),
])
def test_a_subset_uses_only_those_cells(tmp_path, cells):
    library = library_of(tmp_path, cells)
    result  = yosys_map.yosys_map(CORNER, library, work_dir=tmp_path / "run")
    assert result.passes, result.problems
    assert result.pads == cells
    for cell in PAD_CELLS:
        assert result.counts[cell] == (INSTANCES[cell] if cell in cells else 0), cell
    assert result.counts[FLIP_FLOP] == 8
    absent = [cell for cell in PAD_CELLS if cell not in cells]
    assert result.not_judged == tuple(absent)
    assert f"judged {len(cells)} of the 6 pad cells" in result.note
    assert f"does not hold {', '.join(absent)}," in result.note
    assert yosys_map.summary_line(result) == \
        f"PASS on {', '.join(cells)}; not judged {', '.join(absent)}"
    path = yosys_map.write_report(result, tmp_path)
    assert f"not judged   {', '.join(absent)}\n" in path.read_text()
    assert yosys_map.read_report(path, CORNER) == (cells, True)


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
    assert result.not_judged == PAD_CELLS[1:]


def test_library_without_pads_is_not_judged(tmp_path):
    result = yosys_map.yosys_map(CORNER, NO_PADS, work_dir=tmp_path)
    assert not result.passes
    assert result.problems == []
    assert result.pads == ()
    assert result.result == NOT_JUDGED
    assert f"none of the 6 pad cells {', '.join(PAD_CELLS)}" in result.note
    assert "so the core logic is mapped alone; " in result.note
    path = yosys_map.write_report(result, tmp_path)
    lines = path.read_text().splitlines()
    assert lines[-1] == "result       NOT JUDGED: no pad cell"
    assert f"not judged   {', '.join(PAD_CELLS)}" in lines
    assert "judged no pad cell" in path.read_text()
    assert yosys_map.read_report(path, CORNER) == ((), False)


@pytest.mark.parametrize("change, message", [
    (cell_edit(INOUT_CELL, 'direction : "inout"', 'direction : "output"'),
     f"{INOUT_CELL} pin pad is output in the pad library; the design needs an inout"),
    (cell_edit(INPUT_CELL, 'pin (p2c) {\n      direction : "output"',
               'pin (p2c) {\n      direction : "input"'),
     "is used but has no driver"),
    (cell_edit(THREE_STATE_CELL, "pin (c2p_en)", "pin (c2p_enable)"), "c2p_en"),
])
def test_planted_library_faults_fail(tmp_path, change, message):
    library = library_of(tmp_path, PAD_CELLS, change)
    result  = yosys_map.yosys_map(CORNER, library, work_dir=tmp_path / "run")
    assert not result.passes
    assert result.result == "FAIL"
    assert any(message in problem for problem in result.problems), result.problems


@pytest.mark.parametrize("library", [GARBLED, CASES / "yosys" / "absent.lib"])
def test_garbled_or_absent_library_fails(tmp_path, library):
    result = yosys_map.yosys_map(CORNER, library, work_dir=tmp_path)
    assert not result.passes
    assert result.problems


def test_reader_gives_the_path_case_cells_and_pass(tmp_path):
    result = yosys_map.yosys_map(CORNER, SAMPLE, work_dir=tmp_path)
    path = yosys_map.write_report(result, tmp_path)
    verdict = yosys_map.read_report(path, CORNER)
    assert verdict.pads == SAMPLED
    assert verdict.passes


def test_reader_gives_a_failed_map(tmp_path):
    result = yosys_map.yosys_map(CORNER, INPUTS, cells=PADS, work_dir=tmp_path)
    path = yosys_map.write_report(result, tmp_path)
    assert yosys_map.read_report(path, CORNER) == (PADS, False)


def write_sealed(path, text):
    """A record written by hand, then sealed as its stage would."""
    path.write_text(text)
    seal(path)
    return path


def test_not_judged_names_the_gates_that_left_the_pads_out(tmp_path):
    folder = tmp_path / CORNER
    folder.mkdir()
    write_sealed(folder / "gates.csv", "cell,pin,gate,passes,figure,limit\n"
                                       f"{INPUT_CELL},pad,ac_check,True,x,y\n"
                                       f"{INPUT_CELL},pad,kit_median,False,x,y\n"
                                       f"{OUTPUT_CELL},c2p,path_check,False,x,y\n")
    reason = yosys_map.gate_reason(CORNER, PADS, tmp_path)
    assert f"{INPUT_CELL} missed kit_median;" in reason
    assert f"{OUTPUT_CELL} missed path_check" in reason
    assert "ac_check" not in reason
    write_sealed(folder / "gates.csv", "cell,pin,gate,passes\n"
                                       f"{INPUT_CELL},pad,kit_median,maybe\n")
    assert "garbled" in yosys_map.gate_reason(CORNER, PADS, tmp_path)
    write_sealed(folder / "gates.csv", "\n")
    assert "holds no row" in yosys_map.gate_reason(CORNER, PADS, tmp_path)
    write_sealed(folder / "gates.csv", "cell,pin,gate,passes\n"
                                       f"{INPUT_CELL},pad,kit_median,True\n")
    reason = yosys_map.gate_reason(CORNER, PADS, tmp_path)
    assert f"{INPUT_CELL} passed every gate; {OUTPUT_CELL} was not measured" in reason
    (folder / "gates.csv").unlink()
    assert "no gate record" in yosys_map.gate_reason(CORNER, PADS, tmp_path)


def test_not_judged_gives_the_gates_of_all_six_cells(tmp_path, monkeypatch):
    folder = tmp_path / CORNER
    folder.mkdir()
    write_sealed(folder / "gates.csv", "cell,pin,gate,passes\n" +
                 "".join(f"{cell},pad,kit_median,False\n" for cell in PAD_CELLS))
    note = yosys_map.no_pad_note(CORNER, set(), tmp_path)
    assert "(it holds no cell)" in note
    for cell in PAD_CELLS:
        assert f"{cell} missed kit_median" in note

    # the default proof folder is the build's
    monkeypatch.setenv(kit.BUILD_VARIABLE, str(tmp_path / "build"))
    assert f"no gate record {tmp_path / 'build' / 'proofs' / CORNER / 'gates.csv'}" \
        in yosys_map.no_pad_note(CORNER, set())
    (tmp_path / "build" / "proofs").mkdir(parents=True)
    folder.rename(tmp_path / "build" / "proofs" / CORNER)
    assert yosys_map.no_pad_note(CORNER, set()) == note


def test_command_line_not_judged_exits_zero(tmp_path, capsys):
    assert yosys_map.main(["--corner", CORNER, "--liberty", str(NO_PADS),
                           "--proofs", str(tmp_path)]) == 0
    out = capsys.readouterr().out
    path = tmp_path / CORNER / "yosys_map.txt"
    # one line; the note stands in the report file, whole
    assert out.splitlines() == [f"yosys_map: NOT JUDGED: no pad cell; "
                                f"{out.split('; ')[1]}; report {path}, whose note says why"]
    assert "cells mapped, 0 problem(s)" in out and "PASS" not in out
    assert yosys_map.read_report(path) == ((), False)
    note = yosys_map.read_summary(path).header["note"]
    assert "judged no pad cell" in note and all(cell in note for cell in PAD_CELLS)


def test_command_line_names_the_judged_cells(tmp_path, monkeypatch, capsys):
    # the default proof folder is the build's
    monkeypatch.setenv(kit.BUILD_VARIABLE, str(tmp_path))
    assert yosys_map.main(["--corner", CORNER, "--liberty", str(SAMPLE)]) == 0
    out = capsys.readouterr().out
    absent = ", ".join((STRONG_OUTPUT_CELL, INOUT_CELL, STRONG_INOUT_CELL))
    assert out.startswith(f"yosys_map: PASS on {', '.join(SAMPLED)}; not judged "
                          f"{absent}; ") and out.count("\n") == 1
    assert " cells mapped, 0 problem(s); report " in out
    path = tmp_path / "proofs" / CORNER / "yosys_map.txt"
    assert yosys_map.read_report(path) == (SAMPLED, True)
    assert (tmp_path / "proofs" / CORNER / "yosys_map" / "design.v").is_file()


# ---- report reader -----------------------------------------------------------

def sample_report(pads=PADS, problems=()):
    result = yosys_map.MapResult(corner=CORNER, liberty="pads.lib", passes=False,
                                 pads=pads, problems=list(problems),
                                 statistics="   Chip area: 1.0")
    return yosys_map.report_text(result)


def test_summary_reads_the_proofs_own_lines_and_leaves_yosys_out(tmp_path):
    result = yosys_map.MapResult(corner=CORNER, liberty="pads.lib", passes=False,
                                 pads=PADS, problems=["first problem", "second problem"],
                                 counts=Counter({"sg13g2_inv_1": 5, "sg13g2_dfrbpq_1": 8}),
                                 statistics="9. Printing statistics.\n\n=== top ===\n\n"
                                            "   Chip area: 1.0\n", note="a note " * 90)
    path = tmp_path / "yosys_map.txt"
    path.write_text(yosys_map.report_text(result))
    seal(path)
    found = yosys_map.read_summary(path, CORNER)
    assert found.counts == ((8, "sg13g2_dfrbpq_1"), (5, "sg13g2_inv_1"))
    assert found.problems == ("first problem", "second problem")
    assert found.result == yosys_map.FAIL and found.header["note"] == result.note
    assert found.header["pad cells"] == ", ".join(PADS)
    assert "Printing statistics" not in repr(found)


@pytest.mark.parametrize("title", ["cells of the mapped top module", "problems"])
def test_summary_of_a_report_without_a_block_fails(tmp_path, title):
    path = tmp_path / "yosys_map.txt"
    path.write_text(sample_report().replace(f"\n{title}\n", "\n"))
    seal(path)
    with pytest.raises(yosys_map.YosysMapError, match=f"has no {title!r} block"):
        yosys_map.read_summary(path)


@pytest.mark.parametrize("change, message", [
    ("no result",       "no result line"),
    ("unknown",         "unknown result"),
    ("not last",        "no result line"),
    ("no title",        "title"),
    ("no pad line",     "pad cells"),
    ("unknown pad",     "names pad cells"),
    ("no judged line",  "'not judged' line"),
    ("judged twice",    "names pad cells"),
    ("judged short",    "do not cover the 6 pad cells"),
    ("empty pass",      "result PASS with pad cells none"),
    ("judged none",     "NOT JUDGED: no pad cell with pad cells"),
    ("other corner",    "not typ_1p2V_3p3V_25C"),
    ("empty",           "title"),
])
def test_garbled_report_raises(tmp_path, change, message):
    text = sample_report()
    others = ", ".join(PAD_CELLS[2:])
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
        text = text.replace(INPUT_CELL, "sg13g2_IOPadVdd")
    elif change == "no judged line":
        text = text.replace(f"not judged   {others}\n", "")
    elif change == "judged twice":
        text = text.replace(f"not judged   {others}", f"not judged   {OUTPUT_CELL}, {others}")
    elif change == "judged short":
        text = text.replace(f"not judged   {others}", f"not judged   {STRONG_INOUT_CELL}")
    elif change == "empty pass":
        text = sample_report(pads=())
        text = text.replace("NOT JUDGED: no pad cell", "PASS")
    elif change == "judged none":
        text = text.replace("result       PASS", "result       NOT JUDGED: no pad cell")
    elif change == "other corner":
        text = text.replace(CORNER, "fast_1p65V_3p6V_m40C")
    elif change == "empty":
        text = ""
    path = write_sealed(tmp_path / "yosys_map.txt", text)
    with pytest.raises(yosys_map.YosysMapError, match=message):
        yosys_map.read_report(path, CORNER)


def test_reader_on_sample_texts_both_orders(tmp_path):
    path = write_sealed(tmp_path / "yosys_map.txt", sample_report(pads=(OUTPUT_CELL,
                                                                        INPUT_CELL)))
    assert yosys_map.read_report(path) == ((OUTPUT_CELL, INPUT_CELL), True)
    write_sealed(path, sample_report(pads=(INPUT_CELL,), problems=["lost"]))
    assert yosys_map.read_report(path) == ((INPUT_CELL,), False)
    write_sealed(path, sample_report(pads=(THREE_STATE_CELL, STRONG_INOUT_CELL)))
    assert yosys_map.read_report(path) == ((THREE_STATE_CELL, STRONG_INOUT_CELL), True)


def test_missing_report_raises(tmp_path):
    with pytest.raises(yosys_map.YosysMapError, match="not found"):
        yosys_map.read_report(tmp_path / "yosys_map.txt")


# ---- netlist checks ----------------------------------------------------------

def mapped_netlist(flip_flops=8):
    """Netlist of the six-cell design as mapped, pad pins on top port bits."""
    ports, cells, nets = {}, {}, {}
    directions = {"pad": "inout", "p2c": "output", "c2p": "input", "c2p_en": "input"}

    def bit(net):
        return nets.setdefault(net, len(nets) + 2)

    for site in yosys_map.SITES:
        role = yosys_map.PAD_ROLES[site.cell].pad
        ports[site.port] = {"direction": role, "bits": [bit(site.port)]}
        connections = {pin: [bit(net)] for pin, net in site.nets.items()}
        connections["pad"] = [bit(site.port)]
        cells[site.instance] = {"type": site.cell, "connections": connections,
                                "port_directions": {pin: directions[pin]
                                                    for pin in connections}}
    for index in range(flip_flops):
        cells[f"register{index}"] = {
            "type": FLIP_FLOP,
            "port_directions": {"CLK": "input", "RESET_B": "input", "D": "input",
                                "Q": "output"},
            "connections": {"CLK": [bit("clock")], "RESET_B": [bit("reset_n")],
                            "D": [bit(f"next[{index}]")], "Q": [bit(f"count[{index}]")]}}
    cells["step"] = {"type": "sg13g2_nand3_1",
                     "port_directions": {"A": "input", "B": "input", "C": "input",
                                         "Y": "output"},
                     "connections": {"A": [bit("enable")], "B": [bit("bus[0]")],
                                     "C": [bit("bus[1]")], "Y": [bit("step")]}}
    cells["drive"] = {"type": "sg13g2_inv_1",
                      "port_directions": {"A": "input", "Y": "output"},
                      "connections": {"A": [bit("enable")], "Y": [bit("drive")]}}
    modules = {"top": {"ports": ports, "cells": cells}}
    for cell in PAD_CELLS:
        modules[cell] = {"attributes": {"blackbox": TRUE},
                         "ports": {pin: {"direction": direction, "bits": [index + 2]}
                                   for index, (pin, direction) in
                                   enumerate(yosys_map.pin_directions(cell).items())}}
    return {"modules": modules}


def problems_of(tmp_path, netlist, pads=PAD_CELLS):
    path = tmp_path / "mapped.json"
    path.write_text(json.dumps(netlist))
    stdcell_cells = set(yosys_map.liberty_cells(stdcell()))
    problems, _ = mapped_checks(path, pads, set(PAD_CELLS), stdcell_cells,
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
    ("unmapped",        "unmapped $_AND_"),
    ("unknown",         "not in the stdcell library"),
    ("register",        "7 flip-flops"),
    ("lost pad",        "count_out3"),
    ("open box",        "not a black box"),
    ("inner pad",       "clock_in: pad pin is not a top port"),
    ("lost tri",        f"count_out6 ({THREE_STATE_CELL}) did not survive"),
    ("inout inner",     "bus_inout1: pad pin is not a top port"),
    ("inout on output", "bus_inout0: pad pin is on output top port bus_pad0, "
                        "not an inout one"),
    ("input on inout",  "clock_in: pad pin is on inout top port clock_pad, "
                        "not an input one"),
    ("enable tied",     "count_out6: c2p_en is tied to a constant"),
    ("enable open",     "bus_inout0: c2p_en is open"),
    ("read-back unread", "bus_inout1: p2c feeds no core cell"),
    ("box direction",   f"{INOUT_CELL} pin pad is output in the pad library; "
                        "the design needs an inout"),
    ("box pin absent",  f"{THREE_STATE_CELL} pin c2p_en is absent"),
    ("wrong cell",      f"bus_inout1 is a {INOUT_CELL}, not {STRONG_INOUT_CELL}"),
    ("extra pad",       "1 pad cells beyond the 12 the design holds: spare_out"),
])
def test_netlist_faults_are_caught(tmp_path, change, message):
    netlist = mapped_netlist(flip_flops=7 if change == "register" else 8)
    modules = netlist["modules"]
    top     = modules["top"]
    cells   = top["cells"]
    if change == "unmapped":
        cells["logic"] = {"type": "$_AND_", "connections": {}}
    elif change == "unknown":
        cells["logic"] = {"type": "sg13g2_made_up_1", "connections": {}}
    elif change == "lost pad":
        del cells["count_out3"]
    elif change == "open box":
        modules[OUTPUT_CELL] = {"attributes": {}}
    elif change == "inner pad":
        cells["clock_in"]["connections"]["pad"] = [999]
    elif change == "lost tri":
        del cells["count_out6"]
    elif change == "inout inner":
        cells["bus_inout1"]["connections"]["pad"] = [999]
    elif change == "inout on output":
        top["ports"]["bus_pad0"]["direction"] = "output"
    elif change == "input on inout":
        top["ports"]["clock_pad"]["direction"] = "inout"
    elif change == "enable tied":
        cells["count_out6"]["connections"]["c2p_en"] = ["1"]
    elif change == "enable open":
        del cells["bus_inout0"]["connections"]["c2p_en"]
    elif change == "read-back unread":
        del cells["step"]["connections"]["C"]
    elif change == "box direction":
        modules[INOUT_CELL]["ports"]["pad"]["direction"] = "output"
    elif change == "box pin absent":
        del modules[THREE_STATE_CELL]["ports"]["c2p_en"]
    elif change == "wrong cell":
        cells["bus_inout1"]["type"] = INOUT_CELL
    elif change == "extra pad":
        cells["spare_out"] = dict(cells["count_out6"])
    problems = problems_of(tmp_path, netlist)
    assert any(message in problem for problem in problems), problems


def test_subset_netlist_checks_only_its_cells(tmp_path):
    netlist = mapped_netlist()
    cells   = netlist["modules"]["top"]["cells"]
    for name in [site.instance for site in yosys_map.SITES
                 if site.cell not in (INPUT_CELL, THREE_STATE_CELL)]:
        del cells[name]
    assert problems_of(tmp_path, netlist, (INPUT_CELL, THREE_STATE_CELL)) == []
    problems = problems_of(tmp_path, netlist, (INPUT_CELL,))
    assert problems == ["1 pad cells beyond the 3 the design holds: count_out6"]


def test_garbled_netlist_fails(tmp_path):
    path = tmp_path / "mapped.json"
    path.write_text("{\"modules\": ")
    with pytest.raises(yosys_map.YosysMapError):
        mapped_checks(path, PADS, set(PADS), set(), set())
    path.write_text(json.dumps({"modules": {"top": {"cells": {}, "ports": []}}}))
    with pytest.raises(yosys_map.YosysMapError, match="garbled"):
        mapped_checks(path, PADS, set(PADS), set(), set())


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(yosys_map.YosysMapError, match="was not written"):
        mapped_checks(tmp_path / "mapped.json", PADS, set(PADS), set(), set())


# ---- command line ------------------------------------------------------------

def one_line(text):
    return len(text.strip().splitlines()) == 1 and "Traceback" not in text


def test_every_flag_has_a_help_text(monkeypatch):
    for action in parser_of(yosys_map, monkeypatch)._actions:
        assert action.help and action.help.strip(), action.option_strings


@pytest.mark.parametrize("cells, library", [
    (["nosuchcell"],               SAMPLE),
    ([STRONG_OUTPUT_CELL],         SAMPLE),
    ([OUTPUT_CELL],                INPUTS),
    ([INPUT_CELL, INPUT_CELL],     SAMPLE),
])
def test_refused_cells_leave_the_report_unchanged(tmp_path, capsys, cells, library):
    report = tmp_path / CORNER / "yosys_map.txt"
    report.parent.mkdir()
    earlier = b"Yosys map proof of an earlier run\r\n\x00 kept as it was\n"
    report.write_bytes(earlier)
    status = yosys_map.main(["--corner", CORNER, "--liberty", str(library),
                             "--proofs", str(tmp_path), "--cells", *cells])
    err = capsys.readouterr().err
    assert status != 0
    assert one_line(err) and "--cells" in err
    assert report.read_bytes() == earlier
    assert sorted(path.name for path in report.parent.iterdir()) == ["yosys_map.txt"]


def test_yosys_missing_from_path(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    status = yosys_map.main(["--corner", CORNER, "--liberty", str(SAMPLE),
                             "--proofs", str(tmp_path / "proofs")])
    err = capsys.readouterr().err
    assert status != 0
    assert one_line(err) and "(yosys) is not on PATH" in err
    assert not (tmp_path / "proofs").exists()


@pytest.mark.parametrize("arguments, message", [
    (["--corner", "",                "--liberty", str(SAMPLE)], "unknown corner ''"),
    (["--corner", " " + CORNER,      "--liberty", str(SAMPLE)], f"unknown corner ' {CORNER}'"),
    (["--corner", "typ_1p2V_3p3V",   "--liberty", str(SAMPLE)], "unknown corner"),
    (["--corner", CORNER], "--liberty"),
    (["--corner", CORNER, "--liberty", str(CASES / "yosys" / "absent.lib")], "not found"),
    (["--corner", CORNER, "--liberty", str(CASES / "yosys")], "is not a file"),
])
def test_bad_command_lines_end_in_one_line(tmp_path, capsys, arguments, message):
    status = yosys_map.main(arguments + ["--proofs", str(tmp_path / "proofs")])
    captured = capsys.readouterr()
    assert status != 0
    assert one_line(captured.err) and message in captured.err
    assert captured.out == ""
    assert not (tmp_path / "proofs").exists()
