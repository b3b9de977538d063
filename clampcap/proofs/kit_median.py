# ------------------------------------------------------------------------------
# kit_median.py              measured pin loads against the shipped library
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pandas as pd

from clampcap.liberty import reader
from clampcap.method import command_line, kit
from clampcap.method import manifest, records
from clampcap.method.records import read_frame

# limits of the specification, median error per pin class
LIMIT_PLAIN_PCT     = 25.0
LIMIT_EXTRACTED_PCT = 10.0

STAGE       = "kit_median"
VALUES_NAME = "kit_values.csv"
MEDIAN_NAME = "kit_median.csv"

# written figure       summary column          kit column
FIGURES = (
    ("capacitance",      "capacitance_ff",       "capacitance"),
    ("rise_capacitance", "rise_capacitance_ff",  "rise"),
    ("fall_capacitance", "fall_capacitance_ff",  "fall"),
    ("rise_range_min",   "rise_min_ff",          "rise_min"),
    ("rise_range_max",   "rise_max_ff",          "rise_max"),
    ("fall_range_min",   "fall_min_ff",          "fall_min"),
    ("fall_range_max",   "fall_max_ff",          "fall_max"),
)


class KitMedianError(RuntimeError):
    pass


# ---- per value ---------------------------------------------------------------

def compare(summary, shipped, netlist="plain"):
    """One row a written value against the shipped one."""
    if summary.empty:
        raise KitMedianError("no measured pin to compare")
    needs = ("corner", "cell", "pin", "pin_class") + tuple(f[1] for f in FIGURES)
    missing = [c for c in needs if c not in summary.columns]
    if missing:
        raise KitMedianError(f"summary record lacks column {', '.join(missing)}")
    rows = []
    for _, pin in summary.iterrows():
        match = shipped[(shipped["cell"] == pin["cell"]) & (shipped["pin"] == pin["pin"])]
        if len(match) != 1:
            raise KitMedianError(f"{pin['cell']}/{pin['pin']}: {len(match)} shipped pins")
        kit_row = match.iloc[0]
        for figure, ours, theirs in FIGURES:
            measured, reference = float(pin[ours]), float(kit_row[theirs])
            if not np.isfinite(measured) or not np.isfinite(reference) or reference <= 0:
                raise KitMedianError(f"{pin['cell']}/{pin['pin']} {figure}: "
                                     f"measured {measured}, shipped {reference}")
            rows.append(dict(corner=pin["corner"], cell=pin["cell"], pin=pin["pin"],
                             pin_class=pin["pin_class"], figure=figure, netlist=netlist,
                             measured_ff=measured, shipped_ff=reference,
                             error_pct=100.0 * (measured - reference) / reference))
    return pd.DataFrame(rows)


# ---- per class ---------------------------------------------------------------

def class_medians(values):
    """Median of the absolute error over every measured value of a class."""
    if values.empty:
        raise KitMedianError("no value to take a median of")
    rows = []
    for (corner_name, pin_class, netlist), frame in values.groupby(
            ["corner", "pin_class", "netlist"], sort=True):
        limit = LIMIT_EXTRACTED_PCT if netlist == "extracted" else LIMIT_PLAIN_PCT
        median = float(np.median(np.abs(frame["error_pct"])))
        rows.append(dict(corner=corner_name, pin_class=pin_class, netlist=netlist,
                         values=len(frame), cells=frame["cell"].nunique(),
                         median_abs_error_pct=median,
                         median_error_pct=float(np.median(frame["error_pct"])),
                         worst_error_pct=float(frame["error_pct"].iloc[
                             np.argmax(np.abs(frame["error_pct"].to_numpy()))]),
                         limit_pct=limit, passes=bool(median <= limit)))
    return pd.DataFrame(rows)


# ---- plan --------------------------------------------------------------------

