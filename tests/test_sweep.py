# ------------------------------------------------------------------------------
# test_sweep.py              slew sweep, ranges and written value tests
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pandas as pd
import pytest

from clampcap.method import kit
from clampcap.method.sweep import (SweepError, kit_slew_index, read_library, slew_sweep,
                            summarise)

CASES = Path(__file__).parent / "cases" / "sweep"
TYPICAL = kit.io_liberty(kit.DEFAULT_CORNER)


# ---- kit slew index ----------------------------------------------------------

def test_kit_index_of_input_pad():
    index = kit_slew_index(TYPICAL, "sg13g2_IOPadIn", "pad")
    assert index.min() == pytest.approx(0.12)
    assert index.max() == pytest.approx(3.5)
    assert np.all(np.diff(index) > 0)


def test_kit_index_of_output_c2p():
    index = kit_slew_index(TYPICAL, "sg13g2_IOPadOut4mA", "c2p")
    assert index.min() == pytest.approx(0.02)
    assert index.max() == pytest.approx(2.5)
    assert np.all(np.diff(index) > 0)


def test_kit_library_is_parsed_once():
    assert read_library(TYPICAL) is read_library(TYPICAL)


def test_kit_cell_absent_raises():
    with pytest.raises(SweepError, match="cell sg13g2_IOPadNone not in"):
        kit_slew_index(TYPICAL, "sg13g2_IOPadNone", "pad")


def test_index_from_both_template_layouts():
    # index_1 of slew_by_load, index_2 of load_by_slew, never the templates' own
    index = kit_slew_index(CASES / "good.lib", "demo", "a")
    np.testing.assert_array_equal(index, [0.05, 0.1, 0.3, 0.5, 2.0])


def test_index_of_an_arc_shared_by_two_pins():
    index = kit_slew_index(CASES / "good.lib", "demo", "b")
    np.testing.assert_array_equal(index, [0.3, 0.5, 9.0, 10.0])


def test_index_converted_to_nanoseconds():
    index = kit_slew_index(CASES / "picoseconds.lib", "demo", "a")
    np.testing.assert_allclose(index, [0.1, 2.0], rtol=1e-15)


def test_missing_index_raises():
    with pytest.raises(SweepError, match=r"cell_fall .*index_1 missing"):
        kit_slew_index(CASES / "missing_index.lib", "demo", "a")


def test_pin_absent_raises():
    with pytest.raises(SweepError, match="pin a not in cell demo"):
        kit_slew_index(CASES / "pin_absent.lib", "demo", "a")


def test_pin_without_arcs_raises():
    with pytest.raises(SweepError, match="no timing arc"):
        kit_slew_index(CASES / "good.lib", "demo", "idle")


def test_template_absent_raises():
    with pytest.raises(SweepError, match="template not defined"):
        kit_slew_index(CASES / "template_absent.lib", "demo", "a")


def test_time_unit_absent_raises():
    with pytest.raises(SweepError, match="no time_unit"):
        kit_slew_index(CASES / "unit_absent.lib", "demo", "a")


def test_garbled_library_raises():
    with pytest.raises(SweepError, match="cannot parse"):
        kit_slew_index(CASES / "garbled.lib", "demo", "a")


def test_library_file_absent_raises():
    with pytest.raises(SweepError, match="cannot read"):
        kit_slew_index(CASES / "absent.lib", "demo", "a")


# ---- slew sweep --------------------------------------------------------------

def test_sweep_is_log_spaced_across_the_index():
    slews = slew_sweep(np.array([2.5, 0.02, 0.33]))
    assert slews.size == 5
    assert slews[0] == 0.02 and slews[-1] == 2.5
    ratios = slews[1:] / slews[:-1]
    np.testing.assert_allclose(ratios, (2.5 / 0.02) ** 0.25, rtol=1e-12)


def test_sweep_count():
    slews = slew_sweep([0.1, 1.0, 10.0], count=3)
    np.testing.assert_allclose(slews, [0.1, 1.0, 10.0], rtol=1e-12)


@pytest.mark.parametrize("index, count, message", [
    ([],              5, "empty"),
    ([0.1, np.nan],   5, "not finite"),
    ([0.0, 1.0],      5, "not positive"),
    ([0.5, 0.5],      5, "one value"),
    ([0.1, 1.0],      1, "at least 2"),
    (["fast", "slow"], 5, "not numeric"),
])
def test_sweep_rejects(index, count, message):
    with pytest.raises(SweepError, match=message):
        slew_sweep(index, count=count)


# ---- ranges and written values -----------------------------------------------

