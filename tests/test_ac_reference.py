# ------------------------------------------------------------------------------
# test_ac_reference.py       tracked reference ramp of core pins
# ------------------------------------------------------------------------------

from pathlib import Path

import numpy as np
import pytest

from case_deck import run_case
from clampcap.method import charge, decks, kit, rawfile, runner
from clampcap.proofs import ac_reference
from clampcap.proofs.ac_compare import ENDS_TOLERANCE, AcCheckError
from clampcap.proofs.ac_reference import (Branch, Candidate, Departure, EdgeRamp,
                                          StageGain)

CASES    = Path(__file__).resolve().parent / "cases" / "reference"
LOW      = 0.0                               # V
HIGH     = 1.2                               # V
SWING    = HIGH - LOW
DC_GRID  = np.linspace(LOW, HIGH, 201)       # 0.5 % steps
RAMP     = np.linspace(LOW, HIGH, 1001)      # 0.1 % steps
POINT    = 47.5                              # %, stencil 40 to 55 %

C_LOAD   = 100e-15                           # F, divider deck
RAMP_END = (0.1e-9, 1.1e-9)                  # s, divider deck


def volts(percent):
    return LOW + percent / 100.0 * SWING


def dc_branch(nodes, voltage=DC_GRID, current=None, direction="up"):
    """A Branch by rising pin voltage; nodes name -> function of the pin."""
    current = np.zeros_like(voltage) if current is None else np.asarray(current)
    return Branch(direction, np.asarray(voltage, dtype=float), current,
                  {f"v({name})": np.asarray(shape(voltage), dtype=float)
                   for name, shape in nodes.items()})


def edge(nodes, voltage=RAMP):
    return EdgeRamp("rise", np.linspace(0.0, 1e-6, voltage.size), voltage,
                    {f"v({name})": np.asarray(shape(voltage), dtype=float)
                     for name, shape in nodes.items()})


def sweep_plot(voltage, nodes, current=None, drop=()):
    """An all-node .dc plot of pin p as ngspice writes it."""
    voltage = np.asarray(voltage, dtype=float)
    vectors = {"v(v-sweep)": voltage, "v(p)": voltage,
               "i(vpin)": np.zeros_like(voltage) if current is None else current}
    vectors.update({f"v({name})": np.asarray(values, dtype=float)
                    for name, values in nodes.items()})
    vectors = {name: values for name, values in vectors.items() if name not in drop}
    return rawfile.Plot("fake", "", "DC transfer characteristic", "real",
                        list(vectors), vectors, voltage.size)


def candidate(percent, departure=0.0, gain=0.0, node="a", net="a"):
    return Candidate(percent, Departure(departure, node, volts(percent)),
                     StageGain(gain, net, volts(percent)))


# ---- reference slew ----------------------------------------------------------

def test_slowest_slew_doubled_twelve_times():
    assert ac_reference.reference_slew(2.5) == 10240.0


@pytest.mark.parametrize("slew", [0.0, -2.5, float("nan"), float("inf")])
def test_slew_that_is_not_positive_and_finite_fails(slew):
    with pytest.raises(AcCheckError, match="no reference ramp"):
        ac_reference.reference_slew(slew)


# ---- all-node .dc branch -----------------------------------------------------

def test_interpolation_off_the_grid_and_in_the_last_interval():
    voltage = np.array([0.0, 0.3, 0.7, 1.2])
    branch = Branch("up", voltage, np.array([1e-6, 4e-6, 2e-6, 8e-6]),
                    {"v(a)": np.array([0.1, 0.5, 0.2, 0.9])})
    assert branch.current_at(0.5) == pytest.approx(3.0e-6, rel=1e-12, abs=0)
    assert branch.current_at(1.0) == pytest.approx(5.6e-6, rel=1e-12, abs=0)
    assert branch.start_at(0.5) == pytest.approx({"a": 0.35}, rel=1e-12)
    assert branch.start_at(1.0) == pytest.approx({"a": 0.62}, rel=1e-12)
    assert branch.low_rail() == {"a": 0.1}
    with pytest.raises(AcCheckError, match="not over 1.3 V"):
        branch.start_at(1.3)


