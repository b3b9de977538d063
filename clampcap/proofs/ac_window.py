# ------------------------------------------------------------------------------
# ac_window.py               .ac window along a branch, with jumps
# ------------------------------------------------------------------------------
#
# The window comparison integrates the .ac capacitance over the 10 to 90 %
# window on the .dc branch of the ramp's own direction (architecture, section
# 7). Small-signal integration misses the charge of a jump of that branch, a
# latch changing state between neighbouring 1 % points, so each jump's pin
# charge is measured by a transient between the .dc states either side of it
# and takes the place of the trapezoid over that interval.

import re
from dataclasses import dataclass

import numpy as np

from clampcap.method import decks, rawfile
from clampcap.proofs import ac_reference
from clampcap.proofs.ac_compare import FEMTO, AcCheckError, vector

JUMP_FRACTION  = 0.5                     # of the node's supply, one grid step
SUPPLY_SLACK   = 1e-3                    # of a supply, a node at its rail
SETTLE_LIMIT_V = ac_reference.TRACK_LIMIT_V
FOLD_POINTS    = 1                       # grid points a run widens a side
JUMP_STEPS     = 1000                    # tran steps of a jump deck, a count
RAIL_HOLD      = decks.MID_HOLD          # s, the reference ramp's own hold
PRE_HOLD       = decks.PRE_HOLD          # s, before the pin moves
COPIES         = 5                       # copies a deck, at most (cost)
RELTOL         = float(re.search(r"reltol=(\S+)", decks.OPTIONS).group(1))
VNTOL          = 1e-6                    # V, ngspice's default vntol
GRID_SLACK     = 1e-6                    # of the swing, a grid point on a sweep
EDGE_BRANCH    = ac_reference.DIRECTIONS # rise on the sweep up, fall down
OTHER_BRANCH   = {"up": "down", "down": "up"}


# ---- grid on a branch --------------------------------------------------------

def grid_indices(branch, grid, what):
    """Index of each window grid voltage among the branch's sweep points."""
    voltage = branch.voltage
    swing = float(voltage[-1] - voltage[0])
    indices = []
    for bias in grid:
        index = int(np.argmin(np.abs(voltage - bias)))
        if not abs(voltage[index] - bias) <= GRID_SLACK * swing:
            raise AcCheckError(f"{what}: no sweep point at {bias:.6g} V, the nearest "
                               f"at {voltage[index]:.6g} V")
        indices.append(index)
    if len(set(indices)) != len(indices):
        raise AcCheckError(f"{what}: two window points on one sweep point")
    return indices


def state_at(branch, index):
    """Node voltages of the branch at one sweep point: a .nodeset table."""
    return {name[2:-1]: float(values[index]) for name, values in branch.nodes.items()}


def _one_solution(pairs):
    """Whether every (a, b) pair of node voltages agrees within ngspice's tolerance."""
    return all(abs(a - b) <= RELTOL * max(abs(a), abs(b)) + VNTOL for a, b in pairs)


def same_state(first, second, first_index, second_index):
    """Whether two sweeps hold the same solution, within ngspice's tolerance."""
    if set(first.nodes) != set(second.nodes):
        raise AcCheckError("the sweeps up and down hold different nodes")
    return _one_solution((float(values[first_index]),
                          float(second.nodes[name][second_index]))
                         for name, values in first.nodes.items())


def on_branch(plot, branch, index):
    """Whether an operating point holds the branch's solution at one point."""
    return _one_solution((float(vector(plot, name).real[0]), float(values[index]))
                         for name, values in branch.nodes.items())


# ---- jumps -------------------------------------------------------------------

def node_supplies(branches, supplies):
    """Each node's supply: the least one at or above all it takes on the branches."""
    supplies = sorted(float(volts) for volts in supplies)
    if not supplies or supplies[0] <= 0:
        raise AcCheckError(f"supplies {supplies} V: one or more positive ones needed")
    found = {}
    for name in branches[0].nodes:
        highest = max(float(np.max(np.abs(branch.nodes[name]))) for branch in branches)
        found[name] = next((volts for volts in supplies
                            if highest <= volts * (1 + SUPPLY_SLACK)), supplies[-1])
    return found


@dataclass(frozen=True)
class Jump:
    """A step of the branch between window points lower and lower + 1."""
    lower:    int                        # window grid position
    node:     str                        # v(node) of the largest step
    step_v:   float
    supply_v: float


def jumps(branch, indices, supplies):
    """Each interval of the window where a node steps past its share of supply."""
    found = []
    for position in range(len(indices) - 1):
        first, second = indices[position], indices[position + 1]
        worst = None
        for name, values in branch.nodes.items():
            step = abs(float(values[second] - values[first]))
            share = step / supplies[name]
            if share > JUMP_FRACTION and (worst is None or share > worst[0]
                                          or (share == worst[0] and name < worst[1])):
                worst = (share, name, step)
        if worst is not None:
            found.append(Jump(position, worst[1], worst[2], supplies[worst[1]]))
    return found


