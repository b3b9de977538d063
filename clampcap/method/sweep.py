# ------------------------------------------------------------------------------
# sweep.py                   slew sweep, ranges and written values
# ------------------------------------------------------------------------------

import numpy as np
import pandas as pd

from clampcap.liberty import reader
from clampcap.method import kit

SLEW_COUNT     = 5
EDGES          = ("rise", "fall")
RECORD_COLUMNS = ("state", "slew_ns", "edge", "capacitance_ff")
MEAN_ROUNDING  = 1e-12     # relative, mean against its own range


class SweepError(ValueError):
    pass


# ---- slews of a pin ----------------------------------------------------------

def pin_slews(pin, corner, count=SLEW_COUNT):
    """count slews (ns) spread over the kit index of the pin's arcs at the corner.

    A pin with no kit arc of its own names in slew_index the pin whose arcs
    give its index.
    """
    cell, source = pin.index_source
    try:
        index = reader.slew_index(kit.io_liberty(corner.name), cell, source)
    except reader.LibertyError as error:
        raise SweepError(str(error)) from None
    return [float(slew) for slew in slew_sweep(index, count)]


def slew_thresholds(corner):
    """The kit's slew thresholds (%) at the corner, equal for rise and fall."""
    try:
        values = reader.thresholds(kit.io_liberty(corner.name))
    except reader.LibertyError as error:
        raise SweepError(str(error)) from None
    lower, upper = (values["slew_lower_threshold_pct_rise"],
                    values["slew_upper_threshold_pct_rise"])
    if (lower, upper) != (values["slew_lower_threshold_pct_fall"],
                          values["slew_upper_threshold_pct_fall"]):
        raise SweepError("rise and fall slew thresholds differ")
    if values["slew_derate_from_library"] != 1.0:
        raise SweepError("slew_derate_from_library is not 1")
    return lower, upper


def slew_sweep(index, count=5):
    """count slews (ns), log-spaced from the least to the greatest breakpoint."""
    try:
        index = np.asarray(index, dtype=float).ravel()
    except (TypeError, ValueError) as error:
        raise SweepError(f"slew index is not numeric: {error}") from None
    if index.size == 0 or not np.all(np.isfinite(index)):
        raise SweepError("slew index is empty or not finite")
    if not index.min() > 0:
        raise SweepError(f"slew index holds a slew of {index.min()} ns, not positive")
    if not isinstance(count, (int, np.integer)) or count < 2:
        raise SweepError(f"slew count must be an integer of at least 2, got {count!r}")
    least, greatest = float(index.min()), float(index.max())
    if not greatest > least:
        raise SweepError(f"slew index spans one value ({least} ns), no range to sweep")
    slews = np.geomspace(least, greatest, count)
    slews[0], slews[-1] = least, greatest
    return slews


# ---- ranges and written values -----------------------------------------------

def _edge_summary(values, edge):
    least, greatest = float(values.min()), float(values.max())
    mean  = float(values.mean())
    slack = MEAN_ROUNDING * max(abs(least), abs(greatest))
    if not least - slack <= mean <= greatest + slack:
        raise SweepError(f"{edge} mean {mean} fF lies outside its range "
                         f"{least} to {greatest} fF")
    # rounding of the mean may step one ulp past the range
    return min(max(mean, least), greatest), least, greatest


def summarise(records):
    """Written capacitance, ranges and counts from one row per run (fF)."""
    if not isinstance(records, pd.DataFrame):
        raise SweepError(f"records must be a DataFrame, got {type(records).__name__}")
    missing = [column for column in RECORD_COLUMNS if column not in records.columns]
    if missing:
        raise SweepError(f"records lack column {', '.join(missing)}")

    # a blank as 'nan'; astype(str) leaves it NaN
    edges   = records["edge"].map(str)
    unknown = sorted(set(edges) - set(EDGES))
    if unknown:
        raise SweepError(f"records hold unknown edge {', '.join(unknown)}")
    try:
        values = pd.to_numeric(records["capacitance_ff"], errors="raise")
        slews  = pd.to_numeric(records["slew_ns"], errors="raise")
    except (TypeError, ValueError) as error:
        raise SweepError(f"records hold a value that is not a number: "
                         f"{error}") from None
    for column, numbers in (("capacitance_ff", values), ("slew_ns", slews)):
        bad = numbers[~np.isfinite(numbers.to_numpy(dtype=float))]
        if len(bad):
            raise SweepError(f"records hold {len(bad)} value(s) of {column} that "
                             f"are NaN or infinite, first at row {bad.index[0]}")
    keys = pd.DataFrame({"state": records["state"].astype(str),
                         "slew_ns": slews, "edge": edges})
    repeated = keys[keys.duplicated()]
    if len(repeated):
        first = repeated.iloc[0]
        raise SweepError(f"records repeat state {first['state']}, slew "
                         f"{first['slew_ns']} ns, edge {first['edge']}")

    summary = {}
    for edge in EDGES:
        selected = values[edges == edge].to_numpy(dtype=float)
        if selected.size == 0:
            raise SweepError(f"records hold no {edge} row")
        mean, least, greatest = _edge_summary(selected, edge)
        summary[f"{edge}_capacitance_ff"] = mean
        summary[f"{edge}_min_ff"]         = least
        summary[f"{edge}_max_ff"]         = greatest
        summary[f"count_{edge}"]          = int(selected.size)
    summary["capacitance_ff"] = max(summary["rise_capacitance_ff"],
                                    summary["fall_capacitance_ff"])
    return summary


def summarise_pins(ramps):
    """One summary row per corner, cell and pin from its ramp rows."""
    rows = []
    for (corner_name, cell, pin_name), frame in ramps.groupby(["corner", "cell", "pin"],
                                                             sort=True):
        values = summarise(frame)
        rows.append(dict(corner=corner_name, cell=cell, pin=pin_name,
                         pin_class=frame["pin_class"].iloc[0],
                         rise_capacitance_ff=values["rise_capacitance_ff"],
                         fall_capacitance_ff=values["fall_capacitance_ff"],
                         rise_min_ff=values["rise_min_ff"], rise_max_ff=values["rise_max_ff"],
                         fall_min_ff=values["fall_min_ff"], fall_max_ff=values["fall_max_ff"],
                         capacitance_ff=values["capacitance_ff"],
                         deck_hash=" ".join(sorted(set(frame["deck_hash"])))))
    return pd.DataFrame(rows)
