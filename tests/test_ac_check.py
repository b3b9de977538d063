# ------------------------------------------------------------------------------
# test_ac_check.py           .ac admittance proof tests
# ------------------------------------------------------------------------------

import contextlib
import io
import math
import os
import re
import shutil
import subprocess
import sys
from dataclasses import replace
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pandas as pd
import pytest
from scipy.interpolate import PchipInterpolator

from case_deck import run_case
from command_line import one_line_error
from sealed import seal
from clampcap.method import characterise, decks, kit, ramp, rawfile, runner, sweep
from clampcap.method.charge import ramp_charge
from clampcap.proofs import (ac_bias, ac_check, ac_compare, ac_diodes, ac_reference,
                             ac_window)
from clampcap.proofs.ac_bias import BiasError, GainCurve, choose_points, gain_curve
from clampcap.proofs.ac_compare import (AcCheckError, check_coverage, fit_charge, judge,
                                        limit_ff, window_grid, worst)
from clampcap.verdict import gates

# made-up records of the sg13g2_IOPadIn pad
CASES    = Path(__file__).resolve().parent / "cases" / "ac"
FAULTS   = Path(__file__).resolve().parent / "faults"
CORNER   = kit.DEFAULT_CORNER
CORE     = (0.0, 1.2)              # V
PAD      = (0.0, 3.3)              # V

C0       = 100e-15                 # F, junction at zero bias
PHI      = 0.7                     # V
GRADING  = 0.5

FIT_TOLERANCE = 5e-3               # relative, off-knot dQ/dV
PRINTED_FF    = 0.006              # fF; sample figures as the typical report prints them


def junction_charge(voltage):
    """Q of C(V) = C0 / (1 + V / phi)^m, zero at 0 V."""
    return C0 * PHI / (1 - GRADING) * ((1 + voltage / PHI) ** (1 - GRADING) - 1)


def junction_capacitance(voltage):
    return C0 / (1 + voltage / PHI) ** GRADING


def pin(cell, name):
    for entry in kit.load_pins():
        if entry.cell == cell and entry.pin == name:
            return entry
    raise AssertionError(f"{cell}/{name} not in the pin table")


def rows_frame(rows):
    base = dict(cell="c", pin="p", state="none", passes=True)
    return pd.DataFrame([{**base, **row} for row in rows])


# ---- limit -------------------------------------------------------------------

@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_limit_just_past_10_ff(sign):
    # 5 % of 100 fF is 5 fF, so 10 fF governs
    assert limit_ff(100.0) == 10.0
    assert judge(100.0 + sign * 9.99, 100.0)[3] is True
    assert judge(100.0 + sign * 10.01, 100.0)[3] is False


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_limit_just_past_5_percent(sign):
    # 5 % of 400 fF is 20 fF, above 10 fF
    assert limit_ff(400.0) == pytest.approx(20.0)
    assert judge(400.0 + sign * 19.99, 400.0)[3] is True
    assert judge(400.0 + sign * 20.01, 400.0)[3] is False


def test_limit_crossover_and_figures():
    # 5 % of 200 fF is 10 fF, where both limits meet
    assert limit_ff(200.0) == pytest.approx(10.0)
    # 110 - 100 = 10 fF, 10 % of 100 fF, at the 10 fF limit
    error, error_pct, limit, passes = judge(110.0, 100.0)
    assert (error, error_pct, limit, passes) == (pytest.approx(10.0),
                                                 pytest.approx(10.0), 10.0, True)
    assert judge(90.0, 100.0)[0] == pytest.approx(-10.0)


@pytest.mark.parametrize("ramp_ff, ac_ff", [(math.nan, 100.0), (100.0, math.inf),
                                            (100.0, 0.0)])
def test_limit_refuses_bad_values(ramp_ff, ac_ff):
    with pytest.raises(AcCheckError):
        judge(ramp_ff, ac_ff)


# ---- worst pick --------------------------------------------------------------

@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_takes_the_larger_error(order):
    # |-7| over |3| against the same limit
    rows = [dict(error_ff=3.0, limit_ff=10.0), dict(error_ff=-7.0, limit_ff=10.0)]
    picked = worst(rows_frame([rows[i] for i in order]))
    assert len(picked) == 1
    assert picked["error_ff"].iloc[0] == -7.0


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_weighs_errors_by_their_limits(order):
    # 9 of 10 fF lies nearer its limit than 15 of 20 fF
    rows = [dict(error_ff=9.0, limit_ff=10.0), dict(error_ff=15.0, limit_ff=20.0)]
    picked = worst(rows_frame([rows[i] for i in order]))
    assert picked["error_ff"].iloc[0] == 9.0


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_worst_takes_a_comparison_that_never_ran(order):
    # a comparison that never ran stands past every limit
    rows = [dict(error_ff=40.0, limit_ff=10.0, passes=False),
            dict(error_ff=math.nan, limit_ff=math.nan, passes=False)]
    picked = worst(rows_frame([rows[i] for i in order]))
    assert math.isnan(picked["error_ff"].iloc[0])


def test_worst_keeps_pins_apart():
    # a: -4 over 1; b: its one row
    frame = rows_frame([dict(pin="a", error_ff=1.0, limit_ff=10.0),
                        dict(pin="b", error_ff=2.0, limit_ff=10.0),
                        dict(pin="a", error_ff=-4.0, limit_ff=10.0)])
    picked = worst(frame).set_index("pin")["error_ff"]
    assert picked.to_dict() == {"a": -4.0, "b": 2.0}


def test_worst_of_nothing_fails():
    with pytest.raises(AcCheckError):
        worst(rows_frame([]).reindex(columns=["cell", "pin", "state", "error_ff",
                                              "limit_ff", "passes"]))


# ---- first stage gain --------------------------------------------------------

def test_gain_is_the_derivative_on_the_dc_points():
    # d(1.2 - 2 V^2)/dV = -4 V; central differences are exact on a parabola
    voltage = np.linspace(0.0, 1.2, 121)
    curve = gain_curve(voltage, 1.2 - 2.0 * voltage ** 2)
    np.testing.assert_allclose(curve.gain[1:-1], -4.0 * voltage[1:-1],
                               rtol=1e-9, atol=1e-12)


def test_gain_interpolates_off_the_points_and_in_the_last_interval():
    curve = GainCurve(np.array([0.0, 0.3, 0.5, 1.2]), np.array([0.1, -2.0, 0.4, 0.05]))
    # linear between points: halfway, a quarter, five sevenths
    assert curve.at(0.15) == pytest.approx(-0.95)
    assert curve.at(0.45) == pytest.approx(-2.0 + 0.75 * 2.4)
    assert curve.at(1.0) == pytest.approx(0.4 - 0.35 * 5.0 / 7.0)


def test_gain_band_spans():
    voltage = np.linspace(0.0, 1.0, 11)
    gain = np.array([0, 0, 1, 1, 0, 0, 0, 0.6, 0, 0, -0.7])
    # |gain| >= 0.5 at points 2, 3, 7 and 10, 0.1 V apart
    spans = GainCurve(voltage, gain).band()
    np.testing.assert_allclose(spans, [(0.2, 0.3), (0.7, 0.7), (1.0, 1.0)], rtol=1e-12)


@pytest.mark.parametrize("voltage, stage", [
    ([0.0, 0.2, 0.1, 0.3], [0.0, 0.1, 0.2, 0.3]),
    ([0.0, 0.1, 0.2, 0.3], [0.0, math.nan, 0.2, 0.3]),
    ([0.0, 0.1], [1.0, 0.0]),
    ([0.0, 0.1, 0.2], [1.0, 0.0]),
])
def test_gain_refuses_a_garbled_sweep(voltage, stage):
    with pytest.raises(AcCheckError):
        gain_curve(voltage, stage)


@pytest.mark.parametrize("begin_pct, end_pct", [(10.0, 100.0), (0.0, 90.0)])
def test_sweep_short_of_either_rail_fails(begin_pct, end_pct):
    voltage = np.linspace(PAD[1] * begin_pct / 100.0, PAD[1] * end_pct / 100.0, 331)
    with pytest.raises(AcCheckError, match="short of the swing"):
        check_coverage(voltage, *PAD, ".dc sweep")


def test_sweep_over_the_full_swing_passes():
    check_coverage(np.linspace(*PAD, 331), *PAD, ".dc sweep")


@pytest.mark.parametrize("voltage", [[], [0.0, math.nan, 3.3]])
def test_sweep_without_finite_points_fails(voltage):
    with pytest.raises(AcCheckError, match="no finite pin voltage"):
        check_coverage(voltage, *PAD, ".dc sweep")


# ---- bias points -------------------------------------------------------------

def band_curve(low, high, bands_pct, peak=-20.0, points=331):
    voltage = np.linspace(low, high, points)
    percent = 100.0 * (voltage - low) / (high - low)
    gain = np.full(points, -0.01)
    for begin, end in bands_pct:
        gain[(percent >= begin) & (percent <= end)] = peak
    return GainCurve(voltage, gain)


def assert_points_allowed(curve, low, high, points):
    assert len(points) == 3 and len(set(points)) == 3
    for percent in points:
        assert percent % ac_compare.KNOT_PCT != 0
        assert 10.0 <= percent <= 90.0
        assert abs(curve.at(low + percent / 100.0 * (high - low))) < 0.5


def test_chooser_keeps_starting_points_outside_the_band():
    # band clear of 12.5, 47.5 and 82.5 %
    curve = band_curve(*PAD, [(16.4, 18.8)])
    points, notes = choose_points(curve, *PAD)
    assert points == [12.5, 47.5, 82.5]
    assert notes == ["", "", ""]


def test_chooser_moves_a_point_out_of_the_band():
    # 42.5 to 57.5 % in the band; 37.5 % is 10 points off, 62.5 % 15
    curve = band_curve(*CORE, [(40.3, 58.5)])
    points, notes = choose_points(curve, *CORE)
    assert points == [12.5, 37.5, 82.5]
    assert notes[1] == "moved from 47.5 %"
    assert_points_allowed(curve, *CORE, points)


def test_chooser_breaks_a_tie_to_the_lower_point():
    # 47.5 % in the band; 42.5 and 52.5 % both 5 points off
    curve = band_curve(*CORE, [(45.0, 50.0)])
    assert choose_points(curve, *CORE)[0] == [12.5, 42.5, 82.5]


def test_chooser_leaves_the_window_never():
    # 12.5 % in the band: 7.5 % lies outside the window, so 17.5 %
    curve = band_curve(*CORE, [(11.0, 14.0)])
    assert choose_points(curve, *CORE)[0] == [17.5, 47.5, 82.5]


@pytest.mark.parametrize("bands", [[(5.0, 95.0)], [(11.0, 85.0)],
                                   [(10.0, 60.0), (61.0, 84.0)]])
def test_chooser_fails_without_room_for_three(bands):
    curve = band_curve(*CORE, bands)
    with pytest.raises(BiasError, match="3 needed"):
        choose_points(curve, *CORE)


def test_chooser_on_many_bands():
    generator = np.random.default_rng(7)
    for _ in range(200):
        begin = generator.uniform(0.0, 90.0)
        bands = [(begin, begin + generator.uniform(1.0, 40.0))]
        curve = band_curve(*CORE, bands, peak=generator.choice([-20.0, 3.0]))
        try:
            points, _ = choose_points(curve, *CORE)
        except BiasError:
            allowed = [p for p in ac_bias.mid_knots()
                       if abs(curve.at(CORE[1] * p / 100.0)) < 0.5]
            assert len(allowed) < 3
            continue
        assert_points_allowed(curve, *CORE, points)


def test_chooser_without_a_stage_keeps_the_starting_points():
    # no .dc curve: every mid-knot position is allowed
    points, notes = choose_points(None, *PAD)
    assert points == [12.5, 47.5, 82.5]
    assert notes == [ac_bias.NO_STAGE_NOTE] * 3
    assert "no first stage" in ac_bias.NO_STAGE_NOTE


def test_chooser_without_a_stage_still_leaves_the_knots():
    # 50 % is a knot: 47.5 and 52.5 % lie 2.5 points off, the lower wins
    points, notes = choose_points(None, *PAD, starts=(12.5, 50.0, 82.5))
    assert points == [12.5, 47.5, 82.5]
    assert notes[1] == f"moved from 50 %; {ac_bias.NO_STAGE_NOTE}"


def test_mid_knots_of_the_window():
    # 12.5 to 87.5 % in steps of 5: (87.5 - 12.5) / 5 + 1 = 16
    middles = ac_bias.mid_knots()
    assert middles[0] == 12.5 and middles[-1] == 87.5 and len(middles) == 16


# ---- charge fit --------------------------------------------------------------

# Expected slopes are the junction formula C0 / (1 + V / phi)^m by hand.

@pytest.mark.parametrize("percent", [1.0, 7.5, 12.5, 47.5, 82.5, 96.0, 97.5, 99.0])
def test_fit_recovers_a_junction_capacitance_off_the_knots(percent):
    knots = np.linspace(*PAD, 201)
    fit = fit_charge(knots, junction_charge(knots), *PAD)
    voltage = PAD[1] * percent / 100.0
    slope = float(fit.derivative()(voltage))
    assert slope == pytest.approx(junction_capacitance(voltage), rel=FIT_TOLERANCE, abs=0)


