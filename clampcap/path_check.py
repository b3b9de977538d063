# ------------------------------------------------------------------------------
# path_check.py              OpenSTA buffer delay against ngspice
# ------------------------------------------------------------------------------
#
# Path check of the clampcap architecture, section 7, with the design review's
# findings R5 (min and max analysis) and R15 (the driver's own error on ideal
# loads). A kit sg13g2_buf_1 drives each core input pin. OpenSTA's
# report_dcalc gives its delay into the pin in the min and the max analysis;
# ngspice runs the buffer's transistor netlist into the real pad cell, and the
# same buffer into ideal capacitors equal to the loads OpenSTA used. Records
# that hold no core pin give a record with its header and no row.

import math
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import pandas as pd

from clampcap import charge, decks, kit, liberty_writer, rawfile, runner
from clampcap.records import read_frame

GENERATOR          = "clampcap.path_check"
PROOF_DIR          = kit.build_dir() / "proofs"
RECORD_DIR         = kit.build_dir() / "records"
TCL_SCRIPT         = kit.ROOT / "tcl" / "path_check.tcl"
PATH_TEMPLATE      = "path.sp.in"

LIMIT_PCT          = 10.0           # the specification's path check limit
CORE_CLASSES       = ("core data", "core enable")
EDGES              = ("rise", "fall")
ANALYSES           = ("min", "max")

DRIVER_CELL        = "sg13g2_buf_1"
DRIVER             = "driver"
INPUT_PORT         = "a"
INPUT_TRANSITION   = 0.1            # ns, the design review's check run (R5)
STA_LIMIT          = 300            # s, a guard against a hung process only
LOAD_TOLERANCE     = 1e-4           # relative, six digits each side

COLUMNS = ("corner", "cell", "pin", "state", "edge", "analysis", "sta_ps",
           "ngspice_ps", "error_pct", "ideal_load_ff", "sta_ideal_ps",
           "ngspice_ideal_ps", "driver_error_pct", "passes", "sta_slew_ps",
           "ngspice_slew_ps", "deck_hash")

THRESHOLD_ITEMS = ("input_threshold_pct_rise", "input_threshold_pct_fall",
                   "output_threshold_pct_rise", "output_threshold_pct_fall",
                   "slew_lower_threshold_pct_rise", "slew_lower_threshold_pct_fall",
                   "slew_upper_threshold_pct_rise", "slew_upper_threshold_pct_fall")

TIME_SCALE        = {"s": 1.0, "ms": 1e-3, "us": 1e-6, "ns": 1e-9, "ps": 1e-12,
                     "fs": 1e-15}
CAPACITANCE_SCALE = {"f": 1.0, "mf": 1e-3, "uf": 1e-6, "nf": 1e-9, "pf": 1e-12,
                     "ff": 1e-15}


class PathCheckError(RuntimeError):
    pass


# ---- gate --------------------------------------------------------------------

def error_pct(sta_ps, ngspice_ps):
    """Signed error of OpenSTA against ngspice, in percent of ngspice."""
    sta_ps, ngspice_ps = float(sta_ps), float(ngspice_ps)
    if not (math.isfinite(sta_ps) and math.isfinite(ngspice_ps)):
        raise PathCheckError(f"delay not finite: OpenSTA {sta_ps}, ngspice {ngspice_ps}")
    if not ngspice_ps > 0.0:
        raise PathCheckError(f"ngspice delay {ngspice_ps} ps is not positive")
    return (sta_ps - ngspice_ps) / ngspice_ps * 100.0


def within_limit(error, limit=LIMIT_PCT):
    error = float(error)
    if not math.isfinite(error):
        raise PathCheckError(f"error {error} % is not finite")
    return abs(error) <= limit


# ---- stdcell header thresholds -----------------------------------------------

