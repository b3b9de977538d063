# ------------------------------------------------------------------------------
# test_gates.py              gates, written cells and miss list
# ------------------------------------------------------------------------------

import subprocess

import numpy as np
import pandas as pd
import pytest

from clampcap.method import kit, manifest, records
from clampcap.liberty import writer as liberty_writer
from clampcap.proofs import ac_bias, ac_compare, kit_median, path_check
from clampcap.verdict import gates
from sealed import seal, sealed_copy
from test_records import SLEWS
from test_report import corner_run

CORNER = kit.DEFAULT_CORNER
CASES  = kit.ROOT / "tests" / "cases" / "liberty_writer"
BIASES = (12.5, 47.5, 82.5)         # %, the point comparisons of an edge

# notes of window rows, as ac_compare writes them
WINDOW     = ac_compare.window_place("rise")
SHORT_PAD  = ("the ramp is 0.731 diode time constants long, under the 20 that the point "
              "comparisons need")
LATE_STAGE = ("on this ramp the first stage crosses 50 % at 3.21 ns, after the window "
              "closes at 2.98 ns")
NO_SETTLE  = ("deck acjump_sg13g2_IOPadOut4mA_c2p_none_x_rise_37 does not settle in the "
              ".dc state after the jump: xcell.net3 61.2 mV off at its end, over the "
              "limit of 50 mV")
NO_START   = ("deck acjump_sg13g2_IOPadOut4mA_c2p_none_x_rise_37 does not start in the "
              ".dc state before the jump: xcell.net3 75 mV off")
NO_RUN     = ("deck acwindow_sg13g2_IOPadOut4mA_c2p_none_x_0 did not converge: gmin "
              "stepping failed")


def inputs(ac_pass=(True, True), median_pass=(True, True), path_pass=True):
    summary = pd.DataFrame([
        dict(cell="sg13g2_IOPadIn", pin="pad", pin_class="pad input"),
        dict(cell="sg13g2_IOPadOut4mA", pin="c2p", pin_class="core data")])
    ac = pd.DataFrame([
        dict(cell="sg13g2_IOPadIn", pin="pad", kind="point", bias_pct=12.5,
             slew_ns=7.0, error_ff=1.0, error_pct=1.0, passes=ac_pass[0]),
        dict(cell="sg13g2_IOPadOut4mA", pin="c2p", kind="window", bias_pct=None,
             slew_ns=2.5, error_ff=12.0, error_pct=30.0, passes=ac_pass[1])])
    medians = pd.DataFrame([
        dict(pin_class="pad input", median_abs_error_pct=58.3, limit_pct=25,
             netlist="plain", passes=median_pass[0]),
        dict(pin_class="core data", median_abs_error_pct=6.0, limit_pct=25,
             netlist="plain", passes=median_pass[1])])
    values = pd.DataFrame([
        dict(cell="sg13g2_IOPadIn", pin="pad", figure="capacitance", error_pct=-58.3),
        dict(cell="sg13g2_IOPadOut4mA", pin="c2p", figure="capacitance", error_pct=33.7)])
    path = pd.DataFrame([
        dict(cell="sg13g2_IOPadOut4mA", pin="c2p", edge="rise", analysis="max",
             error_pct=24.4, driver_error_pct=11.0, passes=path_pass),
        dict(cell="sg13g2_IOPadOut4mA", pin="c2p", edge="fall", analysis="min",
             error_pct=-3.0, driver_error_pct=9.0, passes=True)])
    return summary, ac, medians, values, path


def test_all_pass_writes_both_cells():
    _, written, misses = gates.decide(*inputs())
    assert written == ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"] and misses.empty


def test_one_gate_miss_leaves_the_whole_cell_out():
    for case in (dict(ac_pass=(False, True)), dict(median_pass=(False, True))):
        _, written, misses = gates.decide(*inputs(**case))
        assert written == ["sg13g2_IOPadOut4mA"]
        assert list(misses["cell"]) == ["sg13g2_IOPadIn"]
    _, written, misses = gates.decide(*inputs(path_pass=False))
    assert written == ["sg13g2_IOPadIn"]
    assert list(misses["gate"]) == ["path_check"]
    assert "+24.4 %" in misses.iloc[0]["figure"]