def test_fit_passes_through_q_at_the_knots():
    voltage = np.linspace(*PAD, 1001)
    fit = fit_charge(voltage, junction_charge(voltage), *PAD)
    knots = np.linspace(*PAD, 21)
    np.testing.assert_allclose(fit(knots), junction_charge(knots), rtol=1e-6,
                               atol=1e-22)
    assert isinstance(fit, PchipInterpolator)


def synthetic_ramp(edge, low, high, begin=1e-9, duration=4e-9, seed=3):
    """Irregular simulator points over a straight ramp into C(V)."""
    generator = np.random.default_rng(seed)
    steps = generator.uniform(0.2, 1.0, 4000)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time / time[-1] * (begin + duration + 1e-9)
    time = np.sort(np.concatenate((time, [begin, begin + duration])))
    fraction = np.clip((time - begin) / duration, 0.0, 1.0)
    slope = np.where((time >= begin) & (time <= begin + duration),
                     (high - low) / duration, 0.0)
    if edge == "rise":
        voltage = low + fraction * (high - low)
    else:
        voltage, slope = high - fraction * (high - low), -slope
    current = junction_capacitance(voltage) * slope
    return time, voltage, current, begin, begin + duration


@pytest.mark.parametrize("edge", ["rise", "fall"])
@pytest.mark.parametrize("percent", [12.5, 47.5, 82.5, 97.5])
def test_fit_of_a_ramp_recovers_the_capacitance(edge, percent):
    time, voltage, current, begin, end = synthetic_ramp(edge, *PAD)
    edge_v, edge_q = ramp_charge(time, voltage, current, begin, end)
    assert np.all(np.diff(edge_v) > 0)
    fit = fit_charge(edge_v, edge_q, *PAD)
    bias = PAD[1] * percent / 100.0
    assert float(fit.derivative()(bias)) == pytest.approx(junction_capacitance(bias),
                                                          rel=FIT_TOLERANCE, abs=0)


def test_fit_refuses_a_ramp_short_of_the_swing():
    voltage = np.linspace(0.0, 3.0, 31)
    with pytest.raises(AcCheckError, match="short of the swing"):
        fit_charge(voltage, junction_charge(voltage), *PAD)


# ---- .ac sign and scale ------------------------------------------------------

@pytest.fixture(scope="module")
def capacitor_plot(tmp_path_factory):
    folder = run_case(CASES / "capacitor_ac.sp", tmp_path_factory.mktemp("capacitor"))
    return rawfile.read_plot(folder / "capacitor_ac.raw")


def test_ac_capacitance_of_an_ideal_capacitor(capacitor_plot):
    # the deck's 100 fF
    assert ac_compare.ac_capacitance(capacitor_plot, "pin") == pytest.approx(100.0,
                                                                           rel=1e-3)


def test_ac_admittance_by_hand(capacitor_plot):
    current = -capacitor_plot["i(vpin)"][0]
    voltage = capacitor_plot["v(pin)"][0]
    admittance = current / voltage
    # 1 / 1 MOhm = 1 uS; 2 pi 1 MHz 100 fF = 0.6283 uS
    assert admittance.real == pytest.approx(1e-6, rel=1e-3)
    assert admittance.imag == pytest.approx(2 * math.pi * 1e6 * 100e-15, rel=1e-3)


def test_ac_refuses_a_real_plot(capacitor_plot):
    plot = rawfile.Plot(title="", date="", plotname="Operating Point", flags="real",
                        variables=["v(pin)", "i(vpin)"],
                        vectors={"v(pin)": np.array([0.6]),
                                 "i(vpin)": np.array([-0.6e-6])}, points=1)
    with pytest.raises(AcCheckError, match="not complex"):
        ac_compare.ac_capacitance(plot, "pin")


def test_ac_refuses_a_plot_without_the_pin_current(capacitor_plot):
    plot = rawfile.Plot(title="", date="", plotname="AC Analysis", flags="complex",
                        variables=["frequency", "v(pin)"],
                        vectors={"frequency": np.array([1e6]),
                                 "v(pin)": np.array([1.0 + 0j])}, points=1)
    with pytest.raises(AcCheckError, match="i\\(vpin\\)"):
        ac_compare.ac_capacitance(plot, "pin")


def one_frequency_plot(frequency):
    # 100 fF at 1 V: Im(Y) = 2 pi f C
    current = -2j * math.pi * frequency * 100e-15
    return rawfile.Plot(title="", date="", plotname="AC Analysis", flags="complex",
                        variables=["frequency", "v(pin)", "i(vpin)"],
                        vectors={"frequency": np.array([frequency + 0j]),
                                 "v(pin)":    np.array([1.0 + 0j]),
                                 "i(vpin)":   np.array([current])}, points=1)


def test_ac_takes_the_least_positive_frequency():
    assert ac_compare.ac_capacitance(one_frequency_plot(1.0), "pin") == \
        pytest.approx(100.0, rel=1e-12)


@pytest.mark.parametrize("frequency", [0.0, -1.0])
def test_ac_refuses_a_plot_at_no_positive_frequency(frequency):
    with pytest.raises(AcCheckError, match="one positive frequency expected"):
        ac_compare.ac_capacitance(one_frequency_plot(frequency), "pin")


# ---- window grid -------------------------------------------------------------

def test_window_grid_is_81_points_on_1_percent():
    # 10 to 90 % of 1.2 V: 0.12 to 1.08 V, 80 steps of 0.012 V
    grid = window_grid(*CORE)
    assert grid.size == 81
    assert grid[0] == pytest.approx(0.12) and grid[-1] == pytest.approx(1.08)
    np.testing.assert_allclose(np.diff(grid), 0.012)


# ---- diode time constant -----------------------------------------------------

def test_diode_time_constant_by_hand():
    _, cards = ac_diodes.diode_libraries()
    # at the cards' tnom of 27 C
    # darea card: rs = 2.193e5 Ohm um2, cj0 = 9.371e-16 F/um2
    assert ac_diodes.diode_time_constant(cards["darea"], "darea", 27.0) == \
        pytest.approx(2.193e5 * 9.371e-16, rel=1e-12, abs=0)
    # dperim card: rs = 1.688e6, cj = 1.821e-17
    assert ac_diodes.diode_time_constant(cards["dperim"], "dperim", 27.0) == \
        pytest.approx(1.688e6 * 1.821e-17, rel=1e-12, abs=0)


def test_diodes_on_the_input_pad():
    # kit netlist by hand: two dantenna in sg13g2_DCNDiode, two dpantenna in
    # sg13g2_DCPDiode, both on pad
    found = ac_diodes.pin_diodes("sg13g2_IOPadIn", "pad", 27.0)
    kinds = sorted(kind for _, kind, _ in found)
    assert kinds == ["dantenna", "dantenna", "dpantenna", "dpantenna"]
    # darea rs cj0 by hand at tnom, above dparea's 1.728e5 * 8.252e-16
    assert ac_diodes.largest_diode_tau(pin("sg13g2_IOPadIn", "pad"), 27.0) == \
        pytest.approx(2.193e5 * 9.371e-16, rel=1e-12, abs=0)


def test_diode_card_without_a_number_fails():
    card = dict(kind="d", values=dict(rs="{rs_area}", cj0=9.371e-16))
    with pytest.raises(AcCheckError, match="darea: rs '{rs_area}'"):
        ac_diodes.diode_time_constant(card, "darea", 27.0)


def test_no_diode_on_c2p():
    assert ac_diodes.pin_diodes("sg13g2_IOPadOut4mA", "c2p", 27.0) == []
    assert ac_diodes.largest_diode_tau(pin("sg13g2_IOPadOut4mA", "c2p"), 27.0) is None


def test_diodes_of_an_absent_cell_fail():
    with pytest.raises(AcCheckError, match="no subcircuit"):
        ac_diodes.pin_diodes("sg13g2_IOPadNone", "pad", 27.0)


@pytest.mark.parametrize("cell_line, diode_line, message", [
    ("x1", "d1 a k dantenna", "instance line without nets or subcircuit: x1"),
    ("x1 pad iovss dbad", "d1 a k", "diode line without a model: d1 a k"),
], ids=["X line", "D line"])
def test_a_malformed_line_in_the_walk_fails_naming_it(tmp_path, monkeypatch, cell_line,
                                                       diode_line, message):
    models = tmp_path / "models"
    models.mkdir()
    (models / "diodes.lib").write_text(f".subckt dbad a k\n{diode_line}\n.ends\n")
    (models / "sg13g2_esd.lib").write_text("")
    monkeypatch.setattr(kit, "model_dir", lambda: models)
    cell = tmp_path / "cell.sp"
    cell.write_text(f".subckt cell pad iovss\n{cell_line}\n.ends\n")
    with pytest.raises(AcCheckError, match=f"{message}$"):
        ac_diodes.pin_diodes("cell", "pad", 27.0, cell)


# ---- ramp length -------------------------------------------------------------

def comparison_rows():
    return [dict(kind="point", passes=True, note="moved from 47.5 %"),
            dict(kind="window", passes=True, note="")]


def test_ramp_limit_is_twenty_time_constants():
    # clampcap architecture, section 7
    assert ac_diodes.RAMP_TAU_LIMIT == 20.0


def test_ramp_just_under_twenty_time_constants_fails():
    rows = ac_diodes.judge_ramp_length(comparison_rows(), 19.99)
    assert [row["passes"] for row in rows] == [False, False]
    assert rows[0]["note"] == ("moved from 47.5 %; slowest ramp 19.99 diode time "
                               "constants long, under the limit of 20")
    assert rows[1]["note"] == ("slowest ramp 19.99 diode time constants long, under "
                               "the limit of 20")


@pytest.mark.parametrize("ratio", [20.0, 20.01])
def test_ramp_of_twenty_time_constants_passes(ratio):
    rows = ac_diodes.judge_ramp_length(comparison_rows(), ratio)
    assert rows == comparison_rows()


def test_ramp_of_a_pin_without_diode_is_not_judged():
    assert ac_diodes.judge_ramp_length(comparison_rows(), math.nan) == comparison_rows()


def test_ramp_over_tau_by_hand():
    # 4.375 ns over darea rs cj0 = 0.20550603 ns: 21.29
    ratio = ac_diodes.ramp_over_tau(pin("sg13g2_IOPadIn", "pad"), 4.375, 2.0550603e-10)
    assert ratio == pytest.approx(21.2889, rel=1e-5)


def test_pad_pin_without_diode_fails():
    with pytest.raises(AcCheckError, match="no diode time constant found on a pad pin"):
        ac_diodes.ramp_over_tau(pin("sg13g2_IOPadIn", "pad"), 4.375, None)


def test_core_pin_without_diode_has_no_ratio():
    assert math.isnan(ac_diodes.ramp_over_tau(pin("sg13g2_IOPadOut4mA", "c2p"), 3.125,
                                             None))


# ---- diode time constant at temperature --------------------------------------

def card(**values):
    return dict(kind="d", values=values)


DAREA = dict(tnom=27.0, rs=2.193e5, cj0=9.371e-16, m=0.3036, vj=0.696, tt=7.009e-7)


def test_junction_at_tnom_is_the_card():
    capacitance, potential = ac_diodes.junction_at(card(**DAREA), 27.0)
    assert capacitance == pytest.approx(9.371e-16, rel=1e-12, abs=0)
    assert potential == pytest.approx(0.696, rel=1e-12)


@pytest.mark.parametrize("temp_c, rises", [(125.0, True), (-40.0, False)])
def test_junction_capacitance_follows_the_potential(temp_c, rises):
    # vj falls as the temperature rises, and cj0 rises with it
    capacitance, potential = ac_diodes.junction_at(card(**DAREA), temp_c)
    assert (capacitance > 9.371e-16) is rises
    assert (potential < 0.696) is rises


def test_junction_grading_is_limited_to_ngspice_maximum():
    # m (1 + tm1 dT) = 0.3036 * 4 > 0.9 at 125 C, held at 0.9
    held = ac_diodes.junction_at(card(**DAREA, tm1=3.0 / 98.0), 125.0)
    plain = ac_diodes.junction_at(card(**{**DAREA, "m": 0.9}), 125.0)
    assert held == pytest.approx(plain, rel=1e-12, abs=0)


def test_series_resistance_by_hand():
    # 2.193e5 (1 + 1e-3 * 98 + 1e-6 * 98^2)
    rs = ac_diodes.series_resistance_at(card(**DAREA, trs=1e-3, trs2=1e-6), 125.0, "d")
    assert rs == pytest.approx(2.193e5 * (1 + 0.098 + 0.009604), rel=1e-12)
    assert ac_diodes.series_resistance_at(card(**DAREA), 125.0, "d") == 2.193e5


def test_series_resistance_that_turns_negative_fails():
    with pytest.raises(AcCheckError, match="rs factor -0.96 at 125 C"):
        ac_diodes.series_resistance_at(card(**DAREA, trs=-0.02), 125.0, "d")


def test_time_constant_is_rs_times_junction_at_temperature():
    tau = ac_diodes.diode_time_constant(card(**DAREA), "darea", 125.0)
    assert tau == pytest.approx(2.193e5 * ac_diodes.junction_at(card(**DAREA), 125.0)[0],
                                rel=1e-12, abs=0)


