# ------------------------------------------------------------------------------
# runner.py                  ngspice batch runs, failure rules and cache
# ------------------------------------------------------------------------------

import hashlib
import json
import os
import re
import shutil
import subprocess
import threading
import time
from dataclasses import dataclass, field
from functools import lru_cache
from pathlib import Path

from clampcap import kit, rawfile

BUILD_DIR  = kit.ROOT / "build"
CACHE_DIR  = BUILD_DIR / "cache"
RUN_DIR    = BUILD_DIR / "runs"
RUN_LIMIT  = 900            # seconds; a guard against a hung process only

FAILURE_PATTERNS = (
    (re.compile(r"^\s*error\b", re.I | re.M),                  "ngspice error"),
    (re.compile(r"timestep too small", re.I),                   "timestep too small"),
    (re.compile(r"simulation interrupted", re.I),               "simulation interrupted"),
    (re.compile(r"pause requested", re.I),                      "pause requested"),
    (re.compile(r"singular matrix", re.I),                      "singular matrix"),
    (re.compile(r"gmin stepping failed", re.I),                 "gmin stepping failed"),
    (re.compile(r"source stepping failed", re.I),               "source stepping failed"),
    (re.compile(r"transient op started", re.I),                 "transient operating point fallback"),
    (re.compile(r"no convergence", re.I),                       "no convergence"),
)
TT_PATTERN = re.compile(r"@(darea|dperim)\[tt\]\s*=\s*(\S+)", re.I)
INCLUDE_PATTERN = re.compile(r"^[ \t]*\.(include|inc)[ \t]+(\"[^\"]+\"|'[^']+'|\S+)"
                             r"|^[ \t]*\.(lib)[ \t]+(\"[^\"]+\"|'[^']+'|\S+)[ \t]+\S+",
                             re.I | re.M)
OSDI_PATTERN = re.compile(r"^[ \t]*osdi[ \t]+(\"[^\"]+\"|'[^']+'|\S+)", re.I | re.M)


class RunError(RuntimeError):
    def __init__(self, deck, reason, log=None):
        self.deck, self.reason, self.log = deck, reason, log
        where = f" (log {log})" if log else ""
        super().__init__(f"deck {deck}: {reason}{where}")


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

def source_path():
    return [kit.model_dir(), kit.io_dir() / "spice",
            kit.kit_dir() / "libs.ref" / "sg13g2_stdcell" / "spice"]


def _resolve(name, base):
    name = name.strip("\"'")
    name = name.replace("$PDK_ROOT", str(kit.pdk_root())).replace("$PDK", kit.KIT_NAME)
    path = Path(name)
    if path.is_absolute():
        return path if path.is_file() else None
    for folder in [base] + source_path():
        candidate = Path(folder) / path
        if candidate.is_file():
            return candidate.resolve()
    return None


def loaded_files(text, base, deck="deck"):
    found, queue = [], [(text, Path(base))]
    while queue:
        body, folder = queue.pop()
        for match in INCLUDE_PATTERN.finditer(body):
            name = match.group(2) or match.group(4)
            path = _resolve(name, folder)
            if path is None:
                raise RunError(deck, f"included file {name} not found")
            if path not in found:
                found.append(path)
                queue.append((path.read_text(errors="replace"), path.parent))
    return found


def osdi_binaries(spiceinit_path):
    text = Path(spiceinit_path).read_text()
    binaries = []
    for match in OSDI_PATTERN.finditer(text):
        path = _resolve(match.group(1), Path(spiceinit_path).parent)
        if path is None:
            raise RunError("spiceinit", f"OSDI binary {match.group(1)} not found")
        binaries.append(path)
    return binaries


@lru_cache(maxsize=1)
def ngspice_version():
    result = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    match = re.search(r"ngspice-\S+", result.stdout)
    if result.returncode != 0 or not match:
        raise RunError("ngspice", "ngspice -v gave no version")
    return match.group(0)


def cache_key(deck, files=None):
    if files is None:
        files = loaded_files(deck.text, kit.ROOT, deck.name)
    digest = hashlib.sha256()
    digest.update(deck.text.encode())
    spiceinit = kit.spiceinit()
    for path in files + [spiceinit] + osdi_binaries(spiceinit):
        digest.update(str(path).encode())
        digest.update(hashlib.sha256(path.read_bytes()).digest())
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

def check_log(deck, log_text, log_path=None):
    for pattern, reason in FAILURE_PATTERNS:
        if pattern.search(log_text):
            raise RunError(deck.name, reason, log_path)
    values = {name.lower(): value for name, value in TT_PATTERN.findall(log_text)}
    if not deck.repaired:
        # a deck on the kit's own cards shows them unchanged where it prints them
        for card, value in values.items():
            if float(value) == 0.0:
                raise RunError(deck.name, f"tt of {card} is 0 on a deck that keeps "
                                          "the kit's cards", log_path)
    else:
        for card in ("darea", "dperim"):
            if card not in values:
                raise RunError(deck.name, f"log does not show tt of {card}", log_path)
            if float(values[card]) != 0.0:
                raise RunError(deck.name, f"tt of {card} is {values[card]}, not 0", log_path)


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


# ---- one run -----------------------------------------------------------------

_counter_lock = threading.Lock()
_counter = [0]


def _run_folder(name):
    with _counter_lock:
        _counter[0] += 1
        number = _counter[0]
    folder = RUN_DIR / f"{name}.{os.getpid()}.{number}"
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    return folder


def execute(deck, folder):
    """Run a deck in its folder under the log and output rules."""
    (folder / "deck.sp").write_text(deck.text)
    shutil.copy(kit.spiceinit(), folder / ".spiceinit")
    log_path = folder / "ngspice.log"
    start = time.monotonic()
    try:
        result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                                env=kit.ngspice_env(), capture_output=True,
                                text=True, timeout=RUN_LIMIT)
    except subprocess.TimeoutExpired:
        raise RunError(deck.name, f"no exit after {RUN_LIMIT} s", log_path)
    seconds = time.monotonic() - start
    log_path.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise RunError(deck.name, f"exit code {result.returncode}", log_path)
    check_log(deck, result.stdout + result.stderr, log_path)
    points = {o.raw: check_output(deck, o, folder / o.raw) for o in deck.outputs}
    return points, seconds


def run(deck, check=None, force=False, cache_dir=None):
    """Run one deck, or return its cache entry."""
    cache_dir = Path(cache_dir or CACHE_DIR)
    files = loaded_files(deck.text, kit.ROOT, deck.name)
    check_deck(deck, files)
    key = cache_key(deck, files)
    entry = cache_dir / key[:2] / key
    manifest = entry / "manifest.json"
    if manifest.is_file() and not force:
        data = json.loads(manifest.read_text())
        return RunResult(deck.name, key, entry, data["points"], cached=True,
                         seconds=data["seconds"])

    folder = _run_folder(deck.name)
    points, seconds = execute(deck, folder)
    if check is not None:
        check(deck, folder)

    entry.parent.mkdir(parents=True, exist_ok=True)
    if entry.exists():
        shutil.rmtree(entry)
    shutil.move(str(folder), entry)
    manifest.write_text(json.dumps(dict(deck=deck.name, points=points,
                                        seconds=seconds), indent=1))
    return RunResult(deck.name, key, entry, points, cached=False, seconds=seconds)