def test_worst_path_row_in_both_orders():
    summary, ac, medians, values, path = inputs(path_pass=False)
    for frame in (path, path.iloc[::-1]):
        _, _, misses = gates.decide(summary, ac, medians, values, frame)
        assert misses.iloc[0]["figure"].startswith("+24.4 % rise max")


def test_worst_path_state_in_both_orders():
    summary, ac, medians, values, path = inputs(path_pass=False)
    states = pd.concat([path.assign(state="c2p_en=0"),
                        path.assign(state="c2p_en=1", error_pct=[-31.0, 2.0],
                                    passes=[False, True])])
    for frame in (states, states.iloc[::-1]):
        _, _, misses = gates.decide(summary, ac, medians, values, frame)
        assert misses.iloc[0]["figure"].startswith("-31.0 % rise max (c2p_en=1)")


def test_missing_proof_rows_fail():
    summary, ac, medians, values, path = inputs()
    with pytest.raises(gates.GateError, match=".ac check"):
        gates.decide(summary, ac.iloc[:1], medians, values, path)
    with pytest.raises(gates.GateError, match="path check"):
        gates.decide(summary, ac, medians, values, path.iloc[0:0])
    with pytest.raises(gates.GateError, match="kit median"):
        gates.decide(summary, ac, medians.iloc[:1], values, path)
    with pytest.raises(gates.GateError, match="passes column"):
        gates.decide(summary, ac.assign(passes=["yes", "no"]), medians, values, path)


def test_pin_whose_comparisons_never_ran_misses(tmp_path):
    summary, ac, medians, values, path = inputs()
    ac = ac.assign(error_ff=[float("nan"), 12.0], error_pct=[float("nan"), 30.0],
                   note=["bias points: none outside the band", ""])
    gate_rows, written, misses = gates.decide(summary, ac, medians, values, path)
    assert written == ["sg13g2_IOPadOut4mA"]
    assert misses.iloc[0]["figure"].startswith("no comparison ran: bias points")
    ac.loc[1, "error_ff"] = float("nan")
    ac = pd.concat([ac, ac.iloc[[0]].assign(cell="sg13g2_IOPadOut4mA", pin="c2p",
                                           error_ff=2.0, error_pct=5.0)])
    _, written, misses = gates.decide(summary, ac, medians, values, path)
    assert written == []
    assert "1 comparison(s) did not run" in misses.iloc[1]["figure"]


@pytest.mark.parametrize("order", [1, -1])
def test_worst_ac_row_skips_a_comparison_that_never_ran(order):
    # a NaN first or last, beside two unequal errors
    ac = pd.DataFrame([dict(kind="window", edge="rise", bias_pct=float("nan"),
                            slew_ns=0.02, error_ff=float("nan"), error_pct=float("nan"),
                            passes=False, note="deck x did not converge: gmin stepping "
                                               "failed"),
                       dict(kind="point", edge="fall", bias_pct=12.5, error_ff=-3.0,
                            error_pct=-2.0, passes=True, note=""),
                       dict(kind="point", edge="rise", bias_pct=47.5, error_ff=2.0,
                            error_pct=1.0, passes=True, note="")][::order])
    row = gates._ac_row(ac)
    assert not row["passes"]
    assert row["figure"].startswith("-3.0 fF (-2.0 %) fall at 12.5 %")
    assert "1 comparison(s) did not run; rise at the window, 0.02 ns: deck x did not " \
        "converge" in row["figure"]


def test_ac_figure_note_is_the_worst_comparisons_own():
    # the worst comparison at 82.5 % never moved; the 37.5 % point moved from 47.5 %
    short = "reference ramp 18.2 diode time constants long, under the limit of 20"
    ac = pd.DataFrame([dict(kind="point", edge="rise", bias_pct=37.5, error_ff=-0.3,
                            error_pct=-0.9, passes=False,
                            note=f"moved from 47.5 %; {short}"),
                       dict(kind="point", edge="rise", bias_pct=82.5, error_ff=80.6,
                            error_pct=272.3, passes=False, note=short)])
    figure = gates._ac_row(ac)["figure"]
    assert figure.startswith("+80.6 fF (+272.3 %) rise at 82.5 %")
    assert "moved from" not in figure
    figure = gates._ac_row(ac.iloc[::-1])["figure"]
    assert figure.startswith("+80.6 fF (+272.3 %) rise at 82.5 %")
    assert "moved from" not in figure


