# ------------------------------------------------------------------------------
# path_check.py              OpenSTA buffer delay against ngspice
# ------------------------------------------------------------------------------

import math
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import pandas as pd

from clampcap.liberty import reader
from clampcap.method import (charge, command_line, decks, kit, kit_header, manifest,
                             rawfile, records, runner)
from clampcap.method.records import read_frame

GENERATOR          = "clampcap.proofs.path_check"
STAGE              = "path_check"
CSV_NAME           = "path_check.csv"
TCL_SCRIPT         = kit.ROOT / "tcl" / "path_check.tcl"
PATH_TEMPLATE      = "path.sp.in"

LIMIT_PCT          = 10.0           # the specification's path check limit
CORE_CLASSES       = ("core data", "core enable")
EDGES              = ("rise", "fall")
ANALYSES           = ("min", "max")

DRIVER_CELL        = "sg13g2_buf_1"
DRIVER             = "driver"
INPUT_PORT         = "a"
INPUT_TRANSITION   = 0.1            # ns
STA_LIMIT          = 300            # s, a guard against a hung process only
LOAD_TOLERANCE     = 1e-4           # relative, six digits each side
HELD_TOLERANCE     = 1e-6           # V, a held pin sits on an ideal source

COLUMNS = ("corner", "cell", "pin", "state", "edge", "analysis", "sta_ps",
           "ngspice_ps", "error_pct", "ideal_load_ff", "sta_ideal_ps",
           "ngspice_ideal_ps", "driver_error_pct", "passes", "sta_slew_ps",
           "ngspice_slew_ps", "deck_hash")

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


# ---- header thresholds -------------------------------------------------------

def library_thresholds(liberty_path):
    try:
        return reader.thresholds(liberty_path)
    except reader.LibertyError as error:
        raise PathCheckError(str(error)) from None


def edge_thresholds(values, edge):
    # input, output, lower and upper slew thresholds of one edge, percent
    return (values[f"input_threshold_pct_{edge}"], values[f"output_threshold_pct_{edge}"],
            values[f"slew_lower_threshold_pct_{edge}"],
            values[f"slew_upper_threshold_pct_{edge}"])


def check_pin_thresholds(stdcell_values, pad_liberty):
    """Fail where the pad pin's input threshold is not the buffer's output one."""
    # report_dcalc ends the buffer's delay at its own library's output
    # threshold, and the ngspice delay ends there at the pad cell's pin
    pad_values = library_thresholds(pad_liberty)
    for edge in EDGES:
        driver   = stdcell_values[f"output_threshold_pct_{edge}"]
        receiver = pad_values[f"input_threshold_pct_{edge}"]
        if driver != receiver:
            raise PathCheckError(f"{pad_liberty}: input_threshold_pct_{edge} {receiver:g} "
                                 f"is not the stdcell output_threshold_pct_{edge} "
                                 f"{driver:g}")


# ---- pad Liberty -------------------------------------------------------------

def cell_pins(liberty_path, cell):
    """Signal pins of one cell in the pad Liberty, as (name, direction)."""
    try:
        return reader.cell_pins(liberty_path, cell)
    except reader.LibertyError as error:
        raise PathCheckError(str(error)) from None


def pin_ranges(liberty_path, cell, pin):
    """rise and fall capacitance ranges of one pin, fF, as written."""
    try:
        frame = reader.pin_capacitance(liberty_path)
    except reader.LibertyError as error:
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


def run_sta(folder, name, stdcell_liberty, pad_liberty, verilog, top, loads=(),
            cases=()):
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
    case_list = " ".join("{" + f"{port} {int(level)}" + "}" for port, level in cases)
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
        f"set cases           [list {case_list}]",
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

