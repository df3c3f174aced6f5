"""Reader for ngspice raw files, binary and ASCII, with one or more plots.

spicelib 1.6.4 is not used here. On ngspice 45 output it drops a truncated
trailing plot without an error, and its get_axis() fails on a complex AC plot
until a trace of that plot has been loaded.
"""

from dataclasses import dataclass
from pathlib import Path

import numpy as np


@dataclass
class Plot:
    name: str
    flags: tuple[str, ...]
    vectors: dict[str, np.ndarray]


def read_raw(path) -> list[Plot]:
    path = Path(path)
    if not path.is_file():
        raise FileNotFoundError(f"{path}: no such raw file")
    data = path.read_bytes()

    plots = []
    position = 0
    while True:
        while position < len(data) and data[position:position + 1].isspace():
            position += 1
        if position == len(data):
            break
        try:
            plot, position = _read_plot(data, position)
        except ValueError as error:
            raise ValueError(f"{path}: {error}") from None
        plots.append(plot)

    if not plots:
        raise ValueError(f"{path}: empty raw file")
    return plots


def find_plot(plots: list[Plot], names) -> Plot:
    """First plot that holds every vector in names."""
    for plot in plots:
        if all(name in plot.vectors for name in names):
            return plot
    held = "; ".join(f"{plot.name}: {', '.join(plot.vectors)}" for plot in plots)
    raise ValueError(f"no plot holds {', '.join(names)} (found {held})")


def _read_plot(data: bytes, position: int) -> tuple[Plot, int]:
    header = {}
    names = []
    line, position = _line(data, position)
    if not line.startswith("Title:"):
        raise ValueError("not an ngspice raw file (no Title line)")

    # header
    while True:
        line, position = _line(data, position)
        key, colon, value = line.partition(":")
        key = key.strip()
        if not colon:
            raise ValueError(f"unexpected header line {line!r}")
        if key in ("Binary", "Values"):
            body = key
            break
        if key == "Variables":
            names, position = _read_variables(data, position, header)
        else:
            header[key] = value.strip()

    for key in ("Plotname", "Flags", "No. Variables", "No. Points"):
        if key not in header:
            raise ValueError(f"header has no {key!r} line")
    if not names:
        raise ValueError("header has no variables")
    points = _count(header, "No. Points")
    if points == 0:
        raise ValueError(f"plot {header['Plotname']!r} has zero points")

    flags = tuple(header["Flags"].lower().split())
    is_complex = "complex" in flags
    if not is_complex and "real" not in flags:
        raise ValueError(f"unknown flags {header['Flags']!r}")

    if body == "Binary":
        table, position = _binary_body(data, position, points, len(names), is_complex)
    else:
        table, position = _ascii_body(data, position, points, len(names), is_complex)

    vectors = {name: table[:, column].copy() for column, name in enumerate(names)}
    return Plot(header["Plotname"], flags, vectors), position


def _read_variables(data, position, header):
    count = _count(header, "No. Variables")
    if count == 0:
        raise ValueError("zero variables")
    names = []
    for index in range(count):
        line, position = _line(data, position)
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(index):
            raise ValueError(f"bad variable line {line!r}")
        if fields[1] in names:
            raise ValueError(f"variable {fields[1]!r} appears twice")
        names.append(fields[1])
    return names, position


def _count(header, key):
    try:
        value = int(header[key])
    except (KeyError, ValueError):
        raise ValueError(f"bad or missing {key!r} line") from None
    if value < 0:
        raise ValueError(f"negative {key!r}")
    return value


def _line(data, position):
    if position >= len(data):
        raise ValueError("file ends early")
    end = data.find(b"\n", position)
    if end < 0:
        end = len(data)
    return data[position:end].decode("latin-1").rstrip("\r"), end + 1


def _binary_body(data, position, points, variables, is_complex):
    width = 2 if is_complex else 1
    count = points * variables * width
    if len(data) - position < 8 * count:
        raise ValueError(f"binary data truncated ({len(data) - position} bytes of {8 * count})")
    values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
    position += 8 * count
    if is_complex:
        table = values[0::2] + 1j * values[1::2]
    else:
        table = values.copy()
    return table.reshape(points, variables), position


def _ascii_body(data, position, points, variables, is_complex):
    table = np.empty((points, variables), dtype=complex if is_complex else float)
    for point in range(points):
        for column in range(variables):
            line = ""
            while not line.strip():
                if position >= len(data):
                    raise ValueError(f"ASCII data truncated at point {point}")
                line, position = _line(data, position)
            fields = line.split()
            if column == 0:
                if len(fields) != 2 or fields[0] != str(point):
                    raise ValueError(f"bad ASCII data line {line!r}")
                text = fields[1]
            else:
                if len(fields) != 1:
                    raise ValueError(f"bad ASCII data line {line!r}")
                text = fields[0]
            table[point, column] = _number(text, is_complex)
    return table, position


def _number(text, is_complex):
    try:
        if is_complex:
            real, imaginary = text.split(",")
            return complex(float(real), float(imaginary))
        return float(text)
    except ValueError:
        raise ValueError(f"bad number {text!r}") from None