def agreement(first, second, first_indices, second_indices):
    """Per window point, whether two branches agree within the settle limit."""
    return [all(abs(float(values[i]) - float(second.nodes[name][j])) <= SETTLE_LIMIT_V
                for name, values in first.nodes.items())
            for i, j in zip(first_indices, second_indices)]


@dataclass(frozen=True)
class Segment:
    """Window points a jump's run spans, by the edge's own direction."""
    before: int                          # window position the run starts at
    after:  int                          # window position it ends at
    jumps:  tuple                        # the Jumps inside it

    @property
    def lower(self):
        return min(self.before, self.after)

    @property
    def upper(self):
        return max(self.before, self.after)


def segments(edge, found, agree):
    """Each run of jumps, one point wider than its jumps on either side.

    The points next to a jump lie where the .ac capacitance diverges (a
    latch's fold) or spikes (a steep stage), and a 1 % trapezoid does not
    integrate it; so a run opens one point before the jump, or where the run
    before it closed, and closes no sooner than one point after it. The pin
    of a jump deck returns from the rail, so it ends in the other branch's
    state; a run therefore closes only where the two branches hold the same
    state, or at the window's far end.
    """
    if edge not in EDGE_BRANCH:
        raise AcCheckError(f"edge {edge!r}, not rise or fall")
    count = len(agree)
    rise = edge == "rise"
    # positions in the edge's own order: 0 where it opens the window
    def order(position):
        return position if rise else count - 1 - position
    flagged = {order(jump.lower if rise else jump.lower + 1): jump for jump in found}
    runs, step, closed = [], 0, 0
    while step < count - 1:
        if step not in flagged:
            step += 1
            continue
        end, needed = step + 1, step + 1 + FOLD_POINTS
        while end < count - 1 and (end < needed or end in flagged
                                   or not agree[order(end)]):
            if end in flagged:
                needed = max(needed, end + 1 + FOLD_POINTS)
            end += 1
        inside = tuple(flagged[k] for k in sorted(flagged) if step <= k < end)
        opens = max(step - FOLD_POINTS, closed)
        runs.append(Segment(order(opens), order(end), inside))
        step = closed = end
    return runs


def jump_path(edge, before_v, after_v, low, high, pace_s, hold_s):
    """(time, volts) of the pin: before, to the edge's end rail, back to after.

    The pin crosses the swing in pace_s and holds hold_s at the end. At
    fixed bias a latch node held by leakage alone may not flip in
    milliseconds, so the pin runs on to the rail where the edge ends, where
    the cell has one state, and returns; the pin charge between two .dc
    states does not depend on the path.
    """
    if edge not in EDGE_BRANCH:
        raise AcCheckError(f"edge {edge!r}, not rise or fall")
    rail = high if edge == "rise" else low
    pace = pace_s / (high - low)
    out  = PRE_HOLD + abs(rail - before_v) * pace
    back = out + RAIL_HOLD + abs(rail - after_v) * pace
    return [(0.0, before_v), (PRE_HOLD, before_v), (out, rail),
            (out + RAIL_HOLD, rail), (back, after_v), (back + hold_s, after_v)]


@dataclass(frozen=True)
class JumpCharge:
    charge_c:    float                   # pin charge, after state less before
    start_v:     float                   # largest node offset from before, t = 0
    start_node:  str
    settle_v:    float                   # largest node offset from after, at the end
    settle_node: str


def _largest_offset(plot, branch, index, sample):
    offsets = [(abs(float(vector(plot, name).real[sample]) - float(values[index])), name)
               for name, values in branch.nodes.items()]
    volts, name = max(offsets, key=lambda item: (item[0], item[1]))
    return volts, name[2:-1]


def jump_charge(plot, pin_name, edge_branch, other_branch, before, after, path_turn):
    """Pin charge of a jump deck's run, less the pin's .dc current.

    The .dc current of the edge's branch is taken off up to the rail
    (path_turn, s) and that of the other branch after it, as each holds the
    cell's state on that part of the path.
    """
    time    = np.asarray(vector(plot, "time").real, dtype=float)
    voltage = np.asarray(vector(plot, f"v({pin_name})").real, dtype=float)
    current = -np.asarray(vector(plot, "i(vpin)").real, dtype=float)
    if time.size < 2 or not np.all(np.isfinite(current)):
        raise AcCheckError("jump run: fewer than two points or a current not finite")
    conduction = np.where(time <= path_turn, edge_branch.current_at(voltage),
                          other_branch.current_at(voltage))
    total = float(np.trapezoid(current - conduction, time))
    start_v, start_node = _largest_offset(plot, edge_branch, before, 0)
    settle_v, settle_node = _largest_offset(plot, edge_branch, after, -1)
    return JumpCharge(float(total), start_v, start_node, settle_v, settle_node)


