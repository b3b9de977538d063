# ------------------------------------------------------------------------------
# test_path_check.py         path check gate, parser and runs
# ------------------------------------------------------------------------------

import dataclasses
import math
import re
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest

from clampcap.method import characterise, decks, kit, runner, staging
from clampcap.liberty import writer as liberty_writer
from clampcap.proofs import path_check
from clampcap.proofs.path_check import (PathCheckError, check_loads, error_pct,
                                        expected_loads, measure_edge, parse_report,
                                        within_limit)
from command_line import parser_of
from sealed import seal

# report_dcalc.txt is OpenSTA 3.1's output of the path check script on
# pads.lib, whose c2p ranges of sg13g2_IOPadOut4mA are made-up test values:
# rise (0.010, 0.040) pF and fall (0.020, 0.030) pF; its
# sg13g2_IOPadTriOut16mA ranges are made up too. garbled.txt holds one delay
# with a letter in it; truncated.txt stops inside the max analysis.
CASES    = Path(__file__).resolve().parent / "cases" / "path"
PADS     = CASES / "pads.lib"
REVERSED = CASES / "reversed.lib"
CORNER   = kit.DEFAULT_CORNER
TYPICAL  = kit.corner(CORNER)

# captured report, ps and fF
CAPTURED = {("min", "rise"): (110.521398, 52.783281,  10.0),
            ("min", "fall"): (134.464249, 70.811428,  20.0),
            ("max", "rise"): (196.601763, 170.828685, 40.0),
            ("max", "fall"): (157.861024, 100.000232, 30.0)}
FLOAT     = 1e-6          # relative, OpenSTA keeps single precision
WRITTEN   = 2e-5          # relative, the writer keeps six digits
TEST_LOADS = {("min", "rise"): 10.0, ("min", "fall"): 20.0,
              ("max", "rise"): 40.0, ("max", "fall"): 30.0}

# ngspice delays of the design review's own check run
REVIEW_NGSPICE_PS = {"rise": 145.6, "fall": 140.5}
REVIEW_TOLERANCE  = 0.02
DRIVER_BOUND_PCT  = 25.0            # catches a factor of 2 on the driver
SLEW_BOUND_PS     = (10.0, 2000.0)  # catches a slew left in another unit


def c2p_records(corner=CORNER):
    return pd.DataFrame([dict(corner=corner, cell="sg13g2_IOPadOut4mA", pin="c2p",
                              pin_class="core data")])


def enable_records(corner=CORNER):
    return pd.DataFrame([dict(corner=corner, cell="sg13g2_IOPadTriOut16mA", pin="c2p_en",
                              pin_class="core enable")])


def table_pin(cell, pin):
    return path_check.table_pin(cell, pin, kit.load_pins())


def pad_records(corner=CORNER):
    return pd.DataFrame([dict(corner=corner, cell="sg13g2_IOPadIn", pin="pad",
                              pin_class="pad input")])


def captured():
    return (CASES / "report_dcalc.txt").read_text()


def one_line(text):
    return len(text.strip().splitlines()) == 1 and "Traceback" not in text


def records_folder(folder, records, corner=CORNER):
    """A records folder holding these records as CORNER/summary.csv."""
    (folder / corner).mkdir(parents=True, exist_ok=True)
    records.to_csv(folder / corner / "summary.csv", index=False)
    seal(folder / corner / "summary.csv")
    return folder


# ---- gate --------------------------------------------------------------------

def test_gate_limit_just_past_ten_percent_both_sides():
    assert within_limit(error_pct(109.99, 100.0))
    assert not within_limit(error_pct(110.01, 100.0))
    assert within_limit(error_pct(90.01, 100.0))
    assert not within_limit(error_pct(89.99, 100.0))


def test_error_sign_both_orders():
    assert error_pct(110.0, 100.0) == pytest.approx(10.0, rel=1e-12)
    assert error_pct(100.0, 110.0) == pytest.approx(-100.0 / 11.0, rel=1e-12)


