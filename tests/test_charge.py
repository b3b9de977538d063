# ------------------------------------------------------------------------------
# test_charge.py             window charge and Miller split tests
# ------------------------------------------------------------------------------

import numpy as np
import pytest

from clampcap.method.charge import (ChargeError, ChargeResult, crossing_time, ramp_charge,
                                   window_charge)

# Every current is piecewise linear with its corners on simulator points, so
# the trapezoidal charge is exact and the closed forms hold to rounding.
STEP      = 1e-12          # s, uniform grid
RECORD    = 6e-9           # s
RAMP_AT   = 1e-9           # s, ramp start
SLEW      = 1e-9           # s, 10 to 90 %
CORE_LOW  = 0.0            # V
CORE_HIGH = 1.2            # V
PAD_HIGH  = 3.3            # V
TIGHT     = 1e-9           # relative


def grid(record=RECORD, step=STEP):
    return np.arange(int(round(record / step)) + 1) * step


def ramp(time, edge, low=CORE_LOW, high=CORE_HIGH, begin=RAMP_AT, slew=SLEW):
    """Straight ramp over slew / 0.8 and its slope (V/s)."""
    duration = slew / 0.8
    fraction = np.clip((time - begin) / duration, 0.0, 1.0)
    slope    = np.where((time >= begin) & (time <= begin + duration),
                        (high - low) / duration, 0.0)
    if edge == "rise":
        return low + fraction * (high - low), slope
    return high - fraction * (high - low), -slope


def window_times(edge, begin=RAMP_AT, slew=SLEW):
    duration = slew / 0.8
    return begin + 0.1 * duration, begin + 0.9 * duration


# ---- threshold crossings -----------------------------------------------------

def test_crossing_interpolates_between_points():
    time   = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.0, 1.0, 1.0])
    assert crossing_time(time, values, 0.25) == pytest.approx(1.25, rel=1e-15)


def test_crossing_exact_hit_on_a_point():
    time   = np.array([0.0, 1.0, 2.0, 3.0])
    values = np.array([0.0, 0.5, 1.0, 1.0])
    assert crossing_time(time, values, 0.5, direction="rise") == 1.0


def test_crossing_from_a_start_on_the_level():
    time   = np.array([0.0, 1.0, 2.0])
    values = np.array([0.5, 0.5, 1.0])
    assert crossing_time(time, values, 0.5) == 0.0
    assert crossing_time(time, values, 0.5, direction="rise") == 0.0
    assert crossing_time(time, values, 0.5, direction="fall") is None


def test_crossing_direction():
    time   = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    values = np.array([1.0, 0.0, 0.0, 1.0, 1.0])
    assert crossing_time(time, values, 0.5) == pytest.approx(0.5)
    assert crossing_time(time, values, 0.5, direction="fall") == pytest.approx(0.5)
    assert crossing_time(time, values, 0.5, direction="rise") == pytest.approx(2.5)


def test_crossing_limits_are_inclusive_and_tight():
    time   = np.array([0.0, 1.0, 2.0])
    values = np.array([0.0, 1.0, 1.0])
    # crossing at 0.5
    assert crossing_time(time, values, 0.5, after=0.5) == pytest.approx(0.5)
    assert crossing_time(time, values, 0.5, before=0.5) == pytest.approx(0.5)
    assert crossing_time(time, values, 0.5, after=0.5 + 1e-9) is None
    assert crossing_time(time, values, 0.5, before=0.5 - 1e-9) is None


def test_crossing_none_when_level_not_reached():
    time = np.array([0.0, 1.0, 2.0])
    assert crossing_time(time, np.array([0.0, 0.4, 0.49]), 0.5) is None


def test_crossing_of_two_points_the_fewest_allowed():
    # 0 to 1.2 V over 0 to 1 ns crosses 0.6 V at 0.5 ns
    time = np.array([0.0, 1e-9])
    assert crossing_time(time, np.array([CORE_LOW, CORE_HIGH]), 0.6) == \
        pytest.approx(0.5e-9, rel=1e-12, abs=0)
    with pytest.raises(ChargeError, match="1 points, at least 2 needed"):
        crossing_time(time[:1], np.array([CORE_LOW]), 0.6)


