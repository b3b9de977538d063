# ------------------------------------------------------------------------------
# report.py                  short text report of one corner run
# ------------------------------------------------------------------------------

import re
import sys
import textwrap
from collections import Counter
from pathlib import Path

import numpy as np
import pandas as pd

from clampcap.method import command_line, kit, records
from clampcap.proofs import ac_bias, ac_reference, ac_window, yosys_map
from clampcap.proofs.ac_compare import GRID_PCT, WINDOW_PCT
from clampcap.verdict import gates

RULE          = "-" * 78
TEXT_WIDTH    = 78                       # wrapped lines outside tables
GAP           = "  "                     # between table columns
FIGURE_WIDTH  = 60                       # gate figures, wrapped in their column
CAUSE_WIDTH   = 64                       # design review's cause
MISS_WIDTH    = 50                       # measured figure beside the cause
NOTE_WIDTH    = 50                       # note of a tracked point or edge
WINDOW_WIDTH  = 30                       # jumps and written values of a window
SHIPPED_ROUND = 1e-5                     # relative, the records' six digits
NO_STAGE      = "no stage"
UNITS         = ("%", "fF", "ns", "ps")


class ReportError(RuntimeError):
    pass


# ---- records -----------------------------------------------------------------

def _read(path, what, allow_empty=False):
    return records.read_record(path, what, ReportError, allow_empty)


def numbers(frame, columns, what, blank=(), error=ReportError):
    """Numeric columns as numbers; text fails, a blank only where allowed."""
    frame = frame.copy()
    for column in columns:
        if column not in frame.columns:
            raise error(f"{what}: column {column} missing")
        text = frame[column].astype(str).str.strip()
        values = pd.to_numeric(frame[column], errors="coerce")
        empty = frame[column].isna() | text.isin(["", "nan", "NaN"])
        bad = values.isna() & ~empty
        if bad.any():
            row = int(bad.to_numpy().nonzero()[0][0])
            raise error(f"{what}: {column} is {frame[column].iloc[row]!r} at row "
                        f"{row + 2}, not a number")
        if column not in blank and empty.any():
            row = int(empty.to_numpy().nonzero()[0][0])
            raise error(f"{what}: {column} is blank at row {row + 2}")
        frame[column] = values
    return frame


def ramp_kinds(ac):
    """Every .ac row names the ramp it used, index or reference."""
    if "ramp_kind" not in ac.columns:
        raise ReportError(".ac check record: column ramp_kind missing")
    kinds = ac["ramp_kind"].astype(str).str.strip()
    bad = ~kinds.isin(["index", "reference"])
    if bad.any():
        row = int(bad.to_numpy().nonzero()[0][0])
        raise ReportError(f".ac check record: ramp_kind is {ac['ramp_kind'].iloc[row]!r} "
                          f"at row {row + 2}, not index or reference")
    return ac


def _written(gate_rows):
    try:
        return records.written_cells(gate_rows)
    except records.RecordError as error:
        raise ReportError(str(error)) from None


# ---- tables ------------------------------------------------------------------

def figure_text(value):
    """A table figure: two decimals, a whole number as is, a blank as nothing."""
    if value is None:
        return ""
    if isinstance(value, (bool, np.bool_)):
        return str(bool(value))
    if isinstance(value, (int, np.integer)):
        return str(int(value))
    if isinstance(value, (float, np.floating)):
        return f"{value:.2f}" if np.isfinite(value) else ""
    text = str(value).strip()
    return "" if text in ("nan", "NaN", "None", "<NA>") else text


def _is_number(text):
    try:
        float(text)
    except ValueError:
        return False
    return True


def fold(text, width):
    """Lines of at most width, a figure never parted from its unit."""
    for unit in UNITS:
        text = text.replace(f" {unit}", f"\N{NO-BREAK SPACE}{unit}")
    text = re.sub(r"\bsection (\d)", "section\N{NO-BREAK SPACE}\\1", text)
    return [line.replace("\N{NO-BREAK SPACE}", " ")
            for line in textwrap.wrap(text, width, break_on_hyphens=False)] or [""]


def table(frame, columns, blank=(), wrap=None):
    """Columns of a frame, numbers to the right, text to the left.

    A column of wrap holds its text within the given width on as many lines
    as it needs; a blank figure prints blank, and only in a column of blank.
    """
    missing = [column for column in columns if column not in frame.columns]
    if missing:
        raise ReportError(f"report columns missing: {', '.join(missing)}")
    wrap = wrap or {}
    texts = {column: [figure_text(value) for value in frame[column]]
             for column in columns}
    for column in columns:
        empty = [index for index, text in enumerate(texts[column]) if not text]
        if empty and column not in blank:
            raise ReportError(f"report column {column} is blank at table row "
                              f"{empty[0] + 1}")
    right = {column: all(_is_number(text) for text in texts[column] if text)
             and any(texts[column]) for column in columns}
    widths = {}
    for column in columns:
        longest = max([len(column)] + [len(text) for text in texts[column]])
        widths[column] = max(len(column), min(longest, wrap.get(column, longest)))

    def line(cells):
        parts = [cell.rjust(widths[column]) if right[column]
                 else cell.ljust(widths[column]) for column, cell in zip(columns, cells)]
        return GAP.join(parts).rstrip()

    lines = [line(columns)]
    for index in range(len(frame)):
        pieces = [fold(texts[column][index], widths[column])
                  if column in wrap else [texts[column][index]] for column in columns]
        for depth in range(max(len(piece) for piece in pieces)):
            lines.append(line([piece[depth] if depth < len(piece) else ""
                               for piece in pieces]))
    return "\n".join(lines)