def test_gate_refuses_a_missing_figure():
    with pytest.raises(PathCheckError):
        error_pct(100.0, 0.0)
    with pytest.raises(PathCheckError):
        error_pct(math.nan, 100.0)
    with pytest.raises(PathCheckError):
        within_limit(math.nan)


# ---- report parser -----------------------------------------------------------

def test_parser_reads_the_captured_report():
    report = parse_report(captured())
    for (analysis, edge), (delay, slew, load) in CAPTURED.items():
        arc = report[analysis][edge]
        assert arc.edge == edge
        assert arc.delay_ps == pytest.approx(delay, rel=1e-9)
        assert arc.slew_ps  == pytest.approx(slew,  rel=1e-9)
        assert arc.load_ff  == pytest.approx(load,  rel=FLOAT)


def test_parser_scales_by_the_reported_units():
    # the transition is read in the same unit, so 0.1 ps
    report = parse_report(captured().replace(" time 1ns", " time 1ps"), transition=1e-4)
    assert report["min"]["rise"].delay_ps == pytest.approx(0.110521398, rel=1e-9)
    report = parse_report(captured().replace(" capacitance 1pF", " capacitance 1fF"))
    assert report["max"]["rise"].load_ff == pytest.approx(0.040, rel=FLOAT)


def in_seconds(text):
    """The captured report with its time unit and every time figure in seconds."""
    def figure(match):
        return f"{match.group(1)} = {float(match.group(2)) * 1e-9:.9e}"

    def row(match):
        return " ".join(f"{float(word) * 1e-9:.9e}" if word != "|" else word
                        for word in match.group(0).split())

    text = text.replace(" time 1ns\n", " time 1s\n")
    text = re.sub(r"^(.*?(?:Table value|Delay|Slew|Driver waveform slew"
                  r"|input_net_transition)) = (\S+)$", figure, text, flags=re.M)
    return re.sub(r"^\d\S* \|.*$", row, text, flags=re.M)


def test_parser_reads_a_report_in_seconds():
    seconds = parse_report(in_seconds(captured()))
    for (analysis, edge), (delay, slew, load) in CAPTURED.items():
        arc = seconds[analysis][edge]
        assert arc.delay_ps == pytest.approx(delay, rel=1e-9)
        assert arc.slew_ps  == pytest.approx(slew,  rel=1e-9)
        assert arc.load_ff  == pytest.approx(load,  rel=FLOAT)


def test_parser_fails_a_section_printed_twice():
    head, tail = captured().split("==== end")
    section = head[head.index("==== report_dcalc max"):]
    with pytest.raises(PathCheckError, match="section report_dcalc max twice"):
        parse_report(head + section + "==== end" + tail)


@pytest.mark.parametrize("name", ["garbled.txt", "truncated.txt"])
def test_parser_fails_a_garbled_or_truncated_report(name):
    with pytest.raises(PathCheckError):
        parse_report((CASES / name).read_text())


def test_parser_fails_a_missing_arc():
    text = captured()
    head, tail = text.split("==== report_dcalc max")
    arc = tail.index("A v -> X v")
    end = tail.index("==== end")
    with pytest.raises(PathCheckError, match="no fall arc"):
        parse_report(head + "==== report_dcalc max" + tail[:arc] + tail[end:])


def test_parser_fails_a_missing_unit_or_other_transition():
    with pytest.raises(PathCheckError):
        parse_report(captured().replace(" time 1ns\n", ""))
    with pytest.raises(PathCheckError, match="input_net_transition"):
        parse_report(captured(), transition=0.2)


# ---- range ends and analyses -------------------------------------------------

def test_least_end_for_min_and_greatest_for_max():
    loads = expected_loads({"rise": (10.0, 40.0), "fall": (20.0, 30.0)})
    assert loads == TEST_LOADS


def test_reversed_range_ends_fail():
    with pytest.raises(PathCheckError, match="reversed"):
        expected_loads({"rise": (40.0, 10.0), "fall": (20.0, 30.0)})


