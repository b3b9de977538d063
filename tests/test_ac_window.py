# ------------------------------------------------------------------------------
# test_ac_window.py          .ac window along a branch, with jumps
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from case_deck import run_case
from clampcap.method import charge, decks, rawfile
from clampcap.proofs import ac_reference, ac_window
from clampcap.proofs.ac_compare import AcCheckError
from clampcap.proofs.ac_reference import Branch
from clampcap.proofs.ac_window import Jump, JumpCharge, Segment

CASES      = Path(__file__).resolve().parent / "cases" / "window"
LOW        = 0.0                             # V
HIGH       = 1.2                             # V
SUPPLIES   = (1.2, 3.3)                      # V, core and pad

# latch.sp
C_PIN      = 20e-15                          # F, cp
C_COUPLE   = 10e-15                          # F, cc
RAMP_S     = 100e-9                          # s, swing of the slow ramp
WINDOW     = LOW + (HIGH - LOW) * np.arange(10, 91) / 100.0


def branch(nodes, voltage=None, current=None, direction="up"):
    """A Branch by rising pin voltage; nodes name -> values at each point."""
    size = len(next(iter(nodes.values())))
    voltage = np.linspace(LOW, HIGH, size) if voltage is None else voltage
    current = np.zeros(size) if current is None else current
    return Branch(direction, np.asarray(voltage, dtype=float),
                  np.asarray(current, dtype=float),
                  {f"v({name})": np.asarray(values, dtype=float)
                   for name, values in nodes.items()})


def tran_plot(vectors):
    vectors = {name: np.asarray(values) for name, values in vectors.items()}
    return rawfile.Plot("fake", "", "Transient Analysis", "real", list(vectors),
                        vectors, len(vectors["time"]))


def ac_plot(vectors, frequency=(1e6,), flags="complex"):
    vectors = {"frequency": np.asarray(frequency, dtype=complex),
               **{name: np.atleast_1d(np.asarray(values, dtype=complex))
                  for name, values in vectors.items()}}
    return rawfile.Plot("fake", "", "AC Analysis", flags, list(vectors), vectors,
                        len(frequency))


def copies_deck(count):
    biases = [0.3 * (index + 1) for index in range(count)]
    return decks.Deck("copies", "", [decks.Output("ac.raw", "ac",
                                                  extra=dict(biases=biases))], False)


def jump(lower, node="a", step=1.0, supply=1.2):
    return Jump(lower, f"v({node})", step, supply)


# ---- grid on a branch --------------------------------------------------------

@pytest.mark.parametrize("offset, found", [(0.9e-6, True), (1.1e-6, False)])
def test_window_point_within_its_slack_of_a_sweep_point(offset, found):
    # slack is 1e-6 of the 1.2 V swing
    sweep = branch({"a": np.zeros(5)})
    grid = [0.3, 0.6 + offset * 1.2]
    if found:
        assert ac_window.grid_indices(sweep, grid, "sweep") == [1, 2]
    else:
        with pytest.raises(AcCheckError, match="sweep: no sweep point at 0.600001"):
            ac_window.grid_indices(sweep, grid, "sweep")


def test_two_window_points_on_one_sweep_point_fail():
    sweep = branch({"a": np.zeros(5)})
    with pytest.raises(AcCheckError, match="two window points on one sweep point"):
        ac_window.grid_indices(sweep, [0.6, 0.6 + 0.5e-6], "sweep")


def test_state_at_names_the_nodes_bare():
    sweep = branch({"a": [0.1, 0.2, 0.3], "xcell.b": [1.0, 0.9, 0.8]})
    assert ac_window.state_at(sweep, 1) == {"a": 0.2, "xcell.b": 0.9}


# ---- same state and agreement ------------------------------------------------

@pytest.mark.parametrize("level, offset, same", [
    # reltol 1e-4 of the larger and vntol 1e-6 V: 101 uV at 1 V
    (1.0, 1.00e-4, True),
    (1.0, 1.02e-4, False),
    # reltol of the larger: 101.010 uV at 1 V against 1.000101 V
    (1.0, 1.01005e-4, True),
    (-1.0, -1.00e-4, True),
    (-1.0, -1.02e-4, False),
    (0.0, 0.99e-6, True),
    (0.0, 1.01e-6, False),
])
def test_same_state_within_ngspice_tolerance(level, offset, same):
    first  = branch({"a": [level, 0.5], "b": [0.2, 0.2]})
    second = branch({"a": [0.7, level + offset], "b": [0.2, 0.2]})
    assert ac_window.same_state(first, second, 0, 1) is same
    assert ac_window.same_state(second, first, 1, 0) is same


