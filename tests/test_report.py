# ------------------------------------------------------------------------------
# test_report.py             corner report and the record reader
# ------------------------------------------------------------------------------

import re

import pandas as pd
import pytest

from clampcap.method import kit, records
from clampcap.proofs import ac_compare
from clampcap.verdict import gates, report
from sealed import seal, seal_folder


def test_missing_record_fails(tmp_path):
    with pytest.raises(report.ReportError, match="ramp record missing"):
        report.build_report("typ_1p2V_3p3V_25C", tmp_path / "records", tmp_path / "proofs")


def test_missing_report_column_fails():
    with pytest.raises(report.ReportError, match="columns missing: passes"):
        report.table(pd.DataFrame(dict(cell=["x"])), ["cell", "passes"])


def test_section_gives_number_title_rule_sentences_and_body():
    assert report.section(3, "Title", "One sentence.", "body") \
        == "3. Title\n" + "-" * 78 + "\nOne sentence.\n\nbody\n"


def test_hash_of_digits_stays_text(tmp_path):
    path = tmp_path / "summary.csv"
    path.write_text("cell,deck_hash\nx,0123456789012345\n")
    seal(path)
    frame, source = records.read_frame(path, "summary")
    assert frame["deck_hash"].iloc[0] == "0123456789012345" and source == str(path)


def test_garbled_or_missing_record_fails(tmp_path):
    path = tmp_path / "garbled.csv"
    path.write_text('cell,deck_hash\n"x,1\n')
    seal(path)
    with pytest.raises(ValueError):
        records.read_frame(tmp_path / "none.csv", "summary")
    with pytest.raises(KeyError):
        records.read_frame(path, "summary", KeyError)


# ---- whole report on made-up records -----------------------------------------

CORNER    = "typ_1p2V_3p3V_25C"
ENABLED   = ("sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA")
# tracking figures of a core pin's bias point, and of any other row
TRACKED   = dict(tracking_mv=12.5, tracking_node="xcell.net7", stencil_gain=0.12,
                 stencil_net="xcell.n1")
UNTRACKED = dict(tracking_mv="", tracking_node="", stencil_gain="", stencil_net="")
# jump figures of a point row
NO_JUMP   = dict(jump_ff="", jump_share_pct="", jumps="", settle_mv="")
# the window of each edge: window_ff, jump_ff, jump_share_pct, settle_mv, jumps
JUMPS     = "47 to 49 % (xcell.net3 3.3 V)"
WINDOWS   = {("sg13g2_IOPadIn",     "rise"): (38.0, 0.0,  0.0,  "",   ""),
             ("sg13g2_IOPadIn",     "fall"): (39.0, 0.0,  0.0,  "",   ""),
             ("sg13g2_IOPadOut4mA", "rise"): (58.0, 4.52, 7.79, 0.21, JUMPS),
             ("sg13g2_IOPadOut4mA", "fall"): (57.0, 4.5,  7.89, 0.04,
                                              "48 to 50 % (xcell.net5 1.2 V)")}
# a pad's ramp over its diode time constant, at each slew of the records
PAD_RATIOS = {0.12: 0.73, 0.5: 3.05, 3.5: 21.33}


def window_rows(ramps, cell, pin):
    """Rows of one pin's window, each edge at every slew of its records."""
    rows, pad = [], pin == "pad"
    for edge in ("rise", "fall"):
        window_ff, jump_ff, share, settle_mv, jumps = WINDOWS[cell, edge]
        written = ramps[(ramps["cell"] == cell) & (ramps["pin"] == pin)
                        & (ramps["edge"] == edge)]
        for slew, ramp_ff in written[["slew_ns", "capacitance_ff"]].itertuples(
                index=False):
            error, error_pct, _, passes = ac_compare.judge(ramp_ff, window_ff)
            rows.append(dict(
                cell=cell, pin=pin, state="none", kind="window", edge=edge, bias_pct="",
                gain="", ac_ff=window_ff, ac_repaired_ff=window_ff + 0.1,
                ramp_kind="index", slew_ns=slew,
                ramp_over_tau=PAD_RATIOS[slew] if pad else "",
                diode_tau_ns=0.2051 if pad else "", doublings="", **UNTRACKED,
                jump_ff=jump_ff, jump_share_pct=share, jumps=jumps, settle_mv=settle_mv,
                ramp_ff=ramp_ff, error_ff=error, error_pct=error_pct, passes=passes,
                note=ac_compare.window_place(edge)))
    return rows