def library_thresholds(liberty_path):
    path = Path(liberty_path)
    if not path.is_file():
        raise PathCheckError(f"Liberty {path} not found")
    text   = path.read_text(errors="replace")
    header = re.split(r"^\s*cell\s*\(", text, maxsplit=1, flags=re.M)[0]
    values = {}
    for name in THRESHOLD_ITEMS:
        found = re.findall(rf"^\s*{name}\s*:\s*([-+0-9.eE]+)\s*;", header, re.M)
        if len(found) != 1:
            raise PathCheckError(f"{path} header holds {len(found)} {name} items, "
                                 "expected one")
        values[name] = float(found[0])
    return values


def edge_thresholds(values, edge):
    # input, output, lower and upper slew thresholds of one edge, percent
    return (values[f"input_threshold_pct_{edge}"], values[f"output_threshold_pct_{edge}"],
            values[f"slew_lower_threshold_pct_{edge}"],
            values[f"slew_upper_threshold_pct_{edge}"])


# ---- pad Liberty -------------------------------------------------------------

def cell_pins(liberty_path, cell):
    """Signal pins of one cell in the pad Liberty, as (name, direction)."""
    try:
        library = liberty_writer.parse_file(liberty_path)
    except liberty_writer.LibertyWriterError as error:
        raise PathCheckError(str(error)) from None
    groups = library.get_groups("cell", cell)
    if len(groups) != 1:
        raise PathCheckError(f"{liberty_path} holds {len(groups)} cell groups "
                             f"{cell}, expected one")
    pins = []
    for pin in groups[0].get_groups("pin"):
        direction = liberty_writer.plain(pin.get_attribute("direction"))
        if direction not in ("input", "output", "inout"):
            raise PathCheckError(f"{cell}/{pin.args[0]} in {liberty_path} has "
                                 f"direction {direction}")
        pins.append((liberty_writer.plain(pin.args[0]), direction))
    return pins


def pin_ranges(liberty_path, cell, pin):
    """rise and fall capacitance ranges of one pin, fF, as written."""
    try:
        frame = liberty_writer.read_pin_capacitance(liberty_path)
    except liberty_writer.LibertyWriterError as error:
        raise PathCheckError(str(error)) from None
    rows = frame[(frame["cell"] == cell) & (frame["pin"] == pin)]
    if len(rows) != 1:
        raise PathCheckError(f"{liberty_path} holds {len(rows)} loaded pins "
                             f"{cell}/{pin}, expected one")
    row, ranges = rows.iloc[0], {}
    for edge in EDGES:
        ends = (float(row[f"{edge}_min"]), float(row[f"{edge}_max"]))
        if not all(math.isfinite(end) for end in ends):
            raise PathCheckError(f"{cell}/{pin} in {liberty_path} has no "
                                 f"{edge}_capacitance_range")
        ranges[edge] = ends
    return ranges


def expected_loads(ranges):
    """Load of each analysis and edge, fF: least end for min, greatest for max."""
    loads = {}
    for edge, (first, second) in ranges.items():
        if first > second:
            raise PathCheckError(f"{edge}_capacitance_range ({first:.6g}, "
                                 f"{second:.6g}) fF has its ends reversed")
        loads[("min", edge)] = min(first, second)
        loads[("max", edge)] = max(first, second)
    return loads


def check_loads(report, loads, where):
    """Fail where OpenSTA used another load than the expected one."""
    for (analysis, edge), expected in loads.items():
        used = report[analysis][edge].load_ff
        if not math.isclose(used, expected, rel_tol=LOAD_TOLERANCE, abs_tol=1e-6):
            raise PathCheckError(f"{where}: OpenSTA {analysis} analysis {edge} used "
                                 f"{used:.6g} fF, expected {expected:.6g} fF")


# ---- generated netlists ------------------------------------------------------

