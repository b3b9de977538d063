# ------------------------------------------------------------------------------
# sweep.py                   slew sweep, ranges and written values
# ------------------------------------------------------------------------------
#
# Slew sweep and written values of the clampcap architecture, section 5. The
# slews span the input transition index of the kit's own timing tables for
# the pin's arcs (clampcap design review, finding R14); no default range is
# ever used in place of a missing index.

import re
from pathlib import Path

import numpy as np
import pandas as pd
from liberty.parser import parse_liberty
from liberty.types import EscapedString

TRANSITION_VARIABLES = ("input_net_transition", "input_transition_time")
TIME_UNITS_NS        = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
EDGES                = ("rise", "fall")
RECORD_COLUMNS       = ("state", "slew_ns", "edge", "capacitance_ff")
MEAN_ROUNDING        = 1e-12     # relative, mean against its own range

_libraries = {}


class SweepError(ValueError):
    pass


# ---- Liberty reading ---------------------------------------------------------

def _name(value):
    if isinstance(value, EscapedString):
        return value.value
    return str(value).strip().strip('"')


def read_library(liberty_path):
    """Parsed Liberty library, cached per path and file state."""
    path = Path(liberty_path)
    try:
        status = path.stat()
        key    = (str(path.resolve()), status.st_mtime_ns, status.st_size)
        if key in _libraries:
            return _libraries[key]
        text = path.read_text()
    except OSError as error:
        raise SweepError(f"cannot read Liberty {path}: {error}") from None
    try:
        library = parse_liberty(text)
    except Exception as error:
        raise SweepError(f"cannot parse Liberty {path}: {error}") from None
    if library.group_name != "library":
        raise SweepError(f"{path} holds no library group")
    _libraries[key] = library
    return library


def _time_scale(library, path):
    unit = library.get("time_unit")
    if unit is None:
        raise SweepError(f"{path} has no time_unit")
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*", _name(unit))
    if match is None:
        raise SweepError(f"{path} has an unreadable time_unit {_name(unit)!r}")
    return float(match.group(1)) * TIME_UNITS_NS[match.group(2)]


def _templates(library):
    templates = {}
    for group in library.get_groups("lu_table_template"):
        if group.args:
            templates[_name(group.args[0])] = group
    return templates


def _cell(library, cell, path):
    cells = [group for group in library.get_groups("cell")
             if group.args and _name(group.args[0]) == cell]
    if not cells:
        raise SweepError(f"cell {cell} not in {path}")
    if len(cells) > 1:
        raise SweepError(f"cell {cell} appears {len(cells)} times in {path}")
    return cells[0]


def _index(table, number, where):
    try:
        index = table.get_array(f"index_{number}").ravel()
    except Exception as error:
        raise SweepError(f"{where}: unreadable index_{number}: {error}") from None
    if index.size == 0 or not np.all(np.isfinite(index)):
        raise SweepError(f"{where}: index_{number} is empty or not finite")
    return index


# ---- kit slew index ----------------------------------------------------------

def kit_slew_index(liberty_path, cell, pin):
    """Sorted input transition breakpoints (ns) of the arcs from pin."""
    library   = read_library(liberty_path)
    scale     = _time_scale(library, liberty_path)
    templates = _templates(library)
    group     = _cell(library, cell, liberty_path)

    pins = {_name(argument) for pin_group in group.get_groups("pin")
            for argument in pin_group.args}
    if pin not in pins:
        raise SweepError(f"pin {pin} not in cell {cell} of {liberty_path}")

    breakpoints = []
    arcs        = 0
    for pin_group in group.get_groups("pin"):
        to_pin = ",".join(_name(argument) for argument in pin_group.args)
        for timing in pin_group.get_groups("timing"):
            related = timing.get("related_pin")
            if related is None or pin not in _name(related).split():
                continue
            arcs += 1
            for table in timing.groups:
                if not table.args:
                    continue
                template_name = _name(table.args[0])
                where = (f"{liberty_path}: cell {cell}, arc {pin} to {to_pin}, "
                         f"{table.group_name} ({template_name})")
                if template_name == "scalar":
                    continue
                if template_name not in templates:
                    raise SweepError(f"{where}: template not defined")
                template = templates[template_name]
                for number in (1, 2, 3):
                    variable = template.get(f"variable_{number}")
                    if variable is None or _name(variable) not in TRANSITION_VARIABLES:
                        continue
                    if table.get(f"index_{number}") is None:
                        raise SweepError(f"{where}: index_{number} missing "
                                         f"({_name(variable)})")
                    breakpoints.append(_index(table, number, where))

    if arcs == 0:
        raise SweepError(f"no timing arc of cell {cell} has related_pin {pin} "
                         f"in {liberty_path}")
    if not breakpoints:
        raise SweepError(f"no input transition index on the arcs from {pin} "
                         f"of cell {cell} in {liberty_path}")
    return np.unique(np.concatenate(breakpoints)) * scale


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

    edges   = records["edge"].astype(str)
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
