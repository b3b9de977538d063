# ------------------------------------------------------------------------------
# ac_check.py                .ac admittance proof of the charge method
# ------------------------------------------------------------------------------
#
# The .ac admittance proof of the clampcap architecture, section 7, with the
# bias points of the clampcap design review, finding R4, the window integral
# of finding R13, the repair shift of finding R1 and the ramp length limit
# of finding R14. Voltages are in volts, capacitance in fF. The limit is the
# specification's: worst error 5 % or 10 fF, whichever is larger, taken
# against the .ac value.
#
# The decks of every pin and state run on one pool, one thread an ngspice
# run. A pin's .ac point deck waits for its .dc sweep; every other deck is
# independent. Rows are built once every deck has finished and then sorted,
# so no figure or order depends on which deck finished first.
#
# A pin with no first stage (the pad of sg13g2_IOPadTriOut16mA) has no
# switching band. Its points are chosen without a .dc deck, its gain is left
# blank as not applicable, and its point rows say so in their note.
#
# The diode time constant is rs times the zero-bias junction capacitance of
# each card at the corner's temperature, by the level-1 temperature equations
# of ngspice 45 (tlevc 0): vj and cj0 move with the silicon gap through m, rs
# with trs and trs2. The kit's tt adds no junction capacitance; its diffusion
# capacitance at zero bias is 0.07 % of darea's at 125 C.
#
# Where the slowest index ramp of a pin and state is shorter than twenty time
# constants (clampcap design review, finding R26), the point comparison fits a
# reference ramp in its place. Its slew is fixed before any run: the slowest
# index slew, doubled until the ramp reaches twenty time constants. Its deck
# is the characterisation ramp deck holding that one ramp. Its figures stand
# in this proof alone, never in a record that the Liberty writer reads. The
# stale-hash check stays on the index deck, and the window comparison stays
# on the written value at the slowest index slew. Each row names its ramp in
# ramp_kind. The length limit judges the ramp that the points fit, so a
# reference ramp still short fails every row of the pin and state.

import math
import sys
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, replace
from pathlib import Path

import numpy as np
import pandas as pd
from scipy.interpolate import PchipInterpolator

from clampcap.method import (charge, command_line, decks, kit, netlist, ramp, rawfile,
                             runner, sweep)

CSV_NAME        = "ac_check.csv"
DIODE_LIBRARIES = ("diodes.lib", "sg13g2_esd.lib")

LIMIT_PCT       = 5.0                    # % of the .ac value
LIMIT_FF        = 10.0                   # fF
GAIN_LIMIT      = 0.5                    # first stage, magnitude
KNOT_PCT        = 5.0                    # % of the swing
START_PCT       = (12.5, 47.5, 82.5)     # mid-knot starting points
WINDOW_PCT      = (10.0, 90.0)           # slew thresholds
GRID_PCT        = 1.0                    # window integral step
ENDS_TOLERANCE  = 1e-9                   # of the ramp, time at a ramp end
POINT_COUNT     = 3
NO_STAGE_NOTE   = ("no first stage, so no switching band: every mid-knot position "
                   "allowed, gain not applicable")
RAMP_TAU_LIMIT  = 20.0                   # least ramp over diode tau
DOUBLINGS_MAX   = 16                     # reference slew search
RAMP_KINDS      = ("index", "reference")
EDGES           = ("rise", "fall")
KINDS           = ("point", "window")
FEMTO           = 1e15

COLUMNS = ("corner", "cell", "pin", "state", "kind", "edge", "bias_v",
           "bias_pct", "gain", "ac_ff", "ac_repaired_ff", "repair_shift_pct",
           "ramp_ff", "error_ff", "error_pct", "limit_ff", "passes", "ramp_kind",
           "slew_ns", "ramp_ns", "diode_tau_ns", "ramp_over_tau", "ramp_hash",
           "ac_hash", "note")
RECORD_NEEDS = ("corner", "cell", "pin", "state", "edge", "slew_ns",
                "capacitance_ff", "deck_hash")
RECORD_KEY   = ("corner", "cell", "pin", "state", "edge")
ROW_NEEDS    = ("slew_ns", "ramp_ns", "ramp_hash")
PAD_NEEDS    = ("diode_tau_ns", "ramp_over_tau")


class AcCheckError(RuntimeError):
    pass


class BiasError(AcCheckError):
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


# ---- progress ----------------------------------------------------------------

def deck_count(kinds=KINDS, repair=True, stage=True):
    """Decks run per pin and state for the kinds asked."""
    ac_decks = 2 if repair else 1        # kit cards, repaired cards
    count = 0
    if "point" in kinds:
        count += 1 + int(stage) + ac_decks   # ramp deck, .dc sweep
    if "window" in kinds:
        count += ac_decks
    return count


class Progress:
    """One stdout line a finished deck: ac_check: K/N DECKNAME S s."""

    def __init__(self, total):
        self.total = total
        self.count = 0

    def _line(self, name, what):
        self.count += 1
        print(f"ac_check: {self.count}/{self.total} {name} {what}", flush=True)

    def finished(self, result):
        self._line(result.deck, "cached" if result.cached else f"{result.seconds:.2f} s")

    def not_run(self, name, reason):
        self._line(name, f"not run, {reason}")