def test_card_without_capacitance_has_no_time_constant():
    # the corner cards: cj = 0, so vj and m are not needed
    assert ac_diodes.diode_time_constant(card(rs=4.857e5, cj=0.0), "dcorner", 125.0) == 0.0


@pytest.mark.parametrize("name", ["rs", "cj0", "vj", "m", "tnom"])
def test_card_missing_a_value_fails(name):
    values = {k: v for k, v in DAREA.items() if k != name}
    with pytest.raises(AcCheckError, match=f"darea: no {name}, no time constant"):
        ac_diodes.diode_time_constant(card(**values), "darea", 125.0)


@pytest.mark.parametrize("name, value", [("vj", "0.696v"), ("m", math.nan),
                                         ("trs", "1e-3/K"), ("tm1", math.inf)])
def test_card_with_a_garbled_value_fails(name, value):
    values = {**DAREA, name: value}
    with pytest.raises(AcCheckError, match=f"darea: {name} .* is not a number"):
        ac_diodes.diode_time_constant(card(**values), "darea", 125.0)


def test_card_giving_a_value_twice_fails():
    with pytest.raises(AcCheckError, match="darea: cj0 given twice, as cj0 and cj"):
        ac_diodes.diode_time_constant(card(**DAREA, cj=9.0e-16), "darea", 125.0)


def test_card_on_other_temperature_equations_fails():
    with pytest.raises(AcCheckError, match="tlevc 1, only the tlevc 0 equations"):
        ac_diodes.diode_time_constant(card(**DAREA, tlevc=1.0), "darea", 125.0)


def test_time_constant_without_a_temperature_fails():
    with pytest.raises(AcCheckError, match="temperature nan is not a number"):
        ac_diodes.diode_time_constant(card(**DAREA), "darea", math.nan)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_largest_diode_tau_takes_the_greater(monkeypatch, order):
    found = [("xcell.a", "dantenna", 2.0e-10), ("xcell.b", "dpantenna", 1.5e-10)]
    monkeypatch.setattr(ac_diodes, "pin_diodes", lambda *_: [found[i] for i in order])
    assert ac_diodes.largest_diode_tau(pin("sg13g2_IOPadIn", "pad"), 125.0) == 2.0e-10


def test_pad_diodes_follow_the_corner_temperature():
    entry = pin("sg13g2_IOPadIn", "pad")
    _, cards = ac_diodes.diode_libraries()
    for temp_c in (125.0, -40.0):
        assert ac_diodes.largest_diode_tau(entry, temp_c) == pytest.approx(
            ac_diodes.diode_time_constant(cards["darea"], "darea", temp_c), rel=1e-12, abs=0)


# ---- junction check through ngspice ------------------------------------------
# One diode of each antenna card at zero bias at the given temperature, on
# the kit's own cards (no antenna repair). The kit's tt of 0.7 us adds no
# junction capacitance, but its diffusion capacitance tt gd stands in the
# .ac value: 0.07 % of darea's at 125 C, far under the 10 % the temperature
# moves it. At 1 MHz Im(Y) / (2 pi f) is the capacitance; at 1 GHz, where
# omega tau is about 1.4, Re(Y) / Im(Y) / omega is rs C.

JUNCTION_CARDS = ("darea", "dperim", "dparea", "dpperim")
JUNCTION_AREA  = 100.0             # um2 or um, rs / 100, C * 100
JUNCTION_TEXT  = """\
* junction capacitance of the antenna cards at {temp} C
*------------------------------------------------------------------------------
* junction.sp              zero-bias diodes of the kit's own cards
*------------------------------------------------------------------------------

*---- models -------------------------------------------------------------------
.include diodes.lib

*---- diodes -------------------------------------------------------------------
{diodes}

.temp {temp}

*---- analysis -----------------------------------------------------------------
.control
set num_threads=1
set filetype=binary
print @darea[tt] @dperim[tt]
ac dec 1 1e6 1e9
write junction.raw {vectors}
quit
.endc
.end
"""


def junction_deck(temp_c):
    lines = []
    for index, name in enumerate(JUNCTION_CARDS):
        lines += [f"v{index}  n{index}  0  dc 0 ac 1",
                  f"d{index}  0  n{index}  {name}  area={JUNCTION_AREA:g}"]
    vectors = " ".join(f"v(n{i}) i(v{i})" for i in range(len(JUNCTION_CARDS)))
    text = JUNCTION_TEXT.format(temp=f"{temp_c:g}", diodes="\n".join(lines),
                                vectors=vectors)
    return decks.Deck(f"junction_{temp_c:g}C", text,
                      [decks.Output(raw="junction.raw", analysis="ac")], repaired=False)


def junction_run(temp_c):
    """Per card: C (F per unit area) at 1 MHz and rs C (s) at 1 GHz."""
    deck = junction_deck(temp_c)
    plot = rawfile.read_plot(runner.run(deck).raw("junction.raw"))
    omega = 2 * np.pi * plot.scale.real
    assert list(plot.scale.real) == pytest.approx([1e6, 1e7, 1e8, 1e9])
    found = {}
    for index, name in enumerate(JUNCTION_CARDS):
        admittance = -plot[f"i(v{index})"] / plot[f"v(n{index})"]
        capacitance = admittance.imag[0] / omega[0] / JUNCTION_AREA
        tau = admittance.real[-1] / admittance.imag[-1] / omega[-1]
        found[name] = (capacitance, tau)
    return found


@pytest.mark.parametrize("temp_c", [125.0, -40.0])
def test_darea_junction_against_ngspice(temp_c):
    _, cards = ac_diodes.diode_libraries()
    capacitance, tau = junction_run(temp_c)["darea"]
    formula = ac_diodes.junction_at(cards["darea"], temp_c)[0]
    assert capacitance == pytest.approx(formula, rel=2e-3, abs=0)
    # the temperature term itself, +9.8 % at 125 C and -6.3 % at -40 C
    assert capacitance / 9.371e-16 - 1 == pytest.approx(formula / 9.371e-16 - 1,
                                                        rel=0.02)
    assert tau == pytest.approx(
        ac_diodes.diode_time_constant(cards["darea"], "darea", temp_c), rel=2e-3, abs=0)


# ---- reference ramp ----------------------------------------------------------

PAD_PIN   = pin("sg13g2_IOPadIn", "pad")
WINDOW    = (10.0, 90.0)
TAU_20    = 2.1875e-10             # s, 4.375 ns over exactly 20.0
TAU_19_99 = 4.375e-9 / 19.99       # s


def test_index_ramp_of_twenty_time_constants_is_fitted():
    ramp = ac_diodes.proof_ramp(PAD_PIN, 3.5, TAU_20, WINDOW)
    assert ramp == ac_diodes.ProofRamp("index", 3.5, 4.375, 20.0)


def test_index_ramp_just_under_twenty_takes_the_reference():
    ramp = ac_diodes.proof_ramp(PAD_PIN, 3.5, TAU_19_99, WINDOW)
    assert (ramp.kind, ramp.slew_ns, ramp.ramp_ns) == ("reference", 7.0, 8.75)
    assert ramp.ratio == pytest.approx(2 * 19.99)


def test_pin_without_diode_keeps_the_index_ramp():
    core = pin("sg13g2_IOPadOut4mA", "c2p")
    ramp = ac_diodes.proof_ramp(core, 2.5, None, WINDOW)
    assert (ramp.kind, ramp.slew_ns) == ("index", 2.5) and math.isnan(ramp.ratio)


@pytest.mark.parametrize("ratio, slew_ns", [(19.99, 7.0), (10.0, 7.0), (9.99, 14.0),
                                            (4.99, 28.0)])
def test_reference_slew_doubles_until_twenty(ratio, slew_ns):
    # 10.0 doubled once is 20.0, on the limit
    tau = 4.375e-9 / ratio if ratio != 10.0 else 4.375e-10
    assert ac_diodes.reference_slew(PAD_PIN, 3.5, tau, WINDOW) == slew_ns


@pytest.mark.parametrize("tau", [None, 0.0, -1e-10, math.nan])
def test_reference_slew_without_a_time_constant_fails(tau):
    with pytest.raises(AcCheckError, match="no reference slew"):
        ac_diodes.reference_slew(PAD_PIN, 3.5, tau, WINDOW)


def test_reference_slew_that_never_reaches_twenty_fails():
    with pytest.raises(AcCheckError, match="16 doublings of 3.5 ns stay under 20"):
        ac_diodes.reference_slew(PAD_PIN, 3.5, 1.0, WINDOW)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_summary_names_the_ramp_the_points_fit(order):
    reference = dict(ramp_kind="reference", slew_ns=7.0, ramp_over_tau=38.8)
    rows = [dict(kind="point", edge="rise", bias_pct=12.5, error_ff=3.0,
                 error_pct=3.0, limit_ff=10.0, repair_shift_pct=-0.4, **reference),
            dict(kind="window", edge="rise", bias_pct=math.nan, error_ff=1.0,
                 error_pct=1.0, limit_ff=10.0, repair_shift_pct=math.nan,
                 ramp_kind="index", slew_ns=3.5, ramp_over_tau=19.4)]
    row = ac_compare.summary(rows_frame([rows[i] for i in order])).iloc[0]
    assert (row["ramp_kind"], row["ramp_slew_ns"], row["ramp_over_tau"]) == \
        ("reference", 7.0, 38.8)
    assert "reference 7 ns" in ac_check._summary_table(
        ac_compare.summary(rows_frame(rows)))


def test_summary_of_two_ramps_among_the_points_fails():
    rows = [dict(kind="point", edge=edge, bias_pct=12.5, error_ff=1.0, error_pct=1.0,
                 limit_ff=10.0, repair_shift_pct=0.0, ramp_kind=kind, slew_ns=slew,
                 ramp_over_tau=20.0)
            for edge, kind, slew in (("rise", "index", 3.5), ("fall", "reference", 7.0))]
    with pytest.raises(AcCheckError, match="2 ramps among the point rows"):
        ac_compare.summary(rows_frame(rows))


# ---- rows of the proof -------------------------------------------------------

def proof_row(entry, kind="window", **values):
    return ac_compare.row(kit.corner(CORNER), entry, {}, kind, "rise",
                         **{"passes": True, **values})


RAMP_FIGURES = dict(ramp_kind="index", slew_ns=3.5, ramp_ns=4.375,
                    ramp_hash="0123456789abcdef")
DIODE_FIGURES = dict(diode_tau_ns=0.2055, ramp_over_tau=21.29)


def test_window_row_without_ramp_figures_fails():
    entry = pin("sg13g2_IOPadOut4mA", "c2p")
    with pytest.raises(AcCheckError, match="sg13g2_IOPadOut4mA/c2p \\(none\\) window "
                                           "row lacks slew_ns, ramp_ns, ramp_hash$"):
        ac_compare.check_rows([proof_row(entry)], entry)


@pytest.mark.parametrize("name", ["slew_ns", "ramp_ns", "ramp_hash"])
def test_row_without_one_ramp_figure_fails(name):
    entry = pin("sg13g2_IOPadOut4mA", "c2p")
    figures = {k: v for k, v in RAMP_FIGURES.items() if k != name}
    with pytest.raises(AcCheckError, match=f"point row lacks {name}$"):
        ac_compare.check_rows([proof_row(entry, "point", **figures)], entry)


def test_pad_row_without_diode_figures_fails():
    entry = pin("sg13g2_IOPadIn", "pad")
    with pytest.raises(AcCheckError, match="sg13g2_IOPadIn/pad \\(none\\) window row "
                                           "lacks diode_tau_ns, ramp_over_tau$"):
        ac_compare.check_rows([proof_row(entry, **RAMP_FIGURES)], entry)


def test_rows_with_their_figures_pass():
    core, pad = pin("sg13g2_IOPadOut4mA", "c2p"), pin("sg13g2_IOPadIn", "pad")
    ac_compare.check_rows([proof_row(core, **RAMP_FIGURES)], core)
    ac_compare.check_rows([proof_row(pad, **RAMP_FIGURES, **DIODE_FIGURES)], pad)


def test_row_without_a_verdict_fails():
    entry = pin("sg13g2_IOPadOut4mA", "c2p")
    row = proof_row(entry, **RAMP_FIGURES)
    row["passes"] = math.nan
    with pytest.raises(AcCheckError, match="holds no pass or fail"):
        ac_compare.check_rows([row], entry)


@pytest.mark.parametrize("kind, shown", [("slowest", "'slowest'"), (math.nan, "nan"),
                                         ("", "''")])
def test_row_without_a_ramp_kind_fails(kind, shown):
    entry = pin("sg13g2_IOPadOut4mA", "c2p")
    row = proof_row(entry, **{**RAMP_FIGURES, "ramp_kind": kind})
    with pytest.raises(AcCheckError, match=f"window row names ramp {shown}, not index "
                                           f"or reference$"):
        ac_compare.check_rows([row], entry)


