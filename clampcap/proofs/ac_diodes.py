# ------------------------------------------------------------------------------
# ac_diodes.py               diode time constant and reference ramp
# ------------------------------------------------------------------------------

import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from clampcap.method import decks, kit, netlist
from clampcap.proofs.ac_compare import AcCheckError

DIODE_LIBRARIES = ("diodes.lib", "sg13g2_esd.lib")
RAMP_TAU_LIMIT  = 20.0                   # least ramp over diode tau
DOUBLINGS_MAX   = 16                     # reference slew search


# ---- diode time constant -----------------------------------------------------
# ngspice 45's own constants and diode temperature equations, tlevc 0

KELVIN       = 273.15                    # K at 0 C
REFERENCE_K  = 300.15                    # K, ngspice REFTEMP
BOLTZMANN    = 1.38064852e-23            # J/K
CHARGE       = 1.6021766208e-19          # C
GAP_300      = 1.1150877                 # eV, silicon at REFERENCE_K
GRADING_MAX  = 0.9                       # ngspice DIOgradingCoeffMax
CARD_NAMES   = dict(rs=("rs",), cj0=("cj0", "cjo", "cj"), vj=("vj", "pb"),
                    m=("m", "mj"), tnom=("tnom", "tref"), trs=("trs", "trs1"),
                    trs2=("trs2",), tm1=("tm1",), tm2=("tm2",), tlevc=("tlevc",))
CARD_NEEDS   = ("vj", "m", "tnom")       # where rs and cj0 are not zero


def diode_libraries():
    subckts, cards = {}, {}
    for name in DIODE_LIBRARIES:
        path = kit.model_dir() / name
        if not path.is_file():
            raise AcCheckError(f"diode model library {path} not found")
        text = path.read_text(errors="replace")
        subckts.update({k.lower(): v for k, v in netlist.subckts(text).items()})
        cards.update(netlist.model_cards(text))
    return subckts, cards


def card_value(card, key, name, default=None):
    """One card value by any of its ngspice names; absent and no default fails."""
    values = card["values"]
    given = [alias for alias in CARD_NAMES[key] if alias in values]
    if len(given) > 1:
        raise AcCheckError(f"{name}: {key} given twice, as {' and '.join(given)}")
    if not given:
        if default is None:
            raise AcCheckError(f"{name}: no {key}, no time constant")
        return default
    value = values[given[0]]
    if not isinstance(value, float) or not math.isfinite(value):
        raise AcCheckError(f"{name}: {given[0]} {value!r} is not a number, no time "
                           f"constant")
    return value


def silicon_gap(kelvin):
    """ngspice's silicon band gap (eV)."""
    return 1.16 - 7.02e-4 * kelvin * kelvin / (kelvin + 1108.0)


def potential_shift(kelvin):
    """ngspice's pbfact: the gap's share of the junction potential (V)."""
    thermal = BOLTZMANN * kelvin / CHARGE
    gap = (-silicon_gap(kelvin) / (2 * BOLTZMANN * kelvin)
           + GAP_300 / (2 * BOLTZMANN * REFERENCE_K))
    return -2 * thermal * (1.5 * math.log(kelvin / REFERENCE_K) + CHARGE * gap)


def junction_at(card, temp_c, name="diode card"):
    """Zero-bias junction capacitance and potential (vj) at temp_c."""
    cj0 = card_value(card, "cj0", name)
    vj, grading = card_value(card, "vj", name), card_value(card, "m", name)
    tnom = card_value(card, "tnom", name) + KELVIN
    tm1, tm2 = card_value(card, "tm1", name, 0.0), card_value(card, "tm2", name, 0.0)
    if card_value(card, "tlevc", name, 0.0) != 0.0:
        raise AcCheckError(f"{name}: tlevc {card['values']['tlevc']:g}, only the "
                           f"tlevc 0 equations are followed")
    kelvin = float(temp_c) + KELVIN
    step = kelvin - tnom
    grading = min(grading * (1 + tm1 * step + tm2 * step * step), GRADING_MAX)

    # nominal potential moved to REFERENCE_K
    built_in = (vj - potential_shift(tnom)) / (tnom / REFERENCE_K)
    capacitance = cj0 / (1 + grading * (4e-4 * (tnom - REFERENCE_K)
                                        - (vj - built_in) / built_in))

    # potential and capacitance at temp_c
    potential = potential_shift(kelvin) + kelvin / REFERENCE_K * built_in
    capacitance *= 1 + grading * (4e-4 * (kelvin - REFERENCE_K)
                                  - (potential - built_in) / built_in)
    return capacitance, potential


def series_resistance_at(card, temp_c, name="diode card"):
    """rs at temp_c, by trs and trs2."""
    rs = card_value(card, "rs", name)
    trs, trs2 = card_value(card, "trs", name, 0.0), card_value(card, "trs2", name, 0.0)
    step = float(temp_c) - card_value(card, "tnom", name)
    factor = 1 + trs * step + trs2 * step * step
    if rs != 0.0 and not factor > 0:
        raise AcCheckError(f"{name}: rs factor {factor:g} at {temp_c:g} C is not "
                           f"positive")
    return rs * factor if rs != 0.0 else 0.0


def diode_time_constant(card, name, temp_c):
    """rs times zero-bias junction capacitance at temp_c, area-free (s).

    The card's tt adds no junction capacitance; its diffusion capacitance at
    zero bias is 0.07 % of darea's junction capacitance at 125 C.
    """
    if not math.isfinite(float(temp_c)):
        raise AcCheckError(f"{name}: temperature {temp_c!r} is not a number")
    rs, cj0 = card_value(card, "rs", name), card_value(card, "cj0", name)
    if rs == 0.0 or cj0 == 0.0:
        return 0.0
    for key in CARD_NEEDS:
        card_value(card, key, name)
    return series_resistance_at(card, temp_c, name) * junction_at(card, temp_c, name)[0]


