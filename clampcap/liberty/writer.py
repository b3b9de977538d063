# ------------------------------------------------------------------------------
# liberty_writer.py          pad cell Liberty from measurement records
# ------------------------------------------------------------------------------

import math
import re
import sys
from pathlib import Path

from clampcap.liberty import reader
from clampcap.method import command_line, kit, manifest, netlist, records
from clampcap.method.records import read_frame

GENERATOR         = "clampcap.liberty_writer"    # as the committed samples name it
TYPICAL_CORNER    = "typ_1p2V_3p3V_25C"
MODEL_TEMPERATURE = (-40.0, 125.0)
DIGITS            = 6

# supply of each input_voltage and output_voltage group
GROUP_SUPPLY    = {"pad": "iovdd", "core": "vdd"}

# ---- cell items --------------------------------------------------------------
# Every cell of this library is a pad cell that synthesis must leave alone.
# Pin groups come from the project's pin table, never from the kit Liberty.

CELL_ITEMS      = (("pad_cell", "true"), ("dont_touch", "true"), ("dont_use", "true"))
PG_PINS         = (("iovdd", "primary_power"), ("iovss", "primary_ground"),
                   ("vdd",   "primary_power"), ("vss",   "primary_ground"))
RELATED_PINS    = {"pad": ("iovdd", "iovss"), "core": ("vdd", "vss")}
LOADED          = ("input", "inout")

SUMMARY_VALUES  = ("capacitance_ff", "rise_capacitance_ff", "fall_capacitance_ff",
                   "rise_min_ff", "rise_max_ff", "fall_min_ff", "fall_max_ff")
SUMMARY_COLUMNS = ("corner", "cell", "pin") + SUMMARY_VALUES + ("deck_hash",)


class LibertyWriterError(RuntimeError):
    pass


# ---- formatting --------------------------------------------------------------

def number(value):
    return f"{value:.{DIGITS}g}"


def simple(name, value, indent):
    # liberty-parser keeps quoted strings as EscapedString, which prints quoted
    return f"{indent}{name} : {value};"


def complex_item(name, values, indent):
    return f"{indent}{name} ({', '.join(str(v) for v in values)});"


def item(name, value, indent):
    if isinstance(value, list):
        return complex_item(name, value, indent)
    return simple(name, value, indent)


def group_lines(name, args, items, indent):
    lines = [f"{indent}{name} ({', '.join(str(a) for a in args)}) {{"]
    lines += [item(key, value, indent + "  ") for key, value in items]
    lines.append(f"{indent}}}")
    return lines


def comment(lines, indent):
    for line in lines:
        if "*/" in line:
            raise LibertyWriterError(f"comment text holds '*/': {line}")
    body = [f"{indent}/* {lines[0]}"] + [f"{indent}   {line}" for line in lines[1:]]
    body[-1] += " */"
    return body


def shown(path):
    # kit paths relative to PDK_ROOT, so rebuilt files match across machines
    try:
        return f"$PDK_ROOT/{Path(path).relative_to(kit.pdk_root())}"
    except ValueError:
        return str(path)


# ---- kit Liberty -------------------------------------------------------------

def resolve_corner(corner):
    if isinstance(corner, kit.Corner):
        return corner
    try:
        return kit.corner(corner)
    except kit.KitError as error:
        raise LibertyWriterError(str(error)) from None


def shipped(corner):
    return kit.io_liberty(corner.name).is_file()


def kit_liberty_path(corner):
    # a corner the kit does not ship reads the typical library
    name = corner.name if shipped(corner) else TYPICAL_CORNER
    path = Path(kit.io_liberty(name))
    if not path.is_file():
        raise LibertyWriterError(f"kit Liberty {path} not found")
    return path


def kit_library(corner):
    path = kit_liberty_path(corner)
    try:
        return path, reader.read(path)
    except reader.LibertyError as error:
        raise LibertyWriterError(str(error)) from None


def kit_header(corner):
    path = kit_liberty_path(corner)
    try:
        return path, reader.header(path)
    except reader.LibertyError as error:
        raise LibertyWriterError(str(error)) from None


