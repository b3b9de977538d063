# ------------------------------------------------------------------------------
# ac_reference.py            tracked reference ramp of core pins
# ------------------------------------------------------------------------------

from dataclasses import dataclass

import numpy as np

from clampcap.method import charge, rawfile
from clampcap.proofs import ac_bias
from clampcap.proofs.ac_compare import ENDS_TOLERANCE, AcCheckError, check_coverage

REFERENCE_DOUBLINGS = 12                 # a count: 2.5 ns to 10.24 us
TRACK_LIMIT_V       = 0.050              # node off its .dc value
STENCIL_PCT         = 7.5                # knots either side of a point
GAIN_LIMIT          = ac_bias.GAIN_LIMIT # every stage whose input is the pin
DIRECTIONS          = {"rise": "up", "fall": "down"}
SWEEP_SCALE         = "v(v-sweep)"


# ---- reference slew ----------------------------------------------------------

def reference_slew(slew_ns, doublings=REFERENCE_DOUBLINGS):
    """The index's slowest slew doubled a fixed count of times (ns)."""
    slew_ns = float(slew_ns)
    if not (np.isfinite(slew_ns) and slew_ns > 0):
        raise AcCheckError(f"slowest index slew {slew_ns!r} ns, no reference ramp")
    return slew_ns * 2.0 ** doublings


# ---- all-node .dc branch -----------------------------------------------------

def node_names(names, pin_name):
    """Circuit nodes of a plot: v(...) without device-internal nodes or the pin."""
    return [name for name in names
            if name.startswith("v(") and name.endswith(")") and "#" not in name
            and name not in (f"v({pin_name})", SWEEP_SCALE)]


@dataclass(frozen=True)
class Branch:
    """An all-node .dc sweep of the pin in one direction, by rising pin voltage."""
    direction: str                       # up or down, as swept
    voltage:   np.ndarray                # V, pin, increasing
    current:   np.ndarray                # A, into the pin
    nodes:     dict                      # v(node) -> V at each pin voltage

    def current_at(self, volts):
        return np.interp(volts, self.voltage, self.current)

    def start_at(self, volts):
        """Node voltages at a pin voltage: the .nodeset lines of one .ac point."""
        if not self.voltage[0] <= volts <= self.voltage[-1]:
            raise AcCheckError(f"{self.direction} sweep runs {self.voltage[0]:.6g} to "
                               f"{self.voltage[-1]:.6g} V, not over {volts:.6g} V")
        return {name[2:-1]: float(np.interp(volts, self.voltage, values))
                for name, values in self.nodes.items()}

    def low_rail(self):
        """Node voltages at the sweep's least pin voltage."""
        return {name[2:-1]: float(values[0]) for name, values in self.nodes.items()}

    def gain(self, node):
        if node not in self.nodes:
            raise AcCheckError(f"{self.direction} sweep holds no {node}")
        return np.gradient(self.nodes[node], self.voltage)


def branch(plot, pin_name, direction, low, high, what):
    """The Branch of a plot, refused where it is not a whole all-node sweep."""
    if direction not in DIRECTIONS.values():
        raise AcCheckError(f"{what}: direction {direction!r}, not up or down")
    try:
        voltage = np.asarray(plot[f"v({pin_name})"].real, dtype=float)
        current = -np.asarray(plot["i(vpin)"].real, dtype=float)
    except KeyError as error:
        raise AcCheckError(f"{what}: {str(error).strip(chr(39) + chr(34))}") from None
    names = node_names(plot.variables[1:], pin_name)
    if not names:
        raise AcCheckError(f"{what}: the sweep holds no node voltage")
    nodes = {name: np.asarray(plot[name].real, dtype=float) for name in names}
    if voltage.size < 3:
        raise AcCheckError(f"{what}: {voltage.size} sweep points, three or more needed")
    for name, values in [(f"v({pin_name})", voltage), ("i(vpin)", current),
                         *nodes.items()]:
        if values.shape != voltage.shape or not np.all(np.isfinite(values)):
            raise AcCheckError(f"{what}: {name} is not finite at every sweep point")
    steps = np.diff(voltage)
    if not (np.all(steps > 0) if direction == "up" else np.all(steps < 0)):
        raise AcCheckError(f"{what}: the pin voltage does not run {direction} at every "
                           f"step")
    check_coverage(voltage, low, high, what)
    order = slice(None) if direction == "up" else slice(None, None, -1)
    return Branch(direction, voltage[order], current[order],
                  {name: values[order] for name, values in nodes.items()})


def read_branch(path, pin_name, direction, low, high, what):
    """The Branch of an all-node sweep raw file."""
    try:
        plot = rawfile.read_plot(path)
    except (rawfile.RawFileError, OSError) as error:
        raise AcCheckError(f"{what}: {error}") from None
    return branch(plot, pin_name, direction, low, high, what)


