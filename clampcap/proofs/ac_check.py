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
from clampcap.proofs import ac_bias, ac_compare, ac_diodes, ac_reference, ac_window
from clampcap.proofs.ac_compare import EDGES, WINDOW_PCT, AcCheckError, vector

STAGE        = "ac_check"
CSV_NAME     = "ac_check.csv"
KINDS        = ("point", "window")
RECORD_NEEDS = ("corner", "cell", "pin", "state", "edge", "slew_ns",
                "capacitance_ff", "deck_hash")
RECORD_KEY   = ("corner", "cell", "pin", "state", "edge")
SORT_KEY     = ["cell", "pin", "state", "kind", "bias_pct", "edge_rank", "slew_ns"]
STAGE_FIGURES = ("miller_note", "close_ns", "t50_ns")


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


def written_values(ramps, pin, state, slews, deck_key):
    """Slew, written value and stage figures of each edge at every slew of its range.

    Every slew of the index stands once an edge, so both ends of the range
    are compared; a record of another ramp deck is stale.
    """
    label = kit.state_label(state)
    where = f"{pin.key} ({label})"
    rows = ramps[(ramps["cell"] == pin.cell) & (ramps["pin"] == pin.pin)
                 & (ramps["state"] == label)]
    hashes = set(rows["deck_hash"].map(str))
    if rows.empty:
        raise AcCheckError(f"records hold no row for {where}")
    if hashes != {deck_key}:
        raise AcCheckError(f"records of {where} carry deck hash "
                           f"{' '.join(sorted(hashes))}, the ramp deck now {deck_key}; "
                           f"the records are stale")
    found = {}
    for edge in EDGES:
        edge_rows = rows[rows["edge"] == edge]
        values = []
        for slew in slews:
            picked = edge_rows[np.isclose(edge_rows["slew_ns"], slew, rtol=1e-5, atol=0)]
            if len(picked) != 1:
                raise AcCheckError(f"records hold {len(picked)} {edge} rows for {where} "
                                   f"at {slew:.6g} ns, one expected")
            first = picked.iloc[0]
            values.append(dict(slew_ns=float(slew),
                               written_ff=float(first["capacitance_ff"]),
                               **{name: first[name] for name in STAGE_FIGURES
                                  if name in picked.columns}))
        extra = [float(v) for v in edge_rows["slew_ns"]
                 if not np.isclose(v, slews, rtol=1e-5, atol=0).any()]
        if extra:
            raise AcCheckError(f"records hold a {edge} row for {where} at {extra[0]:.6g} "
                               f"ns, a slew the index does not give")
        found[edge] = values
    return found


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
    """Rows the proof writes for the selected pins: (record, key columns, keys, counts).

    A pin and state has POINT_COUNT point comparisons an edge, each at its
    own bias, and one window comparison an edge at every slew of its range,
    the selection's slew count; a point comparison that could not run
    stands once an edge, with no bias.
    """
    keys, counts = [], {}
    for cell, pin, state, slews in selection[["cell", "pin", "state", "slews"]] \
            .itertuples(index=False):
        for kind in KINDS:
            for edge in EDGES:
                key = (cell, pin, state, kind, edge)
                keys.append(key)
                if kind == "window":
                    counts[tuple(str(part) for part in key)] = int(slews)
    return [(CSV_NAME, ("cell", "pin", "state", "kind", "edge"), keys, counts)]


def planned_count(kind, rows):
    """Point rows a key holds: the point rows at their biases, or one."""
    if kind == "point" and not (len(rows) == 1 and pd.isna(rows["bias_pct"]).all()):
        return ac_bias.POINT_COUNT
    return 1


# ---- one pin and state -------------------------------------------------------

def deck_count(kinds=KINDS, repair=True, stage=True, core=False):
    """Decks run per pin and state for the kinds asked, before the window's copies.

    The window's copies and jump decks are counted once the sweeps give
    the branches they start from.
    """
    ac_decks = 2 if repair else 1        # kit cards, repaired cards
    count = int(stage)                   # .dc sweep of the first stage
    if "window" in kinds or (core and "point" in kinds):
        count += 2 * ac_decks            # all-node sweeps down and up
    if "window" in kinds:
        count += ac_decks                # window decks with operating points
    if "point" in kinds and core:
        # reference ramp, one deck a point of each edge
        count += 1 + len(EDGES) * ac_bias.POINT_COUNT * ac_decks
    elif "point" in kinds:
        count += 1 + ac_decks            # ramp deck, point decks
    return count