def load_unit(library, source):
    try:
        return reader.load_unit(library, source)
    except reader.LibertyError as error:
        raise LibertyWriterError(str(error)) from None


def capacitance_scale(unit):
    # femtofarad to one capacitive_load_unit
    count, suffix = unit
    return reader.FEMTOFARAD / (count * reader.FARAD[suffix])


# ---- header ------------------------------------------------------------------

def default_conditions(header, path):
    name  = header.conditions
    names = {reader.name(args[0]) for group, args, _ in header.groups
             if group == "operating_conditions"}
    if name is None or reader.name(name) not in names:
        raise LibertyWriterError(f"kit Liberty {path}: default_operating_conditions "
                                 f"{name} names no operating_conditions group")
    return name


def supply_values(header):
    return {reader.name(value[0]): float(value[1])
            for item, value in header.items if item == "voltage_map"}


def corner_supply(corner):
    return {"vdd": corner.vdd, "iovdd": corner.iovdd}


def corner_groups(groups, typical_supply, corner):
    # a corner the kit does not ship: the typical groups at the corner's supplies
    supply = corner_supply(corner)
    result = []
    for name, args, items in groups:
        if name == "operating_conditions":
            continue
        rail = GROUP_SUPPLY.get(reader.name(args[0]))
        if rail is None:
            raise LibertyWriterError(f"{name} ({args[0]}) has no known supply")
        moved = []
        for key, value in items:
            if float(value) == 0.0:
                moved.append((key, value))
            elif float(value) == typical_supply[rail]:
                moved.append((key, number(supply[rail])))
            else:
                raise LibertyWriterError(f"{name} ({args[0]}) {key} {value} is "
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


def header_text(corner):
    corner        = resolve_corner(corner)
    path, header  = kit_header(corner)
    items, groups = header.items, header.groups
    notes         = [f"generated by {GENERATOR}",
                     f"made by `make library CORNER={corner.name}`; each pin names the "
                     "ramp deck of its run",
                     f"header read from the kit Liberty {shown(path)}",
                     "pin capacitance defaults and wire loads are not copied"]

    if shipped(corner):
        default = default_conditions(header, path)
    else:
        typical    = dict(next(g[2] for g in groups if g[0] == "operating_conditions"))
        process    = typical.get("process", dict(items).get("nom_process"))
        conditions = [("process",     process),
                      ("temperature", number(corner.temp)),
                      ("voltage",     number(corner.vdd))]
        items      = corner_items(items, corner)
        groups     = [("operating_conditions", [corner.name], conditions)] \
                     + corner_groups(groups, supply_values(header), corner)
        default    = corner.name
        notes     += [f"the kit ships no Liberty for {corner.name}: units and thresholds",
                      f"are the {TYPICAL_CORNER} ones, operating conditions are",
                      f"MOS {corner.mos}, RES/CAP {corner.rc}, vdd {number(corner.vdd)} V, "
                      f"iovdd {number(corner.iovdd)} V, {number(corner.temp)} C"]
    low, high = MODEL_TEMPERATURE
    if not low <= corner.temp <= high:
        notes.append(f"{number(corner.temp)} C lies outside {number(low)} to "
                     f"{number(high)} C: an extrapolation of the models")

    lines  = [f"library (clampcap_{corner.name}) {{"]
    lines += comment(notes, "  ")
    lines += [item(name, value, "  ") for name, value in items]
    for name, args, group in groups:
        lines += group_lines(name, args, group, "  ")
    lines.append(simple("default_operating_conditions", default, "  "))
    return "\n".join(lines) + "\n"


def write_header(corner_name, out):
    out  = Path(out)
    body = header_text(corner_name)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)
    return out


# ---- summary -----------------------------------------------------------------

def read_summary(summary):
    frame, source = read_frame(summary, "summary", LibertyWriterError)
    missing = [column for column in SUMMARY_COLUMNS if column not in frame.columns]
    if missing:
        raise LibertyWriterError(f"{source} lacks column {', '.join(missing)}")
    return frame, source


