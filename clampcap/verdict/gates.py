# ------------------------------------------------------------------------------
# gates.py                   accuracy gates, written cells and miss list
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import numpy as np
import pandas as pd

from clampcap.liberty import reader
from clampcap.method import command_line, kit, manifest, records
from clampcap.proofs import ac_check, ac_compare, kit_median, path_check, yosys_map
from clampcap.verdict import pending

CORE_CLASSES = ("core data", "core enable")
STAGE        = "gates"
GATES_NAME   = "gates.csv"
MISSES_NAME  = "misses.csv"
TRACKED_NOTE = "tracked reference ramp: "       # a core edge with too few points


class GateError(RuntimeError):
    pass


# ---- inputs ------------------------------------------------------------------

def passes_column(column):
    """A passes column as booleans; anything but true or false fails."""
    if column.dtype == bool:
        return column
    # a blank as 'nan'; astype(str) leaves it NaN
    text = column.map(str).str.strip().str.lower()
    if not text.isin(["true", "false"]).all():
        raise GateError(f"passes column holds {sorted(set(text))}")
    return text == "true"


# ---- rows against each proof's plan ------------------------------------------

def _where(key_columns, key):
    named = dict(zip(key_columns, key))
    pin = (f"{named['cell']}/{named['pin']}" if "cell" in named
           else f"class {named['pin_class']}")
    state = named.get("state", "none")
    rest = " ".join(str(named[column]) for column in key_columns
                    if column not in ("cell", "pin", "state", "pin_class"))
    return pin + ("" if state == "none" else f" ({state})") + (f" {rest}" if rest else "")


def require_plan(frame, record, key_columns, keys, count=None, counts=None):
    """Exactly the rows of the proof's plan; a missing, doubled or foreign row fails.

    counts gives the rows of a key where the plan states them; elsewhere
    count(kind, rows) gives them where a key holds more than one.
    """
    key_columns = list(key_columns)
    missing = [column for column in key_columns if column not in frame.columns]
    if missing:
        raise GateError(f"{record} lacks column {', '.join(missing)}")
    # a blank as 'nan'; astype(str) leaves it NaN
    text = frame[key_columns].map(str)
    found = {}
    # by position: a doubled row may carry a doubled index label
    for position, key in enumerate(text.itertuples(index=False, name=None)):
        found.setdefault(key, []).append(position)
    planned = [tuple(str(part) for part in key) for key in keys]
    for key in sorted(set(found) - set(planned)):
        raise GateError(f"{_where(key_columns, key)}: {record} holds a row the "
                        "proof's plan does not")
    for key in planned:
        rows = frame.iloc[found.get(key, [])]
        kind = dict(zip(key_columns, key)).get("kind")
        if counts and key in counts:
            expected, spread = counts[key], "slew_ns"
        else:
            expected = count(kind, rows) if count and len(rows) else 1
            spread = "bias_pct"
        if len(rows) != expected:
            raise GateError(f"{_where(key_columns, key)}: {record} holds {len(rows)} "
                            f"row(s), the proof's plan {expected}")
        if expected > 1 and rows[spread].nunique(dropna=True) != expected:
            what = "a slew" if spread == "slew_ns" else "a bias point"
            raise GateError(f"{_where(key_columns, key)}: {record} holds {what} twice")


def check_plans(selection, ac_rows, medians, kit_values, path_rows):
    """Every proof record holds exactly the rows its plan names."""
    frames = {ac_check.CSV_NAME: ac_rows, kit_median.VALUES_NAME: kit_values,
              kit_median.MEDIAN_NAME: medians, path_check.CSV_NAME: path_rows}
    for module in (ac_check, kit_median, path_check):
        count = getattr(module, "planned_count", None)
        for record, key_columns, keys, *counts in module.plan(selection):
            require_plan(frames[record], record, key_columns, keys, count,
                         counts[0] if counts else None)


# ---- causes named by the design review ---------------------------------------

