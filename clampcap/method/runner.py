# ------------------------------------------------------------------------------
# runner.py                  ngspice batch runs, failure rules and cache
# ------------------------------------------------------------------------------

import hashlib
import json
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import threading
import time
from concurrent.futures import FIRST_COMPLETED, ThreadPoolExecutor, wait
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from clampcap.method import kit, netlist, rawfile

BUILD_DIR  = kit.build_dir()
CACHE_DIR  = BUILD_DIR / "cache"
RUN_DIR    = BUILD_DIR / "runs"
RUN_LIMIT  = 900            # seconds; a guard against a hung process only
TEMPORARY  = "tmp"          # entries being written, inside the cache
REJECTED   = "rejected"     # entries that failed their check

# convergence: a failure of this deck's operating point or time step at its
# corner, not of the set-up
FAILURE_PATTERNS = (
    #            pattern                                         reason                                convergence
    (re.compile(r"^\s*error\b", re.I | re.M),                  "ngspice error",                      False),
    (re.compile(r"timestep too small", re.I),                   "timestep too small",                 True),
    (re.compile(r"simulation interrupted", re.I),               "simulation interrupted",             False),
    (re.compile(r"pause requested", re.I),                      "pause requested",                    False),
    (re.compile(r"singular matrix", re.I),                      "singular matrix",                    True),
    (re.compile(r"gmin stepping failed", re.I),                 "gmin stepping failed",               True),
    (re.compile(r"source stepping failed", re.I),               "source stepping failed",             True),
    (re.compile(r"transient op started", re.I),                 "transient operating point fallback", True),
    (re.compile(r"no convergence", re.I),                       "no convergence",                     True),
)
TT_PATTERN = re.compile(r"@(darea|dperim)\[tt\]\s*=\s*(\S+)", re.I)
INCLUDE_PATTERN = re.compile(r"^[ \t]*\.(include|inc)[ \t]+(\"[^\"]+\"|'[^']+'|\S+)"
                             r"|^[ \t]*\.(lib)[ \t]+(\"[^\"]+\"|'[^']+'|\S+)[ \t]+\S+",
                             re.I | re.M)
OSDI_PATTERN = re.compile(r"^[ \t]*osdi[ \t]+(\"[^\"]+\"|'[^']+'|\S+)", re.I | re.M)


class RunError(RuntimeError):
    def __init__(self, deck, reason, log=None, convergence=False, interrupted=False):
        self.deck, self.reason, self.log = deck, reason, log
        self.convergence = convergence
        self.interrupted = interrupted      # ngspice ended by SIGINT
        where = f" (log {log})" if log else ""
        deck_name = f"deck {deck}: " if deck else ""
        super().__init__(f"{deck_name}{reason}{where}")


class Interrupted(KeyboardInterrupt):
    """SIGINT during a pool, once its unfinished run folders are removed."""

    def __init__(self, removed):
        self.removed = removed
        super().__init__(f"interrupted; {removed} unfinished run folders removed")


@dataclass
class RunResult:
    deck:    str
    key:     str
    folder:  Path
    points:  dict = field(default_factory=dict)
    cached:  bool = False
    seconds: float = 0.0

    def raw(self, name):
        return self.folder / name


# ---- files a deck loads ------------------------------------------------------
# Project files (the staged netlist, the antenna repair) are copied into the
# run folder and named there by their bare names, so deck text and cache key
# are the same in every checkout.

