# ------------------------------------------------------------------------------
# corners.py                 report and checks across the shipped corners
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import pandas as pd

from clampcap.method import command_line, kit, records
from clampcap.verdict import gates, pending, report

FIGURES    = ("capacitance", "rise_capacitance", "fall_capacitance")
MISS_WIDTH = 72                          # pin list of a corner, wrapped


class CornersError(RuntimeError):
    pass


# ---- one corner --------------------------------------------------------------

def _read(path, what):
    return records.read_record(path, what, CornersError)


def _numbers(frame, columns, what):
    return report.numbers(frame, columns, what, error=CornersError)


def _passes(frame, what):
    try:
        return frame.assign(passes=gates.passes_column(frame["passes"]).to_numpy())
    except gates.GateError as error:
        raise CornersError(f"{what}: {error}") from None


def read_corner(corner_name, record_dir=None, proof_dir=None):
    """Records and proofs of one corner, each checked as it is read."""
    record_dir = Path(record_dir or kit.record_dir())
    folder = Path(proof_dir or kit.proof_dir()) / corner_name
    if not (Path(record_dir) / corner_name).is_dir():
        raise CornersError(f"{corner_name} is not built: no records in "
                           f"{Path(record_dir) / corner_name}")
    try:
        summary = records.check_records(Path(record_dir) / corner_name, corner_name)[0]
    except records.RecordError as error:
        raise CornersError(str(error)) from None
    summary = _numbers(summary, ["capacitance_ff", "rise_capacitance_ff",
                                 "fall_capacitance_ff"], f"{corner_name} summary")
    values  = _numbers(_read(folder / "kit_values.csv", f"{corner_name} kit comparison"),
                       ["measured_ff", "shipped_ff", "error_pct"],
                       f"{corner_name} kit comparison")
    medians = _passes(_numbers(_read(folder / "kit_median.csv", f"{corner_name} kit median"),
                               ["median_abs_error_pct", "values"],
                               f"{corner_name} kit median"), f"{corner_name} kit median")
    path    = _passes(_numbers(_read(folder / "path_check.csv", f"{corner_name} path check"),
                               ["error_pct", "driver_error_pct"],
                               f"{corner_name} path check"), f"{corner_name} path check")
    ac      = _passes(_read(folder / "ac_check.csv", f"{corner_name} .ac check"),
                      f"{corner_name} .ac check")
    ac      = ac.assign(error_ff=pd.to_numeric(ac["error_ff"], errors="coerce"))
    gate_rows = _passes(_read(folder / "gates.csv", f"{corner_name} gates"),
                        f"{corner_name} gates")
    try:
        written = records.written_cells(gate_rows)
    except records.RecordError as error:
        raise CornersError(f"{corner_name} {error}") from None
    return dict(summary=summary, values=values, medians=medians, path=path, ac=ac,
                gates=gate_rows, written=written)


def read_corners(corner_names, record_dir=None, proof_dir=None):
    if not corner_names:
        raise CornersError("no corner named")
    for name in corner_names:
        kit.corner(name)
    if len(set(corner_names)) != len(corner_names):
        raise CornersError("a corner is named twice")
    return {name: read_corner(name, record_dir, proof_dir) for name in corner_names}


# ---- tables ------------------------------------------------------------------

def _pin_keys(data):
    keys = set()
    for corner in data.values():
        keys |= {(cell, pin) for cell, pin in corner["summary"][["cell", "pin"]]
                 .itertuples(index=False)}
    return sorted(keys)


def _header(data, first):
    return f"{first} " + " ".join(f"{name:>21}" for name in data)


def _single(rows, what):
    """The one row a corner holds for a key, None for none; two fail."""
    if len(rows) > 1:
        raise CornersError(f"{what}: {len(rows)} rows where one is allowed")
    return None if rows.empty else rows.iloc[0]


