# ------------------------------------------------------------------------------
# gates.py                   accuracy gates, written cells and miss list
# ------------------------------------------------------------------------------

import argparse
import re
import sys
from pathlib import Path

import pandas as pd

from clampcap import kit, liberty_writer
from clampcap.records import read_frame

PROOF_DIR   = kit.build_dir() / "proofs"
RECORD_DIR  = kit.build_dir() / "records"
CORE_CLASSES = ("core data", "core enable")
MISS_NAME   = "written"


class GateError(RuntimeError):
    pass


# ---- inputs ------------------------------------------------------------------

def _read(path, what):
    if not Path(path).is_file():
        raise GateError(f"{what} missing: {path}")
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


# ---- decision ----------------------------------------------------------------

def decide(summary, ac_rows, medians, kit_values, path_rows):
    """Per pin and gate; a cell is written only where every pin passes all."""
    rows = []
    for _, pin in summary.iterrows():
        cell, name, pin_class = pin["cell"], pin["pin"], pin["pin_class"]
        where = f"{cell}/{name}"

        ac = ac_rows[(ac_rows["cell"] == cell) & (ac_rows["pin"] == name)]
        if ac.empty:
            raise GateError(f"{where}: no .ac check row")
        worst = ac.loc[(ac["error_ff"].abs()).idxmax()]
        where = "the window" if worst["kind"] == "window" else f"{worst['bias_pct']:g} %"
        rows.append(dict(cell=cell, pin=name, gate="ac_check",
                         passes=bool(_passes(ac["passes"]).all()),
                         figure=f"{worst['error_ff']:+.1f} fF ({worst['error_pct']:+.1f} %) "
                                f"{worst.get('edge', '')} at {where}",
                         limit="5 % or 10 fF"))

        median = medians[medians["pin_class"] == pin_class]
        if len(median) != 1:
            raise GateError(f"{where}: {len(median)} kit median rows for {pin_class}")
        median = median.iloc[0]
        own = kit_values[(kit_values["cell"] == cell) & (kit_values["pin"] == name)]
        if own.empty:
            raise GateError(f"{where}: no kit comparison")
        own_figure = own.loc[own["figure"] == "capacitance", "error_pct"]
        rows.append(dict(cell=cell, pin=name, gate="kit_median",
                         passes=bool(_passes(pd.Series([median["passes"]])).iloc[0]),
                         figure=f"class {pin_class} median {median['median_abs_error_pct']:.1f} %"
                                f", capacitance {float(own_figure.iloc[0]):+.1f} %",
                         limit=f"{median['limit_pct']:.0f} % {median['netlist']}"))

        if pin_class in CORE_CLASSES:
            path = path_rows[(path_rows["cell"] == cell) & (path_rows["pin"] == name)]
            if path.empty:
                raise GateError(f"{where}: no path check row")
            worst = path.loc[path["error_pct"].abs().idxmax()]
            rows.append(dict(cell=cell, pin=name, gate="path_check",
                             passes=bool(_passes(path["passes"]).all()),
                             figure=f"{worst['error_pct']:+.1f} % {worst['edge']} "
                                    f"{worst['analysis']}, driver alone "
                                    f"{worst['driver_error_pct']:+.1f} %",
                             limit="10 %"))
    gates = pd.DataFrame(rows)
    cells = gates.groupby("cell")["passes"].all()
    written = sorted(cells[cells].index)
    misses = gates[~gates["passes"]].copy()
    return gates, written, misses


def pending_key(corner_name, row):
    return f"{MISS_NAME}:{row['gate']}:{row['cell']}/{corner_name}/{row['pin']}"


def pending_rows(corner_name, misses):
    return [f"{pending_key(corner_name, row):<58} {row['figure']}, limit {row['limit']}"
            for _, row in misses.iterrows()]


# ---- miss list against signoff/pending ---------------------------------------

def check_pending(corner_name, misses, pending_path):
    text = Path(pending_path).read_text()
    rows = {}
    for line in text.splitlines():
        if line.strip() and not line.lstrip().startswith("#"):
            key, _, reason = line.strip().partition(" ")
            rows[key] = reason.strip()
    problems = []
    expected = set()
    for _, row in misses.iterrows():
        key = pending_key(corner_name, row)
        expected.add(key)
        if key not in rows:
            problems.append(f"miss not on the pending list: {key}")
            continue
        numbers = re.findall(r"[-+]?\d+\.\d", row["figure"])
        if numbers and numbers[0] not in rows[key]:
            problems.append(f"{key}: pending row does not give the measured {numbers[0]}")
    for key in rows:
        if key.startswith(f"{MISS_NAME}:") and f"/{corner_name}/" in key and key not in expected:
            problems.append(f"pending row with no miss behind it: {key}")
    return problems


