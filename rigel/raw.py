# ==============================================================================
#  raw.py  Reader for ngspice raw files, binary and ASCII
# ==============================================================================

from pathlib import Path

import numpy as np


class RawError(ValueError):
    pass


def read(path):
    """The first plot of an ngspice raw file, as {vector name in lower case: array}."""
    data = Path(path).read_bytes()
    header = {}
    names = []
    position = 0

    # Header lines
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: the header ends before the data")
        line = data[position:end].decode("ascii", "replace").rstrip("\r")
        position = end + 1
        if line.startswith("Variables:"):
            count = _count(header, "No. Variables", path)
            for _ in range(count):
                end = data.find(b"\n", position)
                if end < 0:
                    raise RawError(f"{path}: the variable list is cut short")
                words = data[position:end].decode("ascii", "replace").split()
                position = end + 1
                if len(words) < 3:
                    raise RawError(f"{path}: unreadable variable line {words}")
                names.append(words[1].lower())
            continue
        if line.startswith(("Binary:", "Values:")):
            kind = line[:-1]
            break
        key, colon, value = line.partition(":")
        if colon:
            header[key.strip()] = value.strip()

    flags = header.get("Flags", "").lower().split()
    complex_data = "complex" in flags
    count = _count(header, "No. Variables", path)
    points = _count(header, "No. Points", path)
    if len(names) != count:
        raise RawError(f"{path}: {len(names)} variables listed, {count} declared")

    if kind == "Binary":
        width = count * (2 if complex_data else 1)
        if len(data) - position < points * width * 8:
            raise RawError(f"{path}: {(len(data) - position) // 8} numbers where {points * width} were declared")
        values = np.frombuffer(data, dtype="<f8", count=points * width, offset=position)
        table = values.reshape(points, width)
        if complex_data:
            table = table[:, 0::2] + 1j * table[:, 1::2]
    else:
        table = _ascii_values(data[position:].decode("ascii", "replace"), count, points, complex_data, path)

    vectors = {name: table[:, index].copy() for index, name in enumerate(names)}
    if points < 2 or not np.all(np.isfinite(table)):
        raise RawError(f"{path}: {points} points, or values that are not finite")
    return vectors


def _count(header, key, path):
    try:
        return int(header[key])
    except (KeyError, ValueError):
        raise RawError(f"{path}: no readable '{key}' line") from None


def _ascii_values(text, count, points, complex_data, path):
    words = text.split()
    table = np.zeros((points, count), dtype=complex if complex_data else float)
    position = 0
    try:
        for point in range(points):
            if int(words[position]) != point:
                raise RawError(f"{path}: point {point} is out of order")
            position += 1
            for index in range(count):
                word = words[position]
                position += 1
                if complex_data:
                    real, imaginary = word.split(",")
                    table[point, index] = complex(float(real), float(imaginary))
                else:
                    table[point, index] = float(word)
    except (IndexError, ValueError) as error:
        raise RawError(f"{path}: the values are cut short or unreadable ({error})") from None
    return table
