# ------------------------------------------------------------------------------
# characterise.py            ramp decks to measurement records
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor, as_completed
from pathlib import Path

import pandas as pd

from clampcap.method import charge, decks, kit, rawfile, records, runner, staging, sweep

RECORD_DIR = kit.build_dir() / "records"
SLEW_COUNT = 5


class CharacteriseError(RuntimeError):
    pass


# ---- kit header thresholds ---------------------------------------------------

def kit_thresholds(corner_name):
    text = kit.io_liberty(corner_name).read_text()
    values = {}
    for name in ("slew_lower_threshold_pct_rise", "slew_upper_threshold_pct_rise",
                 "slew_lower_threshold_pct_fall", "slew_upper_threshold_pct_fall",
                 "input_threshold_pct_rise", "slew_derate_from_library"):
        match = re.search(rf"^\s*{name}\s*:\s*([-0-9.eE+]+)\s*;", text, re.M)
        if not match:
            raise CharacteriseError(f"{name} missing from {kit.io_liberty(corner_name)}")
        values[name] = float(match.group(1))
    if values["slew_lower_threshold_pct_rise"] != values["slew_lower_threshold_pct_fall"] or \
            values["slew_upper_threshold_pct_rise"] != values["slew_upper_threshold_pct_fall"]:
        raise CharacteriseError("rise and fall slew thresholds differ")
    if values["slew_derate_from_library"] != 1.0:
        raise CharacteriseError("slew_derate_from_library is not 1")
    return values["slew_lower_threshold_pct_rise"], values["slew_upper_threshold_pct_rise"]


# ---- selection ---------------------------------------------------------------

def select_pins(sample=True, cells=None, pins_path=None):
    pins = kit.load_pins(pins_path)
    unknown = [cell for cell in cells or () if cell not in kit.CELLS]
    if unknown:
        raise CharacteriseError(f"unknown cell {', '.join(unknown)}; the cells are "
                                f"{', '.join(kit.CELLS)}")
    if cells:
        pins = [p for p in pins if p.cell in cells]
    elif sample:
        pins = [p for p in pins if p.sample]
    if not pins:
        raise CharacteriseError(f"no pin of {', '.join(cells)} is in the pin table"
                                if cells else "no pin selected")
    return pins


def pin_slews(pin, corner_name):
    # a pin with no kit arc of its own names its source (design review R24)
    cell, source = pin.index_source
    index = sweep.kit_slew_index(kit.io_liberty(corner_name), cell, source)
    return [float(s) for s in sweep.slew_sweep(index, SLEW_COUNT)]


# ---- one ramp file -----------------------------------------------------------

def measure_ramp(path, pin, cor, output, thresholds):
    plot = rawfile.read_plot(path)
    time_axis = plot["time"].real
    voltage   = plot[f"v({pin.pin})"].real
    current   = -plot["i(vpin)"].real
    stage = None
    if pin.domain == "core":
        stage_low, stage_high = kit.swing(pin.stage_domain, cor)
        stage = (plot[f"v(xcell.{pin.stage})"].real, stage_low, stage_high)
    low, high = kit.swing(pin.domain, cor)
    extra = output.extra
    rows = []
    for edge, start, stop in (("rise", 0.0, extra["fall_start"]),
                              ("fall", extra["fall_start"], extra["tstop"])):
        result = charge.window_charge(time_axis, voltage, current, low, high, edge,
                                      start=start, stop=stop,
                                      lower_pct=thresholds[0], upper_pct=thresholds[1],
                                      stage=stage)
        rows.append(dict(edge=edge, slew_ns=extra["slew_ns"],
                         capacitance_ff=result.capacitance_ff,
                         static_ff=result.static_ff, miller_ff=result.miller_ff,
                         miller_note=result.miller_note, charge_fc=result.charge_fc,
                         delta_v=result.delta_v, open_ns=result.open_time * 1e9,
                         close_ns=result.close_time * 1e9,
                         t50_ns=(result.t50 * 1e9 if result.t50 is not None else None),
                         points=int(plot.points)))
    return rows


def crossing_check(pin, cor, thresholds):
    """Fail a run, before it is cached, where a ramp misses a threshold."""
    def check(deck, folder):
        for output in deck.outputs:
            try:
                measure_ramp(folder / output.raw, pin, cor, output, thresholds)
            except charge.ChargeError as error:
                raise runner.RunError(deck.name, f"{output.raw}: {error}") from None
    return check


