# ------------------------------------------------------------------------------
# records.py                 record reader and summary consistency check
# ------------------------------------------------------------------------------

import sys
from pathlib import Path

import numpy as np
import pandas as pd

from clampcap.method import command_line, kit, manifest, sweep

# hashes stay text, so a hash of digits keeps its leading zeros
TEXT_COLUMNS = {"deck_hash": str, "ramp_hash": str, "ac_hash": str, "state": str}

STAGE           = "characterise"
SELECTION_NAME  = "selection.csv"
RAMPS_NAME      = "ramps.csv"
SUMMARY_NAME    = "summary.csv"
SUMMARY_VALUES  = ("rise_capacitance_ff", "fall_capacitance_ff", "rise_min_ff",
                   "rise_max_ff", "fall_min_ff", "fall_max_ff", "capacitance_ff")
SUMMARY_ROUNDING = 1e-5             # relative, the records' six digits


class RecordError(RuntimeError):
    pass


def read_frame(source, what, error=ValueError):
    """A record as a frame, from a frame or a CSV path; (frame, source name)."""
    if isinstance(source, pd.DataFrame):
        return source, f"{what} frame"
    path = Path(source)
    if not path.is_file():
        raise error(f"{what} {path} not found")
    checked(path, error)
    try:
        frame = pd.read_csv(path, dtype=TEXT_COLUMNS)
    except Exception as exception:
        raise error(f"{what} {path} does not read: {exception}") from None
    return frame, str(path)


def checked(path, error=RecordError):
    """The record's path, once the manifest that lists it matches."""
    try:
        manifest.verify(path)
    except manifest.ManifestError as fault:
        raise error(str(fault)) from None
    return Path(path)


def stage_manifest(folder, stage=STAGE, error=RecordError):
    """A stage's manifest in its folder, checked; its path."""
    try:
        return manifest.verify_stage(folder, stage)
    except manifest.ManifestError as fault:
        raise error(str(fault)) from None


def read_record(path, what, error=RecordError, allow_empty=False):
    """A record from its CSV file, present and, unless allowed, not empty."""
    path = Path(path)
    if not path.is_file():
        raise error(f"{what} missing: {path}")
    frame, _ = read_frame(path, what, error)
    if frame.empty and not allow_empty:
        raise error(f"{what} is empty: {path}")
    return frame


# ---- selection ---------------------------------------------------------------

def selection_frame(corner_name, pins, slews):
    """One row per selected pin and state, with its count of slews."""
    return pd.DataFrame([dict(corner=corner_name, cell=pin.cell, pin=pin.pin,
                              pin_class=pin.pin_class, state=kit.state_label(state),
                              slews=len(slews[pin.key]))
                         for pin in pins for state in pin.states])


def _columns(frame, columns, what):
    missing = [c for c in columns if c not in frame.columns]
    if missing:
        raise RecordError(f"{what} lacks column {', '.join(missing)}")


# ---- consistency -------------------------------------------------------------