def corner_run(folder, path_rows=True):
    """Records and proofs of one corner, made up but consistent."""
    from clampcap.method import sweep
    from clampcap.proofs import yosys_map
    from test_records import ramp_rows, write
    ramps = ramp_rows()
    core = ramps["pin"] == "c2p"
    ramps = ramps.assign(deck="ramp_" + ramps["cell"] + "_" + ramps["pin"] + "_none_"
                              + CORNER, static_ff=20.0, miller_ff=0.0,
                         miller_note=["split" if c else "no stage" for c in core],
                         points=300)
    write(folder / "records" / CORNER, ramps=ramps, summary=sweep.summarise_pins(ramps))
    summary = sweep.summarise_pins(ramps).set_index(["cell", "pin"])["capacitance_ff"]
    proofs = folder / "proofs" / CORNER
    proofs.mkdir(parents=True)
    pins = [("sg13g2_IOPadIn", "pad", "pad input"), ("sg13g2_IOPadOut4mA", "c2p", "core data")]
    # each pin's points on its reference ramp: kind, slew, ramp over tau,
    # tau, doublings; its window on every index slew of the records
    points = {"sg13g2_IOPadIn":     ("reference", 7.0, 38.8, 0.2051, ""),
              "sg13g2_IOPadOut4mA": ("reference", 10240.0, "", "", 12)}
    rows = []
    for c, p, _ in pins:
        kind, slew, ratio, tau, doublings = points[c]
        rows.append(dict(cell=c, pin=p, state="none", kind="point", edge="rise",
                         bias_pct=47.5, gain="", ac_ff=40.0, ac_repaired_ff=40.1,
                         ramp_kind=kind, slew_ns=slew, ramp_over_tau=ratio,
                         diode_tau_ns=tau, doublings=doublings,
                         **(TRACKED if p == "c2p" else UNTRACKED), **NO_JUMP,
                         ramp_ff=41.0, error_ff=1.0, error_pct=2.5, passes=True,
                         note=""))
        rows += window_rows(ramps, c, p)
    pd.DataFrame(rows).to_csv(proofs / "ac_check.csv", index=False)
    pd.DataFrame([dict(pin_class=k, netlist="plain", values=7, cells=1,
                       median_abs_error_pct=5.0, median_error_pct=-5.0, limit_pct=25,
                       passes=True) for _, _, k in pins]).to_csv(proofs / "kit_median.csv",
                                                                 index=False)
    pd.DataFrame([dict(cell=c, pin=p, figure="capacitance", measured_ff=summary[c, p],
                       shipped_ff=42.0, error_pct=-4.8) for c, p, _ in pins]) \
        .to_csv(proofs / "kit_values.csv", index=False, float_format="%.6g")
    path = pd.DataFrame([dict(corner=CORNER, cell="sg13g2_IOPadOut4mA", pin="c2p",
                              state="none", edge="rise", analysis="max", sta_ps=150.0,
                              ngspice_ps=145.0, error_pct=3.4, ideal_load_ff=40.0,
                              sta_ideal_ps=150.0, ngspice_ideal_ps=146.0,
                              driver_error_pct=2.7, passes=True)])
    (path if path_rows else path.iloc[0:0]).to_csv(proofs / "path_check.csv", index=False)
    pd.DataFrame([dict(cell=c, pin=p, gate="ac_check", passes=True, figure="+1.0 fF",
                       limit="5 % or 10 fF") for c, p, _ in pins]) \
        .to_csv(proofs / "gates.csv", index=False)
    pd.DataFrame(columns=["cell", "pin", "gate", "figure", "limit", "cause"]) \
        .to_csv(proofs / "misses.csv", index=False)
    pd.DataFrame([dict(corner=CORNER, cell=cell, c2p=level, rail=rail,
                       rail_v=volts, pad_v=volts, current_a=1e-9, limit_a=1e-6,
                       resistor_ohm=1e5, passes=True, deck_hash="0123abcd")
                  for cell in ENABLED for level in (0, 1)
                  for rail, volts in (("iovss", 0.0), ("iovdd", 3.3))]) \
        .to_csv(proofs / "three_state_check.csv", index=False)
    seal_folder(proofs)
    yosys_map.write_report(yosys_map.MapResult(
        corner=CORNER, liberty="written.lib", passes=True,
        pads=("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"), statistics="stat"), folder / "proofs")
    return folder / "records", proofs.parent


def test_whole_report_builds(tmp_path):
    text = report.build_report(CORNER, *corner_run(tmp_path))
    titles = [line for line in text.splitlines() if re.match(r"\d+\. \S", line)]
    assert titles == ["1. Summary", "2. Window capacitance per slew", "3. Written values",
                      "4. .ac admittance check", "5. Kit median", "6. Path check",
                      "7. Gates and written library", "8. Misses", "9. Yosys map",
                      "10. Three-state check"]
    assert "No pin misses a gate." in text and "result       PASS" in text


def table_rows(table):
    """Rows of a report table as {column: text}, by the header's positions.

    A number stands right-aligned under its header's end, a text starts at its
    header's start; a blank figure is an empty text.
    """
    lines = table.splitlines()
    header = lines[0]
    spans = [(match.start(), match.end(), match.group()) for match in
             re.finditer(r"\S+", header)]
    rows = []
    for line in lines[1:]:
        line = line.ljust(len(header))
        row = {}
        for start, end, name in spans:
            if line[start] != " " and (start == 0 or line[start - 1] == " "):
                row[name] = line[start:].split("  ")[0].strip()
            elif line[end - 1] != " ":
                row[name] = line[:end].split()[-1]
            else:
                row[name] = ""
        rows.append(row)
    return rows


def section_text(text, number):
    start = text.index(f"\n{number}. ")
    end = text.find(f"\n{number + 1}. ", start + 1)
    return text[start:end if end > 0 else None]


def ac_tables(text):
    """Rows of the comparison table and of the reference ramp table."""
    tables = section_text(text, 4).split("\n\n")
    return table_rows(tables[2]), table_rows(tables[6])


def test_report_names_the_ramp_of_each_ac_row(tmp_path):
    text = report.build_report(CORNER, *corner_run(tmp_path))
    rows, reference = ac_tables(text)
    # a window row on each index slew, both edges
    windows = [(edge, f"{slew:.2f}", f"{ratio:.2f}") for edge in ("rise", "fall")
               for slew, ratio in PAD_RATIOS.items()]
    assert [(r["cell"], r["kind"], r["edge"], r["ramp_kind"], r["slew_ns"],
             r["ramp_over_tau"]) for r in rows] == [
        ("sg13g2_IOPadIn", "point", "rise", "reference", "7.00", "38.80")] + [
        ("sg13g2_IOPadIn", "window", edge, "index", slew, ratio)
        for edge, slew, ratio in windows] + [
        ("sg13g2_IOPadOut4mA", "point", "rise", "reference", "10240.00", "")] + [
        ("sg13g2_IOPadOut4mA", "window", edge, "index", slew, "")
        for edge, slew, _ in windows]
    assert "continued" not in section_text(text, 4).split("\n\n")[2].splitlines()[0]
    assert [list(row.values()) for row in reference] == [
        ["sg13g2_IOPadOut4mA", "c2p", "none", "reference", "10240.00", "12", "rise",
         "47.50", "12.50", "37.50", "xcell.net7", "0.12", "xcell.n1", ""]]


