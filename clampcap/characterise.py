# ------------------------------------------------------------------------------
# characterise.py            ramp decks to measurement records
# ------------------------------------------------------------------------------

import argparse
import re
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import pandas as pd

from clampcap import charge, decks, kit, rawfile, runner, staging, sweep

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
    if cells:
        pins = [p for p in pins if p.cell in cells]
    elif sample:
        pins = [p for p in pins if p.sample]
    if not pins:
        raise CharacteriseError("no pin selected")
    return pins


def pin_slews(pin, corner_name):
    index = sweep.kit_slew_index(kit.io_liberty(corner_name), pin.cell, pin.pin)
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

def characterise(corner_name, pins, jobs=None, netlist=None):
    cor = kit.corner(corner_name)
    thresholds = kit_thresholds(corner_name)
    jobs_list = []
    for pin in pins:
        slews = pin_slews(pin, corner_name)
        for state in pin.states:
            deck = decks.ramp_deck(pin, state, cor, slews, netlist, thresholds)
            jobs_list.append((pin, state, deck))

    start = time.monotonic()
    results = {}
    with ThreadPoolExecutor(max_workers=jobs or None) as pool:
        futures = {pool.submit(runner.run, deck, crossing_check(pin, cor, thresholds)):
                   (pin, state, deck) for pin, state, deck in jobs_list}
        for future, (pin, state, deck) in futures.items():
            results[deck.name] = (pin, state, deck, future.result())
    wall = time.monotonic() - start

    rows = []
    for name, (pin, state, deck, result) in results.items():
        for output in deck.outputs:
            for row in measure_ramp(result.raw(output.raw), pin, cor, output, thresholds):
                rows.append(dict(corner=corner_name, cell=pin.cell, pin=pin.pin,
                                 pin_class=pin.pin_class, state=kit.state_label(state),
                                 deck=deck.name, deck_hash=result.key[:16],
                                 seconds=result.seconds, cached=result.cached, **row))
    ramps = pd.DataFrame(rows)
    summary = summarise_pins(ramps)
    return ramps, summary, wall


def summarise_pins(ramps):
    rows = []
    for (corner_name, cell, pin_name), frame in ramps.groupby(["corner", "cell", "pin"],
                                                             sort=True):
        values = sweep.summarise(frame)
        rows.append(dict(corner=corner_name, cell=cell, pin=pin_name,
                         pin_class=frame["pin_class"].iloc[0],
                         rise_capacitance_ff=values["rise_capacitance_ff"],
                         fall_capacitance_ff=values["fall_capacitance_ff"],
                         rise_min_ff=values["rise_min_ff"], rise_max_ff=values["rise_max_ff"],
                         fall_min_ff=values["fall_min_ff"], fall_max_ff=values["fall_max_ff"],
                         capacitance_ff=values["capacitance_ff"],
                         deck_hash=" ".join(sorted(set(frame["deck_hash"])))))
    return pd.DataFrame(rows)


def write_records(corner_name, ramps, summary, out_dir=RECORD_DIR):
    folder = Path(out_dir) / corner_name
    folder.mkdir(parents=True, exist_ok=True)
    ramps.to_csv(folder / "ramps.csv", index=False, float_format="%.6g")
    summary.to_csv(folder / "summary.csv", index=False, float_format="%.6g")
    return folder


def main(argv=None):
    parser = argparse.ArgumentParser(description="characterise pad pin capacitance")
    parser.add_argument("--corner", default=kit.DEFAULT_CORNER)
    parser.add_argument("--cells", nargs="*")
    parser.add_argument("--all", action="store_true", help="every pin of the pin table")
    parser.add_argument("--jobs", type=int)
    args = parser.parse_args(argv)
    try:
        rows = staging.stage()
        if staging.absent_cells(rows):
            print(staging.report(rows), file=sys.stderr)
            return 1
        pins = select_pins(sample=not (args.cells or args.all), cells=args.cells)
        ramps, summary, wall = characterise(args.corner, pins, args.jobs)
        folder = write_records(args.corner, ramps, summary)
    except (runner.RunError, charge.ChargeError, sweep.SweepError, kit.KitError,
            decks.DeckError, CharacteriseError, staging.StagingError) as error:
        print(f"characterise: {error}", file=sys.stderr)
        return 1
    print(f"characterise: {len(summary)} pins, {len(ramps)} ramps, {wall:.1f} s, "
          f"records in {folder}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