def test_swapped_analyses_or_edges_are_caught():
    report = parse_report(captured())
    check_loads(report, TEST_LOADS, "captured")
    swapped = {"min": report["max"], "max": report["min"]}
    with pytest.raises(PathCheckError, match="min analysis"):
        check_loads(swapped, TEST_LOADS, "swapped analyses")
    edges = {analysis: {"rise": arcs["fall"], "fall": arcs["rise"]}
             for analysis, arcs in report.items()}
    with pytest.raises(PathCheckError):
        check_loads(edges, TEST_LOADS, "swapped edges")


def test_opensta_takes_the_first_end_of_a_reversed_range(tmp_path):
    pins = path_check.cell_pins(REVERSED, "sg13g2_IOPadOut4mA")
    text = path_check.run_sta(tmp_path, "reversed", kit.stdcell_liberty(TYPICAL), REVERSED,
                              path_check.path_verilog("sg13g2_IOPadOut4mA", "c2p", pins),
                              "top")
    report = parse_report(text)
    assert report["min"]["rise"].load_ff == pytest.approx(40.0, rel=FLOAT)
    with pytest.raises(PathCheckError, match="min analysis rise"):
        check_loads(report, TEST_LOADS, "reversed")
    with pytest.raises(PathCheckError, match="reversed"):
        path_check.path_check(TYPICAL, REVERSED, c2p_records(), work_dir=tmp_path)


def test_opensta_failure_fails(tmp_path):
    garbled = tmp_path / "garbled.lib"
    garbled.write_text(PADS.read_text().replace("cell (sg13g2_IOPadIn) {", "cell (", 1))
    with pytest.raises(PathCheckError):
        path_check.run_sta(tmp_path, "garbled", kit.stdcell_liberty(TYPICAL), garbled,
                           path_check.ideal_verilog(), "ideal")
    with pytest.raises(PathCheckError, match="not found"):
        path_check.path_check(TYPICAL, tmp_path / "absent.lib", c2p_records(),
                              work_dir=tmp_path)


def test_command_line_fails_without_its_library(tmp_path):
    absent = str(tmp_path / "absent.lib")
    assert path_check.main(["--corner", CORNER, "--liberty", absent]) == 1


def test_records_without_a_core_pin_give_no_row(tmp_path, capsys):
    records = pad_records()
    frame = path_check.path_check(TYPICAL, PADS, records, work_dir=tmp_path)
    assert frame.empty
    assert list(frame.columns) == list(path_check.COLUMNS)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("change, message", [
    ("other corner",  "no row at typ_1p2V_3p3V_25C"),
    ("unknown class", "unknown pin class core datum"),
    ("blank class",   "unknown pin class core datum, nan"),
    ("no class",      "lacks column pin_class"),
    ("empty",         "no row at"),
])
def test_records_of_another_corner_or_a_garbled_class_fail(tmp_path, change, message):
    records = c2p_records()
    if change == "other corner":
        records = c2p_records("fast_1p65V_3p6V_m40C")
    elif change == "unknown class":
        records = records.assign(pin_class="core datum")
    elif change == "blank class":
        records = pd.concat([records.assign(pin_class="core datum"),
                             records.assign(pin_class=np.nan)])
    elif change == "no class":
        records = records.drop(columns="pin_class")
    elif change == "empty":
        records = records.iloc[0:0]
    with pytest.raises(PathCheckError, match=message):
        path_check.path_check(TYPICAL, PADS, records, work_dir=tmp_path)


def test_an_input_left_floating_fails(tmp_path):
    enable = '    pin (c2p_en) {\n      direction : "input";\n    }\n    pin (c2p) {'
    library = tmp_path / "enable.lib"
    library.write_text(PADS.read_text().replace("    pin (c2p) {", enable, 1))
    pin = table_pin("sg13g2_IOPadOut4mA", "c2p")
    with pytest.raises(PathCheckError, match="c2p_en is not held"):
        path_check.prepare_pin(pin, kit.corner(CORNER), library, {})


@pytest.mark.parametrize("state, message", [
    ({"c2p": 0, "pad": 0}, "holds pad, which is not another input"),
    ({"c2p": 1, "c2p_en": 0}, "holds c2p_en, which is not another input"),
])
def test_a_state_that_holds_a_foreign_pin_fails(state, message):
    pin = dataclasses.replace(table_pin("sg13g2_IOPadTriOut16mA", "c2p_en"),
                              states=({"c2p": 0}, state))
    with pytest.raises(PathCheckError, match=message):
        path_check.prepare_pin(pin, kit.corner(CORNER), PADS, {})


