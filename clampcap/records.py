# ------------------------------------------------------------------------------
# records.py                 one reader for the CSV records
# ------------------------------------------------------------------------------

from pathlib import Path

import pandas as pd

# hashes stay text, so a hash of digits keeps its leading zeros
TEXT_COLUMNS = {"deck_hash": str, "ramp_hash": str, "ac_hash": str, "state": str}


def read_frame(source, what, error=ValueError):
    """A record as a frame, from a frame or a CSV path; (frame, source name)."""
    if isinstance(source, pd.DataFrame):
        return source, f"{what} frame"
    path = Path(source)
    if not path.is_file():
        raise error(f"{what} {path} not found")
    try:
        frame = pd.read_csv(path, dtype=TEXT_COLUMNS)
    except Exception as exception:
        raise error(f"{what} {path} does not read: {exception}") from None
    return frame, str(path)
