# ------------------------------------------------------------------------------
# ac_bias.py                 first-stage gain and .ac bias points
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from clampcap.method import kit, rawfile
from clampcap.proofs.ac_compare import (KNOT_PCT, WINDOW_PCT, AcCheckError,
                                       check_coverage, vector)

GAIN_LIMIT    = 0.5                      # first stage, magnitude
START_PCT     = (12.5, 47.5, 82.5)       # mid-knot starting points
POINT_COUNT   = 3
NO_STAGE_NOTE = ("no first stage, so no switching band: every mid-knot position "
                 "allowed, gain not applicable")


class BiasError(AcCheckError):
    pass


# ---- first stage gain --------------------------------------------------------

@dataclass(frozen=True)
class GainCurve:
    voltage: np.ndarray                  # V, pin, increasing
    gain:    np.ndarray                  # d v(stage) / d v(pin)

    def at(self, bias_v):
        return np.interp(bias_v, self.voltage, self.gain)

    def band(self):
        """Pin voltage spans (V) where |gain| >= the gain limit."""
        inside = np.abs(self.gain) >= GAIN_LIMIT
        spans, begin = [], None
        for index, flag in enumerate(inside):
            if flag and begin is None:
                begin = index
            if begin is not None and (not flag or index == inside.size - 1):
                end = index if flag else index - 1
                spans.append((float(self.voltage[begin]), float(self.voltage[end])))
                begin = None
        return spans


def gain_curve(voltage, stage):
    """Numerical derivative of the stage output on the .dc points."""
    voltage = np.asarray(voltage, dtype=float)
    stage   = np.asarray(stage, dtype=float)
    if voltage.ndim != 1 or voltage.shape != stage.shape or voltage.size < 3:
        raise AcCheckError(f".dc sweep holds {voltage.size} pin and {stage.size} "
                           f"stage points, three or more of each needed")
    if not (np.all(np.isfinite(voltage)) and np.all(np.isfinite(stage))):
        raise AcCheckError(".dc sweep holds a value that is not finite")
    if not np.all(np.diff(voltage) > 0):
        raise AcCheckError(".dc sweep pin voltage is not increasing")
    return GainCurve(voltage, np.gradient(stage, voltage))


def read_gain(pin, corner, deck, result):
    """Gain curve of a finished .dc sweep."""
    plot    = rawfile.read_plot(result.raw(deck.outputs[0].raw))
    voltage = vector(plot, f"v({pin.pin})").real
    stage   = vector(plot, f"v(xcell.{pin.stage})").real
    # the deck sweeps down from the high rail
    if voltage.size > 1 and np.all(np.diff(voltage) < 0):
        voltage, stage = voltage[::-1], stage[::-1]
    curve = gain_curve(voltage, stage)
    check_coverage(curve.voltage, *kit.swing(pin.domain, corner),
                   f"{deck.name}: .dc sweep")
    return curve


# ---- bias points -------------------------------------------------------------

def mid_knots(knot_pct=KNOT_PCT, window_pct=WINDOW_PCT):
    """Positions (%) halfway between knots, inside the window."""
    count = int(round(100.0 / knot_pct))
    middles = (np.arange(count) + 0.5) * knot_pct
    return [float(p) for p in middles if window_pct[0] <= p <= window_pct[1]]


def choose_points(curve, low, high, starts=START_PCT, count=POINT_COUNT):
    """Bias points (%) off the knots, in the window, outside the band.

    Each starting point that is in the band moves to the nearest allowed
    mid-knot position not yet taken, the lower one on a tie. A pin with no
    first stage (curve None) has no band. Returns the points and a note per
    point; raises BiasError with fewer than count.
    """
    swing = high - low
    band = [] if curve is None else curve.band()
    allowed = [p for p in mid_knots()
               if curve is None or abs(curve.at(low + p / 100.0 * swing)) < GAIN_LIMIT]
    always = "" if curve is not None else NO_STAGE_NOTE
    chosen, notes = [], []
    for start in starts:
        free = [p for p in allowed if p not in chosen]
        if not free:
            break
        nearest = min(free, key=lambda p: (abs(p - start), p))
        moved = "" if nearest == start else f"moved from {start:g} %"
        chosen.append(nearest)
        notes.append("; ".join(n for n in (moved, always) if n))
    if len(chosen) < count:
        spans = ", ".join(f"{100 * (a - low) / swing:.1f} to "
                          f"{100 * (b - low) / swing:.1f} %" for a, b in band) or "none"
        raise BiasError(f"{len(allowed)} mid-knot position(s) of the window lie "
                        f"outside the switching band ({spans}), {count} needed")
    return chosen, notes


