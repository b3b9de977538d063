# ------------------------------------------------------------------------------
# kit_header.py              kit Liberty header of a corner, checked
# ------------------------------------------------------------------------------

from dataclasses import dataclass
from pathlib import Path

from clampcap.liberty import reader
from clampcap.method import kit

TYPICAL_CORNER = "typ_1p2V_3p3V_25C"
DIGITS         = 6

# supply of each input_voltage and output_voltage group
GROUP_SUPPLY   = {"pad": "iovdd", "core": "vdd"}


class KitHeaderError(kit.KitError):
    pass


@dataclass(frozen=True)
class KitHeader:
    path:    Path                    # kit Liberty read
    shipped: bool                    # the kit ships this corner's Liberty
    items:   list                    # (item, value) at the corner
    groups:  list                    # (group, args, [(item, value)]) at the corner
    default: object                  # default_operating_conditions


def number(value):
    return f"{value:.{DIGITS}g}"


# ---- kit Liberty -------------------------------------------------------------

def resolve_corner(corner):
    if isinstance(corner, kit.Corner):
        return corner
    return kit.corner(corner)


def shipped(corner):
    return kit.io_liberty(corner.name).is_file()


def liberty_path(corner):
    # a corner the kit does not ship reads the typical library
    name = corner.name if shipped(corner) else TYPICAL_CORNER
    path = Path(kit.io_liberty(name))
    if not path.is_file():
        raise KitHeaderError(f"kit Liberty {path} not found")
    return path


def _checked(call, *arguments):
    try:
        return call(*arguments)
    except reader.LibertyError as error:
        raise KitHeaderError(str(error)) from None


# ---- checks ------------------------------------------------------------------

def default_conditions(header, path):
    name  = header.conditions
    names = {reader.name(args[0]) for group, args, _ in header.groups
             if group == "operating_conditions"}
    if name is None or reader.name(name) not in names:
        raise KitHeaderError(f"kit Liberty {path}: default_operating_conditions "
                             f"{name} names no operating_conditions group")
    return name


def supply_values(header, path):
    """voltage_map of the header by supply; each supply pin must stand."""
    values = {}
    for item, value in header.items:
        if item != "voltage_map":
            continue
        try:
            values[reader.name(value[0])] = float(value[1])
        except (TypeError, ValueError, IndexError):
            raise KitHeaderError(f"kit Liberty {path}: voltage_map {value} is "
                                 "not a supply and a number") from None
    absent = [name for name in kit.SUPPLY_PINS if name not in values]
    if absent:
        raise KitHeaderError(f"kit Liberty {path} has no voltage_map for "
                             f"{', '.join(absent)}")
    return values


def nominal_values(header, path):
    values = {}
    for item, value in header.items:
        if item not in reader.NOMINAL_ITEMS:
            continue
        try:
            values[item] = float(value)
        except (TypeError, ValueError):
            raise KitHeaderError(f"kit Liberty {path}: {item} {value!r} is not "
                                 "a number") from None
    return values


# ---- corners the kit does not ship -------------------------------------------

def corner_supply(corner):
    return {"vdd": corner.vdd, "iovdd": corner.iovdd}


def corner_groups(groups, typical_supply, corner):
    # the typical groups at the corner's supplies
    supply = corner_supply(corner)
    result = []
    for name, args, items in groups:
        if name == "operating_conditions":
            continue
        rail = GROUP_SUPPLY.get(reader.name(args[0]))
        if rail is None:
            raise KitHeaderError(f"{name} ({args[0]}) has no known supply")
        moved = []
        for key, value in items:
            try:
                level = float(value)
            except (TypeError, ValueError):
                raise KitHeaderError(f"{name} ({args[0]}) {key} {value!r} is not "
                                     "a number") from None
            if level == 0.0:
                moved.append((key, value))
            elif level == typical_supply[rail]:
                moved.append((key, number(supply[rail])))
            else:
                raise KitHeaderError(f"{name} ({args[0]}) {key} {value} is "
                                     f"neither 0 nor {rail}")
        result.append((name, args, moved))
    return result


def corner_items(items, corner):
    supply = corner_supply(corner)
    moved  = []
    for name, value in items:
        if name == "nom_temperature":
            value = number(corner.temp)
        elif name == "nom_voltage":
            value = number(corner.vdd)
        elif name == "voltage_map" and reader.name(value[0]) in supply:
            value = [value[0], number(supply[reader.name(value[0])])]
        moved.append((name, value))
    return moved


# ---- header of a corner ------------------------------------------------------
# Characterisation and the proofs read it before any deck runs, so a kit
# Liberty that the writer would refuse stops them at once.

def read(corner):
    """The checked header of the corner's kit Liberty, as the writer writes it."""
    corner = resolve_corner(corner)
    path   = liberty_path(corner)
    header = _checked(reader.header, path)
    _checked(reader.thresholds, path)
    _checked(reader.time_scale, reader.read(path), path)
    nominal_values(header, path)
    supply = supply_values(header, path)
    if shipped(corner):
        return KitHeader(path, True, header.items, header.groups,
                         default_conditions(header, path))

    typical    = dict(next(g[2] for g in header.groups if g[0] == "operating_conditions"))
    process    = typical.get("process", dict(header.items).get("nom_process"))
    conditions = [("process",     process),
                  ("temperature", number(corner.temp)),
                  ("voltage",     number(corner.vdd))]
    groups     = [("operating_conditions", [corner.name], conditions)] \
                 + corner_groups(header.groups, supply, corner)
    return KitHeader(path, False, corner_items(header.items, corner), groups,
                     corner.name)