def wrapped(label, text, width=TEXT_WIDTH, indent=13):
    """A labelled line, wrapped under its value."""
    lines = fold(text, width - indent)
    return "\n".join([f"{label:<{indent}}{lines[0]}".rstrip()]
                     + [" " * indent + line for line in lines[1:]])


def section(number, title, sentences, body):
    """A numbered report section: title, rule, sentences wrapped, and body."""
    return f"{number}. {title}\n{RULE}\n{paragraph(sentences)}\n\n{body}\n"


def paragraph(text, width=TEXT_WIDTH):
    return "\n".join(fold(text, width))


def cell_list(cells):
    cells = list(cells)
    if len(cells) < 2:
        return "".join(cells)
    return f"{', '.join(cells[:-1])} and {cells[-1]}"


# ---- header ------------------------------------------------------------------

def deck_table(summary, ramps):
    """Each ramp deck with its hash; the summary names only those of its pin."""
    for column in ("deck", "deck_hash"):
        if column not in ramps.columns:
            raise ReportError(f"ramp record: column {column} missing")
    for what, frame in (("ramp record", ramps), ("summary record", summary)):
        hashes = frame["deck_hash"].map(str)
        if what == "summary record":
            hashes = hashes.str.split(" ").explode()
        bad = hashes[~hashes.str.fullmatch(r"[0-9a-f]{16}")]
        if not bad.empty:
            raise ReportError(f"{what}: deck_hash {bad.iloc[0]!r} at row "
                              f"{int(bad.index[0]) + 2} is not 16 hex digits")
    decks = ramps[["deck", "deck_hash"]].astype(str).drop_duplicates()
    twice = decks[decks["deck"].duplicated()]
    if not twice.empty:
        raise ReportError(f"ramp record: deck {twice['deck'].iloc[0]} holds two hashes")
    for _, pin in summary.iterrows():
        own = ramps[(ramps["cell"] == pin["cell"]) & (ramps["pin"] == pin["pin"])]
        expected = " ".join(sorted(set(own["deck_hash"].astype(str))))
        if str(pin["deck_hash"]).strip() != expected:
            raise ReportError(f"{pin['cell']}/{pin['pin']}: summary deck_hash "
                              f"{pin['deck_hash']!r}, the ramp record gives {expected!r}")
    return table(decks.sort_values("deck")[["deck_hash", "deck"]],
                 ["deck_hash", "deck"])


def deck_hashes(text):
    """Deck name and hash of each ramp deck a report's header lists."""
    head = text.split("\n1. ", 1)[0]
    return {match.group(2): match.group(1) for match in
            re.finditer(rf"^([0-9a-f]{{16}}){GAP}(\S+)$", head, re.M)}


# ---- summary -----------------------------------------------------------------

def _gate_pins(summary, gate_rows):
    """Every measured pin has its gate rows, and every gate row a measured pin."""
    measured = {(c, p) for c, p in summary[["cell", "pin"]].itertuples(index=False)}
    gated = {(c, p) for c, p in gate_rows[["cell", "pin"]].itertuples(index=False)}
    for cell, pin in sorted(measured - gated):
        raise ReportError(f"{cell}/{pin}: no row in the gates record")
    for cell, pin in sorted(gated - measured):
        raise ReportError(f"{cell}/{pin}: gate rows of a pin not measured")


def _misses_agree(gate_rows, misses):
    """The miss record holds exactly the gate rows that miss, each once."""
    def keys(frame):
        return Counter(f"{c}/{p} {g}" for c, p, g in
                       frame[["cell", "pin", "gate"]].astype(str).itertuples(index=False))
    failed = keys(gate_rows[~gate_rows["passes"]])
    listed = keys(misses) if not misses.empty else Counter()
    for key in sorted(set(failed) | set(listed)):
        if failed[key] != listed[key]:
            raise ReportError(f"{key}: {listed[key]} row(s) in the miss record, "
                              f"{failed[key]} miss(es) in the gates record")