def value_table(data):
    """Per pin and figure: measured over shipped at each corner (fF)."""
    lines = [_header(data, f"{'cell':<22} {'pin':<6} {'figure':<16}")]
    for cell, pin in _pin_keys(data):
        for figure in FIGURES:
            cells = []
            for name, corner in data.items():
                values = corner["values"]
                row = _single(values[(values["cell"] == cell) & (values["pin"] == pin)
                                     & (values["figure"] == figure)],
                              f"{name} kit comparison of {cell}/{pin} {figure}")
                mark = "*" if cell in corner["written"] else " "
                cells.append(f"{'':>21}" if row is None else
                             f"{row['measured_ff']:>8.2f} / {row['shipped_ff']:>8.2f} "
                             f"{mark}")
            lines.append(f"{cell:<22} {pin:<6} {figure:<16} " + " ".join(cells))
    return "\n".join(lines)


def median_table(data):
    """Median absolute error (%) per pin class and corner."""
    classes = sorted({pin_class for corner in data.values()
                      for pin_class in corner["medians"]["pin_class"]})
    lines = [_header(data, f"{'pin class':<18}")]
    for pin_class in classes:
        cells = []
        for name, corner in data.items():
            medians = corner["medians"]
            row = _single(medians[medians["pin_class"] == pin_class],
                          f"{name} kit median of {pin_class}")
            cells.append(f"{'':>21}" if row is None else
                         f"{row['median_abs_error_pct']:>8.1f} %  "
                         f"{'pass' if row['passes'] else 'miss':<9}")
        lines.append(f"{pin_class:<18} " + " ".join(cells))
    return "\n".join(lines)


def largest_by_magnitude(values):
    """The value of largest magnitude, the positive one on a tie."""
    values = [float(value) for value in values]
    return max(values, key=lambda value: (abs(value), value)) if values else float("nan")


def path_table(data):
    """Per core pin and corner: worst max and min error, worst driver error (%)."""
    lines = [_header(data, f"{'cell':<22} {'pin':<6} {'analysis':<8}")]
    pins = sorted({(cell, pin) for corner in data.values()
                   for cell, pin in corner["path"][["cell", "pin"]]
                   .itertuples(index=False)})
    for cell, pin in pins:
        for analysis in ("max", "min"):
            cells = []
            for corner in data.values():
                rows = corner["path"]
                rows = rows[(rows["cell"] == cell) & (rows["pin"] == pin)
                            & (rows["analysis"] == analysis)]
                if rows.empty:
                    cells.append(f"{'':>21}")
                    continue
                cells.append(f"{largest_by_magnitude(rows['error_pct']):>+7.1f} "
                             f"({largest_by_magnitude(rows['driver_error_pct']):>+5.1f}) "
                             f"{'pass' if rows['passes'].all() else 'miss':<4}")
            lines.append(f"{cell:<22} {pin:<6} {analysis:<8} " + " ".join(cells))
    return "\n".join(lines)


def ac_table(data):
    """Per pin and corner: worst .ac error (fF) and misses over comparisons."""
    lines = [_header(data, f"{'cell':<22} {'pin':<6}")]
    for cell, pin in _pin_keys(data):
        cells = []
        for corner in data.values():
            rows = corner["ac"]
            rows = rows[(rows["cell"] == cell) & (rows["pin"] == pin)]
            if rows.empty:
                cells.append(f"{'':>21}")
                continue
            misses = int((~rows["passes"]).sum())
            ran = rows["error_ff"].dropna()
            worst = (f"{largest_by_magnitude(ran):>+7.1f} fF" if len(ran)
                     else f"{'none ran':>10}")
            cells.append(f"{worst} {f'{misses}/{len(rows)}':>7}  ")
        lines.append(f"{cell:<22} {pin:<6} " + " ".join(cells))
    return "\n".join(lines)


def written_table(data):
    rows = []
    for name, corner in data.items():
        missing = corner["gates"][~corner["gates"]["passes"]]
        pins = sorted({f"{cell}/{pin}" for cell, pin in missing[["cell", "pin"]]
                       .itertuples(index=False)})
        rows.append(dict(corner=name, written_cells=len(corner["written"]),
                         misses=f"{len(pins)} pin(s): "
                                + (", ".join(pins) if pins else "none")))
    return report.table(pd.DataFrame(rows), ["corner", "written_cells", "misses"],
                        wrap=dict(misses=MISS_WIDTH))