def tracked_cause(figure):
    """Why an edge of a core pin has fewer than three tracked points."""
    counts = sorted({int(count) for count in
                     re.findall(TRACKED_NOTE + r"(\d+) candidate", figure)})
    sides  = sorted(set(re.findall(TRACKED_NOTE + r"no candidate (below|above) the "
                                   r"first stage's band", figure)))
    leaves = ("the reference ramp leaves the cell's .dc state, or a stage driven by the "
              "pin switches,")
    review = "(design review R34, R37)"
    if counts:
        where = " or ".join("every mid-knot" if count == 0 else
                            f"all but {count} mid-knot{'s' * (count > 1)}"
                            for count in counts)
        return f"{leaves} at {where} of an edge, too few for its three points {review}"
    if sides:
        return (f"{leaves} at every mid-knot {' or '.join(sides)} the first stage's "
                f"band, where an edge needs a point {review}")
    return f"{leaves} at too many mid-knots of an edge for its three points {review}"


WINDOW_CAUSES = (
    ("diode time constants long",
     "a pad ramp under twenty diode time constants, which the pad's antenna diodes "
     "behind their series resistance do not follow (design review R26, R38)"),
    ("after the window closes",
     "a ramp on which the first stage crosses 50 % only after the window closes "
     "(design review R18, R38)"),
    ("does not start",
     "a jump deck that does not start in the .dc state before the jump (design "
     "review R38)"),
    ("does not settle",
     "a jump deck that does not end in the .dc state after the jump (design review "
     "R38)"),
    ("did not converge",
     "a window deck that did not converge; its log names the device (design review "
     "R38)"))


def window_cause(figure):
    """Why a written value misses the window, from its ramp's own figures."""
    causes = [cause for marker, cause in WINDOW_CAUSES if marker in figure]
    return "; ".join(causes) or "cause not traced yet"


def cause(gate, pin_class, figure=""):
    if gate == "kit_median" and pin_class.startswith("pad"):
        return "the plain netlist lacks the pad wiring (design review R3, R17)"
    if gate == "ac_check" and pin_class.startswith("core"):
        if TRACKED_NOTE in figure:
            return tracked_cause(figure)
        if re.search(r"deck rampreference_\S+ did not converge: timestep too small",
                     figure):
            return ("ngspice stops the reference ramp at timestep too small, so neither "
                    "edge has points; its log names the device (design review R1)")
    if gate == "ac_check" and ac_compare.WINDOW_NOTE in figure:
        return window_cause(figure)
    if gate == "path_check":
        return ("the range's greatest value holds the Miller charge, which does not "
                "delay the driver (design review R5, R18)")
    return "cause not traced yet"


# ---- decision ----------------------------------------------------------------

def _state(row):
    state = str(row.get("state", "none"))
    return "" if state in ("none", "nan", "") else f" ({state})"


def _note(row):
    note = row.get("note", "")
    return "" if pd.isna(note) else str(note).strip()


def _place(row):
    edge = row.get("edge", "")
    if row["kind"] == "window":
        return f"{edge} at the window, {row['slew_ns']:.3g} ns{_state(row)}"
    # an edge that never reached its points has no bias
    if pd.isna(row["bias_pct"]):
        return f"{edge}{_state(row)}"
    return f"{edge} at {row['bias_pct']:g} %{_state(row)}"


def _ac_row(ac):
    """Gate row of the .ac check: the comparison furthest from .ac, with its note.

    Where that comparison passes or has no note, the failing comparison
    furthest from .ac gives its note, with its own place.
    """
    for column in ("error_ff", "error_pct"):
        text = ac[column].astype(str).str.strip()
        garbled = pd.to_numeric(ac[column], errors="coerce").isna() & ~(
            ac[column].isna() | text.isin(["", "nan", "NaN"]))
        if garbled.any():
            row = ac[garbled].iloc[0]
            raise GateError(f"{row['cell']}/{row['pin']}: .ac check {column} is "
                            f"{row[column]!r} on a {row['kind']} row, not a number")
    ac = ac.assign(error_ff=pd.to_numeric(ac["error_ff"], errors="coerce"),
                   error_pct=pd.to_numeric(ac["error_pct"], errors="coerce"))
    errors = ac["error_ff"].to_numpy()
    each   = passes_column(ac["passes"]).to_numpy()
    passes = bool(each.all())
    if np.isfinite(errors).sum() == 0:
        notes = sorted(set(ac.get("note", pd.Series(dtype=str)).dropna().astype(str)))
        return dict(passes=False, figure="no comparison ran: "
                                         + ("; ".join(note for note in notes if note)
                                            or "no note"))
    # argmax would pick a NaN, so only the comparisons that ran compete
    size  = np.where(np.isfinite(errors), np.abs(errors), -1.0)
    index = int(size.argmax())
    worst = ac.iloc[index]
    figure = f"{worst['error_ff']:+.1f} fF ({worst['error_pct']:+.1f} %) {_place(worst)}"
    if not np.isfinite(errors).all():
        passes = False
        figure += f", {int((~np.isfinite(errors)).sum())} comparison(s) did not run"
    own = _note(worst)
    if own:
        figure += f"; {own}"
    failed = np.flatnonzero(~each)
    if len(failed) and (each[index] or not own):
        first = int(failed[np.argmax(size[failed])])
        note  = _note(ac.iloc[first])
        if note and first != index:
            figure += f"; {_place(ac.iloc[first])}: {note}"
    return dict(passes=passes, figure=figure)