def measured(value):
    try:
        value = float(value)
    except (TypeError, ValueError):
        return None
    return None if math.isnan(value) else value


def pin_record(rows, cell, pin, corner, source):
    where = f"{cell}/{pin} at {corner.name}"
    if len(rows) == 0:
        raise LibertyWriterError(f"{where}: no rise and fall capacitance in {source}; "
                                 "the writer writes no default")
    if len(rows) > 1:
        raise LibertyWriterError(f"{where}: {len(rows)} rows in {source}, expected one")
    row    = rows.iloc[0]
    values = {}
    for column in SUMMARY_VALUES:
        value = measured(row[column])
        if value is None:
            raise LibertyWriterError(f"{where}: {column} is missing or not a number "
                                     f"({row[column]!r}) in {source}")
        if value <= 0.0:
            raise LibertyWriterError(f"{where}: {column} {value} is not positive")
        values[column] = value
    for edge in ("rise", "fall"):
        mean  = values[f"{edge}_capacitance_ff"]
        least = values[f"{edge}_min_ff"]
        most  = values[f"{edge}_max_ff"]
        if not least <= mean <= most:
            raise LibertyWriterError(f"{where}: {edge} range ({least}, {most}) fF "
                                     f"does not contain its mean {mean} fF")
    values["deck_hash"] = row["deck_hash"]
    return values


# ---- cell --------------------------------------------------------------------

def lef_area(cell, lef=None):
    path = Path(lef or kit.io_lef())
    if not path.is_file():
        raise LibertyWriterError(f"kit LEF {path} not found")
    macro = re.search(rf"^\s*MACRO\s+{re.escape(cell)}\s*$(.*?)^\s*END\s+{re.escape(cell)}\s*$",
                      path.read_text(), re.MULTILINE | re.DOTALL)
    if macro is None:
        raise LibertyWriterError(f"cell {cell} has no MACRO in the kit LEF {path}")
    size = re.search(r"^\s*SIZE\s+(\S+)\s+BY\s+(\S+)\s*;", macro.group(1), re.MULTILINE)
    if size is None:
        raise LibertyWriterError(f"MACRO {cell} in {path} has no SIZE")
    try:
        width, height = float(size.group(1)), float(size.group(2))
    except ValueError:
        raise LibertyWriterError(f"MACRO {cell} in {path}: SIZE {size.group(0).strip()} "
                                 "is garbled") from None
    return width * height


def capacitance_items(values, scale, indent):
    def load(column):
        return number(values[column] * scale)

    return [f"{indent}capacitance : {load('capacitance_ff')};",
            f"{indent}rise_capacitance : {load('rise_capacitance_ff')};",
            f"{indent}rise_capacitance_range ({load('rise_min_ff')}, {load('rise_max_ff')});",
            f"{indent}fall_capacitance : {load('fall_capacitance_ff')};",
            f"{indent}fall_capacitance_range ({load('fall_min_ff')}, {load('fall_max_ff')});"]


def cell_groups(cell, pins_path=None, netlist_path=None):
    """Pin groups of one cell from the pin table, in the netlist's port order."""
    groups = {g.pin: g for g in kit.load_groups(pins_path) if g.cell == cell}
    path   = Path(netlist_path or kit.io_netlist())
    try:
        ports = netlist.subckt_ports(path, cell)
    except netlist.NetlistError as error:
        raise LibertyWriterError(str(error)) from None
    signals = [port for port in ports if port not in kit.SUPPLY_PINS]
    absent  = [name for name in signals if name not in groups]
    if absent:
        raise LibertyWriterError(f"pin table has no row for {cell} port "
                                 f"{', '.join(absent)}")
    unknown = sorted(set(groups) - set(signals))
    if unknown:
        raise LibertyWriterError(f"pin table names {cell} pin {', '.join(unknown)}, "
                                 f"which is not a port of {path}")
    return [groups[name] for name in signals]


def pg_pin_lines(library, path, indent):
    supplies = reader.voltage_map(library)
    lines    = []
    for name, pg_type in PG_PINS:
        if name not in supplies:
            raise LibertyWriterError(f"kit Liberty {path} has no voltage_map for {name}")
        lines += group_lines("pg_pin", [name], [("pg_type", pg_type),
                                                ("voltage_name", f'"{name}"')], indent)
    return lines