def build_report(data):
    conditions = "\n".join(
        f"{corner.name:<22} {corner.mos:<4} {corner.rc:<8} {corner.vdd:>5.2f} "
        f"{corner.iovdd:>6.2f} {corner.temp:>6g}  sg13g2_stdcell_{corner.stdcell}"
        for corner in (kit.corner(name) for name in data))
    sections = [
        "clampcap report across corners\n"
        "generated by clampcap.verdict.corners from the records and proofs of `make library` "
        "at each corner below (`make corners`)\n",
        report.section(1, "Corners",
                        "The table below gives each corner's sections, supplies (V), "
                        "temperature (C) and the stdcell Liberty of the path check.",
                        f"{'corner':<22} {'MOS':<4} {'RES/CAP':<8} {'vdd':>5} "
                        f"{'iovdd':>6} {'temp':>6}  stdcell Liberty\n" + conditions),
        report.section(2, "Pin capacitance across corners",
                        "The table below gives each pin's measured value over the shipped "
                        "one (fF) at every corner: the mean capacitance, "
                        "rise_capacitance and fall_capacitance that the candidate "
                        "library holds. A * marks a cell of that corner's written "
                        "library.",
                        value_table(data)),
        report.section(3, "Kit median per class",
                        "The table below gives the median absolute error (%) of every "
                        "measured value of a pin class against the shipped library of the "
                        "same corner; the limit is the specification's 25 % on the plain "
                        "netlist.",
                        median_table(data)),
        report.section(4, "Path check per pin",
                        "The table below gives, per core pin and corner, the error (%) of "
                        "OpenSTA's delay against ngspice of largest magnitude over the "
                        "pin's states and edges, with the driver's own error on an ideal "
                        "load in brackets; the limit is the specification's 10 %.",
                        path_table(data)),
        report.section(5, ".ac check per pin",
                        "The table below gives, per pin and corner, the .ac comparison of "
                        "largest magnitude (fF) and the misses over all comparisons; the "
                        "limit is the specification's 5 % or 10 fF.",
                        ac_table(data)),
        report.section(6, "Written libraries",
                        "The table below gives the count of written cells per corner and "
                        "each pin that misses a gate; each such pin stands on "
                        "signoff/pending keyed by cell, corner and pin.",
                        written_table(data)),
    ]
    return "\n".join(sections)


# ---- checks against signoff/pending ------------------------------------------

def all_summaries(data):
    """Every measured pin of every corner, with its corner."""
    return pd.concat([corner["summary"].assign(corner=name)
                      for name, corner in data.items()], ignore_index=True)


def check_pending(data, pending_path):
    """Problems that no single corner can find."""
    return pending.check_corners(list(data), all_summaries(data), pending_path)


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = command_line.Parser(prog="python3 -m clampcap.verdict.corners",
                                 description="report and checks across corners")
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS),
                        help="corners to read (default the six shipped conditions)")
    command_line.add_records(parser)
    command_line.add_proofs(parser)
    parser.add_argument("--out", help="report file to write")
    parser.add_argument("--pending", help="check the swap fault row and the corner "
                                          "rows against this pending list")
    args = command_line.parse(parser, argv, "corners")
    if args is None:
        return 1
    try:
        if args.out and Path(args.out).is_dir():
            raise CornersError(f"--out {args.out} is a folder, not a file")
        if args.pending:
            command_line.readable_file(args.pending, "pending list")
        data = read_corners(args.corners, args.records, args.proofs)
        problems = check_pending(data, args.pending) if args.pending else []
        if args.out:
            Path(args.out).parent.mkdir(parents=True, exist_ok=True)
            Path(args.out).write_text(build_report(data))
            print(f"corners: {args.out}")
    except (CornersError, pending.PendingError, kit.KitError) as error:
        print(f"corners: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"corners: {error.filename}: {error.strerror}", file=sys.stderr)
        return 1
    for problem in problems:
        print(f"corners: {problem}", file=sys.stderr)
    return 1 if problems else 0


if __name__ == "__main__":
    sys.exit(main())
