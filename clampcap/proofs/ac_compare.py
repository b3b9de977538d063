# ------------------------------------------------------------------------------
# ac_compare.py              limit, charge fits and .ac comparisons
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np
import pandas as pd
from scipy.interpolate import PchipInterpolator

from clampcap.method import charge, kit, ramp, rawfile

LIMIT_PCT       = 5.0                    # % of the .ac value
LIMIT_FF        = 10.0                   # fF
KNOT_PCT        = 5.0                    # % of the swing
WINDOW_PCT      = (10.0, 90.0)           # slew thresholds
GRID_PCT        = 1.0                    # window integral step
ENDS_TOLERANCE  = 1e-9                   # of the ramp, time at a ramp end
RAMP_KINDS      = ("index", "reference")
WINDOW_NOTE     = "% window on the sweep"  # every window row's note opens so
EDGES           = ("rise", "fall")
FEMTO           = 1e15

COLUMNS   = ("corner", "cell", "pin", "state", "kind", "edge", "bias_v",
             "bias_pct", "gain", "ac_ff", "ac_repaired_ff", "repair_shift_pct",
             "ramp_ff", "error_ff", "error_pct", "limit_ff", "passes", "ramp_kind",
             "slew_ns", "ramp_ns", "diode_tau_ns", "ramp_over_tau", "doublings",
             "tracking_mv", "tracking_node", "stencil_gain", "stencil_net",
             "jump_ff", "jump_share_pct", "jumps", "settle_mv", "ramp_hash",
             "ac_hash", "note")
ROW_NEEDS = ("slew_ns", "ramp_ns", "ramp_hash")
PAD_NEEDS = ("diode_tau_ns", "ramp_over_tau")
PIN_KEY   = ["cell", "pin", "state"]


class AcCheckError(RuntimeError):
    pass


# ---- limit -------------------------------------------------------------------

def limit_ff(ac_ff):
    """The specification's limit: 5 % of the .ac value or 10 fF."""
    return max(LIMIT_PCT / 100.0 * abs(float(ac_ff)), LIMIT_FF)


def judge(ramp_ff, ac_ff):
    """error_ff, error_pct, limit_ff and passes of one comparison."""
    ramp_ff, ac_ff = float(ramp_ff), float(ac_ff)
    if not (np.isfinite(ramp_ff) and np.isfinite(ac_ff)):
        raise AcCheckError(f"comparison of {ramp_ff} fF with {ac_ff} fF: "
                           f"a value is not finite")
    if ac_ff == 0:
        raise AcCheckError("the .ac capacitance is exactly 0 fF, no relative error")
    error = ramp_ff - ac_ff
    limit = limit_ff(ac_ff)
    return error, 100.0 * error / abs(ac_ff), limit, bool(abs(error) <= limit)


def worst(frame):
    """Per cell, pin and state, the row furthest past or nearest its limit."""
    if frame.empty:
        raise AcCheckError("no comparison to pick a worst from")
    margin = frame["error_ff"].abs() / frame["limit_ff"]
    margin = margin.where(np.isfinite(margin), np.inf)
    picked = margin.groupby([frame["cell"], frame["pin"], frame["state"]],
                            sort=True).idxmax()
    return frame.loc[picked.to_numpy()].reset_index(drop=True)


# ---- charge fit --------------------------------------------------------------

def check_coverage(voltage, low, high, what):
    """Refuse pin voltages that miss either end of the swing."""
    voltage = np.asarray(voltage, dtype=float)
    if voltage.size == 0 or not np.all(np.isfinite(voltage)):
        raise AcCheckError(f"{what} holds no finite pin voltage")
    slack = 1e-6 * (high - low)
    first, last = float(voltage.min()), float(voltage.max())
    if first > low + slack or last < high - slack:
        raise AcCheckError(f"{what} runs {first:.6g} to {last:.6g} V, short of the "
                           f"swing {low:.6g} to {high:.6g} V")