def pin_items(group, voltage_groups, indent):
    power, ground = RELATED_PINS[group.domain]
    items = [("direction", f'"{group.direction}"')]
    if group.domain == "pad":
        items.append(("is_pad", "true"))
    if group.function:
        items.append(("function", f'"{group.function}"'))
    if group.three_state:
        items.append(("three_state", f'"{group.three_state}"'))
    kinds = {"input": ("input_voltage",), "output": ("output_voltage",),
             "inout": ("input_voltage", "output_voltage")}[group.direction]
    items += [(kind, f'"{group.domain}"') for kind in kinds
              if (kind, group.domain) in voltage_groups]
    items += [("related_ground_pin", ground), ("related_power_pin", power)]
    return [simple(name, value, indent) for name, value in items]


def cell_text(corner, cell, summary, pins_path=None):
    if cell not in kit.CELLS:
        raise LibertyWriterError(f"cell {cell} is not a cell of this library; the cells "
                                 f"are {', '.join(kit.CELLS)}")
    corner           = resolve_corner(corner)
    path, library = kit_library(corner)
    unit          = load_unit(library, path)
    scale         = capacitance_scale(unit)
    area          = lef_area(cell)
    frame, source = read_summary(summary)
    groups        = cell_groups(cell, pins_path)
    voltage_groups = {(g.group_name, reader.name(g.args[0])) for g in library.groups
                      if g.group_name in ("input_voltage", "output_voltage")}

    rows     = frame[(frame["corner"] == corner.name) & (frame["cell"] == cell)]
    row_pins = rows["pin"].astype(str)
    loaded   = [g.pin for g in groups if g.measured]
    unknown  = sorted(set(row_pins) - set(loaded))
    if unknown:
        raise LibertyWriterError(f"{source} names pins {', '.join(unknown)} of {cell} "
                                 "that carry no load in the pin table")

    # cell attributes
    lines  = [f"cell ({cell}) {{"]
    lines += comment([f"generated by {GENERATOR} from {source} at {corner.name}",
                      "pin groups from the pin table config/pins.toml, area from "
                      "the kit LEF SIZE,",
                      f"capacitive_load_unit ({number(unit[0])}, {unit[1]}); "
                      "pin loads only: timing arcs are not written"], "  ")
    lines += [simple(name, value, "  ") for name, value in CELL_ITEMS]
    lines.append(f"  area : {area:.10g};")
    lines += pg_pin_lines(library, path, "  ")

    # signal pins
    for group in groups:
        lines.append(f"  pin ({group.pin}) {{")
        values = None
        if group.measured:
            values = pin_record(rows[row_pins == group.pin], cell, group.pin, corner, source)
            if isinstance(values["deck_hash"], str) and values["deck_hash"]:
                lines += comment([f"deck {values['deck_hash']}"], "    ")
        elif group.direction in LOADED:
            raise LibertyWriterError(f"{cell}/{group.pin} is an {group.direction} pin "
                                     "that the pin table does not measure")
        lines += pin_items(group, voltage_groups, "    ")
        if values is not None:
            lines += capacitance_items(values, scale, "    ")
        lines.append("  }")
    lines.append("}")
    return "\n".join(lines) + "\n"


def write_cell(corner_name, cell, summary, out, pins_path=None):
    out  = Path(out)
    body = cell_text(corner_name, cell, summary, pins_path)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)
    return out


# ---- merge -------------------------------------------------------------------

def cell_name(path):
    path = Path(path)
    if not path.is_file():
        raise LibertyWriterError(f"cell file {path} not found")
    body = path.read_text()
    try:
        group = reader.parse_text(body, f"cell file {path}")
    except reader.LibertyError as error:
        raise LibertyWriterError(str(error)) from None
    if group.group_name != "cell" or len(group.args) != 1:
        raise LibertyWriterError(f"cell file {path} holds a {group.group_name} group, "
                                 "not one cell group")
    return reader.name(group.args[0]), body


