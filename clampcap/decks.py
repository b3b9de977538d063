# ------------------------------------------------------------------------------
# decks.py                   deck templates filled per pin and state
# ------------------------------------------------------------------------------

import math
import re
from dataclasses import dataclass, field
from pathlib import Path

from clampcap import kit

DECK_DIR       = kit.ROOT / "decks"
ANTENNA_REPAIR = kit.ROOT / "models" / "antenna_repair.lib"
STAGED_NETLIST = kit.ROOT / "build" / "netlist" / "sg13g2_io.spi"

OPTIONS        = "reltol=1e-4 chgtol=1e-16"
LIMIT_FACTOR   = 5          # stop after N, N about five clean counts
STEPS_PER_RAMP = 50         # largest step is the slew over this
PRE_HOLD       = 1.0e-9
MID_HOLD       = 2.0e-9
POST_HOLD      = 0.5e-9
AC_FREQUENCY   = 1.0e6


class DeckError(RuntimeError):
    pass


@dataclass
class Output:
    raw:      str
    analysis: str
    tstop:    float = 0.0
    limit:    int   = 0
    extra:    dict  = field(default_factory=dict)


@dataclass
class Deck:
    name:     str
    text:     str
    outputs:  list
    repaired: bool


# ---- netlist ports -----------------------------------------------------------

def subckt_ports(netlist, cell):
    pattern = re.compile(rf"^\.subckt\s+{re.escape(cell)}\s+(.*)$", re.I | re.M)
    match = pattern.search(Path(netlist).read_text())
    if not match:
        raise DeckError(f"{cell} has no subcircuit in {netlist}")
    return match.group(1).split()


def _number(value):
    return f"{value:.6g}"


def held_voltage(name, level, cor):
    low, high = kit.swing("pad" if name == "pad" else "core", cor)
    return high if int(level) else low


def _held_sources(pin, state, cor, ports):
    lines = []
    for name, level in sorted(state.items()):
        if name not in ports:
            raise DeckError(f"held pin {name} is not a port")
        if name == pin.pin:
            raise DeckError(f"pin {name} is both measured and held")
        value = held_voltage(name, level, cor)
        lines.append(f"vheld_{name:<6} {name:<6} 0      {_number(value)}")
    return "\n".join(lines)


def _loads(pin, state):
    if pin.pad_load_ff and "pad" not in state and pin.pin != "pad":
        return f"cpadload pad 0 {pin.pad_load_ff}f"
    return ""


def _common(pin, state, cor, netlist):
    ports = subckt_ports(netlist, pin.cell)
    if pin.pin not in ports:
        raise DeckError(f"{pin.pin} is not a port of {pin.cell}")
    low, high = kit.swing(pin.domain, cor)
    return dict(cell=pin.cell, pin=pin.pin, state=kit.state_label(state),
                corner=cor.name, mos=cor.mos, rc=cor.rc, vdd=_number(cor.vdd),
                iovdd=_number(cor.iovdd), temp=_number(cor.temp),
                netlist=str(netlist), antenna_repair=str(ANTENNA_REPAIR),
                ports=" ".join(ports), held=_held_sources(pin, state, cor, ports),
                loads=_loads(pin, state), options=OPTIONS, low=_number(low),
                high=_number(high), stage=pin.stage)


def _template(name):
    return (DECK_DIR / name).read_text()


def deck_name(kind, pin, state, cor):
    label = kit.state_label(state).replace("=", "").replace(" ", "_")
    return f"{kind}_{pin.cell}_{pin.pin}_{label}_{cor.name}"


# ---- ramp deck ---------------------------------------------------------------

def ramp_timing(slew, lower_pct=10.0, upper_pct=90.0):
    ramp = slew / ((upper_pct - lower_pct) / 100.0)
    rise_start = PRE_HOLD
    rise_end   = rise_start + ramp
    fall_start = rise_end + MID_HOLD
    fall_end   = fall_start + ramp
    tstop      = fall_end + POST_HOLD
    step       = slew / STEPS_PER_RAMP
    return dict(ramp=ramp, rise_start=rise_start, rise_end=rise_end,
                fall_start=fall_start, fall_end=fall_end, tstop=tstop, step=step)


def point_limit(tstop, step):
    return LIMIT_FACTOR * (math.ceil(tstop / step) + 10)