def test_a_pin_without_ranges_or_table_row_fails(tmp_path):
    library = tmp_path / "no_enable.lib"
    text = PADS.read_text()
    head, tail = text.split("    pin (c2p_en) {\n", 1)
    library.write_text(head + "    pin (c2p_en) {\n      direction : \"input\";\n    }\n"
                       + tail.split("    }\n", 1)[1])
    with pytest.raises(PathCheckError, match="c2p_en"):
        path_check.path_check(TYPICAL, library, enable_records(), work_dir=tmp_path)
    records = enable_records().assign(cell="sg13g2_IOPadIn")
    with pytest.raises(PathCheckError, match="pin table holds 0 rows"):
        path_check.path_check(TYPICAL, PADS, records, work_dir=tmp_path)


def test_pad_input_threshold_other_than_the_buffer_output_fails(tmp_path):
    library = tmp_path / "threshold.lib"
    library.write_text(PADS.read_text().replace("input_threshold_pct_rise : 50;",
                                                "input_threshold_pct_rise : 40;"))
    values = path_check.library_thresholds(kit.stdcell_liberty(kit.corner(CORNER)))
    path_check.check_pin_thresholds(values, PADS)
    with pytest.raises(PathCheckError, match="input_threshold_pct_rise 40"):
        path_check.check_pin_thresholds(values, library)


def test_command_line_without_a_core_pin_writes_the_header(tmp_path, capsys):
    records = records_folder(tmp_path / "records", pad_records())
    assert path_check.main(["--corner", CORNER, "--liberty", str(PADS),
                            "--records", str(records),
                            "--proofs", str(tmp_path / "proofs")]) == 0
    out = capsys.readouterr().out
    assert "judged no pin" in out and "no core pin" in out
    record = tmp_path / "proofs" / CORNER / "path_check.csv"
    assert record.read_text() == ",".join(path_check.COLUMNS) + "\n"


def test_sta_missing_from_path(tmp_path, monkeypatch, capsys):
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PATH", str(empty))
    records = records_folder(tmp_path / "records", c2p_records())
    status = path_check.main(["--corner", CORNER, "--liberty", str(PADS),
                              "--records", str(records),
                              "--proofs", str(tmp_path / "proofs")])
    err = capsys.readouterr().err
    assert status != 0
    assert one_line(err) and "(sta) is not on PATH" in err
    assert not (tmp_path / "proofs").exists()


def test_every_flag_has_a_help_text(monkeypatch):
    for action in parser_of(path_check, monkeypatch)._actions:
        assert action.help and action.help.strip(), action.option_strings


