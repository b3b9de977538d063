# ------------------------------------------------------------------------------
# test_kit_median.py         kit median per pin class
# ------------------------------------------------------------------------------

import pandas as pd
import pytest

from command_line import one_line_error, parser_of
from sealed import seal
from clampcap.liberty import reader
from clampcap.method import kit
from clampcap.proofs import kit_median


def values(errors, pin_class="core data", netlist="plain"):
    return pd.DataFrame([dict(corner="c", cell=f"cell{i}", pin="c2p", pin_class=pin_class,
                              figure="capacitance", netlist=netlist, measured_ff=0.0,
                              shipped_ff=0.0, error_pct=e) for i, e in enumerate(errors)])


def test_median_over_every_measured_value():
    # five cells at 10 to 50 %: the median is 30 %, so the class misses
    medians = kit_median.class_medians(values([10, 20, 30, 40, 50]))
    row = medians.iloc[0]
    assert row["median_abs_error_pct"] == 30 and not row["passes"]


def test_limit_edges_plain_and_extracted():
    # the specification's 25 % plain and 10 % extracted, and just past each
    assert kit_median.class_medians(values([25.0])).iloc[0]["passes"]
    assert not kit_median.class_medians(values([25.01])).iloc[0]["passes"]
    assert not kit_median.class_medians(values([-25.01])).iloc[0]["passes"]
    assert kit_median.class_medians(values([10.0], netlist="extracted")).iloc[0]["passes"]
    assert not kit_median.class_medians(values([10.01], netlist="extracted")).iloc[0]["passes"]


def test_worst_value_in_both_orders():
    # |-40| is the largest error, in either order
    for order in ([-40, 5, 20], [20, 5, -40]):
        assert kit_median.class_medians(values(order)).iloc[0]["worst_error_pct"] == -40


def test_hand_calculation_of_one_error():
    summary = pd.DataFrame([dict(corner="c", cell="x", pin="p", pin_class="core data",
                                 capacitance_ff=33.0, rise_capacitance_ff=30.0,
                                 fall_capacitance_ff=33.0, rise_min_ff=20.0,
                                 rise_max_ff=40.0, fall_min_ff=25.0, fall_max_ff=45.0)])
    shipped = pd.DataFrame([dict(cell="x", pin="p", capacitance=27.5, rise=27.5, fall=27.5,
                                 rise_min=22.0, rise_max=30.0, fall_min=20.0,
                                 fall_max=50.0)])
    rows = kit_median.compare(summary, shipped).set_index("figure")
    # (33 - 27.5) / 27.5 = +20 %; a factor of 2 or a swapped sign would show
    assert rows.loc["capacitance", "error_pct"] == pytest.approx(20.0)
    # (45 - 50) / 50 = -10 %; (20 - 22) / 22 = -9.09 %
    assert rows.loc["fall_range_max", "error_pct"] == pytest.approx(-10.0)
    assert rows.loc["rise_range_min", "error_pct"] == pytest.approx(-100 / 11)


# ---- shipped and measured values past the guard ------------------------------

def one_pin(measured_ff=1.0, shipped_ff=1.0):
    summary = pd.DataFrame([dict(corner="c", cell="x", pin="p", pin_class="core data",
                                 capacitance_ff=measured_ff, rise_capacitance_ff=1.0,
                                 fall_capacitance_ff=1.0, rise_min_ff=1.0, rise_max_ff=1.0,
                                 fall_min_ff=1.0, fall_max_ff=1.0)])
    shipped = pd.DataFrame([dict(cell="x", pin="p", capacitance=shipped_ff, rise=1.0,
                                 fall=1.0, rise_min=1.0, rise_max=1.0, fall_min=1.0,
                                 fall_max=1.0)])
    return summary, shipped


@pytest.mark.parametrize("shipped_ff", [0.0, -1.0, float("nan")])
def test_shipped_value_not_positive_or_not_finite_fails(shipped_ff):
    with pytest.raises(kit_median.KitMedianError, match="capacitance: measured 1.0, shipped"):
        kit_median.compare(*one_pin(shipped_ff=shipped_ff))


def test_measured_value_not_finite_fails():
    with pytest.raises(kit_median.KitMedianError, match="measured nan, shipped 1.0"):
        kit_median.compare(*one_pin(measured_ff=float("nan")))


def test_missing_or_garbled_inputs_fail():
    summary = pd.DataFrame([dict(corner="c", cell="x", pin="p", pin_class="core data",
                                 capacitance_ff=float("nan"), rise_capacitance_ff=1,
                                 fall_capacitance_ff=1, rise_min_ff=1, rise_max_ff=1,
                                 fall_min_ff=1, fall_max_ff=1)])
    shipped = pd.DataFrame([dict(cell="x", pin="p", capacitance=1, rise=1, fall=1,
                                 rise_min=1, rise_max=1, fall_min=1, fall_max=1)])
    with pytest.raises(kit_median.KitMedianError):
        kit_median.compare(summary, shipped)
    with pytest.raises(kit_median.KitMedianError, match="0 shipped"):
        kit_median.compare(summary.assign(pin="q"), shipped)
    with pytest.raises(kit_median.KitMedianError):
        kit_median.compare(summary.iloc[0:0], shipped)
    with pytest.raises(kit_median.KitMedianError):
        kit_median.class_medians(values([]).iloc[0:0])