def check_records(folder, corner_name):
    """Summary against the selection and the ramps; (summary, ramps, selection).

    Every selected pin has one summary row, every selected state both edges
    in the ramps, and every summary value is what the ramps give.
    """
    folder = Path(folder)
    stage_manifest(folder)
    selection, _ = read_frame(folder / SELECTION_NAME, "selection record", RecordError)
    ramps, _     = read_frame(folder / RAMPS_NAME, "ramp record", RecordError)
    summary, _   = read_frame(folder / SUMMARY_NAME, "summary record", RecordError)
    _columns(selection, ("corner", "cell", "pin", "pin_class", "state", "slews"),
             "selection record")
    _columns(ramps, ("corner", "cell", "pin", "state", "edge", "slew_ns",
                     "capacitance_ff"), "ramp record")
    _columns(summary, ("corner", "cell", "pin", "pin_class") + SUMMARY_VALUES,
             "summary record")
    if selection.empty:
        raise RecordError(f"selection record in {folder} holds no pin")
    for what, frame in (("selection", selection), ("ramp", ramps), ("summary", summary)):
        # a blank as 'nan'; astype(str) leaves it NaN
        corners = set(frame["corner"].map(str))
        if corners - {corner_name}:
            raise RecordError(f"{what} record names corner "
                              f"{', '.join(sorted(corners - {corner_name}))}, "
                              f"not {corner_name}")

    selected = selection[["cell", "pin"]].drop_duplicates()
    wanted = {(c, p) for c, p in selected.itertuples(index=False)}
    for cell, pin in sorted({(c, p) for c, p in
                             summary[["cell", "pin"]].itertuples(index=False)} - wanted):
        raise RecordError(f"{cell}/{pin}: summary row of a pin not selected")
    for cell, pin in sorted({(c, p) for c, p in
                             ramps[["cell", "pin"]].itertuples(index=False)} - wanted):
        raise RecordError(f"{cell}/{pin}: ramp rows of a pin not selected")

    for cell, pin in sorted(wanted):
        where = f"{cell}/{pin}"
        rows = summary[(summary["cell"] == cell) & (summary["pin"] == pin)]
        if len(rows) != 1:
            raise RecordError(f"{where}: {len(rows)} summary rows, one expected")
        own = ramps[(ramps["cell"] == cell) & (ramps["pin"] == pin)]
        chosen = selection[(selection["cell"] == cell) & (selection["pin"] == pin)]
        for state, slews in chosen[["state", "slews"]].itertuples(index=False):
            for edge in ("rise", "fall"):
                count = int(((own["state"] == state) & (own["edge"] == edge)).sum())
                if count != int(slews):
                    raise RecordError(f"{where}: {count} {edge} ramps in state {state}, "
                                      f"the selection has {slews} slews")
        states = set(own["state"]) - set(chosen["state"])
        if states:
            raise RecordError(f"{where}: ramps of a state not selected "
                              f"({', '.join(sorted(states))})")
        row = rows.iloc[0]
        try:
            expected = sweep.summarise(own)
        except sweep.SweepError as error:
            raise RecordError(f"{where}: ramp record: {error}") from None
        for column in SUMMARY_VALUES:
            value = pd.to_numeric(pd.Series([row[column]]), errors="coerce").iloc[0]
            if not np.isfinite(value):
                raise RecordError(f"{where}: summary {column} is {row[column]!r}, "
                                  f"not a number")
            if not np.isclose(value, expected[column], rtol=SUMMARY_ROUNDING, atol=0):
                raise RecordError(f"{where}: summary {column} {value:g} fF, the ramps "
                                  f"give {expected[column]:g} fF")
        if row["pin_class"] != chosen["pin_class"].iloc[0]:
            raise RecordError(f"{where}: summary class {row['pin_class']} is not "
                              f"the selected one")
    return summary, ramps, selection


def written_cells(gate_rows):
    """Cells whose every gate row passes, from the gates record."""
    _columns(gate_rows, ("cell", "passes"), "gates record")
    # a blank as 'nan'; astype(str) leaves it NaN
    text = gate_rows["passes"].map(str).str.strip().str.lower()
    if not text.isin(["true", "false"]).all():
        raise RecordError(f"gates record: passes holds {sorted(set(text))}")
    passes = (text == "true").groupby(gate_rows["cell"]).all()
    return sorted(passes[passes].index)


def measured_cells(folder, corner_name):
    summary, _, _ = check_records(folder, corner_name)
    return sorted(set(summary["cell"]))


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = command_line.Parser(prog="python3 -m clampcap.method.records",
                                 description="check the records of one corner")
    command_line.add_corner(parser)
    command_line.add_records(parser)
    parser.add_argument("--cells", action="store_true",
                        help="print the measured cells, one a line")
    args = command_line.parse(parser, argv, "records")
    if args is None:
        return 1
    folder = args.records / args.corner.name
    try:
        cells = measured_cells(folder, args.corner.name)
    except (RecordError, kit.KitError) as error:
        print(f"records: {error}", file=sys.stderr)
        return 1
    if args.cells:
        print("\n".join(cells))
    else:
        print(f"records: {folder} holds {len(cells)} cell(s): {', '.join(cells)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
