# ------------------------------------------------------------------------------
# benchmark.py               ngspice cost per corner, against signoff
# ------------------------------------------------------------------------------

import json
import subprocess
import sys
import tempfile
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from clampcap.method import command_line, decks, kit, runner, staging, sweep  # noqa: E402

CONFIGURATION = "signoff/clampcap.toml"
SIGNOFF_REPORT = kit.ROOT / "build" / "signoff" / "clampcap" / "report.json"
SIMULATING     = ("logic", "arcs")       # signoff checks that run ngspice on the cells


class BenchmarkError(RuntimeError):
    pass


# ---- characterisation --------------------------------------------------------

def ramp_jobs(corner, pins):
    thresholds = sweep.slew_thresholds(corner)
    jobs = []
    for pin in pins:
        slews = sweep.pin_slews(pin, corner)
        for state in pin.states:
            jobs.append((pin, state, decks.ramp_deck(pin, state, corner, slews,
                                                     thresholds=thresholds)))
    return jobs


def run_afresh(jobs, workers):
    """Every deck run again into a cache of its own; (results in job order, wall)."""
    start = time.monotonic()
    with tempfile.TemporaryDirectory() as cache:
        results = runner.run_decks([deck for _, _, deck in jobs], workers,
                                   progress="benchmark", force=True, cache_dir=cache)
    return [results[deck.name] for _, _, deck in jobs], time.monotonic() - start


# ---- signoff -----------------------------------------------------------------

def run_signoff(configuration=CONFIGURATION, report=SIGNOFF_REPORT):
    start = time.monotonic()
    try:
        result = subprocess.run(["signoff", "run", configuration], cwd=kit.ROOT,
                                capture_output=True, text=True)
    except FileNotFoundError:
        raise BenchmarkError("signoff is not on PATH") from None
    wall = time.monotonic() - start
    lines = result.stdout.strip().splitlines()
    verdict = lines[-1] if lines else ""
    if not verdict.startswith("SIGNOFF "):
        raise BenchmarkError(f"signoff run gave no verdict (exit {result.returncode})")
    try:
        checks = json.loads(Path(report).read_text())["checks"]
        seconds = {name: float(checks[name]["seconds"]) for name in checks}
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise BenchmarkError(f"signoff report {report} does not read: {error}") from None
    return wall, verdict, seconds


# ---- command line ------------------------------------------------------------

def corner_table(corner_name, jobs, results, wall, workers):
    print(f"\nbenchmark, corner {corner_name}, {len(jobs)} pin-states, ramp decks run "
          f"afresh on {workers} workers")
    print(f"{'cell':<22} {'pin':<6} {'state':<14} {'slews':>5} {'points':>8} {'seconds':>8}")
    for (pin, state, deck), result in zip(jobs, results):
        print(f"{pin.cell:<22} {pin.pin:<6} {kit.state_label(state):<14} "
              f"{len(deck.outputs):>5} {sum(result.points.values()):>8} "
              f"{result.seconds:>8.2f}")
    points  = sum(sum(r.points.values()) for r in results)
    seconds = sum(r.seconds for r in results)
    print(f"{'whole characterisation':<49} {points:>8} {seconds:>8.2f}  "
          f"(wall {runner.duration(wall)})")
    return points, seconds


def main(argv=None):
    parser = command_line.Parser(prog="python3 scripts/benchmark.py",
                                 description="time every ramp deck at each corner and "
                                             "signoff's run")
    parser.add_argument("--corners", nargs="+", default=list(kit.CORNERS),
                        type=command_line.corner_argument,
                        help="corners to run (default the six shipped conditions)")
    command_line.add_jobs(parser)
    parser.add_argument("--no-signoff", action="store_true",
                        help="time the ramp decks only, with no ratio to signoff")
    args = command_line.parse(parser, argv, "benchmark")
    if args is None:
        return 1
    workers = runner.worker_count(args.jobs)
    totals = []
    try:
        staging.stage()
        pins = kit.load_pins()
        for corner in args.corners:
            jobs = ramp_jobs(corner, pins)
            results, wall = run_afresh(jobs, workers)
            totals.append((corner.name, len(jobs), *corner_table(corner.name, jobs,
                                                                 results, wall, workers),
                           wall))
        signoff = None if args.no_signoff else run_signoff()
    except (BenchmarkError, kit.KitError, runner.RunError, decks.DeckError,
            staging.StagingError, sweep.SweepError) as error:
        print(f"benchmark: {error}", file=sys.stderr)
        return 1

    print(f"\n{'corner':<22} {'pin-states':>10} {'points':>9} {'ngspice s':>10} "
          f"{'wall s':>8}")
    for name, count, points, seconds, wall in totals:
        print(f"{name:<22} {count:>10} {points:>9} {seconds:>10.2f} {wall:>8.2f}")
    wall = sum(t[4] for t in totals)
    print(f"{'all corners':<22} {sum(t[1] for t in totals):>10} "
          f"{sum(t[2] for t in totals):>9} {sum(t[3] for t in totals):>10.2f} "
          f"{wall:>8.2f}")
    if signoff is not None:
        signoff_wall, verdict, seconds = signoff
        simulating = sum(seconds.get(name, 0.0) for name in SIMULATING)
        print(f"signoff run whole: wall {runner.duration(signoff_wall)} ({verdict}); "
              + ", ".join(f"{name} {runner.duration(value)}"
                          for name, value in seconds.items() if value > 0))
        print(f"ratio, characterisation wall to signoff run wall: "
              f"{wall / signoff_wall:.3f}")
        if simulating > 0:
            print(f"ratio, characterisation wall to signoff's {' and '.join(SIMULATING)} "
                  f"checks ({runner.duration(simulating)}): {wall / simulating:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