def test_same_state_of_sweeps_with_different_nodes_fails():
    with pytest.raises(AcCheckError, match="hold different nodes"):
        ac_window.same_state(branch({"a": [0.0]}), branch({"b": [0.0]}), 0, 0)


def operating_point(nodes):
    vectors = {f"v({name})": np.array([volts]) for name, volts in nodes.items()}
    return rawfile.Plot("fake", "", "Operating Point", "real", list(vectors), vectors, 1)


# a at 1 V within 101 uV, b at 0.2 V within 21 uV
@pytest.mark.parametrize("offsets, held", [
    ((1.00e-4, 0.0),    True),
    ((1.02e-4, 0.0),    False),
    ((0.0,     2.0e-5), True),
    ((0.0,     2.2e-5), False),
])
def test_operating_point_on_the_branch_within_ngspice_tolerance(offsets, held):
    sweep = branch({"a": [0.3, 1.0], "b": [0.0, 0.2]})
    point = operating_point({"a": 1.0 + offsets[0], "b": 0.2 + offsets[1]})
    assert ac_window.on_branch(point, sweep, 1) is held


def test_operating_point_without_a_node_of_the_branch_fails():
    sweep = branch({"a": [0.3, 1.0], "b": [0.0, 0.2]})
    with pytest.raises(AcCheckError, match=r"no vector 'v\(b\)'"):
        ac_window.on_branch(operating_point({"a": 1.0}), sweep, 1)


@pytest.mark.parametrize("offset, agree", [(0.0499, True), (0.0501, False)])
def test_branches_agree_within_the_settle_limit(offset, agree):
    up   = branch({"a": [0.0, 0.0, 0.0], "b": [1.2, 1.2, 1.2]})
    down = branch({"a": [0.0, offset, -offset], "b": [1.2, 1.2, 1.2]})
    assert ac_window.agreement(up, down, [0, 1, 2], [0, 1, 2]) == [True, agree, agree]


def test_agreement_pairs_each_branch_by_its_own_index():
    up   = branch({"a": [0.0, 0.5, 1.0]})
    down = branch({"a": [1.0, 0.5, 0.0]})
    assert ac_window.agreement(up, down, [0, 1, 2], [2, 1, 0]) == [True, True, True]


# ---- node supplies -----------------------------------------------------------

@pytest.mark.parametrize("above, supply", [(0.9e-3, 1.2), (1.1e-3, 3.3)])
def test_node_supply_within_its_slack(above, supply):
    peak = 1.2 * (1 + above)
    up   = branch({"a": [0.0, 0.6, peak]})
    down = branch({"a": [0.0, 0.6, 1.0]})
    assert ac_window.node_supplies([up, down], SUPPLIES) == {"v(a)": supply}
    assert ac_window.node_supplies([down, up], SUPPLIES[::-1]) == {"v(a)": supply}


def test_node_supply_of_each_node_over_both_branches():
    # b peaks on the sweep down alone; c lies below ground; d above every supply
    up   = branch({"a": [0.0, 1.2], "b": [0.0, 1.0], "c": [-1.5, 0.0], "d": [0.0, 3.5]})
    down = branch({"a": [0.0, 1.2], "b": [0.0, 3.0], "c": [0.0, 0.0], "d": [0.0, 3.5]})
    assert ac_window.node_supplies([up, down], SUPPLIES) == {
        "v(a)": 1.2, "v(b)": 3.3, "v(c)": 3.3, "v(d)": 3.3}


@pytest.mark.parametrize("supplies", [(), (0.0, 1.2), (-1.2, 3.3)])
def test_node_supplies_without_positive_supplies_fail(supplies):
    with pytest.raises(AcCheckError, match="one or more positive ones needed"):
        ac_window.node_supplies([branch({"a": [0.0, 1.0]})], supplies)


# ---- jumps -------------------------------------------------------------------

@pytest.mark.parametrize("share, flagged", [(0.5005, True), (0.4995, False)])
def test_jump_past_half_the_supply(share, flagged):
    step = share * 1.2
    sweep = branch({"a": [0.0, 0.0, step, step]})
    found = ac_window.jumps(sweep, [0, 1, 2, 3], {"v(a)": 1.2})
    assert found == ([Jump(1, "v(a)", pytest.approx(step), 1.2)] if flagged else [])


def test_jump_between_window_points_not_sweep_points():
    # 0.4 V a sweep step, 0.8 V across the window's step of three
    sweep = branch({"a": [0.0, 0.0, 0.4, 0.8, 0.8]})
    assert ac_window.jumps(sweep, [0, 1, 2, 3, 4], {"v(a)": 1.2}) == []
    assert ac_window.jumps(sweep, [0, 3, 4], {"v(a)": 1.2}) == [
        Jump(0, "v(a)", pytest.approx(0.8), 1.2)]


