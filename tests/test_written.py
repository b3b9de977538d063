# ------------------------------------------------------------------------------
# test_written.py            written library from the gates record
# ------------------------------------------------------------------------------

import pandas as pd
import pytest

from clampcap.liberty import writer
from clampcap.method import manifest

CORNER = "typ_1p2V_3p3V_25C"
HEADER = "library (clampcap_test) {\n  delay_model : table_lookup;\n"
CELLS  = ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA")


def cell_body(cell):
    return f"  cell ({cell}) {{\n    area : 1;\n  }}\n"


@pytest.fixture
def stage(tmp_path):
    cells = tmp_path / "lib"
    manifest.write_stage(cells, writer.CELLS_STAGE,
                         {writer.HEADER_NAME: HEADER,
                          **{f"{cell}.cell": cell_body(cell) for cell in CELLS}})
    proofs = tmp_path / "proofs"
    return cells, proofs


def seal_gates(proofs, rows):
    frame = pd.DataFrame(rows, columns=["cell", "pin", "gate", "passes"])
    manifest.write_stage(proofs, "gates", {"gates.csv": lambda path:
                                           frame.to_csv(path, index=False)})
    return proofs / "gates.csv"


def build(stage, rows, tmp_path):
    cells, proofs = stage
    seal_gates(proofs, rows)
    out = tmp_path / "written.lib"
    writer.write_written(CORNER, cells, proofs, out, "reports/clampcap_test.txt")
    return out.read_text()


# ---- cells and reasons -------------------------------------------------------

@pytest.mark.parametrize("order", [1, -1])
def test_the_passing_cell_is_written_and_the_other_left_out(stage, tmp_path, order):
    rows = [("sg13g2_IOPadIn",     "pad", "kit_median", False),
            ("sg13g2_IOPadIn",     "pad", "ac_check",   True),
            ("sg13g2_IOPadOut4mA", "c2p", "ac_check",   True)][::order]
    text = build(stage, rows, tmp_path)
    assert "cell (sg13g2_IOPadOut4mA)" in text
    assert "cell (sg13g2_IOPadIn)" not in text
    assert "written cells: sg13g2_IOPadOut4mA" in text
    assert "left out: sg13g2_IOPadIn (pad misses kit_median)" in text
    assert "the report reports/clampcap_test.txt, section 1, gives each pin" in text
    assert "holds no cell" not in text


def test_a_library_with_no_cell_says_why_and_names_the_report(stage, tmp_path):
    rows = [("sg13g2_IOPadIn",     "pad", "kit_median", False),
            ("sg13g2_IOPadOut4mA", "c2p", "path_check", False),
            ("sg13g2_IOPadOut4mA", "c2p", "ac_check",   False)]
    text = build(stage, rows, tmp_path)
    assert "cell (" not in text
    assert "written cells: none" in text
    assert "left out: sg13g2_IOPadOut4mA (c2p misses path_check, c2p misses ac_check)" \
        in text
    assert "so this library holds no cell" in text
    assert "reports/clampcap_test.txt" in text


# ---- refusals ----------------------------------------------------------------

def test_a_passed_cell_the_stage_did_not_write_fails(stage, tmp_path):
    with pytest.raises(writer.LibertyWriterError, match="passes sg13g2_IOPadOut30mA, "
                                                        "which the cells stage"):
        build(stage, [("sg13g2_IOPadOut30mA", "c2p", "ac_check", True)], tmp_path)


def test_a_gates_record_edited_after_its_stage_fails_naming_it(stage, tmp_path):
    cells, proofs = stage
    gates = seal_gates(proofs, [("sg13g2_IOPadIn", "pad", "kit_median", False)])
    gates.write_text(gates.read_text().replace("False", "True "))
    with pytest.raises(writer.LibertyWriterError, match=rf"{gates} does not match"):
        writer.write_written(CORNER, cells, proofs, tmp_path / "w.lib", "r.txt")


def test_a_cell_file_edited_after_its_stage_fails_naming_it(stage, tmp_path):
    cells, proofs = stage
    seal_gates(proofs, [("sg13g2_IOPadIn", "pad", "kit_median", True)])
    edited = cells / "sg13g2_IOPadIn.cell"
    edited.write_text(edited.read_text().replace("area : 1", "area : 2"))
    with pytest.raises(writer.LibertyWriterError, match=rf"{edited} does not match"):
        writer.write_written(CORNER, cells, proofs, tmp_path / "w.lib", "r.txt")


def test_a_cells_stage_that_did_not_finish_fails(stage, tmp_path):
    cells, proofs = stage
    manifest.manifest_path(cells, writer.CELLS_STAGE).unlink()
    with pytest.raises(writer.LibertyWriterError, match="cells did not finish"):
        writer.write_candidate(cells, tmp_path / "c.lib")


def test_a_garbled_passes_column_fails(stage, tmp_path):
    with pytest.raises(writer.LibertyWriterError, match="passes holds"):
        build(stage, [("sg13g2_IOPadIn", "pad", "kit_median", "maybe")], tmp_path)


def test_the_candidate_holds_every_cell_of_the_stage(stage, tmp_path):
    cells, _ = stage
    text = writer.write_candidate(cells, tmp_path / "c.lib").read_text()
    assert all(f"cell ({cell})" in text for cell in CELLS)