def test_rows_that_never_ran_write_cleanly(tmp_path, capsys):
    entry = pin("sg13g2_IOPadIn", "pad")
    note = "bias points: 2 mid-knot position(s) of the window lie outside"
    rows = [proof_row(entry, "point", passes=False, note=note, **RAMP_FIGURES,
                      **DIODE_FIGURES) for _ in range(2)]
    rows.append(proof_row(entry, ac_ff=110.0, ramp_ff=108.0, error_ff=-2.0,
                          error_pct=-2.0 / 110.0 * 100.0, limit_ff=10.0,
                          **RAMP_FIGURES, **DIODE_FIGURES))
    frame = pd.DataFrame(ac_compare.check_rows(rows, entry), columns=list(ac_compare.COLUMNS))
    path = ac_check.write_csv(CORNER, frame, tmp_path,
                              records_dir(tmp_path / "records", "ramps_stale.csv"))
    written = pd.read_csv(path, dtype={"ramp_hash": str})
    assert list(written["passes"]) == [False, False, True]
    assert written["error_ff"].isna().sum() == 2
    assert list(written["ramp_hash"]) == ["0123456789abcdef"] * 3
    table = ac_check._table(frame).splitlines()
    assert len(table) == 4
    assert worst(frame)["note"].iloc[0] == note


# ---- window rows -------------------------------------------------------------

CORE_PIN      = pin("sg13g2_IOPadOut4mA", "c2p")
WINDOW_COMMON = dict(RAMP_FIGURES, slew_ns=2.5, ramp_ns=3.125, diode_tau_ns=math.nan,
                     ramp_over_tau=math.nan)


def written_entry(slew_ns, written_ff, ratio=math.nan, **figures):
    """One slew's ramp figures and written value, as written_values gives them."""
    return dict(slew_ns=slew_ns, ramp_ns=slew_ns / 0.8, ramp_over_tau=ratio,
                written_ff=written_ff, **figures)


def edge_window(ac_ff, jump_ff=0.0):
    return ac_window.Window(ac_ff, ac_ff - jump_ff, jump_ff)


def window_rows_of(window, written, entry=CORE_PIN, edge="rise", repaired=None,
                   **options):
    return ac_compare.window_rows(entry, {}, kit.corner(CORNER), edge, window, repaired,
                                  written, WINDOW_COMMON, ac_diodes.RAMP_TAU_LIMIT,
                                  **options)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_window_row_just_past_5_percent_fails(sign):
    # 5 % of 400 fF is 20 fF, above 10 fF
    rows = window_rows_of(edge_window(400.0), [written_entry(0.02, 400.0 + sign * 20.01),
                                               written_entry(2.5, 400.0 + sign * 19.99)])
    assert [row["passes"] for row in rows] == [False, True]
    assert [row["limit_ff"] for row in rows] == pytest.approx([20.0, 20.0])
    assert rows[0]["error_ff"] == pytest.approx(sign * 20.01)


@pytest.mark.parametrize("sign", [1.0, -1.0])
def test_window_row_just_past_10_ff_fails(sign):
    # 5 % of 150 fF is 7.5 fF, so 10 fF governs
    rows = window_rows_of(edge_window(150.0), [written_entry(0.02, 150.0 + sign * 10.01),
                                               written_entry(2.5, 150.0 + sign * 9.99)])
    assert [row["passes"] for row in rows] == [False, True]
    assert [row["limit_ff"] for row in rows] == [10.0, 10.0]
    assert rows[1]["error_pct"] == pytest.approx(sign * 9.99 / 150.0 * 100.0)


@pytest.mark.parametrize("edge, sweep", [("rise", "up"), ("fall", "down")])
def test_window_rows_one_per_slew_on_the_branch_of_the_edge(edge, sweep):
    # 43.36 fF with 4.52 fF of jumps, 43.30 fF on the repaired cards
    written = [written_entry(0.02, 28.55), written_entry(0.75, 39.65),
               written_entry(2.5, 40.27)]
    rows = window_rows_of(edge_window(43.36, 4.52), written, edge=edge,
                          repaired=edge_window(43.30, 4.52),
                          jump_note="54 to 55 % (xcell.pgate 3.3 V)", settle_v=5e-6)
    assert [row["slew_ns"] for row in rows] == [0.02, 0.75, 2.5]
    assert [row["ramp_ns"] for row in rows] == pytest.approx([0.025, 0.9375, 3.125])
    assert [row["ramp_ff"] for row in rows] == [28.55, 39.65, 40.27]
    assert [row["passes"] for row in rows] == [False, True, True]
    for row in rows:
        assert (row["kind"], row["edge"], row["ac_ff"]) == ("window", edge, 43.36)
        assert row["ac_repaired_ff"] == 43.30
        assert row["repair_shift_pct"] == pytest.approx(-0.06 / 43.36 * 100.0)
        # 4.52 of 43.36 fF
        assert (row["jump_ff"], row["jump_share_pct"]) == (4.52, pytest.approx(10.4244,
                                                                            rel=1e-5))
        assert row["jumps"] == "54 to 55 % (xcell.pgate 3.3 V)"
        assert row["settle_mv"] == pytest.approx(0.005)
        assert row["note"] == f"10 to 90 % window on the sweep {sweep}"
        assert row["ramp_hash"] == RAMP_FIGURES["ramp_hash"]
    assert ac_compare.check_rows(rows, CORE_PIN) == rows


def test_window_rows_without_repaired_cards_leave_the_shift_blank():
    [row] = window_rows_of(edge_window(43.36), [written_entry(2.5, 40.27)])
    assert math.isnan(row["ac_repaired_ff"]) and math.isnan(row["repair_shift_pct"])
    assert math.isnan(row["settle_mv"]) and row["jumps"] == ""


def test_failed_window_fails_at_every_slew():
    written = [written_entry(0.02, 28.55), written_entry(2.5, 40.27)]
    rows = ac_compare.failed_window_rows(CORE_PIN, {}, kit.corner(CORNER), "fall",
                                         written, "deck acjump_x did not converge",
                                         WINDOW_COMMON)
    assert [(row["slew_ns"], row["ramp_ff"], row["passes"]) for row in rows] == \
        [(0.02, 28.55, False), (2.5, 40.27, False)]
    assert all(math.isnan(row["error_ff"]) and math.isnan(row["ac_ff"]) for row in rows)
    assert {row["note"] for row in rows} == {
        "10 to 90 % window on the sweep down: deck acjump_x did not converge"}


@pytest.mark.parametrize("order", [[0, 1, 2], [1, 2, 0]])
def test_window_worst_slew_the_same_in_either_order(order):
    # 28.55 - 43.36 = -14.81 fF at 0.02 ns, past the -4.26 and -3.09 fF
    entries = [written_entry(0.02, 28.55), written_entry(0.2236, 39.10),
               written_entry(2.5, 40.27)]
    rows = window_rows_of(edge_window(43.36), [entries[i] for i in order])
    frame = pd.DataFrame(rows, columns=list(ac_compare.COLUMNS))
    assert worst(frame)["slew_ns"].item() == 0.02
    row = ac_compare.summary(frame).iloc[0]
    assert (row["edge"], row["error_ff"]) == ("rise", pytest.approx(-14.81))
    assert (row["misses"], row["comparisons"]) == (1, 3)
    gate = gates._ac_row(frame)
    assert gate["passes"] is False
    assert gate["figure"].startswith("-14.8 fF (-34.2 %) rise at the window, 0.02 ns")


# ---- cause of a window miss --------------------------------------------------

@pytest.mark.parametrize("ratio, passes, noted", [
    (19.99, False, True), (20.01, False, False), (19.99, True, False)])
def test_cause_note_of_a_short_pad_ramp(ratio, passes, noted):
    note = ac_compare.cause_note(PAD_PIN, written_entry(0.12, 56.65, ratio), passes,
                                 ac_diodes.RAMP_TAU_LIMIT)
    assert bool(note) is noted
    if noted:
        assert note.endswith("diode time constants long, under the 20 that the point "
                             "comparisons need")


def test_cause_note_names_a_ratio_just_under_the_limit():
    note = ac_compare.cause_note(PAD_PIN, written_entry(0.12, 56.65, 19.99), False,
                                 ac_diodes.RAMP_TAU_LIMIT)
    assert note.startswith("the ramp is 19.99 diode time constants long")


def test_short_pad_ramp_notes_only_its_miss():
    # under and over 20 time constants; the first and the last miss
    written = [written_entry(0.12, 56.65, 19.99), written_entry(3.5, 110.25, 20.01),
               written_entry(0.28, 82.70, 20.01)]
    rows = window_rows_of(edge_window(110.39), written, entry=PAD_PIN)
    assert [row["passes"] for row in rows] == [False, True, False]
    assert rows[0]["note"].startswith("10 to 90 % window on the sweep up; the ramp is ")
    assert [row["note"] for row in rows[1:]] == ["10 to 90 % window on the sweep up"] * 2


@pytest.mark.parametrize("miller_note, passes, noted", [
    ("t50 after window", False, True), ("t50 before window", False, False),
    ("split", False, False), ("t50 after window", True, False)])
def test_cause_note_of_a_core_stage_crossing_late(miller_note, passes, noted):
    entry = written_entry(0.02, 28.55, miller_note=miller_note, t50_ns=1.02842,
                          close_ns=1.0225)
    note = ac_compare.cause_note(CORE_PIN, entry, passes, ac_diodes.RAMP_TAU_LIMIT)
    crossing = ("on this ramp the first stage crosses 50 % at 1.02842 ns, after the "
                "window closes at 1.0225 ns")
    assert note == (crossing if noted else "")


def test_core_window_row_carries_the_late_crossing():
    written = [written_entry(0.02, 28.55, miller_note="t50 after window", t50_ns=1.02842,
                             close_ns=1.0225),
               written_entry(0.07, 25.0, miller_note="split", t50_ns=0.05, close_ns=0.06)]
    rows = window_rows_of(edge_window(43.36), written)
    assert [row["passes"] for row in rows] == [False, False]
    assert rows[0]["note"] == ("10 to 90 % window on the sweep up; on this ramp the first "
                               "stage crosses 50 % at 1.02842 ns, after the window closes "
                               "at 1.0225 ns")
    assert rows[1]["note"] == "10 to 90 % window on the sweep up"
    assert "first stage crosses 50 % only after" in gates.cause("ac_check", "core data",
                                                                 rows[0]["note"])


# ---- records -----------------------------------------------------------------

CASE_HASH = "0000000000000000"       # deck hash of every case's rows


def ramp_hash(entry):
    """The deck hash of the pin's ramp deck as ac_check builds it now."""
    corner = kit.corner(CORNER)
    deck = decks.ramp_deck(entry, {}, corner, sweep.pin_slews(entry, corner),
                           thresholds=sweep.slew_thresholds(corner))
    return runner.cache_key(deck)[:16]


def records_dir(tmp_path, case, fresh=False):
    """The case as the corner's records; fresh gives its rows the ramp deck's hash."""
    folder = tmp_path / CORNER
    folder.mkdir(parents=True)
    text = (CASES / case).read_text()
    if fresh:
        text = text.replace(CASE_HASH, ramp_hash(pin("sg13g2_IOPadIn", "pad")))
    (folder / "ramps.csv").write_text(text)
    seal(folder / "ramps.csv")
    return tmp_path


def test_records_missing_fail(tmp_path):
    with pytest.raises(AcCheckError, match="not found"):
        ac_check.read_records(CORNER, tmp_path)


@pytest.mark.parametrize("case, message", [("ramps_garbled.csv", "not a finite number"),
                                           ("ramps_without_hash.csv", "lack column")])
def test_records_garbled_fail(tmp_path, case, message):
    with pytest.raises(AcCheckError, match=message):
        ac_check.read_records(CORNER, records_dir(tmp_path, case))


def test_records_of_another_corner_fail(tmp_path):
    with pytest.raises(AcCheckError, match="not typ_1p5V_3p3V_25C"):
        folder = tmp_path / "typ_1p5V_3p3V_25C"
        folder.mkdir()
        shutil.copy(CASES / "ramps_stale.csv", folder / "ramps.csv")
        seal(folder / "ramps.csv")
        ac_check.read_records("typ_1p5V_3p3V_25C", tmp_path)


def test_records_with_a_blank_corner_fail(tmp_path):
    path = records_dir(tmp_path, "ramps_stale.csv") / CORNER / "ramps.csv"
    lines = path.read_text().splitlines(keepends=True)
    assert lines[2].startswith(f"{CORNER},")
    lines[2] = lines[2][len(CORNER):]
    path.write_text("".join(lines))
    seal(path)
    with pytest.raises(AcCheckError, match=f"hold corners nan, {CORNER}, not {CORNER} alone"):
        ac_check.read_records(CORNER, tmp_path)


@pytest.fixture(scope="module")
def case_records(tmp_path_factory):
    def load(case):
        return ac_check.read_records(CORNER, records_dir(tmp_path_factory.mktemp("records"),
                                                        case))
    return load


def pad_slews():
    return sweep.pin_slews(PAD_PIN, kit.corner(CORNER))


def test_written_values_at_every_slew(case_records):
    ramps = case_records("ramps_stale.csv")
    found = ac_check.written_values(ramps, PAD_PIN, {}, pad_slews(), CASE_HASH)
    # the case's rows, 0.12 to 3.5 ns, rise from 100 fF and fall from 101 fF
    assert [entry["slew_ns"] for entry in found["rise"]] == pad_slews()
    assert [entry["written_ff"] for entry in found["rise"]] == [100.0, 101.0, 102.0,
                                                                103.0, 104.0]
    assert [entry["written_ff"] for entry in found["fall"]] == [101.0, 102.0, 103.0,
                                                                104.0, 105.0]
    assert set(found["rise"][0]) == {"slew_ns", "written_ff"}


