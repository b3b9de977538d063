# ------------------------------------------------------------------------------
# rawfile.py                 ngspice raw file reader
# ------------------------------------------------------------------------------

import re
from dataclasses import dataclass, field
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


# ---- plot --------------------------------------------------------------------

@dataclass
class Plot:
    title:     str
    date:      str
    plotname:  str
    flags:     str
    variables: list[str]
    vectors:   dict[str, np.ndarray]
    points:    int
    path:      Path | None = field(default=None, repr=False)

    @property
    def is_complex(self):
        return "complex" in self.flags.split()

    @property
    def scale(self):
        return self.vectors[self.variables[0]]

    def __contains__(self, name):
        return name.lower() in self.vectors

    def __getitem__(self, name):
        key = name.lower()
        if key not in self.vectors:
            raise KeyError(f"{self.path}: plot '{self.plotname}' has no vector "
                           f"'{name}'; present: {', '.join(self.variables)}")
        return self.vectors[key]


# ---- header ------------------------------------------------------------------

SINGLE_KEYS   = ("title", "date", "plotname", "flags", "no. variables",
                 "no. points", "dimensions")
REPEAT_KEYS   = ("command", "option")
KNOWN_FLAGS   = {"real", "complex", "padded", "unpadded"}
PLOT_START    = re.compile(rb"(?:title|date|command|plotname):", re.IGNORECASE)
VALUES_END    = re.compile(rb"^(?:title|date|command|plotname):",
                           re.IGNORECASE | re.MULTILINE)


def _count(fields, key, path, number):
    text = fields.get(key)
    if text is None:
        raise RawFileError(f"{path}: plot {number} has no '{key}' header line")
    try:
        value = int(text)
    except ValueError:
        raise RawFileError(f"{path}: plot {number} header '{key}: {text}' "
                           "is not a whole number") from None
    if value < 1:
        raise RawFileError(f"{path}: plot {number} header '{key}: {text}' "
                           "must be at least 1")
    return value


def _read_header(data, position, path, number):
    """Header lines from position; returns fields, variable lines, end."""
    fields    = {}
    variables = None
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: plot {number} header ends before its "
                               "'Binary:' or 'Values:' line (file cut short)")
        try:
            line = data[position:end].decode("ascii").rstrip("\r")
        except UnicodeDecodeError:
            raise RawFileError(f"{path}: plot {number} has a non-ASCII header "
                               f"line at byte {position}") from None
        position = end + 1
        key, colon, rest = line.partition(":")
        key = key.strip().lower()
        if key in ("binary", "values") and colon:
            fields["format"] = key
            return fields, variables, position
        if variables is not None and (line[:1].isspace() or not colon):
            variables.append(line)
        elif key == "variables" and colon:
            variables = [rest] if rest.strip() else []
        elif key in SINGLE_KEYS and colon:
            if key in fields:
                raise RawFileError(f"{path}: plot {number} repeats header "
                                   f"line '{line}'")
            fields[key] = rest.strip()
        elif key in REPEAT_KEYS and colon:
            continue
        elif line.strip():
            raise RawFileError(f"{path}: plot {number} has an unexpected "
                               f"header line '{line}'")


def _parse_variables(lines, count, flags, path, number):
    if lines is None:
        raise RawFileError(f"{path}: plot {number} has no 'Variables:' line")
    lines = [line for line in lines if line.strip()]
    if len(lines) != count:
        raise RawFileError(f"{path}: plot {number} lists {len(lines)} "
                           f"variables, header 'No. Variables' says {count}")
    names = []
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) < 3 or words[0] != str(index):
            raise RawFileError(f"{path}: plot {number} variable line "
                               f"'{line.strip()}' is not '{index} name type'")
        own_length = any(word.startswith("dims=") for word in words[3:])
        if "unpadded" in flags and own_length:
            raise RawFileError(f"{path}: plot {number} variable '{words[1]}' "
                               "has its own length in an unpadded plot, "
                               "which this reader does not support")
        name = words[1].lower()
        # an operating point plot repeats its scale when that vector is saved
        if index == 1 and names and name == names[0]:
            names.append(name)
            continue
        if name in names:
            raise RawFileError(f"{path}: plot {number} lists variable "
                               f"'{name}' twice")
        names.append(name)
    return names


def _parse_flags(text, path, number):
    words = text.lower().split()
    unknown = [word for word in words if word not in KNOWN_FLAGS]
    if unknown or ("real" in words) == ("complex" in words):
        raise RawFileError(f"{path}: plot {number} header 'Flags: {text}' "
                           "must be 'real' or 'complex', optionally padded "
                           "or unpadded")
    return " ".join(words)


# ---- binary data -------------------------------------------------------------

def _read_binary(data, position, points, names, is_complex, path, number):
    count = len(names)
    dtype = np.dtype("<c16" if is_complex else "<f8")
    size  = points * count * dtype.itemsize
    chunk = data[position:position + size]
    if len(chunk) < size:
        raise RawFileError(f"{path}: plot {number} is truncated: "
                           f"{len(chunk)} bytes of binary data, header needs "
                           f"{size} ({points} points x {count} variables)")
    table = np.frombuffer(chunk, dtype=dtype).reshape(points, count)
    return table, position + size


# ---- ASCII data --------------------------------------------------------------

def _is_number(token, is_complex):
    parts = token.split(b",")
    if len(parts) != (2 if is_complex else 1):
        return False
    try:
        for part in parts:
            float(part)
    except ValueError:
        return False
    return True


