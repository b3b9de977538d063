# ------------------------------------------------------------------------------
# decks.py                   deck templates filled per pin and state
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass, field
from pathlib import Path

from clampcap.method import kit, netlist as netlists

DECK_DIR       = kit.ROOT / "decks"
ANTENNA_REPAIR = kit.ROOT / "models" / "antenna_repair.lib"
NETLIST_NAME   = "sg13g2_io.spi"

OPTIONS        = "reltol=1e-4 chgtol=1e-16"
LIMIT_FACTOR   = 5          # stop after N, N about five clean counts
STEPS_PER_RAMP = 50         # largest step is the slew over this
PRE_HOLD       = 1.0e-9
MID_HOLD       = 2.0e-9
POST_HOLD      = 0.5e-9
AC_FREQUENCY   = 1.0e6
PAD_HOLD_OHMS  = 1.0e6      # pad pull-down where the driver may be off
NOTE           = "*#"       # template note, dropped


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
    files:    dict  = field(default_factory=dict)   # name in the deck -> source


# ---- netlist and project files -----------------------------------------------

def staged_netlist():
    return kit.build_dir() / "netlist" / NETLIST_NAME


def subckt_ports(netlist, cell):
    try:
        return netlists.subckt_ports(netlist, cell)
    except netlists.NetlistError as error:
        raise DeckError(str(error)) from None


def project_files(netlist, repaired):
    """Project files a deck names relative to its run folder."""
    files = {Path(netlist).name: Path(netlist)}
    if repaired:
        files[ANTENNA_REPAIR.name] = ANTENNA_REPAIR
    return files


def preamble(corner, netlist, repaired, includes=()):
    """Models, repair, netlist, substrate tie and supplies of every deck."""
    if repaired:
        lines = [f".include {ANTENNA_REPAIR.name}"]
    else:
        lines = ["* The kit's own diode cards, without the antenna repair, so this deck",
                 "* measures what the repair moves on every written value."]
    lines += [f".include {name}" for name in includes]
    text = template("preamble.sp.in")
    body = text[text.index("\n\n") + 2:]       # without its own banner
    return body.format(
        mos=corner.mos, rc=corner.rc, includes="\n".join(lines),
        netlist=Path(netlist).name, vdd=number(corner.vdd),
        iovdd=number(corner.iovdd)).rstrip("\n")


def number(value):
    return f"{value:.6g}"


def held_voltage(name, level, corner):
    low, high = kit.swing("pad" if name == "pad" else "core", corner)
    return high if int(level) else low


def held_source(name, volts):
    """One ideal source holding a pin, as every deck writes it."""
    return f"vheld_{name:<6} {name:<6} 0      {number(volts)}"


def _held_sources(pin, state, corner, ports):
    lines = []
    for name, level in sorted(state.items()):
        if name not in ports:
            raise DeckError(f"held pin {name} is not a port")
        if name == pin.pin:
            raise DeckError(f"pin {name} is both measured and held")
        value = held_voltage(name, level, corner)
        lines.append(held_source(name, value))
    return "\n".join(lines)


def _loads(pin, state, ports, copy=""):
    """Pad load and hold; copy is the suffix of a copy's names and nets."""
    lines = []
    pad = f"pad{copy and '_' + copy}"
    if pin.pad_load_ff and "pad" not in state and pin.pin != "pad":
        lines.append(f"cpadload{copy} {pad} 0 {pin.pad_load_ff}f")
    # a three-state pad with c2p_en low has no DC level of its own
    if "c2p_en" in ports and "pad" not in state and pin.pin != "pad":
        lines.append(f"rpadhold{copy} {pad} iovss {PAD_HOLD_OHMS:.6g}")
    return "\n".join(lines)


def common(pin, state, corner, netlist, repaired=True, includes=()):
    ports = subckt_ports(netlist, pin.cell)
    if pin.pin not in ports:
        raise DeckError(f"{pin.pin} is not a port of {pin.cell}")
    low, high = kit.swing(pin.domain, corner)
    return dict(cell=pin.cell, pin=pin.pin, state=kit.state_label(state),
                corner=corner.name, temp=number(corner.temp),
                preamble=preamble(corner, netlist, repaired, includes),
                ports=" ".join(ports), held=_held_sources(pin, state, corner, ports),
                loads=_loads(pin, state, ports), options=OPTIONS, low=number(low),
                high=number(high), stage=pin.stage)


def template(name):
    """A deck template without its notes.

    Lines opening with *# are notes on the template and never reach a deck,
    so a note changes no deck text and no cache key.
    """
    lines = (DECK_DIR / name).read_text().splitlines(keepends=True)
    return "".join(line for line in lines if not line.startswith(NOTE))


