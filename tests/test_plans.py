# ------------------------------------------------------------------------------
# test_plans.py              proof records against each proof's plan
# ------------------------------------------------------------------------------

import numpy as np
import pandas as pd
import pytest

from clampcap.proofs import ac_bias, ac_check, kit_median, path_check
from clampcap.verdict import gates

SELECTION = pd.DataFrame([
    #  cell                   pin    pin_class    state   slews
    ("sg13g2_IOPadIn",       "pad", "pad input", "none", 3),
    ("sg13g2_IOPadOut4mA",   "c2p", "core data", "none", 5),
], columns=["cell", "pin", "pin_class", "state", "slews"])
SLEWS = (0.02, 0.12, 0.5, 1.0, 3.5)          # ns, the first slews of a pin


def ac_frame(selection=SELECTION, points=ac_bias.POINT_COUNT):
    rows = []
    for cell, pin, _, state, slews in selection.itertuples(index=False):
        for edge in ("rise", "fall"):
            for bias in (12.5, 47.5, 82.5)[:points]:
                rows.append(dict(cell=cell, pin=pin, state=state, kind="point",
                                 edge=edge, bias_pct=bias, slew_ns=3.5))
            for slew in SLEWS[:slews]:
                rows.append(dict(cell=cell, pin=pin, state=state, kind="window",
                                 edge=edge, bias_pct=np.nan, slew_ns=slew))
    return pd.DataFrame(rows)


def path_frame(selection=SELECTION):
    core = selection[selection["pin_class"].str.startswith("core")]
    return pd.DataFrame([dict(cell=cell, pin=pin, state=state, analysis=analysis,
                              edge=edge)
                         for cell, pin, _, state, _ in core.itertuples(index=False)
                         for analysis in ("min", "max") for edge in ("rise", "fall")])


def values_frame(selection=SELECTION):
    return pd.DataFrame([dict(cell=cell, pin=pin, figure=figure)
                         for cell, pin in selection[["cell", "pin"]].itertuples(index=False)
                         for figure, _, _ in kit_median.FIGURES])


def medians_frame(selection=SELECTION):
    return pd.DataFrame({"pin_class": sorted(set(selection["pin_class"]))})


def check(ac=None, medians=None, values=None, path=None):
    gates.check_plans(SELECTION, ac_frame() if ac is None else ac,
                      medians_frame() if medians is None else medians,
                      values_frame() if values is None else values,
                      path_frame() if path is None else path)


# ---- whole plan --------------------------------------------------------------

def test_records_of_the_plan_pass():
    check()


def test_the_plans_name_every_selected_pin():
    (record, _, keys, counts), = ac_check.plan(SELECTION)
    assert record == "ac_check.csv" and len(keys) == 2 * 2 * 2
    # each window key holds its pin's count of slews, a point key none
    assert counts == {(cell, pin, "none", "window", edge): slews
                      for cell, pin, _, _, slews in SELECTION.itertuples(index=False)
                      for edge in ("rise", "fall")}
    (record, _, keys), = path_check.plan(SELECTION)
    assert record == "path_check.csv" and len(keys) == 4
    (values, _, value_keys), (medians, _, class_keys) = kit_median.plan(SELECTION)
    assert len(value_keys) == 2 * len(kit_median.FIGURES) and len(class_keys) == 2


# ---- missing, doubled and foreign rows ---------------------------------------

def test_a_missing_path_row_names_the_pin():
    with pytest.raises(gates.GateError, match=r"sg13g2_IOPadOut4mA/c2p max fall: "
                                              r"path_check.csv holds 0 row\(s\), the "
                                              r"proof's plan 1"):
        check(path=path_frame().iloc[:-1])


def test_a_doubled_path_row_names_the_pin():
    frame = path_frame()
    with pytest.raises(gates.GateError, match=r"sg13g2_IOPadOut4mA/c2p min rise: "
                                              r"path_check.csv holds 2"):
        check(path=pd.concat([frame, frame.iloc[:1]]))


def test_a_path_row_of_a_pad_pin_is_foreign():
    extra = pd.DataFrame([dict(cell="sg13g2_IOPadIn", pin="pad", state="none",
                               analysis="min", edge="rise")])
    with pytest.raises(gates.GateError, match=r"sg13g2_IOPadIn/pad min rise: "
                                              r"path_check.csv holds a row the proof's "
                                              r"plan does not"):
        check(path=pd.concat([path_frame(), extra]))


