# ------------------------------------------------------------------------------
# test_pending.py            pending list: reader, miss rows and swap fault
# ------------------------------------------------------------------------------

import pandas as pd
import pytest

from clampcap.method import kit
from clampcap.verdict import gates, pending
from test_gates import inputs

CORNER  = kit.DEFAULT_CORNER
SLOW    = "slow_1p08V_3p0V_125C"
NO_MISS = pd.DataFrame(columns=["cell", "pin"])


def read(folder, text):
    """Rows of a pending list of this text; a bad line fails the test."""
    path = folder / "pending"
    path.write_text(text)
    rows, problems = pending.read_pending(path)
    assert problems == []
    return rows


# ---- reader ------------------------------------------------------------------

def test_reader_skips_comments_and_blank_lines(tmp_path):
    assert read(tmp_path, "# a comment\n\nplan:fault:x   a reason here\n") \
        == {"plan:fault:x": "a reason here"}


@pytest.mark.parametrize("line, message", [
    ("garbled", "not in signoff's form"),
    ("plan:driver_library:sg13g2_buf_1", "no reason"),
    ("plan:driver_library:sg13g2_buf_1   ", "no reason"),
    ("plan:a:b:c  four parts", "not in signoff's form"),
    ("written:kit_median:sg13g2_IOPadIn/typ/pad  keyed by gate", "keyed by cell, corner"),
    ("plan:fault:x  a second reason", "key stands twice"),
])
def test_bad_pending_line_fails_naming_the_line(tmp_path, line, message):
    path = tmp_path / "pending"
    path.write_text(f"# a comment\nplan:fault:x  a reason\n{line}\n")
    problems = pending.check_corner(CORNER, NO_MISS, path)
    assert len(problems) == 1 and message in problems[0] and "line 3" in problems[0]


@pytest.mark.parametrize("damage, message", [("missing", "does not read"),
                                             ("folder", "does not read"),
                                             ("not text", "not UTF-8 text")])
def test_pending_list_that_does_not_read_fails(tmp_path, damage, message):
    path = tmp_path / "pending"
    if damage == "folder":
        path.mkdir()
    elif damage == "not text":
        path.write_bytes(b"plan:fault:x  \xff\xfe garbled\n")
    with pytest.raises(pending.PendingError, match=message):
        pending.check_corner(CORNER, NO_MISS, path)
    with pytest.raises(pending.PendingError, match=message):
        pending.check_corners([CORNER], swap_summary([(100.0, 99.0)]), path)


def test_each_check_reads_the_list_once(tmp_path, monkeypatch):
    path = tmp_path / "pending"
    path.write_text(f"{pending.SWAP_KEY}  largest 1.00 fF on cell0 pad at {CORNER}\n")
    reads = []
    original = pending.read_pending

    def counted(pending_path):
        reads.append(pending_path)
        return original(pending_path)

    monkeypatch.setattr(pending, "read_pending", counted)
    pending.check_corner(CORNER, NO_MISS, path, yosys_judged=[], path_judged=[])
    assert len(reads) == 1
    assert pending.check_corners([CORNER], swap_summary([(100.0, 99.0)]), path) == []
    assert len(reads) == 2


# ---- one corner --------------------------------------------------------------

def test_pending_rows_must_carry_every_miss(tmp_path):
    _, _, misses = gates.decide(*inputs(median_pass=(False, True), path_pass=False))
    rows = pending.pending_rows(CORNER, misses)
    assert [r.split()[0] for r in rows] == [
        f"written:sg13g2_IOPadIn/{CORNER}/pad", f"written:sg13g2_IOPadOut4mA/{CORNER}/c2p"]
    assert "kit_median: class pad input median 58.3 %" in rows[0]
    assert "limit 25 % plain" in rows[0] and "R3, R17" in rows[0]
    path = tmp_path / "pending"

    def problems(text):
        path.write_text(text)
        return pending.check_corner(CORNER, misses, path)

    assert problems("\n".join(rows) + "\n") == []
    assert any("not on the pending list" in p for p in problems(rows[0] + "\n"))
    assert any("measured" in p
               for p in problems("\n".join(r.replace("+24.4", "+20.0") for r in rows)))
    assert any("limit 10 %" in p
               for p in problems("\n".join(r.replace("limit 10 %", "limit 20 %")
                                           for r in rows)))
    assert any("gate path_check" in p
               for p in problems("\n".join(r.replace("path_check:", "path:") for r in rows)))
    assert any("no miss behind it" in p
               for p in problems("\n".join(rows) + f"\nwritten:x/{CORNER}/pad  stale row\n"))
    # a row of another corner is that corner's to judge
    assert problems("\n".join(rows) + f"\nwritten:x/{SLOW}/pad  other corner\n") == []


@pytest.mark.parametrize("key, argument, judged", [
    (f"proof:yosys_map/{CORNER}", "yosys_judged", ["sg13g2_IOPadIn"]),
    (f"proof:path_check/{CORNER}", "path_judged", ["sg13g2_IOPadOut4mA/c2p"])])
def test_proof_row_stands_while_the_proof_judges_nothing(tmp_path, key, argument,
                                                          judged):
    path = tmp_path / "pending"

    def problems(text, what):
        path.write_text(text)
        return pending.check_corner(CORNER, NO_MISS, path, **{argument: what})

    row = f"{key}  the proof judged nothing\n"
    assert problems(row, []) == []
    assert "must leave" in problems(row, judged)[0]
    assert "must stand" in problems("", [])[0]
    assert problems("", judged) == []


# ---- rise and fall swap fault ------------------------------------------------

