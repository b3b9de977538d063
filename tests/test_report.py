# ------------------------------------------------------------------------------
# test_report.py             corner report and the record reader
# ------------------------------------------------------------------------------

import pandas as pd
import pytest

from clampcap import records, report


def test_missing_record_fails(tmp_path):
    with pytest.raises(report.ReportError, match="ramp record missing"):
        report.build_report("typ_1p2V_3p3V_25C", tmp_path / "records", tmp_path / "proofs")


def test_missing_report_column_fails():
    with pytest.raises(report.ReportError, match="columns missing: passes"):
        report._table(pd.DataFrame(dict(cell=["x"])), ["cell", "passes"])


def test_hash_of_digits_stays_text(tmp_path):
    path = tmp_path / "summary.csv"
    path.write_text("cell,deck_hash\nx,0123456789012345\n")
    frame, source = records.read_frame(path, "summary")
    assert frame["deck_hash"].iloc[0] == "0123456789012345" and source == str(path)


def test_garbled_or_missing_record_fails(tmp_path):
    path = tmp_path / "garbled.csv"
    path.write_text('cell,deck_hash\n"x,1\n')
    with pytest.raises(ValueError):
        records.read_frame(tmp_path / "none.csv", "summary")
    with pytest.raises(KeyError):
        records.read_frame(path, "summary", KeyError)
