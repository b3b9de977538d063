# ------------------------------------------------------------------------------
# gates.py                   accuracy gates, written cells and miss list
# ------------------------------------------------------------------------------

import re
import sys
from pathlib import Path

import pandas as pd

from clampcap.liberty import reader
from clampcap.method import command_line, kit, records
from clampcap.method.records import read_frame
from clampcap.proofs import yosys_map

CORE_CLASSES = ("core data", "core enable")
MISS_NAME   = "written"


class GateError(RuntimeError):
    pass


# ---- inputs ------------------------------------------------------------------

def _read(path, what):
    frame, _ = read_frame(path, what, GateError)
    if frame.empty:
        raise GateError(f"{what} is empty: {path}")
    return frame


def _passes(column):
    if column.dtype == bool:
        return column
    text = column.astype(str).str.strip().str.lower()
    if not text.isin(["true", "false"]).all():
        raise GateError(f"passes column holds {sorted(set(text))}")
    return text == "true"


# ---- causes named by the design review ---------------------------------------

def cause(gate, pin_class):
    if gate == "kit_median" and pin_class.startswith("pad"):
        return "the plain netlist lacks the pad wiring (design review R3, R17)"
    if gate == "ac_check" and pin_class.startswith("core"):
        return ("the kit's slowest ramp is not quasi-static for the first stage, whose "
                "switching charge reaches the bias point beside the .dc band "
                "(project review B5)")
    if gate == "path_check":
        return ("the range's greatest value holds the Miller charge, which does not "
                "delay the driver (design review R5, R18)")
    return "cause not traced yet"


# ---- decision ----------------------------------------------------------------

def _state(row):
    state = str(row.get("state", "none"))
    return "" if state in ("none", "nan", "") else f" ({state})"


def _ac_row(ac):
    """Gate row of the .ac check: the comparison furthest from .ac."""
    errors = pd.to_numeric(ac["error_ff"], errors="coerce")
    passes = bool(_passes(ac["passes"]).all())
    if errors.notna().sum() == 0:
        notes = sorted(set(ac.get("note", pd.Series(dtype=str)).dropna().astype(str)))
        return dict(passes=False, figure="no comparison ran: "
                                         + ("; ".join(n for n in notes if n) or "no note"))
    # worst among the comparisons that ran; a NaN would win argmax
    ran   = errors.notna().to_numpy()
    worst = ac[ran].iloc[int(errors[ran].abs().to_numpy().argmax())]
    place = "the window" if worst["kind"] == "window" else f"{worst['bias_pct']:g} %"
    figure = (f"{worst['error_ff']:+.1f} fF ({worst['error_pct']:+.1f} %) "
              f"{worst.get('edge', '')} at {place}{_state(worst)}")
    if errors.isna().any():
        passes = False
        figure += f", {int(errors.isna().sum())} comparison(s) did not run"
    failed = ac[~_passes(ac["passes"]).to_numpy()]
    notes = sorted(set(failed.get("note", pd.Series(dtype=str)).dropna().astype(str)) - {""})
    if notes:
        figure += f"; {notes[0]}"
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
        own = kit_values[(kit_values["cell"] == cell) & (kit_values["pin"] == name)]
        own_figure = own.loc[own["figure"] == "capacitance", "error_pct"]
        if len(own_figure) != 1:
            raise GateError(f"{where}: {len(own_figure)} kit comparisons of capacitance")
        rows.append(dict(cell=cell, pin=name, pin_class=pin_class, gate="kit_median",
                         passes=bool(_passes(pd.Series([median["passes"]])).iloc[0]),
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
                             passes=bool(_passes(path["passes"]).all()),
                             figure=f"{worst['error_pct']:+.1f} % {worst['edge']} "
                                    f"{worst['analysis']}{_state(worst)}, driver alone "
                                    f"{worst['driver_error_pct']:+.1f} %",
                             limit="10 %"))
    gates = pd.DataFrame(rows)
    gates["cause"] = [cause(row["gate"], row["pin_class"]) if not row["passes"] else ""
                      for _, row in gates.iterrows()]
    cells = gates.groupby("cell")["passes"].all()
    written = sorted(cells[cells].index)
    misses = gates[~gates["passes"]].copy()
    return gates, written, misses


