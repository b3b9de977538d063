# ------------------------------------------------------------------------------
# kit.py                     kit paths, corners and pin table
# ------------------------------------------------------------------------------

import os
import tomllib
from dataclasses import dataclass
from pathlib import Path

ROOT     = Path(__file__).resolve().parents[2]
KIT_NAME = "ihp-sg13g2"
BUILD_VARIABLE = "CLAMPCAP_BUILD"         # tests point the build folder elsewhere
CELLS    = ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA",
            "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut4mA",
            "sg13g2_IOPadInOut30mA")
class KitError(RuntimeError):
    pass


# ---- project folders ---------------------------------------------------------

def build_dir():
    """The build folder: build/ of the checkout, or $CLAMPCAP_BUILD."""
    return Path(os.environ.get(BUILD_VARIABLE) or ROOT / "build")


def record_dir():
    return build_dir() / "records"


def proof_dir():
    return build_dir() / "proofs"


# ---- kit paths ---------------------------------------------------------------

def pdk_root():
    return Path(os.environ.get("PDK_ROOT", "/opt/pdk"))


def kit_dir(kit=KIT_NAME):
    path = pdk_root() / kit
    if not path.is_dir():
        raise KitError(f"kit {kit} not found under {pdk_root()}")
    return path


def io_dir(kit=KIT_NAME):
    return kit_dir(kit) / "libs.ref" / "sg13g2_io"


def io_netlist(kit=KIT_NAME):
    return io_dir(kit) / "spice" / "sg13g2_io.spi"


def io_cell_list(kit=KIT_NAME):
    return io_dir(kit) / "doc" / "sg13g2_io.celllist"


def io_lef(kit=KIT_NAME):
    return io_dir(kit) / "lef" / "sg13g2_io.lef"


def io_liberty(corner, kit=KIT_NAME):
    return io_dir(kit) / "lib" / f"sg13g2_io_{corner}.lib"


def stdcell_liberty(corner, kit=KIT_NAME):
    return (kit_dir(kit) / "libs.ref" / "sg13g2_stdcell" / "lib"
            / f"sg13g2_stdcell_{corner.stdcell}.lib")


def stdcell_netlist(kit=KIT_NAME):
    return kit_dir(kit) / "libs.ref" / "sg13g2_stdcell" / "spice" / "sg13g2_stdcell.spice"


def model_dir(kit=KIT_NAME):
    return kit_dir(kit) / "libs.tech" / "ngspice" / "models"


def spiceinit(kit=KIT_NAME):
    return kit_dir(kit) / "libs.tech" / "ngspice" / ".spiceinit"


def osdi_files(kit=KIT_NAME):
    return sorted((kit_dir(kit) / "libs.tech" / "ngspice" / "osdi").glob("*.osdi"))


def ngspice_env():
    env = dict(os.environ)
    env["PDK_ROOT"]        = str(pdk_root())
    env["PDK"]             = KIT_NAME
    env["OMP_NUM_THREADS"] = "1"
    return env


# ---- corners -----------------------------------------------------------------

@dataclass(frozen=True)
class Corner:
    name:  str
    mos:   str
    rc:    str
    vdd:   float
    iovdd: float
    temp:  float
    stdcell: str

    @property
    def process(self):
        return self.mos


CORNERS = {entry.name: entry for entry in (
    #      name                    MOS   RES/CAP  vdd   iovdd  temp  stdcell corner
    Corner("typ_1p2V_3p3V_25C",    "tt", "typ",   1.20, 3.3,   25,   "typ_1p20V_25C"),
    Corner("typ_1p5V_3p3V_25C",    "tt", "typ",   1.50, 3.3,   25,   "typ_1p50V_25C"),
    Corner("slow_1p08V_3p0V_125C", "ss", "wcs",   1.08, 3.0,   125,  "slow_1p08V_125C"),
    Corner("slow_1p35V_3p0V_125C", "ss", "wcs",   1.35, 3.0,   125,  "slow_1p35V_125C"),
    Corner("fast_1p32V_3p6V_m40C", "ff", "bcs",   1.32, 3.6,   -40,  "fast_1p32V_m40C"),
    Corner("fast_1p65V_3p6V_m40C", "ff", "bcs",   1.65, 3.6,   -40,  "fast_1p65V_m40C"),
)}
DEFAULT_CORNER = "typ_1p2V_3p3V_25C"


