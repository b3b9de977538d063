# ------------------------------------------------------------------------------
# test_ac_reference.py       quasi-static reference ramp of core pins
# ------------------------------------------------------------------------------

import numpy as np
import pytest
from scipy.interpolate import PchipInterpolator

from clampcap.proofs import ac_reference
from clampcap.proofs.ac_compare import AcCheckError, RampFit

LOW, HIGH = 0.0, 1.2
BIASES    = [0.15, 0.45, 0.99]
PERCENTS  = [12.5, 37.5, 82.5]
SLEWS     = ac_reference.doubling_slews(2.5)


def linear_fit(slew_ns, rise_ff, fall_ff=None):
    """Q(V) of a constant capacitance per edge, as the proof fits it."""
    knots = np.linspace(LOW, HIGH, 21)
    fall_ff = rise_ff if fall_ff is None else fall_ff
    fits = {edge: PchipInterpolator(knots, value * 1e-15 * knots)
            for edge, value in (("rise", rise_ff), ("fall", fall_ff))}
    return RampFit(slew_ns, slew_ns / 0.8, "key", fits)


def family(changes_pct, start_ff=40.0):
    """Fits whose dQ/dV falls by each change in turn, one per doubling."""
    values = [start_ff]
    for change in changes_pct:
        values.append(values[-1] * (1 - change / 100.0))
    return [linear_fit(slew, value) for slew, value in zip(SLEWS, values)]


# ---- slews -------------------------------------------------------------------

def test_five_doublings_of_the_slowest_slew():
    assert ac_reference.doubling_slews(2.5) == [2.5, 5.0, 10.0, 20.0, 40.0, 80.0]


@pytest.mark.parametrize("slew", [0.0, -2.5, float("nan")])
def test_slew_that_is_not_positive_fails(slew):
    with pytest.raises(AcCheckError, match="no reference ramp"):
        ac_reference.doubling_slews(slew)


# ---- settling ----------------------------------------------------------------

def test_family_settling_just_inside_the_limit():
    fits = family([30.0, 10.0, 1.99, 1.0, 1.0])
    search = ac_reference.settle(fits, SLEWS, BIASES, PERCENTS)
    assert search.settled and search.doublings == 2
    assert search.slew_ns == 10.0 and search.kind == "reference"
    assert search.change_pct == pytest.approx(1.99, abs=1e-6)
    assert search.note() == ""


def test_family_just_past_the_limit_doubles_once_more():
    fits = family([30.0, 10.0, 2.01, 1.0, 1.0])
    search = ac_reference.settle(fits, SLEWS, BIASES, PERCENTS)
    assert search.settled and search.doublings == 3 and search.slew_ns == 20.0
    assert search.changes == pytest.approx((30.0, 10.0, 2.01, 1.0), abs=1e-6)


def test_family_settling_at_the_last_doubling_allowed():
    # the fifth doubling is the one that moves less than 2 %
    search = ac_reference.settle(family([10.0, 8.0, 6.0, 4.0, 1.5]), SLEWS, BIASES,
                                 PERCENTS)
    assert search.settled and search.doublings == 4 and search.slew_ns == 40.0


def test_family_settled_at_the_index_keeps_the_index_kind():
    search = ac_reference.settle(family([1.0] * 5), SLEWS, BIASES, PERCENTS)
    assert (search.settled, search.doublings, search.kind) == (True, 0, "index")


def test_family_needing_a_sixth_doubling_misses():
    # 3 % at the fifth doubling; a sixth would move it by 1 %, never run
    fits = family([10.0, 8.0, 6.0, 4.0, 3.0])
    search = ac_reference.settle(fits, SLEWS, BIASES, PERCENTS)
    assert not search.settled and search.doublings == 5 and search.slew_ns == 80.0
    assert search.change_pct == pytest.approx(3.0, abs=1e-6)
    # every point moves alike, so any may be named
    assert search.note().startswith("reference ramp not settled: 5 doublings to 80 ns "
                                    "moved the fitted dQ/dV by 10.00, 8.00, 6.00, "
                                    "4.00, 3.00 %, the last by 3.00 % at ")
    assert search.note().endswith(", not under 2 %")


def test_unsettled_search_fails_every_point_row():
    search = ac_reference.settle(family([10.0, 8.0, 6.0, 4.0, 3.0]), SLEWS, BIASES,
                                 PERCENTS)
    rows = [dict(passes=True, note=""), dict(passes=True, note="moved from 47.5 %")]
    judged = ac_reference.judge_search(rows, search)
    assert [row["passes"] for row in judged] == [False, False]
    assert judged[1]["note"].startswith("moved from 47.5 %; reference ramp not settled")


def test_settled_search_keeps_the_rows():
    search = ac_reference.settle(family([1.0] * 5), SLEWS, BIASES, PERCENTS)
    rows = [dict(passes=True, note="")]
    assert ac_reference.judge_search(rows, search) == [dict(passes=True, note="")]


@pytest.mark.parametrize("moving", ["rise", "fall"])
def test_one_edge_moving_holds_the_search(moving):
    # the other edge settled at once
    values = [40.0, 36.0, 35.5, 35.4, 35.4, 35.4]
    fits = [linear_fit(slew, value if moving == "rise" else 40.0,
                       value if moving == "fall" else 40.0)
            for slew, value in zip(SLEWS, values)]
    search = ac_reference.settle(fits, SLEWS, BIASES, PERCENTS)
    assert search.doublings == 1 and search.place.endswith(moving)


@pytest.mark.parametrize("first_larger", [True, False])
def test_largest_change_in_both_orders(first_larger):
    knots = np.linspace(LOW, HIGH, 21)
    # dQ/dV 30 fF below 0.6 V and 40 fF above it, both slews
    def fit(low_ff, high_ff):
        charge = np.where(knots < 0.6, low_ff * knots,
                          low_ff * 0.6 + high_ff * (knots - 0.6)) * 1e-15
        return RampFit(1.0, 1.25, "key", {edge: PchipInterpolator(knots, charge)
                                          for edge in ("rise", "fall")})
    before = fit(30.0, 40.0)
    after = fit(33.0, 40.4) if first_larger else fit(30.3, 44.0)
    change, place = ac_reference.largest_change(before, after, [0.15, 0.99], [12.5, 82.5])
    assert change == pytest.approx(10.0, rel=1e-6)
    assert place == ("12.5 % rise" if first_larger else "82.5 % rise")


def test_zero_capacitance_fails():
    with pytest.raises(AcCheckError, match="no relative change"):
        ac_reference.largest_change(linear_fit(2.5, 0.0), linear_fit(5.0, 1.0),
                                    BIASES, PERCENTS)


def test_search_without_a_doubling_fails():
    with pytest.raises(AcCheckError, match="two or more"):
        ac_reference.settle(family([])[:1], SLEWS[:1], BIASES, PERCENTS)


def test_search_with_unequal_fits_and_slews_fails():
    with pytest.raises(AcCheckError, match="5 fits for 6 slews"):
        ac_reference.settle(family([1.0] * 4), SLEWS, BIASES, PERCENTS)


def test_search_without_a_bias_point_fails():
    with pytest.raises(AcCheckError, match="no bias point"):
        ac_reference.settle(family([1.0] * 5), SLEWS, [], [])
