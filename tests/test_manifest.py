# ------------------------------------------------------------------------------
# test_manifest.py           stage records and the manifests over them
# ------------------------------------------------------------------------------

import re

import pandas as pd
import pytest

from clampcap.method import manifest, records
from clampcap.method.manifest import ManifestError

STAGE = "characterise"
NAME  = "summary.csv"


def frame():
    return pd.DataFrame(dict(cell=["x", "y"], pin=["p", "q"], capacitance_ff=[1.5, 27.5]))


def stage(folder, contents=None, inputs=()):
    """One stage's records under its manifest; the manifest's path."""
    return manifest.write_stage(folder, STAGE, contents or {NAME: frame()}, inputs)


def one_line(error):
    text = str(error.value)
    assert "\n" not in text
    return text


# ---- written and read back ---------------------------------------------------

def test_record_written_and_read_back(tmp_path):
    listed = stage(tmp_path, {NAME: frame(), "note.txt": "two words\n",
                              "raw.bin": b"\x00\xff"})
    assert listed == manifest.manifest_path(tmp_path, STAGE)
    assert manifest.verify(tmp_path / NAME) == listed
    assert manifest.verify_stage(tmp_path, STAGE) == listed
    read, source = records.read_frame(tmp_path / NAME, "summary record")
    pd.testing.assert_frame_equal(read, frame())
    assert source == str(tmp_path / NAME)
    data = manifest.read_manifest(listed)
    assert (data["version"], data["stage"], data["inputs"]) == (manifest.VERSION, STAGE, {})
    assert sorted(data["files"]) == sorted([NAME, "note.txt", "raw.bin"])
    assert data["files"]["raw.bin"]["size"] == 2
    # no temporary file is left beside the records
    assert sorted(path.name for path in tmp_path.iterdir()) == \
        sorted([NAME, "note.txt", "raw.bin", listed.name])


# ---- records changed after their stage ---------------------------------------

def test_edited_record_of_the_same_size_fails_naming_it_and_its_manifest(tmp_path):
    listed = stage(tmp_path)
    path = tmp_path / NAME
    text = path.read_text()
    edited = text.replace("27.5", "28.5")
    assert len(edited) == len(text) and edited != text
    path.write_text(edited)
    with pytest.raises(ManifestError) as error:
        manifest.verify(path)
    assert one_line(error) == (f"{path} does not match its SHA-256 in {listed}: "
                               f"changed since {STAGE} wrote it")
    with pytest.raises(records.RecordError, match=re.escape(f"{path} does not match")):
        records.read_frame(path, "summary record", records.RecordError)


def test_record_cut_short_fails_naming_it_and_its_manifest(tmp_path):
    listed = stage(tmp_path)
    path = tmp_path / NAME
    size = path.stat().st_size
    # one byte short
    path.write_bytes(path.read_bytes()[:-1])
    with pytest.raises(ManifestError) as error:
        manifest.verify(path)
    assert one_line(error) == (f"{path} holds {size - 1} bytes, its manifest {listed} "
                               f"{size}: changed since {STAGE} wrote it")


def test_record_a_manifest_lists_but_missing_fails(tmp_path):
    listed = stage(tmp_path, {NAME: frame(), "ramps.csv": frame()})
    (tmp_path / "ramps.csv").unlink()
    with pytest.raises(ManifestError) as error:
        manifest.verify(tmp_path / NAME)
    assert one_line(error) == (f"{tmp_path / 'ramps.csv'} missing; its manifest {listed} "
                               "lists it")


def test_record_listed_in_no_manifest_fails(tmp_path):
    stage(tmp_path)
    stray = tmp_path / "ramps.csv"
    frame().to_csv(stray, index=False)
    with pytest.raises(ManifestError) as error:
        manifest.verify(stray)
    assert one_line(error).startswith(f"{stray} is listed in no manifest of its folder")
    with pytest.raises(records.RecordError, match="listed in no manifest"):
        records.read_frame(stray, "ramp record", records.RecordError)


def test_record_listed_in_two_manifests_fails(tmp_path):
    stage(tmp_path)
    manifest.write_stage(tmp_path, "other", {NAME: frame()})
    with pytest.raises(ManifestError, match=f"{NAME} is listed in 2 manifests"):
        manifest.verify(tmp_path / NAME)


# ---- manifests that do not read ----------------------------------------------

@pytest.mark.parametrize("text, message", [
    ('{"version": 1, "files": {',                                    "does not read"),
    ("",                                                             "does not read"),
    ('{"version": 2, "stage": "characterise", "files": {}, "inputs": {}}',
                                                                     "is not a version 1"),
    ('{"stage": "characterise", "files": {}, "inputs": {}}',        "is not a version 1"),
    ('{"version": 1, "stage": "characterise", "files": [], "inputs": {}}',
                                                                     "is not a version 1"),
    ("[1]",                                                          "is not a version 1"),
])
def test_manifest_that_does_not_read_fails(tmp_path, text, message):
    listed = stage(tmp_path)
    listed.write_text(text)
    with pytest.raises(ManifestError) as error:
        manifest.verify(tmp_path / NAME)
    assert one_line(error).startswith(f"manifest {listed} {message}")
    with pytest.raises(ManifestError, match=message):
        manifest.verify_stage(tmp_path, STAGE)


