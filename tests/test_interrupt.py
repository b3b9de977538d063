# ------------------------------------------------------------------------------
# test_interrupt.py          SIGINT during characterisation and the proofs
# ------------------------------------------------------------------------------

import ast
import os
import select
import shutil
import signal
import subprocess
import sys
from pathlib import Path

import pytest

from clampcap.method import command_line, decks, kit, runner, sweep

CORNER = kit.corner(kit.DEFAULT_CORNER)
CELLS  = ("sg13g2_IOPadIn", "sg13g2_IOPadTriOut16mA")   # a short deck, then six more
SHORT_DECK = f"ramp_sg13g2_IOPadIn_pad_none_{CORNER.name}"
JOBS   = 2
POLLS  = 600                                              # of 50 ms each
COMMANDS = {"characterise":      "clampcap/method/characterise.py",
            "ac_check":          "clampcap/proofs/ac_check.py",
            "path_check":        "clampcap/proofs/path_check.py",
            "three_state_check": "clampcap/proofs/three_state_check.py"}


# ---- processes ---------------------------------------------------------------

def processes():
    """(pid, name, state, working folder) of every process /proc shows."""
    found = []
    for folder in Path("/proc").iterdir():
        if not folder.name.isdigit():
            continue
        try:
            stat = (folder / "stat").read_text()
            cwd  = Path(os.readlink(folder / "cwd"))
        except OSError:
            continue
        name  = stat[stat.index("(") + 1:stat.rindex(")")]
        state = stat[stat.rindex(")") + 2:].split()[0]
        found.append((int(folder.name), name, state, cwd))
    return found


def running_under(folder):
    """Live processes whose working folder lies under folder."""
    return [pid for pid, _, state, cwd in processes()
            if state != "Z" and (cwd == folder or folder in cwd.parents)]


def stand_in(folder):
    """An ngspice on PATH that runs the short deck and hangs on the others.

    A hung deck ends only when the runner kills it, so a runner that waits
    for its runs to finish never exits.
    """
    real = shutil.which("ngspice")
    assert real, "ngspice is not on PATH"
    folder.mkdir()
    script = folder / "ngspice"
    script.write_text(f"""#!/bin/sh
case "$1 $(basename "$PWD")" in
  "-v "*|"-b {SHORT_DECK}".*) exec {real} "$@" ;;
esac
exec {sys.executable} -c "import time; time.sleep(600)"
""")
    script.chmod(0o755)
    return folder


def ramp_decks():
    """Decks of the characterisation below, by name."""
    thresholds = sweep.slew_thresholds(CORNER)
    built = {}
    for pin in kit.load_pins():
        if pin.cell not in CELLS:
            continue
        slews = sweep.pin_slews(pin, CORNER)
        for state in pin.states:
            deck = decks.ramp_deck(pin, state, CORNER, slews, thresholds=thresholds)
            built[deck.name] = deck
    return built


# ---- characterisation --------------------------------------------------------

def interrupted_characterisation(tmp_path, send):
    """A characterisation sent a signal mid-run; (status, stdout, stderr, left).

    send(pid) signals the command once the short deck has finished and both
    workers run a deck; left holds the processes still working under the
    build folder when the command has ended, which are then killed.
    """
    build = tmp_path / "build"
    path  = stand_in(tmp_path / "bin")
    environment = dict(os.environ, CLAMPCAP_BUILD=str(build), OMP_NUM_THREADS="1",
                       PATH=f"{path}:{os.environ['PATH']}")
    process = subprocess.Popen(
        [sys.executable, "-m", "clampcap.method.characterise", "--cells", *CELLS,
         "--jobs", str(JOBS), "--records", str(tmp_path / "records")],
        cwd=kit.ROOT, env=environment, stdout=subprocess.PIPE, stderr=subprocess.PIPE,
        process_group=0,
        # a background shell hands SIGINT down ignored
        preexec_fn=lambda: signal.signal(signal.SIGINT, signal.SIG_DFL))
    output, rest, error, left = b"", b"", b"", []
    try:
        for _ in range(POLLS):
            if select.select([process.stdout], [], [], 0.05)[0]:
                output += os.read(process.stdout.fileno(), 65536)
            if f"characterise: 1/7 {SHORT_DECK} ".encode() in output \
                    and len(running_under(build / "runs")) == JOBS:
                break
            assert process.poll() is None, output.decode()
        else:
            pytest.fail(f"no finished deck beside {JOBS} live runs in {POLLS} polls")
        send(process.pid)
        rest, error = process.communicate(timeout=60)
    finally:
        if process.poll() is None:
            process.kill()
            process.communicate()
        left = running_under(build)
        for pid in left:
            os.kill(pid, signal.SIGKILL)
    return process.returncode, (output + rest).decode(), error.decode(), left