@pytest.mark.parametrize("change, message", [
    ("empty corner",     "unknown corner ''"),
    ("spaced corner",    f"unknown corner '{CORNER} '"),
    ("unknown corner",   "unknown corner"),
    ("no liberty",       "--liberty"),
    ("absent liberty",   "not found"),
    ("folder liberty",   "is not a file"),
    ("absent records",   "not found"),
    ("summary records",  "not found"),
    ("folder records",   "is not a file"),
    ("default records",  f"build/records/{CORNER}/summary.csv not found"),
    ("binary records",   "does not read"),
    ("garbled records",  "lacks column corner"),
])
def test_bad_command_lines_end_in_one_line(tmp_path, monkeypatch, capsys, change,
                                           message):
    monkeypatch.setenv(kit.BUILD_VARIABLE, str(tmp_path / "build"))
    records = records_folder(tmp_path / "records", c2p_records())
    summary = records / CORNER / "summary.csv"
    proofs  = ["--proofs", str(tmp_path / "proofs")]
    corner, liberty = CORNER, str(PADS)
    arguments = None
    if change == "empty corner":
        corner = ""
    elif change == "spaced corner":
        corner = CORNER + " "
    elif change == "unknown corner":
        corner = "typ_1p2V_3p3V"
    elif change == "no liberty":
        arguments = ["--corner", CORNER, "--records", str(records)] + proofs
    elif change == "absent liberty":
        liberty = str(tmp_path / "absent.lib")
    elif change == "folder liberty":
        liberty = str(tmp_path)
    elif change == "absent records":
        records = tmp_path / "absent"
    elif change == "summary records":
        # the summary file where its folder belongs
        records = summary
    elif change == "folder records":
        summary.unlink()
        summary.mkdir()
    elif change == "default records":
        arguments = ["--corner", CORNER, "--liberty", liberty] + proofs
    elif change == "binary records":
        summary.write_bytes(b"\x89PNG\r\n\x1a\n\x00\x00\x00\rIHDR\n")
        seal(summary)
    elif change == "garbled records":
        summary.write_text("cell;pin;pin_class\nsg13g2_IOPadOut4mA;c2p;core data\n")
        seal(summary)
    if arguments is None:
        arguments = ["--corner", corner, "--liberty", liberty,
                     "--records", str(records)] + proofs
    status = path_check.main(arguments)
    captured = capsys.readouterr()
    assert status != 0
    assert one_line(captured.err) and message in captured.err
    assert captured.out == ""
    assert not (tmp_path / "proofs").exists()
    assert not (tmp_path / "build" / "proofs").exists()


# ---- workers -----------------------------------------------------------------

@pytest.mark.parametrize("jobs", [0, -1, 1.5, True, "2"])
def test_workers_refused_by_the_function(tmp_path, jobs):
    with pytest.raises(runner.RunError, match="at least one is needed"):
        path_check.path_check(TYPICAL, PADS, c2p_records(), work_dir=tmp_path, jobs=jobs)


@pytest.mark.parametrize("jobs, message", [("0", "at least one is needed"),
                                           ("two", "not a whole number")])
def test_bad_worker_count_ends_in_one_line(tmp_path, capsys, jobs, message):
    status = path_check.main(["--corner", CORNER, "--liberty", str(PADS), "--jobs", jobs,
                              "--proofs", str(tmp_path / "proofs")])
    err = capsys.readouterr().err
    assert status != 0
    assert one_line(err) and message in err
    assert not (tmp_path / "proofs").exists()


# ---- completion order --------------------------------------------------------

def arcs(delay_ps, load_ff):
    return {edge: path_check.Arc(edge, delay_ps + step, 50.0, load_ff + step)
            for step, edge in enumerate(path_check.EDGES)}


def fake_results(target):
    """Unequal made-up figures for each run of one pin."""
    pin, order = target.pin, sorted(target.loads)
    results = {("ideal", pin.cell, pin.pin, ""): {"min": arcs(100.0, 10.0),
                                                  "max": arcs(120.0, 30.0)}}
    for number, state in enumerate(pin.states):
        label = kit.state_label(state)
        results[("sta", pin.cell, pin.pin, label)] = {"min": arcs(101.0, 10.0),
                                                      "max": arcs(121.0, 30.0)}
        delays = {(pin.pin, edge): (105.0 + 7 * number + step, 60.0)
                  for step, edge in enumerate(path_check.EDGES)}
        delays.update({(f"ideal{order.index(key)}", key[1]): (99.0 + index, 55.0)
                       for index, key in enumerate(order)})
        results[("deck", pin.cell, pin.pin, label)] = (
            SimpleNamespace(key=f"{number:x}" * 64, cached=False, seconds=1.0), delays)
    return results