def test_shipped_values_read_from_the_kit():
    shipped = reader.pin_capacitance(kit.io_liberty(kit.DEFAULT_CORNER))
    pad = shipped[(shipped["cell"] == "sg13g2_IOPadIn") & (shipped["pin"] == "pad")].iloc[0]
    # read by hand in the kit's sg13g2_io typ Liberty: capacitance : 0.220657 pF
    assert pad["capacitance"] == pytest.approx(220.657)


def test_histogram_per_class(tmp_path):
    frame = pd.concat([values([10, 20]), values([-50], pin_class="pad input")])
    paths = kit_median.histograms(frame, tmp_path)
    assert sorted(p.name for p in paths) == ["kit_median_core_data.png",
                                             "kit_median_pad_input.png"]
    assert all(p.stat().st_size > 1000 for p in paths)


# ---- command line ------------------------------------------------------------

CORNER = kit.DEFAULT_CORNER


def records_folder(folder):
    """A records folder holding one measured pin as CORNER/summary.csv."""
    summary, _ = one_pin()
    (folder / "records" / CORNER).mkdir(parents=True)
    summary.assign(corner=CORNER, cell="sg13g2_IOPadIn", pin="pad").to_csv(
        folder / "records" / CORNER / "summary.csv", index=False)
    seal(folder / "records" / CORNER / "summary.csv")
    return folder / "records"


def test_every_flag_has_a_help_text(monkeypatch):
    actions = [a for a in parser_of(kit_median, monkeypatch)._actions if a.dest != "help"]
    assert {a.dest for a in actions} == {"corner", "records", "proofs"}
    assert all(a.help and len(a.help) > 10 for a in actions)


@pytest.mark.parametrize("name", ["", " " + CORNER, "typ_9V_25C"])
def test_cli_bad_corner(tmp_path, capsys, name):
    code = kit_median.main(["--corner", name, "--records", str(records_folder(tmp_path)),
                            "--proofs", str(tmp_path / "proofs")])
    assert f"unknown corner {name!r}" in one_line_error(capsys, code)


@pytest.mark.parametrize("make", [lambda path: None, lambda path: path.mkdir()],
                         ids=["absent", "folder"])
def test_cli_missing_summary(tmp_path, capsys, make):
    (tmp_path / "records" / CORNER).mkdir(parents=True)
    make(tmp_path / "records" / CORNER / "summary.csv")
    code = kit_median.main(["--records", str(tmp_path / "records"),
                            "--proofs", str(tmp_path / "proofs")])
    assert "not found" in one_line_error(capsys, code)


def test_cli_records_of_another_corner_only(tmp_path, capsys):
    (tmp_path / "records" / "typ_1p5V_3p3V_25C").mkdir(parents=True)
    one_pin()[0].to_csv(tmp_path / "records" / "typ_1p5V_3p3V_25C" / "summary.csv",
                        index=False)
    code = kit_median.main(["--records", str(tmp_path / "records"),
                            "--proofs", str(tmp_path / "proofs")])
    line = one_line_error(capsys, code)
    assert f"{CORNER}/summary.csv not found" in line


@pytest.mark.parametrize("content, message", [
    (b"corner,cell\n\xff\xfe\x80,\x81\n", "does not read"),
    (b"cell,pin\nx,p\n", "lacks column corner"),
    (b"corner,cell,pin\n" + CORNER.encode() + b",x,p\n", "lacks column pin_class"),
])
def test_cli_unreadable_summary(tmp_path, capsys, content, message):
    (tmp_path / "records" / CORNER).mkdir(parents=True)
    (tmp_path / "records" / CORNER / "summary.csv").write_bytes(content)
    seal(tmp_path / "records" / CORNER / "summary.csv")
    code = kit_median.main(["--records", str(tmp_path / "records"),
                            "--proofs", str(tmp_path / "proofs")])
    assert message in one_line_error(capsys, code)


@pytest.mark.parametrize("out, file", [("out", "out"), ("out", f"out/{CORNER}")])
def test_cli_out_is_a_file(tmp_path, capsys, out, file):
    (tmp_path / file).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / file).write_text("a file\n")
    code = kit_median.main(["--records", str(records_folder(tmp_path)),
                            "--proofs", str(tmp_path / out)])
    assert f"{tmp_path / file} is not a folder" in one_line_error(capsys, code)


@pytest.mark.parametrize("arguments", [["--netlist"], ["--summary", "summary.csv"],
                                       ["--out", "proofs"]])
def test_cli_bad_flag_in_one_line(capsys, arguments):
    code = kit_median.main(arguments)
    assert "unrecognized arguments" in one_line_error(capsys, code)


def test_cli_writes_the_tables(tmp_path, capsys):
    code = kit_median.main(["--records", str(records_folder(tmp_path)),
                            "--proofs", str(tmp_path / "proofs")])
    assert code == 0
    values = pd.read_csv(tmp_path / "proofs" / CORNER / "kit_values.csv")
    # one line of counts; the tables stand in the report
    out = capsys.readouterr().out.splitlines()
    assert len(out) == 1 and out[0].startswith(f"kit_median: {len(values)} values in ")
    assert out[0].endswith(f"; records kit_values.csv and kit_median.csv in "
                           f"{tmp_path / 'proofs' / CORNER}")
    # capacitance 1 fF against the kit's 220.657 fF: -99.55 %
    row = values.set_index("figure").loc["capacitance"]
    assert row["error_pct"] == pytest.approx(100 * (1 - 220.657) / 220.657, rel=1e-5)