def read_jump(path, pin_name, edge_branch, other_branch, before, after, path_turn, what):
    try:
        plot = rawfile.read_plot(path)
    except (rawfile.RawFileError, OSError) as error:
        raise AcCheckError(f"{what}: {error}") from None
    return jump_charge(plot, pin_name, edge_branch, other_branch, before, after,
                       path_turn)


def jump_miss(measured, what):
    """Why a jump's run cannot stand, or None."""
    if measured.start_v > SETTLE_LIMIT_V:
        return (f"{what} does not start in the .dc state before the jump: "
                f"{measured.start_node} {1e3 * measured.start_v:.4g} mV off")
    if measured.settle_v > SETTLE_LIMIT_V:
        return (f"{what} does not settle in the .dc state after the jump: "
                f"{measured.settle_node} {1e3 * measured.settle_v:.4g} mV off at its "
                f"end, over the limit of {1e3 * SETTLE_LIMIT_V:g} mV")
    return None


# ---- window integral ---------------------------------------------------------

@dataclass(frozen=True)
class Window:
    ac_ff:      float                    # with every jump's charge
    smooth_ff:  float                    # trapezoid alone
    jump_ff:    float                    # ac_ff - smooth_ff


def window(grid, values_ff, charges):
    """The window capacitance; charges map a run's (lower, upper) to its charge.

    Each charge (C, counted by rising pin voltage) takes the place of the
    trapezoid over its run; smooth_ff is the trapezoid alone.
    """
    grid, values_ff = np.asarray(grid, dtype=float), np.asarray(values_ff, dtype=float)
    if grid.size < 2 or grid.shape != values_ff.shape:
        raise AcCheckError("window integral needs two or more bias points")
    if not np.all(np.diff(grid) > 0):
        raise AcCheckError("window bias points are not increasing")
    span = float(grid[-1] - grid[0])
    inside = np.zeros(grid.size - 1, dtype=bool)
    extra = 0.0
    for (lower, upper), charge_c in sorted(charges.items()):
        if not 0 <= lower < upper < grid.size:
            raise AcCheckError(f"jump run {lower} to {upper}, outside the window grid")
        if inside[lower:upper].any():
            raise AcCheckError(f"jump run {lower} to {upper} overlaps another")
        if not np.isfinite(charge_c):
            raise AcCheckError(f"jump run {lower} to {upper}: charge not finite")
        inside[lower:upper] = True
        extra += charge_c * FEMTO
    if not np.all(np.isfinite(values_ff)):
        raise AcCheckError("window .ac value is not finite")
    smooth_parts = 0.5 * (values_ff[1:] + values_ff[:-1]) * np.diff(grid)
    smooth = float(np.sum(smooth_parts))
    with_runs = float(np.sum(smooth_parts[~inside])) + extra
    return Window(with_runs / span, smooth / span, (with_runs - smooth) / span)


def segment_charge(edge, charge_c):
    """A jump's charge counted by rising pin voltage: a fall runs downward."""
    if edge not in EDGE_BRANCH:
        raise AcCheckError(f"edge {edge!r}, not rise or fall")
    return charge_c if edge == "rise" else -charge_c


# ---- decks of copies ---------------------------------------------------------

def chunks(items, size=COPIES):
    """Items in near-equal runs of at most size, in order."""
    items = list(items)
    if size < 1:
        raise AcCheckError(f"{size} copies a deck, one or more needed")
    count = -(-len(items) // size)
    if count == 0:
        return []
    bounds = [round(part * len(items) / count) for part in range(count + 1)]
    return [items[bounds[part]:bounds[part + 1]] for part in range(count)]


def copy_capacitances(plot, deck, pin_name):
    """.ac capacitance (fF) of each copy of a finished copies deck."""
    if not plot.is_complex:
        raise AcCheckError(f"{deck.name}: plot '{plot.plotname}' is not complex")
    frequency = plot.scale.real
    if frequency.size != 1 or not frequency[0] > 0:
        raise AcCheckError(f"{deck.name}: {frequency.size} frequencies, one positive "
                           f"frequency expected")
    values = []
    for index in range(len(deck.outputs[0].extra["biases"])):
        voltage = vector(plot, f"v({pin_name}_{index})")[0]
        current = -vector(plot, f"i(vpin{index})")[0]
        if voltage == 0:
            raise AcCheckError(f"{deck.name}: v({pin_name}_{index}) is zero, no "
                               f"admittance")
        values.append(float((current / voltage).imag / (2 * np.pi * frequency[0]))
                      * FEMTO)
    return values