def path_verilog(cell, pin, pins):
    """Input port, buffer, pad cell pin; other pins from ports."""
    names = [name for name, _ in pins]
    if pin not in names:
        raise PathCheckError(f"{pin} is not a pin of {cell}")
    if dict(pins)[pin] != "input":
        raise PathCheckError(f"{cell}/{pin} is not an input")
    others = [(name, direction) for name, direction in pins if name != pin]
    ports  = [INPUT_PORT] + [name for name, _ in others]
    lines  = [f"// path check netlist, generated by {GENERATOR}",
              f"module top ({', '.join(ports)});",
              f"  input {INPUT_PORT};"]
    lines += [f"  {direction} {name};" for name, direction in others]
    lines += [f"  wire {pin}_net;",
              f"  {DRIVER_CELL} {DRIVER} (.A({INPUT_PORT}), .X({pin}_net));"]
    connections = [f".{pin}({pin}_net)"] + [f".{name}({name})" for name, _ in others]
    lines += [f"  {cell} pad_cell ({', '.join(connections)});",
              "endmodule"]
    return "\n".join(lines) + "\n"


def ideal_verilog():
    return "\n".join([f"// ideal load netlist, generated by {GENERATOR}",
                      f"module ideal ({INPUT_PORT}, y);",
                      f"  input {INPUT_PORT};",
                      "  output y;",
                      f"  {DRIVER_CELL} {DRIVER} (.A({INPUT_PORT}), .X(y));",
                      "endmodule"]) + "\n"


# ---- OpenSTA run -------------------------------------------------------------

def tcl_word(value):
    return "{" + str(value) + "}"


def run_sta(folder, name, stdcell_liberty, pad_liberty, verilog, top, loads=()):
    """Write the wrapper and netlist, run OpenSTA, return its output."""
    for path in (stdcell_liberty, pad_liberty, TCL_SCRIPT):
        if not Path(path).is_file():
            raise PathCheckError(f"{path} not found")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{name}.v"
    netlist.write_text(verilog)
    load_list = " ".join("{" + f"y {edge} {analysis} {capacitance_ff * 1e-3:.9g}" + "}"
                         for (analysis, edge), capacitance_ff in loads)
    wrapper = folder / f"{name}.tcl"
    wrapper.write_text("\n".join([
        f"# {name}.tcl, generated by {GENERATOR}",
        f"set stdcell_liberty {tcl_word(Path(stdcell_liberty).resolve())}",
        f"set pad_liberty     {tcl_word(Path(pad_liberty).resolve())}",
        f"set verilog         {tcl_word(netlist.resolve())}",
        f"set top             {top}",
        f"set input_port      {INPUT_PORT}",
        f"set input_transition {INPUT_TRANSITION}",
        f"set driver          {DRIVER}",
        f"set loads           [list {load_list}]",
        f"source {tcl_word(TCL_SCRIPT)}"]) + "\n")
    try:
        result = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(wrapper)],
                                cwd=folder, capture_output=True, text=True,
                                timeout=STA_LIMIT)
    except FileNotFoundError:
        raise PathCheckError("OpenSTA (sta) is not installed") from None
    except subprocess.TimeoutExpired:
        raise PathCheckError(f"OpenSTA {wrapper}: no exit after {STA_LIMIT} s") from None
    log = folder / f"{name}.log"
    log.write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise PathCheckError(f"OpenSTA {wrapper}: exit code {result.returncode} "
                             f"(log {log})")
    for line in (result.stdout + result.stderr).splitlines():
        if re.match(r"^\s*(Error|Warning)\b", line):
            raise PathCheckError(f"OpenSTA {wrapper}: {line.strip()} (log {log})")
    return result.stdout


# ---- report parser -----------------------------------------------------------

@dataclass(frozen=True)
class Arc:
    edge:     str
    delay_ps: float
    slew_ps:  float
    load_ff:  float


NUMBER   = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
MARKER   = re.compile(r"^==== (report_units|report_dcalc (min|max)|end)\s*$")
UNIT     = re.compile(r"^\s*(time|capacitance|resistance|voltage|current|power|distance)"
                      r"\s+(" + NUMBER + r")?\s*([a-zA-Z]+)\s*$")