def test_ac_figure_of_a_passing_worst_names_the_failing_comparison():
    ac = pd.DataFrame([dict(kind="point", edge="fall", bias_pct=12.5, slew_ns=7.0,
                            error_ff=9.0, error_pct=4.0, passes=True, note=""),
                       dict(kind="window", edge="rise", bias_pct=np.nan, slew_ns=0.02,
                            error_ff=-3.0, error_pct=-12.0, passes=False,
                            note=f"{WINDOW}; {SHORT_PAD}")])
    for frame in (ac, ac.iloc[::-1]):
        row = gates._ac_row(frame)
        assert not row["passes"]
        assert row["figure"] == ("+9.0 fF (+4.0 %) fall at 12.5 %; rise at the window, "
                                 f"0.02 ns: {WINDOW}; {SHORT_PAD}")


def test_ac_figure_names_the_edge_that_misses_its_points():
    # the fall edge of a core pin stands as one row with no bias
    miss = "tracked reference ramp: 2 candidate(s) of 16 mid-knots, 3 needed"
    ac = pd.DataFrame([dict(kind="point", edge="rise", bias_pct=12.5, error_ff=1.0,
                            error_pct=2.5, passes=True, note=""),
                       dict(kind="point", edge="fall", bias_pct=np.nan,
                            error_ff=np.nan, error_pct=np.nan, passes=False, note=miss)])
    for frame in (ac, ac.iloc[::-1]):
        row = gates._ac_row(frame)
        assert not row["passes"]
        assert row["figure"] == ("+1.0 fF (+2.5 %) rise at 12.5 %, 1 comparison(s) did "
                                 f"not run; fall: {miss}")


def test_window_row_names_its_edge_slew_and_state():
    row = pd.Series(dict(kind="window", edge="fall", bias_pct=np.nan, slew_ns=0.12,
                         state="c2p_en=1"))
    assert gates._place(row) == "fall at the window, 0.12 ns (c2p_en=1)"
    assert gates._place(row.drop("state")) == "fall at the window, 0.12 ns"


def test_passes_column_reads_true_and_false():
    assert list(gates.passes_column(pd.Series(["True", " false", "TRUE", "False "]))) \
        == [True, False, True, False]


def test_passes_column_with_other_text_fails():
    with pytest.raises(gates.GateError, match=r"passes column holds \['maybe', 'true'\]"):
        gates.passes_column(pd.Series(["true", "maybe"]))
    with pytest.raises(gates.GateError, match=r"passes column holds \['nan', 'true'\]"):
        gates.passes_column(pd.Series(["true", None]))


def test_gate_errors_name_the_pin():
    summary, ac, medians, values, path = inputs()
    with pytest.raises(gates.GateError, match="sg13g2_IOPadIn/pad: 1 kit median rows|"
                                              "sg13g2_IOPadIn/pad: 0 kit median rows"):
        gates.decide(summary, ac, medians.assign(pin_class="other"), values, path)
    with pytest.raises(gates.GateError, match="sg13g2_IOPadIn/pad: 0 kit comparisons"):
        gates.decide(summary, ac, medians, values.iloc[1:], path)


def test_written_library_checked_against_the_gates(tmp_path):
    summary, = sealed_copy(CASES / "summary.csv")
    header = liberty_writer.write_header(CORNER, tmp_path / "header.lib")
    cells = [liberty_writer.write_cell(CORNER, c, summary, tmp_path / f"{c}.cell")
             for c in ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA")]
    both = liberty_writer.merge(header, cells, tmp_path / "both.lib")
    gate_rows, written, _ = gates.decide(*inputs(median_pass=(False, True)))
    problems = gates.check_written(both, gate_rows)
    assert problems == ["sg13g2_IOPadIn/pad written though it misses kit_median"]
    only = liberty_writer.merge(header, cells[1:], tmp_path / "written.lib")
    assert gates.check_written(only, gate_rows) == []
    # OpenSTA reads the library that is left with no warning
    script = tmp_path / "read.tcl"
    script.write_text(f"read_liberty {only}\n")
    result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                            capture_output=True, text=True)
    assert result.returncode == 0
    assert "Warning" not in result.stdout + result.stderr


# ---- causes ------------------------------------------------------------------