def test_rows_in_a_fixed_order_for_two_completion_orders():
    loads   = path_check.expected_loads({"rise": (15.0, 35.0), "fall": (25.0, 30.0)})
    targets = [path_check.Target(table_pin("sg13g2_IOPadTriOut16mA", pin), loads, "", {})
               for pin in ("c2p_en", "c2p")]
    values  = {**fake_results(targets[0]), **fake_results(targets[1])}
    order   = sorted(values)
    frames  = []
    for completion, given in ((order, targets), (order[::-1], targets[::-1])):
        # results as a pool would hand them over, in the order the runs finished
        results = {key: values[key] for key in completion}
        assert list(results) == completion
        frames.append(path_check.path_rows(TYPICAL, given, results))
    pd.testing.assert_frame_equal(frames[0], frames[1])
    assert [(row.pin, row.state, row.analysis, row.edge)
            for row in frames[0].itertuples()] == [
        (pin, f"{other}={level}", analysis, edge)
        for pin, other in (("c2p", "c2p_en"), ("c2p_en", "c2p")) for level in (0, 1)
        for analysis in ("min", "max") for edge in ("rise", "fall")]
    enable = frames[0][frames[0]["pin"] == "c2p_en"]
    assert list(enable["ngspice_ps"][:2]) == [105.0, 106.0]
    assert list(enable["ngspice_ps"][4:6]) == [112.0, 113.0]


def test_progress_of_a_run(tmp_path, capsys):
    path_check.path_check(TYPICAL, PADS, c2p_records(), work_dir=tmp_path)
    lines = [line for line in capsys.readouterr().out.splitlines()
             if line.startswith("path_check:")]
    assert len(lines) == 1
    assert re.fullmatch(r"path_check: 1/1 path_sg13g2_IOPadOut4mA_c2p_none_"
                        + CORNER + r" (\d+\.\d\d s|cached)", lines[0]), lines


# ---- held pins ---------------------------------------------------------------

@pytest.mark.parametrize("cell, pin, state, level", [
    ("sg13g2_IOPadTriOut16mA", "c2p_en", {"c2p": 1}, "1.2"),
    ("sg13g2_IOPadTriOut16mA", "c2p_en", {"c2p": 0}, "0"),
    ("sg13g2_IOPadInOut30mA",  "c2p",    {"c2p_en": 1}, "1.2"),
])
def test_path_deck_holds_the_other_pin_and_the_pad(cell, pin, state, level):
    entry = table_pin(cell, pin)
    other = next(iter(state))
    deck = path_check.path_deck(entry, state, kit.corner(CORNER), [10.0, 20.0],
                                slew_pct=(20.0, 80.0))
    lines = [line.split() for line in deck.text.splitlines()]
    assert ["vheld_" + other, other, "0", level] in lines
    assert ["xdriver", pin, "a", "vdd", "vss", "sg13g2_buf_1"] in lines
    assert ["rpadhold", "pad", "iovss", "1e+06"] in lines
    cell_line = next(line for line in lines if line[:1] == ["xcell"])
    assert pin in cell_line and other in cell_line and cell_line[-1] == cell
    write = next(line for line in lines if line[:1] == ["write"])
    assert write[2:5] == ["v(a)", f"v({pin})", f"v({other})"]
    extra = deck.outputs[0].extra
    assert extra["pin"] == pin and extra["held"] == {other: float(level)}


def test_a_held_pin_that_moves_or_is_missing_fails():
    level = 1.2
    still = np.full(5, level)
    path_check.check_held({"c2p": still}, {"c2p": level})
    with pytest.raises(PathCheckError, match="leaves 1.2 V by 0.001"):
        path_check.check_held({"c2p": still - np.array([0, 0, 1e-3, 0, 0])},
                              {"c2p": level})
    with pytest.raises(PathCheckError, match="not in the raw file"):
        path_check.check_held({}, {"c2p": level})
    with pytest.raises(PathCheckError, match="no finite voltage"):
        path_check.check_held({"c2p": np.array([level, math.nan])}, {"c2p": level})
    output = SimpleNamespace(extra=dict(pin="c2p_en"))
    with pytest.raises(PathCheckError, match="drives c2p_en, not c2p"):
        path_check.measure_path("absent.raw", output, "c2p", kit.corner(CORNER), {})


def test_delay_check_reads_the_pin_of_each_output(tmp_path):
    check = path_check.delay_check(TYPICAL, {})
    unnamed = decks.Output("path.raw", "tran", extra={})
    with pytest.raises(runner.RunError, match="deck path_probe: path.raw: 'pin'"):
        check(decks.Deck("path_probe", "", [unnamed], repaired=True), tmp_path)
    named = decks.Output("path.raw", "tran", extra=dict(pin="c2p"))
    with pytest.raises(runner.RunError, match="deck path_probe: path.raw: .*not found"):
        check(decks.Deck("path_probe", "", [named], repaired=True), tmp_path)