@pytest.mark.parametrize("send", [
    lambda pid: os.kill(pid, signal.SIGINT),
    lambda pid: os.killpg(pid, signal.SIGINT)],
    ids=["to the command", "to its process group, as Ctrl-C"])
def test_sigint_during_characterisation(tmp_path, send):
    build = tmp_path / "build"
    status, output, error, left = interrupted_characterisation(tmp_path, send)

    # one line and status 130
    assert status == command_line.INTERRUPTED, error
    assert error.splitlines() == [f"characterise: interrupted; {JOBS} unfinished run "
                                  "folders removed, the cache untouched"]

    # no run folder, no run, no records
    assert left == []
    assert list((build / "runs").iterdir()) == []
    assert not (tmp_path / "records" / CORNER.name).exists()

    # the finished deck's entry, whole, and no temporary
    assert [line for line in output.splitlines() if "/7 " in line] == \
        [line for line in output.splitlines() if SHORT_DECK in line]
    built = ramp_decks()
    [entry] = sorted((build / "cache").glob("??/*"))
    assert entry.name == runner.cache_key(built[SHORT_DECK])
    assert runner.read_entry(built[SHORT_DECK], entry)[1] is None
    assert list((build / "cache" / runner.TEMPORARY).glob("*")) == []


def test_sigterm_during_characterisation_leaves_no_run(tmp_path):
    status, _, err, left = interrupted_characterisation(
        tmp_path, lambda pid: os.kill(pid, signal.SIGTERM))
    assert status == 143
    assert err.splitlines() == ["characterise: terminated; 2 unfinished run folders "
                                "removed, the cache untouched"]
    assert left == []
    assert list((tmp_path / "build" / "runs").iterdir()) == []


# ---- every command ------------------------------------------------------------

def final_call(path):
    """Source of the statement under the last `if __name__ == "__main__":`."""
    tree = ast.parse((kit.ROOT / path).read_text())
    last = tree.body[-1]
    assert isinstance(last, ast.If) and "__main__" in ast.unparse(last.test)
    return ast.unparse(last.body[0])


@pytest.mark.parametrize("tool", list(COMMANDS))
def test_every_command_running_decks_ends_through_the_interrupt_wrapper(tool):
    expected = "TOOL" if tool == "three_state_check" else repr(tool)
    assert final_call(COMMANDS[tool]) == \
        f"sys.exit(command_line.exit_status(main, {expected}))"


@pytest.mark.parametrize("interrupt, line", [
    (runner.Interrupted(3), "tool: interrupted; 3 unfinished run folders removed, "
                            "the cache untouched"),
    (runner.Interrupted(1), "tool: interrupted; 1 unfinished run folder removed, "
                            "the cache untouched"),
    (KeyboardInterrupt(),   "tool: interrupted; 0 unfinished run folders removed, "
                            "the cache untouched")],
    ids=["pool of three", "pool of one", "outside a pool"])
def test_interrupt_is_one_line_and_status_130(capsys, interrupt, line):
    def main():
        print("tool: 1/9 deck_a 1.00 s")
        raise interrupt

    assert command_line.exit_status(main, "tool") == 130
    captured = capsys.readouterr()
    assert captured.err.splitlines() == [line]
    assert captured.out == "tool: 1/9 deck_a 1.00 s\n"


def test_status_of_a_main_that_ends_is_its_own():
    assert command_line.exit_status(lambda: 0, "tool") == 0
    assert command_line.exit_status(lambda: 1, "tool") == 1
