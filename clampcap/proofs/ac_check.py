# ------------------------------------------------------------------------------
# ac_check.py                .ac admittance proof of the charge method
# ------------------------------------------------------------------------------

import hashlib
import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pandas as pd

from clampcap.method import (charge, command_line, decks, kit, kit_header, manifest, ramp,
                             rawfile, records, runner, sweep)
from clampcap.method import netlist as netlists
from clampcap.proofs import ac_bias, ac_compare, ac_diodes, ac_reference
from clampcap.proofs.ac_compare import EDGES, WINDOW_PCT, AcCheckError, vector

STAGE        = "ac_check"
CSV_NAME     = "ac_check.csv"
KINDS        = ("point", "window")
RECORD_NEEDS = ("corner", "cell", "pin", "state", "edge", "slew_ns",
                "capacitance_ff", "deck_hash")
RECORD_KEY   = ("corner", "cell", "pin", "state", "edge")
SORT_KEY     = ["cell", "pin", "state", "kind", "bias_pct", "edge_rank"]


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
    path = Path(records_dir) / corner_name / records.RAMPS_NAME
    if not path.is_file():
        raise AcCheckError(f"records {path} not found")
    records.checked(path, AcCheckError)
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
    # a blank as 'nan'; astype(str) leaves it NaN
    if set(ramps["corner"].map(str)) != {corner_name}:
        raise AcCheckError(f"records {path} hold corners "
                           f"{', '.join(sorted(set(ramps['corner'].map(str))))}, "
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


# ---- plan --------------------------------------------------------------------

def plan(selection):
    """Rows the proof writes for the selected pins: (record, key columns, keys).

    A pin and state has one window comparison an edge and POINT_COUNT point
    comparisons an edge, each at its own bias; a comparison that could not
    run stands once an edge, with no bias.
    """
    keys = [(cell, pin, state, kind, edge)
            for cell, pin, state in selection[["cell", "pin", "state"]]
            .itertuples(index=False)
            for kind in KINDS for edge in EDGES]
    return [(CSV_NAME, ("cell", "pin", "state", "kind", "edge"), keys)]


def planned_count(kind, rows):
    """Rows a key of the plan holds: the point rows at their biases, or one."""
    if kind == "point" and not (len(rows) == 1 and pd.isna(rows["bias_pct"]).all()):
        return ac_bias.POINT_COUNT
    return 1


# ---- one pin and state -------------------------------------------------------

def deck_count(kinds=KINDS, repair=True, stage=True, core=False):
    """Decks run per pin and state for the kinds asked, before any continuation."""
    ac_decks = 2 if repair else 1        # kit cards, repaired cards
    count = int(stage)                   # .dc sweep of the first stage
    if ("window" in kinds and stage) or (core and "point" in kinds):
        count += ac_decks                # all-node sweeps down
    if "point" in kinds and core:
        # reference ramp, sweeps up, one deck a point of each edge
        count += 1 + ac_decks + len(EDGES) * ac_bias.POINT_COUNT * ac_decks
    elif "point" in kinds:
        count += 1 + ac_decks            # ramp deck, point decks
    if "window" in kinds:
        count += ac_decks
    return count


class PinCheck:
    """Decks and rows of the proof for one pin and state.

    Everything that needs no ngspice run is settled on construction, the
    stale-hash refusal and the ramps the points may fit among it, so a bad
    record fails before the first run. The first wave runs the ramps, the .dc
    sweeps and the window decks. The second runs a pad's point decks at the
    bias points that the .dc sweep gives, the window points that start from
    the .dc continuation and a core pin's all-node sweeps up. The third runs a
    core pin's one-point decks at the tracked bias points of each edge.
    """

    def __init__(self, pin, state, corner, ramps, thresholds, kinds=KINDS, repair=True):
        self.pin, self.state, self.corner = pin, state, corner
        self.kinds, self.repair, self.thresholds = kinds, repair, thresholds
        self.core    = pin.domain != "pad"
        self.slews   = sweep.pin_slews(pin, corner)
        self.slew_ns = float(max(self.slews))
        self.low, self.high = kit.swing(pin.domain, corner)
        tau = ac_diodes.largest_diode_tau(pin, corner.temp)
        ramp_ns = ac_diodes.ramp_length_ns(self.slew_ns, thresholds)
        self.proof = ac_diodes.proof_ramp(pin, self.slew_ns, tau, thresholds)
        self.ramp = decks.ramp_deck(pin, state, corner, self.slews, thresholds=thresholds)
        key = runner.cache_key(self.ramp)[:16]
        written = {e: written_value(ramps, pin, state, self.slew_ns, e) for e in EDGES}
        hashes = {deck_hash for _, deck_hash in written.values()}
        if hashes != {key}:
            raise AcCheckError(f"records of {pin.key} ({kit.state_label(state)}) carry "
                               f"deck hash {' '.join(sorted(hashes))}, the ramp deck "
                               f"now {key}; the records are stale")
        self.written = {edge: value for edge, (value, _) in written.items()}
        self.tau_ns = tau * 1e9 if tau else np.nan
        self.common = dict(ramp_kind="index", slew_ns=self.slew_ns, ramp_ns=ramp_ns,
                           ramp_hash=key, diode_tau_ns=self.tau_ns,
                           ramp_over_tau=ac_diodes.ramp_over_tau(pin, ramp_ns, tau))

        # the ramps the points may fit
        self.ramp_decks, self.ramp_slews = [self.ramp], [self.slews]
        self.fitted = self.common
        if self.core:
            slew = ac_reference.reference_slew(self.slew_ns)
            self.ramp_decks = [decks.reference_deck(pin, state, corner, slew,
                                                    thresholds=thresholds)]
            self.ramp_slews = [[slew]]
            self.fitted = dict(ramp_kind="reference", slew_ns=slew,
                               ramp_ns=ac_diodes.ramp_length_ns(slew, thresholds),
                               ramp_hash=runner.cache_key(self.ramp_decks[0])[:16],
                               diode_tau_ns=self.tau_ns, ramp_over_tau=np.nan,
                               doublings=ac_reference.REFERENCE_DOUBLINGS)
            self.nets = sorted(set(netlists.stage_outputs(
                netlists.read(decks.staged_netlist()), pin.cell, pin.pin,
                exclude=kit.SUPPLY_PINS + tuple(state))) | {f"xcell.{pin.stage}"})
        elif self.proof.kind == "reference":
            slews = [self.proof.slew_ns]
            name = decks.deck_name("rampreference", pin, state, corner)
            self.ramp_decks = [replace(decks.ramp_deck(pin, state, corner, slews,
                                                       thresholds=thresholds), name=name)]
            self.ramp_slews = [slews]
            self.fitted = dict(ramp_kind="reference", slew_ns=self.proof.slew_ns,
                               ramp_ns=self.proof.ramp_ns,
                               ramp_hash=runner.cache_key(self.ramp_decks[0])[:16],
                               diode_tau_ns=self.tau_ns, ramp_over_tau=self.proof.ratio)
        self.grid = ac_compare.window_grid(self.low, self.high)
        self.dc = decks.dc_deck(pin, state, corner) if pin.stage else None
        self.windows = self._ac_decks("window", self.grid) if "window" in kinds else []
        tracked = self.core and "point" in kinds
        self.sweeps = ({repaired: decks.sweep_deck(pin, state, corner, repaired=repaired)
                        for repaired in self._repairs()}
                       if ("window" in kinds and pin.stage) or tracked else {})
        self.ups = {}                    # repaired -> all-node sweep up
        self.branches = {}               # (direction, repaired) -> Branch
        self.choices = {}                # edge -> Choice of the tracked points
        self.judged = {}                 # edge -> {percent: Candidate}
        self.edge_curves = {}            # edge -> first stage gain of its branch
        self.points = []                 # point decks, once the bias is known
        self.edge_points = {}            # (edge, repaired) -> one-point decks
        self.plain = {}                  # repaired -> plain window values, key, note
        self.continued = {}              # repaired -> (grid index, continued deck)
        self.dc_failure = None
        self.fits = []                   # Q(V) fit of each ramp deck, None if failed
        self.fit_keys = []               # cache key of each ramp deck's run
        self.ramp_failures = {}          # ramp deck index -> note
        self.fit = self.curve = self.bias_error = None
        self.reference_plot = None       # every node of a core pin's reference ramp
        self.percents, self.notes = [], []
        self.ac = {}                     # (kind, repaired) -> (values, key)
        self.failures = {}               # kind -> notes of decks that did not converge

    def deck_total(self):
        return deck_count(self.kinds, self.repair, bool(self.pin.stage), self.core)

    def _repairs(self):
        return (False, True) if self.repair else (False,)

    def _ac_decks(self, kind, biases):
        return [decks.ac_deck(self.pin, self.state, self.corner, [float(b) for b in biases],
                              repaired=repaired, kind=kind)
                for repaired in self._repairs()]

    def _failure(self, results, deck):
        """A convergence failure's note, None on a finished run; others stop."""
        result = results[deck.name]
        if not isinstance(result, runner.RunError):
            return None
        if not result.convergence:
            raise result
        return f"deck {deck.name} did not converge: {result.reason}"

    def _outcome(self, results, deck, kind):
        """A finished run, or None where it did not converge; other failures stop."""
        note = self._failure(results, deck)
        if note is None:
            return results[deck.name]
        self.failures.setdefault(kind, []).append(note)
        return None

    # ---- first wave ----------------------------------------------------------

    def first_decks(self):
        """(deck, check) of the ramps, the .dc sweeps, the windows and their sweeps."""
        found = []
        if "point" in self.kinds:
            check = ramp.crossing_check(self.pin, self.corner, self.thresholds)
            found += [(deck, check) for deck in self.ramp_decks]
        if self.dc is not None:
            found.append((self.dc, None))
        return found + [(deck, None) for deck in self.windows + list(self.sweeps.values())]

    def take_first(self, results, progress):
        """Fits, gain, bias points, sweeps up and window values."""
        if self.dc is not None:
            self.dc_failure = self._failure(results, self.dc)
            if self.dc_failure is None:
                self.curve = ac_bias.read_gain(self.pin, self.corner, self.dc,
                                               results[self.dc.name])
        if "point" in self.kinds and self.core:
            self._take_reference(results, progress)
        elif "point" in self.kinds:
            self._read_ramps(results)
            if self.dc is None:
                self._place(None, progress)
            elif self.dc_failure is not None:
                self.failures.setdefault("point", []).append(self.dc_failure)
                self._skip_points("no .dc sweep", progress)
            else:
                self._place(self.curve, progress)
        for repaired, deck in zip(self._repairs(), self.windows):
            self._take_window(results, deck, repaired, progress)

    def band_indices(self):
        """Window grid points where the first stage's gain reaches the limit."""
        if self.curve is None:
            return []
        gains = np.abs(self.curve.at(self.grid))
        return [int(index) for index in np.flatnonzero(gains >= ac_bias.GAIN_LIMIT)]

    def _take_window(self, results, deck, repaired, progress):
        """Plain values, and the points that start from the .dc continuation.

        Every point of a plain deck that needed ngspice's fallback starts from
        the continuation; so does every point of the first stage's band, where
        the plain search may converge off the .dc continuation with no flag.
        """
        plain = self._failure(results, deck)
        if plain is None:
            values, key = (ac_compare.ac_values(self.pin, deck, results[deck.name]),
                           results[deck.name].key)
            indices, why = self.band_indices(), "in the first stage's band"
        else:
            values, key = np.full(len(self.grid), np.nan), ""
            indices, why = list(range(len(self.grid))), plain
        if plain is None and self.dc_failure is not None:
            self.failures.setdefault("window", []).append(
                f"{self.dc_failure}, so no band to start from the .dc continuation")
            return
        self.plain[repaired] = (values, key, plain)
        if not indices:
            self.ac["window", repaired] = (values, key)
            return
        if repaired not in self.sweeps:
            # a pad has no first stage, so no band and no continuation
            self.failures.setdefault("window", []).append(plain)
            return
        sweep_deck = self.sweeps[repaired]
        note = self._failure(results, sweep_deck)
        if note is not None:
            self.failures.setdefault("window", []).append(
                "; ".join(text for text in (plain, note) if text))
            return
        starts = continuation_starts(self.pin, sweep_deck, results[sweep_deck.name],
                                     self.grid)
        self.continued[repaired] = [
            (index, decks.continued_deck(self.pin, self.state, self.corner,
                                         float(self.grid[index]), starts[index], index,
                                         repaired))
            for index in indices]
        progress.extend(len(indices), f"{deck.name}: {len(indices)} point(s) {why}, "
                                      f"each from the .dc continuation at its bias")

    def _read_ramps(self, results):
        for index, (deck, slews) in enumerate(zip(self.ramp_decks, self.ramp_slews)):
            note = self._failure(results, deck)
            if note is not None:
                self.ramp_failures[index] = note
                self.fits.append(None)
                self.fit_keys.append(None)
                continue
            self.fits.append(ac_compare.read_ramp(self.pin, self.corner, deck,
                                                  results[deck.name], slews))
            self.fit_keys.append(results[deck.name].key)
        if 0 in self.ramp_failures:
            self.failures.setdefault("point", []).append(self.ramp_failures[0])
        self.fit = self.fits[0]

    def _place(self, curve, progress):
        try:
            self.percents, self.notes = ac_bias.choose_points(curve, self.low, self.high)
        except ac_bias.BiasError as error:
            self.bias_error = error
            self._skip_points("no bias points", progress)
            return
        swing = self.high - self.low
        biases = [self.low + p / 100.0 * swing for p in self.percents]
        self.points = self._ac_decks("point", biases)

    def _skip_points(self, reason, progress):
        for repaired in self._repairs():
            prefix = "acpointrepaired" if repaired else "acpoint"
            progress.skipped(decks.deck_name(prefix, self.pin, self.state, self.corner),
                             reason)

    def _store(self, results, deck, kind, repaired):
        result = self._outcome(results, deck, kind)
        if result is not None:
            self.ac[kind, repaired] = (ac_compare.ac_values(self.pin, deck, result),
                                       result.key)

    # ---- tracked reference of a core pin -------------------------------------

    def _skip_tracked(self, reason, progress, sweeps=True, edges=EDGES):
        """The decks of a core pin's points that will not run, one line each."""
        where = (self.pin, self.state, self.corner)
        names = ([decks.sweep_name(*where, repaired, "up")
                  for repaired in self._repairs()] if sweeps else [])
        names += [decks.point_name(*where, edge, index, repaired)
                  for edge in edges for repaired in self._repairs()
                  for index in range(ac_bias.POINT_COUNT)]
        for name in names:
            progress.skipped(name, reason)

    def _take_reference(self, results, progress):
        """The reference ramp's run, and each sweep up from its sweep down."""
        deck = self.ramp_decks[0]
        note = self._failure(results, deck)
        if note is None:
            self.reference_plot = rawfile.read_plot(
                results[deck.name].raw(deck.outputs[0].raw))
            self.fit_keys = [results[deck.name].key]
        notes = [note] if note else []
        for repaired, sweep_deck in self.sweeps.items():
            failed = self._failure(results, sweep_deck)
            if failed is not None:
                notes.append(failed)
                continue
            down = ac_reference.read_branch(
                results[sweep_deck.name].raw(sweep_deck.outputs[0].raw), self.pin.pin,
                "down", self.low, self.high, sweep_deck.name)
            self.branches["down", repaired] = down
            self.ups[repaired] = decks.sweep_deck(self.pin, self.state, self.corner,
                                                  repaired=repaired, direction="up",
                                                  start=down.low_rail())
        if notes:
            self.failures.setdefault("point", []).extend(notes)
            self.ups = {}
            self._skip_tracked("the reference ramp or a sweep down did not converge",
                               progress)

    def _choose_edges(self, progress):
        """Candidates, points and one-point decks of each edge."""
        plot, extra, fits = self.reference_plot, self.ramp_decks[0].outputs[0].extra, {}
        time    = vector(plot, "time").real
        voltage = vector(plot, f"v({self.pin.pin})").real
        current = -vector(plot, "i(vpin)").real    # source current runs out of the pin
        for edge in EDGES:
            direction = ac_reference.DIRECTIONS[edge]
            dc_branch = self.branches[direction, True]
            begin, end = extra[f"{edge}_start"], extra[f"{edge}_end"]
            edge_v, edge_q = ac_reference.subtracted_charge(
                time, voltage, current, begin, end, dc_branch)
            fits[edge] = ac_compare.fit_charge(edge_v, edge_q, self.low, self.high)
            reference = ac_reference.edge_ramp(plot, self.pin.pin, edge, begin, end)
            judged = ac_reference.candidates(reference, dc_branch, self.nets,
                                             ac_bias.mid_knots(), self.low, self.high)
            curve = ac_reference.stage_curve(dc_branch, f"xcell.{self.pin.stage}")
            stage_band = ac_reference.curve_band(curve, self.low, self.high)
            self.judged[edge] = ac_reference.judged_by_percent(judged)
            self.edge_curves[edge] = curve
            choice = ac_reference.choose(judged, stage_band, self.low, self.high,
                                         ac_bias.START_PCT, ac_bias.POINT_COUNT)
            self.choices[edge] = choice
            if not choice.percents:
                self._skip_tracked(f"the {edge} has no three tracked points", progress,
                                   sweeps=False, edges=(edge,))
                continue
            swing = self.high - self.low
            for repaired in self._repairs():
                source = self.branches[direction, repaired]
                self.edge_points[edge, repaired] = [
                    decks.point_deck(self.pin, self.state, self.corner,
                                     self.low + percent / 100.0 * swing,
                                     source.start_at(self.low + percent / 100.0 * swing),
                                     edge, index, repaired)
                    for index, percent in enumerate(choice.percents)]
        self.fit = ac_compare.RampFit(self.fitted["slew_ns"], self.fitted["ramp_ns"],
                                      self.fit_keys[0], fits)

    # ---- second wave ---------------------------------------------------------

    def second_decks(self):
        """Point decks of a pad, continued window points, a core pin's sweeps up."""
        return self.points + list(self.ups.values()) + [
            deck for points in self.continued.values() for _, deck in points]

    def take_second(self, results, progress):
        for repaired, deck in zip(self._repairs(), self.points):
            self._store(results, deck, "point", repaired)
        for repaired, deck in self.ups.items():
            note = self._failure(results, deck)
            if note is not None:
                self.failures.setdefault("point", []).append(note)
                continue
            self.branches["up", repaired] = ac_reference.read_branch(
                results[deck.name].raw(deck.outputs[0].raw), self.pin.pin, "up",
                self.low, self.high, deck.name)
        if self.ups:
            if "point" in self.failures:
                self._skip_tracked("a sweep up did not converge", progress, sweeps=False)
            else:
                self._choose_edges(progress)
        for repaired, points in sorted(self.continued.items()):
            values, key, plain = self.plain[repaired]
            misses = [(index, self._failure(results, deck)) for index, deck in points]
            misses = [(index, note) for index, note in misses if note is not None]
            if misses:
                swing = self.high - self.low
                percents = ", ".join(
                    f"{100.0 * (self.grid[index] - self.low) / swing:.6g} %"
                    for index, _ in misses)
                self.failures.setdefault("window", []).append("; ".join(
                    text for text in (plain, f"{len(misses)} continued point(s) at "
                                             f"{percents} still needed ngspice's "
                                             f"fallback: {misses[0][1]}") if text))
                continue
            values, keys = values.copy(), [key]
            for index, deck in points:
                values[index] = ac_compare.ac_values(self.pin, deck, results[deck.name])[0]
                keys.append(results[deck.name].key)
            self.ac["window", repaired] = (
                values, hashlib.sha256(" ".join(keys).encode()).hexdigest())

    def continued_points(self):
        return sum(len(points) for points in self.continued.values())

    # ---- third wave ----------------------------------------------------------

    def third_decks(self):
        """A core pin's one-point decks at the tracked points of each edge."""
        return [deck for _, points in sorted(self.edge_points.items()) for deck in points]

    def take_third(self, results):
        for (edge, repaired), points in sorted(self.edge_points.items()):
            values, keys = [], []
            for deck in points:
                result = self._outcome(results, deck, "point")
                if result is None:
                    break
                values.append(ac_compare.ac_values(self.pin, deck, result)[0])
                keys.append(result.key)
            else:
                self.ac[f"point {edge}", repaired] = (
                    np.array(values), hashlib.sha256(" ".join(keys).encode()).hexdigest())

    # ---- rows ----------------------------------------------------------------

    def _values(self, kind, repaired):
        if (kind, repaired) not in self.ac:
            raise AcCheckError(f"{self.pin.key} ({kit.state_label(self.state)}): "
                               f"no {kind} .ac values{' repaired' * repaired}")
        return self.ac[kind, repaired]

    def _tracked_rows(self):
        """Point rows of a core pin: each edge at its own tracked points."""
        rows = []
        for edge in EDGES:
            choice = self.choices.get(edge)
            if choice is None:
                raise AcCheckError(f"{self.pin.key}: no tracked points of the {edge}")
            if not choice.percents:
                rows.append(ac_compare.row(self.corner, self.pin, self.state, "point",
                                           edge, passes=False,
                                           note=f"tracked reference ramp: {choice.miss}",
                                           **self.fitted))
                continue
            ac_ff, ac_key = self._values(f"point {edge}", False)
            repaired = (self._values(f"point {edge}", True)[0] if self.repair
                        else np.full(len(ac_ff), np.nan))
            judged = self.judged[edge]
            extras = [dict(tracking_mv=1e3 * judged[p].departure.volts,
                           tracking_node=judged[p].departure.node,
                           stencil_gain=judged[p].gain.gain,
                           stencil_net=judged[p].gain.net) for p in choice.percents]
            rows += ac_compare.point_rows(self.pin, self.state, self.corner,
                                          list(choice.percents), self.edge_curves[edge],
                                          self.fit, ac_ff, repaired, ac_key,
                                          list(choice.notes), self.fitted, edges=(edge,),
                                          extras=extras)
        return rows

    def rows(self):
        """Every comparison, once every deck of the pin and state is in."""
        rows = []
        if "point" in self.kinds and "point" in self.failures:
            rows += self._failed_rows("point", self.fitted)
        elif "point" in self.kinds and self.core:
            rows += self._tracked_rows()
        elif "point" in self.kinds and self.bias_error is not None:
            rows += [ac_compare.row(self.corner, self.pin, self.state, "point", edge,
                                    passes=False, note=f"bias points: {self.bias_error}",
                                    **self.fitted)
                     for edge in EDGES]
        elif "point" in self.kinds:
            if self.fit is None:
                raise AcCheckError(f"{self.pin.key}: no fit of the "
                                   f"{self.fitted['ramp_kind']} ramp")
            ac_ff, ac_key = self._values("point", False)
            repaired = (self._values("point", True)[0] if self.repair
                        else np.full(len(ac_ff), np.nan))
            rows += ac_compare.point_rows(self.pin, self.state, self.corner,
                                          self.percents, self.curve, self.fit, ac_ff,
                                          repaired, ac_key, self.notes, self.fitted)
        if "window" in self.kinds and "window" in self.failures:
            rows += self._failed_rows("window", self.common)
        elif "window" in self.kinds:
            values, ac_key = self._values("window", False)
            repaired = self._values("window", True)[0] if self.repair else None
            rows += ac_compare.window_rows(self.pin, self.state, self.corner, self.grid,
                                           values, repaired, ac_key, self.written,
                                           self.common)
        for row in rows:
            if row["kind"] == "window":
                row["continued_points"] = self.continued_points()
        judged = ac_diodes.judge_ramp_length(rows, self.proof.ratio, self.proof.kind)
        return ac_compare.check_rows(judged, self.pin)

    def _failed_rows(self, kind, ramp_values):
        """A comparison that could not run fails, once for each edge."""
        note = "; ".join(sorted(self.failures[kind]))
        return [ac_compare.row(self.corner, self.pin, self.state, kind, edge,
                               passes=False, note=note, **ramp_values) for edge in EDGES]


# ---- .dc continuation --------------------------------------------------------

def continuation_starts(pin, deck, result, grid):
    """Node voltages of the .dc continuation at each window bias point."""
    plot = rawfile.read_plot(result.raw(deck.outputs[0].raw))
    sweep_v = plot.scale.real
    swing = abs(float(sweep_v.max() - sweep_v.min()))
    nodes = ac_reference.node_names(plot.variables[1:], pin.pin)
    if not nodes:
        raise AcCheckError(f"{deck.name}: the sweep holds no node voltage")
    starts = []
    for bias in grid:
        index = int(np.argmin(np.abs(sweep_v - bias)))
        if not abs(sweep_v[index] - bias) <= 1e-6 * swing:
            raise AcCheckError(f"{deck.name}: no sweep point at {bias:.6g} V, the "
                               f"nearest at {sweep_v[index]:.6g} V")
        start = {name[2:-1]: float(plot[name].real[index]) for name in nodes}
        bad = [node for node, volts in start.items() if not np.isfinite(volts)]
        if bad:
            raise AcCheckError(f"{deck.name}: v({bad[0]}) is not finite at "
                               f"{bias:.6g} V")
        starts.append(start)
    return starts


# ---- corner ------------------------------------------------------------------

def sort_rows(frame):
    """Rows by pin, state, kind, bias and edge (rise first)."""
    rank = {edge: index for index, edge in enumerate(EDGES)}
    ranked = frame.assign(edge_rank=frame["edge"].map(rank))
    ranked = ranked.sort_values(SORT_KEY, kind="stable", na_position="last")
    return ranked.drop(columns="edge_rank").reset_index(drop=True)


def run_checks(checks, workers=None):
    """Both waves of decks of the pin checks on the deck pool."""
    progress = runner.Progress("ac_check", sum(check.deck_total() for check in checks))

    # first wave: ramps, .dc sweeps, window decks and their continuations
    first = [pair for check in checks for pair in check.first_decks()]
    results = runner.run_decks([deck for deck, _ in first], workers,
                               {deck.name: test for deck, test in first if test},
                               progress, stop_on_failure=False)
    for check in checks:
        check.take_first(results, progress)

    # second wave: a pad's point decks, continued window points, sweeps up
    second = [deck for check in checks for deck in check.second_decks()]
    results = runner.run_decks(second, workers, None, progress, stop_on_failure=False)
    for check in checks:
        check.take_second(results, progress)

    # third wave: a core pin's one-point decks at its tracked points
    third = [deck for check in checks for deck in check.third_decks()]
    results = runner.run_decks(third, workers, None, progress, stop_on_failure=False)
    for check in checks:
        check.take_third(results)
    progress.close()


def ac_check(corner_name, records_dir=None, kinds=KINDS, repair=True, workers=None):
    """Every comparison of the .ac proof for the records at a corner."""
    unknown = [kind for kind in kinds if kind not in KINDS]
    if unknown or not kinds:
        raise AcCheckError(f"kinds must be taken from {', '.join(KINDS)}, "
                           f"got {', '.join(kinds) or 'none'}")
    workers = runner.worker_count(workers)
    corner = kit.corner(corner_name)
    kit_header.read(corner)
    thresholds = sweep.slew_thresholds(corner)
    if tuple(thresholds) != WINDOW_PCT:
        raise AcCheckError(f"kit slew thresholds {thresholds} differ from the "
                           f"proof's window {WINDOW_PCT}")
    ramps = read_records(corner_name, records_dir)
    checks = [PinCheck(pin, state, corner, ramps, thresholds, kinds, repair)
              for pin, state in record_pins(ramps)]
    run_checks(checks, workers)
    return comparisons(checks)


def comparisons(checks):
    """Every row of the finished pin checks, in a fixed order."""
    rows = [row for check in checks for row in check.rows()]
    frame = sort_rows(pd.DataFrame(rows, columns=list(ac_compare.COLUMNS)))
    frame["passes"] = frame["passes"].astype(bool)
    return frame


def check_out_folder(folder):
    try:
        return command_line.writable_folder(folder)
    except kit.KitError as error:
        raise AcCheckError(str(error)) from None


def write_csv(corner_name, frame, out_dir=None, records_dir=None):
    """The comparisons, then the stage's manifest over the records it read."""
    folder = check_out_folder(Path(out_dir or kit.proof_dir()) / corner_name)
    path = folder / CSV_NAME
    read = records.stage_manifest(Path(records_dir or kit.record_dir()) / corner_name,
                                  error=AcCheckError)
    try:
        manifest.write_stage(folder, STAGE, {CSV_NAME: frame}, inputs=[read])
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
        path = write_csv(args.corner.name, frame, args.proofs, args.records)
    except (AcCheckError, runner.RunError, rawfile.RawFileError, kit.KitError,
            decks.DeckError, sweep.SweepError, charge.ChargeError) as error:
        print(f"ac_check: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    misses = frame[~frame["passes"]]
    pins = len(misses[["cell", "pin"]].drop_duplicates())
    print(f"ac_check: {len(frame)} comparisons, {len(misses)} miss(es) on {pins} "
          f"pin(s); record {path}")
    return 0


if __name__ == "__main__":
    sys.exit(command_line.exit_status(main, "ac_check"))