def test_downward_sweep_stored_by_rising_pin_voltage():
    voltage = np.array([1.2, 0.8, 0.4, 0.0])
    plot = sweep_plot(voltage, {"a": [0.0, 0.1, 1.1, 1.2]},
                      current=np.array([-4e-6, -3e-6, -2e-6, -1e-6]))
    branch = ac_reference.branch(plot, "p", "down", LOW, HIGH, "sweep")
    assert list(branch.voltage) == [0.0, 0.4, 0.8, 1.2]
    assert list(branch.current) == [1e-6, 2e-6, 3e-6, 4e-6]
    assert list(branch.nodes) == ["v(a)"]
    assert branch.low_rail() == {"a": 1.2}


@pytest.mark.parametrize("voltage, nodes, drop, direction, message", [
    # plot without the source current
    (DC_GRID, {"a": DC_GRID}, ("i(vpin)",), "up", r"no vector 'i\(vpin\)'"),
    # pin voltage against the stated direction
    (DC_GRID, {"a": DC_GRID}, (), "down", "does not run down"),
    (DC_GRID[::-1], {"a": DC_GRID}, (), "up", "does not run up"),
    # one step short of the rail
    (DC_GRID[:-1], {"a": DC_GRID[:-1]}, (), "up", "short of the swing"),
    # node not finite at one point
    (DC_GRID, {"a": np.where(DC_GRID == DC_GRID[7], np.nan, DC_GRID)}, (), "up",
     r"v\(a\) is not finite"),
    (DC_GRID, {}, (), "up", "holds no node voltage"),
    (DC_GRID, {"a": DC_GRID}, (), "across", "not up or down"),
])
def test_garbled_or_incomplete_sweep_fails(voltage, nodes, drop, direction, message):
    plot = sweep_plot(voltage, nodes, drop=drop)
    with pytest.raises(AcCheckError, match=message):
        ac_reference.branch(plot, "p", direction, LOW, HIGH, "sweep")


def test_missing_raw_file_fails(tmp_path):
    with pytest.raises(AcCheckError, match="absent.raw: raw file not found"):
        ac_reference.read_branch(tmp_path / "absent.raw", "pin", "up", LOW, HIGH,
                                 "sweep")


def test_truncated_raw_file_fails(divider_run, tmp_path):
    data = (divider_run / "dc.raw").read_bytes()
    (tmp_path / "dc.raw").write_bytes(data[:len(data) - 100])
    with pytest.raises(AcCheckError, match="^sweep: .*dc.raw: plot 1 is truncated"):
        ac_reference.read_branch(tmp_path / "dc.raw", "pin", "up", LOW, HIGH, "sweep")


# ---- .dc current subtraction -------------------------------------------------

@pytest.fixture(scope="module")
def divider_run(tmp_path_factory):
    return run_case(CASES / "divider_ramp.sp", tmp_path_factory.mktemp("divider"))


def test_dc_current_subtracted_leaves_the_capacitor(divider_run):
    plot = rawfile.read_plot(divider_run / "ramp.raw")
    branch = ac_reference.read_branch(divider_run / "dc.raw", "pin", "up", LOW, HIGH,
                                      "divider sweep")
    assert list(branch.nodes) == ["v(mid)"]
    time, voltage = plot["time"].real, plot["v(pin)"].real
    current = -plot["i(vpin)"].real
    by_hand = C_LOAD * SWING                                # 120 fC
    _, subtracted = ac_reference.subtracted_charge(time, voltage, current, *RAMP_END,
                                                   branch)
    _, whole = charge.ramp_charge(time, voltage, current, *RAMP_END, ENDS_TOLERANCE)
    assert subtracted[-1] - subtracted[0] == pytest.approx(by_hand, rel=1e-3, abs=0)
    assert abs(whole[-1] - whole[0] - by_hand) > 1e-3 * by_hand


