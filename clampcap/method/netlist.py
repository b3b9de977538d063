# ------------------------------------------------------------------------------
# netlist.py                 one reader for SPICE netlists and cards
# ------------------------------------------------------------------------------

import re
from pathlib import Path


class NetlistError(RuntimeError):
    pass


# ---- lines and blocks --------------------------------------------------------

def logical_lines(text):
    """Lines with continuations joined, comments and blank lines dropped."""
    lines = []
    for raw in text.splitlines():
        line = raw.split(";")[0].rstrip()
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())
    return lines


def subckts(text):
    """Subcircuit name -> dict(ports, lines)."""
    blocks, current = {}, None
    for line in logical_lines(text):
        words = line.split()
        if words[0].lower() == ".subckt":
            if len(words) < 2:
                raise NetlistError(f"subcircuit line without a name: {line}")
            current = words[1]
            blocks[current] = dict(ports=[w for w in words[2:] if "=" not in w],
                                   lines=[])
        elif words[0].lower() == ".ends":
            current = None
        elif current is not None:
            blocks[current]["lines"].append(line)
    return blocks


def read(path):
    """Subcircuits of a netlist file."""
    path = Path(path)
    if not path.is_file():
        raise NetlistError(f"netlist {path} not found")
    return subckts(path.read_text(errors="replace"))


def subckt_ports(path, cell):
    blocks = read(path)
    if cell not in blocks:
        raise NetlistError(f"{cell} has no subcircuit in {path}")
    return list(blocks[cell]["ports"])


# ---- instances and cards -----------------------------------------------------

def instance(line):
    """Nets and subcircuit of an X line: X name nets... subckt params..."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    plain = [w for w in words[1:] if "=" not in w]
    if len(plain) < 2:
        raise NetlistError(f"instance line without nets or subcircuit: {line}")
    return plain[:-1], plain[-1]


def instance_model(line):
    """Model of a D line: D name anode cathode model params..."""
    words = re.sub(r"\s*=\s*", "=", line).split()
    if len(words) < 4:
        raise NetlistError(f"diode line without a model: {line}")
    return words[3].lower()


def model_cards(text):
    """Model name -> dict(kind, values) with numbers as floats."""
    cards = {}
    for line in logical_lines(text):
        match = re.match(r"\.model\s+(\S+)\s+(\w+)\s*\(?(.*?)\)?\s*$", line, re.I)
        if match:
            body = re.sub(r"\s*=\s*", "=", match.group(3))
            values = {}
            for key, value in re.findall(r"(\w+)=(\S+)", body):
                try:
                    values[key.lower()] = float(value)
                except ValueError:
                    values[key.lower()] = value
            cards[match.group(1).lower()] = dict(kind=match.group(2).lower(),
                                                 values=values)
    return cards


# ---- devices gated by a net --------------------------------------------------

MOS_MODEL = re.compile(r"^sg13_(lv|hv)_([np])mos$", re.I)


def stage_outputs(blocks, cell, net, top="xcell", exclude=()):
    """Outputs of every CMOS stage whose input is net, flat as ngspice names them.

    A stage output is a channel net of a MOS whose gate is net that joins the
    channel of an NMOS and of a PMOS; a stack node between two devices of one
    type is not one. blocks are the subcircuits of a netlist; net is a port
    of cell. A MOS is an X line of a kit MOS model, drain, gate, source and
    bulk in that order; an instance of a subcircuit that the netlist does
    not hold (the kit's resistors and diodes) is no MOS and is passed over.
    Nets of cell's ports keep their port names; inner nets are named by the
    instance path below top. Names are matched and returned in lower case.
    Returns the outputs sorted, without net itself and the nets of exclude.
    """
    # SPICE names are not case-sensitive; ngspice prints them in lower case
    blocks = {name.lower(): dict(ports=[port.lower() for port in block["ports"]],
                                 lines=block["lines"])
              for name, block in blocks.items()}
    cell, net = cell.lower(), net.lower()
    if cell not in blocks:
        raise NetlistError(f"{cell} has no subcircuit")
    if net not in blocks[cell]["ports"]:
        raise NetlistError(f"{net} is not a port of {cell}")
    gated, channels = set(), {"n": set(), "p": set()}

    def walk(name, named, prefix, depth):
        if depth > len(blocks):
            raise NetlistError(f"subcircuit {name} instantiates itself")
        for line in blocks[name]["lines"]:
            if not line[:1].lower() == "x":
                continue
            nets, model = instance(line.lower())
            flat = [named.get(n, f"{prefix}{n}") for n in nets]
            match = MOS_MODEL.match(model)
            if match:
                if len(flat) != 4:
                    raise NetlistError(f"MOS line without four nets: {line}")
                channels[match.group(2).lower()].update((flat[0], flat[2]))
                if flat[1] == net:
                    gated.update((flat[0], flat[2]))
            elif model in blocks:
                ports = blocks[model]["ports"]
                if len(ports) != len(flat):
                    raise NetlistError(f"instance of {model} with {len(flat)} nets for "
                                       f"{len(ports)} ports: {line}")
                child = dict(zip(ports, flat))
                walk(model, child, f"{prefix}{line.split()[0].lower()}.", depth + 1)

    walk(cell, {port: port for port in blocks[cell]["ports"]}, f"{top}.", 0)
    dropped = {net} | {name.lower() for name in exclude}
    return sorted((gated & channels["n"] & channels["p"]) - dropped)