ARC      = re.compile(r"^(\S+) ([\^v]) -> (\S+) ([\^v])$")
VALUE    = re.compile(r"^(Table value|PVT scale factor|Delay|Slew|Driver waveform slew)"
                      r" = (" + NUMBER + r")$")
AXIS     = re.compile(r"^[|-]\s*-*\s*(input_net_transition|total_output_net_capacitance)"
                      r" = (" + NUMBER + r")$")
SKIPPED  = (re.compile(r"^(Library|Cell|Arc sense|Arc type): \S+$"),
            re.compile(r"^P = " + NUMBER + r" V = " + NUMBER + r" T = " + NUMBER + r"$"),
            re.compile(r"^\|(\s+" + NUMBER + r")+$"),
            re.compile(r"^v\s+-+$"),
            re.compile(r"^" + NUMBER + r" \|(\s+" + NUMBER + r")+$"),
            re.compile(r"^\.{5,}$"),
            re.compile(r"^$"))


def _scale(value, suffix, table, kind):
    key = suffix.lower()
    if key not in table:
        raise PathCheckError(f"report_units: {kind} unit {value}{suffix} is unknown")
    return float(value or 1.0) * table[key]


def _units(lines):
    units = {}
    for line in lines:
        match = UNIT.match(line)
        if not match:
            if line.strip():
                raise PathCheckError(f"report_units line not parsed: {line!r}")
            continue
        kind, value, suffix = match.groups()
        if kind == "time":
            units["time"] = _scale(value, suffix, TIME_SCALE, kind)
        elif kind == "capacitance":
            units["capacitance"] = _scale(value, suffix, CAPACITANCE_SCALE, kind)
    for kind in ("time", "capacitance"):
        if kind not in units:
            raise PathCheckError(f"report_units gives no {kind} unit")
    return units


def _arcs(lines, analysis, units, transition):
    arcs, current = {}, None

    def close():
        if current is None:
            return
        where = f"report_dcalc {analysis} {current['edge']}"
        for name in ("Delay", "Slew"):
            if len(current[name]) != 1:
                raise PathCheckError(f"{where}: {len(current[name])} '{name} =' lines")
        if not current["loads"]:
            raise PathCheckError(f"{where}: no total_output_net_capacitance")
        if len(set(current["loads"])) != 1:
            raise PathCheckError(f"{where}: loads {current['loads']} differ")
        if not current["transitions"] or any(
                not math.isclose(value * units["time"], transition * 1e-9, rel_tol=1e-6)
                for value in current["transitions"]):
            raise PathCheckError(f"{where}: input_net_transition "
                                 f"{current['transitions']} is not {transition} ns")
        if current["edge"] in arcs:
            raise PathCheckError(f"{where}: arc reported twice")
        arcs[current["edge"]] = Arc(current["edge"],
                                    current["Delay"][0] * units["time"] * 1e12,
                                    current["Slew"][0] * units["time"] * 1e12,
                                    current["loads"][0] * units["capacitance"] * 1e15)

    for line in lines:
        match = ARC.match(line)
        if match:
            close()
            source, source_edge, target, target_edge = match.groups()
            if (source, target) != ("A", "X"):
                raise PathCheckError(f"report_dcalc {analysis}: arc {line!r} is not A to X")
            if source_edge != target_edge:
                raise PathCheckError(f"report_dcalc {analysis}: arc {line!r} inverts")
            current = dict(edge="rise" if source_edge == "^" else "fall", Delay=[],
                           Slew=[], loads=[], transitions=[])
            continue
        match = VALUE.match(line) or AXIS.match(line)
        if match:
            if current is None:
                raise PathCheckError(f"report_dcalc {analysis}: {line!r} before any arc")
            name, value = match.group(1), float(match.group(2))
            if name in ("Delay", "Slew"):
                current[name].append(value)
            elif name == "total_output_net_capacitance":
                current["loads"].append(value)
            elif name == "input_net_transition":
                current["transitions"].append(value)
            continue
        if line.startswith("Cell: ") and line.split()[1] != DRIVER_CELL:
            raise PathCheckError(f"report_dcalc {analysis}: {line!r} is not {DRIVER_CELL}")
        if not any(pattern.match(line) for pattern in SKIPPED):
            raise PathCheckError(f"report_dcalc {analysis}: line not parsed: {line!r}")
    close()
    missing = [edge for edge in EDGES if edge not in arcs]
    if missing:
        raise PathCheckError(f"report_dcalc {analysis}: no {' or '.join(missing)} arc")
    return arcs


