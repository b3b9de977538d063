# ------------------------------------------------------------------------------
# charge.py                  window charge and Miller split
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

EDGES      = ("rise", "fall")
DIRECTIONS = ("rise", "fall", None)
FEMTO      = 1e15

NOTE_SPLIT  = "split"
NOTE_AFTER  = "t50 after window"
NOTE_BEFORE = "t50 before window"
NOTE_HELD   = "no crossing"
NOTE_NONE   = "no stage"


class ChargeError(ValueError):
    pass


@dataclass(frozen=True)
class ChargeResult:
    edge:           str
    open_time:      float            # s
    close_time:     float            # s
    delta_v:        float            # V, signed with the edge
    charge_fc:      float            # fC, signed
    capacitance_ff: float            # fF, charge / delta_v
    static_ff:      float            # fF
    miller_ff:      float            # fF, capacitance - static
    t50:            float | None     # s, stage crossing found, if any
    miller_note:    str


# ---- input checks ------------------------------------------------------------

def _waveform(name, values, length=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as error:
        raise ChargeError(f"{name} is not a numeric array: {error}") from None
    if array.ndim != 1:
        raise ChargeError(f"{name} must be one-dimensional, got shape {array.shape}")
    if array.size < 2:
        raise ChargeError(f"{name} holds {array.size} points, at least 2 needed")
    if length is not None and array.size != length:
        raise ChargeError(f"{name} holds {array.size} points, time holds {length}")
    bad = np.flatnonzero(~np.isfinite(array))
    if bad.size:
        raise ChargeError(f"{name} is not finite at point {bad[0]} "
                          f"({bad.size} points in all)")
    return array


def _time_axis(time):
    time = _waveform("time", time)
    back = np.flatnonzero(np.diff(time) < 0)
    if back.size:
        raise ChargeError(f"time runs backwards after point {back[0]}")
    return time


def _number(name, value):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise ChargeError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise ChargeError(f"{name} is not finite: {value!r}")
    return number


# ---- piecewise-linear helpers ------------------------------------------------

def _value_at(time, values, instant):
    # linear between simulator points; right-hand value on a repeated time
    position = int(np.searchsorted(time, instant, side="right"))
    if position <= 0:
        return float(values[0])
    if position >= time.size:
        return float(values[-1])
    left, right = position - 1, position
    span = time[right] - time[left]
    if span == 0:
        return float(values[right])
    fraction = (instant - time[left]) / span
    return float(values[left] + fraction * (values[right] - values[left]))


def _segment(time, values, begin, end, slack=0.0):
    # points inside (begin + slack, end - slack) with interpolated end points
    inside = (time > begin + slack) & (time < end - slack)
    segment_time   = np.concatenate(([begin], time[inside], [end]))
    segment_values = np.concatenate(([_value_at(time, values, begin)],
                                     values[inside],
                                     [_value_at(time, values, end)]))
    return segment_time, segment_values


def _steps(time, current, begin, end, slack=0.0):
    # trapezoidal charge of each simulator step from begin to end
    segment_time, segment_current = _segment(time, current, begin, end, slack)
    steps = np.diff(segment_time) * (segment_current[:-1] + segment_current[1:]) / 2.0
    return segment_time, steps


def _integral(time, current, begin, end):
    return float(np.sum(_steps(time, current, begin, end)[1]))


# ---- threshold crossings -----------------------------------------------------

def _first_crossing(time, values, level, direction):
    offset = values - level
    sign   = np.sign(offset)

    # on the level at the first point: a hit if it then leaves the right way
    if sign[0] == 0:
        if direction is None:
            return float(time[0])
        moved = np.flatnonzero(sign != 0)
        if moved.size and (sign[moved[0]] > 0) == (direction == "rise"):
            return float(time[0])

    before, after = sign[:-1], sign[1:]
    rising  = (before < 0) & (after >= 0)
    falling = (before > 0) & (after <= 0)
    if direction == "rise":
        found = rising
    elif direction == "fall":
        found = falling
    else:
        found = rising | falling
    hits = np.flatnonzero(found)
    if hits.size == 0:
        return None

    left  = hits[0]
    right = left + 1
    if offset[right] == 0:
        return float(time[right])
    fraction = -offset[left] / (offset[right] - offset[left])
    return float(time[left] + fraction * (time[right] - time[left]))


def crossing_time(time, values, level, after=None, before=None, direction=None):
    """First time in [after, before] where values cross level, or None."""
    time   = _time_axis(time)
    values = _waveform("values", values, time.size)
    level  = _number("level", level)
    if direction not in DIRECTIONS:
        raise ChargeError(f"direction must be rise, fall or None, got {direction!r}")

    begin = time[0]  if after  is None else max(_number("after", after), time[0])
    end   = time[-1] if before is None else min(_number("before", before), time[-1])
    if after is not None and before is not None and float(after) > float(before):
        raise ChargeError(f"search limits reversed: after {after} > before {before}")
    if begin > end:
        return None
    if begin == end:
        hit = _value_at(time, values, begin) == level
        return float(begin) if hit and direction is None else None

    segment_time, segment_values = _segment(time, values, begin, end)
    return _first_crossing(segment_time, segment_values, level, direction)


# ---- window charge -----------------------------------------------------------

def _thresholds(low_rail, high_rail, lower_pct, upper_pct):
    low   = _number("low_rail", low_rail)
    high  = _number("high_rail", high_rail)
    lower = _number("lower_pct", lower_pct)
    upper = _number("upper_pct", upper_pct)
    if not high > low:
        raise ChargeError(f"high rail {high} V is not above low rail {low} V")
    if not 0.0 <= lower < upper <= 100.0:
        raise ChargeError(f"slew thresholds {lower} % and {upper} % are not "
                          f"ordered inside 0 to 100 %")
    swing = high - low
    return low + lower / 100.0 * swing, low + upper / 100.0 * swing, swing


def _stage_crossing(time, stage, open_time, close_time, start, stop):
    stage_values, stage_low, stage_high = _stage_parts(stage, time.size)
    level = (stage_low + stage_high) / 2.0

    t50 = crossing_time(time, stage_values, level, after=open_time, before=stop)
    if t50 is not None:
        if t50 > close_time:
            return t50, NOTE_AFTER
        if t50 > open_time:
            return t50, NOTE_SPLIT
        # exactly at the opening: no charge before t50 to split
        return t50, NOTE_BEFORE

    earlier = crossing_time(time, stage_values, level, after=start, before=open_time)
    if earlier is not None:
        return earlier, NOTE_BEFORE
    return None, NOTE_HELD


def _stage_parts(stage, length):
    try:
        stage_values, stage_low, stage_high = stage
    except (TypeError, ValueError):
        raise ChargeError("stage must be (stage voltage, stage low, "
                          "stage high)") from None
    stage_values = _waveform("stage voltage", stage_values, length)
    stage_low    = _number("stage low", stage_low)
    stage_high   = _number("stage high", stage_high)
    if not stage_high > stage_low:
        raise ChargeError(f"stage high {stage_high} V is not above stage low "
                          f"{stage_low} V")
    return stage_values, stage_low, stage_high


def window_charge(time, voltage, current, low_rail, high_rail, edge,
                  start=None, stop=None, lower_pct=10.0, upper_pct=90.0,
                  stage=None):
    """Charge into the pin between its slew thresholds, and its Miller split.

    current flows into the pin, positive when it charges the pin.
    """
    if edge not in EDGES:
        raise ChargeError(f"edge must be rise or fall, got {edge!r}")
    time    = _time_axis(time)
    voltage = _waveform("pin voltage", voltage, time.size)
    current = _waveform("pin current", current, time.size)
    lower_level, upper_level, swing = _thresholds(low_rail, high_rail,
                                                  lower_pct, upper_pct)

    # rise opens at the lower threshold, fall at the upper
    if edge == "rise":
        first  = ("lower", lower_pct, lower_level)
        second = ("upper", upper_pct, upper_level)
        sign   = 1.0
    else:
        first  = ("upper", upper_pct, upper_level)
        second = ("lower", lower_pct, lower_level)
        sign   = -1.0

    span = f"between {start} s and {stop} s"
    open_time = crossing_time(time, voltage, first[2], after=start, before=stop,
                              direction=edge)
    if open_time is None:
        raise ChargeError(f"{edge} edge: pin never crosses the {first[0]} threshold "
                          f"{first[1]:g} % ({first[2]:.6g} V) {span}")
    close_time = crossing_time(time, voltage, second[2], after=open_time,
                               before=stop, direction=edge)
    if close_time is None:
        raise ChargeError(f"{edge} edge: pin crosses the {first[0]} threshold at "
                          f"{open_time:.6g} s but never the {second[0]} threshold "
                          f"{second[1]:g} % ({second[2]:.6g} V) {span}")

    delta_v        = sign * (float(upper_pct) - float(lower_pct)) / 100.0 * swing
    charge_fc      = _integral(time, current, open_time, close_time) * FEMTO
    capacitance_ff = charge_fc / delta_v

    # Miller split
    if stage is None:
        return ChargeResult(edge, open_time, close_time, delta_v, charge_fc,
                            capacitance_ff, capacitance_ff, 0.0, None, NOTE_NONE)

    t50, note = _stage_crossing(time, stage, open_time, close_time, start, stop)
    if note != NOTE_SPLIT:
        return ChargeResult(edge, open_time, close_time, delta_v, charge_fc,
                            capacitance_ff, capacitance_ff, 0.0, t50, note)

    static_charge_fc = _integral(time, current, open_time, t50) * FEMTO
    static_delta_v   = (_value_at(time, voltage, t50)
                        - _value_at(time, voltage, open_time))
    if static_delta_v == 0:
        raise ChargeError(f"{edge} edge: pin voltage at t50 {t50:.6g} s equals its "
                          f"value at the window opening, static part undefined")
    static_ff = static_charge_fc / static_delta_v
    miller_ff = capacitance_ff - static_ff
    return ChargeResult(edge, open_time, close_time, delta_v, charge_fc,
                        capacitance_ff, static_ff, miller_ff, t50, note)


# ---- charge against pin voltage ----------------------------------------------

def ramp_charge(time, voltage, current, begin, end, ends_tolerance=1e-9):
    """Pin voltage, increasing, and charge (C) from begin over one ramp.

    current flows into the pin. Repeated time points are dropped, the first
    kept. A point within ends_tolerance of the ramp of either end is that end,
    because ngspice can place its breakpoint one rounding step past the time
    that the deck prints, where the pin has not yet moved.
    """
    time    = _time_axis(time)
    voltage = _waveform("pin voltage", voltage, time.size)
    current = _waveform("pin current", current, time.size)
    begin, end = _number("begin", begin), _number("end", end)
    if not time[0] <= begin < end <= time[-1]:
        raise ChargeError(f"ramp {begin:.4g} to {end:.4g} s lies outside the "
                          f"record {time[0]:.4g} to {time[-1]:.4g} s")
    kept = np.concatenate(([True], np.diff(time) > 0))
    time, voltage, current = time[kept], voltage[kept], current[kept]
    slack = ends_tolerance * (end - begin)
    segment_time, steps = _steps(time, current, begin, end, slack)
    segment_voltage = _segment(time, voltage, begin, end, slack)[1]
    charge = np.concatenate(([0.0], np.cumsum(steps)))
    if np.all(np.diff(segment_voltage) > 0):
        return segment_voltage, charge
    if np.all(np.diff(segment_voltage) < 0):
        return segment_voltage[::-1], charge[::-1]
    raise ChargeError(f"pin voltage is not monotone over the ramp {begin:.4g} "
                      f"to {end:.4g} s")