# ---- reference ramp table ----------------------------------------------------

BIASES = (12.5, 37.5, 82.5)                      # %, one edge's points
NOTES  = ("", "moved from 47.5 %", "")
MISS   = ("tracked reference ramp: 2 candidate(s) of 16 mid-knots, 3 needed; 14 "
          "mid-knot(s) not tracked, the largest departure 812.3 mV on xcell.net3 at "
          "47.5 % (stencil of 42.5 %); first stage band 40.0 to 60.0 %")
NO_POINT = dict(bias_pct="", gain="", ac_ff="", ac_repaired_ff="", ramp_ff="",
                error_ff="", error_pct="", passes=False, note=MISS, **UNTRACKED)


def tracked_run(tmp_path, departures=(12.5, 20.0, 31.0), gains=(0.12, 0.3, 0.05),
                fall_misses=False, change=None):
    """The core pin-state's point rows: three tracked points an edge.

    The fall rows come first, so the table's order is its own; with
    fall_misses the fall edge stands as one row with its note.
    """
    record_dir, proof_dir = corner_run(tmp_path)
    path = proof_dir / CORNER / "ac_check.csv"
    frame = pd.read_csv(path, keep_default_na=False)
    core = ((frame["pin"] == "c2p") & (frame["kind"] == "point")).to_numpy()
    template = frame[core].iloc[0].to_dict()
    rows = {edge: [dict(template, edge=edge, bias_pct=bias, tracking_mv=departure,
                        stencil_gain=gain, note=note)
                   for bias, departure, gain, note in zip(BIASES, departures, gains,
                                                          NOTES)]
            for edge in ("rise", "fall")}
    if fall_misses:
        rows["fall"] = [dict(template, edge="fall", **NO_POINT)]
    frame = pd.concat([frame[~core], pd.DataFrame(rows["fall"] + rows["rise"])])
    (change(frame) if change else frame).to_csv(path, index=False)
    seal(path)
    return report.build_report(CORNER, record_dir, proof_dir)


def test_reference_table_gives_three_tracked_points_an_edge(tmp_path):
    text = tracked_run(tmp_path)
    _, reference = ac_tables(text)
    pin_state = ["cell", "pin", "state", "ramp_kind", "slew_ns", "doublings"]
    # the pin-state and its ramp on its first line only
    assert [reference[0][column] for column in pin_state] == [
        "sg13g2_IOPadOut4mA", "c2p", "none", "reference", "10240.00", "12"]
    assert all(row[column] == "" for row in reference[1:] for column in pin_state)
    assert [(row["edge"], row["bias_pct"], row["tracking_mv"], row["margin_mv"],
             row["tracking_node"], row["stencil_gain"], row["stencil_net"], row["note"])
            for row in reference] == [
        (edge, bias, departure, margin, "xcell.net7", gain, "xcell.n1", note)
        for edge in ("rise", "fall")
        for bias, departure, margin, gain, note in zip(
            ("12.50", "37.50", "82.50"), ("12.50", "20.00", "31.00"),
            ("37.50", "30.00", "19.00"), ("0.12", "0.30", "0.05"),
            ("", "moved from 47.5 %", ""))]
    assert not NAN.search(text)


def test_reference_table_shows_the_note_of_an_edge_that_misses(tmp_path):
    text = tracked_run(tmp_path, fall_misses=True)
    rows, reference = ac_tables(text)
    assert [row["edge"] for row in reference[:4]] == ["rise"] * 3 + ["fall"]
    missed = reference[3]
    assert all(missed[column] == "" for column in
               ("bias_pct", "tracking_mv", "margin_mv", "tracking_node", "stencil_gain",
                "stencil_net"))
    # the note wraps in its column, whole, the other columns blank below it
    assert " ".join(row["note"] for row in reference[3:]) == MISS
    assert all(set(row.values()) - {row["note"]} <= {""} for row in reference[4:])
    fall = [row for row in rows if (row["pin"], row["kind"], row["edge"])
            == ("c2p", "point", "fall")]
    assert [(row["bias_pct"], row["error_ff"], row["passes"]) for row in fall] == [
        ("", "", "False")]
    assert not NAN.search(text)


def test_reference_table_leaves_out_the_pads(tmp_path):
    record = pd.read_csv(corner_run(tmp_path / "record")[1] / CORNER / "ac_check.csv")
    pads = record[record["pin"] == "pad"]
    assert pads[list(report.TRACKING)].isna().all().all()
    _, reference = ac_tables(tracked_run(tmp_path / "run"))
    assert {row["cell"] for row in reference} == {"sg13g2_IOPadOut4mA", ""}


@pytest.mark.parametrize("departure, margin", [(49.9, "0.10"), (50.1, "-0.10")])
def test_tracking_margin_just_inside_and_past_the_limit(tmp_path, departure, margin):
    _, reference = ac_tables(tracked_run(tmp_path, departures=(12.5, departure, 31.0)))
    row = reference[1]
    assert (row["bias_pct"], row["tracking_mv"], row["margin_mv"]) == \
        ("37.50", f"{departure:.2f}", margin)