@pytest.mark.parametrize("gate, pin_class, figure, names", [
    ("kit_median", "pad three-state",   "",                                 "R3, R17"),
    ("kit_median", "core enable",       "",                                 "not traced"),
    ("ac_check",   "core enable",       "; fall: tracked reference ramp: 2", "R34, R37"),
    ("ac_check",   "core data",         f"{WINDOW}; {LATE_STAGE}",           "R18, R38"),
    ("ac_check",   "pad input",         f"{WINDOW}; {SHORT_PAD}",            "R26, R38"),
    ("ac_check",   "pad input",         f"-4.1 fF (-9.0 %) rise at the window, 0.02 ns; "
                                        f"{WINDOW}",
                                                                           "not traced"),
    ("ac_check",   "core data",         "+12.0 fF (+40.0 %) rise at 57.5 %", "not traced"),
    ("ac_check",   "pad bidirectional", "; fall: tracked reference ramp: 2", "not traced"),
    ("ac_check",   "core data",         "no comparison ran: deck rampreference_c_p_none_"
                                        "x did not converge: timestep too small", "R1"),
    ("ac_check",   "core data",         "no comparison ran: deck acsweepup_c_p_none_x "
                                        "did not converge: timestep too small",
                                                                           "not traced"),
    ("path_check", "core data",         "",                                 "R5, R18"),
])
def test_cause_named_per_gate_class_and_figure(gate, pin_class, figure, names):
    assert names in gates.cause(gate, pin_class, figure)


WINDOW_CAUSES = [
    #  figure      the cause it names                                      review
    (SHORT_PAD,  "pad ramp under twenty diode time constants",            "R26, R38"),
    (LATE_STAGE, "first stage crosses 50 % only after the window closes", "R18, R38"),
    (NO_SETTLE,  "jump deck that does not end in the .dc state after",    "R38"),
    (NO_RUN,     "window deck that did not converge",                     "R38"),
]


@pytest.mark.parametrize("figure, named, review", WINDOW_CAUSES)
def test_window_cause_named_per_figure(figure, named, review):
    # the window row's place and note stand before the ramp's own figure
    cause = gates.window_cause(f"-21.9 fF (-33.6 %) rise at the window, 0.02 ns; "
                               f"{WINDOW}; {figure}")
    assert [name for _, name, _ in WINDOW_CAUSES if name in cause] == [named]
    assert cause.endswith(f"(design review {review})")
    assert gates.cause("ac_check", "core data", f"{WINDOW}; {figure}") == cause


def test_window_cause_gives_every_cause_of_a_figure():
    both = gates.window_cause(f"{WINDOW}; {SHORT_PAD}; {WINDOW}: {NO_RUN}")
    assert both == "; ".join([gates.window_cause(SHORT_PAD), gates.window_cause(NO_RUN)])


@pytest.mark.parametrize("figure", [
    "",
    f"+12.0 fF (+40.0 %) rise at the window, 2.5 ns; {WINDOW}",
    f"{WINDOW}: the up sweeps of the kit's and the repaired cards jump at different "
    "points",
])
def test_window_cause_not_traced_yet(figure):
    assert gates.window_cause(figure) == "cause not traced yet"


def test_window_cause_of_a_jump_deck_that_does_not_start():
    cause = gates.window_cause(f"{WINDOW}: {NO_START}")
    assert "start" in cause and "does not end" not in cause


TRACKED = "tracked reference ramp: "
LEAVES  = ("the reference ramp leaves the cell's .dc state, or a stage driven by the "
           "pin switches,")


@pytest.mark.parametrize("figure, where", [
    (f"; fall: {TRACKED}2 candidate(s) of 16 mid-knots, 3 needed; 14 mid-knot(s) not "
     "tracked", "at all but 2 mid-knots of an edge, too few for its three points"),
    (f"no comparison ran: {TRACKED}0 candidate(s) of 16 mid-knots, 3 needed; "
     f"{TRACKED}1 candidate(s) of 16 mid-knots, 3 needed",
     "at every mid-knot or all but 1 mid-knot of an edge, too few for its three points"),
    (f"; rise: {TRACKED}no candidate below the first stage's band; 5 mid-knot(s) in a "
     "band", "at every mid-knot below the first stage's band, where an edge needs a "
     "point"),
])
def test_tracked_reference_cause_counts_the_mid_knots(figure, where):
    assert gates.cause("ac_check", "core data", figure) == \
        f"{LEAVES} {where} (design review R34, R37)"


# ---- one corner's proofs -----------------------------------------------------