# ---- rise and fall swap fault ------------------------------------------------

SWAP_KEY = "plan:fault:rise_fall_swap"


def swap_tolerance_ff(rise, fall):
    # the specification's tolerance: 5 % or 10 fF, whichever is larger
    return max(0.05 * max(rise, fall), 10.0)


def largest_edge_difference(summary):
    difference = (summary["rise_capacitance_ff"] - summary["fall_capacitance_ff"]).abs()
    row = summary.loc[difference.idxmax()]
    return row, float(difference.max())


def check_swap_row(summary, pending_path):
    """The swap fault stays pending only while no measured pin qualifies."""
    row, difference = largest_edge_difference(summary)
    tolerance = swap_tolerance_ff(row["rise_capacitance_ff"], row["fall_capacitance_ff"])
    lines = [l for l in Path(pending_path).read_text().splitlines() if l.startswith(SWAP_KEY)]
    if difference > tolerance:
        return [f"{row['cell']}/{row['pin']} differs by {difference:.2f} fF, over the swap "
                f"tolerance: the swap fault must run, not stand on the pending list"] \
            if lines else []
    if not lines:
        return [f"{SWAP_KEY} missing while no pin qualifies"]
    if f"{difference:.2f} fF" not in lines[0] or row["cell"] not in lines[0]:
        return [f"{SWAP_KEY} does not give the largest measured difference, "
                f"{difference:.2f} fF on {row['cell']} {row['pin']}"]
    return []


# ---- written library against the gates --------------------------------------

def check_written(written_lib, gates):
    """Every pin of the written library passed every gate."""
    pins = liberty_writer.read_pin_capacitance(written_lib)
    problems = []
    for _, pin in pins.iterrows():
        rows = gates[(gates["cell"] == pin["cell"]) & (gates["pin"] == pin["pin"])]
        if rows.empty:
            problems.append(f"{pin['cell']}/{pin['pin']} written without a gate result")
        elif not rows["passes"].all():
            problems.append(f"{pin['cell']}/{pin['pin']} written though it misses "
                            f"{', '.join(rows.loc[~rows['passes'], 'gate'])}")
    return problems


def run_gates(corner_name, proof_dir=PROOF_DIR, record_dir=RECORD_DIR):
    folder = Path(proof_dir) / corner_name
    summary    = _read(Path(record_dir) / corner_name / "summary.csv", "summary record")
    ac_rows    = _read(folder / "ac_check.csv", ".ac check")
    medians    = _read(folder / "kit_median.csv", "kit median")
    kit_values = _read(folder / "kit_values.csv", "kit comparison")
    needs_path = summary["pin_class"].isin(CORE_CLASSES).any()
    path_rows  = _read(folder / "path_check.csv", "path check") if needs_path \
        else pd.DataFrame(columns=["cell", "pin"])
    gates, written, misses = decide(summary, ac_rows, medians, kit_values, path_rows)
    gates.to_csv(folder / "gates.csv", index=False)
    misses.to_csv(folder / "misses.csv", index=False)
    (folder / "written_cells.txt").write_text("".join(f"{c}\n" for c in written))
    return gates, written, misses


def main(argv=None):
    parser = argparse.ArgumentParser(description="accuracy gates")
    parser.add_argument("--corner", default=kit.DEFAULT_CORNER)
    parser.add_argument("--pending", help="check the miss list against this file")
    parser.add_argument("--written", help="check this written library against the gates")
    parser.add_argument("--list-measured", action="store_true",
                        help="print the measured cells and stop")
    args = parser.parse_args(argv)
    if args.list_measured:
        try:
            summary = _read(RECORD_DIR / args.corner / "summary.csv", "summary record")
        except (GateError, OSError) as error:
            print(f"gates: {error}", file=sys.stderr)
            return 1
        print("\n".join(sorted(set(summary["cell"]))))
        return 0
    try:
        gates, written, misses = run_gates(args.corner)
        problems = []
        if args.pending:
            problems += check_pending(args.corner, misses, args.pending)
            problems += check_swap_row(
                _read(RECORD_DIR / args.corner / "summary.csv", "summary record"),
                args.pending)
        if args.written:
            problems += check_written(args.written, gates)
    except (GateError, OSError, KeyError) as error:
        print(f"gates: {error}", file=sys.stderr)
        return 1
    print(gates.to_string(index=False))
    print(f"written cells: {', '.join(written) if written else 'none'}")
    for line in pending_rows(args.corner, misses):
        print(f"miss: {line}")
    for problem in problems:
        print(f"gates: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