class PinCheck:
    """Decks and rows of the proof for one pin and state.

    Everything that needs no ngspice run is settled on construction, the
    stale-hash refusal and the ramps the points may fit among it, so a bad
    record fails before the first run. The first wave runs the ramps, the .dc
    sweeps and the all-node sweeps down. The second runs a pad's point decks
    at the bias points that the .dc sweep gives and the all-node sweeps up.
    The third runs a core pin's one-point decks at the tracked bias points of
    each edge, and the window's copies decks and jump decks on the branches.
    The fourth runs each point of a copies deck that did not converge on a
    deck of its own.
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
        self.written = written_values(ramps, pin, state, self.slews, key)
        self.tau = tau
        self.tau_ns = tau * 1e9 if tau else np.nan
        self.common = dict(ramp_kind="index", slew_ns=self.slew_ns, ramp_ns=ramp_ns,
                           ramp_hash=key, diode_tau_ns=self.tau_ns,
                           ramp_over_tau=ac_diodes.ramp_over_tau(pin, ramp_ns, tau))

        # the ramps the points may fit
        self.ramp_decks, self.ramp_slews = [self.ramp], [self.slews]
        self.fitted = self.common
        reference = ac_reference.reference_slew(self.slew_ns)
        self.reference_s = ac_diodes.ramp_length_ns(reference, thresholds) * 1e-9
        if self.core:
            self.ramp_decks = [decks.reference_deck(pin, state, corner, reference,
                                                    thresholds=thresholds)]
            self.ramp_slews = [[reference]]
            self.fitted = dict(ramp_kind="reference", slew_ns=reference,
                               ramp_ns=ac_diodes.ramp_length_ns(reference, thresholds),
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
        self.windows = ({repaired: decks.ac_deck(pin, state, corner, list(self.grid),
                                                 repaired=repaired, kind="window",
                                                 operating_points=True)
                         for repaired in self._repairs()} if "window" in kinds else {})
        self.plain = {}                  # repaired -> (.ac values, op plots) or None
        tracked = self.core and "point" in kinds
        self.sweeps = ({repaired: decks.sweep_deck(pin, state, corner, repaired=repaired)
                        for repaired in self._repairs()}
                       if "window" in kinds or tracked else {})
        self.ups = {}                    # repaired -> all-node sweep up
        self.branches = {}               # (direction, repaired) -> Branch
        self.choices = {}                # edge -> Choice of the tracked points
        self.judged = {}                 # edge -> {percent: Candidate}
        self.edge_curves = {}            # edge -> first stage gain of its branch
        self.points = []                 # point decks, once the bias is known
        self.edge_points = {}            # (edge, repaired) -> one-point decks
        self.points_skipped = False      # a core pin's point decks counted as not run
        self.copies = {}                 # copies deck name -> (deck, repaired, keys)
        self.window_indices = {}         # repaired -> direction -> sweep index
        self.splits = {}                 # one-copy deck name -> (deck, repaired, keys)
        self.window_values = {}          # (repaired, direction, position) -> fF
        self.edge_runs = {}              # edge -> [Segment] of its jumps
        self.jump_decks = {}             # (edge, position) -> (deck, before, after, turn)
        self.jump_charges = {}           # (edge, position) -> JumpCharge
        self.dc_failure = None
        self.fits = []                   # Q(V) fit of each ramp deck, None if failed
        self.fit_keys = []               # cache key of each ramp deck's run
        self.ramp_failures = {}          # ramp deck index -> note
        self.fit = self.curve = self.bias_error = None
        self.reference_plot = None       # every node of a core pin's reference ramp
        self.percents, self.notes = [], []
        self.ac = {}                     # (kind, repaired) -> (values, key)
        self.failures = {}               # kind or window edge -> notes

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

    def _window_failure(self, note, edges=EDGES):
        for edge in edges:
            self.failures.setdefault(f"window {edge}", []).append(note)

    # ---- first wave ----------------------------------------------------------

    def first_decks(self):
        """(deck, check) of the ramps, the .dc sweep, the sweeps down and windows."""
        found = []
        if "point" in self.kinds:
            check = ramp.crossing_check(self.pin, self.corner, self.thresholds)
            found += [(deck, check) for deck in self.ramp_decks]
        if self.dc is not None:
            found.append((self.dc, None))
        return found + [(deck, None) for deck in
                        list(self.sweeps.values()) + list(self.windows.values())]

    def take_first(self, results, progress):
        """Fits, gain, bias points and the sweeps up."""
        if self.dc is not None:
            self.dc_failure = self._failure(results, self.dc)
            if self.dc_failure is None:
                self.curve = ac_bias.read_gain(self.pin, self.corner, self.dc,
                                               results[self.dc.name])
        self._take_sweeps(results, progress)
        for repaired, deck in self.windows.items():
            if self._failure(results, deck) is not None:
                self.plain[repaired] = None
                continue
            result = results[deck.name]
            plots = [rawfile.read_plot(result.raw(output.raw))
                     for output in deck.outputs if output.analysis == "op"]
            self.plain[repaired] = (ac_compare.ac_values(self.pin, deck, result), plots)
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

    def _take_sweeps(self, results, progress):
        """Each sweep down's branch, and the sweep up that starts from it."""
        notes = self._read_branches(results, self.sweeps, "down")
        if not notes:
            self.ups = {repaired: decks.sweep_deck(
                            self.pin, self.state, self.corner, repaired=repaired,
                            direction="up",
                            start=self.branches["down", repaired].low_rail())
                        for repaired in self.sweeps}
            return
        if "window" in self.kinds:
            self._window_failure("; ".join(notes))
        if self.core and "point" in self.kinds:
            self.failures.setdefault("point", []).extend(notes)
            self._skip_tracked("a sweep down did not converge", progress)
        else:
            self._skip_ups("a sweep down did not converge", progress)

    def _read_branches(self, results, sweeps, direction):
        """The Branch of each finished sweep; the notes of those that failed."""
        notes = []
        for repaired, deck in sweeps.items():
            note = self._failure(results, deck)
            if note is not None:
                notes.append(note)
                continue
            self.branches[direction, repaired] = ac_reference.read_branch(
                results[deck.name].raw(deck.outputs[0].raw), self.pin.pin, direction,
                self.low, self.high, deck.name)
        return notes

    def _skip_ups(self, reason, progress):
        where = (self.pin, self.state, self.corner)
        for repaired in self._repairs():
            progress.skipped(decks.sweep_name(*where, repaired, "up"), reason)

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
        if sweeps:
            self._skip_ups(reason, progress)
        if self.points_skipped and edges == EDGES:
            return
        where = (self.pin, self.state, self.corner)
        for name in [decks.point_name(*where, edge, index, repaired)
                     for edge in edges for repaired in self._repairs()
                     for index in range(ac_bias.POINT_COUNT)]:
            progress.skipped(name, reason)
        self.points_skipped = self.points_skipped or edges == EDGES

    def _take_reference(self, results, progress):
        """The reference ramp's run; a failure leaves the points out."""
        deck = self.ramp_decks[0]
        note = self._failure(results, deck)
        if note is None:
            self.reference_plot = rawfile.read_plot(
                results[deck.name].raw(deck.outputs[0].raw))
            self.fit_keys = [results[deck.name].key]
            return
        self.failures.setdefault("point", []).append(note)
        if self.ups:
            self._skip_tracked("the reference ramp did not converge", progress,
                               sweeps=False)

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
        """Point decks of a pad and the all-node sweeps up."""
        return self.points + list(self.ups.values())

    def take_second(self, results, progress):
        for repaired, deck in zip(self._repairs(), self.points):
            self._store(results, deck, "point", repaired)
        notes = self._read_branches(results, self.ups, "up")
        if notes and "window" in self.kinds:
            self._window_failure("; ".join(notes))
        if self.ups and self.core and "point" in self.kinds:
            if notes:
                self.failures.setdefault("point", []).extend(notes)
            if "point" in self.failures:
                self._skip_tracked("a sweep up or the reference ramp did not converge",
                                   progress, sweeps=False)
            else:
                self._choose_edges(progress)
        if self.ups and not notes and "window" in self.kinds:
            self._plan_window(progress)

    # ---- window along the branches -------------------------------------------

    def _window_keys(self, repaired):
        """(direction, position) of each copy that the window deck cannot serve.

        A point of the window deck serves an edge where its own operating
        point holds the edge's branch, and its value is taken here; the
        others start from the branch, one copy for both edges where the two
        sweeps agree. The sweeps' index of each window point is kept.
        """
        up, down = self.branches["up", repaired], self.branches["down", repaired]
        where = decks.sweep_name(self.pin, self.state, self.corner, repaired)
        indices = dict(up=ac_window.grid_indices(up, self.grid, where),
                       down=ac_window.grid_indices(down, self.grid, where))
        plain = self.plain.get(repaired)
        keys = []
        for position in range(len(self.grid)):
            needed = [direction for direction, branch in (("up", up), ("down", down))
                      if plain is None or not ac_window.on_branch(
                          plain[1][position], branch, indices[direction][position])]
            if plain is not None:
                for direction in ("up", "down"):
                    if direction not in needed:
                        self.window_values[repaired, direction, position] = \
                            float(plain[0][position])
            if len(needed) == 2 and ac_window.same_state(
                    up, down, indices["up"][position], indices["down"][position]):
                keys.append(("both", position))
            else:
                keys += [(direction, position) for direction in needed]
        self.window_indices[repaired] = indices
        return keys

    def _copies_deck(self, repaired, keys, name, indices):
        points = []
        for direction, position in keys:
            branch = self.branches["down" if direction == "both" else direction, repaired]
            index = indices["down" if direction == "both" else direction][position]
            points.append((float(branch.voltage[index]),
                           ac_window.state_at(branch, index)))
        return decks.copies_deck(self.pin, self.state, self.corner, points, name,
                                 repaired=repaired)

    def _plan_window(self, progress):
        """The copies decks of each card set and the jump decks of each edge."""
        prefix = "acwindow"
        indices = self.window_indices
        for repaired in self._repairs():
            keys = self._window_keys(repaired)
            base = decks.deck_name(prefix + "repaired" * repaired, self.pin, self.state,
                                   self.corner)
            for part, run in enumerate(ac_window.chunks(keys)):
                deck = self._copies_deck(repaired, run, f"{base}_{part}",
                                         indices[repaired])
                self.copies[deck.name] = (deck, repaired, run)
        supplies = (self.corner.vdd, self.corner.iovdd)
        jumps_found = {}
        for repaired in self._repairs():
            branches = [self.branches[direction, repaired]
                        for direction in ("up", "down")]
            known = ac_window.node_supplies(branches, supplies)
            for edge, direction in ac_window.EDGE_BRANCH.items():
                jumps_found[edge, repaired] = ac_window.jumps(
                    self.branches[direction, repaired], indices[repaired][direction],
                    known)
        cards = self.repair              # the repaired cards where they run
        for edge, direction in ac_window.EDGE_BRANCH.items():
            found = jumps_found[edge, cards]
            if self.repair and [j.lower for j in jumps_found[edge, False]] != \
                    [j.lower for j in found]:
                self._window_failure(f"the {direction} sweeps of the kit's and the "
                                     f"repaired cards jump at different points", (edge,))
                continue
            other = ac_window.OTHER_BRANCH[direction]
            agree = ac_window.agreement(self.branches[direction, cards],
                                        self.branches[other, cards],
                                        indices[cards][direction], indices[cards][other])
            self.edge_runs[edge] = ac_window.segments(edge, found, agree)
            self._jump_decks(edge, direction, self.edge_runs[edge],
                             indices[cards][direction])
        if self.copies or self.jump_decks:
            progress.extend(len(self.copies) + len(self.jump_decks),
                            f"{self.pin.key} ({kit.state_label(self.state)}): "
                            f"{len(self.copies)} copies deck(s) of the window and "
                            f"{len(self.jump_decks)} jump deck(s)")

    def _jump_decks(self, edge, direction, runs, indices):
        branch = self.branches[direction, self.repair]
        for run in runs:
            before, after = indices[run.before], indices[run.after]
            path = ac_window.jump_path(edge, float(branch.voltage[before]),
                                       float(branch.voltage[after]), self.low,
                                       self.high, self.reference_s, self.reference_s)
            name = (f"{decks.deck_name('acjump', self.pin, self.state, self.corner)}"
                    f"_{edge}_{run.lower}")
            deck = decks.jump_deck(self.pin, self.state, self.corner, path,
                                   ac_window.state_at(branch, before),
                                   ac_window.JUMP_STEPS, name)
            self.jump_decks[edge, run.lower] = (deck, before, after, path[3][0])

    def _take_copies(self, results, table, progress=None):
        """Values of finished copies decks; the points of a failed one, split."""
        split = {}
        for name, (deck, repaired, keys) in sorted(table.items()):
            note = self._failure(results, deck)
            if note is None:
                plot = rawfile.read_plot(results[name].raw(deck.outputs[0].raw))
                values = ac_window.copy_capacitances(plot, deck, self.pin.pin)
                for (direction, position), value in zip(keys, values):
                    for each in (("up", "down") if direction == "both" else (direction,)):
                        self.window_values[repaired, each, position] = value
            elif progress is not None and len(keys) > 1:
                indices = self.window_indices[repaired]
                for part, key in enumerate(keys):
                    one = self._copies_deck(repaired, [key], f"{name}_{part}", indices)
                    split[one.name] = (one, repaired, [key])
            else:
                edges = sorted({edge for edge, direction in ac_window.EDGE_BRANCH.items()
                                for each, _ in keys
                                if each in (direction, "both")})
                self._window_failure(note, edges)
        if split:
            progress.extend(len(split), f"{self.pin.key} ({kit.state_label(self.state)}):"
                                        f" a copies deck did not converge, each of its "
                                        f"points on a deck of its own")
        self.splits = split

    def _take_jumps(self, results):
        for (edge, position), entry in sorted(self.jump_decks.items()):
            deck, before, after, turn = entry
            note = self._failure(results, deck)
            if note is not None:
                self._window_failure(note, (edge,))
                continue
            direction = ac_window.EDGE_BRANCH[edge]
            other = ac_window.OTHER_BRANCH[direction]
            measured = ac_window.read_jump(
                results[deck.name].raw(deck.outputs[0].raw), self.pin.pin,
                self.branches[direction, self.repair], self.branches[other, self.repair],
                before, after, turn, deck.name)
            miss = ac_window.jump_miss(measured, f"deck {deck.name}")
            if miss:
                self._window_failure(miss, (edge,))
                continue
            self.jump_charges[edge, position] = measured

    # ---- third and fourth waves ----------------------------------------------

    def third_decks(self):
        """A core pin's one-point decks, the window's copies and jump decks."""
        return ([deck for _, points in sorted(self.edge_points.items())
                 for deck in points]
                + [deck for deck, _, _ in self.copies.values()]
                + [deck for deck, _, _, _ in self.jump_decks.values()])

    def take_third(self, results, progress):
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
        self._take_copies(results, self.copies, progress)
        self._take_jumps(results)

    def fourth_decks(self):
        return [deck for deck, _, _ in self.splits.values()]

    def take_fourth(self, results):
        self._take_copies(results, self.splits)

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

    def _point_rows(self):
        if "point" in self.failures:
            return self._failed_rows("point", self.fitted)
        if self.core:
            return self._tracked_rows()
        if self.bias_error is not None:
            return [ac_compare.row(self.corner, self.pin, self.state, "point", edge,
                                   passes=False, note=f"bias points: {self.bias_error}",
                                   **self.fitted)
                    for edge in EDGES]
        if self.fit is None:
            raise AcCheckError(f"{self.pin.key}: no fit of the "
                               f"{self.fitted['ramp_kind']} ramp")
        ac_ff, ac_key = self._values("point", False)
        repaired = (self._values("point", True)[0] if self.repair
                    else np.full(len(ac_ff), np.nan))
        return ac_compare.point_rows(self.pin, self.state, self.corner, self.percents,
                                     self.curve, self.fit, ac_ff, repaired, ac_key,
                                     self.notes, self.fitted)

    def edge_window(self, edge, repaired):
        """The Window of one edge on one card set, with its jumps' charge."""
        direction = ac_window.EDGE_BRANCH[edge]
        values = [self.window_values.get((repaired, direction, position), np.nan)
                  for position in range(len(self.grid))]
        charges = {(run.lower, run.upper): ac_window.segment_charge(
                       edge, self.jump_charges[edge, run.lower].charge_c)
                   for run in self.edge_runs[edge]}
        return ac_window.window(self.grid, values, charges)

    def _written(self, edge):
        """Each slew's ramp figures, written value and first stage crossing."""
        found = []
        for entry in self.written[edge]:
            ramp_ns = ac_diodes.ramp_length_ns(entry["slew_ns"], self.thresholds)
            found.append(dict(entry, ramp_ns=ramp_ns,
                              ramp_over_tau=ac_diodes.ramp_over_tau(self.pin, ramp_ns,
                                                                    self.tau)))
        return found

    def _window_rows(self):
        rows = []
        for edge in EDGES:
            failed = self.failures.get(f"window {edge}")
            if failed:
                rows += ac_compare.failed_window_rows(
                    self.pin, self.state, self.corner, edge, self._written(edge),
                    "; ".join(sorted(set(failed))), self.common)
                continue
            runs = self.edge_runs[edge]
            settle = max((self.jump_charges[edge, run.lower].settle_v for run in runs),
                         default=np.nan)
            rows += ac_compare.window_rows(
                self.pin, self.state, self.corner, edge, self.edge_window(edge, False),
                self.edge_window(edge, True) if self.repair else None,
                self._written(edge), self.common, ac_diodes.RAMP_TAU_LIMIT,
                ac_compare.jump_text(runs, self.grid, self.low, self.high), settle)
        return rows

    def rows(self):
        """Every comparison, once every deck of the pin and state is in."""
        rows = []
        if "point" in self.kinds:
            points = self._point_rows()
            rows += ac_diodes.judge_ramp_length(points, self.proof.ratio, self.proof.kind)
        if "window" in self.kinds:
            rows += self._window_rows()
        return ac_compare.check_rows(rows, self.pin)

    def _failed_rows(self, kind, ramp_values):
        """A comparison that could not run fails, once for each edge."""
        note = "; ".join(sorted(self.failures[kind]))
        return [ac_compare.row(self.corner, self.pin, self.state, kind, edge,
                               passes=False, note=note, **ramp_values) for edge in EDGES]


