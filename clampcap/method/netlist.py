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