def pad_tracked(frame):
    pad = (frame["pin"] == "pad").to_numpy()
    frame.loc[pad, "tracking_node"] = "xcell.net7"
    return frame


def core_untracked(frame):
    core = (frame["pin"] == "c2p").to_numpy() & (frame["kind"] == "point").to_numpy()
    frame.loc[core, "stencil_gain"] = ""
    return frame


@pytest.mark.parametrize("change, message", [
    (pad_tracked,    "tracking_node is 'xcell.net7' at row 2, not a core pin's bias "
                     "point"),
    (core_untracked, "stencil_gain is blank at row 15, a core pin's bias point"),
])
def test_tracking_figures_off_a_core_bias_point_fail(tmp_path, change, message):
    with pytest.raises(report.ReportError, match=message):
        tracked_run(tmp_path, change=change)


# ---- window table ------------------------------------------------------------

FAILED_NOTE = (ac_compare.window_place("fall") + ": deck acjump_sg13g2_IOPadOut4mA_c2p_"
               "none_typ_1p2V_3p3V_25C_fall_40 did not converge: timestep too small")


def window_run(tmp_path, change=None):
    """The report over the made-up record, its .ac rows changed first."""
    record_dir, proof_dir = corner_run(tmp_path)
    path = proof_dir / CORNER / "ac_check.csv"
    frame = pd.read_csv(path, keep_default_na=False)
    (change(frame) if change else frame).to_csv(path, index=False)
    seal(path)
    return report.build_report(CORNER, record_dir, proof_dir)


def window_table(text):
    return table_rows(section_text(text, 4).split("\n\n")[4])


def window_edge(frame, cell, edge):
    return ((frame["cell"] == cell) & (frame["kind"] == "window")
            & (frame["edge"] == edge)).to_numpy()


def judged_again(frame, rows, window_ff):
    """Window rows moved to another window, judged as the proof would."""
    frame = frame.astype({column: object for column in frame.columns})
    for index in frame.index[rows]:
        error, error_pct, _, passes = ac_compare.judge(frame.loc[index, "ramp_ff"],
                                                       window_ff)
        frame.loc[index, ["ac_ff", "error_ff", "error_pct", "passes"]] = \
            [window_ff, error, error_pct, passes]
    return frame


def window_failed(frame):
    """The core pin's fall window as the proof writes one that did not run."""
    rows = window_edge(frame, "sg13g2_IOPadOut4mA", "fall")
    frame = frame.astype({column: object for column in frame.columns})
    for column in ("ac_ff", "ac_repaired_ff", "error_ff", "error_pct", "jump_ff",
                   "jump_share_pct", "jumps", "settle_mv"):
        frame.loc[rows, column] = ""
    frame.loc[rows, ["passes", "note"]] = [False, FAILED_NOTE]
    return frame


WINDOW_TABLE = [
    #  cell                 pin    edge    window  without  jump    pct     settle
    ("sg13g2_IOPadIn",     "pad", "rise", "38.00", "38.00", "0.00", "0.00", "",
     "", "30.00 37.00 44.00", "21.05", "0/3"),
    ("sg13g2_IOPadIn",     "pad", "fall", "39.00", "39.00", "0.00", "0.00", "",
     "", "31.50 38.50 45.50", "19.23", "0/3"),
    ("sg13g2_IOPadOut4mA", "c2p", "rise", "58.00", "53.48", "4.52", "7.79", "0.21",
     JUMPS, "50.00 57.00 64.00", "13.79", "0/3"),
    ("sg13g2_IOPadOut4mA", "c2p", "fall", "57.00", "52.50", "4.50", "7.89", "0.04",
     "48 to 50 % (xcell.net5 1.2 V)", "51.50 58.50 65.50", "14.91", "0/3"),
]
WINDOW_COLUMNS = ("cell", "pin", "edge", "window_ff", "without_jump_ff", "jump_ff",
                  "jump_pct", "settle_mv", "jumps", "written_ff", "worst_pct", "misses")


def window_figures(rows):
    return [tuple(row[column] for column in WINDOW_COLUMNS) for row in rows]


@pytest.mark.parametrize("order", [1, -1])
def test_window_table_gives_each_pin_state_and_edge(tmp_path, order):
    # the record's rows in either order: slews fastest first, worst by magnitude
    text = window_run(tmp_path, lambda frame: frame.iloc[::order])
    rows = window_table(text)
    assert window_figures(rows) == WINDOW_TABLE
    assert {row["state"] for row in rows} == {"none"}
    assert not NAN.search(text)


def test_window_table_counts_the_misses_of_an_edge(tmp_path):
    # 50.00 fF misses 64.50 fF by 14.50 fF, past the 10 fF floor
    text = window_run(tmp_path, lambda frame: judged_again(
        frame, window_edge(frame, "sg13g2_IOPadOut4mA", "rise"), 64.5))
    rise = window_table(text)[2]
    assert (rise["window_ff"], rise["without_jump_ff"], rise["worst_pct"],
            rise["misses"]) == ("64.50", "59.98", "22.48", "1/3")
    assert window_figures(window_table(text))[3] == WINDOW_TABLE[3]


def test_failed_window_prints_blanks_and_its_misses(tmp_path):
    text = window_run(tmp_path, window_failed)
    rows = window_table(text)
    assert window_figures(rows) == WINDOW_TABLE[:3] + [
        ("sg13g2_IOPadOut4mA", "c2p", "fall", "", "", "", "", "", "",
         "51.50 58.50 65.50", "", "3/3")]
    assert not NAN.search(text)


