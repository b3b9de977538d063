# ------------------------------------------------------------------------------
# test_gates.py              written cells, miss list and pending rows
# ------------------------------------------------------------------------------

import subprocess

import pandas as pd
import pytest

from clampcap.method import kit
from clampcap.liberty import writer as liberty_writer
from clampcap.verdict import gates

CORNER = kit.DEFAULT_CORNER
CASES  = kit.ROOT / "tests" / "cases" / "liberty_writer"


def inputs(ac_pass=(True, True), median_pass=(True, True), path_pass=True):
    summary = pd.DataFrame([
        dict(cell="sg13g2_IOPadIn", pin="pad", pin_class="pad input"),
        dict(cell="sg13g2_IOPadOut4mA", pin="c2p", pin_class="core data")])
    ac = pd.DataFrame([
        dict(cell="sg13g2_IOPadIn", pin="pad", kind="point", bias_pct=12.5,
             error_ff=1.0, error_pct=1.0, passes=ac_pass[0]),
        dict(cell="sg13g2_IOPadOut4mA", pin="c2p", kind="window", bias_pct=None,
             error_ff=12.0, error_pct=30.0, passes=ac_pass[1])])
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


def test_pending_rows_must_carry_every_miss(tmp_path):
    _, _, misses = gates.decide(*inputs(median_pass=(False, True), path_pass=False))
    rows = gates.pending_rows(CORNER, misses)
    assert [r.split()[0] for r in rows] == [
        f"written:sg13g2_IOPadIn/{CORNER}/pad", f"written:sg13g2_IOPadOut4mA/{CORNER}/c2p"]
    assert "kit_median: class pad input median 58.3 %" in rows[0]
    assert "limit 25 % plain" in rows[0] and "R3, R17" in rows[0]
    pending = tmp_path / "pending"
    pending.write_text("\n".join(rows) + "\n")
    assert gates.check_pending(CORNER, misses, pending) == []
    pending.write_text(rows[0] + "\n")
    assert any("not on the pending list" in p for p in gates.check_pending(CORNER, misses, pending))
    pending.write_text("\n".join(r.replace("+24.4", "+20.0") for r in rows) + "\n")
    assert any("measured" in p for p in gates.check_pending(CORNER, misses, pending))
    pending.write_text("\n".join(r.replace("limit 10 %", "limit 20 %") for r in rows) + "\n")
    assert any("limit 10 %" in p for p in gates.check_pending(CORNER, misses, pending))
    pending.write_text("\n".join(r.replace("path_check:", "path:") for r in rows) + "\n")
    assert any("gate path_check" in p for p in gates.check_pending(CORNER, misses, pending))
    pending.write_text("\n".join(rows) + f"\nwritten:x/{CORNER}/pad  stale row here\n")
    assert any("no miss behind it" in p for p in gates.check_pending(CORNER, misses, pending))


@pytest.mark.parametrize("line, message", [
    ("garbled", "not in signoff's form"),
    ("plan:driver_library:sg13g2_buf_1", "no reason"),
    ("plan:driver_library:sg13g2_buf_1   ", "no reason"),
    ("plan:a:b:c  four parts", "not in signoff's form"),
    ("written:kit_median:sg13g2_IOPadIn/typ/pad  keyed by gate", "keyed by cell, corner"),
])
def test_bad_pending_line_fails_naming_the_line(tmp_path, line, message):
    pending = tmp_path / "pending"
    pending.write_text(f"# a comment\nplan:fault:x  a reason\n{line}\n")
    problems = gates.check_pending(CORNER, pd.DataFrame(columns=["cell", "pin"]), pending)
    assert len(problems) == 1 and message in problems[0] and "line 3" in problems[0]


def test_pending_list_that_does_not_read_fails(tmp_path):
    with pytest.raises(gates.GateError, match="does not read"):
        gates.check_pending(CORNER, pd.DataFrame(columns=["cell", "pin"]),
                            tmp_path / "none")


@pytest.mark.parametrize("key, argument, judged", [
    (f"proof:yosys_map/{CORNER}", "yosys_judged", ["sg13g2_IOPadIn"]),
    (f"proof:path_check/{CORNER}", "path_judged", ["sg13g2_IOPadOut4mA/c2p"])])
def test_proof_row_stands_while_the_proof_judges_nothing(tmp_path, key, argument,
                                                          judged):
    empty = pd.DataFrame(columns=["cell", "pin"])
    pending = tmp_path / "pending"

    def problems(text, what):
        pending.write_text(text)
        return gates.check_pending(CORNER, empty, pending, **{argument: what})

    row = f"{key}  the proof judged nothing\n"
    assert problems(row, []) == []
    assert "must leave" in problems(row, judged)[0]
    assert "must stand" in problems("", [])[0]
    assert problems("", judged) == []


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
                            error_ff=float("nan"), error_pct=float("nan"), passes=False,
                            note="deck x did not converge: gmin stepping failed"),
                       dict(kind="point", edge="fall", bias_pct=12.5, error_ff=-3.0,
                            error_pct=-2.0, passes=True, note=""),
                       dict(kind="point", edge="rise", bias_pct=47.5, error_ff=2.0,
                            error_pct=1.0, passes=True, note="")][::order])
    row = gates._ac_row(ac)
    assert not row["passes"]
    assert row["figure"].startswith("-3.0 fF (-2.0 %) fall at 12.5 %")
    assert "1 comparison(s) did not run; deck x did not converge" in row["figure"]