def shipped_capacitance(summary, values):
    """Per pin: written capacitance, shipped value and error; blank if not shipped."""
    rows = []
    for _, pin in summary.iterrows():
        where = f"{pin['cell']}/{pin['pin']}"
        own = values[(values["cell"] == pin["cell"]) & (values["pin"] == pin["pin"])
                     & (values["figure"] == "capacitance")]
        if len(own) > 1:
            raise ReportError(f"{where}: {len(own)} kit comparisons of capacitance")
        shipped = error = np.nan
        if len(own) == 1:
            row = own.iloc[0]
            if not np.isclose(row["measured_ff"], pin["capacitance_ff"],
                              rtol=SHIPPED_ROUND, atol=0):
                raise ReportError(f"{where}: kit comparison measured "
                                  f"{row['measured_ff']:g} fF, the summary "
                                  f"{pin['capacitance_ff']:g} fF")
            shipped, error = row["shipped_ff"], row["error_pct"]
        rows.append(dict(cell=pin["cell"], pin=pin["pin"], pin_class=pin["pin_class"],
                         measured_ff=float(pin["capacitance_ff"]),
                         shipped_ff=shipped, error_pct=error))
    return pd.DataFrame(rows)


def summary_rows(summary, values, gate_rows, written):
    """One line a pin and missed gate; a pin that misses none has one line."""
    lines = []
    for pin in shipped_capacitance(summary, values).itertuples(index=False):
        own = gate_rows[(gate_rows["cell"] == pin.cell) & (gate_rows["pin"] == pin.pin)]
        if np.isnan(pin.shipped_ff) and own.loc[own["gate"] == "kit_median",
                                                "passes"].any():
            raise ReportError(f"{pin.cell}/{pin.pin}: passes the kit median with no "
                              f"kit comparison of its capacitance")
        missed = own[~own["passes"]]
        first = dict(pin._asdict(), written="yes" if pin.cell in written else "no")
        if missed.empty:
            lines.append(dict(first, missed_gate="none", cause=""))
        for number, (_, miss) in enumerate(missed.iterrows()):
            cause = gates.cause(miss["gate"], pin.pin_class, str(miss["figure"]))
            if number == 0:
                lines.append(dict(first, missed_gate=miss["gate"], cause=cause))
            else:
                lines.append(dict(cell="", pin="", pin_class="", measured_ff=np.nan,
                                  shipped_ff=np.nan, error_pct=np.nan, written="",
                                  missed_gate=miss["gate"], cause=cause))
    return pd.DataFrame(lines)


def summary_section(summary, values, gate_rows, written):
    measured = sorted(set(summary["cell"]))
    left = [cell for cell in measured if cell not in written]
    if written:
        cells = (f"Written cells: {cell_list(written)} ({len(written)} of the "
                 f"{len(measured)} measured cells)"
                 + (f"; left out: {cell_list(left)}." if left else "."))
    else:
        cells = (f"No cell is written: each of the {len(measured)} measured cells has "
                 f"a pin that misses a gate, so the written library holds no cell.")
    sentences = (
        "clampcap writes a cell into the written library only where every pin passes "
        "every gate: the .ac admittance check, the kit median of its pin class and, "
        f"on core pins, the path check. {cells} The table below gives each measured "
        "pin's capacitance as written (measured_ff, the larger of the rise and fall "
        "means, fF) beside the shipped library's value at the same corner "
        "(shipped_ff) and the error (%), whether its cell is written, and each gate "
        "the pin misses, one line a gate, with the cause that the design review "
        "names. shipped_ff and error_pct are blank where the kit comparison record "
        "holds no capacitance of the pin; missed_gate reads none, and the cause is "
        "blank, where the pin passes every gate; the figures of a pin stand on its "
        "first line only. Section 8 gives each miss's measured figure and limit.")
    return section(1, "Summary", sentences,
                   table(summary_rows(summary, values, gate_rows, written),
                         ["cell", "pin", "pin_class", "measured_ff", "shipped_ff",
                          "error_pct", "written", "missed_gate", "cause"],
                         blank=("cell", "pin", "pin_class", "measured_ff", "shipped_ff",
                                "error_pct", "written", "cause"),
                         wrap=dict(cause=CAUSE_WIDTH)))


# ---- window capacitance ------------------------------------------------------

def pad_stages():
    """Cells whose pad has a first stage in the pin table, and those whose has none."""
    pads = [pin for pin in kit.load_pins() if pin.domain == "pad"]
    return ([pin.cell for pin in pads if pin.stage],
            [pin.cell for pin in pads if not pin.stage])