def test_crossing_rejects_garbled_input():
    time = np.array([0.0, 1.0, 2.0])
    with pytest.raises(ChargeError, match="not finite"):
        crossing_time(time, np.array([0.0, np.nan, 1.0]), 0.5)
    with pytest.raises(ChargeError, match="points"):
        crossing_time(time, np.array([0.0, 1.0]), 0.5)
    with pytest.raises(ChargeError, match="backwards"):
        crossing_time(np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 2.0]), 0.5)
    with pytest.raises(ChargeError, match="direction"):
        crossing_time(time, np.array([0.0, 1.0, 2.0]), 0.5, direction="up")
    with pytest.raises(ChargeError, match="reversed"):
        crossing_time(time, np.array([0.0, 1.0, 2.0]), 0.5, after=1.5, before=0.5)


# ---- linear capacitor --------------------------------------------------------

@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_linear_capacitor(edge):
    capacitance = 27.5e-15
    time = grid()
    voltage, slope = ramp(time, edge, high=PAD_HIGH)
    result = window_charge(time, voltage, capacitance * slope, 0.0, PAD_HIGH, edge)

    sign = 1.0 if edge == "rise" else -1.0
    opening, closing = window_times(edge)
    assert isinstance(result, ChargeResult)
    assert result.edge == edge
    assert result.open_time  == pytest.approx(opening, rel=TIGHT, abs=0)
    assert result.close_time == pytest.approx(closing, rel=TIGHT, abs=0)
    assert result.delta_v    == pytest.approx(sign * 0.8 * PAD_HIGH, rel=1e-15)
    assert result.charge_fc  == pytest.approx(sign * 27.5 * 0.8 * PAD_HIGH, rel=TIGHT)
    assert result.capacitance_ff == pytest.approx(27.5, rel=TIGHT)
    assert result.static_ff == result.capacitance_ff
    assert result.miller_ff == 0.0
    assert result.t50 is None
    assert result.miller_note == "no stage"


def test_hand_check_27p5_ff_across_1p2_v():
    # 27.5 fF, 0 to 1.2 V, slew 1 ns: full ramp 1.25 ns
    # current 27.5e-15 F x 1.2 V / 1.25e-9 s = 26.4 uA
    # window 10 % to 90 % = 1.0 ns, dV = 0.8 x 1.2 V = 0.96 V
    # Q = 26.4 uA x 1.0 ns = 26.4 fC = 27.5 fF x 0.96 V
    # C = 26.4 fC / 0.96 V = 27.5 fF
    time = grid()
    rising,  _ = ramp(time, "rise")
    falling, _ = ramp(time, "fall")
    inside  = (time >= RAMP_AT) & (time <= RAMP_AT + 1.25e-9)
    current = np.where(inside, 26.4e-6, 0.0)

    rise = window_charge(time, rising,  current, 0.0, 1.2, "rise")
    fall = window_charge(time, falling, -current, 0.0, 1.2, "fall")
    assert rise.delta_v == pytest.approx(0.96, abs=1e-12)
    assert rise.charge_fc == pytest.approx(26.4, abs=1e-6)
    assert rise.capacitance_ff == pytest.approx(27.5, abs=1e-6)
    assert fall.delta_v == pytest.approx(-0.96, abs=1e-12)
    assert fall.charge_fc == pytest.approx(-26.4, abs=1e-6)
    assert fall.capacitance_ff == pytest.approx(27.5, abs=1e-6)

    # the rising current on the falling edge reads negative
    swapped = window_charge(time, falling, current, 0.0, 1.2, "fall")
    assert swapped.capacitance_ff == pytest.approx(-27.5, abs=1e-6)


def test_non_uniform_grid():
    capacitance = 40e-15
    random = np.random.default_rng(7)
    duration = SLEW / 0.8
    corners = [0.0, RAMP_AT, RAMP_AT + duration, RECORD]
    crowded = np.geomspace(RAMP_AT + 1e-15, RAMP_AT + 1e-10, 40)
    scattered = random.uniform(0.0, RECORD, 900)
    time = np.unique(np.concatenate((corners, scattered, crowded)))
    voltage, slope = ramp(time, "rise")
    result = window_charge(time, voltage, capacitance * slope, 0.0, CORE_HIGH, "rise")
    assert np.ptp(np.diff(time)) > 10 * np.diff(time).min()
    assert result.capacitance_ff == pytest.approx(40.0, rel=TIGHT)


