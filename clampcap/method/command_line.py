# ------------------------------------------------------------------------------
# command_line.py            options and one-line errors of every command
# ------------------------------------------------------------------------------

import argparse
import os
import signal
import sys
from pathlib import Path

from clampcap.method import kit

INTERRUPTED = 130               # 128 + SIGINT, as a shell reports it
TERMINATED  = 143               # 128 + SIGTERM


class CommandLineError(kit.KitError):
    pass


class Parser(argparse.ArgumentParser):
    # main prints the one line; argparse would add its usage and exit
    def error(self, message):
        raise CommandLineError(message)


def exit_status(main, tool):
    """main's exit status; SIGINT or SIGTERM ends in one stderr line, 130 or 143.

    SIGTERM takes SIGINT's way out of the pool. The pool has removed the run
    folders of its unfinished decks by then and stored no entry after the
    signal, so the cache holds finished runs only.
    """
    received = []

    def terminate(signum, frame):
        received.append(signum)
        raise KeyboardInterrupt

    previous = signal.signal(signal.SIGTERM, terminate)
    try:
        return main()
    except KeyboardInterrupt as interrupt:
        removed = getattr(interrupt, "removed", 0)
        folders = "run folder" if removed == 1 else "run folders"
        what = "terminated" if received else "interrupted"
        print(f"{tool}: {what}; {removed} unfinished {folders} removed, "
              "the cache untouched", file=sys.stderr)
        return TERMINATED if received else INTERRUPTED
    finally:
        signal.signal(signal.SIGTERM, previous)


def parse(parser, argv, tool):
    """Arguments, or None after one line on stderr."""
    try:
        return parser.parse_args(argv)
    except CommandLineError as error:
        print(f"{tool}: error: {error}", file=sys.stderr)
        return None


# ---- option types ------------------------------------------------------------

def corner_argument(name):
    try:
        return kit.corner(name)
    except kit.KitError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def workers_argument(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text!r} is not a whole number") from None
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} workers: at least one is needed")
    return value


def readable_file(path, what="file"):
    path = Path(path)
    if not path.exists():
        raise CommandLineError(f"{what} {path} not found")
    if not path.is_file():
        raise CommandLineError(f"{what} {path} is not a file")
    try:
        with path.open("rb") as handle:
            handle.read(1)
    except OSError as error:
        raise CommandLineError(f"{what} {path} does not read: {error.strerror}") from None
    return path


def file_argument(name):
    try:
        return readable_file(name)
    except CommandLineError as error:
        raise argparse.ArgumentTypeError(str(error)) from None


def writable_folder(folder):
    """Refuse an output folder that cannot be made, before any work."""
    folder = Path(folder)
    nearest = next(path for path in (folder, *folder.parents) if path.exists())
    if not nearest.is_dir():
        raise CommandLineError(f"output folder {folder}: {nearest} is not a folder")
    if not os.access(nearest, os.W_OK | os.X_OK):
        raise CommandLineError(f"output folder {folder}: {nearest} is not writable")
    return folder


# ---- options shared by the commands ------------------------------------------

def add_corner(parser):
    parser.add_argument("--corner", default=kit.DEFAULT_CORNER, type=corner_argument,
                        help=f"corner name (default {kit.DEFAULT_CORNER})")


def add_jobs(parser):
    parser.add_argument("--jobs", type=workers_argument,
                        help="parallel ngspice runs (default the cores this process "
                             "may use)")


def add_records(parser):
    parser.add_argument("--records", type=Path, default=kit.record_dir(),
                        help="records folder, one folder a corner inside "
                             "(default build/records)")


def add_proofs(parser):
    parser.add_argument("--proofs", type=Path, default=kit.proof_dir(),
                        help="proof folder, one folder a corner inside "
                             "(default build/proofs)")