def pin_diodes(cell, pin_name, temp_c, netlist_path=None):
    """Diode subcircuit instances with a terminal on the pin's net.

    Returns (instance path, diode subcircuit, largest time constant of its
    cards at temp_c).
    """
    netlist_path = Path(netlist_path or decks.staged_netlist())
    try:
        cells = netlist.read(netlist_path)
    except netlist.NetlistError as error:
        raise AcCheckError(str(error)) from None
    if cell not in cells:
        raise AcCheckError(f"{cell} has no subcircuit in {netlist_path}")
    if pin_name not in cells[cell]["ports"]:
        raise AcCheckError(f"{pin_name} is not a port of {cell}")
    library, cards = diode_libraries()
    found = []

    def walk(name, nets, path, depth):
        if depth > 20:
            raise AcCheckError(f"subcircuit nesting below {path} is too deep")
        block = cells[name]
        local = dict(zip(block["ports"], nets))
        for line in block["lines"]:
            if line[0].lower() != "x":
                continue
            terminals, child = netlist.instance(line)
            outer = [local.get(n, n if n.endswith("!") else f"{path}.{n}")
                     for n in terminals]
            where = f"{path}.{line.split()[0]}"
            if child in cells:
                walk(child, outer, where, depth + 1)
            elif child.lower() in library:
                diode = library[child.lower()]
                models = [netlist.instance_model(line) for line in diode["lines"]
                          if line[0].lower() == "d"]
                if pin_name in outer:
                    absent = [m for m in models if m not in cards]
                    if absent:
                        raise AcCheckError(f"{where}: diode card "
                                           f"{', '.join(absent)} of {child} not found")
                    taus = [diode_time_constant(cards[m], m, temp_c) for m in models]
                    found.append((where, child, max(taus, default=0.0)))

    try:
        walk(cell, cells[cell]["ports"], "xcell", 0)
    except netlist.NetlistError as error:
        raise AcCheckError(str(error)) from None
    return found


def largest_diode_tau(pin, temp_c):
    """Largest diode time constant (s) on the pin at temp_c, None without."""
    taus = [tau for _, _, tau in pin_diodes(pin.cell, pin.pin, temp_c) if tau > 0]
    return max(taus) if taus else None


def ramp_length_ns(slew_ns, thresholds):
    return slew_ns / ((thresholds[1] - thresholds[0]) / 100.0)


def ramp_over_tau(pin, ramp_ns, tau_s):
    """Ramp over the largest diode time constant, NaN without diode.

    A pad always carries the ESD diodes, so a pad pin without one means the
    netlist walk or the diode cards failed.
    """
    if tau_s is None:
        if pin.domain == "pad":
            raise AcCheckError(f"{pin.key}: no diode time constant found on a pad "
                               f"pin, which always carries the ESD diodes")
        return np.nan
    return ramp_ns / (tau_s * 1e9)


def reference_slew(pin, slew_ns, tau_s, thresholds):
    """Slowest index slew doubled until its ramp is twenty time constants."""
    if tau_s is None or not (math.isfinite(tau_s) and tau_s > 0):
        raise AcCheckError(f"{pin.key}: diode time constant {tau_s!r}, no "
                           f"reference slew")
    slew = float(slew_ns)
    for _ in range(DOUBLINGS_MAX + 1):
        if ramp_over_tau(pin, ramp_length_ns(slew, thresholds), tau_s) >= RAMP_TAU_LIMIT:
            return slew
        slew *= 2.0
    raise AcCheckError(f"{pin.key}: {DOUBLINGS_MAX} doublings of {slew_ns:g} ns "
                       f"stay under {RAMP_TAU_LIMIT:g} time constants")


@dataclass(frozen=True)
class ProofRamp:
    kind:    str                         # index or reference
    slew_ns: float
    ramp_ns: float
    ratio:   float                       # ramp over tau, NaN without diode


def proof_ramp(pin, slew_ns, tau_s, thresholds):
    """The ramp the points fit: the slowest index ramp, or the reference.

    The reference ramp's figures stand in this proof alone, never in a record
    that the Liberty writer reads.
    """
    ramp_ns = ramp_length_ns(slew_ns, thresholds)
    ratio = ramp_over_tau(pin, ramp_ns, tau_s)
    if np.isnan(ratio) or ratio >= RAMP_TAU_LIMIT:
        return ProofRamp("index", float(slew_ns), ramp_ns, ratio)
    slew = reference_slew(pin, slew_ns, tau_s, thresholds)
    ramp_ns = ramp_length_ns(slew, thresholds)
    return ProofRamp("reference", slew, ramp_ns, ramp_over_tau(pin, ramp_ns, tau_s))


def judge_ramp_length(rows, ratio, kind="index"):
    """Fail every row of a pin and state whose fitted ramp is too short."""
    if np.isnan(ratio) or ratio >= RAMP_TAU_LIMIT:
        return rows
    name = "slowest" if kind == "index" else kind
    note = (f"{name} ramp {ratio:.4g} diode time constants long, under the "
            f"limit of {RAMP_TAU_LIMIT:g}")
    for row in rows:
        row["passes"] = False
        row["note"] = "; ".join(text for text in (row.get("note", ""), note) if text)
    return rows