def vector(plot, name):
    try:
        return plot[name]
    except KeyError as error:
        raise AcCheckError(str(error).strip("'\"")) from None



def fit_charge(voltage, charge_c, low, high, knot_pct=KNOT_PCT):
    """Monotone cubic through Q at knots every knot_pct of the swing."""
    check_coverage(voltage, low, high, "ramp")
    count = int(round(100.0 / knot_pct))
    knots = low + np.arange(count + 1) / count * (high - low)
    return PchipInterpolator(knots, np.interp(knots, voltage, charge_c))


@dataclass
class RampFit:
    slew_ns:  float
    ramp_ns:  float                      # full ramp, slew / 0.8
    key:      str
    fits:     dict                       # edge -> PchipInterpolator of Q(V)

    def capacitance_ff(self, edge, bias_v):
        return float(self.fits[edge].derivative()(bias_v)) * FEMTO


def read_ramp(pin, corner, deck, result, slews):
    """Q(V) fits of both edges of the slowest ramp of a finished ramp deck."""
    index = int(np.argmax(slews))
    output = deck.outputs[index]
    try:
        vectors = ramp.read_vectors(result.raw(output.raw), pin)
    except KeyError as error:
        raise AcCheckError(str(error).strip("'\"")) from None
    low, high = kit.swing(pin.domain, corner)
    extra = output.extra
    fits = {}
    for edge, begin, end in (("rise", extra["rise_start"], extra["rise_end"]),
                             ("fall", extra["fall_start"], extra["fall_end"])):
        try:
            edge_v, edge_q = charge.ramp_charge(vectors.time, vectors.voltage,
                                                vectors.current, begin, end,
                                                ENDS_TOLERANCE)
        except charge.ChargeError as error:
            raise AcCheckError(str(error)) from None
        fits[edge] = fit_charge(edge_v, edge_q, low, high)
    return RampFit(float(slews[index]), extra["ramp"] * 1e9, result.key, fits)


# ---- .ac capacitance ---------------------------------------------------------

def ac_capacitance(plot, pin_name):
    """C = Im(Y) / (2 pi f) in fF, Y = current into the pin / v(pin)."""
    if not plot.is_complex:
        raise AcCheckError(f"{plot.path}: plot '{plot.plotname}' is not complex")
    frequency = plot.scale.real
    voltage   = vector(plot, f"v({pin_name})")
    current   = -vector(plot, "i(vpin)")  # source current runs out of the pin
    if frequency.size != 1 or not frequency[0] > 0:
        raise AcCheckError(f"{plot.path}: {frequency.size} frequencies, one "
                           f"positive frequency expected")
    if voltage[0] == 0:
        raise AcCheckError(f"{plot.path}: v({pin_name}) is zero, no admittance")
    admittance = current[0] / voltage[0]
    return float(admittance.imag / (2 * np.pi * frequency[0])) * FEMTO


def ac_values(pin, deck, result):
    """.ac capacitance (fF) at each bias point of a finished .ac deck."""
    return np.array([ac_capacitance(rawfile.read_plot(result.raw(output.raw)), pin.pin)
                     for output in deck.outputs if output.analysis == "ac"])


def window_grid(low, high, window_pct=WINDOW_PCT, step_pct=GRID_PCT):
    count = int(round((window_pct[1] - window_pct[0]) / step_pct))
    percents = window_pct[0] + np.arange(count + 1) * step_pct
    return low + percents / 100.0 * (high - low)


# ---- comparisons -------------------------------------------------------------

def row(corner, pin, state, kind, edge, **values):
    row = {column: np.nan for column in COLUMNS}
    row.update(corner=corner.name, cell=pin.cell, pin=pin.pin,
               state=kit.state_label(state), kind=kind, edge=edge, jumps="",
               note="")
    row.update(values)
    return row


def _shift_pct(ac_ff, repaired_ff):
    return 100.0 * (repaired_ff - ac_ff) / abs(ac_ff)


def _absent(value):
    if value is None or (isinstance(value, str) and not value.strip()):
        return True
    return isinstance(value, float) and np.isnan(value)


