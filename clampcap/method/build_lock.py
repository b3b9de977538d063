# ------------------------------------------------------------------------------
# build_lock.py              one make build at a time per checkout
# ------------------------------------------------------------------------------
# The Makefile calls this at parse time, from the standard library alone,
# before the build's virtual environment exists. The lock file names the make
# process that holds it and when that process started, so a lock whose make
# has ended is free without a release, and a reused process number is not
# taken for the holder. A make started under the holder (make corners runs
# make library) shares the lock.

import fcntl
import os
import sys
from pathlib import Path

SHELLS = ("sh", "dash", "bash")


class LockError(RuntimeError):
    pass


# ---- processes ---------------------------------------------------------------

def _stat(pid):
    """(command name, parent, start time in clock ticks), or None if gone."""
    try:
        text = Path(f"/proc/{pid}/stat").read_text()
    except OSError:
        return None
    name   = text[text.index("(") + 1:text.rindex(")")]
    fields = text[text.rindex(")") + 2:].split()
    return name, int(fields[1]), int(fields[19])


def ancestors(pid):
    """The process and every parent up to init."""
    chain = []
    while pid > 1:
        found = _stat(pid)
        if found is None:
            break
        chain.append(pid)
        pid = found[1]
    return chain


def make_process(pid):
    """The first process up from pid that is not a shell."""
    for candidate in ancestors(pid):
        found = _stat(candidate)
        if found and found[0] not in SHELLS:
            return candidate
    raise LockError(f"no make process above process {pid}")


def alive(pid, start):
    found = _stat(pid)
    return found is not None and found[2] == start


# ---- lock --------------------------------------------------------------------

def holder(lock):
    """(pid, start) written in the lock file, or None if there is none."""
    lock = Path(lock)
    if not lock.exists():
        return None
    try:
        pid, start = lock.read_text().split()
        return int(pid), int(start)
    except (OSError, UnicodeDecodeError, ValueError):
        raise LockError(f"{lock} does not read as a process and its start time; "
                        "remove it if no build of this checkout runs") from None


def acquire(lock, pid):
    """Take the lock for the make process pid, or raise naming the holder."""
    lock = Path(lock)
    lock.parent.mkdir(parents=True, exist_ok=True)
    found = _stat(pid)
    if found is None:
        raise LockError(f"process {pid} is gone")
    guard = lock.with_name(lock.name + ".guard")
    with guard.open("a") as handle:
        fcntl.flock(handle, fcntl.LOCK_EX)
        held = holder(lock)
        if held and alive(*held) and held[0] not in ancestors(pid):
            raise LockError(f"{lock} is held by another build of this checkout "
                            f"(make, process {held[0]}): wait for it to end or stop it")
        if not (held and alive(*held) and held[0] in ancestors(pid)):
            temporary = lock.with_name(f".{lock.name}.{os.getpid()}")
            temporary.write_text(f"{pid} {found[2]}\n")
            os.replace(temporary, lock)


# ---- command line ------------------------------------------------------------

def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("build_lock: one argument, the lock file")
        return 1
    try:
        acquire(argv[0], make_process(os.getppid()))
    except LockError as error:
        print(error)
        return 1
    print("ok")
    return 0


if __name__ == "__main__":
    sys.exit(main())
