"""ngspice raw file reader"""

from pathlib import Path

import numpy as np


class RawFileError(Exception):
    """A raw file that is missing, cut short or not in ngspice's format."""


def read_raw(path):
    """Return the plots of an ngspice raw file, each a dict of name -> array."""
    path = Path(path)
    if not path.is_file():
        raise RawFileError(f"{path}: no such raw file")
    data = path.read_bytes()
    if not data:
        raise RawFileError(f"{path}: empty raw file")

    plots = []
    position = 0
    while position < len(data):
        plot, position = _read_plot(path, data, position)
        plots.append(plot)
        while position < len(data) and data[position:position + 1] in (b"\n", b"\r", b" "):
            position += 1
    return plots


def read_signals(path, names):
    """Return the named vectors of the last plot of a raw file."""
    plot = read_raw(path)[-1]
    missing = [name for name in names if name.lower() not in plot]
    if missing:
        raise RawFileError(f"{path}: no vector {', '.join(missing)} (has {', '.join(plot)})")
    return {name: plot[name.lower()] for name in names}


def _read_plot(path, data, position):
    header = {}
    variables = []

    # Header lines up to the data marker
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawFileError(f"{path}: header ends before its data")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = _count(path, header, "no. variables")
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawFileError(f"{path}: variable list cut short")
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 3:
                    raise RawFileError(f"{path}: garbled variable line {fields}")
                variables.append(fields[1].lower())
            continue
        if line.startswith("Binary:") or line.startswith("Values:"):
            binary = line.startswith("Binary:")
            break
        if ":" not in line:
            raise RawFileError(f"{path}: garbled header line {line!r}")
        key, value = line.split(":", 1)
        header[key.strip().lower()] = value.strip()

    count = _count(path, header, "no. variables")
    points = _count(path, header, "no. points")
    if len(variables) != count:
        raise RawFileError(f"{path}: {len(variables)} variables listed, header says {count}")
    complex_values = "complex" in header.get("flags", "").lower()

    # Data block
    if binary:
        width = 16 if complex_values else 8
        size = points * count * width
        block = data[position:position + size]
        if len(block) != size:
            raise RawFileError(f"{path}: data cut short ({len(block)} of {size} bytes)")
        values = np.frombuffer(block, dtype="<f8")
        if complex_values:
            values = values[0::2] + 1j * values[1::2]
        table = values.reshape(points, count)
        position += size
    else:
        table, position = _read_ascii(path, data, position, points, count, complex_values)

    if not np.all(np.isfinite(table)):
        raise RawFileError(f"{path}: data holds values that are not finite")
    plot = {name: table[:, index] for index, name in enumerate(variables)}
    if not complex_values:
        plot = {name: np.real(vector) for name, vector in plot.items()}
    return plot, position


def _read_ascii(path, data, position, points, count, complex_values):
    dtype = complex if complex_values else float
    table = np.zeros((points, count), dtype=dtype)
    for point in range(points):
        for variable in range(count):
            line, position = _next_line(path, data, position, point)
            fields = line.split()
            if len(fields) != (2 if variable == 0 else 1):
                raise RawFileError(f"{path}: garbled value line {line!r}")
            try:
                if complex_values:
                    real, imaginary = fields[-1].split(",")
                    table[point, variable] = complex(float(real), float(imaginary))
                else:
                    table[point, variable] = float(fields[-1])
            except ValueError as error:
                raise RawFileError(f"{path}: garbled value {fields[-1]!r}") from error
    return table, position


def _next_line(path, data, position, point):
    while True:
        if position >= len(data):
            raise RawFileError(f"{path}: values cut short at point {point}")
        end = data.find(b"\n", position)
        end = len(data) if end < 0 else end
        line = data[position:end].decode("latin-1").strip()
        position = end + 1
        if line:
            return line, position


def _count(path, header, key):
    try:
        return int(header[key])
    except (KeyError, ValueError) as error:
        raise RawFileError(f"{path}: header has no valid '{key}'") from error
