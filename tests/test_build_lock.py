# ------------------------------------------------------------------------------
# test_build_lock.py         one make build at a time per checkout
# ------------------------------------------------------------------------------

import os
import subprocess
import sys

import pytest

from clampcap.method import build_lock, kit


@pytest.fixture
def sleeper():
    """A live process that is not an ancestor of this test."""
    process = subprocess.Popen([sys.executable, "-c", "import time; time.sleep(60)"])
    while build_lock._stat(process.pid) is None:
        pass
    yield process
    process.kill()
    process.wait()


def start(pid):
    return build_lock._stat(pid)[2]


def test_a_free_lock_is_taken(tmp_path):
    lock = tmp_path / "build" / "build.lock"
    build_lock.acquire(lock, os.getpid())
    assert build_lock.holder(lock) == (os.getpid(), start(os.getpid()))


def test_a_live_holder_refuses_naming_the_lock(tmp_path, sleeper):
    lock = tmp_path / "build.lock"
    lock.write_text(f"{sleeper.pid} {start(sleeper.pid)}\n")
    with pytest.raises(build_lock.LockError, match=rf"{lock} is held by another build "
                                                   rf"of this checkout \(make, process "
                                                   rf"{sleeper.pid}\)"):
        build_lock.acquire(lock, os.getpid())
    assert build_lock.holder(lock) == (sleeper.pid, start(sleeper.pid))


def test_an_ended_holder_frees_the_lock(tmp_path):
    ended = subprocess.run([sys.executable, "-c", "import os; print(os.getpid())"],
                           capture_output=True, text=True, check=True)
    lock = tmp_path / "build.lock"
    lock.write_text(f"{int(ended.stdout)} 1\n")
    build_lock.acquire(lock, os.getpid())
    assert build_lock.holder(lock)[0] == os.getpid()


def test_a_reused_process_number_is_not_the_holder(tmp_path, sleeper):
    lock = tmp_path / "build.lock"
    lock.write_text(f"{sleeper.pid} {start(sleeper.pid) - 1}\n")
    build_lock.acquire(lock, os.getpid())
    assert build_lock.holder(lock)[0] == os.getpid()


def test_a_build_under_the_holder_shares_the_lock(tmp_path, sleeper):
    lock = tmp_path / "build.lock"
    mine = f"{os.getpid()} {start(os.getpid())}\n"
    lock.write_text(mine)
    build_lock.acquire(lock, sleeper.pid)
    assert lock.read_text() == mine


@pytest.mark.parametrize("text", ["", "123\n", "pid start\n", "1 2 3\n"])
def test_a_garbled_lock_fails(tmp_path, text):
    lock = tmp_path / "build.lock"
    lock.write_text(text)
    with pytest.raises(build_lock.LockError, match="does not read as a process"):
        build_lock.acquire(lock, os.getpid())


def test_the_command_takes_the_lock_for_the_process_above_its_shell(tmp_path):
    lock = tmp_path / "build.lock"
    result = subprocess.run(["sh", "-c", f"{sys.executable} -m clampcap.method.build_lock "
                                         f"{lock}; true"],
                            cwd=kit.ROOT, capture_output=True, text=True)
    assert result.stdout.strip() == "ok"
    assert build_lock.holder(lock)[0] == os.getpid()