@pytest.mark.parametrize("steps, named", [((0.7, 0.8), "b"), ((0.8, 0.7), "a")])
@pytest.mark.parametrize("order", ["ab", "ba"])
def test_two_nodes_in_one_interval_name_the_larger_share(steps, named, order):
    shapes = {"a": [0.0, 0.0, steps[0]], "b": [1.2, 1.2, 1.2 - steps[1]]}
    sweep = branch({name: shapes[name] for name in order})
    found = ac_window.jumps(sweep, [0, 1, 2], {"v(a)": 1.2, "v(b)": 1.2})
    assert found == [Jump(1, f"v({named})", pytest.approx(max(steps)), 1.2)]


@pytest.mark.parametrize("order", ["core first", "pad first"])
def test_core_and_pad_nodes_each_on_their_own_supply(order):
    # the pad node steps 1.8 V (0.545 of 3.3 V), the core node 0.7 V (0.583 of
    # 1.2 V): the core node is named although the pad node steps further
    core = [0.0, 0.0, 0.7, 1.2 * (1 + 0.9e-3)]
    pad  = [0.0, 0.0, 1.8, 1.2 * (1 + 1.1e-3)]
    nodes = {"core": core, "pad": pad}
    if order == "pad first":
        nodes = {"pad": pad, "core": core}
    sweep = branch(nodes)
    supplies = ac_window.node_supplies([sweep], SUPPLIES)
    assert supplies == {"v(core)": 1.2, "v(pad)": 3.3}
    found = ac_window.jumps(sweep, [0, 1, 2], supplies)
    assert found == [Jump(1, "v(core)", pytest.approx(0.7), 1.2)]


def test_pad_node_step_under_half_its_supply_is_no_jump():
    # 1.5 V is past half of 1.2 V but not of the pad node's 3.3 V
    sweep = branch({"pad": [0.0, 0.0, 1.5, 3.3]})
    supplies = ac_window.node_supplies([sweep], SUPPLIES)
    assert ac_window.jumps(sweep, [0, 1, 2], supplies) == []


# ---- runs of jumps -----------------------------------------------------------

AGREE = [True] * 8


def with_disagreement(*positions):
    return [position not in positions for position in range(8)]


@pytest.mark.parametrize("edge, segment", [
    # a point wider either side: the points next to a jump lie where the
    # capacitance diverges or spikes
    ("rise", Segment(2, 5, (jump(3),))),
    # downward: from the point above the upper point 4 to the one below 3
    ("fall", Segment(5, 2, (jump(3),))),
])
def test_run_of_one_jump(edge, segment):
    # the branches disagree at the point before the jump, inside the hysteresis
    before = 3 if edge == "rise" else 4
    found = ac_window.segments(edge, [jump(3)], with_disagreement(before))
    assert found == [segment]
    assert (found[0].lower, found[0].upper) == (2, 5)


@pytest.mark.parametrize("edge, segment", [
    ("rise", Segment(2, 6, (jump(3), jump(4)))),
    # jumps in the edge's own order
    ("fall", Segment(6, 2, (jump(4), jump(3)))),
])
def test_neighbouring_jumps_merge_into_one_run(edge, segment):
    assert ac_window.segments(edge, [jump(3), jump(4)], AGREE) == [segment]


def test_jumps_one_point_apart_merge_into_one_run():
    # the first run must close a point past its jump, on the second jump
    assert ac_window.segments("rise", [jump(2), jump(4)], AGREE) == [
        Segment(1, 6, (jump(2), jump(4)))]


def test_jumps_two_points_apart_stay_two_runs():
    # the second opens where the first closed, not one point before it
    assert ac_window.segments("rise", [jump(2), jump(5)], AGREE) == [
        Segment(1, 4, (jump(2),)), Segment(4, 7, (jump(5),))]
    assert ac_window.segments("fall", [jump(2), jump(5)], AGREE) == [
        Segment(7, 4, (jump(5),)), Segment(4, 1, (jump(2),))]


@pytest.mark.parametrize("edge, found, segment", [
    ("rise", [jump(0)], Segment(0, 2, (jump(0),))),
    ("fall", [jump(6)], Segment(7, 5, (jump(6),))),
])
def test_run_at_the_window_opening_opens_there(edge, found, segment):
    assert ac_window.segments(edge, found, AGREE) == [segment]


@pytest.mark.parametrize("disagree, segment", [
    ((4, 5), Segment(2, 6, (jump(3),))),
    ((5,),   Segment(2, 6, (jump(3),))),
    ((),     Segment(2, 5, (jump(3),))),
])
def test_rise_run_closes_at_the_first_agreement_above(disagree, segment):
    found = ac_window.segments("rise", [jump(3)], with_disagreement(*disagree))
    assert found == [segment]