def deck_name(kind, pin, state, corner):
    label = kit.state_label(state).replace("=", "").replace(" ", "_")
    return f"{kind}_{pin.cell}_{pin.pin}_{label}_{corner.name}"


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


def ramp_vectors(pin):
    vectors = f"v({pin.pin}) i(vpin)"
    return f"{vectors} v(xcell.{pin.stage})" if pin.stage else vectors


def point_limit(tstop, step):
    return LIMIT_FACTOR * (math.ceil(tstop / step) + 10)


def ramp_deck(pin, state, corner, slews_ns, netlist=None, thresholds=(10.0, 90.0)):
    netlist = Path(netlist or staged_netlist())
    values = common(pin, state, corner, netlist)
    low, high = values["low"], values["high"]
    lines, outputs = [], []
    for index, slew_ns in enumerate(slews_ns):
        timing = ramp_timing(slew_ns * 1e-9, *thresholds)
        # times as the deck prints them, so tstop matches the last point
        timing = {name: float(number(value)) for name, value in timing.items()}
        corners = [(0.0, low), (timing["rise_start"], low), (timing["rise_end"], high),
                   (timing["fall_start"], high), (timing["fall_end"], low),
                   (timing["tstop"], low)]
        pwl = " ".join(f"{number(t)} {v}" for t, v in corners)
        limit = point_limit(timing["tstop"], timing["step"])
        raw = f"ramp_{index}.raw"
        lines += [f"* slew {slew_ns:.6g} ns",
                  f"alter @vpin[pwl] = [ {pwl} ]",
                  "delete all",
                  f"stop after {limit}",
                  f"tran {number(timing['step'])} {number(timing['tstop'])}",
                  f"write {raw} {ramp_vectors(pin)}",
                  "destroy all"]
        outputs.append(Output(raw=raw, analysis="tran", tstop=timing["tstop"],
                              limit=limit, extra=dict(slew_ns=slew_ns, **timing)))
    values["ramps"] = "\n".join(lines)
    text = template("ramp.sp.in").format(**values)
    return Deck(deck_name("ramp", pin, state, corner), text, outputs, repaired=True,
                files=project_files(netlist, True))


def reference_deck(pin, state, corner, slew_ns, netlist=None, thresholds=(10.0, 90.0)):
    """One slow ramp of a core pin that writes every node, for tracking."""
    deck = ramp_deck(pin, state, corner, [slew_ns], netlist, thresholds)
    written = f"write {deck.outputs[0].raw} {ramp_vectors(pin)}"
    if deck.text.count(written) != 1:
        raise DeckError(f"{deck.name}: no single write line to widen")
    return Deck(deck_name("rampreference", pin, state, corner),
                deck.text.replace(written, f"write {deck.outputs[0].raw} all"),
                deck.outputs, deck.repaired, deck.files)


# ---- ac deck -----------------------------------------------------------------

def ac_deck(pin, state, corner, bias_points, netlist=None, repaired=False,
            frequency=AC_FREQUENCY, kind="point", start=None, name=None,
            operating_points=False):
    """.ac at each bias point; start, if given, is the .nodeset table of one point.

    With operating_points each point also writes every node of its own
    operating point, at a bias written in full, so that it can be checked
    against a .dc sweep before its .ac value is used.
    """
    netlist = Path(netlist or staged_netlist())
    values = common(pin, state, corner, netlist, repaired)
    lines, outputs = [], []
    for index, bias in enumerate(bias_points):
        raw = f"ac_{index}.raw"
        if operating_points:
            op_raw = f"op_{index}.raw"
            lines += [f"alter vpin dc = {bias:.12g}", "op", f"write {op_raw} all"]
            outputs.append(Output(raw=op_raw, analysis="op", extra=dict(bias=bias)))
        else:
            lines.append(f"alter vpin dc = {bias:.6g}")
        lines += [f"ac lin 1 {frequency:.6g} {frequency:.6g}",
                  f"write {raw} v({pin.pin}) i(vpin)",
                  "destroy all"]
        outputs.append(Output(raw=raw, analysis="ac", extra=dict(bias=bias)))
    values["points"] = "\n".join(lines)
    values["start"] = nodeset_lines(start, len(bias_points))
    text = template("ac.sp.in").format(**values)
    prefix = f"ac{kind}repaired" if repaired else f"ac{kind}"
    return Deck(name or deck_name(prefix, pin, state, corner), text, outputs,
                repaired=repaired, files=project_files(netlist, repaired))