def stage_sentence(ramps):
    """Why a pad pin's charge is never split, as the pin table stands."""
    table_pins = {(pin.cell, pin.pin): pin for pin in kit.load_pins()}
    for (cell, name), notes in ramps.groupby(["cell", "pin"])["miller_note"]:
        pin = table_pins.get((cell, name))
        if pin is None:
            raise ReportError(f"{cell}/{name}: ramp rows of a pin not in the pin table")
        found = set(notes.astype(str))
        agrees = found == {NO_STAGE} if pin.domain == "pad" else NO_STAGE not in found
        if not agrees:
            raise ReportError(f"{cell}/{name}: miller_note {sorted(set(notes))} on a "
                              f"{pin.domain} pin")
    staged, bare = pad_stages()
    use = "which the .ac check uses for its gain and bias points only"
    if not staged:
        given = "gives no pad a first stage"
    elif not bare:
        given = f"gives every pad a first stage, {use}"
    else:
        given = (f"gives the pad{'s' * (len(staged) > 1)} of {cell_list(staged)} a "
                 f"first stage, {use}, and the pad{'s' * (len(bare) > 1)} of "
                 f"{cell_list(bare)} none")
    return (f"no stage, on a pad pin, whose window charge is never split: the pin "
            f"table {given}")


def window_section(ramps):
    ramps = ramps.sort_values(["cell", "pin", "state", "slew_ns", "edge"])
    return section(2, "Window capacitance per slew",
        "The table below gives each ramp's window capacitance with its static and "
        "Miller parts (fF). miller_note says whether the window charge was split at "
        "the first stage's 50 % crossing (split), or why not: t50 after window or t50 "
        "before window, where the stage crosses outside the window; no crossing, "
        f"where the stage is held; {stage_sentence(ramps)}. points is the count of "
        "ngspice time points of the run that holds the ramp.",
        table(ramps, ["cell", "pin", "state", "slew_ns", "edge", "capacitance_ff",
                      "static_ff", "miller_ff", "miller_note", "points"]))


# ---- .ac check ---------------------------------------------------------------

AC_BLANK       = ("bias_pct", "gain", "ac_ff", "ac_repaired_ff", "ramp_over_tau",
                  "ramp_ff", "error_ff", "error_pct")
TRACKING       = ("tracking_mv", "tracking_node", "stencil_gain", "stencil_net")
PIN_STATE      = ["cell", "pin", "state"]
REFERENCE_RAMP = ["ramp_kind", "slew_ns", "doublings"]
WINDOW_FIGURES = ("jump_ff", "jump_share_pct", "settle_mv")


def _starts(last="and"):
    starts = ", ".join(f"{start:g}" for start in ac_bias.START_PCT[:-1])
    return f"{starts} {last} {ac_bias.START_PCT[-1]:g} %"


def moved_sentence():
    """The pad's rule: one set of points for both edges, point gain only."""
    return (f"On a pad one set of bias points serves both edges: a point starts at "
            f"{_starts('or')} of the swing, and one that lies in the first stage's "
            f"switching band, where the gain's magnitude at the point is "
            f"{ac_bias.GAIN_LIMIT:g} or more, moves to the nearest free mid-knot "
            f"position outside it.")


def tracked_sentence():
    """The core pin's rule: points of each edge tracked on its reference ramp."""
    limit_mv = 1e3 * ac_reference.TRACK_LIMIT_V
    directions = ", ".join(f"{direction} for {edge}"
                           for edge, direction in ac_reference.DIRECTIONS.items())
    return (f"On a core pin each edge has its own bias points, on the pin-state's one "
            f"reference ramp: the slowest index slew doubled "
            f"{ac_reference.REFERENCE_DOUBLINGS} times, with the pin's .dc current "
            f"taken off the ramp current before the charge is integrated, so that the "
            f"ramp, like .ac, measures the displacement current alone. A mid-knot is a "
            f"candidate where, over its stencil (the pin voltages from "
            f"{ac_reference.STENCIL_PCT:g} % of the swing below it to "
            f"{ac_reference.STENCIL_PCT:g} % above), every node of the cell stays "
            f"within {limit_mv:g} mV of its .dc value on the reference ramp, the .dc "
            f"values from a sweep of every node in the edge's own direction "
            f"({directions}), and the gain's magnitude of every CMOS stage whose input "
            f"is the pin stays under {ac_reference.GAIN_LIMIT:g}. Each edge takes the "
            f"candidates nearest {_starts()}, with at least one below and one above "
            f"the first stage's band; an edge without such points misses, as one row "
            f"with no bias point.")


def tracking_figures(ac):
    """Tracking figures on each core point row with a bias, and on no other row."""
    core_point = ((ac["kind"] == "point") & ac["diode_tau_ns"].isna()
                  & ac["bias_pct"].notna()).to_numpy()
    for column in TRACKING:
        if column not in ac.columns:
            raise ReportError(f".ac check record: column {column} missing")
        text = ac[column].astype(str).str.strip()
        given = ~(ac[column].isna() | text.isin(["", "nan", "NaN"])).to_numpy()
        if (core_point & ~given).any():
            row = int((core_point & ~given).nonzero()[0][0])
            raise ReportError(f".ac check record: {column} is blank at row {row + 2}, "
                              f"a core pin's bias point")
        if (given & ~core_point).any():
            row = int((given & ~core_point).nonzero()[0][0])
            raise ReportError(f".ac check record: {column} is "
                              f"{ac[column].iloc[row]!r} at row {row + 2}, not a core "
                              f"pin's bias point")
    return ac