def merge(header, cell_files, out, notes=()):
    """Header, cell groups and closing brace; notes go in a comment after the header."""
    header = Path(header)
    if not header.is_file():
        raise LibertyWriterError(f"header {header} not found")

    cells = {}
    for path in cell_files:
        name, body = cell_name(path)
        if name in cells:
            raise LibertyWriterError(f"cell {name} is in both {cells[name][0]} and {path}")
        cells[name] = (path, body)

    parts = [header.read_text().rstrip("\n")]
    if notes:
        parts += comment(list(notes), "  ")
    if cells:
        parts += [cells[name][1].rstrip("\n") for name in sorted(cells)]
    elif not notes:
        parts.append("  /* this library holds no cell */")
    parts.append("}")
    body = "\n".join(parts) + "\n"

    try:
        library = reader.parse_text(body, f"merged library {out}")
    except reader.LibertyError as error:
        raise LibertyWriterError(str(error)) from None
    if library.group_name != "library":
        raise LibertyWriterError(f"merged library {out} holds a {library.group_name} group")
    names = [reader.name(g.args[0]) for g in library.get_groups("cell")]
    if len(names) != len(set(names)):
        raise LibertyWriterError(f"merged library {out} holds a cell twice: {names}")
    if cells and not names:
        raise LibertyWriterError(f"merged library {out} names no cell, "
                                 f"{len(cells)} cell files were given")
    if sorted(names) != sorted(cells):
        raise LibertyWriterError(f"merged library {out} holds cells {names}, "
                                 f"cell files give {sorted(cells)}")

    out = Path(out)
    out.parent.mkdir(parents=True, exist_ok=True)
    out.write_text(body)
    return out


# ---- stages ------------------------------------------------------------------
# The cells stage writes the header and one file a measured cell under its own
# manifest; the candidate and written libraries are merged from that stage,
# the written one with the cells that the gates record passes.

CELLS_STAGE = "cells"
HEADER_NAME = "header.lib"


def _checked(path):
    try:
        return records.checked(path, LibertyWriterError)
    except records.RecordError as error:
        raise LibertyWriterError(str(error)) from None


def write_cells(corner_name, records_folder, out_dir):
    """Header and a cell file for every measured cell, then the stage's manifest."""
    corner = resolve_corner(corner_name)
    try:
        summary, _, _ = records.check_records(records_folder, corner.name)
        read = records.stage_manifest(records_folder, error=LibertyWriterError)
    except records.RecordError as error:
        raise LibertyWriterError(str(error)) from None
    summary_path = Path(records_folder) / records.SUMMARY_NAME
    cells = sorted(set(summary["cell"]))
    bodies = {HEADER_NAME: header_text(corner)}
    for cell in cells:
        bodies[f"{cell}.cell"] = cell_text(corner, cell, summary_path)
    out_dir = Path(out_dir)
    out_dir.mkdir(parents=True, exist_ok=True)
    for stale in out_dir.glob("*.cell"):
        stale.unlink()
    manifest.write_stage(out_dir, CELLS_STAGE, bodies, inputs=[read])
    return cells


def stage_cells(cell_dir):
    """Cell files of the cells stage, checked against its manifest; (header, files)."""
    try:
        path = manifest.verify_stage(cell_dir, CELLS_STAGE)
        names = manifest.read_manifest(path)["files"]
    except manifest.ManifestError as error:
        raise LibertyWriterError(str(error)) from None
    files = {name[:-len(".cell")]: Path(cell_dir) / name
             for name in names if name.endswith(".cell")}
    return Path(cell_dir) / HEADER_NAME, files


def write_candidate(cell_dir, out):
    """Every measured cell."""
    header, files = stage_cells(cell_dir)
    return merge(header, [files[cell] for cell in sorted(files)], out)