# ---- reference ramp ----------------------------------------------------------

@dataclass(frozen=True)
class EdgeRamp:
    """One edge of the reference ramp, by rising pin voltage."""
    edge:    str
    time:    np.ndarray                  # s
    voltage: np.ndarray                  # V, pin, increasing
    nodes:   dict                        # v(node) -> V


def edge_ramp(plot, pin_name, edge, begin, end):
    """The samples of one edge between its ramp's ends, by rising pin voltage."""
    try:
        time    = np.asarray(plot["time"].real, dtype=float)
        voltage = np.asarray(plot[f"v({pin_name})"].real, dtype=float)
    except KeyError as error:
        raise AcCheckError(str(error).strip("'\"")) from None
    # ngspice may place a ramp's end one rounding step past the printed time
    slack  = ENDS_TOLERANCE * (end - begin)
    inside = (time >= begin - slack) & (time <= end + slack)
    kept = np.concatenate(([True], np.diff(time) > 0)) & inside
    names = node_names(plot.variables[1:], pin_name)
    time, voltage = time[kept], voltage[kept]
    nodes = {name: np.asarray(plot[name].real, dtype=float)[kept] for name in names}
    order = np.argsort(voltage, kind="stable")
    if not np.all(np.diff(voltage[order]) > 0):
        raise AcCheckError(f"reference ramp {edge}: the pin voltage repeats on the edge")
    return EdgeRamp(edge, time[order], voltage[order],
                    {name: values[order] for name, values in nodes.items()})


def subtracted_charge(time, voltage, current, begin, end, dc_branch):
    """Pin voltage and charge of one ramp less the pin's .dc current.

    .ac measures the displacement current alone, so the conduction current
    that the pin draws at each voltage, read from the .dc sweep of the ramp's
    direction, is taken off the ramp's current before Q is integrated.
    """
    voltage = np.asarray(voltage, dtype=float)
    displacement = np.asarray(current, dtype=float) - dc_branch.current_at(voltage)
    try:
        return charge.ramp_charge(time, voltage, displacement, begin, end,
                                  ENDS_TOLERANCE)
    except charge.ChargeError as error:
        raise AcCheckError(str(error)) from None


# ---- tracking and gain over a stencil ----------------------------------------

def stencil_span(percent, low, high):
    """Pin voltages (V) of the point's stencil: the knots 7.5 % either side."""
    swing = high - low
    slack = 1e-9 * swing
    return (low + (percent - STENCIL_PCT) / 100.0 * swing - slack,
            low + (percent + STENCIL_PCT) / 100.0 * swing + slack)


@dataclass(frozen=True)
class Departure:
    volts: float                         # largest |ramp - .dc|
    node:  str
    pin_v: float                         # pin voltage where it lies


def departure(ramp, dc_branch, span):
    """Largest departure of any node from its .dc value over a span of the pin.

    Samples are the ramp's own points in the span, against the .dc branch
    interpolated at their pin voltage, and the .dc points in the span,
    against the ramp interpolated at theirs.
    """
    first, last = span
    at_ramp = (ramp.voltage >= first) & (ramp.voltage <= last)
    at_dc   = (dc_branch.voltage >= first) & (dc_branch.voltage <= last)
    if not (at_ramp.any() or at_dc.any()):
        raise AcCheckError(f"no ramp or .dc point from {first:.6g} to {last:.6g} V")
    worst = Departure(-1.0, "", np.nan)
    for name, dc_values in sorted(dc_branch.nodes.items()):
        if name not in ramp.nodes:
            raise AcCheckError(f"the reference ramp holds no {name}")
        ramp_values = ramp.nodes[name]
        pin = np.concatenate((ramp.voltage[at_ramp], dc_branch.voltage[at_dc]))
        gap = np.concatenate((
            ramp_values[at_ramp] - np.interp(ramp.voltage[at_ramp], dc_branch.voltage,
                                             dc_values),
            np.interp(dc_branch.voltage[at_dc], ramp.voltage, ramp_values)
            - dc_values[at_dc]))
        index = int(np.argmax(np.abs(gap)))
        if abs(gap[index]) > worst.volts:
            worst = Departure(float(abs(gap[index])), name[2:-1], float(pin[index]))
    return worst


@dataclass(frozen=True)
class StageGain:
    gain:  float                         # largest |d v(net) / d v(pin)|
    net:   str
    pin_v: float


def stencil_gain(dc_branch, nets, span):
    """Largest gain magnitude of any listed net over a span of the pin."""
    first, last = span
    inside = (dc_branch.voltage >= first) & (dc_branch.voltage <= last)
    if not inside.any():
        raise AcCheckError(f"no .dc point from {first:.6g} to {last:.6g} V")
    worst = StageGain(0.0, "", np.nan)
    for net in sorted(nets):
        gains = np.abs(dc_branch.gain(f"v({net})"))[inside]
        index = int(np.argmax(gains))
        if gains[index] > worst.gain or not worst.net:
            worst = StageGain(float(gains[index]), net,
                              float(dc_branch.voltage[inside][index]))
    return worst