@pytest.mark.parametrize("column, value", [("jump_ff", "abc"),
                                           ("jump_share_pct", "7.8 %"),
                                           ("settle_mv", "0.2 mV")])
def test_garbled_window_figure_fails_naming_the_column_and_row(tmp_path, column, value):
    def garbled(frame):
        frame = frame.astype({column: object})
        frame.loc[9, column] = value
        return frame

    with pytest.raises(report.ReportError, match=f".ac check record: {column} is "
                                                 f"'{value}' at row 11, not a number"):
        window_run(tmp_path, garbled)


def test_ac_record_without_jump_ff_fails(tmp_path):
    with pytest.raises(report.ReportError, match=".ac check record: column jump_ff "
                                                 "missing"):
        window_run(tmp_path, lambda frame: frame.drop(columns="jump_ff"))


def test_blank_jump_ff_of_a_window_that_ran_fails(tmp_path):
    def blank(frame):
        frame = frame.astype({"jump_ff": object})
        frame.loc[window_edge(frame, "sg13g2_IOPadOut4mA", "rise"), "jump_ff"] = ""
        return frame

    with pytest.raises(report.ReportError, match="jump_ff"):
        window_run(tmp_path, blank)


@pytest.mark.parametrize("kind, message", [("", "ramp_kind is nan at row 3"),
                                           ("slowest", "ramp_kind is 'slowest' at row 3")])
def test_ac_row_without_a_ramp_kind_fails(tmp_path, kind, message):
    record_dir, proof_dir = corner_run(tmp_path)
    path = proof_dir / CORNER / "ac_check.csv"
    frame = pd.read_csv(path)
    frame.loc[1, "ramp_kind"] = kind or None
    frame.to_csv(path, index=False)
    seal(path)
    with pytest.raises(report.ReportError, match=message):
        report.build_report(CORNER, record_dir, proof_dir)


def test_ac_record_without_ramp_kind_fails(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path)
    path = proof_dir / CORNER / "ac_check.csv"
    pd.read_csv(path).drop(columns="ramp_kind").to_csv(path, index=False)
    seal(path)
    with pytest.raises(report.ReportError, match="column ramp_kind missing"):
        report.build_report(CORNER, record_dir, proof_dir)


@pytest.mark.parametrize("name", ["path_check.csv", "yosys_map.txt", "misses.csv",
                                  "ac_check.csv", "three_state_check.csv"])
def test_missing_proof_record_fails(tmp_path, name):
    record_dir, proof_dir = corner_run(tmp_path)
    (proof_dir / CORNER / name).unlink()
    seal(proof_dir / CORNER / name)
    with pytest.raises(report.ReportError, match="missing|not found"):
        report.build_report(CORNER, record_dir, proof_dir)


@pytest.mark.parametrize("name, what", [("ac_check.csv", ".ac check record"),
                                        ("kit_median.csv", "kit median record"),
                                        ("kit_values.csv", "kit comparison record"),
                                        ("gates.csv", "gates record"),
                                        ("misses.csv", "miss record")])
def test_missing_proof_record_fails_naming_the_file(tmp_path, name, what):
    record_dir, proof_dir = corner_run(tmp_path)
    (proof_dir / CORNER / name).unlink()
    seal(proof_dir / CORNER / name)
    with pytest.raises(report.ReportError, match=f"{what} missing: .*{name}"):
        report.build_report(CORNER, record_dir, proof_dir)


@pytest.mark.parametrize("name, what", [("ac_check.csv", ".ac check record"),
                                        ("kit_median.csv", "kit median record"),
                                        ("kit_values.csv", "kit comparison record"),
                                        ("gates.csv", "gates record")])
def test_empty_proof_record_fails(tmp_path, name, what):
    record_dir, proof_dir = corner_run(tmp_path)
    path = proof_dir / CORNER / name
    path.write_text(path.read_text().splitlines()[0] + "\n")
    seal(path)
    with pytest.raises(report.ReportError, match=f"{what} is empty: .*{name}"):
        report.build_report(CORNER, record_dir, proof_dir)


def test_empty_three_state_record_names_every_enabled_cell(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path)
    path = proof_dir / CORNER / "three_state_check.csv"
    path.write_text(path.read_text().splitlines()[0] + "\n")
    seal(path)
    with pytest.raises(report.ReportError, match="holds no row for " +
                       ", ".join(sorted(ENABLED))):
        report.build_report(CORNER, record_dir, proof_dir)


def test_text_where_a_number_stands_fails(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path)
    path = proof_dir / CORNER / "path_check.csv"
    frame = pd.read_csv(path).astype({"sta_ps": object})
    frame.loc[0, "sta_ps"] = "abc"
    frame.to_csv(path, index=False)
    seal(path)
    with pytest.raises(report.ReportError, match="sta_ps is 'abc'"):
        report.build_report(CORNER, record_dir, proof_dir)


def test_garbled_three_state_current_fails(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path)
    path = proof_dir / CORNER / "three_state_check.csv"
    frame = pd.read_csv(path, dtype={"deck_hash": str}).astype({"current_a": object})
    frame.loc[2, "current_a"] = "1 nA"
    frame.to_csv(path, index=False)
    seal(path)
    with pytest.raises(report.ReportError, match="current_a is '1 nA' at row 4"):
        report.build_report(CORNER, record_dir, proof_dir)