def test_step_in_capacitance_inside_window():
    # 20 fF below 0.288 V, 50 fF above: the step time lies on a point,
    # whose current is the mean of both sides, so the trapezoid stays exact
    below, above, knee = 20e-15, 50e-15, 0.288
    time = grid()
    voltage, slope = ramp(time, "rise")
    knee_point = int(round(1.3e-9 / STEP))
    assert voltage[knee_point] == pytest.approx(knee, rel=1e-12)
    current = np.where(np.arange(time.size) < knee_point, below, above) * slope
    current[knee_point] = (below + above) / 2 * slope[knee_point]

    result = window_charge(time, voltage, current, 0.0, CORE_HIGH, "rise")
    # Q = 20 fF x (0.288 - 0.12) V + 50 fF x (1.08 - 0.288) V
    #   = 3.36 fC + 39.6 fC = 42.96 fC; C = 42.96 fC / 0.96 V = 44.75 fF
    assert result.charge_fc == pytest.approx(42.96, rel=TIGHT)
    assert result.capacitance_ff == pytest.approx(44.75, rel=TIGHT)


def test_search_limits_pick_each_edge_of_one_record():
    capacitance = 30e-15
    time = grid(record=10e-9)
    rising,  rising_slope  = ramp(time, "rise", begin=1e-9)
    falling, falling_slope = ramp(time, "fall", begin=6e-9)
    voltage = np.where(time < 5e-9, rising, falling)
    current = capacitance * np.where(time < 5e-9, rising_slope, falling_slope)

    rise = window_charge(time, voltage, current, 0.0, CORE_HIGH, "rise", stop=5e-9)
    fall = window_charge(time, voltage, current, 0.0, CORE_HIGH, "fall", start=5e-9)
    assert rise.capacitance_ff == pytest.approx(30.0, rel=TIGHT)
    assert fall.capacitance_ff == pytest.approx(30.0, rel=TIGHT)
    opening = window_times("fall", begin=6e-9)[0]
    assert fall.open_time == pytest.approx(opening, rel=TIGHT, abs=0)
    with pytest.raises(ChargeError, match="fall edge"):
        window_charge(time, voltage, current, 0.0, CORE_HIGH, "fall", stop=5e-9)


# ---- missing thresholds ------------------------------------------------------

def stalled(level):
    """Rising 10 fF ramp that stops at level (V) and stays there."""
    time = grid()
    voltage, slope = ramp(time, "rise")
    # the point nearest the level is set to it exactly
    stall_point = int(np.flatnonzero(voltage >= level * (1 - 1e-12))[0])
    voltage[stall_point:] = level
    current = 10e-15 * slope
    current[stall_point + 1:] = 0.0
    return time, voltage, current


def test_pin_stopping_at_half_swing_raises():
    time, voltage, current = stalled(0.6)
    with pytest.raises(ChargeError, match=r"rise edge.*upper threshold 90 %"):
        window_charge(time, voltage, current, 0.0, CORE_HIGH, "rise")


def test_pin_stopping_just_short_of_upper_threshold_raises():
    time, voltage, current = stalled(0.9 * CORE_HIGH - 1e-6)
    with pytest.raises(ChargeError, match="upper threshold"):
        window_charge(time, voltage, current, 0.0, CORE_HIGH, "rise")


def test_pin_reaching_upper_threshold_exactly_passes():
    time, voltage, current = stalled(0.9 * CORE_HIGH)
    result = window_charge(time, voltage, current, 0.0, CORE_HIGH, "rise")
    assert result.capacitance_ff == pytest.approx(10.0, rel=TIGHT)


def test_ramp_that_never_starts_raises():
    time = grid()
    flat = np.zeros_like(time)
    with pytest.raises(ChargeError, match=r"rise edge.*lower threshold 10 %"):
        window_charge(time, flat, flat, 0.0, CORE_HIGH, "rise")
    with pytest.raises(ChargeError, match=r"fall edge.*upper threshold 90 %"):
        window_charge(time, flat, flat, 0.0, CORE_HIGH, "fall")


def test_pin_just_short_of_lower_threshold_raises():
    time, voltage, current = stalled(0.1 * CORE_HIGH - 1e-6)
    with pytest.raises(ChargeError, match="lower threshold"):
        window_charge(time, voltage, current, 0.0, CORE_HIGH, "rise")


def test_nan_in_current_raises():
    time = grid()
    voltage, slope = ramp(time, "rise")
    current = 10e-15 * slope
    current[1500] = np.nan
    with pytest.raises(ChargeError, match="pin current is not finite at point 1500"):
        window_charge(time, voltage, current, 0.0, CORE_HIGH, "rise")