def parse_report(text, transition=INPUT_TRANSITION):
    """report_units and both report_dcalc sections, in ps and fF."""
    sections, name = {}, None
    for line in text.splitlines():
        match = MARKER.match(line)
        if match:
            name = match.group(1)
            if name in sections:
                raise PathCheckError(f"OpenSTA output holds section {name} twice")
            sections[name] = []
            continue
        if name is None:
            if line.strip():
                raise PathCheckError(f"OpenSTA output line before any section: {line!r}")
            continue
        sections[name].append(line.rstrip())
    for name in ("report_units", "report_dcalc min", "report_dcalc max", "end"):
        if name not in sections:
            raise PathCheckError(f"OpenSTA output lacks section {name}")
    if any(line.strip() for line in sections["end"]):
        raise PathCheckError("OpenSTA output runs on past its end marker")
    units = _units(sections["report_units"])
    return {analysis: _arcs(sections[f"report_dcalc {analysis}"], analysis, units,
                            transition)
            for analysis in ANALYSES}


# ---- ngspice deck ------------------------------------------------------------

def _number(value):
    return f"{value:.6g}"


def path_deck(pin, state, cor, ideal_loads_ff, netlist=None,
              stdcell_netlist=None, slew_ns=INPUT_TRANSITION, *, slew_pct):
    """sg13g2_buf_1 into the pad cell's pin and into each ideal load."""
    netlist = Path(netlist or decks.staged_netlist())
    stdcell_netlist = Path(stdcell_netlist or kit.stdcell_netlist())
    values = decks._common(pin, state, cor, netlist, includes=[stdcell_netlist])
    low, high = kit.swing("core", cor)
    timing = decks.ramp_timing(slew_ns * 1e-9, *slew_pct)

    # times as the deck prints them, so tstop matches the last point
    timing = {name: float(_number(value)) for name, value in timing.items()}
    corners = [(0.0, low), (timing["rise_start"], low), (timing["rise_end"], high),
               (timing["fall_start"], high), (timing["fall_end"], low),
               (timing["tstop"], low)]
    limit = decks.point_limit(timing["tstop"], timing["step"])

    ideal, nodes = [], []
    for index, load_ff in enumerate(ideal_loads_ff):
        if not float(load_ff) > 0.0:
            raise PathCheckError(f"ideal load {load_ff} fF is not positive")
        node = f"ideal{index}"
        ideal += [f"xideal{index:<3} {node:<7} a      vdd    vss    {DRIVER_CELL}",
                  f"cideal{index:<3} {node:<7} 0      {_number(float(load_ff))}f"]
        nodes.append(node)

    values.update(pwl=" ".join(f"{_number(t)} {_number(v)}" for t, v in corners),
                  ideal="\n".join(ideal), limit=limit, step=_number(timing["step"]),
                  tstop=_number(timing["tstop"]), raw="path.raw",
                  vectors=" ".join(f"v({node})" for node in ["a", pin.pin] + nodes))
    text = (decks.DECK_DIR / PATH_TEMPLATE).read_text().format(**values)
    output = decks.Output(raw="path.raw", analysis="tran", tstop=timing["tstop"],
                          limit=limit, extra=dict(timing, slew_ns=slew_ns, nodes=nodes,
                                                  ideal_loads_ff=list(ideal_loads_ff)))
    return decks.Deck(decks.deck_name("path", pin, state, cor), text, [output],
                      repaired=True, files=decks.project_files(netlist, True))