# ---- signoff/pending ---------------------------------------------------------

KEY_FORM     = re.compile(r"^[A-Za-z0-9_.*+-]+:[A-Za-z0-9_.*/+-]+(:[A-Za-z0-9_.*/+-]+)?$")
WRITTEN_FORM = re.compile(rf"^{MISS_NAME}:([^/:\s]+)/([^/:\s]+)/([^/:\s]+)$")
YOSYS_KEY    = "proof:yosys_map/{corner}"
PATH_KEY     = "proof:path_check/{corner}"


def pending_key(corner_name, cell, pin):
    return f"{MISS_NAME}:{cell}/{corner_name}/{pin}"


def _reason(rows):
    return "; ".join(f"{row['gate']}: {row['figure']}, limit {row['limit']}; "
                     f"{row['cause']}" for _, row in rows.iterrows())


def pending_rows(corner_name, misses):
    """One row per missing pin, keyed by cell, corner and pin."""
    return [f"{pending_key(corner_name, cell, pin):<58} {_reason(rows)}"
            for (cell, pin), rows in misses.groupby(["cell", "pin"], sort=True)]


def read_pending(pending_path):
    """{key: reason} of signoff/pending, and a problem per bad line."""
    path = Path(pending_path)
    try:
        text = path.read_text()
    except OSError as error:
        raise GateError(f"pending list {path} does not read: {error.strerror}") from None
    rows, problems = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        where = f"{path} line {number} ({line.strip()[:60]!r})"
        if not KEY_FORM.match(key):
            problems.append(f"{where}: key is not in signoff's form NAME:CHECK[:ITEM]")
        elif not reason.strip():
            problems.append(f"{where}: row has no reason")
        elif key.startswith(f"{MISS_NAME}:") and not WRITTEN_FORM.match(key):
            problems.append(f"{where}: a {MISS_NAME} row is keyed by cell, corner and pin")
        elif key in rows:
            problems.append(f"{where}: key stands twice")
        else:
            rows[key] = reason.strip()
    return rows, problems


def _proof_row(rows, key, judged, what):
    if not judged and key not in rows:
        return [f"the {what} judged nothing: {key} must stand on the pending list"]
    if judged and key in rows:
        return [f"the {what} judged {', '.join(judged)}: {key} must leave the "
                "pending list"]
    return []


def check_pending(corner_name, misses, pending_path, yosys_judged=None,
                  path_judged=None):
    """Problems of the miss list and the proofs against signoff/pending.

    yosys_judged and path_judged name what each proof judged; a proof that
    judged nothing stands on the list under its own key (design review R20).
    """
    rows, problems = read_pending(pending_path)
    expected = set()
    for (cell, pin), group in misses.groupby(["cell", "pin"], sort=True):
        key = pending_key(corner_name, cell, pin)
        expected.add(key)
        if key not in rows:
            problems.append(f"miss not on the pending list: {key}")
            continue
        for _, row in group.iterrows():
            numbers = re.findall(r"[-+]?\d+\.\d", row["figure"])
            if f"{row['gate']}:" not in rows[key]:
                problems.append(f"{key}: pending row does not name the gate {row['gate']}")
            elif numbers and numbers[0] not in rows[key]:
                problems.append(f"{key}: pending row does not give the measured "
                                f"{numbers[0]} of {row['gate']}")
            elif f"limit {row['limit']}" not in rows[key]:
                problems.append(f"{key}: pending row does not give the limit "
                                f"{row['limit']} of {row['gate']}")
    for key in rows:
        match = WRITTEN_FORM.match(key)
        if match and match.group(2) == corner_name and key not in expected:
            problems.append(f"pending row with no miss behind it: {key}")
    if yosys_judged is not None:
        problems += _proof_row(rows, YOSYS_KEY.format(corner=corner_name),
                               yosys_judged, "Yosys map")
    if path_judged is not None:
        problems += _proof_row(rows, PATH_KEY.format(corner=corner_name),
                               path_judged, "path check")
    return problems


