# ------------------------------------------------------------------------------
# report.py                  short text report of one corner run
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pandas as pd

from clampcap.method import command_line, kit, records
from clampcap.proofs import ac_reference, yosys_map
from clampcap.verdict import gates

RULE       = "-" * 78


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


def _table(frame, columns):
    missing = [column for column in columns if column not in frame.columns]
    if missing:
        raise ReportError(f"report columns missing: {', '.join(missing)}")
    return frame[columns].to_string(index=False, float_format=lambda value: f"{value:.2f}")


def section(number, title, sentences, body):
    """A numbered report section: title, rule, sentences and body."""
    return f"{number}. {title}\n{RULE}\n{sentences}\n\n{body}\n"


# ---- sections ----------------------------------------------------------------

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
    return _table(frame, ["cell", "pin", "state", "edge", "analysis", "sta_ps",
                          "ngspice_ps", "error_pct", "ideal_load_ff", "sta_ideal_ps",
                          "ngspice_ideal_ps", "driver_error_pct", "passes"])


def miss_lines(misses):
    if misses.empty:
        return "No pin misses a gate."
    lines = [f"{'cell':<24} {'pin':<7} {'gate':<11} {'measured':<52} {'limit':<14} cause"]
    for _, row in misses.iterrows():
        lines.append(f"{row['cell']:<24} {row['pin']:<7} {row['gate']:<11} "
                     f"{row['figure']:<52} {row['limit']:<14} {row['cause']}")
    return "\n".join(lines)


def yosys_body(proofs, corner_name):
    path = proofs / "yosys_map.txt"
    try:
        yosys_map.read_report(path, corner_name)
    except yosys_map.YosysMapError as error:
        raise ReportError(str(error)) from None
    return path.read_text().strip()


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
    return _table(frame, ["cell", "c2p", "rail", "rail_v", "pad_v", "current_na",
                          "limit_na", "resistor_kohm", "passes"])


def search_body(ac):
    """The reference ramp search of each core pin-state, from its point rows."""
    # a pad always carries a diode time constant, a core pin never
    points = ac[(ac["kind"] == "point") & ac["diode_tau_ns"].isna()]
    if points.empty:
        return "no core pin-state at this corner"
    table = points.groupby(["cell", "pin", "state"], sort=True).first().reset_index()
    table["settled"] = ["not run" if np.isnan(change) else
                        "yes" if change < ac_reference.SETTLE_PCT else "no"
                        for change in table["ramp_change_pct"]]
    table["doublings"] = ["" if np.isnan(count) else f"{count:.0f}"
                          for count in table["doublings"]]
    return _table(table, ["cell", "pin", "state", "ramp_kind", "slew_ns", "doublings",
                          "ramp_change_pct", "settled"])