def reference_body(ac):
    """Each core pin-state's reference ramp and the tracked points of each edge."""
    # a pad always carries a diode time constant, a core pin never
    points = ac[(ac["kind"] == "point") & ac["diode_tau_ns"].isna()].copy()
    if points.empty:
        return "no core pin-state at this corner"
    ramps = points.groupby(PIN_STATE)[REFERENCE_RAMP].nunique(dropna=False)
    twice = ramps[(ramps > 1).any(axis=1)]
    if not twice.empty:
        cell, pin, state = twice.index[0]
        raise ReportError(f"{cell}/{pin} ({state}): the point rows name more than one "
                          f"ramp")
    order = {edge: index for index, edge in enumerate(ac_reference.DIRECTIONS)}
    points["edge_order"] = points["edge"].map(order)
    points = points.sort_values(PIN_STATE + ["edge_order", "bias_pct"], kind="stable")
    points["margin_mv"] = 1e3 * ac_reference.TRACK_LIMIT_V - points["tracking_mv"]
    points["doublings"] = ["" if np.isnan(count) else f"{count:.0f}"
                           for count in points["doublings"]]
    # the pin-state and its ramp on its first line only
    first = ~points.duplicated(PIN_STATE).to_numpy()
    for column in PIN_STATE + REFERENCE_RAMP:
        points[column] = [value if keep else "" for value, keep
                          in zip(points[column], first)]
    return table(points, PIN_STATE + REFERENCE_RAMP
                 + ["edge", "bias_pct", "tracking_mv", "margin_mv", "tracking_node",
                    "stencil_gain", "stencil_net", "note"],
                 blank=tuple(PIN_STATE + REFERENCE_RAMP)
                 + ("bias_pct", "margin_mv") + TRACKING + ("note",),
                 wrap=dict(note=NOTE_WIDTH))


def window_body(ac):
    """Each pin-state's window on each edge, with its jumps and written values."""
    rows = ac[ac["kind"] == "window"].copy()
    if rows.empty:
        return "no window comparison at this corner"
    found = []
    for (cell, pin, state, edge), group in rows.groupby(PIN_STATE + ["edge"],
                                                        sort=False):
        group = group.sort_values("slew_ns", kind="stable")
        first = group.iloc[0]
        ran = np.isfinite(first["ac_ff"])
        if ran and not np.isfinite(first["jump_ff"]):
            raise ReportError(f".ac check record: jump_ff is blank on the {edge} window "
                              f"of {cell}/{pin} ({state}), which ran")
        found.append(dict(
            cell=cell, pin=pin, state=state, edge=edge,
            window_ff=first["ac_ff"],
            without_jump_ff=first["ac_ff"] - first["jump_ff"] if ran else np.nan,
            jump_ff=first["jump_ff"], jump_pct=first["jump_share_pct"],
            settle_mv=first["settle_mv"],
            jumps="" if pd.isna(first["jumps"]) else str(first["jumps"]),
            written_ff=" ".join(f"{value:.2f}" for value in group["ramp_ff"]),
            worst_pct=(group["error_pct"].abs().max() if ran else np.nan),
            misses=f"{int((~group['passes'].astype(bool)).sum())}/{len(group)}"))
    frame = pd.DataFrame(found)
    order = {edge: index for index, edge in enumerate(ac_reference.DIRECTIONS)}
    frame = frame.assign(edge_order=frame["edge"].map(order)).sort_values(
        PIN_STATE + ["edge_order"], kind="stable")
    return table(frame, PIN_STATE + ["edge", "window_ff", "without_jump_ff", "jump_ff",
                                     "jump_pct", "settle_mv", "jumps", "written_ff",
                                     "worst_pct", "misses"],
                 blank=("window_ff", "without_jump_ff", "jump_ff", "jump_pct",
                        "settle_mv", "jumps", "worst_pct"),
                 wrap=dict(jumps=WINDOW_WIDTH, written_ff=WINDOW_WIDTH))


def window_sentence():
    """The window rule: the branch of the edge, its jumps, every written value."""
    fraction = f"{100 * ac_window.JUMP_FRACTION:g} %"
    return (f"A window row compares one written value with the .ac capacitance "
            f"integrated over the {WINDOW_PCT[0]:g} to {WINDOW_PCT[1]:g} % window on "
            f"a {GRID_PCT:g} % grid along the .dc sweep of its edge's direction (up "
            f"for rise, down for fall): a point of the window deck serves an edge where "
            f"its own operating point holds the edge's sweep within ngspice's "
            f"tolerance, and every other point is an .ac of a cell copy started from "
            f"the sweep's node voltages. Where a node steps by more than {fraction} of "
            f"its supply between neighbouring points (a jump, a latch changing "
            f"state), the trapezoid over the jump is replaced by the pin charge of a "
            f"transient on the repaired cards, over a run one point wider than its "
            f"jumps on either side (the points next to a jump lie where the "
            f"capacitance diverges or spikes): the pin runs from the run's first "
            f"point, at the reference ramp's pace, to the rail its edge ends at and "
            f"back to the run's last point, the first where both sweeps hold the same "
            f"state, and the pin's .dc current is taken off. Its charge is added to "
            f"the window of "
            f"both card sets. Every written value of the pin-state is compared: rise "
            f"and fall at every slew of the range.")