# ---- rise and fall swap fault ------------------------------------------------

SWAP_KEY = "plan:fault:rise_fall_swap"


def swap_tolerance_ff(rise, fall):
    # the specification's tolerance: 5 % or 10 fF, whichever is larger
    return max(0.05 * max(rise, fall), 10.0)


def largest_edge_difference(summary):
    """The pin nearest the swap tolerance: (row, difference in fF)."""
    rise, fall = summary["rise_capacitance_ff"], summary["fall_capacitance_ff"]
    difference = (rise - fall).abs().to_numpy()
    tolerance  = [swap_tolerance_ff(r, f) for r, f in zip(rise, fall)]
    position   = int((difference / tolerance).argmax())
    return summary.iloc[position], float(difference[position])


def check_swap_row(summary, pending_path):
    """The swap fault stays pending only while no measured pin qualifies.

    summary holds every measured pin of every built corner, with its corner.
    """
    row, difference = largest_edge_difference(summary)
    tolerance = swap_tolerance_ff(row["rise_capacitance_ff"], row["fall_capacitance_ff"])
    lines = [l for l in Path(pending_path).read_text().splitlines() if l.startswith(SWAP_KEY)]
    if difference > tolerance:
        return [f"{row['cell']}/{row['pin']} differs by {difference:.2f} fF, over the swap "
                f"tolerance: the swap fault must run, not stand on the pending list"] \
            if lines else []
    if not lines:
        return [f"{SWAP_KEY} missing while no pin qualifies"]
    where = f"{row['cell']} {row['pin']} at {row['corner']}"
    if f"{difference:.2f} fF" not in lines[0] or where not in lines[0]:
        return [f"{SWAP_KEY} does not give the largest measured difference, "
                f"{difference:.2f} fF on {where}"]
    return []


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


def run_gates(corner_name, proof_dir=None, record_dir=None):
    folder = Path(proof_dir or kit.proof_dir()) / corner_name
    record_dir = Path(record_dir or kit.record_dir())
    try:
        summary, _, _ = records.check_records(Path(record_dir) / corner_name, corner_name)
    except records.RecordError as error:
        raise GateError(str(error)) from None
    ac_rows    = _read(folder / "ac_check.csv", ".ac check")
    medians    = _read(folder / "kit_median.csv", "kit median")
    kit_values = _read(folder / "kit_values.csv", "kit comparison")
    path_rows, _ = read_frame(folder / "path_check.csv", "path check", GateError)
    gates, written, misses = decide(summary, ac_rows, medians, kit_values, path_rows)
    path_judged = sorted({f"{c}/{p}" for c, p in
                          path_rows[["cell", "pin"]].itertuples(index=False)})
    gates.to_csv(folder / "gates.csv", index=False)
    misses.to_csv(folder / "misses.csv", index=False)
    (folder / "written_cells.txt").write_text("".join(f"{c}\n" for c in written))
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
            problems += check_pending(corner_name, misses, args.pending,
                                      yosys_judged(corner_name, args.proofs),
                                      path_judged)
        if args.written:
            problems += check_written(args.written, gates)
    except (GateError, kit.KitError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"gates: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    print(gates.drop(columns=["pin_class", "cause"]).to_string(index=False))
    print(f"written cells: {', '.join(written) if written else 'none'}")
    for line in pending_rows(corner_name, misses):
        print(f"miss: {line}")
    for problem in problems:
        print(f"gates: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