# ---- corner run --------------------------------------------------------------

def measure_deck(result, deck, pin, state, cor, thresholds):
    """Ramp rows of one finished deck; a file that does not read names itself."""
    rows = []
    for output in deck.outputs:
        path = result.raw(output.raw)
        try:
            measured = measure_ramp(path, pin, cor, output, thresholds)
        except (rawfile.RawFileError, charge.ChargeError, KeyError) as error:
            raise CharacteriseError(f"deck {deck.name}, {path}: {error}") from None
        for row in measured:
            rows.append(dict(corner=cor.name, cell=pin.cell, pin=pin.pin,
                             pin_class=pin.pin_class, state=kit.state_label(state),
                             deck=deck.name, deck_hash=result.key[:16],
                             seconds=result.seconds, cached=result.cached, **row))
    return rows


def progress(tool, number, total, result):
    spent = "cached" if result.cached else f"{result.seconds:.1f} s"
    print(f"{tool}: {number}/{total} {result.deck} {spent}", flush=True)


def characterise(corner_name, pins, jobs=None, netlist=None):
    cor = kit.corner(corner_name)
    thresholds = kit_thresholds(corner_name)
    jobs = kit.worker_count() if jobs is None else jobs
    if jobs < 1:
        raise CharacteriseError(f"--jobs {jobs}: at least one worker is needed")
    jobs_list, slews = [], {}
    for pin in pins:
        slews[pin.key] = pin_slews(pin, corner_name)
        for state in pin.states:
            deck = decks.ramp_deck(pin, state, cor, slews[pin.key], netlist, thresholds)
            jobs_list.append((pin, state, deck))

    start = time.monotonic()
    results = {}
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        futures = {pool.submit(runner.run, deck, crossing_check(pin, cor, thresholds)):
                   deck.name for pin, state, deck in jobs_list}
        for number, future in enumerate(as_completed(futures), 1):
            results[futures[future]] = future.result()
            progress("characterise", number, len(futures), results[futures[future]])
    wall = time.monotonic() - start

    rows = []
    for pin, state, deck in jobs_list:
        rows += measure_deck(results[deck.name], deck, pin, state, cor, thresholds)
    ramps = pd.DataFrame(rows)
    summary = sweep.summarise_pins(ramps)
    selection = records.selection_frame(corner_name, pins, slews)
    return ramps, summary, selection, wall


def write_records(corner_name, ramps, summary, selection, out_dir=RECORD_DIR):
    folder = Path(out_dir) / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    selection.to_csv(folder / records.SELECTION_NAME, index=False)
    ramps.to_csv(folder / "ramps.csv", index=False, float_format="%.6g")
    summary.to_csv(folder / "summary.csv", index=False, float_format="%.6g")
    return folder


def worker_argument(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} workers: at least one is needed")
    return value


def main(argv=None):
    parser = kit.Parser(prog="python3 -m clampcap.method.characterise",
                        description="characterise pad pin capacitance")
    parser.add_argument("--corner", default=kit.DEFAULT_CORNER,
                        help=f"corner name (default {kit.DEFAULT_CORNER})")
    parser.add_argument("--cells", nargs="+", metavar="CELL",
                        help="every pin of these cells (default the sample pins)")
    parser.add_argument("--all", action="store_true", help="every pin of the pin table")
    parser.add_argument("--jobs", type=worker_argument,
                        help="parallel ngspice runs (default the cores this process "
                             "may use)")
    args = kit.parse(parser, argv, "characterise")
    if args is None:
        return 1
    try:
        kit.corner(args.corner)
        pins = select_pins(sample=not (args.cells or args.all), cells=args.cells)
        rows = staging.stage()
        if staging.absent_cells(rows):
            print(staging.report(rows), file=sys.stderr)
            return 1
        ramps, summary, selection, wall = characterise(args.corner, pins, args.jobs)
        folder = write_records(args.corner, ramps, summary, selection)
    except (runner.RunError, charge.ChargeError, sweep.SweepError, kit.KitError,
            decks.DeckError, CharacteriseError, staging.StagingError, OSError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: {len(summary)} pins, {len(ramps)} ramps, {wall:.1f} s, "
          f"records in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