def planned_run(folder, path_rows=True):
    """The report's made-up corner with every proof row of each proof's plan.

    Each .ac point row stands for both edges, a point at each bias, and the
    window rows stand as they are, one an edge and slew; each kit comparison
    for every figure; each path row for both analyses and edges.
    """
    assert len(BIASES) == ac_bias.POINT_COUNT
    record_dir, proof_dir = corner_run(folder, path_rows)
    proofs = proof_dir / CORNER
    ac = pd.read_csv(proofs / "ac_check.csv", keep_default_na=False)
    rows = []
    for row in ac.to_dict("records"):
        rows += ([{**row, "edge": edge, "bias_pct": bias} for edge in ("rise", "fall")
                  for bias in BIASES] if row["kind"] == "point" else [row])
    pd.DataFrame(rows).to_csv(proofs / "ac_check.csv", index=False)
    values = pd.read_csv(proofs / "kit_values.csv")
    pd.DataFrame([{**row, "figure": figure} for row in values.to_dict("records")
                  for figure, _, _ in kit_median.FIGURES]) \
        .to_csv(proofs / "kit_values.csv", index=False)
    path = pd.read_csv(proofs / "path_check.csv")
    pd.DataFrame([{**row, "analysis": analysis, "edge": edge}
                  for row in path.to_dict("records") for analysis in path_check.ANALYSES
                  for edge in path_check.EDGES], columns=path.columns) \
        .to_csv(proofs / "path_check.csv", index=False)
    seal(*(proofs / name for name in ("ac_check.csv", "kit_values.csv", "path_check.csv")))
    return record_dir, proof_dir


def test_corner_run_writes_the_gates(tmp_path):
    record_dir, proof_dir = planned_run(tmp_path)
    _, gate_rows, written, misses, judged = gates.run_gates(CORNER, proof_dir, record_dir)
    assert written == ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"] and misses.empty
    assert judged == ["sg13g2_IOPadOut4mA/c2p"]
    # the written cells follow from the gates record under its manifest
    frame, _ = records.read_frame(proof_dir / CORNER / gates.GATES_NAME, "gates record")
    assert records.written_cells(frame) == written
    assert manifest.owner(proof_dir / CORNER / gates.GATES_NAME) == \
        manifest.manifest_path(proof_dir / CORNER, gates.STAGE)


def test_command_line_prints_a_short_verdict(tmp_path, capsys):
    record_dir, proof_dir = planned_run(tmp_path)
    assert gates.main(["--corner", CORNER, "--records", str(record_dir),
                       "--proofs", str(proof_dir)]) == 0
    # the gate table stands in the report, not on stdout
    assert capsys.readouterr().out.splitlines() == [
        f"gates: 2 pins, 5 gate rows; pins missing a gate: none; records gates.csv "
        f"and misses.csv in {proof_dir / CORNER}",
        "gates: written cells: sg13g2_IOPadIn, sg13g2_IOPadOut4mA (2 of 2)"]