@pytest.mark.parametrize("cell", ENABLED)
def test_three_state_record_without_a_cell_fails(tmp_path, cell):
    record_dir, proof_dir = corner_run(tmp_path)
    path = proof_dir / CORNER / "three_state_check.csv"
    frame = pd.read_csv(path, dtype={"deck_hash": str})
    frame[frame["cell"] != cell].to_csv(path, index=False)
    seal(path)
    with pytest.raises(report.ReportError, match=f"holds no row for {cell}"):
        report.build_report(CORNER, record_dir, proof_dir)


def test_blank_where_a_number_must_stand_fails(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path)
    path = proof_dir / CORNER / "kit_values.csv"
    frame = pd.read_csv(path)
    frame.loc[1, "shipped_ff"] = None
    frame.to_csv(path, index=False)
    seal(path)
    with pytest.raises(report.ReportError, match="shipped_ff is blank at row 3"):
        report.build_report(CORNER, record_dir, proof_dir)


def test_empty_path_record_with_core_pins_fails(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path, path_rows=False)
    with pytest.raises(report.ReportError, match="holds no row, but 1 core pin"):
        report.build_report(CORNER, record_dir, proof_dir)


def test_summary_row_deleted_fails_the_report(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path)
    path = record_dir / CORNER / "summary.csv"
    frame = pd.read_csv(path)
    frame[frame["cell"] != "sg13g2_IOPadIn"].to_csv(path, index=False)
    seal(path)
    with pytest.raises(report.ReportError, match="sg13g2_IOPadIn/pad: 0 summary rows"):
        report.build_report(CORNER, record_dir, proof_dir)


# ---- summary -----------------------------------------------------------------

def summary_run(tmp_path):
    """A written cell, a pin missing the path check, and no shipped value for it."""
    record_dir, proof_dir = corner_run(tmp_path)
    proofs = proof_dir / CORNER
    miss = dict(cell="sg13g2_IOPadOut4mA", pin="c2p", gate="path_check", passes=False,
                figure="+25.0 % rise max, driver alone +4.1 %", limit="10 %")
    pd.DataFrame([dict(cell="sg13g2_IOPadIn", pin="pad", gate="ac_check", passes=True,
                       figure="+1.0 fF", limit="5 % or 10 fF"),
                  dict(cell="sg13g2_IOPadIn", pin="pad", gate="kit_median", passes=True,
                       figure="class pad input median 5.0 %", limit="25 % plain"),
                  dict(cell="sg13g2_IOPadOut4mA", pin="c2p", gate="ac_check",
                       passes=True, figure="+1.0 fF", limit="5 % or 10 fF"), miss]) \
        .to_csv(proofs / "gates.csv", index=False)
    cause = gates.cause("path_check", "core data")
    pd.DataFrame([dict(miss, cause=cause)]).to_csv(proofs / "misses.csv", index=False)
    values = pd.read_csv(proofs / "kit_values.csv")
    values[values["cell"] == "sg13g2_IOPadIn"].to_csv(proofs / "kit_values.csv",
                                                       index=False, float_format="%.6g")
    # the Yosys report sealed again over the edited gates record
    seal(proofs / "gates.csv", proofs / "misses.csv", proofs / "kit_values.csv",
         proofs / "yosys_map.txt")
    return record_dir, proof_dir, cause


def test_summary_gives_each_pin_beside_the_shipped_value(tmp_path):
    record_dir, proof_dir, cause = summary_run(tmp_path)
    text = report.build_report(CORNER, record_dir, proof_dir)
    summary = section_text(text, 1)
    assert "Written cells: sg13g2_IOPadIn (1 of the 2 measured cells); left out: " \
           "sg13g2_IOPadOut4mA." in " ".join(summary.split("\n\n")[0].split())
    rows = table_rows(summary.split("\n\n")[1])
    measured = pd.read_csv(record_dir / CORNER / "summary.csv").set_index("cell")
    assert rows[0] == dict(cell="sg13g2_IOPadIn", pin="pad", pin_class="pad input",
                           measured_ff=f"{measured.loc['sg13g2_IOPadIn', 'capacitance_ff']:.2f}",
                           shipped_ff="42.00", error_pct="-4.80", written="yes",
                           missed_gate="none", cause="")
    first = rows[1]
    assert (first["cell"], first["shipped_ff"], first["error_pct"], first["written"],
            first["missed_gate"]) == ("sg13g2_IOPadOut4mA", "", "", "no", "path_check")
    # the cause wraps in its column, whole
    assert " ".join(row["cause"] for row in rows[1:]) == cause
    assert all(row["cell"] == "" for row in rows[2:])


def test_pin_passing_the_kit_median_with_no_shipped_value_fails(tmp_path):
    record_dir, proof_dir, _ = summary_run(tmp_path)
    values = pd.read_csv(proof_dir / CORNER / "kit_values.csv")
    values[values["cell"] != "sg13g2_IOPadIn"].to_csv(proof_dir / CORNER / "kit_values.csv",
                                                       index=False)
    seal(proof_dir / CORNER / "kit_values.csv")
    # the kit comparison record then holds no row at all
    with pytest.raises(report.ReportError, match="kit comparison record is empty"):
        report.build_report(CORNER, record_dir, proof_dir)
    record_dir, proof_dir, _ = summary_run(tmp_path / "second")
    path = proof_dir / CORNER / "kit_values.csv"
    values = pd.read_csv(path)
    values.assign(cell="sg13g2_IOPadOut4mA", pin="c2p").to_csv(path, index=False)
    seal(path)
    with pytest.raises(report.ReportError, match="sg13g2_IOPadOut4mA/c2p: kit "
                                                 "comparison measured"):
        report.build_report(CORNER, record_dir, proof_dir)
    record_dir, proof_dir, _ = summary_run(tmp_path / "third")
    gate_rows = pd.read_csv(proof_dir / CORNER / "gates.csv")
    gate_rows.loc[len(gate_rows)] = dict(cell="sg13g2_IOPadOut4mA", pin="c2p",
                                         gate="kit_median", passes=True, figure="x",
                                         limit="25 % plain")
    gate_rows.to_csv(proof_dir / CORNER / "gates.csv", index=False)
    seal(proof_dir / CORNER / "gates.csv")
    with pytest.raises(report.ReportError, match="sg13g2_IOPadOut4mA/c2p: passes the "
                                                 "kit median with no kit comparison"):
        report.build_report(CORNER, record_dir, proof_dir)


