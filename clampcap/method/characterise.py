# ------------------------------------------------------------------------------
# characterise.py            ramp decks to measurement records
# ------------------------------------------------------------------------------

import sys
import time
from pathlib import Path

import pandas as pd

from clampcap.method import (charge, command_line, decks, kit, kit_header, manifest, ramp,
                             rawfile, records, runner, staging, sweep)


class CharacteriseError(RuntimeError):
    pass


# ---- selection ---------------------------------------------------------------

def select_pins(sample=True, cells=None, pins_path=None):
    pins = kit.load_pins(pins_path)
    unknown = [cell for cell in cells or () if cell not in kit.CELLS]
    if unknown:
        raise CharacteriseError(f"unknown cell {', '.join(unknown)}; the cells are "
                                f"{', '.join(kit.CELLS)}")
    if cells:
        pins = [pin for pin in pins if pin.cell in cells]
    elif sample:
        pins = [pin for pin in pins if pin.sample]
    if not pins:
        raise CharacteriseError(f"no pin of {', '.join(cells)} is in the pin table"
                                if cells else "no pin selected")
    return pins


# ---- corner run --------------------------------------------------------------

def measure_deck(result, deck, pin, state, corner, thresholds):
    """Ramp rows of one finished deck; a file that does not read names itself."""
    rows = []
    for output in deck.outputs:
        path = result.raw(output.raw)
        try:
            measured = ramp.measure(path, pin, corner, output, thresholds)
        except (rawfile.RawFileError, charge.ChargeError, KeyError) as error:
            raise CharacteriseError(f"deck {deck.name}, {path}: {error}") from None
        for row in measured:
            rows.append(dict(corner=corner.name, cell=pin.cell, pin=pin.pin,
                             pin_class=pin.pin_class, state=kit.state_label(state),
                             deck=deck.name, deck_hash=result.key[:16],
                             seconds=result.seconds, cached=result.cached, **row))
    return rows


def characterise(corner, pins, jobs=None, netlist=None):
    """Ramp, summary and selection records of the pins; (..., wall seconds)."""
    kit_header.read(corner)
    thresholds = sweep.slew_thresholds(corner)
    runs, slews, checks = [], {}, {}
    for pin in pins:
        slews[pin.key] = sweep.pin_slews(pin, corner)
        for state in pin.states:
            deck = decks.ramp_deck(pin, state, corner, slews[pin.key], netlist, thresholds)
            checks[deck.name] = ramp.crossing_check(pin, corner, thresholds)
            runs.append((pin, state, deck))

    start = time.monotonic()
    results = runner.run_decks([deck for _, _, deck in runs], jobs, checks,
                               progress="characterise")
    wall = time.monotonic() - start

    rows = []
    for pin, state, deck in runs:
        rows += measure_deck(results[deck.name], deck, pin, state, corner, thresholds)
    ramps = pd.DataFrame(rows)
    summary = sweep.summarise_pins(ramps)
    selection = records.selection_frame(corner.name, pins, slews)
    return ramps, summary, selection, wall


def write_records(corner_name, ramps, summary, selection, out_dir=None):
    """The three records, then the stage's manifest over them."""
    folder = Path(out_dir or kit.record_dir()) / corner_name
    manifest.write_stage(folder, records.STAGE, {
        records.SELECTION_NAME: lambda path: selection.to_csv(path, index=False),
        records.RAMPS_NAME:     ramps,
        records.SUMMARY_NAME:   summary})
    return folder


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = command_line.Parser(prog="python3 -m clampcap.method.characterise",
                                 description="characterise pad pin capacitance")
    command_line.add_corner(parser)
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="every pin of these cells (default the sample pins)")
    parser.add_argument("--all", action="store_true", help="every pin of the pin table")
    command_line.add_jobs(parser)
    command_line.add_records(parser)
    args = command_line.parse(parser, argv, "characterise")
    if args is None:
        return 1
    try:
        pins = select_pins(sample=not (args.cells or args.all), cells=args.cells)
        rows = staging.stage()
        if staging.absent_cells(rows):
            print(staging.report(rows), file=sys.stderr)
            return 1
        ramps, summary, selection, wall = characterise(args.corner, pins, args.jobs)
        folder = write_records(args.corner.name, ramps, summary, selection, args.records)
    except (runner.RunError, charge.ChargeError, sweep.SweepError, kit.KitError,
            decks.DeckError, CharacteriseError, staging.StagingError,
            manifest.ManifestError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: {len(summary)} pins, {len(ramps)} ramps, "
          f"{runner.duration(wall)}, records in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(command_line.exit_status(main, "characterise"))
