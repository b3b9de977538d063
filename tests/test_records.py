# ------------------------------------------------------------------------------
# test_records.py            summary record against selection and ramps
# ------------------------------------------------------------------------------

import pandas as pd
import pytest

from clampcap.method import kit, manifest, records, sweep
from sealed import seal

# The ramp values are made up; the summary is what sweep.summarise_pins gives
# for them, written with the records' own six digits.
CORNER = kit.DEFAULT_CORNER
SLEWS  = (0.12, 0.5, 3.5)
PINS   = [p for p in kit.load_pins() if p.sample]


def ramp_rows():
    rows = []
    for number, pin in enumerate(PINS):
        for index, slew in enumerate(SLEWS):
            for edge, shift in (("rise", 0.0), ("fall", 1.5)):
                rows.append(dict(corner=CORNER, cell=pin.cell, pin=pin.pin,
                                 pin_class=pin.pin_class, state="none", edge=edge,
                                 slew_ns=slew, deck_hash=f"{number:016d}",
                                 capacitance_ff=30.0 + 20 * number + 7 * index + shift))
    return pd.DataFrame(rows)


def write(folder, ramps=None, summary=None, selection=None):
    folder.mkdir(parents=True, exist_ok=True)
    ramps = ramp_rows() if ramps is None else ramps
    summary = sweep.summarise_pins(ramps) if summary is None else summary
    if selection is None:
        selection = records.selection_frame(CORNER, PINS,
                                            {p.key: SLEWS for p in PINS})
    ramps.to_csv(folder / "ramps.csv", index=False, float_format="%.6g")
    summary.to_csv(folder / "summary.csv", index=False, float_format="%.6g")
    selection.to_csv(folder / records.SELECTION_NAME, index=False)
    seal(folder / "ramps.csv", folder / "summary.csv", folder / records.SELECTION_NAME)
    return folder


def test_consistent_records_pass(tmp_path):
    summary, ramps, selection = records.check_records(write(tmp_path), CORNER)
    assert sorted(summary["cell"]) == ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"]
    assert records.measured_cells(tmp_path, CORNER) == sorted(summary["cell"])


def test_deleted_summary_row_fails_naming_the_pin(tmp_path):
    summary = sweep.summarise_pins(ramp_rows())
    for keep in (summary.iloc[1:], summary.iloc[:1]):
        write(tmp_path, summary=keep)
        dropped = set(summary["cell"]) - set(keep["cell"])
        with pytest.raises(records.RecordError, match=f"{dropped.pop()}/.*0 summary rows"):
            records.check_records(tmp_path, CORNER)


def test_deleted_pin_in_both_records_fails_against_the_selection(tmp_path):
    ramps = ramp_rows()
    write(tmp_path, ramps=ramps[ramps["cell"] != "sg13g2_IOPadIn"])
    with pytest.raises(records.RecordError, match="sg13g2_IOPadIn/pad: 0 summary rows"):
        records.check_records(tmp_path, CORNER)


def test_summary_value_off_the_ramps_fails(tmp_path):
    summary = sweep.summarise_pins(ramp_rows())
    # six digits hold: 1e-5 relative is the rounding the check allows
    changed = summary.copy()
    changed.loc[0, "rise_max_ff"] *= 1.00002
    write(tmp_path, summary=changed)
    with pytest.raises(records.RecordError, match="rise_max_ff"):
        records.check_records(tmp_path, CORNER)
    changed.loc[0, "rise_max_ff"] = summary.loc[0, "rise_max_ff"] * 1.000002
    write(tmp_path, summary=changed)
    records.check_records(tmp_path, CORNER)


def test_text_in_a_summary_value_fails(tmp_path):
    summary = sweep.summarise_pins(ramp_rows()).astype({"fall_min_ff": object})
    summary.loc[1, "fall_min_ff"] = "abc"
    write(tmp_path, summary=summary)
    with pytest.raises(records.RecordError, match="'abc', not a number"):
        records.check_records(tmp_path, CORNER)


def test_missing_slew_fails(tmp_path):
    ramps = ramp_rows()
    write(tmp_path, ramps=ramps.drop(index=3))
    with pytest.raises(records.RecordError, match="2 fall ramps .* 3 slews"):
        records.check_records(tmp_path, CORNER)


def test_pin_not_selected_fails(tmp_path):
    selection = records.selection_frame(CORNER, PINS[:1], {PINS[0].key: SLEWS})
    write(tmp_path, selection=selection)
    with pytest.raises(records.RecordError, match="not selected"):
        records.check_records(tmp_path, CORNER)


def test_missing_or_garbled_record_fails(tmp_path):
    write(tmp_path)
    (tmp_path / records.SELECTION_NAME).unlink()
    seal(tmp_path / "ramps.csv")
    with pytest.raises(records.RecordError, match="selection record .* not found"):
        records.check_records(tmp_path, CORNER)
    write(tmp_path)
    (tmp_path / "ramps.csv").write_text('corner,cell\n"x,1\n')
    seal(tmp_path / "ramps.csv")
    with pytest.raises(records.RecordError, match="ramp record"):
        records.check_records(tmp_path, CORNER)


def test_other_corner_fails(tmp_path):
    write(tmp_path)
    with pytest.raises(records.RecordError, match="names corner"):
        records.check_records(tmp_path, "typ_1p5V_3p3V_25C")


def test_blank_corner_fails(tmp_path):
    summary = sweep.summarise_pins(ramp_rows()).astype({"corner": object})
    summary.loc[1, "corner"] = None
    write(tmp_path, summary=summary)
    with pytest.raises(records.RecordError, match=f"summary record names corner nan, "
                                                  f"not {CORNER}"):
        records.check_records(tmp_path, CORNER)


def test_command_line_lists_cells_or_fails_in_one_line(tmp_path, capsys):
    write(tmp_path / CORNER)
    assert records.main(["--records", str(tmp_path), "--cells"]) == 0
    assert capsys.readouterr().out.split() == ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"]
    (tmp_path / CORNER / "summary.csv").write_text("corner,cell\n")
    seal(tmp_path / CORNER / "summary.csv")
    assert records.main(["--records", str(tmp_path), "--cells"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1 and error.startswith("records: ")


def test_command_line_reads_the_folder_of_its_corner(tmp_path, capsys):
    # the corner's own folder given as the records folder holds no corner inside
    write(tmp_path / CORNER)
    assert records.main(["--records", str(tmp_path / CORNER), "--cells"]) == 1
    error = capsys.readouterr().err
    assert error.count("\n") == 1
    # the stage's manifest is checked first, in the folder read
    nested = manifest.manifest_path(tmp_path / CORNER / CORNER, records.STAGE)
    assert f"manifest {nested} missing" in error
    other = "typ_1p5V_3p3V_25C"
    assert records.main(["--records", str(tmp_path), "--corner", other]) == 1
    assert f"manifest {manifest.manifest_path(tmp_path / other, records.STAGE)} missing" \
        in capsys.readouterr().err


def test_command_line_default_folder_is_the_build_records(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv(kit.BUILD_VARIABLE, str(tmp_path))
    write(tmp_path / "records" / CORNER)
    assert records.main(["--cells"]) == 0
    assert capsys.readouterr().out.split() == ["sg13g2_IOPadIn", "sg13g2_IOPadOut4mA"]
