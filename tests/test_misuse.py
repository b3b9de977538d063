# ------------------------------------------------------------------------------
# test_misuse.py             edited records and misuse of make
# ------------------------------------------------------------------------------
# The cases of the misuse probe of issue 16, run by make in a copy of the
# checkout: one corner, the sample of sg13g2_IOPadIn and sg13g2_IOPadOut4mA,
# built once; each case edits a record, runs make with the stages before the
# reader held old (make -o), and must fail naming the file.

import os
import shutil
import subprocess
import sys
import time
from pathlib import Path

import pandas as pd
import pytest

from clampcap.liberty import writer
from clampcap.method import build_lock, kit

CORNER  = "typ_1p2V_3p3V_25C"
CELLS   = "sg13g2_IOPadIn sg13g2_IOPadOut4mA"
MAKE_LIMIT = 900                    # s, a guard against a hung make only
BUILT   = ("records", "proofs", "lib")


def make(checkout, *arguments):
    env = {key: value for key, value in os.environ.items()
           if not key.startswith("CLAMPCAP_") and key != "MAKEFLAGS"}
    result = subprocess.run(["make", "--no-print-directory", *arguments,
                             f"CORNER={CORNER}", f"SCOPE=--cells {CELLS}"],
                            cwd=checkout, env=env, capture_output=True, text=True,
                            timeout=MAKE_LIMIT)
    return result.returncode, result.stdout + result.stderr


def copy_checkout(target):
    listed = subprocess.run(["git", "ls-files", "-z"], cwd=kit.ROOT, check=True,
                            capture_output=True).stdout.decode().split("\0")
    for name in filter(None, listed):
        source = kit.ROOT / name
        if source.is_file():
            (target / name).parent.mkdir(parents=True, exist_ok=True)
            shutil.copy2(source, target / name)
    # the packages of this test run, made before the requirements it was made from
    (target / "build").mkdir()
    (target / "build" / "venv").symlink_to(Path(sys.prefix).resolve())
    os.utime(target / "requirements.txt", (0, 0))
    return target


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    checkout = copy_checkout(tmp_path_factory.mktemp("misuse"))
    if not (checkout / "build" / "venv" / ".requirements").is_file():
        pytest.fail("the test's Python is not a build/venv of the Makefile")
    code, output = make(checkout, "library")
    assert code == 0, output[-3000:]
    snapshot = checkout / "snapshot"
    for part in BUILT:
        shutil.copytree(checkout / "build" / part, snapshot / part, symlinks=True)
    return checkout


@pytest.fixture
def checkout(built):
    """The built copy, every record as the first build left it."""
    for part in BUILT:
        shutil.rmtree(built / "build" / part)
        shutil.copytree(built / "snapshot" / part, built / "build" / part, symlinks=True)
    return built


def proofs(checkout):
    return checkout / "build" / "proofs" / CORNER


def records(checkout):
    return checkout / "build" / "records" / CORNER


def edit_csv(path, change):
    frame = pd.read_csv(path, dtype=str, keep_default_na=False)
    change(frame).to_csv(path, index=False)


def fails_naming(checkout, path, *arguments):
    code, output = make(checkout, *arguments)
    assert code != 0, output[-2000:]
    assert str(path.relative_to(checkout)) in output or str(path) in output, output[-2000:]
    return output


# ---- the probe's five cases --------------------------------------------------

def test_a_cell_passed_by_hand_in_the_gates_record_fails(checkout):
    gates = proofs(checkout) / "gates.csv"

    def passed(frame):
        frame.loc[frame["cell"] == "sg13g2_IOPadIn", "passes"] = "True"
        return frame
    edit_csv(gates, passed)
    fails_naming(checkout, gates, "-o", "gates", "library")


def test_a_written_cell_list_by_hand_is_not_read(checkout):
    (proofs(checkout) / "written_cells.txt").write_text("sg13g2_IOPadIn\n")
    code, output = make(checkout, "-o", "gates", "library")
    assert code == 0, output[-2000:]
    written = (checkout / "build" / "lib" / f"clampcap_{CORNER}.lib").read_text()
    assert "cell (sg13g2_IOPadIn)" not in written
    assert ("left out: sg13g2_IOPadIn (pad misses ac_check, pad misses kit_median)"
            in written)