# ---- edge of the reference ramp ----------------------------------------------

def test_falling_edge_kept_between_its_ends_by_rising_voltage():
    time = np.array([0.0, 1.0, 1.0, 2.0, 3.0, 4.0, 5.0])
    pin  = np.array([1.2, 1.2, 1.2, 0.8, 0.3, 0.0, 0.0])
    vectors = {"time": time, "v(p)": pin, "v(a)": 1.2 - pin}
    plot = rawfile.Plot("fake", "", "Transient Analysis", "real", list(vectors),
                        vectors, time.size)
    ramp = ac_reference.edge_ramp(plot, "p", "fall", 1.0, 4.0)
    assert list(ramp.time) == [4.0, 3.0, 2.0, 1.0]
    assert list(ramp.voltage) == [0.0, 0.3, 0.8, 1.2]
    assert ramp.nodes["v(a)"] == pytest.approx([1.2, 0.9, 0.4, 0.0])


@pytest.mark.parametrize("past, kept", [(2e-9, True), (4e-9, False)])
def test_end_point_one_rounding_step_past_the_ramp(past, kept):
    # ends_tolerance is 1e-9 of the 3 s ramp: 3e-9 s
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0 + past, 5.0])
    pin  = np.array([0.0, 0.0, 0.4, 0.8, 1.2, 1.2])
    vectors = {"time": time, "v(p)": pin, "v(a)": 1.2 - pin}
    plot = rawfile.Plot("fake", "", "Transient Analysis", "real", list(vectors),
                        vectors, time.size)
    ramp = ac_reference.edge_ramp(plot, "p", "rise", 1.0, 4.0)
    assert bool(ramp.voltage[-1] == 1.2) == kept


# ---- tracking and gain over a stencil ----------------------------------------

def sloped(volts):
    return 0.3 + 0.2 * volts


@pytest.mark.parametrize("offset, tracked", [(0.049, True), (0.051, False)])
def test_node_off_its_dc_value_by_the_limit(offset, tracked):
    judged, = ac_reference.candidates(
        edge({"a": lambda v: sloped(v) + offset}), dc_branch({"a": sloped}), ["a"],
        [POINT], LOW, HIGH)
    assert judged.departure.volts == pytest.approx(offset, abs=1e-12)
    assert (judged.tracked, judged.quiet) == (tracked, True)


@pytest.mark.parametrize("from_point, inside", [(7.4, True), (7.6, False)])
def test_departure_at_the_stencil_edge(from_point, inside):
    spike = np.isclose(RAMP, volts(POINT + from_point), rtol=0, atol=1e-9)
    assert spike.sum() == 1
    ramp = edge({"a": lambda v: np.where(spike, 0.1, 0.0)})
    found = ac_reference.departure(ramp, dc_branch({"a": np.zeros_like}),
                                   ac_reference.stencil_span(POINT, LOW, HIGH))
    if inside:
        assert (found.volts, found.node) == (pytest.approx(0.1), "a")
        assert found.pin_v == pytest.approx(volts(POINT + from_point))
    else:
        assert found.volts < 1e-9


@pytest.mark.parametrize("side", [+1, -1])
@pytest.mark.parametrize("steps_out, quiet", [(0, False), (1, True)])
def test_band_at_the_stencils_outer_knot(side, steps_out, quiet):
    # the stage turns with gain 2 at the knot, or one .dc step further out
    knot = volts(POINT + side * (ac_reference.STENCIL_PCT + 0.5 * steps_out))
    stage = {"s": lambda v: 2.0 * np.maximum(0.0, side * (v - knot))}
    branch = dc_branch(stage)
    judged, = ac_reference.candidates(edge(stage), branch, ["s"], [POINT], LOW, HIGH)
    assert judged.quiet is quiet and judged.tracked
    first, last = ac_reference.band(branch, "s", LOW, HIGH)
    edge_pct = first if side > 0 else last
    assert edge_pct == pytest.approx(100.0 * (knot - LOW) / SWING)