def nodeset_lines(start, point_count):
    """The .nodeset block of a point started from a .dc branch, empty without one."""
    if start is None:
        return ""
    if point_count != 1:
        raise DeckError(f"a .nodeset start serves one bias point, not {point_count}")
    if not start:
        raise DeckError("a .nodeset start without a node")
    lines = ["", "", "*---- starting point " + "-" * 59]
    for node, volts in sorted(start.items()):
        if not isinstance(volts, float) or not math.isfinite(volts):
            raise DeckError(f".nodeset of {node} is {volts!r}, not a finite voltage")
        lines.append(f".nodeset v({node})={volts:.12g}")
    return "\n".join(lines)


def point_deck(pin, state, corner, bias, start, edge, index, repaired=False,
               netlist=None):
    """One .ac bias point of an edge, started from that edge's .dc branch."""
    return ac_deck(pin, state, corner, [bias], netlist, repaired, kind=f"point{edge}",
                   start=start, name=point_name(pin, state, corner, edge, index,
                                                repaired))


def point_name(pin, state, corner, edge, index, repaired=False):
    prefix = f"acpoint{edge}" + ("repaired" if repaired else "")
    return f"{deck_name(prefix, pin, state, corner)}_{index}"


# ---- copies deck -------------------------------------------------------------

COPY_PREFIX = "xcopy"
RULE_WIDTH  = 80                         # a deck's ruled titles


def shared_nets(state):
    """Nets every copy shares: supplies, held pins and the global substrate."""
    return set(kit.SUPPLY_PINS) | set(state) | {"sub!"}


def copy_node(node, index, shared, ports):
    """A node of the one-cell deck as copy index names it; None where shared."""
    if node.startswith("xcell."):
        return f"{COPY_PREFIX}{index}.{node[len('xcell.'):]}"
    if node in shared:
        return None
    if node not in ports:
        raise DeckError(f"node {node} is neither the cell's nor a port net")
    return f"{node}_{index}"


def copy_vectors(pin, count):
    """Pin voltage and source current of each copy, as the deck writes them."""
    return [(f"v({pin.pin}_{index})", f"i(vpin{index})") for index in range(count)]


def copies_deck(pin, state, corner, points, name, repaired=False, netlist=None,
                frequency=AC_FREQUENCY):
    """.ac of one copy of the cell a point; points are (bias, .nodeset table)."""
    if not points:
        raise DeckError(f"{name}: a copies deck without a point")
    netlist = Path(netlist or staged_netlist())
    values = common(pin, state, corner, netlist, repaired)
    ports = subckt_ports(netlist, pin.cell)
    shared = shared_nets(state)
    blocks = []
    for index, (bias, start) in enumerate(points):
        if not start:
            raise DeckError(f"{name}: copy {index} has no .nodeset start")
        nets = " ".join(port if port in shared else f"{port}_{index}" for port in ports)
        lines = [f"*---- copy {index} ".ljust(RULE_WIDTH, "-"),
                 f"vpin{index:<4} {pin.pin}_{index}  0      dc {bias:.12g} ac 1",
                 f"{COPY_PREFIX}{index} {nets} {pin.cell}"]
        loads = _loads(pin, state, ports, str(index))
        lines += [loads] if loads else []
        for node, volts in sorted(start.items()):
            named = copy_node(node, index, shared, ports)
            if named is None:
                continue
            if not isinstance(volts, float) or not math.isfinite(volts):
                raise DeckError(f".nodeset of {node} is {volts!r}, not a finite voltage")
            lines.append(f".nodeset v({named})={volts:.12g}")
        blocks.append("\n".join(lines))
    vectors = " ".join(" ".join(pair) for pair in copy_vectors(pin, len(points)))
    text = template("copies.sp.in").format(
        cell=pin.cell, pin=pin.pin, state=values["state"], corner=corner.name,
        preamble=values["preamble"], held=values["held"], copies="\n\n".join(blocks),
        temp=values["temp"], options=OPTIONS, frequency=f"{frequency:.6g}",
        vectors=vectors)
    biases = [float(bias) for bias, _ in points]
    return Deck(name, text, [Output(raw="ac.raw", analysis="ac",
                                    extra=dict(biases=biases))],
                repaired=repaired, files=project_files(netlist, repaired))


# ---- jump deck ---------------------------------------------------------------

def jump_deck(pin, state, corner, path, start, steps, name, netlist=None):
    """The pin along a PWL path across a jump of its .dc branch.

    path holds (time, volts) corners from time 0; start is the .nodeset table
    of the .dc state at the path's first voltage.
    """
    times = [float(number(t)) for t, _ in path]
    if len(path) < 2 or times[0] != 0.0 or any(b <= a for a, b in zip(times, times[1:])):
        raise DeckError(f"{name}: the pin's path needs two or more corners from 0 s "
                        f"at rising times")
    if steps < 1:
        raise DeckError(f"{name}: {steps} steps, one or more needed")
    netlist = Path(netlist or staged_netlist())
    values = common(pin, state, corner, netlist)
    tstop = times[-1]
    step  = float(number(tstop / steps))
    values["pwl"] = " ".join(f"{number(t)} {v:.12g}" for t, (_, v) in zip(times, path))
    values["start"] = nodeset_lines(start, 1)
    values["limit"] = point_limit(tstop, step)
    values["step"], values["tstop"] = number(step), number(tstop)
    text = template("jump.sp.in").format(**values)
    return Deck(name, text,
                [Output(raw="jump.raw", analysis="tran", tstop=tstop,
                        limit=values["limit"], extra=dict(path=list(zip(times,
                                                         (v for _, v in path)))))],
                repaired=True, files=project_files(netlist, True))