def check_rows(rows, pin):
    """Refuse a row without its ramp figures or without a pass or fail."""
    needs = ROW_NEEDS + (PAD_NEEDS if pin.domain == "pad" else ())
    for row in rows:
        where = f"{pin.key} ({row.get('state')}) {row.get('kind')} row"
        missing = [name for name in needs if _absent(row.get(name))]
        if missing:
            raise AcCheckError(f"{where} lacks {', '.join(missing)}")
        if row.get("ramp_kind") not in RAMP_KINDS:
            raise AcCheckError(f"{where} names ramp {row.get('ramp_kind')!r}, not "
                               f"{' or '.join(RAMP_KINDS)}")
        if not isinstance(row.get("passes"), (bool, np.bool_)):
            raise AcCheckError(f"{where} holds no pass or fail")
    return rows


def point_rows(pin, state, corner, percents, curve, fit, ac_ff, repaired_ff, ac_key,
               notes=None, common=None, edges=EDGES, extras=None):
    """One row per bias point and edge: fitted dQ/dV against .ac.

    curve is None on a pin with no first stage, whose gain is not applicable.
    extras, if given, holds more columns for each bias point.
    """
    low, high = kit.swing(pin.domain, corner)
    biases = [low + p / 100.0 * (high - low) for p in percents]
    if not len(ac_ff) == len(repaired_ff) == len(biases):
        raise AcCheckError(f"{pin.key}: {len(biases)} bias points, {len(ac_ff)} .ac "
                           f"and {len(repaired_ff)} repaired .ac values")
    notes = notes or [""] * len(biases)
    extras = extras or [{}] * len(biases)
    rows = []
    for index, bias in enumerate(biases):
        gain = np.nan if curve is None else float(curve.at(bias))
        for edge in edges:
            ramp_ff = fit.capacitance_ff(edge, bias)
            error, error_pct, limit, passes = judge(ramp_ff, ac_ff[index])
            rows.append(row(corner, pin, state, "point", edge, bias_v=bias,
                             bias_pct=percents[index], gain=gain,
                             ac_ff=ac_ff[index], ac_repaired_ff=repaired_ff[index],
                             repair_shift_pct=_shift_pct(ac_ff[index], repaired_ff[index]),
                             ramp_ff=ramp_ff, error_ff=error, error_pct=error_pct,
                             limit_ff=limit, passes=passes, ac_hash=ac_key[:16],
                             note=notes[index], **(common or {}), **extras[index]))
    return rows


def jump_text(runs, grid, low, high):
    """Where each run of jumps lies, and the node of its largest step."""
    swing = high - low
    parts = []
    for run in runs:
        largest = max(run.jumps, key=lambda jump: (jump.step_v / jump.supply_v,
                                                   jump.node))
        parts.append(f"{100 * (grid[run.lower] - low) / swing:.4g} to "
                     f"{100 * (grid[run.upper] - low) / swing:.4g} % "
                     f"({largest.node[2:-1]} {largest.step_v:.3g} V)")
    return "; ".join(parts)


def cause_note(pin, entry, passes, tau_limit):
    """What the ramp of a missing window row measured about it, or nothing.

    A pad ramp under tau_limit diode time constants, and a core pin's first
    stage crossing 50 % only after the window closes, are read from the
    ramp's own figures.
    """
    if passes:
        return ""
    ratio = entry.get("ramp_over_tau", np.nan)
    if pin.domain == "pad" and ratio < tau_limit:
        return (f"the ramp is {ratio:.6g} diode time constants long, under the "
                f"{tau_limit:g} that the point comparisons need")
    if entry.get("miller_note") == "t50 after window":
        return (f"on this ramp the first stage crosses 50 % at {entry['t50_ns']:.6g} ns, "
                f"after the window closes at {entry['close_ns']:.6g} ns")
    return ""