def plan(selection):
    """Rows the proof writes for the selected pins: (record, key columns, keys)."""
    pins = selection[["cell", "pin"]].drop_duplicates().itertuples(index=False)
    values = [(cell, pin, figure) for cell, pin in pins for figure, _, _ in FIGURES]
    classes = [(pin_class,) for pin_class in sorted(set(selection["pin_class"]))]
    return [(VALUES_NAME, ("cell", "pin", "figure"), values),
            (MEDIAN_NAME, ("pin_class",), classes)]


# ---- histograms --------------------------------------------------------------

def histograms(values, folder):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    paths = []
    for (corner_name, pin_class), frame in values.groupby(["corner", "pin_class"]):
        figure, axes = plt.subplots(figsize=(6, 3.5))
        axes.hist(frame["error_pct"], bins=np.arange(-100, 101, 5), color="tab:blue")
        limit = LIMIT_EXTRACTED_PCT if (frame["netlist"] == "extracted").all() \
            else LIMIT_PLAIN_PCT
        for edge in (-limit, limit):
            axes.axvline(edge, color="tab:red", linestyle="--")
        median = float(np.median(np.abs(frame["error_pct"])))
        axes.set_xlabel("error against the shipped value (%); dashed: the limit")
        axes.set_ylabel("values")
        axes.set_title(f"{pin_class}, {corner_name}, {len(frame)} values, "
                       f"median |error| {median:.1f} %")
        figure.tight_layout()
        path = Path(folder) / f"kit_median_{pin_class.replace(' ', '_')}.png"
        figure.savefig(path, dpi=90)
        plt.close(figure)
        paths.append(path)
    return paths


def check_out_folder(folder):
    try:
        return command_line.writable_folder(folder)
    except kit.KitError as error:
        raise KitMedianError(str(error)) from None


def kit_median(corner_name, summary_path, out_dir=None, netlist="plain"):
    kit.corner(corner_name)
    folder = check_out_folder(Path(out_dir or kit.proof_dir()) / corner_name)
    summary, _ = read_frame(summary_path, "summary record", KitMedianError)
    if "corner" not in summary.columns:
        raise KitMedianError(f"summary record {summary_path} lacks column corner")
    summary = summary[summary["corner"] == corner_name]
    library = kit.io_liberty(corner_name)
    if not library.is_file():
        raise KitMedianError(f"shipped library {library} not found")
    try:
        shipped = reader.pin_capacitance(library)
    except reader.LibertyError as error:
        raise KitMedianError(str(error)) from None
    values = compare(summary, shipped, netlist)
    medians = class_medians(values)
    read = [] if isinstance(summary_path, pd.DataFrame) else \
        [records.stage_manifest(Path(summary_path).parent, error=KitMedianError)]
    try:
        folder.mkdir(parents=True, exist_ok=True)
        histograms(values, folder)
        manifest.write_stage(folder, STAGE, {VALUES_NAME: values, MEDIAN_NAME: medians},
                             inputs=read)
    except OSError as error:
        raise KitMedianError(f"{folder} cannot be written: {error.strerror}") from None
    return values, medians


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = command_line.Parser(prog="python3 -m clampcap.proofs.kit_median",
                                 description="kit median per pin class")
    command_line.add_corner(parser)
    command_line.add_records(parser)
    command_line.add_proofs(parser)
    args = command_line.parse(parser, argv, "kit_median")
    if args is None:
        return 1
    summary = args.records / args.corner.name / "summary.csv"
    try:
        values, medians = kit_median(args.corner.name, summary, args.proofs)
    except (KitMedianError, kit.KitError, OSError) as error:
        print(f"kit_median: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    over = [row.pin_class for row in medians.itertuples() if not row.passes]
    print(f"kit_median: {len(values)} values in {len(medians)} pin classes, "
          f"{len(over)} over the limit" + (f" ({', '.join(over)})" if over else "")
          + f"; records kit_values.csv and kit_median.csv in "
          f"{args.proofs / args.corner.name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
