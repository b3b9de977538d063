# ------------------------------------------------------------------------------
# test_corners.py            report and checks across corners
# ------------------------------------------------------------------------------

import re

import pandas as pd
import pytest

from command_line import one_line_error
from clampcap.method import kit, records, sweep
from clampcap.verdict import corners, pending
from sealed import seal, seal_folder
from test_records import PINS, SLEWS, ramp_rows

# Records and proofs are made up, one set a corner, with values that differ
# between corners so that a column taken from the wrong corner shows.
TYPICAL = "typ_1p2V_3p3V_25C"
SLOW    = "slow_1p08V_3p0V_125C"
SHIFT   = {TYPICAL: 0.0, SLOW: 5.0}          # fF added at each corner


def corner_run(folder, name):
    ramps = ramp_rows().assign(corner=name)
    ramps["capacitance_ff"] += SHIFT[name]
    summary = sweep.summarise_pins(ramps)
    out = folder / "records" / name
    out.mkdir(parents=True)
    ramps.to_csv(out / "ramps.csv", index=False, float_format="%.6g")
    summary.to_csv(out / "summary.csv", index=False, float_format="%.6g")
    records.selection_frame(name, PINS, {p.key: SLEWS for p in PINS}) \
        .to_csv(out / records.SELECTION_NAME, index=False)

    proofs = folder / "proofs" / name
    proofs.mkdir(parents=True)
    pins = [(p.cell, p.pin, p.pin_class) for p in PINS]
    shift = SHIFT[name]
    pd.DataFrame([dict(cell=c, pin=p, figure=f, measured_ff=40.0 + shift,
                       shipped_ff=42.0 + 2 * shift, error_pct=-4.8)
                  for c, p, _ in pins for f in corners.FIGURES]) \
        .to_csv(proofs / "kit_values.csv", index=False)
    pd.DataFrame([dict(pin_class=k, netlist="plain", values=7, cells=1,
                       median_abs_error_pct=5.0 + shift, median_error_pct=-5.0,
                       limit_pct=25, passes=True) for _, _, k in pins]) \
        .to_csv(proofs / "kit_median.csv", index=False)
    pd.DataFrame([dict(cell="sg13g2_IOPadOut4mA", pin="c2p", state="none", edge=edge,
                       analysis=analysis, error_pct=error + shift,
                       driver_error_pct=3.0, passes=abs(error + shift) <= 10)
                  for edge in ("rise", "fall")
                  for analysis, error in (("max", 8.0), ("min", -2.0))]) \
        .to_csv(proofs / "path_check.csv", index=False)
    pd.DataFrame([dict(cell=c, pin=p, state="none", kind="window", edge="rise",
                       error_ff=1.0 + shift, passes=True) for c, p, _ in pins]) \
        .to_csv(proofs / "ac_check.csv", index=False)
    pd.DataFrame([dict(cell=c, pin=p, gate="path_check",
                       passes=not (shift and p == "c2p"), figure="x", limit="10 %")
                  for c, p, _ in pins]).to_csv(proofs / "gates.csv", index=False)
    seal_folder(out)
    seal_folder(proofs)
    return folder / "records", folder / "proofs"


def both(tmp_path):
    for name in (TYPICAL, SLOW):
        record_dir, proof_dir = corner_run(tmp_path, name)
    return corners.read_corners([TYPICAL, SLOW], record_dir, proof_dir)


# ---- report ------------------------------------------------------------------