def test_no_band_without_gain():
    assert ac_reference.band(dc_branch({"s": lambda v: 0.4 * v}), "s", LOW, HIGH) \
        is None


@pytest.mark.parametrize("offsets, worst", [((0.03, 0.06), "b"), ((0.06, 0.03), "a")])
def test_largest_departure_of_two_nodes(offsets, worst):
    ramp = edge({"a": lambda v: v + offsets[0], "b": lambda v: v + offsets[1]})
    found = ac_reference.departure(ramp, dc_branch({"a": lambda v: v, "b": lambda v: v}),
                                   ac_reference.stencil_span(POINT, LOW, HIGH))
    assert (found.volts, found.node) == (pytest.approx(0.06), worst)


@pytest.mark.parametrize("slopes, worst", [((0.3, 0.6), "b"), ((0.6, 0.3), "a")])
def test_largest_gain_of_two_nets(slopes, worst):
    branch = dc_branch({"a": lambda v: slopes[0] * v, "b": lambda v: slopes[1] * v})
    found = ac_reference.stencil_gain(branch, ["a", "b"],
                                      ac_reference.stencil_span(POINT, LOW, HIGH))
    assert (found.gain, found.net) == (pytest.approx(0.6), worst)


# ---- latch with two branches -------------------------------------------------

LATCH_TRIP = {"up": 0.8, "down": 0.4}        # V; the stencil of 50 % lies between


def latch_branch(direction):
    """Sweep of a latch whose node q flips from 0 to 1.2 V at its trip point."""
    voltage = DC_GRID if direction == "up" else DC_GRID[::-1]
    plot = sweep_plot(voltage, {"q": np.where(voltage < LATCH_TRIP[direction], 0.0,
                                              1.2)})
    return ac_reference.branch(plot, "p", direction, LOW, HIGH, f"latch {direction}")


@pytest.mark.parametrize("edge_name, direction, tracked", [
    ("rise", "up",   True),
    ("fall", "down", True),
    ("rise", "down", False),
    ("fall", "up",   False),
])
def test_latch_judged_against_its_own_branch(edge_name, direction, tracked):
    # each edge trips where its own sweep does, 10 mV inside the rails
    trip = LATCH_TRIP[ac_reference.DIRECTIONS[edge_name]]
    ramp = edge({"q": lambda v: np.where(v < trip, 0.01, 1.19)})
    judged, = ac_reference.candidates(ramp, latch_branch(direction), ["q"], [50.0],
                                      LOW, HIGH)
    assert judged.tracked is tracked


# ---- choice of three points --------------------------------------------------

def choose(percents, stage_band):
    return ac_reference.choose([candidate(p) for p in percents], stage_band, LOW, HIGH,
                               (12.5, 47.5, 82.5))


@pytest.mark.parametrize("percents, stage_band, side", [
    ((10.0, 20.0, 30.0, 40.0), (60.0, 90.0), "above"),
    ((50.0, 60.0, 70.0, 80.0), (10.0, 40.0), "below"),
])
def test_candidates_on_one_side_of_the_band_miss(percents, stage_band, side):
    choice = choose(percents, stage_band)
    assert choice.percents == () and choice.notes == ()
    assert choice.miss.startswith(f"no candidate {side} the first stage's band; ")


@pytest.mark.parametrize("band_first, chosen", [
    (17.5, (2.5, 47.5, 82.5)),       # 17.5 % lies in the band, so 2.5 % takes over
    (17.6, (17.5, 47.5, 82.5)),
])
def test_first_start_gives_way_below_the_band(band_first, chosen):
    choice = choose((2.5, 17.5, 47.5, 82.5), (band_first, 70.0))
    assert choice.percents == chosen
    assert choice.notes == ("moved from 12.5 %", "", "")


@pytest.mark.parametrize("band_last, chosen", [
    (77.5, (12.5, 47.5, 92.5)),
    (77.4, (12.5, 47.5, 77.5)),
])
def test_last_start_gives_way_above_the_band(band_last, chosen):
    choice = choose((12.5, 47.5, 77.5, 92.5), (20.0, band_last))
    assert choice.percents == chosen
    assert choice.notes == ("", "", "moved from 82.5 %")