def test_written_values_carry_the_stage_figures(case_records):
    ramps = case_records("ramps_stale.csv").assign(
        miller_note="t50 after window", t50_ns=1.02842, close_ns=1.0225)
    entry = ac_check.written_values(ramps, PAD_PIN, {}, pad_slews(), CASE_HASH)["fall"][4]
    assert entry == dict(slew_ns=3.5, written_ff=105.0, miller_note="t50 after window",
                         t50_ns=1.02842, close_ns=1.0225)


def test_written_values_refuse_two_rows_at_a_slew():
    # the case repeats the 3.5 ns rise row
    ramps = pd.read_csv(CASES / "ramps_duplicate.csv", dtype={"state": str,
                                                             "deck_hash": str})
    with pytest.raises(AcCheckError, match="2 rise rows .* at 3.5 ns, one expected"):
        ac_check.written_values(ramps, PAD_PIN, {}, pad_slews(), CASE_HASH)


def test_records_refuse_a_repeated_ramp(tmp_path):
    with pytest.raises(AcCheckError, match="row 12 repeats row 10 \\(sg13g2_IOPadIn/pad, "
                                           "none, rise, 3.5 ns\\)"):
        ac_check.read_records(CORNER, records_dir(tmp_path, "ramps_duplicate.csv"))


def test_written_values_missing_the_fastest_slew_fail(case_records):
    # the case lacks the rise row at 0.12 ns, the fast end of the range
    ramps = case_records("ramps_missing_end.csv")
    with pytest.raises(AcCheckError, match="records hold 0 rise rows for sg13g2_IOPadIn/"
                                           "pad \\(none\\) at 0.12 ns, one expected$"):
        ac_check.written_values(ramps, PAD_PIN, {}, pad_slews(), CASE_HASH)


def test_written_values_short_of_the_slowest_slew_fail(case_records):
    # the case ends at its third slew; the kit index at 3.5 ns
    ramps = case_records("ramps_short_sweep.csv")
    with pytest.raises(AcCheckError, match="0 rise rows .* at 1.50607 ns, one expected$"):
        ac_check.written_values(ramps, PAD_PIN, {}, pad_slews(), CASE_HASH)


def test_written_values_at_a_slew_off_the_index_fail(case_records):
    # the case adds a rise row at 5 ns
    ramps = case_records("ramps_extra_slew.csv")
    with pytest.raises(AcCheckError, match="a rise row for sg13g2_IOPadIn/pad \\(none\\) "
                                           "at 5 ns, a slew the index does not give$"):
        ac_check.written_values(ramps, PAD_PIN, {}, pad_slews(), CASE_HASH)


def test_written_values_of_a_stale_deck_fail(case_records):
    ramps = case_records("ramps_stale.csv")
    with pytest.raises(AcCheckError, match=f"carry deck hash {CASE_HASH}, the ramp deck "
                                           f"now fedcba9876543210; the records are stale"):
        ac_check.written_values(ramps, PAD_PIN, {}, pad_slews(), "fedcba9876543210")


def test_written_values_of_a_pin_without_rows_fail(case_records):
    ramps = case_records("ramps_stale.csv")
    entry = pin("sg13g2_IOPadOut4mA", "c2p")
    slews = sweep.pin_slews(entry, kit.corner(CORNER))
    with pytest.raises(AcCheckError, match="records hold no row for sg13g2_IOPadOut4mA/"
                                           "c2p \\(none\\)$"):
        ac_check.written_values(ramps, entry, {}, slews, CASE_HASH)


@pytest.mark.parametrize("case, fresh, message", [
    ("ramps_unknown_pin.csv",   False, "pin table does not hold"),
    ("ramps_stale.csv",         False, "records are stale"),
    ("ramps_short_sweep.csv",   True,  "0 rise rows for sg13g2_IOPadIn/pad (none) at "
                                       "1.50607 ns"),
    ("ramps_missing_end.csv",   True,  "0 rise rows for sg13g2_IOPadIn/pad (none) at "
                                       "0.12 ns"),
    ("ramps_extra_slew.csv",    True,  "at 5 ns, a slew the index does not give"),
    ("ramps_garbled.csv",       True,  "capacitance_ff is not a finite number at row 7"),
])
def test_cli_fails_on_bad_records(tmp_path, capsys, case, fresh, message):
    code = ac_check.main(["--corner", CORNER, "--records",
                          str(records_dir(tmp_path, case, fresh)), "--proofs",
                          str(tmp_path / "proofs")])
    assert code != 0
    assert message in capsys.readouterr().err
    assert not (tmp_path / "proofs").exists()


def test_cli_fails_without_records(tmp_path, capsys):
    code = ac_check.main(["--corner", CORNER, "--records", str(tmp_path),
                          "--proofs", str(tmp_path / "proofs")])
    assert code != 0
    assert "not found" in capsys.readouterr().err


# ---- progress ----------------------------------------------------------------

def test_deck_count_per_pin_and_state():
    # .dc sweep, ramp deck and .ac point decks, then the window deck and the
    # all-node sweeps down and up, on the kit's and the repaired cards
    assert ac_check.deck_count() == 10
    assert ac_check.deck_count(("point",), repair=False) == 3
    assert ac_check.deck_count(("window",), repair=False) == 4
    assert ac_check.deck_count(("window",)) == 7
    # a core pin: reference ramp, window decks, sweeps down and up, three
    # one-point decks an edge, on both cards
    assert ac_check.deck_count(core=True) == 20
    assert ac_check.deck_count(("point",), repair=False, core=True) == 10
    assert ac_check.deck_count(("window",), core=True) == 7
    # no .dc sweep without a first stage; the window's decks still run
    assert ac_check.deck_count(stage=False) == 9
    assert ac_check.deck_count(("point",), repair=False, stage=False) == 2
    assert ac_check.deck_count(("window",), stage=False) == 6


def test_progress_lines(capsys):
    progress = runner.Progress("ac_check", 3)
    progress.finished(runner.RunResult("dc_x", "k", Path("."), seconds=1.234))
    progress.finished(runner.RunResult("ramp_x", "k", Path("."), cached=True,
                                       seconds=9.0))
    progress.skipped("ac_x", "no bias points")
    assert capsys.readouterr().out.splitlines() == [
        "ac_check: 1/3 dc_x 1.23 s", "ac_check: 2/3 ramp_x cached",
        "ac_check: 3/3 ac_x not run, no bias points"]


# ---- row order ---------------------------------------------------------------

def proof_rows_in(order):
    # unequal figures on every row, so a swap shows
    rows = [dict(cell="c", pin="p", state="none", kind="window", edge="fall",
                 bias_pct=math.nan, slew_ns=2.5, error_ff=1.0),
            dict(cell="c", pin="p", state="none", kind="window", edge="fall",
                 bias_pct=math.nan, slew_ns=0.02, error_ff=2.0),
            dict(cell="c", pin="p", state="none", kind="window", edge="rise",
                 bias_pct=math.nan, slew_ns=0.75, error_ff=3.0),
            dict(cell="c", pin="p", state="none", kind="point", edge="fall",
                 bias_pct=47.5, slew_ns=10240.0, error_ff=4.0),
            dict(cell="c", pin="p", state="none", kind="point", edge="rise",
                 bias_pct=47.5, slew_ns=10240.0, error_ff=5.0),
            dict(cell="c", pin="p", state="none", kind="point", edge="rise",
                 bias_pct=12.5, slew_ns=10240.0, error_ff=6.0),
            dict(cell="b", pin="p", state="x=1", kind="point", edge="rise",
                 bias_pct=82.5, slew_ns=10240.0, error_ff=7.0),
            dict(cell="b", pin="p", state="x=0", kind="window", edge="rise",
                 bias_pct=math.nan, slew_ns=0.07, error_ff=8.0)]
    return pd.DataFrame([rows[i] for i in order])


@pytest.mark.parametrize("order", [[0, 1, 2, 3, 4, 5, 6, 7], [7, 6, 5, 4, 3, 2, 1, 0],
                                   [2, 0, 5, 1, 7, 3, 6, 4]])
def test_rows_sort_the_same_whatever_the_order(order):
    ordered = ac_check.sort_rows(proof_rows_in(order))
    # pin and state, point before window, bias, rise before fall, slew
    assert list(ordered["error_ff"]) == [8.0, 7.0, 6.0, 5.0, 4.0, 3.0, 2.0, 1.0]
    assert list(ordered.index) == list(range(8))


INDEX_RAMP = dict(ramp_kind="index", slew_ns=3.5, ramp_over_tau=21.3)


def summary_rows(order):
    rows = [dict(kind="point", edge="rise", bias_pct=12.5, error_ff=3.0,
                 error_pct=3.0, limit_ff=10.0, repair_shift_pct=-0.4, **INDEX_RAMP),
            dict(kind="point", edge="fall", bias_pct=47.5, error_ff=-7.0,
                 error_pct=-7.0, limit_ff=10.0, repair_shift_pct=0.3,
                 passes=False, **INDEX_RAMP),
            dict(kind="window", edge="rise", bias_pct=math.nan, error_ff=1.0,
                 error_pct=1.0, limit_ff=10.0, repair_shift_pct=math.nan,
                 **INDEX_RAMP)]
    return rows_frame([rows[i] for i in order])


@pytest.mark.parametrize("order", [[0, 1, 2], [2, 1, 0]])
def test_summary_takes_the_worst_and_the_largest_shift(order):
    table = ac_compare.summary(summary_rows(order))
    assert len(table) == 1
    row = table.iloc[0]
    # |-7| is the worst error; |-0.4| the largest shift
    assert (row["error_ff"], row["edge"], row["bias_pct"]) == (-7.0, "fall", 47.5)
    assert row["repair_shift_pct"] == -0.4
    assert (row["misses"], row["comparisons"]) == (1, 3)


@pytest.mark.parametrize("order", [[0, 1], [1, 0]])
def test_summary_breaks_a_shift_tie_to_the_positive_one(order):
    rows = [dict(error_ff=1.0, limit_ff=10.0, repair_shift_pct=-0.5),
            dict(error_ff=2.0, limit_ff=10.0, repair_shift_pct=0.5)]
    frame = rows_frame([{**dict(kind="point", edge="rise", bias_pct=12.5,
                                error_pct=1.0, ramp_kind="index", slew_ns=2.5,
                                ramp_over_tau=math.nan), **rows[i]}
                        for i in order])
    assert ac_compare.summary(frame)["repair_shift_pct"].iloc[0] == 0.5


@pytest.mark.parametrize("workers", [0, -1, True, 1.5, "2"])
def test_zero_workers_refused_before_any_run(tmp_path, workers):
    # the records folder is empty too; the workers are refused first
    with pytest.raises(runner.RunError, match="at least one is needed"):
        ac_check.ac_check(CORNER, tmp_path, workers=workers)


def test_rows_before_the_decks_finished_fail():
    check = SimpleNamespace(pin=pin("sg13g2_IOPadIn", "pad"), state={}, ac={})
    with pytest.raises(AcCheckError, match="no point .ac values repaired"):
        ac_check.PinCheck._values(check, "point", True)


# ---- command line ------------------------------------------------------------

def test_every_flag_has_a_help_text(capsys):
    with pytest.raises(SystemExit) as stop:
        ac_check.main(["--help"])
    assert stop.value.code == 0
    text = capsys.readouterr().out
    options = re.findall(r"^  (--[a-z-]+)(.*)$", text, re.M)
    assert {name for name, _ in options} == {"--corner", "--records", "--proofs",
                                             "--kinds", "--no-repair", "--jobs"}
    # each option's help text follows on its line or the next
    for name, rest in options:
        following = text.split(name, 1)[1].splitlines()[1]
        assert rest.strip() or following.startswith("      "), name


@pytest.mark.parametrize("name", ["", " " + CORNER, "typ_9V_25C"])
def test_cli_bad_corner(tmp_path, capsys, name):
    code = ac_check.main(["--corner", name, "--records", str(tmp_path),
                          "--proofs", str(tmp_path / "proofs")])
    assert f"unknown corner {name!r}" in one_line_error(capsys, code)


def test_cli_missing_records_folder(tmp_path, capsys):
    code = ac_check.main(["--corner", CORNER, "--records", str(tmp_path / "none"),
                          "--proofs", str(tmp_path / "proofs")])
    assert "records folder" in one_line_error(capsys, code)


def test_cli_unreadable_records(tmp_path, capsys):
    (tmp_path / CORNER).mkdir()
    (tmp_path / CORNER / "ramps.csv").write_bytes(b"corner,cell\n\xff\xfe\x80,\x81\n")
    seal(tmp_path / CORNER / "ramps.csv")
    code = ac_check.main(["--corner", CORNER, "--records", str(tmp_path),
                          "--proofs", str(tmp_path / "proofs")])
    assert "cannot be read" in one_line_error(capsys, code)