def window_rows(pin, state, corner, edge, window, repaired, written, common,
                tau_limit, jump_note="", settle_v=np.nan):
    """The window of one edge against its written value at every slew.

    written holds, per slew, the ramp's slew_ns, ramp_ns and ramp_over_tau,
    its written value written_ff and, where recorded, its first stage's
    miller_note, t50_ns and close_ns.
    """
    where = window_place(edge)
    repaired_ff = np.nan if repaired is None else repaired.ac_ff
    share = 100.0 * window.jump_ff / abs(window.ac_ff) if window.ac_ff else np.nan
    rows = []
    for entry in written:
        ramp = {name: entry[name] for name in ("slew_ns", "ramp_ns", "ramp_over_tau")}
        error, error_pct, limit, passes = judge(entry["written_ff"], window.ac_ff)
        note = "; ".join(part for part in (where, cause_note(pin, entry, passes,
                                                                tau_limit)) if part)
        rows.append(row(corner, pin, state, "window", edge, **dict(common, **ramp),
                        ac_ff=window.ac_ff, ac_repaired_ff=repaired_ff,
                        repair_shift_pct=_shift_pct(window.ac_ff, repaired_ff),
                        ramp_ff=entry["written_ff"], error_ff=error,
                        error_pct=error_pct, limit_ff=limit, passes=passes,
                        jump_ff=window.jump_ff, jump_share_pct=share, jumps=jump_note,
                        settle_mv=1e3 * settle_v, note=note))
    return rows


def failed_window_rows(pin, state, corner, edge, written, note, common):
    """A window that could not be integrated fails at every slew of its edge."""
    return [row(corner, pin, state, "window", edge,
                **dict(common, **{name: entry[name] for name in
                                  ("slew_ns", "ramp_ns", "ramp_over_tau")}),
                ramp_ff=entry["written_ff"], passes=False,
                note=f"{window_place(edge)}: {note}")
            for entry in written]


def window_place(edge):
    """The window and the sweep it lies on, as every window note opens."""
    direction = "up" if edge == "rise" else "down"
    return f"{WINDOW_PCT[0]:g} to {WINDOW_PCT[1]:g} {WINDOW_NOTE} {direction}"


# ---- worst per pin and state -------------------------------------------------

def fitted_ramp(group):
    """Kind, slew and ramp over tau of the points' ramp, else the window's."""
    rows = group[group["kind"] == "point"]
    if rows.empty:
        rows = group[group["slew_ns"] == group["slew_ns"].max()]
    ramps = rows[["ramp_kind", "slew_ns", "ramp_over_tau"]].drop_duplicates()
    if len(ramps) != 1:
        where = "/".join(str(v) for v in group[PIN_KEY].iloc[0])
        raise AcCheckError(f"{where}: {len(ramps)} ramps among the "
                           f"{rows['kind'].iloc[0]} rows, one expected")
    kind, slew_ns, ratio = ramps.iloc[0]
    return kind, float(slew_ns), float(ratio)


def summary(frame):
    """Per pin and state: worst comparison, misses, largest repair shift."""
    picked = worst(frame).set_index(PIN_KEY)
    rows = []
    for key, group in frame.groupby(PIN_KEY, sort=True):
        row = picked.loc[key]
        shifts = group["repair_shift_pct"].dropna().to_numpy(dtype=float)
        # largest magnitude, the positive one on a tie
        shift = max(shifts, key=lambda s: (abs(s), s)) if shifts.size else np.nan
        kind, slew_ns, ratio = fitted_ramp(group)
        rows.append(dict(zip(PIN_KEY, key), kind=row["kind"], edge=row["edge"],
                         bias_pct=row["bias_pct"], error_ff=row["error_ff"],
                         error_pct=row["error_pct"], limit_ff=row["limit_ff"],
                         comparisons=len(group),
                         misses=int((~group["passes"].astype(bool)).sum()),
                         repair_shift_pct=shift, ramp_kind=kind,
                         ramp_slew_ns=slew_ns, ramp_over_tau=ratio))
    return pd.DataFrame(rows)


