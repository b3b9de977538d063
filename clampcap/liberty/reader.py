# ------------------------------------------------------------------------------
# reader.py                  the one reader of Liberty files
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd
from liberty.parser import parse_liberty
from liberty.types import EscapedString

FEMTOFARAD           = 1e-15
FARAD                = {"ff": 1e-15, "pf": 1e-12}
TIME_UNITS_NS        = {"ps": 1e-3, "ns": 1.0, "us": 1e3}
TRANSITION_VARIABLES = ("input_net_transition", "input_transition_time")
DIRECTIONS           = ("input", "output", "inout")

# ---- header items ------------------------------------------------------------

UNIT_ITEMS      = ("delay_model", "time_unit", "voltage_unit", "current_unit",
                   "capacitive_load_unit", "pulling_resistance_unit",
                   "leakage_power_unit")
THRESHOLD_ITEMS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                   "output_threshold_pct_rise", "output_threshold_pct_fall",
                   "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                   "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall",
                   "slew_derate_from_library")
NOMINAL_ITEMS   = ("nom_process", "nom_temperature", "nom_voltage")
HEADER_ITEMS    = UNIT_ITEMS + THRESHOLD_ITEMS + NOMINAL_ITEMS + ("voltage_map",)
HEADER_GROUPS   = ("operating_conditions", "input_voltage", "output_voltage")

PIN_COLUMNS     = ("cell", "pin", "capacitance", "rise", "fall",
                   "rise_min", "rise_max", "fall_min", "fall_max")

_libraries = {}


class LibertyError(RuntimeError):
    pass


# ---- files and names ---------------------------------------------------------

def name(value):
    """A Liberty name or string as plain text."""
    if isinstance(value, EscapedString):
        return value.value
    return str(value).strip().strip('"')


def parse_text(text, where):
    """A parsed group of Liberty text; where names it in the error."""
    try:
        return parse_liberty(text)
    except Exception as error:
        raise LibertyError(f"{where} does not parse: {error}") from None


def read(path):
    """The library group of a Liberty file, parsed once per file state."""
    path = Path(path)
    try:
        status = path.stat()
        key    = (str(path.resolve()), status.st_mtime_ns, status.st_size)
        if key in _libraries:
            return _libraries[key]
        text = path.read_text()
    except FileNotFoundError:
        raise LibertyError(f"Liberty {path} not found") from None
    except (OSError, UnicodeDecodeError) as error:
        raise LibertyError(f"Liberty {path} does not read: {error}") from None
    library = parse_text(text, f"Liberty {path}")
    if library.group_name != "library":
        raise LibertyError(f"Liberty {path} holds no library group")
    _libraries[key] = library
    return library


def cell_group(library, cell, where):
    cells = [group for group in library.get_groups("cell")
             if group.args and name(group.args[0]) == cell]
    if not cells:
        raise LibertyError(f"cell {cell} not in {where}")
    if len(cells) > 1:
        raise LibertyError(f"cell {cell} appears {len(cells)} times in {where}")
    return cells[0]


def cell_names(path):
    """Names of every cell group of a Liberty file, in file order."""
    return [name(group.args[0]) for group in read(path).get_groups("cell") if group.args]


def sequential_cells(path):
    """Cells of a Liberty file that hold an ff group."""
    return {name(group.args[0]) for group in read(path).get_groups("cell")
            if group.args and group.get_groups("ff")}


def cell_pins(path, cell):
    """Signal pins of one cell, as (name, direction)."""
    pins = []
    for pin in cell_group(read(path), cell, path).get_groups("pin"):
        direction = name(pin.get_attribute("direction"))
        if direction not in DIRECTIONS:
            raise LibertyError(f"{cell}/{name(pin.args[0])} in {path} has "
                               f"direction {direction}")
        pins.append((name(pin.args[0]), direction))
    return pins


# ---- header ------------------------------------------------------------------

def single(library, item, where):
    """The one value of a header item; none or two fail."""
    values = library.get_attributes(item)
    if len(values) != 1:
        raise LibertyError(f"{where} header holds {len(values)} {item} items, "
                           "expected one")
    return values[0]


def thresholds(path):
    """Every threshold item of the header, in percent."""
    library, values = read(path), {}
    for item in THRESHOLD_ITEMS:
        value = single(library, item, path)
        try:
            values[item] = float(value)
        except (TypeError, ValueError):
            raise LibertyError(f"{path}: {item} {value!r} is not a number") from None
    return values


def load_unit(library, where):
    """capacitive_load_unit as (count, ff or pf)."""
    value = single(library, "capacitive_load_unit", where)
    try:
        count, suffix = value
        count  = float(count)
        suffix = name(suffix).lower()
    except (TypeError, ValueError):
        raise LibertyError(f"{where}: capacitive_load_unit {value} is garbled") from None
    if suffix not in FARAD or not count > 0:
        raise LibertyError(f"{where}: capacitive_load_unit {value} is not "
                           "a positive count of ff or pf")
    return count, suffix