def ramp_deck(pin, state, cor, slews_ns, netlist=STAGED_NETLIST,
              thresholds=(10.0, 90.0)):
    values = _common(pin, state, cor, netlist)
    low, high = values["low"], values["high"]
    lines, outputs = [], []
    for index, slew_ns in enumerate(slews_ns):
        timing = ramp_timing(slew_ns * 1e-9, *thresholds)
        # times as the deck prints them, so tstop matches the last point
        timing = {name: float(_number(value)) for name, value in timing.items()}
        corners = [(0.0, low), (timing["rise_start"], low), (timing["rise_end"], high),
                   (timing["fall_start"], high), (timing["fall_end"], low),
                   (timing["tstop"], low)]
        pwl = " ".join(f"{_number(t)} {v}" for t, v in corners)
        limit = point_limit(timing["tstop"], timing["step"])
        raw = f"ramp_{index}.raw"
        lines += [f"* slew {slew_ns:.6g} ns",
                  f"alter @vpin[pwl] = [ {pwl} ]",
                  "delete all",
                  f"stop after {limit}",
                  f"tran {_number(timing['step'])} {_number(timing['tstop'])}",
                  f"write {raw} v({pin.pin}) i(vpin) v(xcell.{pin.stage})",
                  "destroy all"]
        outputs.append(Output(raw=raw, analysis="tran", tstop=timing["tstop"],
                              limit=limit, extra=dict(slew_ns=slew_ns, **timing)))
    values["ramps"] = "\n".join(lines)
    text = _template("ramp.sp.in").format(**values)
    return Deck(deck_name("ramp", pin, state, cor), text, outputs, repaired=True)


# ---- ac deck -----------------------------------------------------------------

def ac_deck(pin, state, cor, bias_points, netlist=STAGED_NETLIST, repaired=False,
            frequency=AC_FREQUENCY):
    values = _common(pin, state, cor, netlist)
    values["repair_line"] = f".include {ANTENNA_REPAIR}" if repaired else ""
    lines, outputs = [], []
    for index, bias in enumerate(bias_points):
        raw = f"ac_{index}.raw"
        lines += [f"alter vpin dc = {bias:.6g}",
                  f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                  f"write {raw} v({pin.pin}) i(vpin)",
                  "destroy all"]
        outputs.append(Output(raw=raw, analysis="ac", extra=dict(bias=bias)))
    values["points"] = "\n".join(lines)
    text = _template("ac.sp.in").format(**values)
    kind = "acrepaired" if repaired else "ac"
    return Deck(deck_name(kind, pin, state, cor), text, outputs, repaired=repaired)


# ---- dc deck -----------------------------------------------------------------

def dc_deck(pin, state, cor, points=331, netlist=STAGED_NETLIST):
    values = _common(pin, state, cor, netlist)
    low, high = kit.swing(pin.domain, cor)
    values["step"] = _number((high - low) / (points - 1))
    values["limit"] = LIMIT_FACTOR * points
    text = _template("dc.sp.in").format(**values)
    return Deck(deck_name("dc", pin, state, cor), text,
                [Output(raw="dc.raw", analysis="dc", limit=LIMIT_FACTOR * points,
                        extra=dict(points=points))], repaired=True)


# ---- operating point deck ----------------------------------------------------

def cell_states(cell, ports):
    """Every input state; a pad is held wherever no driver sets it."""
    inputs = [p for p in ("c2p", "c2p_en") if p in ports]
    states = []
    for number in range(2 ** len(inputs)):
        state = {name: (number >> bit) & 1 for bit, name in enumerate(inputs)}
        driver_off = "c2p" not in ports or state.get("c2p_en", 1) == 0
        if driver_off:
            states += [dict(state, pad=0), dict(state, pad=1)]
        else:
            states.append(state)
    return states


def op_deck(cell, cor, states, netlist=STAGED_NETLIST, temp=None, part=0):
    ports = subckt_ports(netlist, cell)
    held = sorted(states[0])
    if any(sorted(state) != held for state in states):
        raise DeckError(f"{cell}: states of one deck must hold the same pins")
    lines = [f"vheld_{name:<6} {name:<6} 0      0" for name in held]
    control, outputs = [], []
    for index, state in enumerate(states):
        for name in held:
            value = held_voltage(name, state[name], cor)
            control.append(f"alter vheld_{name} dc = {_number(value)}")
        raw = f"op_{index}.raw"
        control += ["op", f"write {raw} all", "destroy all"]
        outputs.append(Output(raw=raw, analysis="op", extra=dict(state=state)))
    temperature = cor.temp if temp is None else temp
    text = _template("op.sp.in").format(
        cell=cell, corner=f"{cor.name}, {_number(temperature)} C", mos=cor.mos, rc=cor.rc,
        netlist=str(netlist), antenna_repair=str(ANTENNA_REPAIR),
        vdd=_number(cor.vdd), iovdd=_number(cor.iovdd),
        held="\n".join(lines), ports=" ".join(ports), temp=_number(temperature),
        options=OPTIONS, states="\n".join(control))
    name = f"op_{cell}_{cor.name}_{_number(temperature)}C_{part}"
    return Deck(name, text, outputs, repaired=True)


def op_decks(cell, cor, netlist=STAGED_NETLIST, temp=None):
    """One deck for each set of held pins."""
    groups = {}
    for state in cell_states(cell, subckt_ports(netlist, cell)):
        groups.setdefault(tuple(sorted(state)), []).append(state)
    return [op_deck(cell, cor, states, netlist, temp, part)
            for part, states in enumerate(groups.values())]
