# ------------------------------------------------------------------------------
# test_report.py             corner report and the record reader
# ------------------------------------------------------------------------------

import pandas as pd
import pytest

from clampcap.method import records
from clampcap.verdict import report
from sealed import seal, seal_folder


def test_missing_record_fails(tmp_path):
    with pytest.raises(report.ReportError, match="ramp record missing"):
        report.build_report("typ_1p2V_3p3V_25C", tmp_path / "records", tmp_path / "proofs")


def test_missing_report_column_fails():
    with pytest.raises(report.ReportError, match="columns missing: passes"):
        report._table(pd.DataFrame(dict(cell=["x"])), ["cell", "passes"])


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

CORNER = "typ_1p2V_3p3V_25C"
ENABLED = ("sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut4mA", "sg13g2_IOPadInOut30mA")


def corner_run(folder, path_rows=True):
    """Records and proofs of one corner, made up but consistent."""
    from clampcap.method import sweep
    from clampcap.proofs import yosys_map
    from test_records import ramp_rows, write
    ramps = ramp_rows().assign(static_ff=20.0, miller_ff=0.0, miller_note="no stage",
                               points=300)
    write(folder / "records" / CORNER, ramps=ramps, summary=sweep.summarise_pins(ramps))
    proofs = folder / "proofs" / CORNER
    proofs.mkdir(parents=True)
    pins = [("sg13g2_IOPadIn", "pad", "pad input"), ("sg13g2_IOPadOut4mA", "c2p", "core data")]
    # the pad's points on a reference ramp, its window on the index ramp
    # the core pin's points on its second doubling; kind, slew, ramp over
    # tau, tau, doublings, change
    ramps = {("sg13g2_IOPadIn", "point"): ("reference", 7.0, 38.8, 0.2051, "", ""),
             ("sg13g2_IOPadIn", "window"): ("index", 3.5, 19.4, 0.2051, "", ""),
             ("sg13g2_IOPadOut4mA", "point"): ("reference", 10.0, "", "", 2, 1.5),
             ("sg13g2_IOPadOut4mA", "window"): ("index", 2.5, "", "", "", "")}
    pd.DataFrame([dict(cell=c, pin=p, state="none", kind=kind, edge="rise",
                       bias_pct=47.5 if kind == "point" else "", gain="", ac_ff=40.0,
                       ac_repaired_ff=40.1, ramp_kind=ramps[c, kind][0],
                       slew_ns=ramps[c, kind][1], ramp_over_tau=ramps[c, kind][2],
                       diode_tau_ns=ramps[c, kind][3], doublings=ramps[c, kind][4],
                       ramp_change_pct=ramps[c, kind][5],
                       continued_points=8 if kind == "window" and p == "c2p" else 0,
                       ramp_ff=41.0, error_ff=1.0, error_pct=2.5, passes=True)
                  for c, p, _ in pins for kind in ("point", "window")]) \
        .to_csv(proofs / "ac_check.csv", index=False)
    pd.DataFrame([dict(pin_class=k, netlist="plain", values=7, cells=1,
                       median_abs_error_pct=5.0, median_error_pct=-5.0, limit_pct=25,
                       passes=True) for _, _, k in pins]).to_csv(proofs / "kit_median.csv",
                                                                 index=False)
    pd.DataFrame([dict(cell=c, pin=p, figure="capacitance", measured_ff=40.0,
                       shipped_ff=42.0, error_pct=-4.8) for c, p, _ in pins]) \
        .to_csv(proofs / "kit_values.csv", index=False)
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
    for title in ("1. Window", "5. Path check", "7. Misses", "8. Yosys map",
                  "9. Three-state check"):
        assert title in text
    assert "No pin misses a gate." in text and "result       PASS" in text


def ac_tables(text):
    """Rows of the comparison table and of the reference search table."""
    section = text[text.index("3. .ac admittance check"):text.index("4. Kit median")]
    tables = section.split("\n\n")[1:3]
    return [[line.split() for line in table.splitlines()
             if line.lstrip().startswith("sg13g2_")] for table in tables]


def test_report_names_the_ramp_of_each_ac_row(tmp_path):
    rows, search = ac_tables(report.build_report(CORNER, *corner_run(tmp_path)))
    # cell pin state kind edge bias gain ac repaired ramp_kind slew_ns
    # ramp_over_tau ramp error error% continued passes
    assert [(r[0], r[3], r[9], r[10], r[11], r[15]) for r in rows] == [
        ("sg13g2_IOPadIn", "point", "reference", "7.00", "38.80", "0"),
        ("sg13g2_IOPadIn", "window", "index", "3.50", "19.40", "0"),
        ("sg13g2_IOPadOut4mA", "point", "reference", "10.00", "NaN", "0"),
        ("sg13g2_IOPadOut4mA", "window", "index", "2.50", "NaN", "8")]
    assert search == [["sg13g2_IOPadOut4mA", "c2p", "none", "reference", "10.00", "2",
                       "1.50", "yes"]]


@pytest.mark.parametrize("change, doublings, settled", [("1.99", "2", "yes"),
                                                        ("2.01", "5", "no"),
                                                        ("", "", "not run")])
def test_reference_search_table_says_whether_it_settled(tmp_path, change, doublings,
                                                        settled):
    record_dir, proof_dir = corner_run(tmp_path)
    path = proof_dir / CORNER / "ac_check.csv"
    frame = pd.read_csv(path)
    core = (frame["cell"] == "sg13g2_IOPadOut4mA") & (frame["kind"] == "point")
    frame["ramp_change_pct"] = frame["ramp_change_pct"].astype(object)
    frame["doublings"] = frame["doublings"].astype(object)
    frame.loc[core, "ramp_change_pct"] = change
    frame.loc[core, "doublings"] = doublings
    frame.to_csv(path, index=False)
    seal(path)
    _, search = ac_tables(report.build_report(CORNER, record_dir, proof_dir))
    assert len(search) == 1 and " ".join(search[0]).endswith(f" {settled}")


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