def corner(name):
    try:
        return CORNERS[name]
    except (KeyError, TypeError):
        raise KitError(f"unknown corner {name!r}; the corners are "
                       f"{', '.join(CORNERS)}") from None


# ---- pin table ---------------------------------------------------------------

@dataclass(frozen=True)
class Pin:
    cell:         str
    pin:          str
    pin_class:    str
    domain:       str            # pad or core
    stage:        str            # first stage output below the cell, or ""
    stage_domain: str
    states:       tuple          # dicts of other signal pins held
    sample:       bool
    pad_load_ff:  float = 0.0
    direction:    str   = "input"
    function:     str   = ""
    three_state:  str   = ""
    slew_index:   str   = ""     # CELL/PIN whose kit arcs give the slews

    @property
    def key(self):
        return f"{self.cell}/{self.pin}"

    @property
    def index_source(self):
        """(cell, pin) whose kit arcs give this pin's slew index."""
        if self.slew_index:
            return tuple(self.slew_index.split("/"))
        return self.cell, self.pin


@dataclass(frozen=True)
class PinGroup:
    cell:        str
    pin:         str
    direction:   str
    domain:      str
    function:    str
    three_state: str
    measured:    bool

    @property
    def key(self):
        return f"{self.cell}/{self.pin}"


PIN_KEYS = {
    #  key            type    required
    "cell":         (str,   True),
    "pin":          (str,   True),
    "class":        (str,   True),
    "direction":    (str,   True),
    "domain":       (str,   True),
    "stage":        (str,   False),
    "stage_domain": (str,   False),
    "states":       (list,  False),
    "sample":       (bool,  False),
    "pad_load_ff":  (float, False),
    "function":     (str,   False),
    "three_state":  (str,   False),
    "slew_index":   (str,   False),
}
OUTPUT_KEYS = {
    "cell":         (str,   True),
    "pin":          (str,   True),
    "domain":       (str,   True),
    "function":     (str,   True),
    "three_state":  (str,   False),
}
PIN_CLASSES = ("pad input", "pad bidirectional", "pad three-state", "core data",
               "core enable")
DOMAINS     = ("pad", "core")
DIRECTIONS  = ("input", "output", "inout")
SUPPLY_PINS = ("vdd", "vss", "iovdd", "iovss")


def _checked(row, keys, where):
    if not isinstance(row, dict):
        raise KitError(f"{where} is not a table")
    unknown = sorted(set(row) - set(keys))
    if unknown:
        raise KitError(f"{where}: unknown key {', '.join(unknown)}")
    for key, (kind, required) in keys.items():
        if key not in row:
            if required:
                raise KitError(f"{where}: key {key} missing")
            continue
        value = row[key]
        if kind is float and isinstance(value, int) and not isinstance(value, bool):
            value = float(value)
        if not isinstance(value, kind):
            raise KitError(f"{where}: {key} is not a {kind.__name__}")
    where = f"{where} ({row['cell']}/{row['pin']})"
    if row["cell"] not in CELLS:
        raise KitError(f"{where}: unknown cell")
    if row["domain"] not in DOMAINS:
        raise KitError(f"{where}: domain {row['domain']!r} is neither pad nor core")
    if row.get("three_state") and row["domain"] != "pad":
        raise KitError(f"{where}: three_state on a pin that is not a pad")
    return where