def test_fall_run_closes_at_the_first_agreement_below():
    found = ac_window.segments("fall", [jump(3)], with_disagreement(3, 2, 1))
    assert found == [Segment(5, 0, (jump(3),))]
    found = ac_window.segments("fall", [jump(3)], with_disagreement(3, 2))
    assert found == [Segment(5, 1, (jump(3),))]


@pytest.mark.parametrize("edge, found, disagree, segment", [
    ("rise", [jump(5)], (6, 7), Segment(4, 7, (jump(5),))),
    ("rise", [jump(6)], (),     Segment(5, 7, (jump(6),))),
    ("fall", [jump(1)], (0, 1), Segment(3, 0, (jump(1),))),
    ("fall", [jump(0)], (),     Segment(2, 0, (jump(0),))),
])
def test_run_reaches_the_far_end_of_the_window(edge, found, disagree, segment):
    assert ac_window.segments(edge, found, with_disagreement(*disagree)) == [segment]


def test_no_jump_no_run():
    assert ac_window.segments("rise", [], with_disagreement(3, 4)) == []


def test_run_of_an_unknown_edge_fails():
    with pytest.raises(AcCheckError, match="edge 'up', not rise or fall"):
        ac_window.segments("up", [jump(3)], AGREE)


# ---- path of a jump deck -----------------------------------------------------

# swing 1.2 V in 12 ns: 10 ns a volt
@pytest.mark.parametrize("edge, before, after, rail", [
    ("rise", 0.8, 1.0, 1.5),
    ("fall", 1.0, 0.8, 0.3),
])
def test_jump_path_to_the_rail_of_the_edge(edge, before, after, rail):
    path = ac_window.jump_path(edge, before, after, 0.3, 1.5, 12e-9, 5e-9)
    # out 0.7 V in 7 ns, hold 2 ns, back 0.5 V in 5 ns, hold 5 ns
    expected = [(0.0, before), (1e-9, before), (8e-9, rail), (10e-9, rail),
                (15e-9, after), (20e-9, after)]
    for found, wanted in zip(zip(*path), zip(*expected)):
        assert list(found) == pytest.approx(wanted, rel=1e-12, abs=0)


def test_jump_path_of_an_unknown_edge_fails():
    with pytest.raises(AcCheckError, match="edge 'down', not rise or fall"):
        ac_window.jump_path("down", 0.8, 1.0, 0.3, 1.5, 12e-9, 5e-9)


# ---- jump charge -------------------------------------------------------------

EDGE_CURRENT  = 3e-6                         # A, edge's branch, into the pin
OTHER_CURRENT = 7e-6                         # A, other branch
OUT_CHARGE    = 14e-15                       # C, before the rail turn
BACK_CHARGE   = -4e-15                       # C, after it


def pulse(time, start, charge_c):
    """Triangle of current, 2 ns wide, holding charge_c."""
    return np.interp(time, [start, start + 1e-9, start + 2e-9],
                     [0.0, charge_c / 1e-9, 0.0])


def jump_run(start_offsets=(0.0, 0.0), settle_offsets=(0.0, 0.0), drop=(), size=None):
    """A jump deck's plot and its branches: rise from 0.6 to 0.7 V."""
    path = ac_window.jump_path("rise", 0.6, 0.7, LOW, HIGH, 12e-9, 5e-9)
    turn = path[3][0]
    time = np.linspace(0.0, path[-1][0], 1901 if size is None else size)
    pin = np.interp(time, *zip(*path))
    sweep = [0.5, 0.6, 0.7, 0.8]
    edge  = branch({"a": [0.0, 0.1, 1.1, 1.2], "b": [1.2, 1.1, 0.1, 0.0]}, sweep,
                   np.full(4, EDGE_CURRENT))
    other = branch({"a": [0.0, 1.0, 1.1, 1.2], "b": [1.2, 0.2, 0.1, 0.0]}, sweep,
                   np.full(4, OTHER_CURRENT), direction="down")
    displacement = pulse(time, 3e-9, OUT_CHARGE) + pulse(time, 12e-9, BACK_CHARGE)
    conduction = np.where(time <= turn, EDGE_CURRENT, OTHER_CURRENT)
    # nodes from the edge's state before (index 1) through the rail's to after (2)
    nodes = {}
    for name, start, settle in zip(("v(a)", "v(b)"), start_offsets, settle_offsets):
        values = np.interp(time, [0.0, turn, path[-1][0]],
                           [edge.nodes[name][index] for index in (1, 3, 2)])
        values[0] += start
        values[-1] += settle
        nodes[name] = values
    vectors = {"time": time, "v(p)": pin, "i(vpin)": -(displacement + conduction),
               **nodes}
    vectors = {name: values for name, values in vectors.items() if name not in drop}
    return tran_plot(vectors), edge, other, turn


