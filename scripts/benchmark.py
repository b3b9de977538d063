# ------------------------------------------------------------------------------
# benchmark.py               ngspice points and seconds per pin-state
# ------------------------------------------------------------------------------
#
# A report, not a gate: it runs the sample's ramp decks afresh (the cache is
# bypassed) and prints what each pin-state cost.

import sys
import tempfile
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clampcap import characterise, decks, kit, runner, staging  # noqa: E402


def main(argv=None):
    parser = kit.Parser(description="time the sample's ramp decks")
    parser.add_argument("--corner", default=kit.DEFAULT_CORNER,
                        help=f"corner name (default {kit.DEFAULT_CORNER})")
    parser.add_argument("--jobs", type=characterise.worker_argument,
                        default=kit.worker_count(),
                        help="parallel ngspice runs (default the cores this process "
                             "may use)")
    args = kit.parse(parser, argv, "benchmark")
    if args is None:
        return 1
    try:
        cor = kit.corner(args.corner)
    except kit.KitError as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1
    staging.stage()
    thresholds = characterise.kit_thresholds(args.corner)
    jobs = []
    for pin in characterise.select_pins(sample=True):
        slews = characterise.pin_slews(pin, args.corner)
        for state in pin.states:
            jobs.append((pin, state, decks.ramp_deck(pin, state, cor, slews,
                                                     thresholds=thresholds)))
    start = time.monotonic()
    with tempfile.TemporaryDirectory() as cache, \
            ThreadPoolExecutor(max_workers=args.jobs) as pool:
        futures = [pool.submit(runner.run, deck, None, True, cache) for _, _, deck in jobs]
        results = [future.result() for future in futures]
    wall = time.monotonic() - start

    print(f"benchmark, corner {args.corner}, {len(jobs)} pin-states, ramp decks run afresh")
    print(f"{'cell':<22} {'pin':<6} {'state':<12} {'ramps':>5} {'points':>8} {'seconds':>8}")
    for (pin, state, deck), result in zip(jobs, results):
        print(f"{pin.cell:<22} {pin.pin:<6} {kit.state_label(state):<12} "
              f"{len(deck.outputs):>5} {sum(result.points.values()):>8} "
              f"{result.seconds:>8.2f}")
    total_points = sum(sum(r.points.values()) for r in results)
    total_seconds = sum(r.seconds for r in results)
    print(f"{'whole run':<42} {total_points:>8} {total_seconds:>8.2f}  "
          f"(wall {wall:.2f} s)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
