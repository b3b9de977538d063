# ------------------------------------------------------------------------------
# test_liberty_reader.py     the one Liberty reader: index, header, loads
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from clampcap.liberty import reader
from clampcap.liberty.reader import LibertyError
from clampcap.method import kit

CASES   = Path(__file__).parent / "cases" / "liberty_reader"
TYPICAL = kit.io_liberty(kit.DEFAULT_CORNER)


# ---- slew index --------------------------------------------------------------

def test_kit_index_of_input_pad():
    index = reader.slew_index(TYPICAL, "sg13g2_IOPadIn", "pad")
    assert index.min() == pytest.approx(0.12)
    assert index.max() == pytest.approx(3.5)
    assert np.all(np.diff(index) > 0)


def test_kit_index_of_output_c2p():
    index = reader.slew_index(TYPICAL, "sg13g2_IOPadOut4mA", "c2p")
    assert index.min() == pytest.approx(0.02)
    assert index.max() == pytest.approx(2.5)
    assert np.all(np.diff(index) > 0)


def test_kit_library_is_parsed_once():
    assert reader.read(TYPICAL) is reader.read(TYPICAL)


def test_kit_cell_absent_raises():
    with pytest.raises(LibertyError, match="cell sg13g2_IOPadNone not in"):
        reader.slew_index(TYPICAL, "sg13g2_IOPadNone", "pad")


def test_index_from_both_template_layouts():
    # index_1 of slew_by_load, index_2 of load_by_slew, never the templates' own
    index = reader.slew_index(CASES / "good.lib", "demo", "a")
    np.testing.assert_array_equal(index, [0.05, 0.1, 0.3, 0.5, 2.0])


def test_index_of_an_arc_shared_by_two_pins():
    index = reader.slew_index(CASES / "good.lib", "demo", "b")
    np.testing.assert_array_equal(index, [0.3, 0.5, 9.0, 10.0])


def test_index_converted_to_nanoseconds():
    index = reader.slew_index(CASES / "picoseconds.lib", "demo", "a")
    np.testing.assert_allclose(index, [0.1, 2.0], rtol=1e-15)


def test_missing_index_raises():
    with pytest.raises(LibertyError, match=r"cell_fall .*index_1 missing"):
        reader.slew_index(CASES / "missing_index.lib", "demo", "a")


def test_pin_of_scalar_tables_only_raises():
    with pytest.raises(LibertyError, match="no input transition index on the arcs from a"):
        reader.slew_index(CASES / "scalar_only.lib", "demo", "a")


def test_pin_absent_raises():
    with pytest.raises(LibertyError, match="pin a not in cell demo"):
        reader.slew_index(CASES / "pin_absent.lib", "demo", "a")


def test_pin_without_arcs_raises():
    with pytest.raises(LibertyError, match="no timing arc"):
        reader.slew_index(CASES / "good.lib", "demo", "idle")


def test_template_absent_raises():
    with pytest.raises(LibertyError, match="template not defined"):
        reader.slew_index(CASES / "template_absent.lib", "demo", "a")


def test_time_unit_absent_raises():
    with pytest.raises(LibertyError, match="0 time_unit items"):
        reader.slew_index(CASES / "unit_absent.lib", "demo", "a")


def test_garbled_library_raises():
    with pytest.raises(LibertyError, match="does not parse"):
        reader.slew_index(CASES / "garbled.lib", "demo", "a")


def test_library_file_absent_raises():
    with pytest.raises(LibertyError, match="not found"):
        reader.slew_index(CASES / "absent.lib", "demo", "a")


# ---- header ------------------------------------------------------------------

def test_thresholds_of_each_edge():
    values = reader.thresholds(CASES / "loads.lib")
    assert values["slew_lower_threshold_pct_rise"] == 20.0
    assert values["slew_lower_threshold_pct_fall"] == 30.0
    assert values["slew_upper_threshold_pct_rise"] == 80.0
    assert values["slew_upper_threshold_pct_fall"] == 70.0
    assert set(values) == set(reader.THRESHOLD_ITEMS)


@pytest.mark.parametrize("line, message", [
    ("  slew_derate_from_library : 1;\n", "0 slew_derate_from_library items"),
    ("  input_threshold_pct_fall : 50;\n", "0 input_threshold_pct_fall items"),
])
def test_thresholds_missing_an_item_fail(tmp_path, line, message):
    copy = tmp_path / "copy.lib"
    copy.write_text((CASES / "loads.lib").read_text().replace(line, ""))
    with pytest.raises(LibertyError, match=message):
        reader.thresholds(copy)


def test_thresholds_given_twice_fail(tmp_path):
    text = (CASES / "loads.lib").read_text()
    copy = tmp_path / "copy.lib"
    copy.write_text(text.replace("  slew_derate_from_library : 1;\n",
                                 "  slew_derate_from_library : 1;\n"
                                 "  slew_derate_from_library : 1;\n"))
    with pytest.raises(LibertyError, match="2 slew_derate_from_library items"):
        reader.thresholds(copy)