def test_miss_record_that_differs_from_the_gates_fails(tmp_path):
    record_dir, proof_dir, _ = summary_run(tmp_path)
    path = proof_dir / CORNER / "misses.csv"
    misses = pd.read_csv(path)
    pd.concat([misses, misses]).to_csv(path, index=False)
    seal(path)
    with pytest.raises(report.ReportError, match="sg13g2_IOPadOut4mA/c2p path_check: 2 "
                                                 "row.* miss record, 1 miss"):
        report.build_report(CORNER, record_dir, proof_dir)
    misses.iloc[0:0].to_csv(path, index=False)
    seal(path)
    with pytest.raises(report.ReportError, match="0 row.* miss record, 1 miss"):
        report.build_report(CORNER, record_dir, proof_dir)


def test_measured_pin_without_a_gate_row_fails(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path)
    path = proof_dir / CORNER / "gates.csv"
    gate_rows = pd.read_csv(path)
    gate_rows[gate_rows["cell"] != "sg13g2_IOPadOut4mA"].to_csv(path, index=False)
    seal(path)
    with pytest.raises(report.ReportError, match="sg13g2_IOPadOut4mA/c2p: no row in the "
                                                 "gates record"):
        report.build_report(CORNER, record_dir, proof_dir)


# ---- blank figures -----------------------------------------------------------

NAN = re.compile(r"\bnan\b", re.IGNORECASE)


def test_blank_figures_print_blank(tmp_path):
    # gain, bias_pct, ramp_over_tau, doublings and the tracking figures are blank
    text = report.build_report(CORNER, *corner_run(tmp_path))
    assert not NAN.search(text)


@pytest.mark.parametrize("path", sorted((kit.ROOT / "reports").glob("*.txt")),
                         ids=lambda path: path.name)
def test_committed_reports_hold_no_nan(path):
    # the committed reports are generated from the six corners' records
    assert not NAN.search(path.read_text()), path.name


def test_undeclared_blank_fails():
    frame = pd.DataFrame(dict(cell=["a", "b"], value=[1.0, float("nan")]))
    with pytest.raises(report.ReportError, match="column value is blank at table row 2"):
        report.table(frame, ["cell", "value"])
    assert report.table(frame, ["cell", "value"], blank=("value",)).splitlines() == [
        "cell  value", "a      1.00", "b"]


# ---- long figures ------------------------------------------------------------

LONG = ("+3.1 fF (+12.0 %) fall at 47.5 %; rise: tracked reference ramp: 2 "
        "candidate(s) of 16 mid-knots, 3 needed; 14 mid-knot(s) not tracked, the "
        "largest departure 812.3 mV on xcell.net3 at 47.5 % (stencil of 42.5 %); "
        "first stage band 40.0 to 60.0 %")


def long_run(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path)
    proofs = proof_dir / CORNER
    gate_rows = pd.read_csv(proofs / "gates.csv")
    gate_rows.loc[1, ["passes", "figure"]] = [False, LONG]
    gate_rows.to_csv(proofs / "gates.csv", index=False)
    row = gate_rows.iloc[1]
    pd.DataFrame([dict(row, cause=gates.cause("ac_check", "core data", LONG))]) \
        .to_csv(proofs / "misses.csv", index=False)
    seal(proofs / "gates.csv", proofs / "misses.csv", proofs / "yosys_map.txt")
    return report.build_report(CORNER, record_dir, proof_dir)


@pytest.mark.parametrize("number, column", [(7, "figure"), (8, "figure")])
def test_long_figure_stays_in_its_column(tmp_path, number, column):
    text = long_run(tmp_path)
    table = section_text(text, number).split("\n\n")[1]
    lines = table.splitlines()
    start = lines[0].index(column)
    width = {7: report.FIGURE_WIDTH, 8: report.MISS_WIDTH}[number]
    # every line keeps the columns of the header, the figure within its width
    for line in lines[1:]:
        assert line[start - 2:start] == "  " and line[start] != " "
        assert len(line[start:start + width + 2].rstrip()) <= width
    rows = table_rows(table)
    assert " ".join(row[column] for row in rows if row[column] and
                    row["pin"] in ("c2p", "")) == LONG
    # no line wider than the last column's start and its width
    last = {7: report.FIGURE_WIDTH, 8: report.CAUSE_WIDTH}[number]
    assert max(len(line) for line in lines) <= lines[0].rindex(" ") + 1 + last


def test_misses_keep_the_cause_beside_a_long_figure(tmp_path):
    table = section_text(long_run(tmp_path), 8).split("\n\n")[1]
    rows = table_rows(table)
    assert " ".join(row["cause"] for row in rows if row["cause"]) == \
        gates.cause("ac_check", "core data", LONG)


# ---- header ------------------------------------------------------------------