def test_gate_errors_name_the_pin():
    summary, ac, medians, values, path = inputs()
    with pytest.raises(gates.GateError, match="sg13g2_IOPadIn/pad: 1 kit median rows|"
                                              "sg13g2_IOPadIn/pad: 0 kit median rows"):
        gates.decide(summary, ac, medians.assign(pin_class="other"), values, path)
    with pytest.raises(gates.GateError, match="sg13g2_IOPadIn/pad: 0 kit comparisons"):
        gates.decide(summary, ac, medians, values.iloc[1:], path)


def test_written_library_checked_against_the_gates(tmp_path):
    summary = CASES / "summary.csv"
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


# ---- rise and fall swap row --------------------------------------------------

def swap_summary(pairs, corners=None):
    corners = corners or ["typ_1p2V_3p3V_25C"] * len(pairs)
    return pd.DataFrame([dict(corner=c, cell=f"cell{i}", pin="pad", rise_capacitance_ff=r,
                              fall_capacitance_ff=f)
                         for i, ((r, f), c) in enumerate(zip(pairs, corners))])


def test_swap_row_names_the_largest_difference(tmp_path):
    pending = tmp_path / "pending"
    for pairs in ([(100.0, 99.0), (50.0, 52.0)], [(50.0, 52.0), (100.0, 99.0)]):
        summary = swap_summary(pairs)
        owner = summary.loc[summary["rise_capacitance_ff"] == 50.0, "cell"].iloc[0]
        pending.write_text(f"{gates.SWAP_KEY}  largest 2.00 fF on {owner} pad at "
                           "typ_1p2V_3p3V_25C\n")
        assert gates.check_swap_row(summary, pending) == []
        pending.write_text(f"{gates.SWAP_KEY}  largest 1.00 fF on {owner} pad at "
                           "typ_1p2V_3p3V_25C\n")
        assert gates.check_swap_row(summary, pending)


def test_swap_row_weighs_the_difference_by_its_tolerance(tmp_path):
    # 10 fF of 20 fF tolerance on 400 fF, against 6 fF of the 10 fF floor
    pending = tmp_path / "pending"
    for pairs in ([(400.0, 390.0), (50.0, 44.0)], [(50.0, 44.0), (400.0, 390.0)]):
        summary = swap_summary(pairs)
        row, difference = gates.largest_edge_difference(summary)
        assert (row["rise_capacitance_ff"], difference) == (50.0, 6.0)
        pending.write_text(f"{gates.SWAP_KEY}  largest 6.00 fF on {row['cell']} pad at "
                           "typ_1p2V_3p3V_25C\n")
        assert gates.check_swap_row(summary, pending) == []


def test_swap_fault_must_run_once_a_pin_qualifies(tmp_path):
    pending = tmp_path / "pending"
    pending.write_text(f"{gates.SWAP_KEY}  largest 10.00 fF on cell0 pad at "
                       "typ_1p2V_3p3V_25C\n")
    # 5 % of 210 fF is 10.5 fF: 10.5 stays under, 10.6 qualifies
    assert gates.check_swap_row(swap_summary([(210.0, 199.5)]), pending) \
        == [f"{gates.SWAP_KEY} does not give the largest measured difference, "
            "10.50 fF on cell0 pad at typ_1p2V_3p3V_25C"]
    problems = gates.check_swap_row(swap_summary([(210.0, 199.4)]), pending)
    assert problems and "must run" in problems[0]
    # below 200 fF the 10 fF floor holds
    assert "must run" in gates.check_swap_row(swap_summary([(60.0, 49.9)]), pending)[0]
    pending.write_text("")
    assert gates.check_swap_row(swap_summary([(60.0, 49.9)]), pending) == []
    assert gates.check_swap_row(swap_summary([(60.0, 59.0)]), pending)


def test_swap_row_is_judged_across_corners(tmp_path):
    # the same pin differs most at the slow corner, in either row order
    pending = tmp_path / "pending"
    pending.write_text(f"{gates.SWAP_KEY}  largest 4.00 fF on cell0 pad at "
                       "slow_1p08V_3p0V_125C\n")
    for order in (1, -1):
        summary = pd.DataFrame([
            dict(corner="typ_1p2V_3p3V_25C",    cell="cell0", pin="pad",
                 rise_capacitance_ff=100.0, fall_capacitance_ff=98.0),
            dict(corner="slow_1p08V_3p0V_125C", cell="cell0", pin="pad",
                 rise_capacitance_ff=100.0, fall_capacitance_ff=96.0)][::order])
        assert gates.check_swap_row(summary, pending) == []
    pending.write_text(f"{gates.SWAP_KEY}  largest 4.00 fF on cell0 pad at "
                       "typ_1p2V_3p3V_25C\n")
    assert gates.check_swap_row(summary, pending)


# ---- causes ------------------------------------------------------------------

@pytest.mark.parametrize("gate, pin_class, names", [
    ("kit_median", "pad three-state",   "R3, R17"),
    ("kit_median", "core enable",       "not traced"),
    ("ac_check",   "core enable",       "B5"),
    ("ac_check",   "pad bidirectional", "not traced"),
    ("path_check", "core data",         "R5, R18"),
])
def test_cause_named_per_gate_and_class(gate, pin_class, names):
    assert names in gates.cause(gate, pin_class)
