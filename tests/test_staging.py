# ------------------------------------------------------------------------------
# test_staging.py            staged netlist and the absent-cell list
# ------------------------------------------------------------------------------

import shutil

import pytest

from clampcap.method import kit, staging

MADE_UP = "sg13g2_IOPadMadeUp"


def kit_copy(tmp_path):
    celllist = tmp_path / "sg13g2_io.celllist"
    netlist = tmp_path / "sg13g2_io.spi"
    liberty = tmp_path / "sg13g2_io_typ_1p2V_3p3V_25C.lib"
    shutil.copy(kit.io_cell_list(), celllist)
    shutil.copy(kit.io_netlist(), netlist)
    shutil.copy(kit.io_liberty(kit.DEFAULT_CORNER), liberty)
    return celllist, netlist, liberty


def test_mission_cells_present_in_the_kit(tmp_path):
    rows = staging.stage(out=tmp_path / "sg13g2_io.spi")
    assert [row.cell for row in rows] == list(kit.CELLS)
    assert staging.absent_cells(rows) == []
    assert "absent cells:\n  none" in staging.report(rows)
    assert (tmp_path / "sg13g2_io.spi").read_text() == kit.io_netlist().read_text()


def test_made_up_cell_is_listed(tmp_path):
    celllist, netlist, liberty = kit_copy(tmp_path)
    rows = staging.presence(list(kit.CELLS) + [MADE_UP], celllist, netlist, [liberty])
    absent = staging.absent_cells(rows)
    assert [row.cell for row in absent] == [MADE_UP]
    assert absent[0].absent_from == ["cell list", "netlist",
                                     "Liberty sg13g2_io_typ_1p2V_3p3V_25C"]
    assert MADE_UP in staging.report(rows)


def test_cell_removed_from_one_view_is_listed(tmp_path):
    celllist, netlist, liberty = kit_copy(tmp_path)
    celllist.write_text(celllist.read_text().replace("sg13g2_IOPadOut4mA\n", ""))
    netlist.write_text(netlist.read_text().replace(".subckt sg13g2_IOPadIn ",
                                                   ".subckt sg13g2_IOPadInRenamed "))
    rows = staging.presence(kit.CELLS, celllist, netlist, [liberty])
    absent = {row.cell: row.absent_from for row in staging.absent_cells(rows)}
    assert absent == {"sg13g2_IOPadOut4mA": ["cell list"],
                      "sg13g2_IOPadIn": ["netlist"]}


def test_wrong_kit_name_fails():
    with pytest.raises(kit.KitError, match="nokit"):
        staging.stage(kit_name="nokit")


def test_missing_view_fails(tmp_path):
    celllist, netlist, liberty = kit_copy(tmp_path)
    with pytest.raises(staging.StagingError, match="not found"):
        staging.presence(kit.CELLS, tmp_path / "none.celllist", netlist, [liberty])
    with pytest.raises(staging.StagingError, match="not found"):
        staging.presence(kit.CELLS, celllist, netlist, [tmp_path / "none.lib"])


def test_command_exit_codes(tmp_path, capsys):
    assert staging.main(["--out", str(tmp_path / "a.spi")]) == 0
    assert staging.main(["--out", str(tmp_path / "b.spi"),
                         "--cells", "sg13g2_IOPadIn", MADE_UP]) == 1
    assert MADE_UP in capsys.readouterr().out
    assert staging.main(["--kit", "nokit", "--out", str(tmp_path / "c.spi")]) == 2