def test_jump_charge_less_the_dc_current_of_each_branch():
    plot, edge, other, turn = jump_run()
    measured = ac_window.jump_charge(plot, "p", edge, other, 1, 2, turn)
    assert measured.charge_c == pytest.approx(OUT_CHARGE + BACK_CHARGE, rel=1e-9,
                                                 abs=0)
    # the .dc current alone is 3 uA for 9 ns and 7 uA for 10 ns: 97 fC;
    # swapped branches miss by 4 uA over 9 ns less 4 uA over 10 ns, but for
    # the one 10 ps sample step across the turn
    swapped = ac_window.jump_charge(plot, "p", other, edge, 1, 2, turn)
    assert swapped.charge_c - measured.charge_c == pytest.approx(
        (EDGE_CURRENT - OTHER_CURRENT) * (9e-9 - 10e-9), rel=0.02, abs=0)


@pytest.mark.parametrize("offsets, node", [((0.01, -0.03), "b"), ((-0.03, 0.01), "a")])
def test_jump_start_offset_names_the_largest(offsets, node):
    plot, edge, other, turn = jump_run(start_offsets=offsets)
    measured = ac_window.jump_charge(plot, "p", edge, other, 1, 2, turn)
    assert (measured.start_v, measured.start_node) == (pytest.approx(0.03), node)
    assert measured.settle_v == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("offsets, node", [((0.02, 0.005), "a"), ((0.005, -0.02), "b")])
def test_jump_settle_offset_names_the_largest(offsets, node):
    plot, edge, other, turn = jump_run(settle_offsets=offsets)
    measured = ac_window.jump_charge(plot, "p", edge, other, 1, 2, turn)
    assert (measured.settle_v, measured.settle_node) == (pytest.approx(0.02), node)
    assert measured.start_v == pytest.approx(0.0, abs=1e-12)


@pytest.mark.parametrize("drop, size, message", [
    (("i(vpin)",), None, r"no vector 'i\(vpin\)'"),
    (("v(p)",),    None, r"no vector 'v\(p\)'"),
    (("v(b)",),    None, r"no vector 'v\(b\)'"),
    ((),           1,    "fewer than two points"),
])
def test_jump_run_missing_a_vector_or_points_fails(drop, size, message):
    plot, edge, other, turn = jump_run(drop=drop, size=size)
    with pytest.raises(AcCheckError, match=message):
        ac_window.jump_charge(plot, "p", edge, other, 1, 2, turn)


def test_jump_run_with_a_current_not_finite_fails():
    plot, edge, other, turn = jump_run()
    plot.vectors["i(vpin)"][700] = np.nan
    with pytest.raises(AcCheckError, match="a current not finite"):
        ac_window.jump_charge(plot, "p", edge, other, 1, 2, turn)


def test_missing_jump_raw_file_fails(tmp_path):
    plot, edge, other, turn = jump_run()
    with pytest.raises(AcCheckError, match="^jump deck: .*absent.raw"):
        ac_window.read_jump(tmp_path / "absent.raw", "p", edge, other, 1, 2, turn,
                            "jump deck")


@pytest.mark.parametrize("start, settle, message", [
    (0.0499, 0.0499, None),
    (0.0501, 0.0,    "run does not start in the .dc state before the jump: a 50.1 mV "
                     "off"),
    (0.0,    0.0501, "run does not settle in the .dc state after the jump: b 50.1 mV "
                     "off at its end, over the limit of 50 mV"),
])
def test_jump_miss_past_the_settle_limit(start, settle, message):
    measured = JumpCharge(1e-15, start, "a", settle, "b")
    assert ac_window.jump_miss(measured, "run") == message


# ---- window integral ---------------------------------------------------------

GRID   = [0.0, 0.2, 0.4, 0.6, 0.8]           # V
VALUES = [10.0, 12.0, 30.0, 14.0, 16.0]      # fF; parts 2.2, 4.2, 4.4, 3.0 fC


def test_window_of_a_linear_capacitance():
    # 20 + 10 V fF from 0.1 to 1.1 V: 26 fF, exact for the trapezoid
    grid = np.array([0.1, 0.25, 0.5, 0.8, 1.1])
    found = ac_window.window(grid, 20.0 + 10.0 * grid, {})
    assert (found.ac_ff, found.smooth_ff, found.jump_ff) == (
        pytest.approx(26.0, rel=1e-12), pytest.approx(26.0, rel=1e-12), 0.0)