def _pin_row(row, number, path):
    where = _checked(row, PIN_KEYS, f"{path}, pin row {number}")
    if row["class"] not in PIN_CLASSES:
        raise KitError(f"{where}: unknown class {row['class']!r}")
    if row["direction"] not in DIRECTIONS:
        raise KitError(f"{where}: direction {row['direction']!r} is not one of "
                       f"{', '.join(DIRECTIONS)}")
    # a measured output is a three-state pad
    if row["direction"] == "output" and not row.get("three_state"):
        raise KitError(f"{where}: a measured output needs three_state")
    if row["direction"] == "input" and row.get("function"):
        raise KitError(f"{where}: an input carries no function")
    if row["direction"] != "input" and not row.get("function"):
        raise KitError(f"{where}: an {row['direction']} pin needs a function")
    stage = row.get("stage", "")
    if bool(stage) != bool(row.get("stage_domain")):
        raise KitError(f"{where}: stage and stage_domain stand together or not at all")
    if not stage and row["domain"] == "core":
        raise KitError(f"{where}: key stage missing; a core pin needs its first stage")
    if row.get("stage_domain", "core") not in DOMAINS:
        raise KitError(f"{where}: stage_domain {row['stage_domain']!r} is neither "
                       "pad nor core")
    source = row.get("slew_index", "")
    if source:
        parts = source.split("/")
        if len(parts) != 2 or parts[0] not in CELLS or not parts[1]:
            raise KitError(f"{where}: slew_index {source!r} is not CELL/PIN of a "
                           "cell of the library")
    states = row.get("states", [{}])
    if not states or not all(isinstance(state, dict) for state in states):
        raise KitError(f"{where}: states must be a list of tables")
    for state in states:
        for name, level in state.items():
            if level not in (0, 1) or isinstance(level, bool):
                raise KitError(f"{where}: state {name} = {level!r} is not 0 or 1")
    labels = [state_label(state) for state in states]
    if len(set(labels)) != len(labels):
        raise KitError(f"{where}: a state stands twice")
    return Pin(cell=row["cell"], pin=row["pin"], pin_class=row["class"],
               domain=row["domain"], stage=stage,
               stage_domain=row.get("stage_domain", ""), states=tuple(states),
               sample=row.get("sample", False),
               pad_load_ff=float(row.get("pad_load_ff", 0.0)),
               direction=row["direction"], function=row.get("function", ""),
               three_state=row.get("three_state", ""), slew_index=source)


def _output_row(row, number, path):
    _checked(row, OUTPUT_KEYS, f"{path}, output row {number}")
    return PinGroup(cell=row["cell"], pin=row["pin"], direction="output",
                    domain=row["domain"], function=row["function"],
                    three_state=row.get("three_state", ""), measured=False)


def _read_table(path):
    path = Path(path or ROOT / "config" / "pins.toml")
    try:
        data = tomllib.loads(path.read_text())
    except OSError as error:
        raise KitError(f"pin table {path} does not read: {error.strerror}") from None
    except tomllib.TOMLDecodeError as error:
        raise KitError(f"pin table {path} is not TOML: {error}") from None
    unknown = sorted(set(data) - {"pin", "output"})
    if unknown:
        raise KitError(f"pin table {path}: unknown key {', '.join(unknown)}")
    rows = data.get("pin")
    if not isinstance(rows, list) or not rows:
        raise KitError(f"pin table {path} holds no pin row")
    outputs = data.get("output", [])
    if not isinstance(outputs, list):
        raise KitError(f"pin table {path}: output is not a list of tables")
    pins = [_pin_row(row, number, path) for number, row in enumerate(rows, 1)]
    groups = [_output_row(row, number, path) for number, row in enumerate(outputs, 1)]
    keys = [(pin.cell, pin.pin) for pin in pins] + [(g.cell, g.pin) for g in groups]
    for key in keys:
        if keys.count(key) > 1:
            raise KitError(f"pin table {path}: {key[0]}/{key[1]} stands twice")
    for pin in pins:
        if pin.slew_index and pin.index_source == (pin.cell, pin.pin):
            raise KitError(f"pin table {path}: {pin.key} names itself as slew_index")
    return pins, groups


def load_pins(path=None):
    return _read_table(path)[0]


def load_groups(path=None):
    """Every pin group of the table, measured pins first."""
    pins, outputs = _read_table(path)
    groups = [PinGroup(cell=p.cell, pin=p.pin, direction=p.direction, domain=p.domain,
                       function=p.function, three_state=p.three_state, measured=True)
              for p in pins]
    return groups + outputs


def swing(domain, corner):
    if domain == "pad":
        return 0.0, corner.iovdd
    if domain == "core":
        return 0.0, corner.vdd
    raise KitError(f"unknown domain {domain}")


def state_label(state):
    if not state:
        return "none"
    return " ".join(f"{k}={v}" for k, v in sorted(state.items()))