# ---- ngspice delays ----------------------------------------------------------

def measure_edge(time, source, target, low, high, edge, start, stop, thresholds):
    """Delay and slew, s, of one edge at the library thresholds (percent)."""
    input_pct, output_pct, lower_pct, upper_pct = thresholds
    swing = high - low

    def cross(values, pct, after, what):
        level = low + pct / 100.0 * swing
        found = charge.crossing_time(time, values, level, after=after, before=stop,
                                     direction=edge)
        if found is None:
            raise PathCheckError(f"{edge} edge: {what} never crosses {pct:g} % "
                                 f"({level:.6g} V) between {after:.6g} s and {stop:.6g} s")
        return found

    source_time = cross(source, input_pct, start, "input")
    target_time = cross(target, output_pct, start, "output")
    lower_time  = cross(target, lower_pct, start, "output")
    upper_time  = cross(target, upper_pct, start, "output")
    return target_time - source_time, abs(upper_time - lower_time)


def measure_path(raw_path, output, pin_name, cor, thresholds):
    """Delays and slews (ps) of every buffer in one path deck's raw file."""
    plot = rawfile.read_plot(raw_path)
    time = plot["time"].real
    low, high = kit.swing("core", cor)
    extra = output.extra
    windows = {"rise": (extra["rise_start"], extra["fall_start"]),
               "fall": (extra["fall_start"], extra["tstop"])}
    results = {}
    for node in [pin_name] + list(extra["nodes"]):
        for edge in EDGES:
            start, stop = windows[edge]
            delay, slew = measure_edge(time, plot["v(a)"].real, plot[f"v({node})"].real,
                                       low, high, edge, start, stop,
                                       edge_thresholds(thresholds, edge))
            results[(node, edge)] = (delay * 1e12, slew * 1e12)
    return results


def delay_check(pin_name, cor, thresholds):
    """Fail a run, before it is cached, where a buffer misses a threshold."""
    def check(deck, folder):
        for output in deck.outputs:
            try:
                measure_path(Path(folder) / output.raw, output, pin_name, cor, thresholds)
            except (PathCheckError, charge.ChargeError, rawfile.RawFileError,
                    KeyError) as error:
                raise runner.RunError(deck.name, f"{output.raw}: {error}") from None
    return check


def driver_slew_pct(thresholds):
    """The stdcell library's own slew thresholds, which OpenSTA's lookup assumes."""
    lower = thresholds["slew_lower_threshold_pct_rise"]
    upper = thresholds["slew_upper_threshold_pct_rise"]
    if (lower, upper) != (thresholds["slew_lower_threshold_pct_fall"],
                          thresholds["slew_upper_threshold_pct_fall"]):
        raise PathCheckError("rise and fall slew thresholds of the stdcell library differ")
    return lower, upper


def run_path(pin, state, cor, ideal_loads_ff, thresholds, netlist=None):
    deck   = path_deck(pin, state, cor, ideal_loads_ff, netlist,
                       slew_pct=driver_slew_pct(thresholds))
    result = runner.run(deck, delay_check(pin.pin, cor, thresholds))
    output = deck.outputs[0]
    delays = measure_path(result.raw(output.raw), output, pin.pin, cor, thresholds)
    return deck, result, delays


# ---- records -----------------------------------------------------------------