def test_the_worst_ac_row_deleted_fails(checkout):
    # the sample's .ac rows all pass since the tracked reference ramp, so the
    # probe's failing row is now the row nearest its limit
    ac = proofs(checkout) / "ac_check.csv"

    def worst_dropped(frame):
        margin = (pd.to_numeric(frame["error_ff"], errors="coerce").abs()
                  / pd.to_numeric(frame["limit_ff"], errors="coerce"))
        assert margin.notna().any()
        return frame.drop(index=margin.idxmax())
    edit_csv(ac, worst_dropped)
    fails_naming(checkout, ac, "-o", "proofs", "library")


def test_a_kit_values_row_deleted_fails(checkout):
    values = proofs(checkout) / "kit_values.csv"
    edit_csv(values, lambda frame: frame.iloc[1:])
    fails_naming(checkout, values, "-o", "proofs", "library")


def test_a_path_check_row_doubled_fails(checkout):
    path = proofs(checkout) / "path_check.csv"
    edit_csv(path, lambda frame: pd.concat([frame, frame.iloc[:1]]))
    fails_naming(checkout, path, "-o", "proofs", "library")


def test_a_split_edited_in_the_ramps_fails(checkout):
    ramps = records(checkout) / "ramps.csv"

    def split(frame):
        frame.loc[frame.index[0], "static_ff"] = "1.0"
        frame.loc[frame.index[0], "miller_ff"] = "2.0"
        return frame
    edit_csv(ramps, split)
    fails_naming(checkout, ramps, "-o", "records", "library")


def test_a_deck_hash_edited_in_the_summary_fails(checkout):
    summary = records(checkout) / "summary.csv"

    def rehash(frame):
        frame.loc[frame.index[0], "deck_hash"] = "0123456789abcdef"
        return frame
    edit_csv(summary, rehash)
    fails_naming(checkout, summary, "-o", "records", "library")


# ---- rebuilt from the stage whose records fail -------------------------------

def test_make_library_rebuilds_an_edited_record(checkout):
    ac = proofs(checkout) / "ac_check.csv"
    before = ac.read_bytes()
    edit_csv(ac, lambda frame: frame[frame["passes"] == "True"])
    code, output = make(checkout, "library")
    assert code == 0, output[-2000:]
    assert ac.read_bytes() == before


# ---- refusals before any recipe ----------------------------------------------

def test_an_empty_corner_is_refused_before_anything_is_removed(checkout):
    cells = checkout / "build" / "lib" / CORNER
    result = subprocess.run(["make", "--no-print-directory", "cells", "CORNER="],
                            cwd=checkout, capture_output=True, text=True,
                            timeout=MAKE_LIMIT)
    assert result.returncode != 0
    assert "CORNER is empty" in result.stderr
    assert (cells / "header.lib").is_file()


def test_signoff_refuses_naming_the_corner_not_built(checkout):
    code, output = make(checkout, "signoff")
    assert code != 0
    assert "the candidate library of typ_1p5V_3p3V_25C is not built" in output
    assert "SIGNOFF" not in output


def test_a_second_build_is_refused_naming_the_lock(checkout):
    holder = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(60)"])
    try:
        lock = checkout / "build" / "build.lock"
        for _ in range(100):
            if build_lock._stat(holder.pid):
                break
            time.sleep(0.01)
        lock.write_text(f"{holder.pid} {build_lock._stat(holder.pid)[2]}\n")
        code, output = make(checkout, "-n", "library")
        assert code != 0
        assert "build/build.lock is held by another build of this checkout" in output
        assert output.count("\n") <= 1, output
    finally:
        holder.kill()
        holder.wait()
    code, output = make(checkout, "-n", "library")
    assert code == 0, output


# ---- the cells stage ---------------------------------------------------------

def test_the_cells_stage_removes_a_cell_no_longer_measured(checkout):
    folder = checkout / "build" / "lib" / CORNER
    (folder / "sg13g2_IOPadOut30mA.cell").write_text("  cell (sg13g2_IOPadOut30mA) {\n  }\n")
    cells = writer.write_cells(CORNER, records(checkout), folder)
    assert cells == ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"]
    assert sorted(path.name for path in folder.glob("*.cell")) == \
        ["sg13g2_IOPadIn.cell", "sg13g2_IOPadOut4mA.cell"]
