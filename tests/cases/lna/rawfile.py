import math
from dataclasses import dataclass


class RawError(Exception):
    pass


@dataclass
class Plot:
    title: str
    name: str
    names: list  # vector names in file order; ngspice may repeat a name
    values: list  # values[vector][point]

    def index(self, name):
        found = [k for k, n in enumerate(self.names) if n == name]
        if len(found) != 1:
            raise RawError(f"vector {name}: found {len(found)} times, expected once")
        return found[0]

    def vector(self, name):
        return self.values[self.index(name)]

    @property
    def points(self):
        return len(self.values[0]) if self.values else 0


def _number(text, path, line_number):
    try:
        value = float(text)
    except ValueError:
        raise RawError(f"{path}:{line_number}: not a number: {text!r}") from None
    if not math.isfinite(value):
        raise RawError(f"{path}:{line_number}: not a finite number: {text!r}")
    return value


def _header_count(lines, key, path):
    for number, line in enumerate(lines, 1):
        if line.startswith(key):
            text = line[len(key):].strip()
            if not text.isdigit() or int(text) == 0:
                raise RawError(f"{path}:{number}: bad count in {line!r}")
            return int(text)
    raise RawError(f"{path}: no '{key}' line")


def read_ascii_raw(path):
    """One real plot of an ngspice ascii raw file."""
    try:
        with open(path, encoding="ascii") as handle:
            lines = handle.read().splitlines()
    except (OSError, UnicodeDecodeError) as error:
        raise RawError(f"{path}: cannot read: {error}") from None

    if "Values:" not in lines or "Variables:" not in lines:
        raise RawError(f"{path}: not an ascii raw file (no Variables: or Values: line)")
    values_at = lines.index("Values:")
    variables_at = lines.index("Variables:")
    header = lines[:variables_at]
    if lines.count("Values:") != 1:
        raise RawError(f"{path}: more than one plot")

    title = next((l[len("Title:"):].strip() for l in header if l.startswith("Title:")), "")
    plotname = next((l[len("Plotname:"):].strip() for l in header if l.startswith("Plotname:")), "")
    flags = next((l[len("Flags:"):].strip() for l in header if l.startswith("Flags:")), None)
    if flags is None or flags.split()[0] != "real":
        raise RawError(f"{path}: only real plots are read (Flags: {flags})")
    count = _header_count(header, "No. Variables:", path)
    points = _header_count(header, "No. Points:", path)

    # VARIABLES
    names = []
    for offset in range(count):
        number = variables_at + 2 + offset
        line = lines[variables_at + 1 + offset] if variables_at + 1 + offset < values_at else ""
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(offset):
            raise RawError(f"{path}:{number}: expected variable {offset}")
        names.append(fields[1])
    if variables_at + 1 + count != values_at:
        raise RawError(f"{path}:{variables_at + count + 2}: {count} variables declared, more listed")

    # VALUES
    tokens = []
    for number, line in enumerate(lines[values_at + 1:], values_at + 2):
        for token in line.split():
            tokens.append((token, number))
    if len(tokens) != points * (count + 1):
        raise RawError(
            f"{path}: {len(tokens)} value fields, expected {points} points of "
            f"{count} values and an index"
        )
    values = [[0.0] * points for _ in range(count)]
    position = 0
    for point in range(points):
        token, number = tokens[position]
        if token != str(point):
            raise RawError(f"{path}:{number}: expected point index {point}, found {token!r}")
        position += 1
        for vector in range(count):
            token, number = tokens[position]
            values[vector][point] = _number(token, path, number)
            position += 1
    return Plot(title=title, name=plotname, names=names, values=values)
