# ------------------------------------------------------------------------------
# three_state_check.py       pad in z follows a pull to each rail
# ------------------------------------------------------------------------------

import math
import sys
import time
from pathlib import Path

import pandas as pd

from clampcap.method import (command_line, decks, kit, kit_header, manifest, rawfile,
                             runner, staging)

STAGE          = "three_state_check"
CSV_NAME       = "three_state_check.csv"
TEMPLATE       = "three_state.sp.in"
TOOL           = "three_state_check"

# A pad in z must follow a pull to within 10 % of the rail. The project's
# limit is tighter and plain: 1 uA through 100 kOhm leaves the pad within
# 0.1 V of the rail at DC, a third of 10 % of the lowest iovdd (3.0 V).
RESISTOR_OHMS  = 100e3
LIMIT_AMPERES  = 1e-6

ENABLE_LEVEL   = 0          # c2p_en low, driver off
DATA_LEVELS    = (0, 1)     # c2p
RAILS          = ("iovss", "iovdd")

COLUMNS = ("corner", "cell", "c2p", "rail", "rail_v", "pad_v", "current_a",
           "limit_a", "resistor_ohm", "passes", "deck_hash")


class ThreeStateError(RuntimeError):
    pass


# ---- limit -------------------------------------------------------------------

def judge(current, limit=LIMIT_AMPERES):
    """True where the pad current lies below the project's limit."""
    current = float(current)
    if not math.isfinite(current):
        raise ThreeStateError(f"pad current {current} A is not finite")
    return abs(current) < limit


def worst(frame):
    """The row of the largest pad current in magnitude."""
    if frame.empty:
        raise ThreeStateError("no row to judge")
    return frame.iloc[int(frame["current_a"].abs().to_numpy().argmax())]


# ---- cells -------------------------------------------------------------------

def three_state_cells(pins_path=None):
    """Cells of the pin table with c2p_en, in the library's order."""
    found = {pin.cell for pin in kit.load_pins(pins_path) if pin.pin == "c2p_en"}
    return [cell for cell in kit.CELLS if cell in found]


def select_cells(cells=None, pins_path=None):
    known = three_state_cells(pins_path)
    if not known:
        raise ThreeStateError("no cell of the pin table has c2p_en")
    for cell in cells or ():
        if cell not in kit.CELLS:
            raise ThreeStateError(f"unknown cell {cell}; the cells are "
                                  f"{', '.join(kit.CELLS)}")
        if cell not in known:
            raise ThreeStateError(f"{cell} has no c2p_en in the pin table; the "
                                  f"three-state cells are {', '.join(known)}")
    return [cell for cell in known if cell in cells] if cells else known


def rail_voltage(rail, corner):
    low, high = kit.swing("pad", corner)
    return {"iovss": low, "iovdd": high}[rail]


# ---- deck --------------------------------------------------------------------

def three_state_deck(cell, corner, netlist=None, resistor=RESISTOR_OHMS):
    """One deck a cell: every c2p level and pad rail, c2p_en low."""
    netlist = Path(netlist or decks.staged_netlist())
    ports = decks.subckt_ports(netlist, cell)
    missing = [name for name in ("c2p", "c2p_en", "pad") if name not in ports]
    if missing:
        raise decks.DeckError(f"{', '.join(missing)} is not a port of {cell}")
    enable = decks.held_voltage("c2p_en", ENABLE_LEVEL, corner)
    held = [decks.held_source("c2p_en", enable), decks.held_source("c2p", 0.0)]
    lines, outputs = [], []
    for data in DATA_LEVELS:
        for rail in RAILS:
            raw = f"op_{len(outputs)}.raw"
            lines += [f"* c2p {data}, pad pulled to {rail}",
                      f"alter vheld_c2p dc = "
                      f"{decks.number(decks.held_voltage('c2p', data, corner))}",
                      f"alter vpull dc = {decks.number(rail_voltage(rail, corner))}",
                      "op",
                      f"write {raw} v(pad) v(pull) i(vpull)",
                      "destroy all"]
            outputs.append(decks.Output(raw=raw, analysis="op",
                                        extra=dict(cell=cell, c2p=data, rail=rail)))
    text = decks.template(TEMPLATE).format(
        cell=cell, corner=corner.name, preamble=decks.preamble(corner, netlist, True),
        held="\n".join(held), resistor=decks.number(resistor),
        ports=" ".join(ports), temp=decks.number(corner.temp), options=decks.OPTIONS,
        points="\n".join(lines))
    return decks.Deck(f"three_state_{cell}_{corner.name}", text, outputs, repaired=True,
                      files=decks.project_files(netlist, True))


# ---- operating points --------------------------------------------------------

