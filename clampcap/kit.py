# ------------------------------------------------------------------------------
# kit.py                     kit paths, corners and pin table
# ------------------------------------------------------------------------------

import os
import tomllib
from dataclasses import dataclass, field
from pathlib import Path

ROOT     = Path(__file__).resolve().parent.parent
KIT_NAME = "ihp-sg13g2"
CELLS    = ("sg13g2_IOPadIn", "sg13g2_IOPadOut4mA", "sg13g2_IOPadOut30mA",
            "sg13g2_IOPadTriOut16mA", "sg13g2_IOPadInOut4mA",
            "sg13g2_IOPadInOut30mA")


class KitError(RuntimeError):
    pass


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


def stdcell_liberty(cor, kit=KIT_NAME):
    return (kit_dir(kit) / "libs.ref" / "sg13g2_stdcell" / "lib"
            / f"sg13g2_stdcell_{cor.stdcell}.lib")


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


CORNERS = {c.name: c for c in (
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
    except KeyError:
        raise KitError(f"unknown corner {name}") from None


# ---- pin table ---------------------------------------------------------------

@dataclass(frozen=True)
class Pin:
    cell:         str
    pin:          str
    pin_class:    str
    domain:       str            # pad or core
    stage:        str            # first stage output, below the cell instance
    stage_domain: str
    states:       tuple          # dicts of other signal pins held
    sample:       bool
    pad_load_ff:  float = 0.0
    extra:        dict = field(default_factory=dict, hash=False, compare=False)

    @property
    def key(self):
        return f"{self.cell}/{self.pin}"


def load_pins(path=None):
    path = Path(path or ROOT / "config" / "pins.toml")
    data = tomllib.loads(path.read_text())
    pins = []
    for row in data["pin"]:
        pins.append(Pin(cell=row["cell"], pin=row["pin"], pin_class=row["class"],
                        domain=row["domain"], stage=row["stage"],
                        stage_domain=row["stage_domain"],
                        states=tuple(row.get("states", [{}])),
                        sample=bool(row.get("sample", False)),
                        extra={k: v for k, v in row.items() if k not in
                               ("cell", "pin", "class", "domain", "stage",
                                "stage_domain", "states", "sample")}))
    return pins


def swing(domain, cor):
    if domain == "pad":
        return 0.0, cor.iovdd
    if domain == "core":
        return 0.0, cor.vdd
    raise KitError(f"unknown domain {domain}")


def state_label(state):
    if not state:
        return "none"
    return " ".join(f"{k}={v}" for k, v in sorted(state.items()))