def ac_section(ac):
    limit_mv = 1e3 * ac_reference.TRACK_LIMIT_V
    settle_mv = 1e3 * ac_window.SETTLE_LIMIT_V
    return section(4, ".ac admittance check",
        "The .ac check compares the .ac capacitance at 1 MHz with the ramp at three "
        "bias points of each edge and with every written value over the window; the "
        "limit is the specification's 5 % or 10 fF. A point compares the fitted dQ/dV "
        "of a ramp at its bias. " + window_sentence() + " " + moved_sentence() + " "
        + tracked_sentence(),
        paragraph(
            "The table below gives each comparison. ac_ff runs the kit's own diode "
            "cards; ac_repaired_ff runs the same deck with the antenna repair, so the "
            "two differ by what the repair moves. gain is the first stage's "
            "small-signal gain d v(stage) / d v(pin) at the bias point, from a .dc "
            "sweep, on a core pin the sweep of the edge's own direction; bias_pct gives "
            "where each point stands. ramp_kind names the ramp of each row, slew_ns its "
            "slew and ramp_over_tau its length over the largest diode time constant at "
            "the corner's temperature: index is a slew of the kit's index, on a window "
            "row the slew of its written value; reference is a slower ramp whose "
            "figures are never written, on a pad the one that the points fit where the "
            "index ramp is under twenty time constants, the index slew doubled until it "
            "is not, and on a core pin the reference ramp above. A figure is blank "
            "where it does not apply: bias_pct and gain on window rows, which "
            "integrate over the window; gain on the point rows of a pin with no first "
            "stage (the pad of "
            f"{cell_list(pad_stages()[1])}), where every mid-knot position is allowed; "
            "ramp_over_tau on core pins, which hold no diode; ac_repaired_ff where the "
            "repaired deck was not run; and bias_pct to error_pct on a row whose decks "
            "did not finish or of an edge that misses its points, which fails with the "
            "cause in section 7.")
        + "\n\n" + table(ac, ["cell", "pin", "state", "kind", "edge", "bias_pct", "gain",
                              "ac_ff", "ac_repaired_ff", "ramp_kind", "slew_ns",
                              "ramp_over_tau", "ramp_ff", "error_ff", "error_pct",
                              "passes"], blank=AC_BLANK)
        + "\n\n" + paragraph(
            "The table below gives each pin-state's window on each edge, on the kit's "
            "own cards: window_ff with the charge of its jumps, without_jump_ff the "
            "trapezoid alone, jump_ff their difference and jump_pct its share of the "
            "window; jumps gives each run of jumps (from the point before it to the "
            "point where both sweeps agree again) and the node of its largest step; "
            "settle_mv the largest offset of any node from its .dc value at the end of "
            f"a jump's transient, whose limit is {settle_mv:g} mV. written_ff lists "
            "the written values of the edge from the fastest slew to the slowest, "
            "worst_pct the largest error among them and misses how many miss.")
        + "\n\n" + window_body(ac)
        + "\n\n" + paragraph(
            "The table below gives each core pin-state's reference ramp (ramp_kind, "
            "slew_ns and doublings, which stand with the pin-state on its first line) "
            "and the points of each edge, one line a point: bias_pct; tracking_mv, the "
            "largest departure of any node from its .dc value over the point's "
            "stencil, on the node tracking_node; margin_mv, what that departure leaves "
            f"of the {limit_mv:g} mV limit, negative past it; and stencil_gain, the "
            "largest gain magnitude of the pin's stages over the stencil, at the net "
            "stencil_net. An edge with no points, one that misses or whose decks did "
            "not finish, stands on one line with its note and no point figures; on a "
            "point, note says where it moved from its start. Pads are not listed: "
            "their points follow the pad's rule and carry no tracking figures.")
        + "\n\n" + reference_body(ac))


# ---- path check --------------------------------------------------------------

def path_body(proofs, summary):
    frame = _read(proofs / "path_check.csv", "path check record", allow_empty=True)
    core = summary[summary["pin_class"].isin(gates.CORE_CLASSES)]
    if frame.empty:
        if not core.empty:
            raise ReportError(f"path check record {proofs / 'path_check.csv'} holds no "
                              f"row, but {len(core)} core pin(s) were measured")
        return "The path check judged no pin: no core pin was measured in this run."
    frame = numbers(frame, ["sta_ps", "ngspice_ps", "error_pct", "ideal_load_ff",
                            "sta_ideal_ps", "ngspice_ideal_ps", "driver_error_pct"],
                    "path check record")
    return table(frame, ["cell", "pin", "state", "edge", "analysis", "sta_ps",
                         "ngspice_ps", "error_pct", "ideal_load_ff", "sta_ideal_ps",
                         "ngspice_ideal_ps", "driver_error_pct", "passes"])


