import re
from dataclasses import dataclass

import numpy as np


class RawError(Exception):
    pass


@dataclass
class Plot:
    name: str
    vectors: dict

    def __getitem__(self, name):
        try:
            return self.vectors[name.lower()]
        except KeyError:
            raise RawError(f"plot '{self.name}' has no vector {name}") from None


def read(path):
    """every plot of an ngspice binary raw file, in the order written"""
    try:
        data = open(path, "rb").read()
    except OSError as error:
        raise RawError(f"{path}: {error.strerror}") from None
    plots = []
    position = 0
    while position < len(data):
        plot, position = _plot(data, position, path)
        plots.append(plot)
    if not plots:
        raise RawError(f"{path}: no plots")
    return plots


# ngspice wraps saved device parameters as i(@m...) in some plots and not in others
def _name(text):
    text = text.lower()
    inner = re.fullmatch(r"[iv]\((@.*)\)", text)
    return inner.group(1) if inner else text


def _plot(data, position, path):
    header = {}
    names = []
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header cut off at byte {position}")
        line = data[position:end].decode("ascii", "replace")
        position = end + 1
        if line.startswith("Binary:"):
            break
        if line.startswith("Values:"):
            raise RawError(f"{path}: ascii raw files are not read")
        if line.startswith("\t"):
            fields = line.split()
            if len(fields) < 3:
                raise RawError(f"{path}: garbled variable line '{line}'")
            names.append(_name(fields[1]))
            continue
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        flags = header["Flags"].split()
        name = header["Plotname"]
    except (KeyError, ValueError):
        raise RawError(f"{path}: incomplete plot header {sorted(header)}") from None
    if len(names) != count:
        raise RawError(f"{path}: plot '{name}' lists {len(names)} of {count} variables")
    width = 2 if "complex" in flags else 1
    size = points * count * width * 8
    if position + size > len(data):
        raise RawError(f"{path}: plot '{name}' is cut off after {len(data) - position} of {size} bytes")
    values = np.frombuffer(data, dtype="<f8", count=points * count * width, offset=position)
    values = values.reshape(points, count, width)
    if width == 2:
        values = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        values = values[:, :, 0]
    vectors = {vector: values[:, index].copy() for index, vector in enumerate(names)}
    return Plot(name, vectors), position + size