def source_path():
    return [kit.model_dir(), kit.io_dir() / "spice",
            kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice"]


def _resolve(name, folders, local=None):
    name = name.strip("\"'")
    name = name.replace("$PDK_ROOT", str(kit.pdk_root())).replace("$PDK", kit.KIT_NAME)
    path = Path(name)
    if path.is_absolute():
        return path if path.is_file() else None
    if local and name in local:
        source = Path(local[name])
        return source.resolve() if source.is_file() else None
    for folder in folders:
        candidate = Path(folder) / path
        if candidate.is_file():
            return candidate.resolve()
    return None


def deck_files(deck):
    """(name as written, file) of every file the deck includes, nested too."""
    found, seen = [], set()
    queue = [(deck.text, None)]
    while queue:
        body, folder = queue.pop()
        for match in INCLUDE_PATTERN.finditer(body):
            name = match.group(2) or match.group(4)
            if folder is None:
                path = _resolve(name, source_path(), deck.files)
            else:
                path = _resolve(name, [folder] + source_path())
            if path is None:
                raise RunError(deck.name, f"included file {name} not found")
            if path not in seen:
                seen.add(path)
                found.append((name.strip("\"'"), path))
                queue.append((path.read_text(errors="replace"), path.parent))
    return found


def loaded_files(deck):
    return [path for _, path in deck_files(deck)]


def osdi_binaries(spiceinit_path):
    text = Path(spiceinit_path).read_text()
    binaries = []
    for match in OSDI_PATTERN.finditer(text):
        path = _resolve(match.group(1), [Path(spiceinit_path).parent])
        if path is None:
            raise RunError("spiceinit", f"OSDI binary {match.group(1)} not found")
        binaries.append(path)
    return binaries


@lru_cache(maxsize=1)
def ngspice_version():
    try:
        result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    except FileNotFoundError:
        raise RunError(None, "ngspice is not on PATH") from None
    match = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or not match:
        raise RunError(None, "ngspice -v gave no version")
    return match.group(0)


def file_digest(path):
    return hashlib.sha256(Path(path).read_bytes()).hexdigest()


def cache_key(deck, files=None):
    """SHA-256 of the deck, every file it loads, PDK_ROOT and ngspice."""
    if files is None:
        files = deck_files(deck)
    digest = hashlib.sha256()
    digest.update(deck.text.encode())
    spiceinit = kit.spiceinit()
    named = files + [(".spiceinit", spiceinit)] + \
        [(path.name, path) for path in osdi_binaries(spiceinit)]
    for name, path in named:
        digest.update(name.encode())
        digest.update(bytes.fromhex(file_digest(path)))
    digest.update(str(kit.pdk_root()).encode())
    digest.update(ngspice_version().encode())
    return digest.hexdigest()


# ---- static deck rules -------------------------------------------------------

def check_deck(deck, files):
    text = deck.text.lower()
    if any("sub!" in path.read_text(errors="replace").lower() for path in files):
        has_global = re.search(r"^\s*\.global\s+.*sub!", text, re.M)
        has_tie    = re.search(r"^\s*[rv]\S*\s+sub!\s+\S+", text, re.M)
        if not (has_global and has_tie):
            raise RunError(deck.name, "no DC path for sub! (substrate tie missing)")
    transient = any(output.analysis == "tran" for output in deck.outputs)
    if transient and not deck.repaired:
        raise RunError(deck.name, "transient deck without the antenna repair")
    if deck.repaired and not any(path.name == "antenna_repair.lib" for path in files):
        raise RunError(deck.name, "repaired deck does not include the antenna repair")
    if transient and text.count("stop after") < sum(
            output.analysis == "tran" for output in deck.outputs):
        raise RunError(deck.name, "transient without stop after N")


# ---- log and output rules ----------------------------------------------------

DIODE_CARDS = ("darea", "dperim")


def kit_diode_tt(files):
    """tt of the kit's darea and dperim cards among the files, by card."""
    found = {}
    for path in files:
        text = Path(path).read_text(errors="replace")
        if not re.search(r"^\s*\.model\s+(darea|dperim)\b", text, re.I | re.M):
            continue
        for name, card in netlist.model_cards(text).items():
            if name in DIODE_CARDS:
                found[name] = card["values"].get("tt", 0.0)
    return found


def check_log(deck, log_text, log_path=None, kit_tt=None):
    found = [(reason, convergence) for pattern, reason, convergence in FAILURE_PATTERNS
             if pattern.search(log_text)]
    if found:
        # an ngspice error line after a failed operating point is still a
        # convergence failure; one with none of them is not
        stalled = [reason for reason, convergence in found if convergence]
        if stalled:
            raise RunError(deck.name, ", ".join(stalled), log_path, convergence=True)
        raise RunError(deck.name, found[0][0], log_path)
    values = {name.lower(): value for name, value in TT_PATTERN.findall(log_text)}
    if kit_tt is None:
        kit_tt = kit_diode_tt(loaded_files(deck))
    if not deck.repaired and not kit_tt:
        return
    for card in DIODE_CARDS:
        if card not in values:
            raise RunError(deck.name, f"log does not show tt of {card}", log_path)
        try:
            shown = float(values[card])
        except ValueError:
            raise RunError(deck.name, f"tt of {card} reads {values[card]!r}",
                           log_path) from None
        if deck.repaired and shown != 0.0:
            raise RunError(deck.name, f"tt of {card} is {values[card]}, not 0", log_path)
        if not deck.repaired:
            expected = kit_tt.get(card)
            if not isinstance(expected, float):
                raise RunError(deck.name, f"the kit's {card} card gives no tt", log_path)
            if not math.isclose(shown, expected, rel_tol=1e-4):
                raise RunError(deck.name, f"tt of {card} is {values[card]}, not the "
                                          f"kit's {expected:g}, on a deck that keeps "
                                          "the kit's cards", log_path)


def check_output(deck, output, path):
    if not path.is_file():
        raise RunError(deck.name, f"{output.raw} was not written")
    try:
        plot = rawfile.read_plot(path)
    except rawfile.RawFileError as error:
        raise RunError(deck.name, str(error)) from None
    points = int(plot.points)
    if output.analysis == "dc" and "points" in output.extra \
            and points != output.extra["points"]:
        raise RunError(deck.name, f"{output.raw}: {points} sweep points, "
                                  f"expected {output.extra['points']}")
    if output.analysis == "tran":
        time = plot["time"].real
        if output.limit and points >= output.limit:
            raise RunError(deck.name, f"{output.raw}: {points} points, at the limit "
                                      f"of {output.limit}")
        if time[-1] < output.tstop * (1 - 1e-9):
            raise RunError(deck.name, f"{output.raw}: last time point {time[-1]:.4g} s "
                                      f"short of tstop {output.tstop:.4g} s")
    return points


# ---- live runs ---------------------------------------------------------------
# A pool notes each run folder and ngspice process until its deck has finished
# or failed. An interrupt stops the pool: no process starts and no entry is
# stored after it, the live processes are killed, and the folders still noted
# are the unfinished ones.

class LiveRuns:
    """Run folders and ngspice processes of the decks not yet finished."""

    def __init__(self):
        self.lock    = threading.RLock()
        self.stopped = False
        self.folders = {}                    # run folder: process or None

    def add(self, folder, deck_name=None):
        """Note a run folder before it is made; none once the pool has stopped."""
        with self.lock:
            if self.stopped:
                raise RunError(deck_name, "interrupted before its run folder was made")
            self.folders[folder] = None

    def start(self, deck, folder, command, **options):
        with self.lock:
            if self.stopped:
                raise RunError(deck.name, "interrupted before ngspice started")
            process = subprocess.Popen(command, **options)
            self.folders[folder] = process
            return process

    def finish(self, folder):
        with self.lock:
            self.folders.pop(folder, None)

    def stop(self):
        """No new process or entry; every live process killed."""
        with self.lock:
            self.stopped = True
            processes = [process for process in self.folders.values() if process]
        for process in processes:
            process.kill()

    def reap(self):
        """Wait for every killed process, once no new one can start.

        A KeyboardInterrupt inside Thread.join can mark a worker stopped while
        it still waits on its ngspice, so the pool's shutdown alone does not
        show that the process has ended before its folder is removed.
        """
        with self.lock:
            processes = [process for process in self.folders.values() if process]
        for process in processes:
            process.wait()

    def remove_unfinished(self):
        with self.lock:
            folders, self.folders = list(self.folders), {}
        for folder in folders:
            shutil.rmtree(folder, ignore_errors=True)
        return len(folders)


# ---- one run -----------------------------------------------------------------

_counter_lock = threading.Lock()
_counter = [0]


def _number():
    with _counter_lock:
        _counter[0] += 1
        return _counter[0]


def _run_folder(name, live):
    """A fresh run folder, noted as live first so that a stop counts it."""
    folder = RUN_DIR / f"{name}.{os.getpid()}.{_number()}"
    live.add(folder, name)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def execute(deck, folder, files=None, live=None):
    """Run a deck in its folder under the log and output rules."""
    folder = Path(folder)
    live   = live or LiveRuns()
    files  = loaded_files(deck) if files is None else files
    (folder / "deck.sp").write_text(deck.text)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    for name, source in deck.files.items():
        shutil.copy(source, folder / name)
    log_path = folder / "ngspice.log"
    start = time.monotonic()
    try:
        process = live.start(deck, folder, ["ngspice", "-b", "deck.sp"], cwd=folder,
                             env=kit.ngspice_env(), stdout=subprocess.PIPE,
                             stderr=subprocess.PIPE, text=True)
    except FileNotFoundError:
        raise RunError(deck.name, "ngspice is not on PATH") from None
    try:
        stdout, stderr = process.communicate(timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        process.kill()
        process.communicate()
        raise RunError(deck.name, f"no exit after {RUN_LIMIT} s", log_path) from None
    except BaseException:
        process.kill()
        process.wait()
        raise
    seconds = time.monotonic() - start
    log_path.write_text(stdout + stderr)
    # A terminal's Ctrl-C reaches ngspice too, which ends at once, maybe before
    # the pool's own handler runs; no deck may start after it.
    if process.returncode == -signal.SIGINT:
        live.stop()
        raise RunError(deck.name, "ngspice ended by SIGINT", log_path, interrupted=True)
    if process.returncode != 0:
        raise RunError(deck.name, f"exit code {process.returncode}", log_path)
    check_log(deck, stdout + stderr, log_path, kit_diode_tt(files))
    points = {output.raw: check_output(deck, output, folder / output.raw)
              for output in deck.outputs}
    return points, seconds


# ---- cache entries -----------------------------------------------------------
# The manifest holds the size and SHA-256 of every raw file of the entry,
# written when the run finishes. Every read checks them; an entry that does
# not match or does not read is moved aside and its deck run again.

def manifest_files(deck, folder):
    return {output.raw: dict(size=(folder / output.raw).stat().st_size,
                             sha256=file_digest(folder / output.raw))
            for output in deck.outputs}


def read_entry(deck, entry):
    """(manifest, None) of a usable cache entry, or (None, why not)."""
    manifest = entry / "manifest.json"
    try:
        data = json.loads(manifest.read_text())
        points, seconds, files = data["points"], data["seconds"], data["files"]
    except (OSError, ValueError, KeyError, TypeError) as error:
        return None, f"manifest does not read ({type(error).__name__}: {error})"
    if not (isinstance(points, dict) and isinstance(files, dict)):
        return None, "manifest points or files is not a table"
    for output in deck.outputs:
        record = files.get(output.raw)
        if not isinstance(record, dict) or output.raw not in points:
            return None, f"manifest lacks {output.raw}"
        path = entry / output.raw
        if not path.is_file():
            return None, f"{output.raw} is missing"
        size = path.stat().st_size
        if size != record.get("size"):
            return None, f"{output.raw} holds {size} bytes, the manifest {record.get('size')}"
        if file_digest(path) != record.get("sha256"):
            return None, f"{output.raw} does not match its SHA-256 in the manifest"
    if not isinstance(seconds, (int, float)):
        return None, "manifest seconds is not a number"
    return data, None


def set_aside(entry, cache_dir):
    folder = Path(cache_dir) / REJECTED
    folder.mkdir(parents=True, exist_ok=True)
    target = folder / f"{entry.name}.{os.getpid()}.{_number()}"
    shutil.move(str(entry), target)
    return target


# ---- cache writes ------------------------------------------------------------
# An entry is written in a temporary folder of the cache's own tmp/, checked,
# and renamed into place, so a full disk or a killed run leaves no half-written
# entry. A temporary folder is named KEY.PID.N and is never read as an entry;
# one whose process has ended is removed by the next pool.

def copy_file(source, target):
    shutil.copy2(source, target)


def write_manifest(folder, record):
    (folder / "manifest.json").write_text(json.dumps(record, indent=1))


def copy_folder(source, target):
    target.mkdir()
    for path in sorted(source.iterdir()):
        if path.is_dir():
            copy_folder(path, target / path.name)
        else:
            copy_file(path, target / path.name)


def temporary_folder(cache_dir, key):
    folder = Path(cache_dir) / TEMPORARY
    folder.mkdir(parents=True, exist_ok=True)
    return folder / f"{key}.{os.getpid()}.{_number()}"


def process_alive(pid):
    try:
        os.kill(pid, 0)
    except ProcessLookupError:
        return False
    except PermissionError:
        return True
    return True


def clean_temporaries(cache_dir=None):
    """Remove the temporary folders of ended processes; their count."""
    folder  = Path(cache_dir or CACHE_DIR) / TEMPORARY
    removed = 0
    for path in sorted(folder.glob("*.*.*")) if folder.is_dir() else ():
        parts = path.name.split(".")
        if len(parts) != 3 or not parts[1].isdigit():
            continue
        if not process_alive(int(parts[1])):
            shutil.rmtree(path, ignore_errors=True)
            removed += 1
    return removed


def store(deck, folder, entry, record, cache_dir, live):
    """Copy a finished run folder into the cache at entry, whole or not at all."""
    temporary = replaced = None
    try:
        temporary = temporary_folder(cache_dir, entry.name)
        copy_folder(folder, temporary)
        write_manifest(temporary, record)
        _, fault = read_entry(deck, temporary)
        if fault is not None:
            raise RunError(deck.name, f"cache entry written in {temporary}: {fault}")
        entry.parent.mkdir(parents=True, exist_ok=True)
        with live.lock:
            if live.stopped:
                raise RunError(deck.name, "interrupted before its cache entry was stored")
            # an entry run again by force, or one written meanwhile by another run
            if entry.exists():
                replaced = temporary_folder(cache_dir, entry.name)
                os.rename(entry, replaced)
            os.rename(temporary, entry)
            live.finish(folder)
    except OSError as error:
        raise RunError(deck.name, f"cache entry {entry} not written: "
                                  f"{error.strerror or error}",
                       folder / "ngspice.log") from None
    finally:
        for path in (temporary, replaced):
            if path is not None and path.exists():
                shutil.rmtree(path, ignore_errors=True)
    shutil.rmtree(folder, ignore_errors=True)


def run(deck, check=None, force=False, cache_dir=None, live=None):
    """Run one deck, or return its checked cache entry."""
    cache_dir = Path(cache_dir or CACHE_DIR)
    live  = live or LiveRuns()
    files = deck_files(deck)
    check_deck(deck, [path for _, path in files])
    key = cache_key(deck, files)
    entry = cache_dir / key[:2] / key
    if entry.exists() and not force:
        data, fault = read_entry(deck, entry)
        if fault is None:
            return RunResult(deck.name, key, entry, data["points"], cached=True,
                             seconds=data["seconds"])
        target = set_aside(entry, cache_dir)
        print(f"runner: cache entry {entry} of deck {deck.name}: {fault}; moved to "
              f"{target}, running the deck again", file=sys.stderr)

    folder = _run_folder(deck.name, live)
    try:
        points, seconds = execute(deck, folder, [path for _, path in files], live)
        if check is not None:
            check(deck, folder)
        record = dict(deck=deck.name, points=points, seconds=seconds,
                      files=manifest_files(deck, folder))
        store(deck, folder, entry, record, cache_dir, live)
    except KeyboardInterrupt:
        # a run outside a pool, interrupted in this thread
        live.stop()
        live.reap()
        raise Interrupted(live.remove_unfinished()) from None
    except BaseException as error:
        # a failed run keeps its folder and log; a stopped one is unfinished
        if not (live.stopped or getattr(error, "interrupted", False)):
            live.finish(folder)
        raise
    return RunResult(deck.name, key, entry, points, cached=False, seconds=seconds)


# ---- deck pool ---------------------------------------------------------------

def worker_count(workers=None):
    """Workers asked, or the cores this process may use; fewer than one fails."""
    if workers is None:
        # nproc honours OMP_NUM_THREADS, so count the cores this process may use
        return len(os.sched_getaffinity(0))
    if isinstance(workers, bool) or not isinstance(workers, int) or workers < 1:
        raise RunError(None, f"{workers!r} workers: at least one is needed")
    return workers


def duration(seconds):
    """Seconds as every progress and verdict line prints them."""
    return f"{seconds:.2f} s"


class Progress:
    """One stdout line a deck: TOOL: K/N DECK, then its seconds, cached or why not."""

    def __init__(self, tool, total, show=None):
        self.tool, self.total, self.count = tool, total, 0
        self.show = show or (lambda line: print(line, flush=True))

    def _line(self, name, what):
        self.count += 1
        if self.count > self.total:
            raise RunError(name, f"{self.tool}: deck {self.count} of {self.total} counted")
        self.show(f"{self.tool}: {self.count}/{self.total} {name} {what}")

    def finished(self, result):
        self._line(result.deck, "cached" if result.cached else duration(result.seconds))

    def failed(self, name, reason):
        self._line(name, f"failed, {reason}")

    def skipped(self, name, reason):
        self._line(name, f"not run, {reason}")

    def extend(self, count, why):
        """More decks than counted at the start, with the reason, in one line."""
        self.total += count
        self.show(f"{self.tool}: {count} more deck(s), {why}")

    def close(self):
        if self.count != self.total:
            raise RunError(None, f"{self.tool}: {self.count} decks accounted for, "
                                 f"{self.total} counted before the first run")


def _check_of(check, deck):
    if isinstance(check, dict):
        return check.get(deck.name)
    return check


def _stop(executor, live):
    """Kill the live runs, cancel the rest; the unfinished folders removed."""
    main = threading.current_thread() is threading.main_thread()
    previous = signal.signal(signal.SIGINT, signal.SIG_IGN) if main else None
    try:
        live.stop()
        executor.shutdown(wait=True, cancel_futures=True)
        live.reap()
        return live.remove_unfinished()
    finally:
        if main:
            signal.signal(signal.SIGINT, previous)


def run_decks(decks, workers=None, check=None, progress=None, stop_on_failure=True,
              force=False, cache_dir=None):
    """Every deck on one thread pool, one thread a run; {deck name: result}.

    check runs on each run folder before its result is cached: one check for
    every deck, or a table of them by deck name. progress is a tool name or a
    Progress that other calls share. With stop_on_failure the first failed
    run cancels the decks not yet started and raises; without it every deck
    runs, and a failed deck's entry is its RunError. SIGINT kills the live
    runs, removes their folders and raises Interrupted.
    """
    decks = list(decks)
    workers = worker_count(workers)
    names = [deck.name for deck in decks]
    twice = sorted({name for name in names if names.count(name) > 1})
    if twice:
        raise RunError(twice[0], "the deck stands twice in one pool")
    if not isinstance(progress, Progress):
        progress = Progress(progress or "runner", len(decks))
    clean_temporaries(cache_dir)
    results = {}
    live = LiveRuns()
    executor = ThreadPoolExecutor(max_workers=workers)
    try:
        pending = {executor.submit(run, deck, _check_of(check, deck), force=force,
                                   cache_dir=cache_dir, live=live): deck
                   for deck in decks}
        while pending:
            done = wait(list(pending), return_when=FIRST_COMPLETED).done
            for future in sorted(done, key=lambda entry: pending[entry].name):
                deck = pending.pop(future)
                try:
                    results[deck.name] = future.result()
                except RunError as error:
                    if stop_on_failure:
                        raise
                    results[deck.name] = error
                    progress.failed(deck.name, " ".join(error.reason.split()))
                    continue
                progress.finished(results[deck.name])
    except KeyboardInterrupt:
        raise Interrupted(_stop(executor, live)) from None
    finally:
        # after a failure the decks already running finish, unless interrupted
        try:
            executor.shutdown(wait=True, cancel_futures=True)
        except KeyboardInterrupt:
            raise Interrupted(_stop(executor, live)) from None
    return results


def failures(results):
    """The failed runs of a pool, by deck name."""
    return [results[name] for name in sorted(results)
            if isinstance(results[name], RunError)]