# ---- gates and misses --------------------------------------------------------

def figure_sentence():
    return ("A .ac figure gives the comparison furthest from .ac (its error in fF and "
            "%, its edge, its bias point as a % of the swing or the window, and its "
            "state) with its own note; where that comparison passes or has no note, "
            "the failing comparison furthest from .ac follows with its place and note. "
            "\"moved from P %\" in a note says that a bias point of the pin "
            "started at P % of the swing and moved: on a pad, out of the first stage's "
            f"switching band, where the gain's magnitude is {ac_bias.GAIN_LIMIT:g} or "
            "more, to the nearest free mid-knot position outside it; on a core pin, to "
            "a candidate mid-knot of its edge; section 4 gives the rules and where each "
            "bias point stands. The rest of the note says why the comparison fails.")


def gates_section(gate_rows, written):
    return section(7, "Gates and written library",
        "The table below gives each gate per pin; a cell is written only where every "
        "pin passes every gate. " + figure_sentence(),
        table(gate_rows, ["cell", "pin", "gate", "passes", "limit", "figure"],
              wrap=dict(figure=FIGURE_WIDTH))
        + f"\n\nwritten cells: {', '.join(written) if written else 'none'}")


def misses_section(misses):
    body = "No pin misses a gate." if misses.empty else \
        table(misses, ["cell", "pin", "gate", "limit", "figure", "cause"],
              wrap=dict(figure=MISS_WIDTH, cause=CAUSE_WIDTH))
    return section(8, "Misses",
        "The table below gives each gate that a pin misses, with its measured figure, "
        "the limit and the cause that the design review names. Each missing pin "
        "leaves its cell out of the written library and stands on signoff/pending. "
        + figure_sentence(), body)


# ---- Yosys map and three-state check -----------------------------------------

def yosys_body(proofs, corner_name):
    """The proof's own summary of the map; Yosys's statistics stay in its file."""
    try:
        found = yosys_map.read_summary(proofs / "yosys_map.txt", corner_name)
    except yosys_map.YosysMapError as error:
        raise ReportError(str(error)) from None
    header = found.header
    lines = [wrapped(key, header[key]) for key in ("corner", "pad library",
                                                   "pad cells", "not judged")]
    lines.append(wrapped("result", found.result))
    lines.append(wrapped("problems", found.problems[0] if found.problems else "none"))
    lines += [wrapped("", problem) for problem in found.problems[1:]]
    if header.get("note"):
        lines.append(wrapped("note", header["note"]))
    lines += ["", "cells of the mapped top module"]
    lines += [f"  {count:>5}  {cell_type}" for count, cell_type in found.counts] \
        or ["  none"]
    return "\n".join(lines)


def three_state_body(proofs):
    # an empty record fails below, naming every cell with an enable
    frame = _read(proofs / "three_state_check.csv", "three-state check record",
                  allow_empty=True)
    frame = numbers(frame, ["c2p", "rail_v", "pad_v", "current_a", "limit_a",
                            "resistor_ohm"], "three-state check record")
    # every cell with an enable, measured here or not
    enabled = {pin.cell for pin in kit.load_pins() if pin.pin == "c2p_en"}
    absent = sorted(enabled - set(frame["cell"]))
    if absent:
        raise ReportError(f"three-state check record holds no row for "
                          f"{', '.join(absent)}")
    frame = frame.assign(current_na=frame["current_a"] * 1e9,
                         limit_na=frame["limit_a"] * 1e9,
                         resistor_kohm=frame["resistor_ohm"] * 1e-3)
    return table(frame, ["cell", "c2p", "rail", "rail_v", "pad_v", "current_na",
                         "limit_na", "resistor_kohm", "passes"])


# ---- report ------------------------------------------------------------------

