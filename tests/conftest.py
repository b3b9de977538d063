# ------------------------------------------------------------------------------
# conftest.py                staged netlist for every test session
# ------------------------------------------------------------------------------

import pytest

from clampcap import staging


@pytest.fixture(scope="session", autouse=True)
def staged_netlist():
    # decks name build/netlist/sg13g2_io.spi, which a fresh clone lacks
    rows = staging.stage()
    assert staging.absent_cells(rows) == []
    return staging.STAGED