def time_scale(library, where):
    """Nanoseconds in one time_unit."""
    unit  = name(single(library, "time_unit", where))
    match = re.fullmatch(r"\s*(\d+(?:\.\d*)?)\s*(ps|ns|us)\s*", unit)
    if match is None:
        raise LibertyError(f"{where} has an unreadable time_unit {unit!r}")
    return float(match.group(1)) * TIME_UNITS_NS[match.group(2)]


def voltage_map(library):
    return {name(value[0]): float(value[1])
            for value in library.get_attributes("voltage_map")}


@dataclass(frozen=True)
class Header:
    items:      list                 # (item, value) in file order
    groups:     list                 # (group, args, [(item, value)])
    conditions: object               # default_operating_conditions


def header(path):
    """Header items, groups and default conditions of a library."""
    library = read(path)
    found   = {attribute.name for attribute in library.attributes}
    missing = [item for item in HEADER_ITEMS if item not in found]
    if missing:
        raise LibertyError(f"kit Liberty {path} lacks {', '.join(missing)}")
    load_unit(library, path)
    items  = [(attribute.name, attribute.value) for attribute in library.attributes
              if attribute.name in HEADER_ITEMS]
    groups = [(group.group_name, list(group.args),
               [(attribute.name, attribute.value) for attribute in group.attributes])
              for group in library.groups if group.group_name in HEADER_GROUPS]
    if not any(group[0] == "operating_conditions" for group in groups):
        raise LibertyError(f"kit Liberty {path} lacks operating_conditions")
    return Header(items, groups, library.get_attribute("default_operating_conditions"))


# ---- slew index --------------------------------------------------------------

def _templates(library):
    return {name(group.args[0]): group for group in library.get_groups("lu_table_template")
            if group.args}


def _index(table, number, where):
    try:
        index = table.get_array(f"index_{number}").ravel()
    except Exception as error:
        raise LibertyError(f"{where}: unreadable index_{number}: {error}") from None
    if index.size == 0 or not np.all(np.isfinite(index)):
        raise LibertyError(f"{where}: index_{number} is empty or not finite")
    return index


def slew_index(path, cell, pin):
    """Sorted input transition breakpoints (ns) of the arcs from pin."""
    library   = read(path)
    scale     = time_scale(library, path)
    templates = _templates(library)
    group     = cell_group(library, cell, path)

    pins = {name(argument) for pin_group in group.get_groups("pin")
            for argument in pin_group.args}
    if pin not in pins:
        raise LibertyError(f"pin {pin} not in cell {cell} of {path}")

    breakpoints, arcs = [], 0
    for pin_group in group.get_groups("pin"):
        to_pin = ",".join(name(argument) for argument in pin_group.args)
        for timing in pin_group.get_groups("timing"):
            related = timing.get("related_pin")
            if related is None or pin not in name(related).split():
                continue
            arcs += 1
            for table in timing.groups:
                if not table.args:
                    continue
                template_name = name(table.args[0])
                where = (f"{path}: cell {cell}, arc {pin} to {to_pin}, "
                         f"{table.group_name} ({template_name})")
                if template_name == "scalar":
                    continue
                if template_name not in templates:
                    raise LibertyError(f"{where}: template not defined")
                template = templates[template_name]
                for number in (1, 2, 3):
                    variable = template.get(f"variable_{number}")
                    if variable is None or name(variable) not in TRANSITION_VARIABLES:
                        continue
                    if table.get(f"index_{number}") is None:
                        raise LibertyError(f"{where}: index_{number} missing "
                                           f"({name(variable)})")
                    breakpoints.append(_index(table, number, where))

    if arcs == 0:
        raise LibertyError(f"no timing arc of cell {cell} has related_pin {pin} in {path}")
    if not breakpoints:
        raise LibertyError(f"no input transition index on the arcs from {pin} "
                           f"of cell {cell} in {path}")
    return np.unique(np.concatenate(breakpoints)) * scale


# ---- pin loads ---------------------------------------------------------------

def pin_capacitance(path):
    """Loads (fF) of every pin that states one: capacitance, rise, fall, ranges."""
    library = read(path)
    count, suffix = load_unit(library, path)
    to_femtofarad = count * FARAD[suffix] / FEMTOFARAD

    def load(pin, item, position=None):
        value = pin.get_attribute(item)
        if value is None:
            return math.nan
        if position is not None:
            value = value[position]
        return float(value) * to_femtofarad

    rows = []
    for cell in library.get_groups("cell"):
        for pin in cell.get_groups("pin"):
            if all(pin.get_attribute(item) is None for item in
                   ("capacitance", "rise_capacitance", "fall_capacitance")):
                continue
            rows.append({"cell":        name(cell.args[0]),
                         "pin":         name(pin.args[0]),
                         "capacitance": load(pin, "capacitance"),
                         "rise":        load(pin, "rise_capacitance"),
                         "fall":        load(pin, "fall_capacitance"),
                         "rise_min":    load(pin, "rise_capacitance_range", 0),
                         "rise_max":    load(pin, "rise_capacitance_range", 1),
                         "fall_min":    load(pin, "fall_capacitance_range", 0),
                         "fall_max":    load(pin, "fall_capacitance_range", 1)})
    return pd.DataFrame(rows, columns=list(PIN_COLUMNS))