def _bad_value(tokens, names, is_complex, path, number):
    kind = "complex 're,im' number" if is_complex else "number"
    for index, token in enumerate(tokens):
        point, column = divmod(index, len(names) + 1)
        if column and not _is_number(token, is_complex):
            text = token.decode("ascii", "replace")
            raise RawFileError(f"{path}: plot {number} point {point} of "
                               f"'{names[column - 1]}': '{text}' is not a "
                               f"{kind}")
    raise RawFileError(f"{path}: plot {number} has a value that is not a "
                       f"{kind}")


def _read_ascii(data, position, points, names, is_complex, path, number):
    count = len(names)
    match = VALUES_END.search(data, position)
    end   = match.start() if match else len(data)
    text  = data[position:end]
    if not text.endswith(b"\n"):
        raise RawFileError(f"{path}: plot {number} is truncated: its last "
                           "value line has no line end")
    tokens   = text.split()
    width    = count + 1
    expected = points * width
    if len(tokens) != expected:
        state = "is truncated" if len(tokens) < expected else "has extra data"
        raise RawFileError(f"{path}: plot {number} {state}: {len(tokens)} "
                           f"ASCII fields, header needs {expected} "
                           f"({points} points x (index + {count} variables))")
    table = np.array(tokens).reshape(points, width)
    try:
        indices = table[:, 0].astype(np.int64)
    except ValueError:
        indices = None
    if indices is None or not np.array_equal(indices, np.arange(points)):
        raise RawFileError(f"{path}: plot {number} ASCII point indices do not "
                           f"run 0 to {points - 1}")
    values = table[:, 1:]
    try:
        if is_complex:
            parts = np.char.partition(values, b",")
            if not np.all(parts[..., 1] == b","):
                raise ValueError
            real = parts[..., 0].astype(np.float64)
            imag = parts[..., 2].astype(np.float64)
            table = real + 1j * imag
        else:
            table = values.astype(np.float64)
    except ValueError:
        _bad_value(tokens, names, is_complex, path, number)
    return table, end


# ---- reading -----------------------------------------------------------------

def _read_plot(data, position, path, number):
    fields, lines, position = _read_header(data, position, path, number)
    if "plotname" not in fields:
        raise RawFileError(f"{path}: plot {number} has no 'Plotname' line")
    if "flags" not in fields:
        raise RawFileError(f"{path}: plot {number} has no 'Flags' line")
    flags      = _parse_flags(fields["flags"], path, number)
    count      = _count(fields, "no. variables", path, number)
    points     = _count(fields, "no. points", path, number)
    names      = _parse_variables(lines, count, flags, path, number)
    is_complex = "complex" in flags.split()
    reader     = _read_binary if fields["format"] == "binary" else _read_ascii
    table, position = reader(data, position, points, names, is_complex,
                             path, number)

    vectors = {name: np.array(table[:, column])
               for column, name in enumerate(names)}
    scale = vectors[names[0]]
    if is_complex and not np.any(scale.imag):
        vectors[names[0]] = scale.real.copy()
    plot = Plot(title=fields.get("title", ""), date=fields.get("date", ""),
                plotname=fields["plotname"], flags=flags, variables=names,
                vectors=vectors, points=points, path=path)
    return plot, position


def read_raw(path) -> list[Plot]:
    """Every plot of an ngspice raw file, in file order.

    ngspice 45 writes each plot header as ASCII lines (Title, Date, Command,
    Plotname, Flags, No. Variables, No. Points, Variables and one line a
    variable), closed by "Binary:" or "Values:". Binary data are little-endian
    float64, point-major, a complex value as two float64. ASCII data give each
    point as its index then one value a line, a complex value as "re,im". A
    plot holding any complex vector is written complex throughout, its scale
    (time or frequency) too with a zero imaginary part; such a scale is
    returned real. Dimensions lines are ignored, as the data stay point-major.
    """
    path = Path(path)
    try:
        data = path.read_bytes()
    except FileNotFoundError:
        raise RawFileError(f"{path}: raw file not found") from None
    except OSError as error:
        raise RawFileError(f"{path}: raw file cannot be read "
                           f"({error.strerror})") from None
    if not data.strip():
        raise RawFileError(f"{path}: raw file is empty")

    plots    = []
    position = 0
    while position < len(data):
        if plots and not PLOT_START.match(data, position):
            raise RawFileError(f"{path}: {len(data) - position} bytes after "
                               f"plot {len(plots)} do not start a plot header")
        plot, position = _read_plot(data, position, path, len(plots) + 1)
        plots.append(plot)
    return plots


def read_plot(path, plotname_prefix=None) -> Plot:
    """The one plot of a raw file, or the one whose name has the prefix."""
    plots = read_raw(path)
    names = ", ".join(plot.plotname for plot in plots)
    if plotname_prefix is None:
        if len(plots) != 1:
            raise RawFileError(f"{path}: raw file has {len(plots)} plots "
                               f"where one was expected: {names}")
        return plots[0]
    prefix  = plotname_prefix.lower()
    matches = [p for p in plots if p.plotname.lower().startswith(prefix)]
    if len(matches) != 1:
        raise RawFileError(f"{path}: raw file has {len(matches)} plots whose "
                           f"name starts with '{plotname_prefix}': {names}")
    return matches[0]