def build_report(corner_name, record_dir=None, proof_dir=None):
    folder  = Path(record_dir or kit.record_dir()) / corner_name
    proofs  = Path(proof_dir or kit.proof_dir()) / corner_name
    if not (folder / "ramps.csv").is_file():
        raise ReportError(f"ramp record missing: {folder / 'ramps.csv'}")
    try:
        summary, ramps, _ = records.check_records(folder, corner_name)
    except records.RecordError as error:
        raise ReportError(str(error)) from None
    ramps   = numbers(ramps, ["slew_ns", "capacitance_ff", "static_ff", "miller_ff",
                              "points"], "ramp record")
    ac      = ramp_kinds(numbers(_read(proofs / "ac_check.csv", ".ac check record"),
                      ["bias_pct", "gain", "ac_ff", "ac_repaired_ff", "ramp_ff",
                       "error_ff", "error_pct", "slew_ns", "diode_tau_ns",
                       "ramp_over_tau", "doublings", "ramp_change_pct",
                       "continued_points"],
                      ".ac check record",
                      blank=("bias_pct", "gain", "ac_ff", "ac_repaired_ff", "ramp_ff",
                             "error_ff", "error_pct", "diode_tau_ns", "ramp_over_tau",
                             "doublings", "ramp_change_pct")))
    ac["continued"] = ac["continued_points"].astype(int)
    medians = numbers(_read(proofs / "kit_median.csv", "kit median record"),
                      ["values", "cells", "median_abs_error_pct", "median_error_pct",
                       "limit_pct"], "kit median record")
    values  = numbers(_read(proofs / "kit_values.csv", "kit comparison record"),
                      ["measured_ff", "shipped_ff", "error_pct"], "kit comparison record")
    gate_rows = _read(proofs / "gates.csv", "gates record")
    misses  = _read(proofs / "misses.csv", "miss record", allow_empty=True)
    try:
        written = records.written_cells(gate_rows)
    except records.RecordError as error:
        raise ReportError(str(error)) from None

    hashes = " ".join(sorted(set(" ".join(summary["deck_hash"].astype(str)).split())))
    sections = [f"clampcap report, corner {corner_name}\n"
                f"generated by clampcap.verdict.report from the records and proofs of "
                f"`make library CORNER={corner_name}`\n"
                f"decks: {hashes}\n"
                f"The deck hashes are the first 16 hex digits of each ramp deck's cache "
                f"key: the SHA-256 of the deck text, of every file it loads, of PDK_ROOT "
                f"and of the ngspice version. Equal hashes mean equal runs.\n"]

    ramps = ramps.sort_values(["cell", "pin", "state", "slew_ns", "edge"])
    sections.append(section(1, "Window capacitance per slew",
        "The table below gives each ramp's window capacitance with its static and "
        "Miller parts (fF). miller_note says whether the window charge was split at "
        "the first stage's 50 % crossing (split), or why not: t50 after window, no "
        "crossing where the stage is held, no stage on a pad pin. points is the count "
        "of ngspice time points of the run that holds the ramp.",
        _table(ramps, ["cell", "pin", "state", "slew_ns", "edge", "capacitance_ff",
                       "static_ff", "miller_ff", "miller_note", "points"])))
    sections.append(section(2, "Written values",
        "The table below gives the written mean, range and capacitance of each pin (fF).",
        _table(summary, ["cell", "pin", "pin_class", "rise_capacitance_ff",
                         "fall_capacitance_ff", "rise_min_ff", "rise_max_ff",
                         "fall_min_ff", "fall_max_ff", "capacitance_ff"])))
    sections.append(section(3, ".ac admittance check",
        "The table below compares the .ac capacitance at 1 MHz with the ramp at three "
        "bias points and over the window; the limit is the specification's 5 % or "
        "10 fF. gain is the first stage's small-signal gain d v(stage) / d v(pin) at "
        "the bias point, from a .dc sweep; a bias point is used only where its "
        "magnitude is under 0.5; a blank gain on a point row means the pin has no first "
        "stage (the pad of sg13g2_IOPadTriOut16mA), so every mid-knot position is "
        "allowed. ac_ff runs the kit's own diode cards; "
        "ac_repaired_ff runs the same deck with the antenna repair, so the two "
        "differ by what the repair moves. ramp_kind names the ramp of each row, "
        "slew_ns its slew and ramp_over_tau its length over the largest diode time "
        "constant at the corner's temperature: index is the slowest slew of the "
        "kit's index; reference is a slower ramp that the points fit where the "
        "index ramp is under twenty time constants, the index slew doubled until it "
        "is not, whose figures are never written. On a core pin the points fit the "
        "slowest index slew doubled until one more doubling moves the fitted dQ/dV at "
        "every point and edge by less than 2 %, at most five doublings; the second "
        "table gives that search, and a pin-state that does not settle misses. A "
        "window row always compares the written value at the slowest index slew; "
        "continued counts its .ac points, over the kit and the repaired deck, that "
        "started from the .dc continuation at their bias: those in the first stage's "
        "band, or all 81 of a deck that needed ngspice's fallback.",
        _table(ac, ["cell", "pin", "state", "kind", "edge", "bias_pct", "gain", "ac_ff",
                    "ac_repaired_ff", "ramp_kind", "slew_ns", "ramp_over_tau",
                    "ramp_ff", "error_ff", "error_pct", "continued", "passes"])
        + "\n\n" + search_body(ac)))
    sections.append(section(4, "Kit median",
        "The first table gives each written value against the shipped one; the second "
        "the median of the absolute error over every measured value of a pin class.",
        _table(values, ["cell", "pin", "figure", "measured_ff", "shipped_ff", "error_pct"])
        + "\n\n" + _table(medians, ["pin_class", "netlist", "values", "cells",
                                    "median_abs_error_pct", "median_error_pct",
                                    "limit_pct", "passes"])))
    sections.append(section(5, "Path check",
        "The table below gives sg13g2_buf_1's delay into each core pin in OpenSTA's min "
        "and max analysis against ngspice, with the driver's own error on an ideal "
        "load of the value OpenSTA used; the limit is the specification's 10 %.",
        path_body(proofs, summary)))
    sections.append(section(6, "Gates and written library",
        "The table below gives each gate per pin; a cell is written only where every "
        "pin passes every gate.",
        _table(gate_rows, ["cell", "pin", "gate", "passes", "figure", "limit"])
        + f"\n\nwritten cells: {', '.join(written) if written else 'none'}"))
    sections.append(section(7, "Misses",
        "The lines below give each gate that a pin misses, with its measured error, "
        "the limit and the cause that the design review names. Each missing pin "
        "leaves its cell out of the written library and stands on signoff/pending.",
        miss_lines(misses)))
    sections.append(section(8, "Yosys map",
        "The lines below are the Yosys map result on the written library.",
        yosys_body(proofs, corner_name)))
    sections.append(section(9, "Three-state check",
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