def test_report_gives_each_corner_beside_the_shipped_value(tmp_path):
    text = corners.build_report(both(tmp_path))
    for title in ("1. Corners", "2. Pin capacitance across corners",
                  "3. Kit median per class", "4. Path check per pin",
                  "5. .ac check per pin", "6. Written libraries"):
        assert title in text
    line = next(l for l in text.splitlines()
                if l.startswith("sg13g2_IOPadIn") and " capacitance " in l)
    # typ, then slow: measured over shipped, and the written mark
    assert line.split()[3:] == ["40.00", "/", "42.00", "*", "45.00", "/", "52.00", "*"]
    median = next(l for l in text.splitlines() if l.startswith("pad input"))
    assert median.split()[2:] == ["5.0", "%", "pass", "10.0", "%", "pass"]
    # the slow corner misses the path check on c2p and writes no Out cell
    path = next(l for l in text.splitlines()
                if l.startswith("sg13g2_IOPadOut4mA") and " max " in l)
    assert path.split()[3:] == ["+8.0", "(", "+3.0)", "pass", "+13.0", "(", "+3.0)",
                                "miss"]
    written = text.split("6. Written libraries")[1]
    written = next(l for l in written.splitlines() if l.startswith(SLOW))
    assert "1 pin(s): sg13g2_IOPadOut4mA/c2p" in written


def test_written_cells_come_from_the_gates(tmp_path):
    data = both(tmp_path)
    # the slow corner's c2p misses its gate
    assert data[TYPICAL]["written"] == ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"]
    assert data[SLOW]["written"] == ["sg13g2_IOPadIn"]


def test_pin_whose_comparisons_never_ran_prints_no_nan(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path, TYPICAL)
    path = proof_dir / TYPICAL / "ac_check.csv"
    frame = pd.read_csv(path)
    frame.loc[0, ["error_ff", "passes"]] = [None, False]
    frame.to_csv(path, index=False)
    seal(path)
    text = corners.build_report(corners.read_corners([TYPICAL], record_dir, proof_dir))
    line = next(l for l in text.split("5. .ac check per pin")[1].splitlines()
                if l.startswith(frame.loc[0, "cell"]))
    assert line.split()[2:] == ["none", "ran", "1/1"]
    assert not re.search(r"\bnan\b", text, re.IGNORECASE)


def test_written_table_wraps_a_long_miss_list(tmp_path):
    data = both(tmp_path)
    pins = [f"sg13g2_IOPadInOut30mA/pin{number}" for number in range(12)]
    gate_rows = pd.DataFrame([dict(cell="sg13g2_IOPadInOut30mA", pin=pin.split("/")[1],
                                   gate="path_check", passes=False) for pin in pins])
    data[SLOW]["gates"] = gate_rows
    table = corners.written_table(data).splitlines()
    start = table[0].index("misses")
    assert all(len(line) <= start + corners.MISS_WIDTH for line in table)
    slow = [line[start:] for line in table[table.index(next(
        l for l in table if l.startswith(SLOW))):]]
    assert " ".join(slow) == "12 pin(s): " + ", ".join(sorted(pins))


@pytest.mark.parametrize("values, largest", [([3.0, -4.0], -4.0), ([-4.0, 3.0], -4.0),
                                             ([4.0, -4.0], 4.0), ([-4.0, 4.0], 4.0)])
def test_largest_by_magnitude_in_both_orders(values, largest):
    assert corners.largest_by_magnitude(values) == largest


def test_an_unbuilt_corner_fails(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path, TYPICAL)
    with pytest.raises(corners.CornersError, match=f"{SLOW} is not built"):
        corners.read_corners([TYPICAL, SLOW], record_dir, proof_dir)


@pytest.mark.parametrize("name", ["kit_values.csv", "kit_median.csv", "path_check.csv",
                                  "ac_check.csv", "gates.csv"])
def test_a_missing_proof_fails(tmp_path, name):
    record_dir, proof_dir = corner_run(tmp_path, TYPICAL)
    (proof_dir / TYPICAL / name).unlink()
    seal(proof_dir / TYPICAL / name)
    with pytest.raises(corners.CornersError, match="missing"):
        corners.read_corners([TYPICAL], record_dir, proof_dir)


