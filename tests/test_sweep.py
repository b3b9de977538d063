# ------------------------------------------------------------------------------
# test_sweep.py              slew sweep, ranges and written value tests
# ------------------------------------------------------------------------------

import numpy as np
import pandas as pd
import pytest

from clampcap.liberty import reader
from clampcap.method import kit, sweep
from clampcap.method.sweep import SweepError, slew_sweep, summarise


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
    (lambda frame: frame.assign(edge=["rise", None, "up", "fall"]), "unknown edge nan, up"),
    (lambda frame: frame.assign(capacitance_ff=["1", "x", "2", "3"]), "not a number"),
    (lambda frame: frame.assign(slew_ns=[0.1, 0.1, 0.1, 0.2]), "repeat"),
])
def test_garbled_records_raise(change, message):
    with pytest.raises(SweepError, match=message):
        summarise(change(records([1.0, 2.0], [3.0, 4.0])))


# ---- slews and thresholds of a pin -------------------------------------------

@pytest.mark.parametrize("corner_name", list(kit.CORNERS))
def test_three_state_pad_takes_the_pad_input_index(corner_name):
    corner = kit.corner(corner_name)
    pins   = {p.key: p for p in kit.load_pins()}
    tri    = pins["sg13g2_IOPadTriOut16mA/pad"]
    source = pins["sg13g2_IOPadIn/pad"]
    assert tri.slew_index == "sg13g2_IOPadIn/pad"
    assert sweep.pin_slews(tri, corner) == sweep.pin_slews(source, corner)
    # the kit gives the three-state pad no arc of its own
    with pytest.raises(reader.LibertyError, match="no timing arc of cell "
                                                  "sg13g2_IOPadTriOut16mA has related_pin pad"):
        reader.slew_index(kit.io_liberty(corner_name), tri.cell, tri.pin)


def test_pin_slews_span_the_kit_index():
    corner = kit.corner(kit.DEFAULT_CORNER)
    pins   = {p.key: p for p in kit.load_pins()}
    slews  = sweep.pin_slews(pins["sg13g2_IOPadOut4mA/c2p"], corner)
    assert len(slews) == sweep.SLEW_COUNT
    assert slews[0] == pytest.approx(0.02) and slews[-1] == pytest.approx(2.5)


def test_pin_slews_of_a_cell_the_kit_lacks_fail(monkeypatch, tmp_path):
    copy = tmp_path / "kit.lib"
    copy.write_text(kit.io_liberty(kit.DEFAULT_CORNER).read_text()
                    .replace("cell (sg13g2_IOPadOut4mA)", "cell (sg13g2_IOPadOther)"))
    monkeypatch.setattr(kit, "io_liberty", lambda corner_name, kit_name=None: copy)
    pin = {p.key: p for p in kit.load_pins()}["sg13g2_IOPadOut4mA/c2p"]
    with pytest.raises(SweepError, match="cell sg13g2_IOPadOut4mA not in"):
        sweep.pin_slews(pin, kit.corner(kit.DEFAULT_CORNER))


def test_slew_thresholds_of_the_kit():
    assert sweep.slew_thresholds(kit.corner(kit.DEFAULT_CORNER)) == (10.0, 90.0)


@pytest.mark.parametrize("old, new, message", [
    ("slew_lower_threshold_pct_fall : 10", "slew_lower_threshold_pct_fall : 20",
     "rise and fall slew thresholds differ"),
    ("slew_upper_threshold_pct_rise : 90", "slew_upper_threshold_pct_rise : 80",
     "rise and fall slew thresholds differ"),
    ("slew_derate_from_library : 1", "slew_derate_from_library : 0.5",
     "slew_derate_from_library is not 1"),
    ("slew_derate_from_library : 1;", "", "0 slew_derate_from_library items"),
])
def test_slew_thresholds_refuse_a_changed_header(monkeypatch, tmp_path, old, new, message):
    text = kit.io_liberty(kit.DEFAULT_CORNER).read_text()
    assert old in text
    copy = tmp_path / "kit.lib"
    copy.write_text(text.replace(old, new))
    monkeypatch.setattr(kit, "io_liberty", lambda corner_name, kit_name=None: copy)
    with pytest.raises(SweepError, match=message):
        sweep.slew_thresholds(kit.corner(kit.DEFAULT_CORNER))