def test_header_of_the_kit_keeps_file_order():
    header = reader.header(TYPICAL)
    names  = [item for item, _ in header.items]
    assert names[0] == "delay_model"
    assert names.count("voltage_map") == 5
    assert set(names) == set(reader.HEADER_ITEMS)
    assert [group for group, _, _ in header.groups][0] == "operating_conditions"
    assert reader.name(header.conditions) == "sg13g2_io_typ_1p2V_3p3V_25C"


def test_header_without_operating_conditions_fails(tmp_path):
    text = TYPICAL.read_text()
    start = text.index("  operating_conditions")
    end = text.index("}", start) + 1
    copy = tmp_path / "copy.lib"
    copy.write_text(text[:start] + text[end:])
    with pytest.raises(LibertyError, match="lacks operating_conditions"):
        reader.header(copy)


@pytest.mark.parametrize("unit, scale", [('"1ps"', 1e-3), ('"10ns"', 10.0),
                                         ('"1us"', 1e3)])
def test_time_scale(tmp_path, unit, scale):
    library = reader.parse_text(f"library (x) {{ time_unit : {unit}; }}", "case")
    assert reader.time_scale(library, "case") == pytest.approx(scale, rel=1e-15)


def test_garbled_time_unit_fails():
    library = reader.parse_text('library (x) { time_unit : "1 fortnight"; }', "case")
    with pytest.raises(LibertyError, match="unreadable time_unit"):
        reader.time_scale(library, "case")


# ---- cells and pins ----------------------------------------------------------

def test_cell_names_in_file_order():
    assert reader.cell_names(CASES / "loads.lib") == ["pad", "flop"]
    assert set(kit.CELLS) <= set(reader.cell_names(TYPICAL))


def test_sequential_cells_hold_an_ff_group():
    assert reader.sequential_cells(CASES / "loads.lib") == {"flop"}


def test_cell_pins_with_their_directions():
    assert reader.cell_pins(CASES / "loads.lib", "pad") == [
        ("a", "input"), ("y", "output"), ("z", "inout")]


def test_cell_pin_of_no_direction_fails():
    with pytest.raises(LibertyError, match="direction sideways"):
        reader.cell_pins(CASES / "bad_direction.lib", "pad")


def test_cell_absent_fails():
    with pytest.raises(LibertyError, match="cell none not in"):
        reader.cell_pins(CASES / "loads.lib", "none")


def test_pin_capacitance_in_femtofarad():
    frame = reader.pin_capacitance(CASES / "loads.lib")
    assert list(frame["pin"]) == ["a", "z"]
    pad = frame.iloc[0]
    # 1 pF a unit: 0.004 is 4 fF, each range end its own
    assert pad["capacitance"] == pytest.approx(4.0, rel=1e-12)
    assert (pad["rise"], pad["fall"]) == (pytest.approx(3.0), pytest.approx(6.0))
    assert (pad["rise_min"], pad["rise_max"]) == (pytest.approx(2.0), pytest.approx(5.0))
    assert (pad["fall_min"], pad["fall_max"]) == (pytest.approx(1.0), pytest.approx(7.0))
    assert np.isnan(frame.iloc[1]["rise"])


def test_pin_capacitance_under_a_femtofarad_unit(tmp_path):
    copy = tmp_path / "copy.lib"
    copy.write_text((CASES / "loads.lib").read_text()
                    .replace("capacitive_load_unit (1, pf)", "capacitive_load_unit (1, ff)"))
    assert reader.pin_capacitance(copy).iloc[0]["capacitance"] == pytest.approx(0.004)


@pytest.mark.parametrize("unit", ["(1, nf)", "(0, pf)", "(pf)"])
def test_garbled_load_unit_fails(tmp_path, unit):
    copy = tmp_path / "copy.lib"
    copy.write_text((CASES / "loads.lib").read_text()
                    .replace("capacitive_load_unit (1, pf)", f"capacitive_load_unit {unit}"))
    with pytest.raises(LibertyError, match="capacitive_load_unit"):
        reader.pin_capacitance(copy)


def test_a_changed_file_is_read_again(tmp_path):
    copy = tmp_path / "copy.lib"
    copy.write_text((CASES / "loads.lib").read_text())
    first = reader.cell_names(copy)
    copy.write_text((CASES / "loads.lib").read_text().replace("cell (flop)", "cell (latch)"))
    assert first == ["pad", "flop"] and reader.cell_names(copy) == ["pad", "latch"]


def test_a_group_that_is_no_library_fails(tmp_path):
    copy = tmp_path / "cell.lib"
    copy.write_text("cell (pad) { area : 1; }\n")
    with pytest.raises(LibertyError, match="holds no library group"):
        reader.read(copy)