def test_command_line_counts_the_pins_missing_each_gate(tmp_path, capsys):
    record_dir, proof_dir = planned_run(tmp_path)
    path = proof_dir / CORNER / "path_check.csv"
    pd.read_csv(path).assign(passes=False).to_csv(path, index=False)
    seal(path)
    assert gates.main(["--corner", CORNER, "--records", str(record_dir),
                       "--proofs", str(proof_dir)]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "pins missing a gate: path_check 1;" in lines[0]
    assert lines[1] == "gates: written cells: sg13g2_IOPadIn (1 of 2)"


@pytest.mark.parametrize("name, what", [("ac_check.csv", ".ac check"),
                                        ("kit_median.csv", "kit median"),
                                        ("kit_values.csv", "kit comparison"),
                                        ("path_check.csv", "path check")])
def test_missing_proof_record_fails_naming_the_file(tmp_path, name, what):
    record_dir, proof_dir = planned_run(tmp_path)
    (proof_dir / CORNER / name).unlink()
    seal(proof_dir / CORNER / name)
    with pytest.raises(gates.GateError, match=f"{what} missing: .*{name}"):
        gates.run_gates(CORNER, proof_dir, record_dir)


@pytest.mark.parametrize("name, what", [("ac_check.csv", ".ac check"),
                                        ("kit_median.csv", "kit median"),
                                        ("kit_values.csv", "kit comparison")])
def test_empty_proof_record_fails(tmp_path, name, what):
    record_dir, proof_dir = planned_run(tmp_path)
    path = proof_dir / CORNER / name
    path.write_text(path.read_text().splitlines()[0] + "\n")
    seal(path)
    with pytest.raises(gates.GateError, match=f"{what} is empty: .*{name}"):
        gates.run_gates(CORNER, proof_dir, record_dir)


def test_empty_record_folder_beside_full_proofs_fails(tmp_path):
    record_dir, proof_dir = planned_run(tmp_path)
    for path in (record_dir / CORNER).iterdir():
        path.unlink()
    # the records' manifest goes with them, and is checked first
    with pytest.raises(gates.GateError, match=f"manifest .*{CORNER}/characterise"
                                              r"\.manifest\.json missing"):
        gates.run_gates(CORNER, proof_dir, record_dir)


def test_empty_path_record_reaches_the_core_pin(tmp_path):
    # an empty path record reads; the path check's plan then names the core pin
    record_dir, proof_dir = planned_run(tmp_path, path_rows=False)
    with pytest.raises(gates.GateError, match=r"sg13g2_IOPadOut4mA/c2p min rise: "
                                              r"path_check.csv holds 0 row\(s\), the "
                                              "proof's plan 1"):
        gates.run_gates(CORNER, proof_dir, record_dir)


# ---- rows against each proof's plan ------------------------------------------

def edited(proofs, name, change):
    """A proof record changed by hand, then sealed as its stage would."""
    path = proofs / name
    change(pd.read_csv(path, keep_default_na=False)).to_csv(path, index=False)
    seal(path)


def rows_of(frame, cell, kind, edge):
    return (frame["cell"] == cell) & (frame["kind"] == kind) & (frame["edge"] == edge)


def point_dropped(frame):
    return frame.drop(index=frame.index[rows_of(frame, "sg13g2_IOPadIn", "point",
                                                "fall")][:1])


def window_doubled(frame):
    return pd.concat([frame, frame[rows_of(frame, "sg13g2_IOPadOut4mA", "window", "rise")]])


def foreign_cell(frame):
    return pd.concat([frame, frame.iloc[[0]].assign(cell="sg13g2_IOPadOut16mA")])


def bias_twice(frame):
    return frame.assign(bias_pct=frame["bias_pct"].replace("82.5", "47.5"))


def figure_dropped(frame):
    return frame[~((frame["pin"] == "pad") & (frame["figure"] == "fall_range_max"))]


def foreign_class(frame):
    return pd.concat([frame, frame.iloc[[0]].assign(pin_class="core enable")])


def path_doubled(frame):
    return pd.concat([frame, frame.iloc[[-1]]])


@pytest.mark.parametrize("name, change, message", [
    ("ac_check.csv",   point_dropped,  r"sg13g2_IOPadIn/pad point fall: ac_check.csv "
                                       r"holds 2 row\(s\), the proof's plan 3"),
    ("ac_check.csv",   window_doubled, r"sg13g2_IOPadOut4mA/c2p window rise: ac_check.csv "
                                       r"holds 6 row\(s\), the proof's plan 3"),
    ("ac_check.csv",   foreign_cell,   "sg13g2_IOPadOut16mA/pad point rise: ac_check.csv "
                                       "holds a row the proof's plan does not"),
    ("ac_check.csv",   bias_twice,     "sg13g2_IOPadIn/pad point rise: ac_check.csv "
                                       "holds a bias point twice"),
    ("kit_values.csv", figure_dropped, r"sg13g2_IOPadIn/pad fall_range_max: "
                                       r"kit_values.csv holds 0 row\(s\)"),
    ("kit_median.csv", foreign_class,  "class core enable: kit_median.csv holds a row "
                                       "the proof's plan does not"),
    ("path_check.csv", path_doubled,   r"sg13g2_IOPadOut4mA/c2p max fall: path_check.csv "
                                       r"holds 2 row\(s\), the proof's plan 1"),
])
def test_a_row_off_the_plan_fails_naming_the_pin(tmp_path, name, change, message):
    record_dir, proof_dir = planned_run(tmp_path)
    edited(proof_dir / CORNER, name, change)
    with pytest.raises(gates.GateError, match=message):
        gates.run_gates(CORNER, proof_dir, record_dir)


def window_frame():
    """The core pin's window rows, one an edge and slew."""
    return pd.DataFrame([dict(cell="sg13g2_IOPadOut4mA", pin="c2p", state="none",
                              kind="window", edge=edge, slew_ns=slew)
                         for edge in ("rise", "fall") for slew in SLEWS])


def window_plan(frame):
    columns = ("cell", "pin", "state", "kind", "edge")
    keys = [("sg13g2_IOPadOut4mA", "c2p", "none", "window", edge)
            for edge in ("rise", "fall")]
    gates.require_plan(frame, "ac_check.csv", columns, keys,
                       counts={key: len(SLEWS) for key in keys})


def test_window_rows_one_an_edge_and_slew_pass():
    window_plan(window_frame())
    window_plan(window_frame().iloc[::-1])


def slew_dropped(frame):
    return frame.drop(index=2)


def slew_twice(frame):
    frame.loc[2, "slew_ns"] = SLEWS[1]
    return frame


def slew_added(frame):
    return pd.concat([frame, frame.iloc[[4]]])


def slew_blank(frame):
    frame.loc[5, "slew_ns"] = np.nan
    return frame


def state_foreign(frame):
    return pd.concat([frame, frame.iloc[[0]].assign(state="c2p_en=1")])


@pytest.mark.parametrize("change, message", [
    (slew_dropped,  r"/c2p window rise: ac_check.csv holds 2 row\(s\), the proof's "
                    r"plan 3"),
    (slew_twice,    r"/c2p window rise: ac_check.csv holds a slew twice"),
    (slew_added,    r"/c2p window fall: ac_check.csv holds 4 row\(s\), the proof's "
                    r"plan 3"),
    (slew_blank,    r"/c2p window fall: ac_check.csv holds"),
    (state_foreign, r"/c2p \(c2p_en=1\) window rise: ac_check.csv holds a row the "
                    r"proof's plan does not"),
])
def test_window_rows_off_their_counts_fail_naming_the_edge(change, message):
    with pytest.raises(gates.GateError, match="sg13g2_IOPadOut4mA" + message):
        window_plan(change(window_frame()))


def test_blank_key_beside_a_foreign_row_fails_naming_the_pin():
    # a blank edge sorts beside a foreign edge of the same pin
    frame = pd.DataFrame(dict(cell="sg13g2_IOPadIn", pin="pad", state="none",
                              kind="window", edge=["rise", None, "up"]))
    keys = [("sg13g2_IOPadIn", "pad", "none", "window", edge) for edge in ("rise", "fall")]
    with pytest.raises(gates.GateError, match="sg13g2_IOPadIn/pad window nan: ac_check.csv "
                                              "holds a row the proof's plan does not"):
        gates.require_plan(frame, "ac_check.csv", ("cell", "pin", "state", "kind", "edge"),
                           keys)


def test_points_that_never_ran_stand_once_an_edge(tmp_path):
    record_dir, proof_dir = planned_run(tmp_path)

    def never_ran(frame):
        points = rows_of(frame, "sg13g2_IOPadIn", "point", "rise")
        single = frame[points].iloc[[0]].assign(bias_pct="", error_ff="", error_pct="",
                                                passes=False)
        return pd.concat([frame[~points], single])

    edited(proof_dir / CORNER, "ac_check.csv", never_ran)
    _, _, written, misses, _ = gates.run_gates(CORNER, proof_dir, record_dir)
    assert written == ["sg13g2_IOPadOut4mA"]
    assert list(zip(misses["cell"], misses["gate"])) == [("sg13g2_IOPadIn", "ac_check")]


def garbled_window(column, value):
    def change(frame):
        frame = frame.astype({column: object})
        rows = rows_of(frame, "sg13g2_IOPadOut4mA", "window", "rise")
        frame.loc[frame.index[rows][1], column] = value
        return frame
    return change


@pytest.mark.parametrize("column, value", [
    ("error_ff", "abc"),
    ("error_ff", ""),
    ("passes",   ""),
    ("passes",   "maybe"),
])
def test_garbled_window_row_fails_the_gate(tmp_path, column, value):
    record_dir, proof_dir = planned_run(tmp_path)
    edited(proof_dir / CORNER, "ac_check.csv", garbled_window(column, value))
    try:
        _, _, written, misses, _ = gates.run_gates(CORNER, proof_dir, record_dir)
    except gates.GateError:
        return
    assert written == ["sg13g2_IOPadIn"]
    assert list(zip(misses["cell"], misses["gate"])) == [("sg13g2_IOPadOut4mA",
                                                          "ac_check")]