# ---- thresholds and delays ---------------------------------------------------

def test_stdcell_thresholds_from_its_header():
    values = path_check.library_thresholds(kit.stdcell_liberty(kit.corner(CORNER)))
    assert path_check.edge_thresholds(values, "rise") == (50.0, 50.0, 20.0, 80.0)
    assert path_check.edge_thresholds(values, "fall") == (50.0, 50.0, 20.0, 80.0)
    with pytest.raises(PathCheckError):
        path_check.library_thresholds(CASES / "report_dcalc.txt")


def test_delay_and_slew_against_a_hand_calculation():
    # input ramp over 125 ps, output ramp over 200 ps starting 90 ps later:
    # 50 % to 50 % is 90 + 100 - 62.5 = 127.5 ps, 20 to 80 % is 120 ps
    time   = np.arange(0, 3001) * 1e-12
    low, high = 0.0, 1.2
    source = np.interp(time, [1e-9, 1.125e-9], [low, high])
    target = np.interp(time, [1.09e-9, 1.29e-9], [low, high])
    thresholds = (50.0, 50.0, 20.0, 80.0)
    delay, slew = measure_edge(time, source, target, low, high, "rise", 0.0, 3e-9,
                               thresholds)
    assert delay == pytest.approx(127.5e-12, rel=1e-9, abs=0)
    assert slew  == pytest.approx(120e-12,   rel=1e-9, abs=0)
    delay, slew = measure_edge(time, high - source, high - target, low, high, "fall",
                               0.0, 3e-9, thresholds)
    assert delay == pytest.approx(127.5e-12, rel=1e-9, abs=0)
    with pytest.raises(PathCheckError, match="never crosses"):
        measure_edge(time, source, target, low, high, "fall", 0.0, 3e-9, thresholds)


# ---- hand check on ideal loads -----------------------------------------------

def test_ideal_loads_on_the_test_library(tmp_path):
    frame = path_check.path_check(TYPICAL, PADS, c2p_records(), work_dir=tmp_path)
    assert len(frame) == 4
    rows = {(row.analysis, row.edge): row for row in frame.itertuples()}
    for key, load in TEST_LOADS.items():
        row = rows[key]
        assert row.ideal_load_ff == pytest.approx(load, rel=FLOAT)
        assert row.sta_ps == pytest.approx(CAPTURED[key][0], rel=1e-9)
        assert row.sta_ideal_ps == pytest.approx(row.sta_ps, abs=0.01)
        assert abs(row.driver_error_pct) < DRIVER_BOUND_PCT
        assert row.passes == (abs(row.error_pct) <= path_check.LIMIT_PCT)
    for edge in ("rise", "fall"):
        least, most = rows[("min", edge)], rows[("max", edge)]
        assert most.sta_ps > least.sta_ps
        assert most.ngspice_ideal_ps > least.ngspice_ideal_ps
        assert most.ngspice_ps == least.ngspice_ps


# ---- two-state pin -----------------------------------------------------------