def stage_curve(dc_branch, stage):
    """The gain curve of one stage output along a branch."""
    node = f"v({stage})"
    if node not in dc_branch.nodes:
        raise AcCheckError(f"{dc_branch.direction} sweep holds no {node}")
    return ac_bias.gain_curve(dc_branch.voltage, dc_branch.nodes[node])


def curve_band(curve, low, high):
    """First and last pin voltage (%) of the stage's band, None without one."""
    spans = curve.band()
    if not spans:
        return None
    return (100.0 * (spans[0][0] - low) / (high - low),
            100.0 * (spans[-1][1] - low) / (high - low))


def band(dc_branch, stage, low, high):
    """First and last pin voltage (%) where the first stage's gain reaches the limit."""
    return curve_band(stage_curve(dc_branch, stage), low, high)


# ---- candidates --------------------------------------------------------------

@dataclass(frozen=True)
class Candidate:
    percent:   float
    departure: Departure
    gain:      StageGain

    @property
    def tracked(self):
        return self.departure.volts < TRACK_LIMIT_V

    @property
    def quiet(self):
        return self.gain.gain < GAIN_LIMIT

    @property
    def taken(self):
        return self.tracked and self.quiet


def candidates(ramp, dc_branch, nets, percents, low, high):
    """Each mid-knot judged for tracking and gain over its stencil."""
    found = []
    for percent in percents:
        span = stencil_span(percent, low, high)
        found.append(Candidate(float(percent), departure(ramp, dc_branch, span),
                               stencil_gain(dc_branch, nets, span)))
    return found


@dataclass(frozen=True)
class Choice:
    percents: tuple                      # chosen points (%), empty on a miss
    notes:    tuple                      # a note per chosen point
    miss:     str                        # why the edge has no three points


def _pct(volts, low, high):
    return 100.0 * (volts - low) / (high - low)


def miss_note(judged, stage_band, low, high, reason):
    """Why an edge misses, naming the node of the largest departure."""
    untracked = [c for c in judged if not c.tracked]
    parts = [reason]
    if untracked:
        worst = max(untracked, key=lambda c: (c.departure.volts, -c.percent))
        parts.append(f"{len(untracked)} mid-knot(s) not tracked, the largest departure "
                     f"{1e3 * worst.departure.volts:.1f} mV on {worst.departure.node} at "
                     f"{_pct(worst.departure.pin_v, low, high):.1f} % (stencil of "
                     f"{worst.percent:g} %)")
    loud = [c for c in judged if not c.quiet]
    if loud:
        worst = max(loud, key=lambda c: (c.gain.gain, -c.percent))
        parts.append(f"{len(loud)} mid-knot(s) in a band, the largest gain "
                     f"{worst.gain.gain:.3g} on {worst.gain.net} at "
                     f"{_pct(worst.gain.pin_v, low, high):.1f} %")
    if stage_band is not None:
        parts.append(f"first stage band {stage_band[0]:.1f} to {stage_band[1]:.1f} %")
    return "; ".join(parts)


def choose(judged, stage_band, low, high, starts, count=3):
    """The candidates nearest the starts, one below and one above the band.

    Each start takes the nearest candidate not yet taken, the lower on a tie.
    Where none taken lies below the first stage's band, the first start's
    point gives way to the candidate below it nearest that start; likewise
    above, with the last start.
    """
    taken = [c.percent for c in judged if c.taken]
    if len(taken) < count:
        return Choice((), (), miss_note(judged, stage_band, low, high,
                                        f"{len(taken)} candidate(s) of {len(judged)} "
                                        f"mid-knots, {count} needed"))
    chosen = []
    for start in starts:
        free = [p for p in taken if p not in chosen]
        chosen.append(min(free, key=lambda p: (abs(p - start), p)))
    if stage_band is not None:
        sides = (("below", lambda p: p < stage_band[0], 0),
                 ("above", lambda p: p > stage_band[1], len(chosen) - 1))
        for side, on_side, slot in sides:
            if any(on_side(p) for p in chosen):
                continue
            free = [p for p in taken if on_side(p) and p not in chosen]
            if not free:
                return Choice((), (), miss_note(
                    judged, stage_band, low, high,
                    f"no candidate {side} the first stage's band"))
            chosen[slot] = min(free, key=lambda p: (abs(p - starts[slot]), p))
    notes = tuple("" if p == start else f"moved from {start:g} %"
                  for p, start in zip(chosen, starts))
    return Choice(tuple(chosen), notes, "")


def judged_by_percent(judged):
    return {c.percent: c for c in judged}