def swap_summary(pairs, corners=None):
    corners = corners or [CORNER] * len(pairs)
    return pd.DataFrame([dict(corner=corner, cell=f"cell{number}", pin="pad",
                              rise_capacitance_ff=rise, fall_capacitance_ff=fall)
                         for number, ((rise, fall), corner)
                         in enumerate(zip(pairs, corners))])


def swap_rows(folder, text):
    return read(folder, f"{pending.SWAP_KEY}  {text}\n")


def test_swap_row_names_the_largest_difference(tmp_path):
    for pairs in ([(100.0, 99.0), (50.0, 52.0)], [(50.0, 52.0), (100.0, 99.0)]):
        summary = swap_summary(pairs)
        owner = summary.loc[summary["rise_capacitance_ff"] == 50.0, "cell"].iloc[0]
        rows = swap_rows(tmp_path, f"largest 2.00 fF on {owner} pad at {CORNER}")
        assert pending.check_swap_row(summary, rows) == []
        rows = swap_rows(tmp_path, f"largest 1.00 fF on {owner} pad at {CORNER}")
        assert pending.check_swap_row(summary, rows)


def test_swap_row_weighs_the_difference_by_its_tolerance(tmp_path):
    # 10 fF of 20 fF tolerance on 400 fF, against 6 fF of the 10 fF floor
    for pairs in ([(400.0, 390.0), (50.0, 44.0)], [(50.0, 44.0), (400.0, 390.0)]):
        summary = swap_summary(pairs)
        row, difference = pending.largest_edge_difference(summary)
        assert (row["rise_capacitance_ff"], difference) == (50.0, 6.0)
        rows = swap_rows(tmp_path, f"largest 6.00 fF on {row['cell']} pad at {CORNER}")
        assert pending.check_swap_row(summary, rows) == []


def test_swap_fault_must_run_once_a_pin_qualifies(tmp_path):
    rows = swap_rows(tmp_path, f"largest 10.00 fF on cell0 pad at {CORNER}")
    # 5 % of 210 fF is 10.5 fF: 10.5 stays under, 10.6 qualifies
    assert pending.check_swap_row(swap_summary([(210.0, 199.5)]), rows) \
        == [f"{pending.SWAP_KEY} does not give the largest measured difference, "
            f"10.50 fF on cell0 pad at {CORNER}"]
    problems = pending.check_swap_row(swap_summary([(210.0, 199.4)]), rows)
    assert problems and "must run" in problems[0]
    # below 200 fF the 10 fF floor holds: 10.0 stays under, 10.1 qualifies
    assert pending.check_swap_row(swap_summary([(60.0, 50.0)]), rows) == []
    assert "must run" in pending.check_swap_row(swap_summary([(60.0, 49.9)]), rows)[0]
    assert pending.check_swap_row(swap_summary([(60.0, 49.9)]), {}) == []
    assert pending.check_swap_row(swap_summary([(60.0, 59.0)]), {}) \
        == [f"{pending.SWAP_KEY} missing while no pin qualifies"]


def test_swap_row_is_judged_across_corners(tmp_path):
    # the same pin differs most at the slow corner, in either row order
    rows = swap_rows(tmp_path, f"largest 4.00 fF on cell0 pad at {SLOW}")
    for order in (1, -1):
        summary = pd.DataFrame([
            dict(corner=CORNER, cell="cell0", pin="pad",
                 rise_capacitance_ff=100.0, fall_capacitance_ff=98.0),
            dict(corner=SLOW,   cell="cell0", pin="pad",
                 rise_capacitance_ff=100.0, fall_capacitance_ff=96.0)][::order])
        assert pending.check_swap_row(summary, rows) == []
    rows = swap_rows(tmp_path, f"largest 4.00 fF on cell0 pad at {CORNER}")
    assert pending.check_swap_row(summary, rows)


def test_swap_key_is_matched_whole(tmp_path):
    rows = read(tmp_path, f"{pending.SWAP_KEY}_x  largest 1.00 fF on cell0 pad at "
                          f"{CORNER}\n")
    assert pending.check_swap_row(swap_summary([(100.0, 99.0)]), rows) \
        == [f"{pending.SWAP_KEY} missing while no pin qualifies"]


def test_swap_row_with_no_measured_pin_fails():
    with pytest.raises(pending.PendingError, match="no measured pin"):
        pending.check_swap_row(pd.DataFrame(columns=swap_summary([(1.0, 1.0)]).columns),
                               {})


# ---- across corners ----------------------------------------------------------

def test_present_row_of_a_built_corner_fails(tmp_path):
    summary = swap_summary([(100.0, 99.0), (100.0, 97.0)], [CORNER, SLOW])
    swap = f"{pending.SWAP_KEY}  largest 3.00 fF on cell1 pad at {SLOW}\n"
    path = tmp_path / "pending"
    path.write_text(swap)
    assert pending.check_corners([CORNER, SLOW], summary, path) == []
    # the present row of a corner not built stays
    path.write_text(f"{pending.SWAP_KEY}  largest 1.00 fF on cell0 pad at {CORNER}\n"
                    f"clampcap:liberty:{SLOW}/present  not built\n")
    assert pending.check_corners([CORNER], summary.iloc[:1], path) == []
    path.write_text(swap + f"clampcap:liberty:{SLOW}/present  not built\n")
    problems = pending.check_corners([CORNER, SLOW], summary, path)
    assert len(problems) == 1 and f"{SLOW} is built" in problems[0]


def test_bad_line_fails_the_check_across_corners(tmp_path):
    path = tmp_path / "pending"
    path.write_text(f"{pending.SWAP_KEY}  largest 1.00 fF on cell0 pad at {CORNER}\n"
                    "garbled\n")
    problems = pending.check_corners([CORNER], swap_summary([(100.0, 99.0)]), path)
    assert len(problems) == 1 and "line 2" in problems[0]
