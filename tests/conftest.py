# ------------------------------------------------------------------------------
# conftest.py                temporary build folder and staged netlist
# ------------------------------------------------------------------------------

import os
import shutil
import tempfile

# Set before any clampcap module reads it, so no test writes into the
# checkout's own build/.
BUILD = tempfile.mkdtemp(prefix="clampcap-test-build-")
os.environ["CLAMPCAP_BUILD"] = BUILD

import pytest                                               # noqa: E402

from clampcap.method import decks, kit, staging                    # noqa: E402


def pytest_sessionfinish(session, exitstatus):
    shutil.rmtree(BUILD, ignore_errors=True)


@pytest.fixture(scope="session", autouse=True)
def staged_netlist():
    assert kit.build_dir() == kit.Path(BUILD)
    rows = staging.stage()
    assert staging.absent_cells(rows) == []
    return decks.staged_netlist()