def read_records(records, corner_name):
    """Core input pins of the records at one corner, as (cell, pin); may be none."""
    frame, source = read_frame(records, "records", PathCheckError)
    for column in ("corner", "cell", "pin", "pin_class"):
        if column not in frame.columns:
            raise PathCheckError(f"{source} lacks column {column}")
    rows = frame[frame["corner"] == corner_name]
    if rows.empty:
        raise PathCheckError(f"{source} holds no row at {corner_name}")
    unknown = sorted(set(rows["pin_class"].astype(str)) - set(kit.PIN_CLASSES))
    if unknown:
        raise PathCheckError(f"{source} holds unknown pin class {', '.join(unknown)}")
    rows = rows[rows["pin_class"].isin(CORE_CLASSES)]
    return list(rows[["cell", "pin"]].drop_duplicates().itertuples(index=False,
                                                                   name=None))


def table_pin(cell, pin_name, pins):
    found = [pin for pin in pins if pin.cell == cell and pin.pin == pin_name]
    if len(found) != 1:
        raise PathCheckError(f"pin table holds {len(found)} rows for {cell}/{pin_name}")
    return found[0]


# ---- path check --------------------------------------------------------------

class Progress:
    """One line a finished deck: count of total, name, seconds or cached."""

    def __init__(self, total, show=print):
        self.total, self.count, self.show = total, 0, show

    def __call__(self, deck, result):
        self.count += 1
        if self.count > self.total:
            raise PathCheckError(f"deck {deck.name} is beyond the {self.total} counted")
        timing = "cached" if result.cached else f"{result.seconds:.1f} s"
        self.show(f"path_check: {self.count}/{self.total} {deck.name} {timing}")


def check_pin(pin, cor, liberty_path, stdcell_liberty, thresholds, folder,
              netlist=None, on_deck=None):
    where = f"{pin.cell}/{pin.pin} at {cor.name}"
    loads = expected_loads(pin_ranges(liberty_path, pin.cell, pin.pin))

    pins  = cell_pins(liberty_path, pin.cell)

    # every other input held in every state
    for state in pin.states:
        loose = [name for name, direction in pins
                 if direction == "input" and name != pin.pin and name not in state]
        if loose:
            raise PathCheckError(f"{where}: input {', '.join(loose)} is not held in "
                                 f"state {kit.state_label(state)} of the pin table")

    # OpenSTA into the pad pin
    name = f"{pin.cell}_{pin.pin}"
    text = run_sta(folder, name, stdcell_liberty, liberty_path,
                   path_verilog(pin.cell, pin.pin, pins), "top")
    path_report = parse_report(text)
    check_loads(path_report, loads, where)

    # OpenSTA into ideal loads
    used  = {key: path_report[key[0]][key[1]].load_ff for key in loads}
    text  = run_sta(folder, f"{name}_ideal", stdcell_liberty, liberty_path,
                    ideal_verilog(), "ideal", loads=sorted(used.items()))
    ideal_report = parse_report(text)
    check_loads(ideal_report, used, f"{where}, ideal loads")

    order = sorted(used)
    rows  = []
    for state in pin.states:
        deck, result, delays = run_path(pin, state, cor, [used[k] for k in order],
                                        thresholds, netlist)
        if on_deck is not None:
            on_deck(deck, result)
        for analysis in ANALYSES:
            for edge in EDGES:
                key = (analysis, edge)
                node = f"ideal{order.index(key)}"
                sta_ps, sta_slew_ps = (path_report[analysis][edge].delay_ps,
                                       path_report[analysis][edge].slew_ps)
                ngspice_ps, ngspice_slew_ps = delays[(pin.pin, edge)]
                error = error_pct(sta_ps, ngspice_ps)
                sta_ideal_ps     = ideal_report[analysis][edge].delay_ps
                ngspice_ideal_ps = delays[(node, edge)][0]
                rows.append(dict(corner=cor.name, cell=pin.cell, pin=pin.pin,
                                 state=kit.state_label(state), edge=edge,
                                 analysis=analysis, sta_ps=sta_ps, ngspice_ps=ngspice_ps,
                                 error_pct=error, ideal_load_ff=used[key],
                                 sta_ideal_ps=sta_ideal_ps,
                                 ngspice_ideal_ps=ngspice_ideal_ps,
                                 driver_error_pct=error_pct(sta_ideal_ps, ngspice_ideal_ps),
                                 passes=within_limit(error), sta_slew_ps=sta_slew_ps,
                                 ngspice_slew_ps=ngspice_slew_ps,
                                 deck_hash=result.key[:16]))
    return rows


