# ------------------------------------------------------------------------------
# case_deck.py               one hand-written deck run in ngspice
# ------------------------------------------------------------------------------

import os
import shutil
import subprocess


def run_case(deck, folder):
    """ngspice in batch mode on a copy of deck in folder, one thread."""
    shutil.copy(deck, folder)
    result = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                            env=dict(os.environ, OMP_NUM_THREADS="1"),
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr
    return folder