def written_notes(corner_name, gate_rows, written, report):
    """Why each measured cell is in the written library or not, by the gates."""
    notes = [f"written cells: {', '.join(written) or 'none'}, by the accuracy gates "
             f"of {corner_name}; the report {report}, section 1, gives each pin"]
    for cell in sorted(set(gate_rows["cell"]) - set(written)):
        own = gate_rows[gate_rows["cell"] == cell]
        missed = own[own["passes"].astype(str).str.lower() != "true"]
        pins = ", ".join(f"{pin} misses {gate}" for pin, gate in
                         missed[["pin", "gate"]].itertuples(index=False))
        notes.append(f"left out: {cell} ({pins})")
    if not written:
        notes.append("so this library holds no cell; the candidate library holds "
                     "every measured cell")
    return notes


def write_written(corner_name, cell_dir, proof_folder, out, report):
    """The measured cells whose every pin passes every gate, with the reason."""
    header, files = stage_cells(cell_dir)
    gates_path = Path(proof_folder) / "gates.csv"
    gate_rows, _ = read_frame(gates_path, "gates record", LibertyWriterError)
    try:
        written = records.written_cells(gate_rows)
    except records.RecordError as error:
        raise LibertyWriterError(str(error)) from None
    unknown = sorted(set(written) - set(files))
    if unknown:
        raise LibertyWriterError(f"{gates_path} passes {', '.join(unknown)}, which the "
                                 f"cells stage in {cell_dir} did not write")
    notes = written_notes(corner_name, gate_rows, written, report)
    return merge(header, [files[cell] for cell in written], out, notes)


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser   = command_line.Parser(prog="python3 -m clampcap.liberty.writer",
                                   description="pad cell Liberty from measurement records")
    commands = parser.add_subparsers(dest="command", required=True,
                                     help="what to write")

    header = commands.add_parser("header", help="library header of one corner")
    command_line.add_corner(header)
    header.add_argument("--out",    required=True, help="header file to write")

    cell = commands.add_parser("cell", help="one cell group of one corner")
    command_line.add_corner(cell)
    cell.add_argument("--cell",    required=True, help="cell name")
    command_line.add_records(cell)
    cell.add_argument("--out",     required=True, help="cell file to write")

    every = commands.add_parser("cells", help="header and every measured cell of one "
                                              "corner, under a manifest")
    command_line.add_corner(every)
    command_line.add_records(every)
    every.add_argument("--out",    required=True, help="folder of the cell files")

    candidate = commands.add_parser("candidate", help="library of every measured cell")
    candidate.add_argument("--cells", required=True, help="folder of the cells stage")
    candidate.add_argument("--out",   required=True, help="library file to write")

    written = commands.add_parser("written", help="library of the cells the gates pass")
    command_line.add_corner(written)
    command_line.add_proofs(written)
    written.add_argument("--cells",  required=True, help="folder of the cells stage")
    written.add_argument("--report", required=True, help="report the header names")
    written.add_argument("--out",    required=True, help="library file to write")

    join = commands.add_parser("merge", help="header, cell groups and closing brace")
    join.add_argument("--header", required=True, help="header file")
    join.add_argument("--out",    required=True, help="library file to write")
    join.add_argument("cells",    nargs="*", help="cell files, in order")

    args = command_line.parse(parser, argv, "liberty_writer")
    if args is None:
        return 1
    try:
        if args.command == "header":
            write_header(args.corner, args.out)
        elif args.command == "cell":
            folder = args.records / args.corner.name
            try:
                records.check_records(folder, args.corner.name)
            except records.RecordError as error:
                raise LibertyWriterError(str(error)) from None
            write_cell(args.corner, args.cell, folder / "summary.csv", args.out)
        elif args.command == "cells":
            write_cells(args.corner, args.records / args.corner.name, args.out)
        elif args.command == "candidate":
            write_candidate(args.cells, args.out)
        elif args.command == "written":
            write_written(args.corner.name, args.cells, args.proofs / args.corner.name,
                          args.out, args.report)
        else:
            merge(args.header, args.cells, args.out)
    except (LibertyWriterError, kit.KitError) as error:
        print(f"liberty_writer: error: {error}", file=sys.stderr)
        return 1
    except OSError as error:
        print(f"liberty_writer: error: {error.filename}: {error.strerror}",
              file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
