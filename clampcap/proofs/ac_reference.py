# ------------------------------------------------------------------------------
# ac_reference.py            quasi-static reference ramp of core pins
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from clampcap.proofs.ac_compare import EDGES, AcCheckError

SETTLE_PCT    = 2.0                      # dQ/dV change of one more doubling
DOUBLINGS_MAX = 5                        # a count, never a time


# ---- slews -------------------------------------------------------------------

def doubling_slews(slew_ns, doublings=DOUBLINGS_MAX):
    """The index's slowest slew and each of its doublings (ns)."""
    slew_ns = float(slew_ns)
    if not (np.isfinite(slew_ns) and slew_ns > 0):
        raise AcCheckError(f"slowest index slew {slew_ns!r} ns, no reference ramp")
    return [slew_ns * 2.0 ** count for count in range(doublings + 1)]


# ---- settling ----------------------------------------------------------------

@dataclass(frozen=True)
class Search:
    settled:    bool
    doublings:  int                      # doublings to the reference slew
    slew_ns:    float                    # reference slew, or the last one tried
    change_pct: float                    # what one more doubling moved
    place:      str                      # bias point and edge of that change
    changes:    tuple                    # change of each doubling tried (%)

    @property
    def kind(self):
        return "index" if self.settled and self.doublings == 0 else "reference"

    def note(self):
        if self.settled:
            return ""
        steps = ", ".join(f"{change:.2f}" for change in self.changes)
        return (f"reference ramp not settled: {len(self.changes)} doublings to "
                f"{self.slew_ns:g} ns moved the fitted dQ/dV by {steps} %, the last "
                f"by {self.change_pct:.2f} % at {self.place}, not under "
                f"{SETTLE_PCT:g} %")


def largest_change(before, after, biases, percents):
    """Largest relative dQ/dV change (%) over bias points and edges, and where."""
    found = []
    for bias, percent in zip(biases, percents):
        for edge in EDGES:
            old = before.capacitance_ff(edge, bias)
            new = after.capacitance_ff(edge, bias)
            if not (np.isfinite(old) and np.isfinite(new)) or old == 0:
                raise AcCheckError(f"fitted dQ/dV of {old!r} and {new!r} fF at "
                                   f"{percent:g} % {edge}: no relative change")
            found.append((100.0 * abs(new - old) / abs(old), f"{percent:g} % {edge}"))
    if not found:
        raise AcCheckError("no bias point to judge the reference ramp at")
    return max(found, key=lambda item: item[0])


def settle(fits, slews, biases, percents, settle_pct=SETTLE_PCT):
    """Walk the doublings until one more moves every point by under settle_pct.

    fits[k] is the Q(V) fit of slews[k]; slews[0] is the index's slowest slew.
    The reference is the first slew whose next doubling moves the fitted dQ/dV
    at every bias point and edge by less than settle_pct. With none among the
    doublings given, the search misses and names the last change.
    """
    if len(fits) != len(slews) or len(slews) < 2:
        raise AcCheckError(f"{len(fits)} fits for {len(slews)} slews, two or more "
                           f"of each needed")
    changes = []
    for count in range(len(slews) - 1):
        change, place = largest_change(fits[count], fits[count + 1], biases, percents)
        changes.append(change)
        if change < settle_pct:
            return Search(True, count, float(slews[count]), change, place,
                          tuple(changes))
    return Search(False, len(slews) - 1, float(slews[-1]), change, place,
                  tuple(changes))


def judge_search(rows, search):
    """Fail every point row of a pin and state whose reference did not settle."""
    if search is None or search.settled:
        return rows
    for row in rows:
        row["passes"] = False
        row["note"] = "; ".join(text for text in (row.get("note", ""), search.note())
                                if text)
    return rows