# ---- deck pool ---------------------------------------------------------------

@dataclass
class Job:
    deck:   object                       # decks.Deck
    done:   object                       # (deck, result) -> follow-up items
    check:  object = None                # runner check before caching
    failed: object = None                # (deck, error) -> follow-up items


@dataclass(frozen=True)
class Skip:
    name:   str                          # deck that will not run
    reason: str


class DeckPool:
    """Thread pool of ngspice runs, one thread a run."""

    def __init__(self, workers):
        self.executor = ThreadPoolExecutor(max_workers=workers)

    def submit(self, function, *arguments):
        return self.executor.submit(function, *arguments)

    def finished(self, futures):
        return wait(futures, return_when=FIRST_COMPLETED).done

    def close(self):
        self.executor.shutdown(wait=True, cancel_futures=True)


def check_workers(workers):
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise AcCheckError(f"{workers!r} workers: at least one is needed")
    return workers


def run_jobs(items, pool, progress):
    """Run jobs and the follow-ups their results ask for, then return.

    A run that fails to converge goes to its job's failed callback, where the
    job has one, and its comparisons fail; any other failed run or result
    cancels every deck not yet started and raises.
    """
    pending = {}

    def start(new_items):
        for item in new_items:
            if isinstance(item, Skip):
                progress.not_run(item.name, item.reason)
            else:
                pending[pool.submit(runner.run, item.deck, item.check)] = item

    try:
        start(items)
        while pending:
            done = pool.finished(list(pending))
            for future in sorted(done, key=lambda f: pending[f].deck.name):
                job = pending.pop(future)
                try:
                    result = future.result()
                except runner.RunError as error:
                    if not (error.convergence and job.failed):
                        raise
                    progress.not_run(job.deck.name, f"failed, {error.reason}")
                    start(job.failed(job.deck, error))
                    continue
                progress.finished(result)
                start(job.done(job.deck, result))
    finally:
        for future in pending:
            future.cancel()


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