def decide(summary, ac_rows, medians, kit_values, path_rows):
    """Per pin and gate; a cell is written only where every pin passes all."""
    rows = []
    for _, pin in summary.iterrows():
        cell, name, pin_class = pin["cell"], pin["pin"], pin["pin_class"]
        where = f"{cell}/{name}"

        ac = ac_rows[(ac_rows["cell"] == cell) & (ac_rows["pin"] == name)]
        if ac.empty:
            raise GateError(f"{where}: no .ac check row")
        rows.append(dict(cell=cell, pin=name, pin_class=pin_class, gate="ac_check",
                         limit="5 % or 10 fF", **_ac_row(ac)))

        median = medians[medians["pin_class"] == pin_class]
        if len(median) != 1:
            raise GateError(f"{where}: {len(median)} kit median rows for {pin_class}")
        median = median.iloc[0]
        median_passes = passes_column(pd.Series([median["passes"]])).iloc[0]
        own = kit_values[(kit_values["cell"] == cell) & (kit_values["pin"] == name)]
        own_figure = own.loc[own["figure"] == "capacitance", "error_pct"]
        if len(own_figure) != 1:
            raise GateError(f"{where}: {len(own_figure)} kit comparisons of capacitance")
        rows.append(dict(cell=cell, pin=name, pin_class=pin_class, gate="kit_median",
                         passes=bool(median_passes),
                         figure=f"class {pin_class} median {median['median_abs_error_pct']:.1f} %"
                                f", capacitance {float(own_figure.iloc[0]):+.1f} %",
                         limit=f"{median['limit_pct']:.0f} % {median['netlist']}"))

        if pin_class in CORE_CLASSES:
            path = path_rows[(path_rows["cell"] == cell) & (path_rows["pin"] == name)]
            if path.empty:
                raise GateError(f"{where}: no path check row")
            errors = pd.to_numeric(path["error_pct"], errors="coerce")
            if errors.isna().any():
                raise GateError(f"{where}: path check error is not a number")
            worst = path.iloc[int(errors.abs().to_numpy().argmax())]
            rows.append(dict(cell=cell, pin=name, pin_class=pin_class, gate="path_check",
                             passes=bool(passes_column(path["passes"]).all()),
                             figure=f"{worst['error_pct']:+.1f} % {worst['edge']} "
                                    f"{worst['analysis']}{_state(worst)}, driver alone "
                                    f"{worst['driver_error_pct']:+.1f} %",
                             limit="10 %"))
    gates = pd.DataFrame(rows)
    gates["cause"] = [cause(row["gate"], row["pin_class"], row["figure"])
                      if not row["passes"] else "" for _, row in gates.iterrows()]
    written = records.written_cells(gates)
    misses = gates[~gates["passes"]].copy()
    return gates, written, misses


# ---- written library against the gates --------------------------------------