def build_report(corner_name, record_dir=None, proof_dir=None):
    folder  = Path(record_dir or kit.record_dir()) / corner_name
    proofs  = Path(proof_dir or kit.proof_dir()) / corner_name
    if not (folder / "ramps.csv").is_file():
        raise ReportError(f"ramp record missing: {folder / 'ramps.csv'}")
    try:
        summary, ramps, _ = records.check_records(folder, corner_name)
    except records.RecordError as error:
        raise ReportError(str(error)) from None
    summary = numbers(summary, ["capacitance_ff"], "summary record")
    ramps   = numbers(ramps, ["slew_ns", "capacitance_ff", "static_ff", "miller_ff",
                              "points"], "ramp record")
    ac      = ramp_kinds(numbers(_read(proofs / "ac_check.csv", ".ac check record"),
                      ["bias_pct", "gain", "ac_ff", "ac_repaired_ff", "ramp_ff",
                       "error_ff", "error_pct", "slew_ns", "diode_tau_ns",
                       "ramp_over_tau", "doublings", "tracking_mv", "stencil_gain",
                       "jump_ff", "jump_share_pct", "settle_mv"],
                      ".ac check record",
                      blank=AC_BLANK + ("diode_tau_ns", "doublings", "tracking_mv",
                                        "stencil_gain") + WINDOW_FIGURES))
    ac      = tracking_figures(ac)
    medians = numbers(_read(proofs / "kit_median.csv", "kit median record"),
                      ["values", "cells", "median_abs_error_pct", "median_error_pct",
                       "limit_pct"], "kit median record")
    values  = numbers(_read(proofs / "kit_values.csv", "kit comparison record"),
                      ["measured_ff", "shipped_ff", "error_pct"], "kit comparison record")
    gate_rows = _read(proofs / "gates.csv", "gates record")
    written = _written(gate_rows)
    try:
        gate_rows = gate_rows.assign(passes=gates.passes_column(gate_rows["passes"]))
    except gates.GateError as error:
        raise ReportError(f"gates record: {error}") from None
    misses  = _read(proofs / "misses.csv", "miss record", allow_empty=True)
    _gate_pins(summary, gate_rows)
    _misses_agree(gate_rows, misses)

    sections = [f"clampcap report, corner {corner_name}\n"
                f"generated by clampcap.verdict.report from the records and proofs of "
                f"`make library CORNER={corner_name}`\n\n"
                + paragraph("The table below gives each ramp deck of the corner with "
                            "the first 16 hex digits of its cache key (deck_hash): the "
                            "SHA-256 of the deck text, of every file it loads, of "
                            "PDK_ROOT and of the ngspice version. Equal hashes mean "
                            "equal runs.")
                + f"\n\n{deck_table(summary, ramps)}\n"]
    sections.append(summary_section(summary, values, gate_rows, written))
    sections.append(window_section(ramps))
    sections.append(section(3, "Written values",
        "The table below gives the written mean, range and capacitance of each pin (fF).",
        table(summary, ["cell", "pin", "pin_class", "rise_capacitance_ff",
                        "fall_capacitance_ff", "rise_min_ff", "rise_max_ff",
                        "fall_min_ff", "fall_max_ff", "capacitance_ff"])))
    sections.append(ac_section(ac))
    sections.append(section(5, "Kit median",
        "The first table gives each written value against the shipped one; the second "
        "the median of the absolute error over every measured value of a pin class.",
        table(values, ["cell", "pin", "figure", "measured_ff", "shipped_ff", "error_pct"])
        + "\n\n" + table(medians, ["pin_class", "netlist", "values", "cells",
                                   "median_abs_error_pct", "median_error_pct",
                                   "limit_pct", "passes"])))
    sections.append(section(6, "Path check",
        "The table below gives sg13g2_buf_1's delay into each core pin in OpenSTA's min "
        "and max analysis against ngspice, with the driver's own error on an ideal "
        "load of the value OpenSTA used; the limit is the specification's 10 %.",
        path_body(proofs, summary)))
    sections.append(gates_section(gate_rows, written))
    sections.append(misses_section(misses))
    sections.append(section(9, "Yosys map",
        "The lines below give the Yosys map of the written library as "
        "clampcap.proofs.yosys_map judged it from the mapped netlist: the pad cells "
        "it judged and not, its result, its problems and its note, then the count of "
        "each cell of the mapped top module. Yosys's own statistics stand in the "
        "proof's file yosys_map.txt and are not repeated here.",
        yosys_body(proofs, corner_name)))
    sections.append(section(10, "Three-state check",
        "The table below gives, for each cell with c2p_en, the operating point with "
        "c2p_en low and c2p at each level, the pad pulled to each rail through the "
        "resistor: its voltage and the current it draws (nA, into the pad). A pad in "
        "its z state passes under the project's own limit. This check stands in for "
        "signoff's logic check of the z state, which stands on signoff/pending "
        "(section 7 of the README).",
        three_state_body(proofs)))
    return "\n".join(sections)


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = command_line.Parser(prog="python3 -m clampcap.verdict.report",
                                 description="write the corner report")
    command_line.add_corner(parser)
    command_line.add_records(parser)
    command_line.add_proofs(parser)
    parser.add_argument("--out", required=True, help="report file to write")
    args = command_line.parse(parser, argv, "report")
    if args is None:
        return 1
    out = Path(args.out)
    try:
        if out.is_dir():
            raise ReportError(f"--out {out} is a folder, not a file")
        text = build_report(args.corner.name, args.records, args.proofs)
        out.parent.mkdir(parents=True, exist_ok=True)
        out.write_text(text)
    except (ReportError, kit.KitError) as error:
        print(f"report: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"report: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    print(f"report: {out}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