@pytest.mark.parametrize("charges, ac_ff", [
    # 13.8 fC less 8.6 plus 5: 10.2 fC over 0.8 V
    ({(1, 3): 5e-15}, 12.75),
    # 13.8 fC less 4.4 plus 5
    ({(2, 3): 5e-15}, 18.0),
    # 13.8 fC less 2.2 and 7.4 plus 1 and 9
    ({(0, 1): 1e-15, (2, 4): 9e-15}, 17.75),
    ({(2, 4): 9e-15, (0, 1): 1e-15}, 17.75),
    # runs that touch
    ({(0, 2): 6.4e-15, (2, 4): 7.4e-15}, 17.25),
])
def test_window_with_runs_in_place_of_the_trapezoid(charges, ac_ff):
    found = ac_window.window(GRID, VALUES, charges)
    assert found.smooth_ff == pytest.approx(17.25, rel=1e-12)
    assert found.ac_ff == pytest.approx(ac_ff, rel=1e-12)
    assert found.jump_ff == pytest.approx(ac_ff - 17.25, abs=1e-12)


@pytest.mark.parametrize("grid, values, charges, message", [
    (GRID, VALUES, {(3, 5): 1e-15},                  "3 to 5, outside the window grid"),
    (GRID, VALUES, {(-1, 1): 1e-15},                 "-1 to 1, outside the window grid"),
    (GRID, VALUES, {(2, 2): 1e-15},                  "2 to 2, outside the window grid"),
    (GRID, VALUES, {(0, 2): 1e-15, (1, 3): 1e-15},   "1 to 3 overlaps another"),
    (GRID, VALUES, {(1, 4): 1e-15, (2, 3): 1e-15},   "2 to 3 overlaps another"),
    (GRID, VALUES, {(1, 2): np.nan},                 "1 to 2: charge not finite"),
    (GRID, VALUES, {(1, 2): np.inf},                 "1 to 2: charge not finite"),
    (GRID, [10.0, 12.0, np.nan, 14.0, 16.0], {},     ".ac value is not finite"),
    (GRID, [10.0, 12.0, np.inf, 14.0, 16.0], {(1, 3): 1e-15}, ".ac value is not finite"),
    ([0.0, 0.4, 0.2, 0.6, 0.8], VALUES, {},          "not increasing"),
    ([0.0, 0.2, 0.2, 0.6, 0.8], VALUES, {},          "not increasing"),
    ([0.0], [10.0], {},                              "two or more bias points"),
    (GRID, VALUES[:4], {},                           "two or more bias points"),
])
def test_window_refuses_garbled_runs_and_grids(grid, values, charges, message):
    with pytest.raises(AcCheckError, match=message):
        ac_window.window(grid, values, charges)


@pytest.mark.parametrize("edge, counted", [("rise", 5e-15), ("fall", -5e-15)])
def test_fall_charge_counted_by_rising_pin_voltage(edge, counted):
    assert ac_window.segment_charge(edge, 5e-15) == counted


def test_segment_charge_of_an_unknown_edge_fails():
    with pytest.raises(AcCheckError):
        ac_window.segment_charge("up", 5e-15)


# ---- decks of copies ---------------------------------------------------------

def test_eighty_one_points_in_five_decks():
    runs = ac_window.chunks(range(81), 20)
    assert [len(run) for run in runs] == [16, 16, 17, 16, 16]
    assert sum(runs, []) == list(range(81))


@pytest.mark.parametrize("count, sizes", [(20, [20]), (21, [10, 11]), (1, [1])])
def test_chunks_at_the_copies_limit(count, sizes):
    runs = ac_window.chunks(range(count), 20)
    assert [len(run) for run in runs] == sizes
    assert sum(runs, []) == list(range(count))


def test_chunks_of_the_default_size():
    runs = ac_window.chunks(range(ac_window.COPIES + 1))
    assert len(runs) == 2 and max(len(run) for run in runs) <= ac_window.COPIES


def test_chunks_of_no_items():
    try:
        runs = ac_window.chunks([])
    except AcCheckError:
        return
    assert runs == []


@pytest.mark.parametrize("size", [0, -1])
def test_chunks_of_no_copies_fail(size):
    with pytest.raises(AcCheckError, match=f"{size} copies a deck, one or more needed"):
        ac_window.chunks(range(5), size)


def copy_vectors(frequency, capacitances, voltages, sign=1.0):
    """v(p_K) and i(vpinK) of copies of a capacitor with a 1 uS leak."""
    omega = 2 * np.pi * frequency
    vectors = {}
    for index, (farads, volts) in enumerate(zip(capacitances, voltages)):
        vectors[f"v(p_{index})"] = volts
        vectors[f"i(vpin{index})"] = -sign * (1e-6 + 1j * omega * farads) * volts
    return vectors