def read_gain(pin, cor, deck, result):
    """Gain curve of a finished .dc sweep."""
    plot    = rawfile.read_plot(result.raw(deck.outputs[0].raw))
    voltage = vector(plot, f"v({pin.pin})").real
    stage   = vector(plot, f"v(xcell.{pin.stage})").real
    # the deck sweeps down from the high rail
    if voltage.size > 1 and np.all(np.diff(voltage) < 0):
        voltage, stage = voltage[::-1], stage[::-1]
    curve = gain_curve(voltage, stage)
    check_coverage(curve.voltage, *kit.swing(pin.domain, cor),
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


# ---- charge fit --------------------------------------------------------------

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


def ramp_deck(pin, state, cor, thresholds, slews):
    """The pin's full ramp deck, as characterise builds it."""
    return decks.ramp_deck(pin, state, cor, slews, thresholds=thresholds)


def read_ramp(pin, cor, deck, result, slews):
    """Q(V) fits of both edges of the slowest ramp of a finished ramp deck."""
    index = int(np.argmax(slews))
    output = deck.outputs[index]
    try:
        vectors = ramp.read_vectors(result.raw(output.raw), pin)
    except KeyError as error:
        raise AcCheckError(str(error).strip("'\"")) from None
    low, high = kit.swing(pin.domain, cor)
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
    return np.array([ac_capacitance(rawfile.read_plot(result.raw(o.raw)), pin.pin)
                     for o in deck.outputs])


def window_grid(low, high, window_pct=WINDOW_PCT, step_pct=GRID_PCT):
    count = int(round((window_pct[1] - window_pct[0]) / step_pct))
    percents = window_pct[0] + np.arange(count + 1) * step_pct
    return low + percents / 100.0 * (high - low)


def window_capacitance(biases, values_ff):
    """Trapezoidal integral of C over V, divided by the window's span."""
    biases, values_ff = np.asarray(biases, float), np.asarray(values_ff, float)
    if biases.size < 2 or biases.shape != values_ff.shape:
        raise AcCheckError("window integral needs two or more bias points")
    if not np.all(np.diff(biases) > 0):
        raise AcCheckError("window bias points are not increasing")
    if not np.all(np.isfinite(values_ff)):
        raise AcCheckError("window .ac value is not finite")
    return float(np.trapezoid(values_ff, biases) / (biases[-1] - biases[0]))


# ---- diode time constant -----------------------------------------------------
# ngspice 45's own constants and diode temperature equations, tlevc 0

KELVIN       = 273.15                    # K at 0 C
REFERENCE_K  = 300.15                    # K, ngspice REFTEMP
BOLTZMANN    = 1.38064852e-23            # J/K
CHARGE       = 1.6021766208e-19          # C
GAP_300      = 1.1150877                 # eV, silicon at REFERENCE_K
GRADING_MAX  = 0.9                       # ngspice DIOgradingCoeffMax
CARD_NAMES   = dict(rs=("rs",), cj0=("cj0", "cjo", "cj"), vj=("vj", "pb"),
                    m=("m", "mj"), tnom=("tnom", "tref"), trs=("trs", "trs1"),
                    trs2=("trs2",), tm1=("tm1",), tm2=("tm2",), tlevc=("tlevc",))
CARD_NEEDS   = ("vj", "m", "tnom")       # where rs and cj0 are not zero


def diode_libraries():
    subckts, cards = {}, {}
    for name in DIODE_LIBRARIES:
        path = kit.model_dir() / name
        if not path.is_file():
            raise AcCheckError(f"diode model library {path} not found")
        text = path.read_text(errors="replace")
        subckts.update({k.lower(): v for k, v in netlist.subckts(text).items()})
        cards.update(netlist.model_cards(text))
    return subckts, cards


def card_value(card, key, name, default=None):
    """One card value by any of its ngspice names; absent and no default fails."""
    values = card["values"]
    given = [alias for alias in CARD_NAMES[key] if alias in values]
    if len(given) > 1:
        raise AcCheckError(f"{name}: {key} given twice, as {' and '.join(given)}")
    if not given:
        if default is None:
            raise AcCheckError(f"{name}: no {key}, no time constant")
        return default
    value = values[given[0]]
    if not isinstance(value, float) or not math.isfinite(value):
        raise AcCheckError(f"{name}: {given[0]} {value!r} is not a number, no time "
                           f"constant")
    return value


def silicon_gap(kelvin):
    """ngspice's silicon band gap (eV)."""
    return 1.16 - 7.02e-4 * kelvin * kelvin / (kelvin + 1108.0)


def potential_shift(kelvin):
    """ngspice's pbfact: the gap's share of the junction potential (V)."""
    thermal = BOLTZMANN * kelvin / CHARGE
    gap = (-silicon_gap(kelvin) / (2 * BOLTZMANN * kelvin)
           + GAP_300 / (2 * BOLTZMANN * REFERENCE_K))
    return -2 * thermal * (1.5 * math.log(kelvin / REFERENCE_K) + CHARGE * gap)


def junction_at(card, temp_c, name="diode card"):
    """Zero-bias junction capacitance and potential (vj) at temp_c."""
    cj0 = card_value(card, "cj0", name)
    vj, grading = card_value(card, "vj", name), card_value(card, "m", name)
    tnom = card_value(card, "tnom", name) + KELVIN
    tm1, tm2 = card_value(card, "tm1", name, 0.0), card_value(card, "tm2", name, 0.0)
    if card_value(card, "tlevc", name, 0.0) != 0.0:
        raise AcCheckError(f"{name}: tlevc {card['values']['tlevc']:g}, only the "
                           f"tlevc 0 equations are followed")
    kelvin = float(temp_c) + KELVIN
    step = kelvin - tnom
    grading = min(grading * (1 + tm1 * step + tm2 * step * step), GRADING_MAX)

    # nominal potential moved to REFERENCE_K
    built_in = (vj - potential_shift(tnom)) / (tnom / REFERENCE_K)
    capacitance = cj0 / (1 + grading * (4e-4 * (tnom - REFERENCE_K)
                                        - (vj - built_in) / built_in))

    # potential and capacitance at temp_c
    potential = potential_shift(kelvin) + kelvin / REFERENCE_K * built_in
    capacitance *= 1 + grading * (4e-4 * (kelvin - REFERENCE_K)
                                  - (potential - built_in) / built_in)
    return capacitance, potential


def series_resistance_at(card, temp_c, name="diode card"):
    """rs at temp_c, by trs and trs2."""
    rs = card_value(card, "rs", name)
    trs, trs2 = card_value(card, "trs", name, 0.0), card_value(card, "trs2", name, 0.0)
    step = float(temp_c) - card_value(card, "tnom", name)
    factor = 1 + trs * step + trs2 * step * step
    if rs != 0.0 and not factor > 0:
        raise AcCheckError(f"{name}: rs factor {factor:g} at {temp_c:g} C is not "
                           f"positive")
    return rs * factor if rs != 0.0 else 0.0


def diode_time_constant(card, name, temp_c):
    """rs times zero-bias junction capacitance at temp_c, area-free (s)."""
    if not math.isfinite(float(temp_c)):
        raise AcCheckError(f"{name}: temperature {temp_c!r} is not a number")
    rs, cj0 = card_value(card, "rs", name), card_value(card, "cj0", name)
    if rs == 0.0 or cj0 == 0.0:
        return 0.0
    for key in CARD_NEEDS:
        card_value(card, key, name)
    return series_resistance_at(card, temp_c, name) * junction_at(card, temp_c, name)[0]


def pin_diodes(cell, pin_name, temp_c, netlist_path=None):
    """Diode subcircuit instances with a terminal on the pin's net.

    Returns (instance path, diode subcircuit, largest time constant of its
    cards at temp_c).
    """
    netlist_path = Path(netlist_path or decks.staged_netlist())
    try:
        cells = netlist.read(netlist_path)
    except netlist.NetlistError as error:
        raise AcCheckError(str(error)) from None
    if cell not in cells:
        raise AcCheckError(f"{cell} has no subcircuit in {netlist_path}")
    if pin_name not in cells[cell]["ports"]:
        raise AcCheckError(f"{pin_name} is not a port of {cell}")
    library, cards = diode_libraries()
    found = []

    def walk(name, nets, path, depth):
        if depth > 20:
            raise AcCheckError(f"subcircuit nesting below {path} is too deep")
        block = cells[name]
        local = dict(zip(block["ports"], nets))
        for line in block["lines"]:
            if line[0].lower() != "x":
                continue
            terminals, child = netlist.instance(line)
            outer = [local.get(n, n if n.endswith("!") else f"{path}.{n}")
                     for n in terminals]
            where = f"{path}.{line.split()[0]}"
            if child in cells:
                walk(child, outer, where, depth + 1)
            elif child.lower() in library:
                diode = library[child.lower()]
                models = [netlist.instance_model(l) for l in diode["lines"]
                          if l[0].lower() == "d"]
                if pin_name in outer:
                    absent = [m for m in models if m not in cards]
                    if absent:
                        raise AcCheckError(f"{where}: diode card "
                                           f"{', '.join(absent)} of {child} not found")
                    taus = [diode_time_constant(cards[m], m, temp_c) for m in models]
                    found.append((where, child, max(taus, default=0.0)))

    walk(cell, cells[cell]["ports"], "xcell", 0)
    return found


def largest_diode_tau(pin, temp_c):
    """Largest diode time constant (s) on the pin at temp_c, None without."""
    taus = [tau for _, _, tau in pin_diodes(pin.cell, pin.pin, temp_c) if tau > 0]
    return max(taus) if taus else None


def ramp_length_ns(slew_ns, thresholds):
    return slew_ns / ((thresholds[1] - thresholds[0]) / 100.0)


def ramp_over_tau(pin, ramp_ns, tau_s):
    """Ramp over the largest diode time constant, NaN without diode.

    A pad always carries the ESD diodes, so a pad pin without one means the
    netlist walk or the diode cards failed.
    """
    if tau_s is None:
        if pin.domain == "pad":
            raise AcCheckError(f"{pin.key}: no diode time constant found on a pad "
                               f"pin, which always carries the ESD diodes")
        return np.nan
    return ramp_ns / (tau_s * 1e9)


def reference_slew(pin, slew_ns, tau_s, thresholds):
    """Slowest index slew doubled until its ramp is twenty time constants."""
    if tau_s is None or not (math.isfinite(tau_s) and tau_s > 0):
        raise AcCheckError(f"{pin.key}: diode time constant {tau_s!r}, no "
                           f"reference slew")
    slew = float(slew_ns)
    for _ in range(DOUBLINGS_MAX + 1):
        if ramp_over_tau(pin, ramp_length_ns(slew, thresholds), tau_s) >= RAMP_TAU_LIMIT:
            return slew
        slew *= 2.0
    raise AcCheckError(f"{pin.key}: {DOUBLINGS_MAX} doublings of {slew_ns:g} ns "
                       f"stay under {RAMP_TAU_LIMIT:g} time constants")


@dataclass(frozen=True)
class ProofRamp:
    kind:    str                         # index or reference
    slew_ns: float
    ramp_ns: float
    ratio:   float                       # ramp over tau, NaN without diode


def proof_ramp(pin, slew_ns, tau_s, thresholds):
    """The ramp the points fit: the slowest index ramp, or the reference."""
    ramp_ns = ramp_length_ns(slew_ns, thresholds)
    ratio = ramp_over_tau(pin, ramp_ns, tau_s)
    if np.isnan(ratio) or ratio >= RAMP_TAU_LIMIT:
        return ProofRamp("index", float(slew_ns), ramp_ns, ratio)
    slew = reference_slew(pin, slew_ns, tau_s, thresholds)
    ramp_ns = ramp_length_ns(slew, thresholds)
    return ProofRamp("reference", slew, ramp_ns, ramp_over_tau(pin, ramp_ns, tau_s))


def judge_ramp_length(rows, ratio, kind="index"):
    """Fail every row of a pin and state whose fitted ramp is too short."""
    if np.isnan(ratio) or ratio >= RAMP_TAU_LIMIT:
        return rows
    name = "slowest" if kind == "index" else kind
    note = (f"{name} ramp {ratio:.4g} diode time constants long, under the "
            f"limit of {RAMP_TAU_LIMIT:g}")
    for row in rows:
        row["passes"] = False
        row["note"] = "; ".join(n for n in (row.get("note", ""), note) if n)
    return rows


# ---- records -----------------------------------------------------------------

def duplicate_rows(ramps):
    """File rows (header row 1) of the first repeated ramp, or None."""
    groups = ramps.groupby(list(RECORD_KEY), sort=False, dropna=False)
    for _, group in groups:
        slews = group["slew_ns"].sort_values(kind="stable")
        same = np.isclose(slews.to_numpy()[1:], slews.to_numpy()[:-1],
                          rtol=1e-5, atol=0)
        if same.any():
            index = int(np.flatnonzero(same)[0])
            first, second = sorted(slews.index[index:index + 2])
            return first + 2, second + 2
    return None


def read_records(corner_name, records_dir=None):
    records_dir = Path(records_dir or kit.record_dir())
    if not Path(records_dir).is_dir():
        raise AcCheckError(f"records folder {records_dir} not found")
    path = Path(records_dir) / corner_name / "ramps.csv"
    if not path.is_file():
        raise AcCheckError(f"records {path} not found")
    try:
        ramps = pd.read_csv(path, dtype={"state": str, "deck_hash": str},
                            keep_default_na=False, na_values=[""])
    except (pd.errors.ParserError, pd.errors.EmptyDataError, UnicodeDecodeError,
            OSError) as error:
        raise AcCheckError(f"records {path} cannot be read: {error}") from None
    missing = [c for c in RECORD_NEEDS if c not in ramps.columns]
    if missing:
        raise AcCheckError(f"records {path} lack column {', '.join(missing)}")
    if ramps.empty:
        raise AcCheckError(f"records {path} hold no row")
    for column in ("slew_ns", "capacitance_ff"):
        numbers = pd.to_numeric(ramps[column], errors="coerce")
        bad = ramps.index[~np.isfinite(numbers.to_numpy(dtype=float))]
        if len(bad):
            raise AcCheckError(f"records {path}: {column} is not a finite number "
                               f"at row {bad[0] + 2}")
        ramps[column] = numbers
    if set(ramps["corner"].astype(str)) != {corner_name}:
        raise AcCheckError(f"records {path} hold corners "
                           f"{', '.join(sorted(set(ramps['corner'].astype(str))))}, "
                           f"not {corner_name} alone")
    repeated = duplicate_rows(ramps)
    if repeated:
        row = ramps.loc[repeated[1] - 2]
        raise AcCheckError(f"records {path}: row {repeated[1]} repeats row "
                           f"{repeated[0]} ({row['cell']}/{row['pin']}, "
                           f"{row['state']}, {row['edge']}, {row['slew_ns']:g} ns)")
    return ramps


def written_value(ramps, pin, state, slew_ns, edge):
    label = kit.state_label(state)
    rows = ramps[(ramps["cell"] == pin.cell) & (ramps["pin"] == pin.pin)
                 & (ramps["state"] == label) & (ramps["edge"] == edge)]
    if rows.empty:
        raise AcCheckError(f"records hold no {edge} row for {pin.key} ({label})")
    slowest = float(rows["slew_ns"].max())
    if not np.isclose(slowest, slew_ns, rtol=1e-5, atol=0):
        raise AcCheckError(f"records of {pin.key} ({label}) end at {slowest:.6g} ns, "
                           f"the sweep at {slew_ns:.6g} ns")
    picked = rows[np.isclose(rows["slew_ns"], slew_ns, rtol=1e-5, atol=0)]
    if len(picked) != 1:
        raise AcCheckError(f"records hold {len(picked)} {edge} rows for {pin.key} "
                           f"({label}) at {slew_ns:.6g} ns, one expected")
    return float(picked["capacitance_ff"].iloc[0]), str(picked["deck_hash"].iloc[0])


def record_pins(ramps):
    """(pin, state) of each cell, pin and state of the records."""
    table = {(p.cell, p.pin): p for p in kit.load_pins()}
    found = []
    keys = ramps[["cell", "pin", "state"]].drop_duplicates()
    for cell, pin_name, label in keys.itertuples(index=False):
        pin = table.get((cell, pin_name))
        if pin is None:
            raise AcCheckError(f"records name {cell}/{pin_name}, which the pin "
                               f"table does not hold")
        states = [s for s in pin.states if kit.state_label(s) == label]
        if not states:
            raise AcCheckError(f"records name state {label} of {pin.key}, which "
                               f"the pin table does not hold")
        found.append((pin, states[0]))
    return found


# ---- comparisons -------------------------------------------------------------

def _row(cor, pin, state, kind, edge, **values):
    row = {column: np.nan for column in COLUMNS}
    row.update(corner=cor.name, cell=pin.cell, pin=pin.pin,
               state=kit.state_label(state), kind=kind, edge=edge, note="")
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


def point_rows(pin, state, cor, percents, curve, fit, ac_ff, repaired_ff, ac_key,
               notes=None, common=None):
    """One row per bias point and edge: fitted dQ/dV against .ac.

    curve is None on a pin with no first stage, whose gain is not applicable.
    """
    low, high = kit.swing(pin.domain, cor)
    biases = [low + p / 100.0 * (high - low) for p in percents]
    if not len(ac_ff) == len(repaired_ff) == len(biases):
        raise AcCheckError(f"{pin.key}: {len(biases)} bias points, {len(ac_ff)} .ac "
                           f"and {len(repaired_ff)} repaired .ac values")
    notes = notes or [""] * len(biases)
    rows = []
    for index, bias in enumerate(biases):
        gain = np.nan if curve is None else float(curve.at(bias))
        for edge in EDGES:
            ramp_ff = fit.capacitance_ff(edge, bias)
            error, error_pct, limit, passes = judge(ramp_ff, ac_ff[index])
            rows.append(_row(cor, pin, state, "point", edge, bias_v=bias,
                             bias_pct=percents[index], gain=gain,
                             ac_ff=ac_ff[index], ac_repaired_ff=repaired_ff[index],
                             repair_shift_pct=_shift_pct(ac_ff[index], repaired_ff[index]),
                             ramp_ff=ramp_ff, error_ff=error, error_pct=error_pct,
                             limit_ff=limit, passes=passes, ac_hash=ac_key[:16],
                             note=notes[index], **(common or {})))
    return rows


def window_rows(pin, state, cor, grid, values, repaired, ac_key, written,
                common=None):
    """Window integral of .ac C against the written value, per edge."""
    ac_ff = window_capacitance(grid, values)
    repaired_ff = np.nan if repaired is None else window_capacitance(grid, repaired)
    rows = []
    for edge in EDGES:
        error, error_pct, limit, passes = judge(written[edge], ac_ff)
        rows.append(_row(cor, pin, state, "window", edge, ac_ff=ac_ff,
                         ac_repaired_ff=repaired_ff,
                         repair_shift_pct=_shift_pct(ac_ff, repaired_ff),
                         ramp_ff=written[edge], error_ff=error, error_pct=error_pct,
                         limit_ff=limit, passes=passes, ac_hash=ac_key[:16],
                         note=f"{WINDOW_PCT[0]:g} to {WINDOW_PCT[1]:g} % window, "
                              f"{grid.size} points", **(common or {})))
    return rows


# ---- one pin and state -------------------------------------------------------

class PinCheck:
    """Decks and rows of the proof for one pin and state.

    Everything that needs no ngspice run is settled on construction, the
    stale-hash refusal and the ramp the points fit among it, so a bad record
    fails before the first run.
    """

    def __init__(self, pin, state, cor, ramps, thresholds, kinds=KINDS, repair=True):
        self.pin, self.state, self.cor = pin, state, cor
        self.kinds, self.repair, self.thresholds = kinds, repair, thresholds
        self.slews   = sweep.pin_slews(pin, cor)
        self.slew_ns = float(max(self.slews))
        self.low, self.high = kit.swing(pin.domain, cor)
        tau = largest_diode_tau(pin, cor.temp)
        ramp_ns = ramp_length_ns(self.slew_ns, thresholds)
        self.proof = proof_ramp(pin, self.slew_ns, tau, thresholds)
        self.ramp = ramp_deck(pin, state, cor, thresholds, self.slews)
        key = runner.cache_key(self.ramp)[:16]
        written = {e: written_value(ramps, pin, state, self.slew_ns, e) for e in EDGES}
        hashes = {deck_hash for _, deck_hash in written.values()}
        if hashes != {key}:
            raise AcCheckError(f"records of {pin.key} ({kit.state_label(state)}) carry "
                               f"deck hash {' '.join(sorted(hashes))}, the ramp deck "
                               f"now {key}; the records are stale")
        self.written = {edge: value for edge, (value, _) in written.items()}
        tau_ns = tau * 1e9 if tau else np.nan
        self.common = dict(ramp_kind="index", slew_ns=self.slew_ns, ramp_ns=ramp_ns,
                           ramp_hash=key, diode_tau_ns=tau_ns,
                           ramp_over_tau=ramp_over_tau(pin, ramp_ns, tau))

        # the ramp the points fit
        if self.proof.kind == "index":
            self.fit_deck, self.fit_slews = self.ramp, self.slews
            self.fitted = self.common
        else:
            self.fit_slews = [self.proof.slew_ns]
            name = decks.deck_name("rampreference", pin, state, cor)
            self.fit_deck = replace(ramp_deck(pin, state, cor, thresholds,
                                              self.fit_slews), name=name)
            self.fitted = dict(ramp_kind="reference", slew_ns=self.proof.slew_ns,
                               ramp_ns=self.proof.ramp_ns,
                               ramp_hash=runner.cache_key(self.fit_deck)[:16],
                               diode_tau_ns=tau_ns, ramp_over_tau=self.proof.ratio)
        self.grid = window_grid(self.low, self.high)
        self.fit = self.curve = self.bias_error = None
        self.percents, self.notes = [], []
        self.ac = {}                     # (kind, repaired) -> (values, key)
        self.failures = {}               # kind -> notes of decks that did not converge

    def deck_total(self):
        return deck_count(self.kinds, self.repair, bool(self.pin.stage))

    def jobs(self):
        """Decks that wait for no other deck, and the skips known already."""
        items = []
        if "point" in self.kinds:
            items.append(Job(self.fit_deck, self._ramp_done,
                             ramp.crossing_check(self.pin, self.cor,
                                                         self.thresholds),
                             self._failed("point")))
            if self.pin.stage:
                items.append(Job(decks.dc_deck(self.pin, self.state, self.cor),
                                 self._dc_done, failed=self._dc_failed))
            else:
                items += self._place(None)
        if "window" in self.kinds:
            items += self._ac_jobs("window", self.grid)
        return items

    def _repairs(self):
        return (False, True) if self.repair else (False,)

    def _failed(self, kind):
        def note(deck, error):
            self.failures.setdefault(kind, []).append(
                f"deck {deck.name} did not converge: {error.reason}")
            return []
        return note

    def _dc_failed(self, deck, error):
        # the point decks wait for the gain curve, so none of them runs
        self._failed("point")(deck, error)
        return self._point_skips("no .dc sweep")

    def _point_skips(self, reason):
        return [Skip(decks.deck_name("acpointrepaired" if r else "acpoint",
                                     self.pin, self.state, self.cor), reason)
                for r in self._repairs()]

    def _ramp_done(self, deck, result):
        self.fit = read_ramp(self.pin, self.cor, deck, result, self.fit_slews)
        return []

    def _dc_done(self, deck, result):
        self.curve = read_gain(self.pin, self.cor, deck, result)
        return self._place(self.curve)

    def _place(self, curve):
        try:
            self.percents, self.notes = choose_points(curve, self.low, self.high)
        except BiasError as error:
            self.bias_error = error
            return self._point_skips("no bias points")
        swing = self.high - self.low
        return self._ac_jobs("point", [self.low + p / 100.0 * swing
                                       for p in self.percents])

    def _ac_jobs(self, kind, biases):
        def done(repaired):
            def store(deck, result):
                self.ac[kind, repaired] = (ac_values(self.pin, deck, result), result.key)
                return []
            return store
        return [Job(decks.ac_deck(self.pin, self.state, self.cor,
                                  [float(b) for b in biases], repaired=repaired,
                                  kind=kind), done(repaired), failed=self._failed(kind))
                for repaired in self._repairs()]

    def _values(self, kind, repaired):
        if (kind, repaired) not in self.ac:
            raise AcCheckError(f"{self.pin.key} ({kit.state_label(self.state)}): "
                               f"no {kind} .ac values{' repaired' * repaired}")
        return self.ac[kind, repaired]

    def rows(self):
        """Every comparison, once every deck of the pin and state is in."""
        rows = []
        if "point" in self.kinds and "point" in self.failures:
            rows += self._failed_rows("point", self.fitted)
        elif "point" in self.kinds and self.bias_error is not None:
            rows += [_row(self.cor, self.pin, self.state, "point", edge, passes=False,
                          note=f"bias points: {self.bias_error}", **self.fitted)
                     for edge in EDGES]
        elif "point" in self.kinds:
            if self.fit is None:
                raise AcCheckError(f"{self.pin.key}: no fit of the {self.proof.kind} "
                                   f"ramp")
            ac_ff, ac_key = self._values("point", False)
            repaired = (self._values("point", True)[0] if self.repair
                        else np.full(len(ac_ff), np.nan))
            rows += point_rows(self.pin, self.state, self.cor, self.percents,
                               self.curve, self.fit, ac_ff, repaired, ac_key,
                               self.notes, self.fitted)
        if "window" in self.kinds and "window" in self.failures:
            rows += self._failed_rows("window", self.common)
        elif "window" in self.kinds:
            values, ac_key = self._values("window", False)
            repaired = self._values("window", True)[0] if self.repair else None
            rows += window_rows(self.pin, self.state, self.cor, self.grid, values,
                                repaired, ac_key, self.written, self.common)
        return check_rows(judge_ramp_length(rows, self.proof.ratio, self.proof.kind),
                          self.pin)

    def _failed_rows(self, kind, ramp):
        """A comparison that could not run fails, once for each edge."""
        note = "; ".join(sorted(self.failures[kind]))
        return [_row(self.cor, self.pin, self.state, kind, edge, passes=False,
                     note=note, **ramp) for edge in EDGES]


# ---- corner ------------------------------------------------------------------

SORT_KEY = ["cell", "pin", "state", "kind", "bias_pct", "edge_rank"]
PIN_KEY  = ["cell", "pin", "state"]


def sort_rows(frame):
    """Rows by pin, state, kind, bias and edge (rise first)."""
    rank = {edge: index for index, edge in enumerate(EDGES)}
    ranked = frame.assign(edge_rank=frame["edge"].map(rank))
    ranked = ranked.sort_values(SORT_KEY, kind="stable", na_position="last")
    return ranked.drop(columns="edge_rank").reset_index(drop=True)


def ac_check(corner_name, records_dir=None, kinds=KINDS, repair=True,
             workers=None, pool=None):
    """Every comparison of the .ac proof for the records at a corner."""
    unknown = [k for k in kinds if k not in KINDS]
    if unknown or not kinds:
        raise AcCheckError(f"kinds must be taken from {', '.join(KINDS)}, "
                           f"got {', '.join(kinds) or 'none'}")
    workers = check_workers(runner.worker_count(workers))
    cor = kit.corner(corner_name)
    thresholds = sweep.slew_thresholds(cor)
    if tuple(thresholds) != WINDOW_PCT:
        raise AcCheckError(f"kit slew thresholds {thresholds} differ from the "
                           f"proof's window {WINDOW_PCT}")
    ramps = read_records(corner_name, records_dir)
    checks = [PinCheck(pin, state, cor, ramps, thresholds, kinds, repair)
              for pin, state in record_pins(ramps)]
    progress = Progress(sum(check.deck_total() for check in checks))
    items = [item for check in checks for item in check.jobs()]
    pool = pool or DeckPool(workers)
    try:
        run_jobs(items, pool, progress)
    finally:
        pool.close()
    if progress.count != progress.total:
        raise AcCheckError(f"{progress.count} decks accounted for, "
                           f"{progress.total} counted before the first run")
    rows = [row for check in checks for row in check.rows()]
    frame = sort_rows(pd.DataFrame(rows, columns=list(COLUMNS)))
    frame["passes"] = frame["passes"].astype(bool)
    return frame


def fitted_ramp(group):
    """Kind, slew and ramp over tau of the points' ramp, else the window's."""
    rows = group[group["kind"] == "point"]
    rows = group if rows.empty else rows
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


def check_out_folder(folder):
    try:
        return command_line.writable_folder(folder)
    except kit.KitError as error:
        raise AcCheckError(str(error)) from None


def write_csv(corner_name, frame, out_dir=None):
    folder = check_out_folder(Path(out_dir or kit.proof_dir()) / corner_name)
    path = folder / CSV_NAME
    try:
        folder.mkdir(parents=True, exist_ok=True)
        frame.to_csv(path, index=False, float_format="%.6g")
    except OSError as error:
        raise AcCheckError(f"{path} cannot be written: {error.strerror}") from None
    return path


def _figure(value, width, decimals):
    """A number, or blanks where it is not applicable."""
    return f"{value:>{width}.{decimals}f}" if np.isfinite(value) else " " * width


def _table(frame):
    lines = [f"{'cell':<22} {'pin':<6} {'state':<15} {'kind':<6} {'edge':<4} "
             f"{'bias %':>6} {'gain':>7} {'ac fF':>8} {'repair %':>8} {'ramp':<9} "
             f"{'slew ns':>7} {'ramp fF':>8} {'error fF':>8} {'limit':>6} passes"]
    for row in frame.itertuples(index=False):
        lines.append(f"{row.cell:<22} {row.pin:<6} {row.state:<15} {row.kind:<6} "
                     f"{row.edge:<4} {_figure(row.bias_pct, 6, 1)} "
                     f"{_figure(row.gain, 7, 3)} {row.ac_ff:>8.2f} "
                     f"{_figure(row.repair_shift_pct, 8, 3)} {row.ramp_kind:<9} "
                     f"{row.slew_ns:>7.3g} {row.ramp_ff:>8.2f} "
                     f"{row.error_ff:>8.2f} {row.limit_ff:>6.2f} {row.passes}")
    return "\n".join(lines)


def _summary_table(table):
    lines = [f"{'cell':<22} {'pin':<6} {'state':<15} {'worst at':<13} "
             f"{'error fF':>8} {'error %':>7} {'limit':>6} {'misses':>9} "
             f"{'repair %':>8} {'fitted ramp':<17} {'ramp/tau':>8}"]
    for row in table.itertuples(index=False):
        place = "window" if row.kind == "window" else f"{row.bias_pct:g} %"
        ramp = f"{row.ramp_kind} {row.ramp_slew_ns:g} ns"
        lines.append(f"{row.cell:<22} {row.pin:<6} {row.state:<15} "
                     f"{place + ' ' + row.edge:<13} {_figure(row.error_ff, 8, 2)} "
                     f"{_figure(row.error_pct, 7, 2)} {_figure(row.limit_ff, 6, 2)} "
                     f"{f'{row.misses}/{row.comparisons}':>9} "
                     f"{_figure(row.repair_shift_pct, 8, 3)} {ramp:<17} "
                     f"{_figure(row.ramp_over_tau, 8, 2)}")
    return "\n".join(lines)


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = command_line.Parser(prog="python3 -m clampcap.proofs.ac_check",
                                 description=".ac admittance proof")
    command_line.add_corner(parser)
    command_line.add_records(parser)
    command_line.add_proofs(parser)
    parser.add_argument("--kinds", nargs="+", default=list(KINDS), choices=KINDS,
                        help="comparisons to run: point, window or both "
                             "(default both)")
    parser.add_argument("--no-repair", action="store_true",
                        help="skip the .ac decks on the repaired diode cards")
    command_line.add_jobs(parser)
    args = command_line.parse(parser, argv, "ac_check")
    if args is None:
        return 1
    try:
        check_out_folder(args.proofs / args.corner.name)
        frame = ac_check(args.corner.name, args.records, tuple(args.kinds),
                         repair=not args.no_repair, workers=args.jobs)
        path = write_csv(args.corner.name, frame, args.proofs)
    except (AcCheckError, runner.RunError, rawfile.RawFileError, kit.KitError,
            decks.DeckError, sweep.SweepError, charge.ChargeError) as error:
        print(f"ac_check: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    print(_table(frame))
    print()
    print(_summary_table(summary(frame)))
    misses = frame[~frame["passes"]]
    print(f"ac_check: {len(frame)} comparisons, {len(misses)} miss(es), {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