def records(rise, fall, states=("none",)):
    rows = []
    for edge, values in (("rise", rise), ("fall", fall)):
        for number, value in enumerate(values):
            rows.append({"state":          states[number % len(states)],
                         "slew_ns":        0.1 * (number + 1),
                         "edge":           edge,
                         "capacitance_ff": value})
    return pd.DataFrame(rows)


@pytest.mark.parametrize("rise, fall", [
    ([3.0, 1.0, 2.0], [6.0, 4.0, 5.0]),
    ([1.0, 3.0, 2.0], [4.0, 6.0, 5.0]),
])
def test_range_in_both_orders(rise, fall):
    summary = summarise(records(rise, fall))
    assert summary["rise_min_ff"] == 1.0
    assert summary["rise_max_ff"] == 3.0
    assert summary["fall_min_ff"] == 4.0
    assert summary["fall_max_ff"] == 6.0
    assert summary["rise_capacitance_ff"] == pytest.approx(2.0, rel=1e-15)
    assert summary["fall_capacitance_ff"] == pytest.approx(5.0, rel=1e-15)
    assert summary["count_rise"] == 3
    assert summary["count_fall"] == 3


def test_mean_over_states_and_slews():
    # two states, two slews: mean of all four rising rows
    frame = pd.DataFrame({
        "state":          ["off", "off", "on", "on"] * 2,
        "slew_ns":        [0.1, 1.0] * 4,
        "edge":           ["rise"] * 4 + ["fall"] * 4,
        "capacitance_ff": [10.0, 12.0, 20.0, 30.0, 1.0, 1.0, 1.0, 5.0],
    })
    summary = summarise(frame)
    assert summary["rise_capacitance_ff"] == pytest.approx(18.0, rel=1e-15)
    assert summary["fall_capacitance_ff"] == pytest.approx(2.0, rel=1e-15)
    assert summary["capacitance_ff"] == summary["rise_capacitance_ff"]


def test_capacitance_is_the_larger_edge():
    rise_larger = summarise(records([30.0, 32.0], [28.0, 29.0]))
    assert rise_larger["capacitance_ff"] == pytest.approx(31.0, rel=1e-15)
    fall_larger = summarise(records([28.0, 29.0], [30.0, 32.0]))
    assert fall_larger["capacitance_ff"] == pytest.approx(31.0, rel=1e-15)
    assert fall_larger["capacitance_ff"] == fall_larger["fall_capacitance_ff"]


def test_mean_of_equal_values_stays_inside_range():
    summary = summarise(records([0.1, 0.1, 0.1], [0.7, 0.7, 0.7]))
    # the mean of three equal values rounds one step off them
    for edge in ("rise", "fall"):
        least, greatest = summary[f"{edge}_min_ff"], summary[f"{edge}_max_ff"]
        assert least <= summary[f"{edge}_capacitance_ff"] <= greatest


def test_nan_row_raises():
    with pytest.raises(SweepError, match="NaN"):
        summarise(records([1.0, np.nan], [1.0, 2.0]))


def test_missing_edge_raises():
    frame = records([1.0, 2.0], [1.0])
    with pytest.raises(SweepError, match="no fall row"):
        summarise(frame[frame["edge"] == "rise"])
    with pytest.raises(SweepError, match="no rise row"):
        summarise(frame[frame["edge"] == "fall"])


@pytest.mark.parametrize("change, message", [
    (lambda frame: frame.drop(columns="capacitance_ff"), "lack column"),
    (lambda frame: frame.assign(edge=["rise", "up", "fall", "fall"]), "unknown edge"),
    (lambda frame: frame.assign(capacitance_ff=["1", "x", "2", "3"]), "not a number"),
    (lambda frame: frame.assign(slew_ns=[0.1, 0.1, 0.1, 0.2]), "repeat"),
])
def test_garbled_records_raise(change, message):
    with pytest.raises(SweepError, match=message):
        summarise(change(records([1.0, 2.0], [3.0, 4.0])))


# ---- slew source of a pin without arcs (design review R24) --------------------

@pytest.mark.parametrize("corner_name", list(kit.CORNERS))
def test_three_state_pad_takes_the_pad_input_index(corner_name):
    from clampcap.method import characterise
    pins   = {p.key: p for p in kit.load_pins()}
    tri    = pins["sg13g2_IOPadTriOut16mA/pad"]
    source = pins["sg13g2_IOPadIn/pad"]
    assert tri.slew_index == "sg13g2_IOPadIn/pad"
    assert characterise.pin_slews(tri, corner_name) == \
        characterise.pin_slews(source, corner_name)
    # the kit gives the three-state pad no arc of its own
    with pytest.raises(SweepError, match="no timing arc of cell sg13g2_IOPadTriOut16mA "
                                         "has related_pin pad"):
        kit_slew_index(kit.io_liberty(corner_name), tri.cell, tri.pin)
