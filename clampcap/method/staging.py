# ------------------------------------------------------------------------------
# staging.py                 staged netlist copy and cell presence check
# ------------------------------------------------------------------------------

import sys
from dataclasses import dataclass
from pathlib import Path

from clampcap.liberty import reader
from clampcap.method import command_line, decks, kit, netlist


class StagingError(RuntimeError):
    pass


@dataclass
class Presence:
    cell:     str
    celllist: bool
    netlist:  bool
    liberty:  dict

    @property
    def absent_from(self):
        where = []
        if not self.celllist:
            where.append("cell list")
        if not self.netlist:
            where.append("netlist")
        where += [f"Liberty {name}" for name, found in self.liberty.items() if not found]
        return where


# ---- kit views ---------------------------------------------------------------

def read_cell_list(path):
    path = Path(path)
    if not path.is_file():
        raise StagingError(f"cell list {path} not found")
    return {line.strip() for line in path.read_text().splitlines() if line.strip()}


def read_subckts(path):
    try:
        return {name: block["ports"] for name, block in netlist.read(path).items()}
    except netlist.NetlistError as error:
        raise StagingError(str(error)) from None


def read_liberty_cells(path):
    try:
        return set(reader.cell_names(path))
    except reader.LibertyError as error:
        raise StagingError(str(error)) from None


# ---- presence ----------------------------------------------------------------

def presence(cells, celllist_path, netlist_path, liberty_paths):
    listed   = read_cell_list(celllist_path)
    subckts  = read_subckts(netlist_path)
    liberty  = {Path(p).stem: read_liberty_cells(p) for p in liberty_paths}
    return [Presence(cell, cell in listed, cell in subckts,
                     {name: cell in found for name, found in liberty.items()})
            for cell in cells]


def absent_cells(rows):
    return [row for row in rows if row.absent_from]


def kit_liberty_paths(kit_name=kit.KIT_NAME):
    return [kit.io_liberty(name, kit_name) for name in kit.CORNERS]


# ---- staged copy -------------------------------------------------------------

def transform(text):
    """Characterisation patches on the staged copy; none in the product."""
    return text


def stage(kit_name=kit.KIT_NAME, cells=kit.CELLS, out=None):
    source = kit.io_netlist(kit_name)
    rows = presence(cells, kit.io_cell_list(kit_name), source,
                    kit_liberty_paths(kit_name))
    out = Path(out or decks.staged_netlist())
    out.parent.mkdir(parents=True, exist_ok=True)
    text = transform(source.read_text())
    if out.is_file() and out.read_text() == text:
        return rows
    out.write_text(text)
    return rows


def report(rows):
    lines = ["absent cells:"]
    missing = absent_cells(rows)
    for row in missing:
        lines.append(f"  {row.cell:<26} absent from {', '.join(row.absent_from)}")
    if not missing:
        lines.append("  none")
    return "\n".join(lines)


def main(argv=None):
    parser = command_line.Parser(prog="python3 -m clampcap.method.staging",
                                 description="stage the kit netlist")
    parser.add_argument("--kit", default=kit.KIT_NAME,
                        help=f"kit folder under $PDK_ROOT (default {kit.KIT_NAME})")
    parser.add_argument("--cells", nargs="*", default=list(kit.CELLS),
                        help="cells to check (default the six pad cells)")
    parser.add_argument("--out", help="staged netlist (default build/netlist/"
                                      f"{decks.NETLIST_NAME})")
    args = command_line.parse(parser, argv, "staging")
    if args is None:
        return 1
    try:
        rows = stage(args.kit, args.cells, args.out)
    except (kit.KitError, StagingError) as error:
        print(f"staging: {error}", file=sys.stderr)
        return 2
    print(report(rows))
    return 1 if absent_cells(rows) else 0


if __name__ == "__main__":
    sys.exit(main())
