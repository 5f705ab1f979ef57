"""KIRPA reader of ngspice binary raw files."""

# ngspice writes a text header and then, for a real transient, one row of
# float64 values per time point with time first. The reader checks the
# header, the point count and the byte count, so that a truncated or
# garbled file fails instead of giving short windows.

import re
from dataclasses import dataclass
from pathlib import Path

import numpy

HEADER_END = b"Binary:\n"


class RawError(Exception):
    """A raw file that is missing, truncated or garbled, or a window it does not cover."""


@dataclass(frozen=True)
class Raw:
    """Vectors of one plot by lower-case name, time first."""

    path: Path
    names: tuple
    data: numpy.ndarray

    def vector(self, name):
        """Return one vector by its name, case ignored."""
        key = name.lower()
        if key not in self.names:
            raise RawError(f"{self.path}: no vector {name!r}, the file has {', '.join(self.names)}")
        return self.data[:, self.names.index(key)]

    @property
    def time(self):
        return self.data[:, 0]


def header_fields(text, path):
    """Return the header's fields and its variable names."""
    fields, names = {}, []
    lines = text.splitlines()
    index = 0
    while index < len(lines):
        line = lines[index]
        if line.strip() == "Variables:":
            index += 1
            while index < len(lines) and lines[index].startswith(("\t", " ")):
                parts = lines[index].split()
                if len(parts) < 3 or not parts[0].isdigit() or int(parts[0]) != len(names):
                    raise RawError(f"{path}: garbled variable line {lines[index].strip()!r}")
                names.append(parts[1].lower())
                index += 1
            continue
        match = re.match(r"([A-Za-z. ]+):\s*(.*)$", line)
        if not match:
            raise RawError(f"{path}: garbled header line {line.strip()!r}")
        fields[match.group(1).strip()] = match.group(2).strip()
        index += 1
    return fields, names


def count(fields, key, path):
    """Return a whole-number header field."""
    value = fields.get(key)
    if value is None:
        raise RawError(f"{path}: the header has no {key!r} line")
    if not value.isdigit():
        raise RawError(f"{path}: garbled {key!r} value {value!r}")
    return int(value)


def read(path):
    """Read a binary raw file of one real plot."""
    path = Path(path)
    try:
        content = path.read_bytes()
    except OSError as error:
        raise RawError(f"{path}: cannot read: {error.strerror}") from None

    # Split the header from the values
    end = content.find(HEADER_END)
    if end < 0:
        raise RawError(f"{path}: no 'Binary:' line, so this is not a binary raw file")
    fields, names = header_fields(content[:end].decode("ascii", errors="replace"), path)
    if "complex" in fields.get("Flags", ""):
        raise RawError(f"{path}: complex plots are not read")
    variables = count(fields, "No. Variables", path)
    points = count(fields, "No. Points", path)
    if variables != len(names):
        raise RawError(f"{path}: the header lists {len(names)} variables but says {variables}")
    if not names or names[0] != "time":
        raise RawError(f"{path}: the first variable is not time")

    # Check the byte count before reading the rows
    body = content[end + len(HEADER_END):]
    wanted = points * variables * 8
    if len(body) < wanted:
        raise RawError(f"{path}: truncated, {len(body)} bytes of values where {points} points need {wanted}")
    if len(body) > wanted:
        raise RawError(f"{path}: {len(body) - wanted} bytes past the {points} points of the header")
    data = numpy.frombuffer(body, dtype="<f8").reshape(points, variables)
    if not numpy.all(numpy.isfinite(data)):
        raise RawError(f"{path}: holds values that are not finite")
    if points < 2 or numpy.any(numpy.diff(data[:, 0]) < 0):
        raise RawError(f"{path}: time does not run forward")
    return Raw(path, tuple(names), data)


def integral(time, values, start, end):
    """Integrate values over [start, end] by the trapezoid rule, interpolating at both ends."""
    if not time[0] <= start < end <= time[-1]:
        raise RawError(f"window {start:.6g} s to {end:.6g} s lies outside the run, {time[0]:.6g} s to {time[-1]:.6g} s")
    inside = (time > start) & (time < end)
    edges_time = numpy.array([start, end])
    edges_value = numpy.interp(edges_time, time, values)
    points_time = numpy.concatenate(([start], time[inside], [end]))
    points_value = numpy.concatenate(([edges_value[0]], values[inside], [edges_value[1]]))
    return float(numpy.trapezoid(points_value, points_time))