def test_two_state_enable_pin_gives_rows_per_state(tmp_path, capsys):
    frame = path_check.path_check(TYPICAL, PADS, enable_records(), work_dir=tmp_path,
                                  jobs=2)
    lines = [line for line in capsys.readouterr().out.splitlines()
             if line.startswith("path_check:")]
    assert len(lines) == 2
    assert sorted(line.split()[2] for line in lines) == [
        f"path_sg13g2_IOPadTriOut16mA_c2p_en_c2p{level}_{CORNER}" for level in (0, 1)]
    assert list(frame["state"]) == ["c2p=0"] * 4 + ["c2p=1"] * 4
    assert set(frame["pin"]) == {"c2p_en"}
    rows = {(row.state, row.analysis, row.edge): row for row in frame.itertuples()}
    loads = {("min", "rise"): 15.0, ("min", "fall"): 25.0,
             ("max", "rise"): 35.0, ("max", "fall"): 30.0}
    for (state, analysis, edge), row in rows.items():
        assert row.ideal_load_ff == pytest.approx(loads[(analysis, edge)], rel=WRITTEN)
        assert abs(row.driver_error_pct) < DRIVER_BOUND_PCT
        assert row.passes == (abs(row.error_pct) <= path_check.LIMIT_PCT)
        # one range per pin in the library, so OpenSTA gives each state alike
        other = rows[("c2p=1" if state == "c2p=0" else "c2p=0", analysis, edge)]
        assert row.sta_ps == pytest.approx(other.sta_ps, rel=1e-9)
    assert frame.groupby("state")["deck_hash"].nunique().tolist() == [1, 1]
    assert frame["deck_hash"].nunique() == 2
    for sta in tmp_path.glob("sta_*.tcl"):
        level = re.search(r"_c2p(\d)_", sta.name).group(1)
        assert f"set cases           [list {{c2p {level}}}]" in sta.read_text()
    assert len(list(tmp_path.glob("sta_*.tcl"))) == 2


# ---- real sample -------------------------------------------------------------

def test_real_sample_end_to_end(tmp_path):
    staging.stage()
    pins = characterise.select_pins(sample=True)
    ramps, summary, selection, _ = characterise.characterise(TYPICAL, pins)
    records = characterise.write_records(CORNER, ramps, summary, selection,
                                         tmp_path / "records").parent
    header = liberty_writer.write_header(CORNER, tmp_path / "header.lib")
    cells  = [liberty_writer.write_cell(CORNER, cell, summary, tmp_path / f"{cell}.lib")
              for cell in sorted(set(summary["cell"]))]
    library = liberty_writer.merge(header, cells, tmp_path / "clampcap.lib")

    frame = path_check.path_check(TYPICAL, library, summary, work_dir=tmp_path / "sta")
    core  = summary[summary["pin_class"].isin(path_check.CORE_CLASSES)]
    assert len(frame) == 4 * len(core)
    record = summary.set_index(["cell", "pin"]).loc[("sg13g2_IOPadOut4mA", "c2p")]
    for row in frame[frame["pin"] == "c2p"].itertuples():
        written = record[f"{row.edge}_{row.analysis}_ff"]
        assert row.ideal_load_ff == pytest.approx(written, rel=WRITTEN)
        assert abs(row.driver_error_pct) < DRIVER_BOUND_PCT
        # the driver ramp follows sg13g2_stdcell's 20 to 80 % slew, slower than the
        # 10 to 90 % ramp of the review's check run
        assert row.ngspice_ps > REVIEW_NGSPICE_PS[row.edge] * (1 + REVIEW_TOLERANCE)
        assert SLEW_BOUND_PS[0] < row.ngspice_slew_ps < SLEW_BOUND_PS[1]

    path = path_check.write_record(frame, CORNER, tmp_path, records)
    back = pd.read_csv(path)
    assert list(back.columns) == list(path_check.COLUMNS)
    assert len(back) == len(frame)


def test_review_check_run_reproduced_with_its_ramp():
    # second simulation: the design review's check run drove c2p with a 0.1 ns
    # ramp taken 10 to 90 % and measured 145.6 ps rise and 140.5 ps fall
    corner = kit.corner(CORNER)
    staging.stage()
    pin = [p for p in kit.load_pins() if p.key == "sg13g2_IOPadOut4mA/c2p"][0]
    thresholds = path_check.library_thresholds(kit.stdcell_liberty(corner))
    deck = path_check.path_deck(pin, {}, corner, [30.0], slew_pct=(10.0, 90.0))
    result = runner.run(deck, path_check.delay_check(corner, thresholds))
    delays = path_check.measure_path(result.raw(deck.outputs[0].raw), deck.outputs[0],
                                     pin.pin, corner, thresholds)
    assert path_check.driver_slew_pct(thresholds) == (20.0, 80.0)
    for edge in ("rise", "fall"):
        assert delays[(pin.pin, edge)][0] == pytest.approx(REVIEW_NGSPICE_PS[edge],
                                                           rel=REVIEW_TOLERANCE)