def test_garbled_arguments_raise():
    time = grid()
    voltage, slope = ramp(time, "rise")
    current = 10e-15 * slope
    with pytest.raises(ChargeError, match="edge"):
        window_charge(time, voltage, current, 0.0, CORE_HIGH, "up")
    with pytest.raises(ChargeError, match="points"):
        window_charge(time, voltage, current[:-1], 0.0, CORE_HIGH, "rise")
    with pytest.raises(ChargeError, match="rail"):
        window_charge(time, voltage, current, CORE_HIGH, 0.0, "rise")
    with pytest.raises(ChargeError, match="thresholds"):
        window_charge(time, voltage, current, 0.0, CORE_HIGH, "rise",
                      lower_pct=90.0, upper_pct=10.0)
    with pytest.raises(ChargeError, match="stage"):
        window_charge(time, voltage, current, 0.0, CORE_HIGH, "rise",
                      stage=(voltage[:-1], 0.0, CORE_HIGH))
    with pytest.raises(ChargeError, match="stage"):
        window_charge(time, voltage, current, 0.0, CORE_HIGH, "rise", stage=voltage)


# ---- Miller split ------------------------------------------------------------

STATIC = 25e-15            # F
MILLER = 20e-6 / 1e-9      # A/s, growth of the extra current after t50


def inverting_stage(time, t50, edge, width=0.2e-9):
    """Stage output of an inverter crossing 50 % at t50."""
    begin = t50 - width / 2
    fraction = np.clip((time - begin) / width, 0.0, 1.0)
    if edge == "rise":
        return CORE_HIGH - fraction * CORE_HIGH
    return fraction * CORE_HIGH


def miller_case(edge, t50):
    time = grid()
    voltage, slope = ramp(time, edge)
    sign  = 1.0 if edge == "rise" else -1.0
    extra = sign * MILLER * np.maximum(time - t50, 0.0)
    current = STATIC * slope + extra
    stage = (inverting_stage(time, t50, edge), CORE_LOW, CORE_HIGH)
    return window_charge(time, voltage, current, CORE_LOW, CORE_HIGH, edge, stage=stage)


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_t50_inside_window(edge):
    t50 = 1.6e-9
    result = miller_case(edge, t50)
    opening, closing = window_times(edge)
    # extra charge k (close - t50)^2 / 2 over dV = +-0.96 V, close 2.125 ns:
    # 20e3 A/s x (0.525 ns)^2 / 2 = 2.75625 fC, / 0.96 V = 2.87109375 fF
    sign = 1.0 if edge == "rise" else -1.0
    extra_fc = sign * MILLER * (closing - t50) ** 2 / 2 * 1e15
    miller_ff = extra_fc / (sign * 0.96)
    assert result.miller_note == "split"
    assert result.t50 == pytest.approx(t50, rel=TIGHT, abs=0)
    assert result.static_ff == pytest.approx(25.0, rel=TIGHT)
    assert result.miller_ff == pytest.approx(miller_ff, rel=1e-7)
    assert miller_ff == pytest.approx(2.87109375, rel=1e-12)
    assert result.capacitance_ff == pytest.approx(25.0 + miller_ff, rel=TIGHT)
    assert result.static_ff + result.miller_ff == pytest.approx(result.capacitance_ff,
                                                                rel=1e-14)


def test_t50_at_window_close_splits_with_no_miller():
    closing = window_times("rise")[1]
    result = miller_case("rise", closing)
    assert result.miller_note == "split"
    assert result.static_ff == pytest.approx(25.0, rel=TIGHT)
    assert result.miller_ff == pytest.approx(0.0, abs=1e-6)


def test_t50_just_after_window():
    closing = window_times("rise")[1]
    result = miller_case("rise", closing + 5 * STEP)
    assert result.miller_note == "t50 after window"
    assert result.t50 == pytest.approx(closing + 5 * STEP, rel=TIGHT, abs=0)
    assert result.miller_ff == 0.0
    assert result.static_ff == result.capacitance_ff == pytest.approx(25.0, rel=TIGHT)


def test_t50_well_after_window_on_falling_ramp():
    result = miller_case("fall", 3e-9)
    assert result.miller_note == "t50 after window"
    assert result.miller_ff == 0.0
    assert result.static_ff == result.capacitance_ff


def test_t50_before_window():
    result = miller_case("rise", 0.5e-9)
    assert result.miller_note == "t50 before window"
    assert result.t50 == pytest.approx(0.5e-9, rel=TIGHT, abs=0)
    assert result.miller_ff == 0.0
    assert result.static_ff == result.capacitance_ff