# ---- corner ------------------------------------------------------------------

def sort_rows(frame):
    """Rows by pin, state, kind, bias, edge (rise first) and slew."""
    rank = {edge: index for index, edge in enumerate(EDGES)}
    ranked = frame.assign(edge_rank=frame["edge"].map(rank))
    ranked = ranked.sort_values(SORT_KEY, kind="stable", na_position="last")
    return ranked.drop(columns="edge_rank").reset_index(drop=True)


def run_checks(checks, workers=None):
    """Every wave of decks of the pin checks on the deck pool."""
    progress = runner.Progress("ac_check", sum(check.deck_total() for check in checks))

    # first wave: ramps, .dc sweeps and all-node sweeps down
    first = [pair for check in checks for pair in check.first_decks()]
    results = runner.run_decks([deck for deck, _ in first], workers,
                               {deck.name: test for deck, test in first if test},
                               progress, stop_on_failure=False)
    for check in checks:
        check.take_first(results, progress)

    # second wave: a pad's point decks, all-node sweeps up
    second = [deck for check in checks for deck in check.second_decks()]
    results = runner.run_decks(second, workers, None, progress, stop_on_failure=False)
    for check in checks:
        check.take_second(results, progress)

    # third wave: tracked points, the window's copies and jumps
    third = [deck for check in checks for deck in check.third_decks()]
    results = runner.run_decks(third, workers, None, progress, stop_on_failure=False)
    for check in checks:
        check.take_third(results, progress)

    # fourth wave: each point of a copies deck that failed, alone
    fourth = [deck for check in checks for deck in check.fourth_decks()]
    results = runner.run_decks(fourth, workers, None, progress, stop_on_failure=False)
    for check in checks:
        check.take_fourth(results)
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