def check_written(written_lib, gates):
    """Every pin of the written library passed every gate."""
    try:
        pins = reader.pin_capacitance(written_lib)
    except reader.LibertyError as error:
        raise GateError(str(error)) from None
    problems = []
    for _, pin in pins.iterrows():
        rows = gates[(gates["cell"] == pin["cell"]) & (gates["pin"] == pin["pin"])]
        if rows.empty:
            problems.append(f"{pin['cell']}/{pin['pin']} written without a gate result")
        elif not rows["passes"].all():
            problems.append(f"{pin['cell']}/{pin['pin']} written though it misses "
                            f"{', '.join(rows.loc[~rows['passes'], 'gate'])}")
    return problems


# ---- one corner --------------------------------------------------------------

def run_gates(corner_name, proof_dir=None, record_dir=None):
    folder = Path(proof_dir or kit.proof_dir()) / corner_name
    records_folder = Path(record_dir or kit.record_dir()) / corner_name
    try:
        summary, _, selection = records.check_records(records_folder, corner_name)
    except records.RecordError as error:
        raise GateError(str(error)) from None
    ac_rows    = records.read_record(folder / ac_check.CSV_NAME, ".ac check", GateError)
    medians    = records.read_record(folder / kit_median.MEDIAN_NAME, "kit median",
                                     GateError)
    kit_values = records.read_record(folder / kit_median.VALUES_NAME, "kit comparison",
                                     GateError)
    # a corner with no core pin leaves an empty path record
    path_rows  = records.read_record(folder / path_check.CSV_NAME, "path check",
                                     GateError, allow_empty=True)
    check_plans(selection, ac_rows, medians, kit_values, path_rows)
    gates, written, misses = decide(summary, ac_rows, medians, kit_values, path_rows)
    path_judged = sorted({f"{cell}/{pin}" for cell, pin in
                          path_rows[["cell", "pin"]].itertuples(index=False)})
    read = [records.stage_manifest(records_folder, error=GateError)] + \
        [records.stage_manifest(folder, stage, GateError)
         for stage in (ac_check.STAGE, kit_median.STAGE, path_check.STAGE)]
    written_records = {GATES_NAME:  lambda path: gates.to_csv(path, index=False),
                       MISSES_NAME: lambda path: misses.to_csv(path, index=False)}
    manifest.write_stage(folder, STAGE, written_records, inputs=read)
    return summary, gates, written, misses, path_judged


def yosys_judged(corner_name, proof_dir=None):
    """Pad cells the corner's Yosys map judged."""
    try:
        cells = yosys_map.read_report(Path(proof_dir or kit.proof_dir()) / corner_name
                                      / "yosys_map.txt",
                                      corner_name)[0]
    except yosys_map.YosysMapError as error:
        raise GateError(str(error)) from None
    return cells


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = command_line.Parser(prog="python3 -m clampcap.verdict.gates",
                                 description="accuracy gates, written cells and miss list")
    command_line.add_corner(parser)
    command_line.add_records(parser)
    command_line.add_proofs(parser)
    parser.add_argument("--pending", help="check the miss list and the proofs against "
                                          "this pending list")
    parser.add_argument("--written", help="check this written library against the gates")
    args = command_line.parse(parser, argv, "gates")
    if args is None:
        return 1
    corner_name = args.corner.name
    try:
        if args.written:
            command_line.readable_file(args.written, "written library")
        summary, gates, written, misses, path_judged = run_gates(corner_name, args.proofs,
                                                                 args.records)
        problems = []
        if args.pending:
            # the swap row is judged across corners by clampcap.verdict.corners
            problems += pending.check_corner(corner_name, misses, args.pending,
                                             yosys_judged(corner_name, args.proofs),
                                             path_judged)
        if args.written:
            problems += check_written(args.written, gates)
    except (GateError, pending.PendingError, kit.KitError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"gates: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    missed = misses.drop_duplicates(["cell", "pin", "gate"]).groupby("gate").size()
    counts = ", ".join(f"{gate} {count}" for gate, count in missed.items())
    pins = len(gates[["cell", "pin"]].drop_duplicates())
    print(f"gates: {pins} pins, {len(gates)} gate rows; pins missing a gate: "
          f"{counts or 'none'}; records gates.csv and misses.csv in "
          f"{Path(args.proofs) / corner_name}")
    print(f"gates: written cells: {', '.join(written) if written else 'none'} "
          f"({len(written)} of {gates['cell'].nunique()})")
    for problem in problems:
        print(f"gates: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