@pytest.mark.parametrize("percents, first", [
    ((7.5, 17.5, 47.5, 82.5), 7.5),  # a tie: the lower wins
    ((17.5, 7.5, 47.5, 82.5), 7.5),
    ((8.0, 16.0, 47.5, 82.5), 16.0),
    ((9.0, 17.0, 47.5, 82.5), 9.0),
])
def test_nearest_candidate_to_a_start(percents, first):
    assert choose(percents, None).percents == (first, 47.5, 82.5)


def test_too_few_candidates_miss():
    judged = [candidate(10.0), candidate(50.0), candidate(70.0, gain=0.5),
              candidate(90.0, departure=0.05)]
    choice = ac_reference.choose(judged, None, LOW, HIGH, (12.5, 47.5, 82.5))
    assert choice.percents == ()
    assert choice.miss.startswith("2 candidate(s) of 4 mid-knots, 3 needed; ")


@pytest.mark.parametrize("departures, worst", [
    ((0.08, 0.06), "80.0 mV on a at 20.0 % (stencil of 20 %)"),
    ((0.06, 0.08), "80.0 mV on b at 30.0 % (stencil of 30 %)"),
    ((0.07, 0.07), "70.0 mV on a at 20.0 % (stencil of 20 %)"),
])
def test_miss_note_names_the_largest_departure(departures, worst):
    judged = [candidate(20.0, departures[0], node="a"),
              candidate(30.0, departures[1], node="b")]
    note = ac_reference.miss_note(judged, None, LOW, HIGH, "reason")
    assert note == f"reason; 2 mid-knot(s) not tracked, the largest departure {worst}"


@pytest.mark.parametrize("gains, worst", [((0.9, 0.7), "0.9 on a at 20.0 %"),
                                          ((0.7, 0.9), "0.9 on b at 30.0 %")])
def test_miss_note_names_the_largest_gain(gains, worst):
    judged = [candidate(20.0, gain=gains[0], net="a"),
              candidate(30.0, gain=gains[1], net="b")]
    note = ac_reference.miss_note(judged, (40.0, 60.0), LOW, HIGH, "reason")
    assert note == (f"reason; 2 mid-knot(s) in a band, the largest gain {worst}; "
                    f"first stage band 40.0 to 60.0 %")


# ---- all-node sweeps of the kit ----------------------------------------------

def kit_pin(cell, name):
    return next(p for p in kit.load_pins() if (p.cell, p.pin) == (cell, name))


def test_upward_sweep_from_the_low_rail_point_converges(tmp_path):
    pin, corner = kit_pin("sg13g2_IOPadOut4mA", "c2p"), kit.corner("typ_1p5V_3p3V_25C")
    low, high = kit.swing(pin.domain, corner)
    down = decks.sweep_deck(pin, {}, corner)
    result = runner.run(down, cache_dir=tmp_path)
    start = ac_reference.read_branch(result.raw("dc.raw"), pin.pin, "down", low, high,
                                     down.name).low_rail()
    up = decks.sweep_deck(pin, {}, corner, direction="up", start=start)
    result = runner.run(up, cache_dir=tmp_path)
    assert "transient op started" not in (result.folder / "ngspice.log").read_text()
    branch = ac_reference.read_branch(result.raw("dc.raw"), pin.pin, "up", low, high,
                                      up.name)
    assert branch.low_rail() == pytest.approx(start, abs=1e-3)


def test_sweep_deck_start_only_upward():
    pin, corner = kit_pin("sg13g2_IOPadOut4mA", "c2p"), kit.corner("typ_1p5V_3p3V_25C")
    with pytest.raises(decks.DeckError, match="only it, starts from"):
        decks.sweep_deck(pin, {}, corner, direction="up")
    with pytest.raises(decks.DeckError, match="only it, starts from"):
        decks.sweep_deck(pin, {}, corner, direction="down", start={"xcell.a": 0.0})