def test_header_lists_each_deck_with_its_hash(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path)
    text = report.build_report(CORNER, record_dir, proof_dir)
    ramps = pd.read_csv(record_dir / CORNER / "ramps.csv", dtype={"deck_hash": str})
    assert report.deck_hashes(text) == dict(zip(ramps["deck"], ramps["deck_hash"]))
    assert text.index("deck_hash") < text.index("1. Summary")


def test_summary_deck_hash_off_the_ramps_fails(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path)
    path = record_dir / CORNER / "summary.csv"
    summary = pd.read_csv(path, dtype={"deck_hash": str})
    summary.loc[0, "deck_hash"] = "feedfacefeedface"
    summary.to_csv(path, index=False, float_format="%.6g")
    seal(path)
    with pytest.raises(report.ReportError, match=f"{summary.loc[0, 'cell']}/"
                                                 f"{summary.loc[0, 'pin']}: summary "
                                                 f"deck_hash 'feedfacefeedface'"):
        report.build_report(CORNER, record_dir, proof_dir)


@pytest.mark.parametrize("name, what", [("summary.csv", "summary record"),
                                        ("ramps.csv", "ramp record")])
@pytest.mark.parametrize("value", ["", "0123"])
def test_blank_or_short_deck_hash_fails(tmp_path, name, what, value):
    record_dir, proof_dir = corner_run(tmp_path)
    path = record_dir / CORNER / name
    frame = pd.read_csv(path, dtype={"deck_hash": str})
    frame.loc[1, "deck_hash"] = value
    frame.to_csv(path, index=False, float_format="%.6g")
    seal(path)
    shown = "nan" if value == "" else value
    with pytest.raises(report.ReportError, match=f"{what}: deck_hash '{shown}' at row 3 "
                                                 "is not 16 hex digits"):
        report.build_report(CORNER, record_dir, proof_dir)


def test_ramp_record_without_deck_names_fails(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path)
    path = record_dir / CORNER / "ramps.csv"
    pd.read_csv(path, dtype={"deck_hash": str}).drop(columns="deck") \
        .to_csv(path, index=False, float_format="%.6g")
    seal(path)
    with pytest.raises(report.ReportError, match="ramp record: column deck missing"):
        report.build_report(CORNER, record_dir, proof_dir)


# ---- window capacitance ------------------------------------------------------

def test_miller_note_sentence_agrees_with_the_pin_table(tmp_path):
    text = report.build_report(CORNER, *corner_run(tmp_path))
    sentence = " ".join(section_text(text, 2).split("\n\n")[0].split())
    pads = [pin for pin in kit.load_pins() if pin.domain == "pad"]
    staged = [pin.cell for pin in pads if pin.stage]
    bare = [pin.cell for pin in pads if not pin.stage]
    assert staged and bare
    assert f"the pin table gives the pads of {report.cell_list(staged)} a first " \
           f"stage, which the .ac check uses for its gain and bias points only" in sentence
    assert f"the pad of {report.cell_list(bare)} none" in sentence


def test_no_stage_on_a_core_pin_fails(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path)
    path = record_dir / CORNER / "ramps.csv"
    ramps = pd.read_csv(path, dtype={"deck_hash": str})
    ramps["miller_note"] = "no stage"
    ramps.to_csv(path, index=False, float_format="%.6g")
    seal(path)
    with pytest.raises(report.ReportError, match="sg13g2_IOPadOut4mA/c2p: miller_note "
                                                 r"\['no stage'\] on a core pin"):
        report.build_report(CORNER, record_dir, proof_dir)


# ---- Yosys map ---------------------------------------------------------------

STATISTICS = """
9. Printing statistics.

=== top ===

       28  586.051 cells
        8   391.91   sg13g2_dfrbpq_1

   Chip area for module '\\top': 586.051200
"""


def test_yosys_section_holds_the_proofs_summary_and_the_whole_note(tmp_path):
    from collections import Counter
    from clampcap.proofs import yosys_map
    record_dir, proof_dir = corner_run(tmp_path)
    note = ("judged no pad cell: the pad library holds none of the 6 pad cells "
            + ", ".join(yosys_map.PAD_CELLS) + " (it holds no cell), so the core logic "
            "is mapped alone; gates of " + CORNER + ": "
            + "; ".join(f"{cell} missed kit_median, path_check"
                        for cell in yosys_map.PAD_CELLS))
    yosys_map.write_report(yosys_map.MapResult(
        corner=CORNER, liberty="written.lib", passes=False, pads=(),
        counts=Counter({"sg13g2_dfrbpq_1": 8, "sg13g2_inv_1": 5}),
        statistics=STATISTICS, note=note), proof_dir)
    text = report.build_report(CORNER, record_dir, proof_dir)
    section = section_text(text, 9)
    assert "Printing statistics" not in text and "Chip area" not in text
    assert "=== top ===" not in text
    lines = section.split("\n\n")[1].splitlines()
    assert all(len(line) <= report.TEXT_WIDTH for line in lines)
    start = next(index for index, line in enumerate(lines) if line.startswith("note"))
    block = [lines[start][13:]] + [line[13:] for line in lines[start + 1:]]
    assert " ".join(block) == note
    assert "result       NOT JUDGED: no pad cell" in lines
    assert "problems     none" in lines
    assert section.split("\n\n")[2].splitlines() == [
        "cells of the mapped top module", "      8  sg13g2_dfrbpq_1",
        "      5  sg13g2_inv_1"]


def test_yosys_report_without_its_problems_fails(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path)
    path = proof_dir / CORNER / "yosys_map.txt"
    path.write_text(path.read_text().replace("problems\n  none\n", ""))
    seal(path)
    with pytest.raises(report.ReportError, match="has no 'problems' block"):
        report.build_report(CORNER, record_dir, proof_dir)