# ---- dc deck -----------------------------------------------------------------

def dc_deck(pin, state, corner, points=331, netlist=None):
    if not pin.stage:
        raise DeckError(f"{pin.key} has no first stage, so no .dc transfer")
    return _sweep(pin, state, corner, "dc", points, f"v({pin.pin}) v(xcell.{pin.stage})",
                  True, netlist)


def sweep_deck(pin, state, corner, points=101, repaired=False, netlist=None,
               direction="down", start=None):
    """Every node over the swing in one direction; upward from a .nodeset start."""
    if direction not in ("down", "up"):
        raise DeckError(f"sweep direction {direction!r}, not down or up")
    if (direction == "up") != (start is not None):
        raise DeckError("an upward sweep, and only it, starts from the downward "
                        "sweep's point at the low rail")
    return _sweep(pin, state, corner, _sweep_prefix(repaired, direction), points,
                  "all", repaired, netlist, direction, start)


def _sweep_prefix(repaired, direction):
    return "acsweep" + ("up" if direction == "up" else "") + \
        ("repaired" if repaired else "")


def sweep_name(pin, state, corner, repaired=False, direction="down"):
    return deck_name(_sweep_prefix(repaired, direction), pin, state, corner)


def _sweep(pin, state, corner, prefix, points, vectors, repaired, netlist,
           direction="down", start=None):
    netlist = Path(netlist or staged_netlist())
    values = common(pin, state, corner, netlist, repaired)
    low, high = kit.swing(pin.domain, corner)
    # Full precision, or the rounded step overshoots and drops the last point.
    # A sweep up starts from the downward sweep's point at the low rail, where
    # the cell has one state, so that it holds the branch a rising ramp starts
    # on (design review R36).
    step = f"{(high - low) / (points - 1):.17g}"
    values["first"], values["last"], values["step"] = (
        (values["high"], values["low"], f"-{step}") if direction == "down"
        else (values["low"], values["high"], step))
    values["start"] = nodeset_lines(start, 1)
    values["limit"] = LIMIT_FACTOR * points
    values["vectors"] = vectors
    text = template("dc.sp.in").format(**values)
    return Deck(deck_name(prefix, pin, state, corner), text,
                [Output(raw="dc.raw", analysis="dc", limit=LIMIT_FACTOR * points,
                        extra=dict(points=points, direction=direction))],
                repaired=repaired, files=project_files(netlist, repaired))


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


def op_deck(cell, corner, states, netlist=None, temp=None, part=0):
    netlist = Path(netlist or staged_netlist())
    ports = subckt_ports(netlist, cell)
    held = sorted(states[0])
    if any(sorted(state) != held for state in states):
        raise DeckError(f"{cell}: states of one deck must hold the same pins")
    lines = [held_source(name, 0.0) for name in held]
    control, outputs = [], []
    for index, state in enumerate(states):
        for name in held:
            value = held_voltage(name, state[name], corner)
            control.append(f"alter vheld_{name} dc = {number(value)}")
        raw = f"op_{index}.raw"
        control += ["op", f"write {raw} all", "destroy all"]
        outputs.append(Output(raw=raw, analysis="op", extra=dict(state=state)))
    temperature = corner.temp if temp is None else temp
    text = template("op.sp.in").format(
        cell=cell, corner=f"{corner.name}, {number(temperature)} C",
        preamble=preamble(corner, netlist, True),
        held="\n".join(lines), ports=" ".join(ports), temp=number(temperature),
        options=OPTIONS, states="\n".join(control))
    name = f"op_{cell}_{corner.name}_{number(temperature)}C_{part}"
    return Deck(name, text, outputs, repaired=True, files=project_files(netlist, True))


def op_decks(cell, corner, netlist=None, temp=None):
    """One deck for each set of held pins."""
    netlist = Path(netlist or staged_netlist())
    groups = {}
    for state in cell_states(cell, subckt_ports(netlist, cell)):
        groups.setdefault(tuple(sorted(state)), []).append(state)
    return [op_deck(cell, corner, states, netlist, temp, part)
            for part, states in enumerate(groups.values())]