def test_copy_capacitances_scaled_by_frequency_and_voltage():
    # 2 MHz; copy 1 driven at half amplitude and a phase
    plot = ac_plot(copy_vectors(2e6, [100e-15, 250e-15], [1.0, 0.5j]), frequency=(2e6,))
    assert ac_window.copy_capacitances(plot, copies_deck(2), "p") == pytest.approx(
        [100.0, 250.0], rel=1e-12)


def test_copy_capacitance_sign_from_the_current_into_the_pin():
    # i(vpin) runs into the source: a capacitor on the pin draws -i(vpin)
    plot = ac_plot(copy_vectors(1e6, [100e-15], [1.0], sign=-1.0))
    assert ac_window.copy_capacitances(plot, copies_deck(1), "p") == pytest.approx(
        [-100.0], rel=1e-12)


@pytest.mark.parametrize("vectors, frequency, flags, message", [
    (copy_vectors(1e6, [1e-13, 2e-13], [1.0, 0.0]), (1e6,), "complex",
     r"^copies: v\(p_1\) is zero, no admittance"),
    ({"v(p_0)": 1.0, "i(vpin0)": -1e-6, "v(p_1)": 1.0}, (1e6,), "complex",
     r"no vector 'i\(vpin1\)'"),
    (copy_vectors(1e6, [1e-13], [1.0]), (1e6,), "complex", r"no vector 'v\(p_1\)'"),
    (copy_vectors(1e6, [1e-13, 2e-13], [1.0, 1.0]), (1e6,), "real",
     "^copies: plot 'AC Analysis' is not complex"),
    (copy_vectors(1e6, [1e-13, 2e-13], [1.0, 1.0]), (1e6, 2e6), "complex",
     "^copies: 2 frequencies, one positive"),
    (copy_vectors(1e6, [1e-13, 2e-13], [1.0, 1.0]), (0.0,), "complex",
     "^copies: 1 frequencies, one positive"),
])
def test_copy_capacitances_refuse_garbled_plots(vectors, frequency, flags, message):
    plot = ac_plot(vectors, frequency, flags)
    with pytest.raises(AcCheckError, match=message):
        ac_window.copy_capacitances(plot, copies_deck(2), "p")


def test_copies_deck_of_two_rc_copies(tmp_path):
    folder = run_case(CASES / "copies_ac.sp", tmp_path)
    plot = rawfile.read_plot(folder / "ac.raw")
    assert ac_window.copy_capacitances(plot, copies_deck(2), "p") == pytest.approx(
        [100.0, 250.0], rel=1e-6)


# ---- latch against a second simulation ---------------------------------------

# Hand figure: the pin moves cp and cc by its step and node a pulls cc by the
# step of v(a), so Q = (cp + cc) dV(p) - cc dV(a). Both measurements hold
# node a within 1 mV of its .dc state at their ends (asserted below for the
# ramp; the jump deck's settle offset is in uV): cc times 1 mV is 0.01 fC,
# 0.1 % of the 11.4 fC of the step. The tolerance doubles it.
SECOND_TOLERANCE = 0.01                      # jump deck against the ramp
HAND_TOLERANCE   = 2e-3                      # either against the hand figure
TRACK_LIMIT_V    = 1e-3                      # ramp's node a off its .dc state


@pytest.fixture(scope="module")
def latch(tmp_path_factory):
    folder = run_case(CASES / "latch.sp", tmp_path_factory.mktemp("latch"))
    branches = {direction: ac_reference.read_branch(folder / f"{direction}.raw", "p",
                                                    direction, LOW, HIGH,
                                                    f"latch {direction}")
                for direction in ("up", "down")}
    return folder, branches


def latch_run(branches, edge):
    """The edge's branch, the other, their window indices and the one run."""
    direction = ac_window.EDGE_BRANCH[edge]
    other = "down" if direction == "up" else "up"
    indices = {name: ac_window.grid_indices(branches[name], WINDOW, name)
               for name in branches}
    supplies = ac_window.node_supplies([branches["up"], branches["down"]], SUPPLIES)
    found = ac_window.jumps(branches[direction], indices[direction], supplies)
    agree = ac_window.agreement(branches[direction], branches[other], indices[direction],
                                indices[other])
    runs = ac_window.segments(edge, found, agree)
    return branches[direction], branches[other], indices[direction], runs, supplies