def test_cli_records_that_will_not_open(tmp_path, capsys, monkeypatch):
    records_dir(tmp_path, "ramps_stale.csv")
    def refused(*arguments, **options):
        raise PermissionError(13, "Permission denied")
    monkeypatch.setattr(ac_check.pd, "read_csv", refused)
    code = ac_check.main(["--corner", CORNER, "--records", str(tmp_path),
                          "--proofs", str(tmp_path / "proofs")])
    assert "Permission denied" in one_line_error(capsys, code)


@pytest.mark.parametrize("out, file", [("out", "out"), ("out", f"out/{CORNER}")])
def test_cli_out_is_a_file(tmp_path, capsys, out, file):
    (tmp_path / file).parent.mkdir(parents=True, exist_ok=True)
    (tmp_path / file).write_text("a file\n")
    (tmp_path / CORNER).mkdir()
    code = ac_check.main(["--corner", CORNER, "--records", str(tmp_path),
                          "--proofs", str(tmp_path / out)])
    assert f"{tmp_path / file} is not a folder" in one_line_error(capsys, code)


@pytest.mark.parametrize("jobs", ["0", "-2", "two", ""])
def test_cli_bad_jobs(tmp_path, capsys, jobs):
    code = ac_check.main(["--jobs", jobs, "--records", str(tmp_path),
                          "--proofs", str(tmp_path / "proofs")])
    assert "--jobs" in one_line_error(capsys, code)
    assert not (tmp_path / "proofs").exists()


def test_cli_bad_flag_in_one_line(capsys):
    code = ac_check.main(["--kinds", "diagonal"])
    assert "invalid choice" in one_line_error(capsys, code)


# ---- CI sample ---------------------------------------------------------------