def measure_point(path, output, corner):
    """(pad_v, current into the pad) of one operating point."""
    plot = rawfile.read_plot(path)
    if int(plot.points) != 1:
        raise ThreeStateError(f"{path}: {plot.points} points, one operating point "
                              f"expected")
    try:
        pad  = float(plot["v(pad)"].real[0])
        pull = float(plot["v(pull)"].real[0])
        # ngspice's source current flows from + to - inside the source
        current = -float(plot["i(vpull)"].real[0])
    except KeyError as error:
        raise ThreeStateError(str(error).strip("\"'")) from None
    if not all(math.isfinite(value) for value in (pad, pull, current)):
        raise ThreeStateError(f"{path}: a value is not finite")
    rail = rail_voltage(output.extra["rail"], corner)
    if not math.isclose(pull, rail, rel_tol=1e-9, abs_tol=1e-9):
        raise ThreeStateError(f"{path}: pull at {pull:.6g} V, not the "
                              f"{output.extra['rail']} rail at {rail:.6g} V")
    return pad, current


def point_check(corner):
    """Fail a run, before it is cached, where a point does not read."""
    def check(deck, folder):
        for output in deck.outputs:
            try:
                measure_point(folder / output.raw, output, corner)
            except (rawfile.RawFileError, ThreeStateError) as error:
                raise runner.RunError(deck.name, f"{output.raw}: {error}") from None
    return check


def measure_deck(result, deck, corner, resistor=RESISTOR_OHMS, limit=LIMIT_AMPERES):
    rows = []
    for output in deck.outputs:
        path = result.raw(output.raw)
        try:
            pad, current = measure_point(path, output, corner)
        except (rawfile.RawFileError, ThreeStateError) as error:
            raise ThreeStateError(f"deck {deck.name}: {error}") from None
        rail = output.extra["rail"]
        rows.append(dict(corner=corner.name, cell=output.extra["cell"], c2p=output.extra["c2p"],
                         rail=rail, rail_v=rail_voltage(rail, corner), pad_v=pad,
                         current_a=current, limit_a=limit, resistor_ohm=resistor,
                         passes=judge(current, limit), deck_hash=result.key[:16]))
    return rows


# ---- corner run --------------------------------------------------------------

def three_state_check(corner, cells=None, jobs=None, netlist=None, pins_path=None):
    """Rows of every cell, c2p level and pad rail; (frame, wall seconds)."""
    kit_header.read(corner)
    cells = select_cells(cells, pins_path)
    built = [three_state_deck(cell, corner, netlist) for cell in cells]
    start = time.monotonic()
    results = runner.run_decks(built, jobs, point_check(corner), progress=TOOL,
                               stop_on_failure=False)
    failed = runner.failures(results)
    if failed:
        raise ThreeStateError("; ".join(" ".join(str(error).split()) for error in failed))
    wall = time.monotonic() - start
    rows = []
    for deck in built:
        rows += measure_deck(results[deck.name], deck, corner)
    return pd.DataFrame(rows, columns=list(COLUMNS)), wall


def record_path(corner_name, out_dir=None):
    return Path(out_dir or kit.proof_dir()) / corner_name / CSV_NAME


def write_record(frame, corner_name, out_dir=None):
    path = record_path(corner_name, out_dir)
    manifest.write_stage(path.parent, STAGE, {CSV_NAME: frame})
    return path


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = command_line.Parser(prog="python3 -m clampcap.proofs.three_state_check",
                                 description="pad in z against a pull to each rail")
    command_line.add_corner(parser)
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="cells with c2p_en (default every one of the pin table)")
    command_line.add_jobs(parser)
    command_line.add_proofs(parser)
    args = command_line.parse(parser, argv, TOOL)
    if args is None:
        return 1
    path = record_path(args.corner.name, args.proofs)
    try:
        # a record of an earlier run never stands for this one
        command_line.writable_folder(path.parent)
        path.unlink(missing_ok=True)
        select_cells(args.cells)
        rows = staging.stage()
        if staging.absent_cells(rows):
            absent = ", ".join(row.cell for row in staging.absent_cells(rows))
            raise ThreeStateError(f"absent cells: {absent}")
        frame, wall = three_state_check(args.corner, args.cells, args.jobs)
        path = write_record(frame, args.corner.name, args.proofs)
    except (ThreeStateError, runner.RunError, decks.DeckError, kit.KitError,
            rawfile.RawFileError, staging.StagingError, OSError) as error:
        print(f"{TOOL}: error: {' '.join(str(error).split())}", file=sys.stderr)
        return 1
    misses = frame[~frame["passes"]]
    top = worst(frame)
    print(f"{TOOL}: {len(frame)} points, {len(misses)} at or over "
          f"{LIMIT_AMPERES:g} A through {RESISTOR_OHMS:g} Ohm; largest "
          f"{top.current_a:.3e} A ({top.cell}, c2p {top.c2p}, {top.rail}); "
          f"{runner.duration(wall)}; record {path}")
    return 1 if len(misses) else 0


if __name__ == "__main__":
    sys.exit(command_line.exit_status(main, TOOL))