def jump_deck_charge(branches, edge, folder):
    """Pin charge of the window's jump path across the edge's one run."""
    edge_branch, other_branch, indices, (run,), _ = latch_run(branches, edge)
    before, after = indices[run.before], indices[run.after]
    path = ac_window.jump_path(edge, float(edge_branch.voltage[before]),
                               float(edge_branch.voltage[after]), LOW, HIGH, RAMP_S,
                               RAMP_S)
    tstop = path[-1][0]
    start = ac_window.state_at(edge_branch, before)
    text = (CASES / "latch_jump.sp.in").read_text().format(
        pwl=" ".join(f"{t:.12g} {v:.12g}" for t, v in path),
        nodeset="\n".join(f".nodeset v({node})={volts:.12g}"
                          for node, volts in sorted(start.items())),
        step=f"{tstop / ac_window.JUMP_STEPS:.6g}", tstop=f"{tstop:.12g}")
    source = folder / "source"
    source.mkdir()
    (source / "latch_jump.sp").write_text(text)
    run = folder / "run"
    run.mkdir()
    run_case(source / "latch_jump.sp", run)
    return ac_window.read_jump(run / "jump.raw", "p", edge_branch, other_branch, before,
                               after, path[3][0], f"latch {edge}"), before, after


def slow_ramp_charge(folder, edge_branch, edge, before, after):
    """Charge the slow ramp delivers between the run's two pin voltages.

    Also the largest offset of node a from its .dc state at either crossing
    and the pin voltage where node a crosses mid-rail.
    """
    plot = rawfile.read_plot(folder / "ramp.raw")
    time, pin = plot["time"].real, plot["v(p)"].real
    first, last = edge_branch.voltage[before], edge_branch.voltage[after]
    begin = charge.crossing_time(time, pin, first, direction=edge)
    end = charge.crossing_time(time, pin, last, after=begin, direction=edge)
    _, delivered = ac_reference.subtracted_charge(time, pin, -plot["i(vpin)"].real,
                                                  begin, end, edge_branch)
    node = plot["v(a)"].real
    lag = [abs(float(np.interp(moment, time, node)) - float(edge_branch.nodes["v(a)"][i]))
           for moment, i in ((begin, before), (end, after))]
    flip = charge.crossing_time(time, node, 0.5 * HIGH, after=begin, before=end)
    # subtracted_charge orders by rising pin voltage
    step = delivered[-1] - delivered[0]
    return ((step if edge == "rise" else -step), max(lag),
            float(np.interp(flip, time, pin)))


def hand_charge(edge_branch, before, after):
    pin = edge_branch.voltage[after] - edge_branch.voltage[before]
    node = edge_branch.nodes["v(a)"][after] - edge_branch.nodes["v(a)"][before]
    return (C_PIN + C_COUPLE) * pin - C_COUPLE * node


@pytest.mark.parametrize("edge, lower, fold", [("rise", 56, 0.797), ("fall", 23, 0.403)])
def test_latch_sweeps_jump_once_between_knots(latch, edge, lower, fold):
    _, branches = latch
    _, _, _, runs, supplies = latch_run(branches, edge)
    assert supplies == {"v(a)": 1.2, "v(vdd)": 1.2}
    (run,) = runs
    (found,) = run.jumps
    assert (found.lower, found.node, found.supply_v) == (lower, "v(a)", 1.2)
    assert found.step_v > 1.1
    # a point wider either side of the jump
    assert (run.lower, run.upper) == (lower - 1, lower + 2)
    assert run.before == (lower - 1 if edge == "rise" else lower + 2)
    # the fold by hand lies inside the run, off both knots
    first, last = WINDOW[run.lower], WINDOW[run.upper]
    assert first + 0.002 < fold < last - 0.002


@pytest.mark.parametrize("edge", ["rise", "fall"])
def test_latch_jump_charge_against_a_slow_ramp(latch, tmp_path, edge):
    folder, branches = latch
    edge_branch = branches[ac_window.EDGE_BRANCH[edge]]
    measured, before, after = jump_deck_charge(branches, edge, tmp_path)
    assert ac_window.jump_miss(measured, f"latch {edge}") is None
    assert measured.start_v < TRACK_LIMIT_V and measured.settle_v < TRACK_LIMIT_V
    ramp, lag, flip = slow_ramp_charge(folder, edge_branch, edge, before, after)
    assert lag < TRACK_LIMIT_V
    first, last = sorted(edge_branch.voltage[[before, after]])
    assert first < flip < last
    hand = hand_charge(edge_branch, before, after)
    assert abs(hand) > 10e-15
    assert measured.charge_c == pytest.approx(ramp, rel=SECOND_TOLERANCE, abs=0)
    assert measured.charge_c == pytest.approx(hand, rel=HAND_TOLERANCE, abs=0)
    assert ramp == pytest.approx(hand, rel=HAND_TOLERANCE, abs=0)