def test_stage_manifest_missing_fails_naming_the_stage(tmp_path):
    stage(tmp_path).unlink()
    with pytest.raises(ManifestError) as error:
        manifest.verify_stage(tmp_path, STAGE)
    assert one_line(error) == (f"manifest {manifest.manifest_path(tmp_path, STAGE)} "
                               f"missing: {STAGE} did not finish; run it again")


# ---- inputs ------------------------------------------------------------------

def test_input_manifest_changed_after_the_stage_read_it_fails(tmp_path):
    read = stage(tmp_path / "records")
    proof = manifest.write_stage(tmp_path / "proofs", "ac_check",
                                 {"ac_check.csv": frame()}, inputs=[read])
    assert manifest.verify(tmp_path / "proofs" / "ac_check.csv") == proof
    # the records written again, with other values
    stage(tmp_path / "records", {NAME: frame().assign(capacitance_ff=[1.5, 28.5])})
    with pytest.raises(ManifestError) as error:
        manifest.verify(tmp_path / "proofs" / "ac_check.csv")
    assert one_line(error) == (f"{proof}: ac_check read other records than those of "
                               f"{read} now; run ac_check again")


def test_input_manifest_removed_after_the_stage_read_it_fails(tmp_path):
    read = stage(tmp_path / "records")
    proof = manifest.write_stage(tmp_path / "proofs", "ac_check",
                                 {"ac_check.csv": frame()}, inputs=[read])
    read.unlink()
    with pytest.raises(ManifestError) as error:
        manifest.verify_stage(tmp_path / "proofs", "ac_check")
    assert one_line(error) == (f"{proof}: input manifest {read} missing; run ac_check "
                               "again")


def test_input_manifest_missing_when_written_fails(tmp_path):
    absent = manifest.manifest_path(tmp_path / "records", STAGE)
    with pytest.raises(ManifestError, match=f"ac_check: input manifest {absent} missing"):
        manifest.write_stage(tmp_path / "proofs", "ac_check", {"ac_check.csv": frame()},
                             inputs=[absent])
    assert not manifest.manifest_path(tmp_path / "proofs", "ac_check").exists()


# ---- a stage that stops part way ---------------------------------------------

def test_write_stage_removes_the_old_manifest_first(tmp_path):
    listed = stage(tmp_path, {NAME: frame(), "ramps.csv": frame()})
    assert manifest.verify(tmp_path / NAME) == listed

    def interrupted(path):
        path.write_text("cell,pin\n")
        raise OSError(28, "No space left on device")

    with pytest.raises(OSError, match="No space left"):
        stage(tmp_path, {NAME: frame().iloc[:1], "ramps.csv": interrupted})
    assert not listed.exists()
    # the first record was written again, the second is the old one; neither reads
    for name in (NAME, "ramps.csv"):
        with pytest.raises(ManifestError, match="listed in no manifest"):
            manifest.verify(tmp_path / name)
    with pytest.raises(ManifestError, match=f"manifest {listed} missing"):
        manifest.verify_stage(tmp_path, STAGE)
    assert sorted(path.name for path in tmp_path.iterdir()) == ["ramps.csv", NAME]


# ---- written cells from the gates record -------------------------------------

def gate_rows(passes):
    """Rows of two cells: x with the given passes, y passing every gate."""
    return pd.DataFrame(dict(cell=["x"] * len(passes) + ["y", "y"],
                             pin="p", passes=list(passes) + ["True", "True"]))


@pytest.mark.parametrize("passes", [["True", "True", "False"], ["False", "True", "True"],
                                    [True, False], [False, True]])
def test_written_cells_leave_out_a_cell_with_one_miss_in_either_order(passes):
    assert records.written_cells(gate_rows(passes)) == ["y"]
    assert records.written_cells(gate_rows(passes).iloc[::-1]) == ["y"]


def test_written_cells_read_true_and_false_in_any_case():
    assert records.written_cells(gate_rows([" TRUE", "true "])) == ["x", "y"]
    assert records.written_cells(gate_rows(["FALSE"])) == ["y"]


@pytest.mark.parametrize("passes, shown", [(["True", "maybe"], "'maybe'"),
                                           (["True", ""], "''"),
                                           (["True", None], "'nan'"),
                                           (["True", 1], "'1'")])
def test_written_cells_from_a_garbled_passes_column_fail(passes, shown):
    with pytest.raises(records.RecordError) as error:
        records.written_cells(gate_rows(passes))
    assert one_line(error).startswith("gates record: passes holds [")
    assert shown in str(error.value)


def test_written_cells_without_their_columns_fail():
    with pytest.raises(records.RecordError, match="gates record lacks column passes"):
        records.written_cells(gate_rows(["True"]).drop(columns="passes"))
    with pytest.raises(records.RecordError, match="gates record lacks column cell"):
        records.written_cells(gate_rows(["True"]).drop(columns="cell"))