def test_held_stage_has_no_crossing():
    time = grid()
    voltage, slope = ramp(time, "rise")
    held = np.full_like(time, CORE_HIGH)
    result = window_charge(time, voltage, STATIC * slope, CORE_LOW, CORE_HIGH,
                           "rise", stage=(held, CORE_LOW, CORE_HIGH))
    assert result.miller_note == "no crossing"
    assert result.t50 is None
    assert result.miller_ff == 0.0
    assert result.static_ff == result.capacitance_ff == pytest.approx(25.0, rel=TIGHT)


def test_negative_miller_part_is_reported():
    # the extra current flows out of the pin after t50
    time = grid()
    voltage, slope = ramp(time, "rise")
    t50 = 1.6e-9
    current = STATIC * slope - MILLER * np.maximum(time - t50, 0.0)
    stage = (inverting_stage(time, t50, "rise"), CORE_LOW, CORE_HIGH)
    result = window_charge(time, voltage, current, CORE_LOW, CORE_HIGH, "rise",
                           stage=stage)
    assert result.miller_note == "split"
    assert result.miller_ff == pytest.approx(-2.87109375, rel=1e-7)
    assert result.static_ff == pytest.approx(25.0, rel=TIGHT)


def test_stage_on_its_own_swing():
    # pad pin, core stage: 50 % of 1.2 V, not of the pad's 3.3 V
    time = grid()
    voltage, slope = ramp(time, "rise", high=PAD_HIGH)
    t50 = 1.6e-9
    stage = inverting_stage(time, t50, "rise")
    result = window_charge(time, voltage, STATIC * slope, 0.0, PAD_HIGH, "rise",
                           stage=(stage, CORE_LOW, CORE_HIGH))
    assert result.t50 == pytest.approx(t50, rel=TIGHT, abs=0)


# ---- charge against pin voltage ----------------------------------------------

def test_ramp_charge_interpolates_the_ramp_ends():
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    voltage = np.array([0.0, 0.0, 1.0, 2.0, 2.0])
    current = np.array([0.0, 1.0, 1.0, 1.0, 0.0])
    # 1.5 to 2.5 s at 1 V/s and 1 A: 0.5 to 1.5 V, 0.5 C a half second
    edge_v, edge_q = ramp_charge(time, voltage, current, 1.5, 2.5)
    np.testing.assert_allclose(edge_v, [0.5, 1.0, 1.5])
    np.testing.assert_allclose(edge_q, [0.0, 0.5, 1.0])


@pytest.mark.parametrize("begin_step, end_step", [(1, 0), (0, -1), (1, -1)])
def test_ramp_charge_takes_a_point_one_rounding_step_off_an_end(begin_step, end_step):
    # ngspice's breakpoint 1.1750000000000001e-08 s against the deck's
    # 1.175e-08 s on the 7 ns reference ramp at 125 C, the pin still at 3 V
    begin, end = 1.175e-8, 2.05e-8
    off_begin = np.nextafter(begin, np.inf) if begin_step else begin
    off_end = np.nextafter(end, 0.0) if end_step else end
    time = np.array([0.0, off_begin, 1.6e-8, off_end, 2.1e-8])
    voltage = np.array([3.0, 3.0, 3.0 - 3.0 * 4.25 / 8.75, 0.0, 0.0])
    current = np.ones(5)
    edge_v, edge_q = ramp_charge(time, voltage, current, begin, end)
    assert np.all(np.diff(edge_v) > 0)
    np.testing.assert_allclose(edge_v, [0.0, voltage[2], 3.0], atol=1e-15)
    # 1 A over 8.75 ns and over 4.25 ns, reversed to increasing voltage
    np.testing.assert_allclose(edge_q, [8.75e-9, 4.25e-9, 0.0], rtol=1e-9, atol=1e-24)
    # a point 1e-8 of the ramp inside an end stays a point of its own
    time[1], voltage[1] = begin + 1e-8 * (end - begin), 3.0 - 3.0e-8
    assert len(ramp_charge(time, voltage, current, begin, end)[0]) == 4


def test_ramp_charge_refuses_a_flat_pin():
    time = np.linspace(0.0, 4.0, 9)
    with pytest.raises(ChargeError, match="not monotone"):
        ramp_charge(time, np.ones(9), np.zeros(9), 1.0, 3.0)
