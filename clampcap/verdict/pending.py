# ------------------------------------------------------------------------------
# pending.py                 reader and checks of signoff/pending
# ------------------------------------------------------------------------------

import re
from pathlib import Path

MISS_NAME    = "written"
KEY_FORM     = re.compile(r"^[A-Za-z0-9_.*+-]+:[A-Za-z0-9_.*/+-]+(:[A-Za-z0-9_.*/+-]+)?$")
WRITTEN_FORM = re.compile(rf"^{MISS_NAME}:([^/:\s]+)/([^/:\s]+)/([^/:\s]+)$")
YOSYS_KEY    = "proof:yosys_map/{corner}"
PATH_KEY     = "proof:path_check/{corner}"
SWAP_KEY     = "plan:fault:rise_fall_swap"
PRESENT_KEY  = "clampcap:liberty:{corner}/present"


class PendingError(RuntimeError):
    pass


# ---- miss rows ---------------------------------------------------------------

def pending_key(corner_name, cell, pin):
    return f"{MISS_NAME}:{cell}/{corner_name}/{pin}"


def _reason(rows):
    return "; ".join(f"{row['gate']}: {row['figure']}, limit {row['limit']}; "
                     f"{row['cause']}" for _, row in rows.iterrows())


def pending_rows(corner_name, misses):
    """One row per missing pin, keyed by cell, corner and pin."""
    return [f"{pending_key(corner_name, cell, pin):<58} {_reason(rows)}"
            for (cell, pin), rows in misses.groupby(["cell", "pin"], sort=True)]


# ---- reader ------------------------------------------------------------------

def read_pending(pending_path):
    """{key: reason} of signoff/pending, and a problem per bad line."""
    path = Path(pending_path)
    try:
        text = path.read_text(encoding="utf-8")
    except OSError as error:
        raise PendingError(f"pending list {path} does not read: "
                           f"{error.strerror}") from None
    except UnicodeDecodeError:
        raise PendingError(f"pending list {path} does not read: not UTF-8 text") from None
    rows, problems = {}, []
    for number, line in enumerate(text.splitlines(), 1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        key, _, reason = line.strip().partition(" ")
        where = f"{path} line {number} ({line.strip()[:60]!r})"
        if not KEY_FORM.match(key):
            problems.append(f"{where}: key is not in signoff's form NAME:CHECK[:ITEM]")
        elif not reason.strip():
            problems.append(f"{where}: row has no reason")
        elif key.startswith(f"{MISS_NAME}:") and not WRITTEN_FORM.match(key):
            problems.append(f"{where}: a {MISS_NAME} row is keyed by cell, corner and pin")
        elif key in rows:
            problems.append(f"{where}: key stands twice")
        else:
            rows[key] = reason.strip()
    return rows, problems


# ---- one corner --------------------------------------------------------------

def check_misses(corner_name, misses, rows):
    """Each miss on the list with its gates, figures and limits."""
    problems, expected = [], set()
    for (cell, pin), group in misses.groupby(["cell", "pin"], sort=True):
        key = pending_key(corner_name, cell, pin)
        expected.add(key)
        if key not in rows:
            problems.append(f"miss not on the pending list: {key}")
            continue
        for _, row in group.iterrows():
            numbers = re.findall(r"[-+]?\d+\.\d", row["figure"])
            if f"{row['gate']}:" not in rows[key]:
                problems.append(f"{key}: pending row does not name the gate {row['gate']}")
            elif numbers and numbers[0] not in rows[key]:
                problems.append(f"{key}: pending row does not give the measured "
                                f"{numbers[0]} of {row['gate']}")
            elif f"limit {row['limit']}" not in rows[key]:
                problems.append(f"{key}: pending row does not give the limit "
                                f"{row['limit']} of {row['gate']}")
    for key in rows:
        match = WRITTEN_FORM.match(key)
        if match and match.group(2) == corner_name and key not in expected:
            problems.append(f"pending row with no miss behind it: {key}")
    return problems


def check_proof_row(rows, key, judged, what):
    """A proof that judged nothing stands on the list; one that judged leaves it."""
    if not judged and key not in rows:
        return [f"the {what} judged nothing: {key} must stand on the pending list"]
    if judged and key in rows:
        return [f"the {what} judged {', '.join(judged)}: {key} must leave the "
                "pending list"]
    return []


def check_corner(corner_name, misses, pending_path, yosys_judged=None,
                 path_judged=None):
    """Problems of one corner's misses and proofs against the list.

    yosys_judged and path_judged name what each proof judged; None leaves
    that proof's row unchecked.
    """
    rows, problems = read_pending(pending_path)
    problems += check_misses(corner_name, misses, rows)
    if yosys_judged is not None:
        problems += check_proof_row(rows, YOSYS_KEY.format(corner=corner_name),
                                    yosys_judged, "Yosys map")
    if path_judged is not None:
        problems += check_proof_row(rows, PATH_KEY.format(corner=corner_name),
                                    path_judged, "path check")
    return problems


# ---- rise and fall swap fault ------------------------------------------------

def swap_tolerance_ff(rise, fall):
    # the specification's tolerance: 5 % or 10 fF, whichever is larger
    return max(0.05 * max(rise, fall), 10.0)


def largest_edge_difference(summary):
    """The pin nearest the swap tolerance: (row, difference in fF)."""
    if summary.empty:
        raise PendingError("no measured pin to judge the swap fault on")
    rise, fall = summary["rise_capacitance_ff"], summary["fall_capacitance_ff"]
    difference = (rise - fall).abs().to_numpy()
    tolerance  = [swap_tolerance_ff(rise_ff, fall_ff)
                  for rise_ff, fall_ff in zip(rise, fall)]
    position   = int((difference / tolerance).argmax())
    return summary.iloc[position], float(difference[position])


def check_swap_row(summary, rows):
    """The swap fault stays pending only while no measured pin qualifies.

    summary holds every measured pin of every built corner, with its corner.
    """
    row, difference = largest_edge_difference(summary)
    tolerance = swap_tolerance_ff(row["rise_capacitance_ff"], row["fall_capacitance_ff"])
    reason = rows.get(SWAP_KEY)
    if difference > tolerance:
        return [f"{row['cell']}/{row['pin']} differs by {difference:.2f} fF, over the swap "
                f"tolerance: the swap fault must run, not stand on the pending list"] \
            if reason is not None else []
    if reason is None:
        return [f"{SWAP_KEY} missing while no pin qualifies"]
    where = f"{row['cell']} {row['pin']} at {row['corner']}"
    if f"{difference:.2f} fF" not in reason or where not in reason:
        return [f"{SWAP_KEY} does not give the largest measured difference, "
                f"{difference:.2f} fF on {where}"]
    return []


# ---- across corners ----------------------------------------------------------

def check_corners(corner_names, summary, pending_path):
    """Problems that no single corner can find."""
    rows, problems = read_pending(pending_path)
    problems += check_swap_row(summary, rows)
    for name in corner_names:
        key = PRESENT_KEY.format(corner=name)
        if key in rows:
            problems.append(f"{key}: {name} is built, its present row must leave "
                            f"the pending list")
    return problems