def path_check(corner_name, liberty_path, records, work_dir=None,
               netlist=None, pins_path=None, progress=print):
    """Path check table of every core input pin in the records; no row if none."""
    cor             = kit.corner(corner_name)
    liberty_path    = Path(liberty_path)
    if not liberty_path.is_file():
        raise PathCheckError(f"pad Liberty {liberty_path} not found")
    stdcell_liberty = kit.stdcell_liberty(cor)
    thresholds      = library_thresholds(stdcell_liberty)
    folder          = Path(work_dir or PROOF_DIR / corner_name / "path_check")
    pins            = kit.load_pins(pins_path)

    # every deck counted before the first runs
    targets = [table_pin(cell, pin_name, pins)
               for cell, pin_name in read_records(records, corner_name)]
    counter = Progress(sum(len(pin.states) for pin in targets), progress)

    rows = []
    for pin in targets:
        rows += check_pin(pin, cor, liberty_path, stdcell_liberty, thresholds, folder,
                          netlist, on_deck=counter)
    return pd.DataFrame(rows, columns=list(COLUMNS))


def write_record(frame, corner_name, out_dir=None):
    path = Path(out_dir or PROOF_DIR) / corner_name / "path_check.csv"
    path.parent.mkdir(parents=True, exist_ok=True)
    frame.to_csv(path, index=False, float_format="%.6g")
    return path


# ---- command line ------------------------------------------------------------

def readable_file(path, what):
    try:
        return kit.readable_file(path, what)
    except kit.KitError as error:
        raise PathCheckError(str(error)) from None


def command_parser():
    parser = kit.Parser(prog="python3 -m clampcap.path_check",
                        description="OpenSTA buffer delay against ngspice")
    parser.add_argument("--corner",  default=kit.DEFAULT_CORNER, type=kit.corner_argument,
                        help="corner name, default %(default)s")
    parser.add_argument("--liberty", required=True, type=kit.file_argument,
                        help="pad Liberty under test")
    parser.add_argument("--records", type=kit.file_argument,
                        help="summary.csv, default build/records/CORNER/summary.csv")
    return parser


def main(argv=None):
    try:
        args    = command_parser().parse_args(argv)
        records = readable_file(args.records or RECORD_DIR / args.corner / "summary.csv",
                                "records")
        if shutil.which("sta") is None:
            raise PathCheckError("OpenSTA (sta) is not on PATH")
        frame   = path_check(args.corner, args.liberty, records)
    except (kit.CommandLineError, PathCheckError, runner.RunError, decks.DeckError,
            kit.KitError, rawfile.RawFileError, charge.ChargeError) as error:
        print(f"path_check: error: {error}", file=sys.stderr)
        return 1
    path = write_record(frame, args.corner)

    # nothing to judge is a result: it stands on signoff/pending
    if frame.empty:
        print(f"path_check: judged no pin: the records {records} hold no core pin at "
              f"{args.corner}; record {path} holds no row")
        return 0

    print(frame[["cell", "pin", "state", "edge", "analysis", "sta_ps", "ngspice_ps",
                 "error_pct", "driver_error_pct", "passes"]]
          .to_string(index=False, float_format=lambda value: f"{value:.1f}"))
    missed = frame[~frame["passes"]]
    print(f"path_check: {len(frame)} rows, {len(missed)} outside {LIMIT_PCT:g} %, "
          f"record {path}")

    # a miss is a result: the gates leave its cell out
    return 0


if __name__ == "__main__":
    sys.exit(main())