def test_garbled_values_fail(tmp_path):
    record_dir, proof_dir = corner_run(tmp_path, TYPICAL)
    path = proof_dir / TYPICAL / "kit_values.csv"
    frame = pd.read_csv(path).astype({"shipped_ff": object})
    frame.loc[0, "shipped_ff"] = "abc"
    frame.to_csv(path, index=False)
    seal(path)
    with pytest.raises(corners.CornersError, match="shipped_ff is 'abc' at row 2"):
        corners.read_corners([TYPICAL], record_dir, proof_dir)
    frame.loc[0, "shipped_ff"] = 42.0
    frame.to_csv(path, index=False)
    (proof_dir / TYPICAL / "gates.csv").write_text("cell,pin,passes\nx,y,maybe\n")
    seal(path, proof_dir / TYPICAL / "gates.csv")
    with pytest.raises(corners.CornersError, match="passes column"):
        corners.read_corner(TYPICAL, record_dir, proof_dir)


@pytest.mark.parametrize("name", ["kit_values.csv", "kit_median.csv", "path_check.csv",
                                  "ac_check.csv", "gates.csv"])
def test_an_empty_proof_fails_naming_the_file(tmp_path, name):
    record_dir, proof_dir = corner_run(tmp_path, TYPICAL)
    path = proof_dir / TYPICAL / name
    path.write_text(path.read_text().splitlines()[0] + "\n")
    seal(path)
    with pytest.raises(corners.CornersError, match=f"{TYPICAL} .* is empty: .*{name}"):
        corners.read_corners([TYPICAL], record_dir, proof_dir)


@pytest.mark.parametrize("name", ["kit_values.csv", "kit_median.csv"])
def test_a_doubled_row_fails(tmp_path, name):
    record_dir, proof_dir = corner_run(tmp_path, TYPICAL)
    path = proof_dir / TYPICAL / name
    frame = pd.read_csv(path)
    pd.concat([frame, frame.iloc[[0]]]).to_csv(path, index=False)
    seal(path)
    data = corners.read_corners([TYPICAL], record_dir, proof_dir)
    with pytest.raises(corners.CornersError, match="2 rows where one is allowed"):
        corners.build_report(data)


def test_unknown_or_doubled_corner_fails(tmp_path):
    with pytest.raises(kit.KitError, match="unknown corner"):
        corners.read_corners(["nokit"], tmp_path, tmp_path)
    with pytest.raises(corners.CornersError, match="twice"):
        corners.read_corners([TYPICAL, TYPICAL], tmp_path, tmp_path)


# ---- checks ------------------------------------------------------------------

def test_present_row_of_a_built_corner_fails(tmp_path):
    data = both(tmp_path)
    row, difference = pending.largest_edge_difference(corners.all_summaries(data))
    swap = (f"{pending.SWAP_KEY}  largest {difference:.2f} fF on {row['cell']} "
            f"{row['pin']} at {row['corner']}\n")
    path = tmp_path / "pending"
    path.write_text(swap)
    assert corners.check_pending(data, path) == []
    path.write_text(swap + f"clampcap:liberty:{SLOW}/present  not built\n")
    problems = corners.check_pending(data, path)
    assert len(problems) == 1 and f"{SLOW} is built" in problems[0]


def test_command_line_names_a_missing_corner_in_one_line(tmp_path, capsys):
    assert corners.main(["--corners", "nokit"]) == 1
    assert capsys.readouterr().err.strip().count("\n") == 0


def test_out_that_is_a_folder_fails_naming_it(tmp_path, capsys):
    record_dir, proof_dir = corner_run(tmp_path, TYPICAL)
    code = corners.main(["--corners", TYPICAL, "--records", str(record_dir),
                         "--proofs", str(proof_dir), "--out", str(tmp_path)])
    assert f"--out {tmp_path} is a folder, not a file" in one_line_error(capsys, code)


def test_pending_list_that_does_not_read_fails_in_one_line(tmp_path, capsys):
    record_dir, proof_dir = corner_run(tmp_path, TYPICAL)
    path = tmp_path / "pending"
    path.write_bytes(b"plan:fault:x  \xff garbled\n")
    assert corners.main(["--corners", TYPICAL, "--records", str(record_dir),
                         "--proofs", str(proof_dir), "--pending", str(path)]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and "not UTF-8 text" in error