def path_deck(pin, state, corner, ideal_loads_ff, netlist=None,
              stdcell_netlist=None, slew_ns=INPUT_TRANSITION, *, slew_pct):
    """sg13g2_buf_1 into the pad cell's pin and into each ideal load."""
    netlist = Path(netlist or decks.staged_netlist())
    stdcell_netlist = Path(stdcell_netlist or kit.stdcell_netlist())
    values = decks.common(pin, state, corner, netlist, includes=[stdcell_netlist])
    low, high = kit.swing("core", corner)
    timing = decks.ramp_timing(slew_ns * 1e-9, *slew_pct)

    # times as the deck prints them, so tstop matches the last point
    timing = {name: float(decks.number(value)) for name, value in timing.items()}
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
                  f"cideal{index:<3} {node:<7} 0      {decks.number(float(load_ff))}f"]
        nodes.append(node)

    # held pins written too, so each run shows its state
    held = {name: decks.held_voltage(name, level, corner)
            for name, level in sorted(state.items())}
    vectors = ["a", pin.pin] + list(held) + nodes
    values.update(pwl=" ".join(f"{decks.number(t)} {decks.number(v)}" for t, v in corners),
                  ideal="\n".join(ideal), limit=limit, step=decks.number(timing["step"]),
                  tstop=decks.number(timing["tstop"]), raw="path.raw",
                  vectors=" ".join(f"v({node})" for node in vectors))
    text = decks.template(PATH_TEMPLATE).format(**values)
    output = decks.Output(raw="path.raw", analysis="tran", tstop=timing["tstop"],
                          limit=limit, extra=dict(timing, slew_ns=slew_ns, nodes=nodes,
                                                  ideal_loads_ff=list(ideal_loads_ff),
                                                  pin=pin.pin, held=held))
    return decks.Deck(decks.deck_name("path", pin, state, corner), text, [output],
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


def check_held(voltages, held):
    """Fail where a held pin leaves its level at any time point."""
    for name, level in held.items():
        if name not in voltages:
            raise PathCheckError(f"held pin {name} is not in the raw file")
        values = np.asarray(voltages[name], dtype=float)
        worst  = float(np.max(np.abs(values - level))) if values.size else math.nan
        if not math.isfinite(worst):
            raise PathCheckError(f"held pin {name} has no finite voltage")
        if worst > HELD_TOLERANCE:
            raise PathCheckError(f"held pin {name} leaves {level:.6g} V by {worst:.6g} V")


def measure_path(raw_path, output, pin_name, corner, thresholds):
    """Delays and slews (ps) of every buffer in one path deck's raw file."""
    extra = output.extra
    if extra.get("pin", pin_name) != pin_name:
        raise PathCheckError(f"the deck drives {extra['pin']}, not {pin_name}")
    plot = rawfile.read_plot(raw_path)
    time = plot["time"].real
    low, high = kit.swing("core", corner)
    held = extra.get("held", {})
    check_held({name: plot[f"v({name})"].real for name in held if f"v({name})" in plot},
               held)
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


def delay_check(corner, thresholds):
    """Fail a run, before it is cached, where a buffer misses a threshold."""
    def check(deck, folder):
        for output in deck.outputs:
            try:
                measure_path(Path(folder) / output.raw, output, output.extra["pin"],
                             corner, thresholds)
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


# ---- plan --------------------------------------------------------------------

def plan(selection):
    """Rows the proof writes for the selected pins: (record, key columns, keys)."""
    core = selection[selection["pin_class"].isin(CORE_CLASSES)]
    keys = [(cell, pin, state, analysis, edge)
            for cell, pin, state in core[["cell", "pin", "state"]].itertuples(index=False)
            for analysis in ANALYSES for edge in EDGES]
    return [(CSV_NAME, ("cell", "pin", "state", "analysis", "edge"), keys)]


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
    # a blank as 'nan'; astype(str) leaves it NaN
    unknown = sorted(set(rows["pin_class"].map(str)) - set(kit.PIN_CLASSES))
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


# ---- pins and states ---------------------------------------------------------

@dataclass
class Target:
    pin:   kit.Pin
    loads:   dict               # (analysis, edge) -> fF, the written range ends
    verilog: str                # buffer into the pad cell's pin
    decks:   dict               # state label -> path deck


def held_cases(state):
    return [(name, int(level)) for name, level in sorted(state.items())]


def prepare_pin(pin, corner, liberty_path, thresholds, netlist=None):
    """Loads, cell pins and one path deck a state; every other input held."""
    where = f"{pin.cell}/{pin.pin} at {corner.name}"
    loads   = expected_loads(pin_ranges(liberty_path, pin.cell, pin.pin))
    pins    = cell_pins(liberty_path, pin.cell)
    verilog = path_verilog(pin.cell, pin.pin, pins)

    # every other input held in every state, and nothing else
    inputs = {name for name, direction in pins if direction == "input" and name != pin.pin}
    for state in pin.states:
        label = kit.state_label(state)
        loose = sorted(inputs - set(state))
        if loose:
            raise PathCheckError(f"{where}: input {', '.join(loose)} is not held in "
                                 f"state {label} of the pin table")
        foreign = sorted(set(state) - inputs)
        if foreign:
            raise PathCheckError(f"{where}: state {label} holds {', '.join(foreign)}, "
                                 "which is not another input of the cell")

    order = sorted(loads)
    built = {kit.state_label(state):
             path_deck(pin, state, corner, [loads[key] for key in order], netlist,
                       slew_pct=driver_slew_pct(thresholds))
             for state in pin.states}
    return Target(pin, loads, verilog, built)


# ---- runs --------------------------------------------------------------------

def sta_run(folder, name, stdcell_liberty, pad_liberty, verilog, top, expected, where,
            loads=(), cases=()):
    """One OpenSTA run, parsed, with the loads it used checked."""
    text   = run_sta(folder, name, stdcell_liberty, pad_liberty, verilog, top,
                     loads=loads, cases=cases)
    report = parse_report(text)
    check_loads(report, expected, where)
    return report


def run_paths(targets, corner, liberty_path, stdcell_liberty, thresholds, folder,
              jobs=None):
    """ngspice per state on the deck pool, then OpenSTA per state and on ideal loads.

    Results by (kind, cell, pin, state): an OpenSTA report for sta and ideal,
    (run result, delays) for deck.
    """
    built = [target.decks[kit.state_label(state)]
             for target in targets for state in target.pin.states]
    runs = runner.run_decks(built, jobs, delay_check(corner, thresholds),
                            progress="path_check")
    results = {}
    for target in targets:
        pin   = target.pin
        where = f"{pin.cell}/{pin.pin} at {corner.name}"
        base  = f"{pin.cell}_{pin.pin}"
        results[("ideal", pin.cell, pin.pin, "")] = sta_run(
            folder, f"{base}_ideal", stdcell_liberty, liberty_path, ideal_verilog(),
            "ideal", target.loads, f"{where}, ideal loads",
            loads=sorted(target.loads.items()))
        for state in pin.states:
            label  = kit.state_label(state)
            deck   = target.decks[label]
            output = deck.outputs[0]
            results[("sta", pin.cell, pin.pin, label)] = sta_run(
                folder, deck.name.replace("path_", "sta_", 1), stdcell_liberty,
                liberty_path, target.verilog, "top", target.loads,
                f"{where}, state {label}", cases=held_cases(state))
            result = runs[deck.name]
            results[("deck", pin.cell, pin.pin, label)] = (result, measure_path(
                result.raw(output.raw), output, pin.pin, corner, thresholds))
    return results


# ---- rows --------------------------------------------------------------------

def row_order(row):
    """Cell, pin, state, then min before max and rise before fall."""
    return (row["cell"], row["pin"], row["state"], ANALYSES.index(row["analysis"]),
            EDGES.index(row["edge"]))


def path_rows(corner, targets, results):
    """One row a pin, state, analysis and edge, in row_order."""
    rows = []
    for target in targets:
        pin   = target.pin
        order = sorted(target.loads)
        ideal_report = results[("ideal", pin.cell, pin.pin, "")]
        for state in pin.states:
            label = kit.state_label(state)
            path_report    = results[("sta", pin.cell, pin.pin, label)]
            result, delays = results[("deck", pin.cell, pin.pin, label)]
            for analysis in ANALYSES:
                for edge in EDGES:
                    key  = (analysis, edge)
                    node = f"ideal{order.index(key)}"
                    sta_ps, sta_slew_ps = (path_report[analysis][edge].delay_ps,
                                           path_report[analysis][edge].slew_ps)
                    ngspice_ps, ngspice_slew_ps = delays[(pin.pin, edge)]
                    error = error_pct(sta_ps, ngspice_ps)
                    sta_ideal_ps     = ideal_report[analysis][edge].delay_ps
                    ngspice_ideal_ps = delays[(node, edge)][0]
                    rows.append(dict(
                        corner=corner.name, cell=pin.cell, pin=pin.pin, state=label,
                        edge=edge, analysis=analysis, sta_ps=sta_ps,
                        ngspice_ps=ngspice_ps, error_pct=error,
                        ideal_load_ff=target.loads[key], sta_ideal_ps=sta_ideal_ps,
                        ngspice_ideal_ps=ngspice_ideal_ps,
                        driver_error_pct=error_pct(sta_ideal_ps, ngspice_ideal_ps),
                        passes=within_limit(error), sta_slew_ps=sta_slew_ps,
                        ngspice_slew_ps=ngspice_slew_ps, deck_hash=result.key[:16]))
    rows.sort(key=row_order)
    return pd.DataFrame(rows, columns=list(COLUMNS))


# ---- path check --------------------------------------------------------------

def path_check(corner, liberty_path, records, work_dir=None, netlist=None,
               pins_path=None, jobs=None):
    """Path check table of every core input pin in the records; no row if none."""
    kit_header.read(corner)
    liberty_path    = Path(liberty_path)
    if not liberty_path.is_file():
        raise PathCheckError(f"pad Liberty {liberty_path} not found")
    stdcell_liberty = kit.stdcell_liberty(corner)
    thresholds      = library_thresholds(stdcell_liberty)
    folder          = Path(work_dir or kit.proof_dir() / corner.name / "path_check")
    pins            = kit.load_pins(pins_path)

    targets = [prepare_pin(table_pin(cell, pin_name, pins), corner, liberty_path,
                           thresholds, netlist)
               for cell, pin_name in read_records(records, corner.name)]
    if targets:
        check_pin_thresholds(thresholds, liberty_path)
    results = run_paths(targets, corner, liberty_path, stdcell_liberty, thresholds,
                        folder, jobs)
    return path_rows(corner, targets, results)


def write_record(frame, corner_name, out_dir=None, records_dir=None):
    """The rows, then the stage's manifest over the records it read."""
    path = Path(out_dir or kit.proof_dir()) / corner_name / CSV_NAME
    read = records.stage_manifest(Path(records_dir or kit.record_dir()) / corner_name,
                                  error=PathCheckError)
    manifest.write_stage(path.parent, STAGE, {CSV_NAME: frame}, inputs=[read])
    return path


# ---- command line ------------------------------------------------------------

def main(argv=None):
    parser = command_line.Parser(prog="python3 -m clampcap.proofs.path_check",
                                 description="OpenSTA buffer delay against ngspice")
    command_line.add_corner(parser)
    parser.add_argument("--liberty", required=True, type=command_line.file_argument,
                        help="pad Liberty under test")
    command_line.add_records(parser)
    command_line.add_proofs(parser)
    command_line.add_jobs(parser)
    args = command_line.parse(parser, argv, "path_check")
    if args is None:
        return 1
    try:
        records = command_line.readable_file(
            args.records / args.corner.name / "summary.csv", "records")
        if shutil.which("sta") is None:
            raise PathCheckError("OpenSTA (sta) is not on PATH")
        start   = time.monotonic()
        frame   = path_check(args.corner, args.liberty, records, jobs=args.jobs,
                             work_dir=args.proofs / args.corner.name / "path_check")
        wall    = time.monotonic() - start
    except (PathCheckError, runner.RunError, decks.DeckError, kit.KitError,
            rawfile.RawFileError, charge.ChargeError) as error:
        print(f"path_check: error: {error}", file=sys.stderr)
        return 1
    path = write_record(frame, args.corner.name, args.proofs, args.records)

    # nothing to judge is a result: it stands on signoff/pending
    if frame.empty:
        print(f"path_check: judged no pin: the records {records} hold no core pin at "
              f"{args.corner.name}; record {path} holds no row")
        return 0

    missed = frame[~frame["passes"]]
    print(f"path_check: {len(frame)} rows, {len(missed)} outside {LIMIT_PCT:g} %, "
          f"{runner.duration(wall)}, record {path}")

    # core pins of the pin table that the records leave out
    table  = [pin.key for pin in kit.load_pins() if pin.pin_class in CORE_CLASSES]
    judged = {f"{cell}/{pin}" for cell, pin in
              frame[["cell", "pin"]].itertuples(index=False)}
    left   = [key for key in table if key not in judged]
    states = len(frame[["cell", "pin", "state"]].drop_duplicates())
    print(f"path_check: judged {len(judged)} of the pin table's {len(table)} core "
          f"pins in {states} states" + (f"; not in the records: {', '.join(left)}"
                                        if left else ""))

    # a miss is a result: the gates leave its cell out
    return 0


if __name__ == "__main__":
    sys.exit(command_line.exit_status(main, "path_check"))