def test_a_missing_kit_value_names_the_pin_and_figure():
    with pytest.raises(gates.GateError, match=r"sg13g2_IOPadIn/pad capacitance: "
                                              r"kit_values.csv holds 0"):
        check(values=values_frame().iloc[1:])


def test_a_doubled_class_median_names_the_class():
    frame = medians_frame()
    with pytest.raises(gates.GateError, match=r"class core data: kit_median.csv holds 2"):
        check(medians=pd.concat([frame, frame.iloc[:1]]))


def test_a_record_without_a_key_column_fails():
    with pytest.raises(gates.GateError, match="path_check.csv lacks column analysis"):
        check(path=path_frame().drop(columns="analysis"))


# ---- .ac point rows ----------------------------------------------------------

def test_a_deleted_point_row_names_the_pin():
    frame = ac_frame()
    with pytest.raises(gates.GateError, match=r"sg13g2_IOPadIn/pad point rise: "
                                              r"ac_check.csv holds 2 row\(s\), the "
                                              r"proof's plan 3"):
        check(ac=frame.drop(index=1))


def test_a_point_row_doubled_fails():
    frame = ac_frame()
    with pytest.raises(gates.GateError, match=r"sg13g2_IOPadIn/pad point rise: "
                                              r"ac_check.csv holds 4"):
        check(ac=pd.concat([frame, frame.iloc[:1]]))


def test_a_bias_point_twice_fails():
    frame = ac_frame()
    frame.loc[1, "bias_pct"] = frame.loc[0, "bias_pct"]
    with pytest.raises(gates.GateError, match="holds a bias point twice"):
        check(ac=frame)


def test_a_point_comparison_that_never_ran_stands_once():
    frame = ac_frame()
    never = (frame["cell"] == "sg13g2_IOPadIn") & (frame["kind"] == "point")
    once = frame[never].groupby("edge").head(1).assign(bias_pct=np.nan)
    check(ac=pd.concat([frame[~never], once]))


def test_one_point_row_with_a_bias_is_short_of_the_plan():
    frame = ac_frame()
    never = (frame["cell"] == "sg13g2_IOPadIn") & (frame["kind"] == "point")
    once = frame[never].groupby("edge").head(1)
    with pytest.raises(gates.GateError, match=r"holds 1 row\(s\), the proof's plan 3"):
        check(ac=pd.concat([frame[~never], once]))


def test_a_missing_window_row_names_the_pin():
    frame = ac_frame()
    window = frame[(frame["kind"] == "window") & (frame["cell"] == "sg13g2_IOPadOut4mA")]
    with pytest.raises(gates.GateError, match=r"sg13g2_IOPadOut4mA/c2p window rise: "
                                              r"ac_check.csv holds 4 row\(s\), the "
                                              r"proof's plan 5"):
        check(ac=frame.drop(index=window.index[0]))


def test_window_rows_follow_each_pins_count_of_slews():
    # three rows a pad edge, five a core edge: neither count serves the other
    frame = ac_frame()
    pad = (frame["cell"] == "sg13g2_IOPadIn") & (frame["kind"] == "window")
    extra = ac_frame(SELECTION.assign(slews=5))
    extra = extra[(extra["cell"] == "sg13g2_IOPadIn") & (extra["kind"] == "window")]
    with pytest.raises(gates.GateError, match=r"sg13g2_IOPadIn/pad window rise: "
                                              r"ac_check.csv holds 5 row\(s\), the "
                                              r"proof's plan 3"):
        check(ac=pd.concat([frame[~pad], extra]))


def test_a_window_slew_twice_fails():
    frame = ac_frame()
    window = frame[(frame["kind"] == "window") & (frame["cell"] == "sg13g2_IOPadIn")]
    frame.loc[window.index[1], "slew_ns"] = window["slew_ns"].iloc[0]
    with pytest.raises(gates.GateError, match=r"sg13g2_IOPadIn/pad window rise: "
                                              r"ac_check.csv holds a slew twice"):
        check(ac=frame)


def test_a_state_not_selected_is_foreign():
    frame = ac_frame()
    other = frame[frame["cell"] == "sg13g2_IOPadIn"].assign(state="c2p=1")
    with pytest.raises(gates.GateError, match=r"sg13g2_IOPadIn/pad \(c2p=1\) point "
                                              r"(fall|rise): ac_check.csv holds a row"):
        check(ac=pd.concat([frame, other]))
