"""Reader for ngspice binary raw files."""

import re

import numpy as np


class RawError(ValueError):
    pass


def _read_plot(data, pos):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", pos)
        if end < 0:
            raise RawError("raw file ends inside a header")
        line = data[pos:end].decode("ascii", errors="replace")
        pos = end + 1
        if line.startswith("Binary:"):
            break
        if line.startswith("Values:"):
            raise RawError("ASCII raw files are not read; write with 'set filetype=binary'")
        if line.startswith("Variables:"):
            count = int(header.get("no. variables", "0"))
            if count <= 0:
                raise RawError("raw header gives no variable count")
            for _ in range(count):
                end = data.find(b"\n", pos)
                fields = data[pos:end].decode("ascii").split()
                pos = end + 1
                if len(fields) < 3:
                    raise RawError("garbled variable line in raw header")
                names.append(fields[1].lower())
            continue
        key, _, value = line.partition(":")
        header[key.strip().lower()] = value.strip()
    try:
        points = int(header["no. points"])
    except (KeyError, ValueError) as exc:
        raise RawError("raw header gives no point count") from exc
    complex_data = "complex" in header.get("flags", "")
    width = 2 if complex_data else 1
    count = len(names) * points * width
    if pos + 8 * count > len(data):
        raise RawError("raw file is shorter than its header says")
    values = np.frombuffer(data, dtype="<f8", count=count, offset=pos)
    pos += 8 * count
    values = values.reshape(points, len(names) * width)
    if complex_data:
        values = values[:, 0::2] + 1j * values[:, 1::2]
    plot = {name: values[:, i] for i, name in enumerate(names)}
    return header.get("plotname", ""), plot, pos


def read_raw(path):
    """Return a list of (plot name, {vector: array}) from a binary raw file."""
    with open(path, "rb") as handle:
        data = handle.read()
    if not data.startswith(b"Title:"):
        raise RawError(f"{path} is not an ngspice raw file")
    plots = []
    pos = 0
    while pos < len(data) and data.startswith(b"Title:", pos):
        name, plot, pos = _read_plot(data, pos)
        plots.append((name, plot))
    if not plots:
        raise RawError(f"{path} holds no plot")
    return plots


def vector(plot, name):
    key = name.lower()
    # ngspice writes saved device currents as i(@device[i])
    if key not in plot and key.startswith("@") and f"i({key})" in plot:
        key = f"i({key})"
    if key not in plot:
        raise RawError(f"vector {name} is missing from the raw file")
    return plot[key]


def core_vector(plot, name):
    """A vector inside the core, by the extracted core's flat name or else its schematic path.

    The flat name comes first: ngspice writes a saved device that does not exist
    as zeros, so a schematic path may be present and empty of meaning.
    """
    flat = re.sub(r"(xdut\.xcore\.x(?:cell\d|driver))\.", r"\1_", name)
    if flat != name:
        try:
            return vector(plot, flat)
        except RawError:
            pass
    return vector(plot, name)