@pytest.fixture(scope="module")
def sample():
    result = subprocess.run([sys.executable, "-m", "clampcap.method.characterise",
                             "--corner", CORNER], cwd=kit.ROOT,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stderr
    return ac_check.ac_check(CORNER, kit.record_dir())


def pin_slews(cell, name):
    return sweep.pin_slews(pin(cell, name), kit.corner(CORNER))


def sample_window(sample, cell):
    return sample[(sample["cell"] == cell) & (sample["kind"] == "window")]


def test_sample_has_every_comparison(sample):
    # three points an edge, and the window at every slew of each edge
    assert list(sample.columns) == list(ac_compare.COLUMNS)
    for (cell, name, _), rows in sample.groupby(["cell", "pin", "state"]):
        points = rows[rows["kind"] == "point"]
        assert sorted(points["edge"]) == ["fall"] * 3 + ["rise"] * 3, (cell, name)
        window = rows[rows["kind"] == "window"]
        assert len(window) == 2 * len(pin_slews(cell, name)), (cell, name)
        for edge in ac_compare.EDGES:
            slews = window.loc[window["edge"] == edge, "slew_ns"]
            assert list(slews) == pytest.approx(pin_slews(cell, name)), (cell, edge)


def test_sample_window_rows_lie_on_the_branch_of_their_edge(sample):
    window = sample[sample["kind"] == "window"]
    assert len(window) == 20
    for edge, direction in (("rise", "up"), ("fall", "down")):
        notes = window.loc[window["edge"] == edge, "note"]
        assert len(notes) == 10
        assert notes.str.startswith(f"10 to 90 % window on the sweep {direction}").all()


def test_sample_points_are_off_knots_and_outside_the_band(sample):
    points = sample[sample["kind"] == "point"]
    assert np.all(points["bias_pct"] % ac_compare.KNOT_PCT != 0)
    assert np.all((points["bias_pct"] > 10) & (points["bias_pct"] < 90))
    assert np.all(points["gain"].abs() < 0.5)


def test_sample_passes_at_the_chosen_points(sample):
    points = sample[sample["kind"] == "point"]
    misses = points[~points["passes"]]
    assert misses.empty, misses.to_string()


def test_sample_window_misses_name_their_cause(sample):
    pad = sample_window(sample, "sg13g2_IOPadIn")
    # each pad miss on a ramp under 20 time constants; 3.5 ns passes
    misses = pad[~pad["passes"]]
    assert len(misses) >= 2 and (misses["ramp_over_tau"] < 20.0).all()
    assert misses["note"].str.contains("diode time constants long, under the 20").all()
    assert pad.loc[pad["slew_ns"] == 3.5, "passes"].all()
    c2p = sample_window(sample, "sg13g2_IOPadOut4mA")
    # every written value at 0.02 ns misses by about -34 %, the rest pass
    fast = c2p[c2p["slew_ns"] == 0.02]
    assert not fast["passes"].any() and c2p[c2p["slew_ns"] > 0.02]["passes"].all()
    assert fast["error_pct"].to_numpy() == pytest.approx([-34.0, -34.0], abs=1.0)
    assert fast["note"].str.contains("after the window closes at").all()


def test_sample_core_points_track_their_branch(sample):
    points = sample[(sample["cell"] == "sg13g2_IOPadOut4mA") & (sample["kind"] == "point")]
    assert (points["tracking_mv"] < 1e3 * ac_reference.TRACK_LIMIT_V).all()
    assert (points["stencil_gain"] < ac_reference.GAIN_LIMIT).all()
    assert points["tracking_node"].str.startswith(("xcell.", "pad")).all()
    # one below and one above the first stage's band, per edge
    for edge, rows in points.groupby("edge"):
        assert len(rows) == 3 and rows["bias_pct"].min() < 40 < 60 < rows["bias_pct"].max()


def test_sample_core_point_agrees_with_the_study(sample):
    # a separate study (design review of the .ac proof on core pins): 29.60 fF
    # from .ac and the tracked ramp alike at 82.5 % rise
    row = sample[(sample["cell"] == "sg13g2_IOPadOut4mA") & (sample["kind"] == "point")
                 & (sample["edge"] == "rise") & (sample["bias_pct"] == 82.5)]
    assert row["ac_ff"].item() == pytest.approx(29.60, abs=0.5)
    assert row["ramp_ff"].item() == pytest.approx(29.60, abs=0.5)


def test_sample_window_of_c2p(sample):
    rows = sample_window(sample, "sg13g2_IOPadOut4mA")
    for edge in ac_compare.EDGES:
        edge_rows = rows[rows["edge"] == edge]
        # a separate study (design review of the window with jumps): 43.36 fF
        # from every ramp of 20 to 10240 ns, on both edges
        [window_ff] = set(edge_rows["ac_ff"])
        assert window_ff == pytest.approx(43.36, abs=0.5), edge
        [jump_ff] = set(edge_rows["jump_ff"])
        assert 4.0 < jump_ff < 5.0, edge
        # one run of jumps, settled within the limit
        [jumps] = set(edge_rows["jumps"])
        assert jumps and ";" not in jumps, edge
        assert (edge_rows["settle_mv"] < 1e3 * ac_window.SETTLE_LIMIT_V).all()
    # recorded run, report section 4: the written values at 2.5 ns
    slowest = rows[rows["slew_ns"] == 2.5].set_index("edge")
    assert slowest.loc["rise", "ramp_ff"] == pytest.approx(40.27, abs=PRINTED_FF)
    assert slowest.loc["fall", "ramp_ff"] == pytest.approx(43.36, abs=PRINTED_FF)


def test_sample_repair_shift_on_the_pad(sample):
    rows = sample[sample["cell"] == "sg13g2_IOPadIn"]
    # recorded run, report section 4: .ac on the kit's and the repaired cards
    recorded = [("point", 12.5, None, 2, 112.46, 112.38),
                ("point", 47.5, None, 2, 105.85, 105.66),
                ("point", 82.5, None, 2, 114.60, 114.12),
                ("window", math.nan, "rise", 5, 109.87, 109.63),
                ("window", math.nan, "fall", 5, 109.88, 109.63)]
    for kind, bias_pct, edge, count, ac_ff, repaired_ff in recorded:
        at = rows["bias_pct"].isna() if math.isnan(bias_pct) else rows["bias_pct"] == bias_pct
        on_edge = rows["edge"] == edge if edge else True
        picked = rows[(rows["kind"] == kind) & at & on_edge]
        assert len(picked) == count, (kind, bias_pct)
        assert picked["ac_ff"].to_numpy() == pytest.approx([ac_ff] * count,
                                                           abs=PRINTED_FF)
        assert picked["ac_repaired_ff"].to_numpy() == pytest.approx([repaired_ff] * count,
                                                                    abs=PRINTED_FF)
        # shift of the printed figures, -0.07 to -0.43 %, each within 0.01 %
        shift = 100.0 * (repaired_ff - ac_ff) / ac_ff
        assert picked["repair_shift_pct"].to_numpy() == pytest.approx([shift] * count,
                                                                      abs=0.01)


def test_sample_ramp_length(sample):
    pad = sample[sample["cell"] == "sg13g2_IOPadIn"].iloc[0]
    # by hand: 3.5 / 0.8 = 4.375 ns; darea rs cj0(25 C) = 2.193e5 Ohm um2 *
    # 9.35302e-16 F/um2, cj0(25 C) as the junction check below
    assert pad["ramp_ns"] == pytest.approx(3.5 / 0.8)
    assert pad["diode_tau_ns"] == pytest.approx(0.2051118, rel=1e-6)
    assert pad["ramp_over_tau"] == pytest.approx(3.5 / 0.8 / 0.2051118, rel=1e-6)
    # each window row on its own slew's ramp
    window = sample_window(sample, "sg13g2_IOPadIn")
    np.testing.assert_allclose(window["ramp_ns"], window["slew_ns"] / 0.8)
    np.testing.assert_allclose(window["ramp_over_tau"],
                               window["slew_ns"] / 0.8 / 0.2051118, rtol=1e-6)
    c2p = sample[sample["cell"] == "sg13g2_IOPadOut4mA"]
    window = c2p[c2p["kind"] == "window"]
    np.testing.assert_allclose(window["ramp_ns"], window["slew_ns"] / 0.8)
    assert np.allclose(c2p.loc[c2p["kind"] == "point", "ramp_ns"], 2.5 * 2 ** 12 / 0.8)
    assert c2p["ramp_over_tau"].isna().all()


def test_sample_fits_the_index_ramps_on_the_pad(sample):
    # the pad's index ramp at typ is long enough, so no reference ramp
    pad = sample[sample["cell"] == "sg13g2_IOPadIn"]
    assert (pad["ramp_kind"] == "index").all()
    assert pad["doublings"].isna().all()


def test_sample_core_points_fit_the_twelfth_doubling(sample):
    c2p = sample[sample["cell"] == "sg13g2_IOPadOut4mA"]
    points, window = c2p[c2p["kind"] == "point"], c2p[c2p["kind"] == "window"]
    # 2.5 ns doubled twelve times
    assert set(points["ramp_kind"]) == {"reference"} and set(points["slew_ns"]) == {10240.0}
    assert set(points["doublings"]) == {12.0}
    # the window rows stay on the written values at every index slew
    assert set(window["ramp_kind"]) == {"index"}
    assert sorted(set(window["slew_ns"])) == pytest.approx(
        pin_slews("sg13g2_IOPadOut4mA", "c2p"))


def test_sample_pad_ramp_is_long_enough(sample):
    pad = sample[sample["cell"] == "sg13g2_IOPadIn"]
    points = pad[pad["kind"] == "point"]
    # 4.375 / 0.2051 = 21.3 time constants, over the limit of 20
    assert np.all(points["ramp_over_tau"] >= ac_diodes.RAMP_TAU_LIMIT)
    assert points["passes"].all()
    assert not points["note"].str.contains("time constants").any()
    slowest = pad[(pad["kind"] == "window") & (pad["slew_ns"] == 3.5)]
    assert len(slowest) == 2 and slowest["passes"].all()
    assert not slowest["note"].str.contains("time constants").any()


def test_sample_rows_carry_the_ramp_figures(sample):
    for column in ac_compare.ROW_NEEDS:
        assert sample[column].notna().all(), column
    assert (sample["ramp_hash"].str.len() == 16).all()
    pad = sample[sample["cell"] == "sg13g2_IOPadIn"]
    for column in ac_compare.PAD_NEEDS:
        assert np.isfinite(pad[column].to_numpy(dtype=float)).all(), column


def test_cli_writes_the_table(sample, tmp_path, capsys):
    code = ac_check.main(["--corner", CORNER, "--proofs", str(tmp_path)])
    assert code == 0
    written = pd.read_csv(tmp_path / CORNER / "ac_check.csv")
    assert len(written) == len(sample)
    np.testing.assert_allclose(written["ac_ff"], sample["ac_ff"], rtol=1e-5)
    # two pins and states: six point and ten window comparisons each; the
    # tables stand in the report
    verdict = [line for line in capsys.readouterr().out.splitlines()
               if not re.match(r"ac_check: (\d+/\d+ |\d+ more deck)", line)]
    assert len(verdict) == 1 and verdict[0].startswith("ac_check: 32 comparisons, ")
    assert verdict[0].endswith(f"; record {tmp_path / CORNER / 'ac_check.csv'}")


def window_extension(lines):
    """Decks the window added, by the progress lines that announce them."""
    more = [line for line in lines if re.match(r"ac_check: \d+ more deck", line)]
    return more, sum(int(line.split()[1]) for line in more)


def test_cli_prints_one_line_a_deck(sample, tmp_path, capsys):
    assert ac_check.main(["--corner", CORNER, "--proofs", str(tmp_path)]) == 0
    printed = progress_lines(capsys)
    lines = [l for l in printed if "/" in l.split()[1]]
    # the pad's decks and the core pin's, then the window's copies and jumps,
    # in the order they finished; every one cached by the sample
    first = ac_check.deck_count() + ac_check.deck_count(core=True)
    more, extension = window_extension(printed)
    total = first + extension
    assert [l.split()[1] for l in lines][-1] == f"{total}/{total}"
    counts = [l.split()[1].split("/") for l in lines]
    assert [int(done) for done, _ in counts] == list(range(1, total + 1))
    assert {int(planned) for _, planned in counts} == {first, total}
    # c2p of sg13g2_IOPadOut4mA: one run of jumps on each edge
    [c2p] = [line for line in more if "sg13g2_IOPadOut4mA/c2p (none)" in line]
    assert c2p.endswith(" copies deck(s) of the window and 2 jump deck(s)")
    kinds = [l.split()[2].split("_")[0] for l in lines]
    assert sorted(set(kinds)) == ["acjump", "acpoint", "acpointfall",
                                  "acpointfallrepaired", "acpointrepaired", "acpointrise",
                                  "acpointriserepaired", "acsweep", "acsweeprepaired",
                                  "acsweepup", "acsweepuprepaired", "acwindow",
                                  "acwindowrepaired", "dc", "ramp", "rampreference"]
    # no jump deck before every sweep up has run
    last_sweep = max(i for i, kind in enumerate(kinds) if kind.startswith("acsweepup"))
    assert min(i for i, kind in enumerate(kinds) if kind == "acjump") > last_sweep
    assert len({l.split()[2] for l in lines}) == total
    assert all(l.endswith(" cached") for l in lines)


def test_cli_fails_on_a_run_error(sample, tmp_path, capsys, monkeypatch):
    def stalled(deck, check=None, **options):
        raise runner.RunError(deck.name, "timestep too small")
    monkeypatch.setattr(ac_check.runner, "run", stalled)
    code = ac_check.main(["--corner", CORNER, "--proofs", str(tmp_path)])
    assert code != 0
    assert "timestep too small" in capsys.readouterr().err
    assert not (tmp_path / CORNER).exists()


def finished_rows(check, workers=2):
    """Rows of one pin check once every wave of its decks ran on the pool."""
    ac_check.run_checks([check], workers)
    return check.rows()


def pad_check(kinds, repair=False):
    entry = pin("sg13g2_IOPadIn", "pad")
    ramps = ac_check.read_records(CORNER, kit.record_dir())
    return ac_check.PinCheck(entry, {}, kit.corner(CORNER), ramps,
                             sweep.slew_thresholds(kit.corner(CORNER)), kinds,
                             repair=repair)


def test_short_pad_ramp_fails_the_points(sample, monkeypatch):
    # a diode 19.99 times shorter than the 4.375 ns ramp, and a reference
    # slew rule broken to keep the index slew
    monkeypatch.setattr(ac_diodes, "largest_diode_tau", lambda *_: 4.375e-9 / 19.99)
    monkeypatch.setattr(ac_diodes, "reference_slew", lambda pin, slew, *_: slew)
    check = pad_check(("point",))
    assert check.proof.kind == "reference"
    rows = finished_rows(check)
    assert len(rows) == 6 and not any(row["passes"] for row in rows)
    assert all(row["note"].endswith("reference ramp 19.99 diode time constants long, "
                                    "under the limit of 20") for row in rows)


def test_short_pad_ramp_leaves_each_window_row_to_its_value(sample, monkeypatch):
    # the same diode: the window rows are judged by their values, and only
    # a miss carries its ramp's length
    monkeypatch.setattr(ac_diodes, "largest_diode_tau", lambda *_: 4.375e-9 / 19.99)
    rows = finished_rows(pad_check(("window",), repair=True))
    slowest = [row for row in rows if row["slew_ns"] == 3.5]
    assert len(rows) == 10 and [row["passes"] for row in slowest] == [True, True]
    assert slowest[0]["ramp_over_tau"] == pytest.approx(19.99)
    assert all("time constants" not in row["note"] for row in slowest)
    misses = [row for row in rows if not row["passes"]]
    assert misses and all("diode time constants long, under the 20" in row["note"]
                          for row in misses)


def test_short_index_ramp_takes_the_reference(sample, monkeypatch):
    monkeypatch.setattr(ac_diodes, "largest_diode_tau", lambda *_: 4.375e-9 / 19.99)
    check = pad_check(("window",))
    # 3.5 ns doubled once: 8.75 ns, 39.98 time constants
    assert check.proof == ac_diodes.ProofRamp("reference", 7.0, 8.75,
                                             pytest.approx(39.98))
    [fit_deck] = check.ramp_decks
    assert fit_deck.name.startswith("rampreference_sg13g2_IOPadIn_pad_")
    assert fit_deck.text == decks.ramp_deck(
        check.pin, {}, check.corner, [7.0], thresholds=check.thresholds).text
    assert [o.extra["slew_ns"] for o in fit_deck.outputs] == [7.0]
    # the window rows stay on the written values at the index slews
    rows = finished_rows(check)
    slews = pin_slews("sg13g2_IOPadIn", "pad")
    assert [(row["ramp_kind"], row["slew_ns"]) for row in rows] == \
        [("index", slew) for slew in slews] * 2
    assert rows[-1]["ramp_over_tau"] == pytest.approx(19.99)
    assert {row["ramp_hash"] for row in rows} == {runner.cache_key(check.ramp)[:16]}


def test_window_without_the_repaired_cards_runs(sample):
    rows = finished_rows(pad_check(("window",)))
    assert len(rows) == 10
    assert all(math.isnan(row["ac_repaired_ff"]) for row in rows)


# ---- decks that fail ---------------------------------------------------------

def failing_run(monkeypatch, *prefixes, names=()):
    """ngspice's fallback on every deck named by prefix or in full."""
    real_run = runner.run
    def run(deck, check=None, **options):
        if deck.name.split("_")[0] in prefixes or deck.name in names:
            raise runner.RunError(deck.name, "gmin stepping failed", convergence=True)
        return real_run(deck, check, **options)
    monkeypatch.setattr(ac_check.runner, "run", run)


def c2p_check(kinds=ac_check.KINDS):
    ramps = ac_check.read_records(CORNER, kit.record_dir())
    return ac_check.PinCheck(pin("sg13g2_IOPadOut4mA", "c2p"), {}, kit.corner(CORNER),
                             ramps, sweep.slew_thresholds(kit.corner(CORNER)), kinds)


def progress_lines(capsys):
    return [line for line in capsys.readouterr().out.splitlines()
            if line.startswith("ac_check: ")]


def counted_lines(printed):
    """Progress lines of decks, each counted once and all accounted for."""
    lines = [line for line in printed if "/" in line.split()[1]]
    counts = [line.split()[1].split("/") for line in lines]
    assert [int(done) for done, _ in counts] == list(range(1, len(lines) + 1))
    assert counts[-1][0] == counts[-1][1]
    assert int(counts[-1][1]) == int(counts[0][1]) + window_extension(printed)[1]
    return lines, int(counts[0][1])


def window_rows_in(rows, edge=None):
    return [row for row in rows if row["kind"] == "window"
            and (edge is None or row["edge"] == edge)]


def assert_sample_window(rows, sample, edge):
    """The window rows of an edge as the sample gave them."""
    plain = sample_window(sample, "sg13g2_IOPadOut4mA")
    plain = plain[plain["edge"] == edge]
    found = window_rows_in(rows, edge)
    assert [row["passes"] for row in found] == list(plain["passes"])
    assert [row["ac_ff"] for row in found] == pytest.approx(list(plain["ac_ff"]),
                                                            rel=1e-4)


@pytest.mark.parametrize("failing, skipped, held, window_runs", [
    ("rampreference", "the reference ramp did not converge",                12, True),
    ("acsweep",       "a sweep down did not converge",                      14, False),
    ("acsweepup",     "a sweep up or the reference ramp did not converge",  12, False)])
def test_unconverged_tracking_deck_fails_the_points(sample, monkeypatch, capsys,
                                                    failing, skipped, held, window_runs):
    failing_run(monkeypatch, failing)
    check = c2p_check()
    rows = finished_rows(check)
    failed = [row for row in rows if row["kind"] == "point"]
    assert [row["edge"] for row in failed] == ["rise", "fall"]
    assert all(not row["passes"] and f"deck {failing}_" in row["note"]
               and row["note"].endswith("did not converge: gmin stepping failed")
               for row in failed)
    figure = gates._ac_row(pd.DataFrame(rows).assign(
        cell=check.pin.cell, pin=check.pin.pin))["figure"]
    window = window_rows_in(rows)
    assert len(window) == 10
    if window_runs:
        # the window's worst miss leads; the points count as not run
        assert ", 2 comparison(s) did not run; " in figure
        for edge in ac_compare.EDGES:
            assert_sample_window(rows, sample, edge)
    else:
        assert figure.startswith("no comparison ran: ") and "did not converge" in figure
        # the window's branches are the same sweeps
        assert all(not row["passes"] and f"deck {failing}_" in row["note"]
                   for row in window)
    # every deck counted: the failed one, and the decks it holds back
    lines, total = counted_lines(progress_lines(capsys))
    assert total == ac_check.deck_count(core=True)
    assert sum(line.endswith("failed, gmin stepping failed") for line in lines) == 1
    assert sum(line.endswith(f"not run, {skipped}") for line in lines) == held


def test_unconverged_dc_deck_leaves_the_tracked_points(sample, monkeypatch, capsys):
    # a core pin's points and its window stand on its all-node sweeps, not
    # on the first stage's .dc deck
    failing_run(monkeypatch, "dc")
    rows = finished_rows(c2p_check())
    points = [row for row in rows if row["kind"] == "point"]
    assert len(points) == 6 and all(row["passes"] for row in points)
    for edge in ac_compare.EDGES:
        assert_sample_window(rows, sample, edge)
    lines, total = counted_lines(progress_lines(capsys))
    assert total == ac_check.deck_count(core=True)
    assert sum(line.endswith("failed, gmin stepping failed") for line in lines) == 1


def test_unconverged_one_point_deck_fails_the_points(sample, monkeypatch):
    name = "acpointrise_sg13g2_IOPadOut4mA_c2p_none_typ_1p2V_3p3V_25C_1"
    failing_run(monkeypatch, names=(name,))
    rows = finished_rows(c2p_check(("point",)))
    assert len(rows) == 2 and all(not row["passes"] for row in rows)
    assert all(row["note"] == f"deck {name} did not converge: gmin stepping failed"
               for row in rows)


def split_copy():
    """A copies deck of c2p on the repaired cards, its copies and one rise copy.

    A clean run gives the decks; a copy's part is its place in its deck, as
    the fourth wave names its one-copy deck.
    """
    check = c2p_check(("window",))
    ac_check.run_checks([check], 2)
    for name, (_, repaired, keys) in sorted(check.copies.items()):
        rises = [part for part, (direction, _) in enumerate(keys) if direction == "up"]
        if repaired and len(keys) > 1 and rises:
            return name, keys, rises[0]
    raise AssertionError("no repaired copies deck of two or more copies holds a rise "
                         "copy")


def test_unconverged_copies_deck_runs_each_copy_alone(sample, monkeypatch, capsys):
    name, keys, _ = split_copy()
    capsys.readouterr()
    failing_run(monkeypatch, names=(name,))
    rows = finished_rows(c2p_check(("window",)))
    # each copy of the failed deck again on a deck of its own
    for edge in ac_compare.EDGES:
        assert_sample_window(rows, sample, edge)
    printed = progress_lines(capsys)
    lines, total = counted_lines(printed)
    assert total == ac_check.deck_count(("window",), core=True)
    more, _ = window_extension(printed)
    assert more[-1].split()[1] == str(len(keys))
    assert more[-1].endswith("a copies deck did not converge, each of its points on a "
                             "deck of its own")
    alone = [line.split()[2] for line in lines if f" {name}_" in line]
    assert sorted(alone) == sorted(f"{name}_{part}" for part in range(len(keys)))


def test_unconverged_copy_alone_fails_the_window_of_its_edge(sample, monkeypatch):
    name, _, part = split_copy()
    alone = f"{name}_{part}"
    failing_run(monkeypatch, names=(name, alone))
    rows = finished_rows(c2p_check(("window",)))
    # the copy serves the rise alone; the fall stands
    rise = window_rows_in(rows, "rise")
    assert len(rise) == 5 and not any(row["passes"] for row in rise)
    assert all(math.isnan(row["error_ff"]) for row in rise)
    assert {row["note"] for row in rise} == {
        f"10 to 90 % window on the sweep up: deck {alone} did not converge: gmin "
        f"stepping failed"}
    assert_sample_window(rows, sample, "fall")
    assert "a window deck that did not converge" in gates.cause("ac_check", "core data",
                                                                 rise[0]["note"])


def test_unconverged_window_deck_runs_every_point_on_copies(sample, monkeypatch,
                                                            capsys):
    # the repaired cards' window deck serves no point, so each of its points
    # runs as a copy
    name = "acwindowrepaired_sg13g2_IOPadOut4mA_c2p_none_typ_1p2V_3p3V_25C"
    failing_run(monkeypatch, names=(name,))
    rows = finished_rows(c2p_check(("window",)))
    for edge in ac_compare.EDGES:
        assert_sample_window(rows, sample, edge)
    lines, total = counted_lines(progress_lines(capsys))
    assert total == ac_check.deck_count(("window",), core=True)
    assert [line.split()[2] for line in lines
            if line.endswith("failed, gmin stepping failed")] == [name]


@pytest.mark.parametrize("offset, misses", [(1e-3, True), (0.0, False)])
@pytest.mark.parametrize("field", ["start", "settle"])
def test_jump_deck_off_its_dc_state_fails_its_edge(sample, monkeypatch, field, offset,
                                                   misses):
    # the rise's jump read off its .dc state by the limit and a millivolt more
    real = ac_window.read_jump
    def read_jump(*arguments):
        measured = real(*arguments)
        if "_rise_" not in arguments[-1]:
            return measured
        return replace(measured, **{f"{field}_v": ac_window.SETTLE_LIMIT_V + offset,
                                    f"{field}_node": "xcell.pgate"})
    monkeypatch.setattr(ac_window, "read_jump", read_jump)
    rows = finished_rows(c2p_check(("window",)))
    assert_sample_window(rows, sample, "fall")
    rise = window_rows_in(rows, "rise")
    if not misses:
        assert_sample_window(rows, sample, "rise")
        return
    assert len(rise) == 5 and not any(row["passes"] for row in rise)
    deck = "acjump_sg13g2_IOPadOut4mA_c2p_none_typ_1p2V_3p3V_25C_rise_43"
    where = ("start in the .dc state before" if field == "start"
             else "settle in the .dc state after")
    limit = "" if field == "start" else " at its end, over the limit of 50 mV"
    assert {row["note"] for row in rise} == {
        f"10 to 90 % window on the sweep up: deck {deck} does not {where} the jump: "
        f"xcell.pgate 51 mV off{limit}"}
    state = ("start in the .dc state before" if field == "start"
             else "end in the .dc state after")
    assert f"a jump deck that does not {state} the jump" in gates.cause(
        "ac_check", "core data", rise[0]["note"])


def test_long_index_ramp_keeps_the_deck(sample):
    # 4.375 ns over darea at 25 C, 21.33 time constants
    check = pad_check(ac_check.KINDS)
    assert check.proof.kind == "index"
    assert check.ramp_decks == [check.ramp] and check.ramp_slews == [check.slews]


def test_pad_without_diode_fails_the_proof(sample, monkeypatch):
    monkeypatch.setattr(ac_diodes, "largest_diode_tau", lambda *_: None)
    with pytest.raises(AcCheckError, match="no diode time constant found on a pad pin"):
        ac_check.ac_check(CORNER, kit.record_dir(), ("window",), repair=False)


@pytest.mark.parametrize("reverse", [False, True])
def test_sample_rows_for_two_completion_orders(sample, capsys, reverse):
    # every deck cached by the sample, run one at a time in either order
    corner = kit.corner(CORNER)
    ramps  = ac_check.read_records(CORNER, kit.record_dir())
    checks = [ac_check.PinCheck(entry, state, corner, ramps, sweep.slew_thresholds(corner))
              for entry, state in ac_check.record_pins(ramps)]
    order  = checks[::-1] if reverse else checks
    ac_check.run_checks(order, workers=1)
    printed = progress_lines(capsys)
    names  = [line.split()[2] for line in printed if "/" in line.split()[1]]
    first  = ac_check.deck_count() + ac_check.deck_count(core=True)
    assert len(names) == first + window_extension(printed)[1]
    assert names[0] == order[0].ramp_decks[0].name
    assert names[0] != (checks if reverse else checks[::-1])[0].ramp_decks[0].name
    pd.testing.assert_frame_equal(ac_check.comparisons(checks), sample)


# ---- pin with no first stage -------------------------------------------------

@pytest.fixture(scope="module")
def stageless(tmp_path_factory):
    """The pad of sg13g2_IOPadTriOut16mA in both states, point kind only."""
    entry = pin("sg13g2_IOPadTriOut16mA", "pad")
    assert entry.stage == ""
    folder = tmp_path_factory.mktemp("stageless")
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        ramps, summary, selection, _ = characterise.characterise(kit.corner(CORNER), [entry], 2)
        characterise.write_records(CORNER, ramps, summary, selection, folder)
        frame = ac_check.ac_check(CORNER, folder, ("point",), repair=False, workers=2)
    lines = [l for l in printed.getvalue().splitlines() if l.startswith("ac_check: ")]
    return frame, lines


def test_pin_without_a_stage_has_no_dc_sweep():
    with pytest.raises(decks.DeckError, match="no first stage"):
        decks.dc_deck(pin("sg13g2_IOPadTriOut16mA", "pad"), {}, kit.corner(CORNER))


def test_pin_without_a_stage_runs_no_dc_deck(stageless):
    _, lines = stageless
    # two states: the ramp deck, cached by characterise, and one .ac deck each
    assert [l.split()[1] for l in lines] == ["1/4", "2/4", "3/4", "4/4"]
    kinds = sorted(l.split()[2].split("_")[0] for l in lines)
    assert kinds == ["acpoint", "acpoint", "ramp", "ramp"]


def test_pin_without_a_stage_rows_carry_the_note(stageless):
    frame, _ = stageless
    assert set(frame["state"]) == {"c2p=0 c2p_en=0", "c2p=1 c2p_en=0"}
    assert (frame["kind"] == "point").all() and len(frame) == 12
    assert frame["gain"].isna().all()
    assert (frame["note"] == ac_bias.NO_STAGE_NOTE).all()
    for _, rows in frame.groupby("state"):
        assert list(rows["bias_pct"]) == [12.5, 12.5, 47.5, 47.5, 82.5, 82.5]
        assert list(rows["edge"]) == ["rise", "fall"] * 3
    assert np.isfinite(frame["error_ff"].to_numpy(dtype=float)).all()
    for column in ac_compare.PAD_NEEDS:
        assert np.isfinite(frame[column].to_numpy(dtype=float)).all(), column


# ---- reference ramp at 125 C -------------------------------------------------

HOT = "slow_1p08V_3p0V_125C"


@pytest.fixture(scope="module")
def hot_pad(tmp_path_factory):
    """The sg13g2_IOPadIn pad at 125 C, on the kit's cards only."""
    entry = pin("sg13g2_IOPadIn", "pad")
    folder = tmp_path_factory.mktemp("hot")
    printed = io.StringIO()
    with contextlib.redirect_stdout(printed):
        ramps, summary, selection, _ = characterise.characterise(kit.corner(HOT), [entry], 2)
        characterise.write_records(HOT, ramps, summary, selection, folder)
        frame = ac_check.ac_check(HOT, folder, repair=False, workers=2)
    lines = [l for l in printed.getvalue().splitlines() if l.startswith("ac_check: ")]
    return frame, lines, folder


def test_hot_pad_points_fit_the_reference_ramp(hot_pad):
    frame, lines, _ = hot_pad
    points = frame[frame["kind"] == "point"]
    assert len(points) == 6
    # darea rs cj0(125 C) = 0.22542 ns: 4.375 ns is 19.41 time constants,
    # 7 ns (8.75 ns ramp) is 38.82
    assert (points["ramp_kind"] == "reference").all()
    assert (points["slew_ns"] == 7.0).all() and (points["ramp_ns"] == 8.75).all()
    assert points["diode_tau_ns"].to_numpy() == pytest.approx([0.225422] * 6, rel=1e-5)
    assert points["ramp_over_tau"].to_numpy() == pytest.approx([38.814] * 6, rel=1e-4)
    assert not points["note"].str.contains("time constants").any()
    # the reference deck ran in place of the index ramp deck
    names = [l.split()[2] for l in lines if "/" in l.split()[1]]
    kinds = {n.split("_")[0] for n in names}
    assert {"acpoint", "acsweep", "acsweepup", "acwindow", "dc",
            "rampreference"} <= kinds
    assert "ramp" not in kinds and not any(kind.endswith("repaired") for kind in kinds)


def test_hot_pad_window_stays_on_the_index_ramp(hot_pad):
    frame, _, folder = hot_pad
    window = frame[frame["kind"] == "window"]
    assert len(window) == 10 and (window["ramp_kind"] == "index").all()
    # 4.375 ns over 0.22542 ns at the slowest slew
    slowest = window[window["slew_ns"] == 3.5]
    assert slowest["ramp_over_tau"].to_numpy() == pytest.approx([19.408] * 2, rel=1e-4)
    # the written value and deck hash of the records at each index slew
    records = pd.read_csv(folder / HOT / "ramps.csv", dtype={"deck_hash": str})
    for row in window.itertuples():
        record = records[(records["edge"] == row.edge)
                         & np.isclose(records["slew_ns"], row.slew_ns, rtol=1e-5)]
        assert row.ramp_ff == pytest.approx(record["capacitance_ff"].item(), rel=1e-9)
        assert row.ramp_hash == record["deck_hash"].item()
    points = frame[frame["kind"] == "point"]
    assert set(points["ramp_hash"]) & set(window["ramp_hash"]) == set()


def test_hot_pad_reference_figures_stay_out_of_the_records(hot_pad):
    _, _, folder = hot_pad
    records = pd.read_csv(folder / HOT / "ramps.csv")
    assert sorted(records["slew_ns"].unique()) == pytest.approx(
        [0.12, 0.2789, 0.6481, 1.5061, 3.5], abs=1e-4)
    assert not records["deck"].str.contains("reference").any()


# ---- switching band point ----------------------------------------------------

def test_point_in_the_switching_band_misses():
    entry = pin("sg13g2_IOPadOut4mA", "c2p")
    corner = kit.corner(CORNER)
    thresholds = sweep.slew_thresholds(corner)
    slews = sweep.pin_slews(entry, corner)
    dc = decks.dc_deck(entry, {}, corner)
    curve = ac_bias.read_gain(entry, corner, dc, runner.run(dc))
    ramp_deck = decks.ramp_deck(entry, {}, corner, slews, thresholds=thresholds)
    fit = ac_compare.read_ramp(entry, corner, ramp_deck, runner.run(
        ramp_deck, ramp.crossing_check(entry, corner, thresholds)), slews)
    # 52.5 % of 1.2 V
    ac = decks.ac_deck(entry, {}, corner, [0.63])
    result = runner.run(ac)
    rows = pd.DataFrame(ac_compare.point_rows(entry, {}, corner, [52.5], curve, fit,
                                            ac_compare.ac_values(entry, ac, result),
                                            [math.nan], result.key))
    assert np.all(rows["gain"].abs() >= 0.5)
    # both edges past the specification's limit
    assert not rows["passes"].any()
    assert np.all(rows["error_ff"].abs() > rows["limit_ff"])


# ---- full swing fault --------------------------------------------------------

def run_in(folder, *arguments):
    environment = dict(os.environ, PYTHONPATH=str(folder),
                       CLAMPCAP_BUILD=str(folder / "build"))
    return subprocess.run([sys.executable, *arguments], cwd=folder,
                          env=environment, capture_output=True, text=True)


def window_table(folder):
    commands = (["-m", "clampcap.method.characterise", "--corner", CORNER],
                ["-m", "clampcap.proofs.ac_check", "--corner", CORNER, "--kinds", "window",
                 "--no-repair"])
    for command in commands:
        result = run_in(folder, *command)
        assert result.returncode == 0, result.stdout + result.stderr
    return pd.read_csv(folder / "build" / "proofs" / CORNER / "ac_check.csv")


def test_full_swing_fault_fails_the_window_comparison(tmp_path):
    copy = tmp_path / "copy"
    for name in ("clampcap", "decks", "models", "config"):
        shutil.copytree(kit.ROOT / name, copy / name,
                        ignore=shutil.ignore_patterns("__pycache__"))
    found = run_in(copy, "-c", "import clampcap.method.kit as k; print(k.ROOT)")
    assert found.stdout.strip() == str(copy)

    clean = window_table(copy)
    assert len(clean) == 20 and set(clean["kind"]) == {"window"}
    # the slowest slew of each pin passes
    slowest = clean.groupby(["cell", "pin"])["slew_ns"].transform("max") == clean["slew_ns"]
    assert clean[slowest]["passes"].all(), clean.to_string()

    patch = FAULTS / "full_swing_delta_v.patch"
    assert patch.read_text().startswith("deliberate test bug")
    applied = subprocess.run(["patch", "-p1", "-i", str(patch)], cwd=copy,
                             capture_output=True, text=True)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    faulty = window_table(copy)
    # by hand: Q / 3.3 V in place of Q / (0.8 * 3.3 V)
    np.testing.assert_allclose(faulty["ramp_ff"], 0.8 * clean["ramp_ff"], rtol=1e-5)
    np.testing.assert_allclose(faulty["ac_ff"], clean["ac_ff"], rtol=1e-9)
    assert (~faulty["passes"]).sum() > (~clean["passes"]).sum(), faulty.to_string()
    pad = faulty[faulty["cell"] == "sg13g2_IOPadIn"]
    assert not pad["passes"].any()
