"""ngspice raw file reader."""

import numpy as np


class RawError(ValueError):
    """A raw file that cannot be read."""


def read_raw(path):
    """Return {vector name: numpy array} of the first plot in an ngspice raw file.

    Both binary and ASCII raw files are read; complex plots give complex arrays.
    Names are lower case, as ngspice writes them.
    """
    with open(path, "rb") as handle:
        data = handle.read()
    if not data:
        raise RawError(f"{path}: empty raw file")

    # Read the header
    header = {}
    names = []
    position = 0
    while True:
        end = data.find(b"\n", position)
        if end < 0:
            raise RawError(f"{path}: header ends early")
        line = data[position:end].decode("latin-1").rstrip("\r")
        position = end + 1
        key, _, value = line.partition(":")
        key = key.strip().lower()
        if key == "variables":
            count = int(header.get("no. variables", "0"))
            for _ in range(count):
                end = data.find(b"\n", position)
                fields = data[position:end].decode("latin-1").split()
                position = end + 1
                if len(fields) < 2:
                    raise RawError(f"{path}: garbled variable line")
                names.append(fields[1].lower())
            continue
        if key in ("binary", "values"):
            kind = key
            break
        header[key] = value.strip()

    # Check the sizes
    try:
        count = int(header["no. variables"])
        points = int(header["no. points"])
    except (KeyError, ValueError) as error:
        raise RawError(f"{path}: no variable or point count") from error
    if count != len(names) or count == 0:
        raise RawError(f"{path}: variable list does not match its count")
    is_complex = "complex" in header.get("flags", "").lower()
    width = 2 if is_complex else 1

    # Read the values
    if kind == "binary":
        values = np.frombuffer(data, dtype="<f8", offset=position)
        if values.size < points * count * width:
            raise RawError(f"{path}: {values.size} values, expected {points * count * width}")
        values = values[: points * count * width].reshape(points, count, width)
    else:
        tokens = data[position:].decode("latin-1").replace(",", " ").split()
        rows = []
        index = 0
        for _ in range(points):
            index += 1
            row = []
            for _ in range(count):
                row.append([float(tokens[index + k]) for k in range(width)])
                index += width
            rows.append(row)
        values = np.array(rows, dtype=float).reshape(points, count, width)

    # Reject a sample that is not a number
    # A NaN slips through every max and min that a figure takes, so one bad point
    # could hide the worst device or drop a whole case.
    finite = np.isfinite(values).all(axis=2)
    if not finite.all():
        point, column = (int(i[0]) for i in np.nonzero(~finite))
        raise RawError(f"{path}: {names[column]} is not finite at point {point} of {points}")

    if is_complex:
        table = values[:, :, 0] + 1j * values[:, :, 1]
    else:
        table = values[:, :, 0]
    return {name: table[:, i] for i, name in enumerate(names)}


def vector(vectors, name):
    """Return one vector, by its name or as the voltage v(name)."""
    for key in (name.lower(), f"v({name.lower()})"):
        if key in vectors:
            return vectors[key]
    raise RawError(f"no vector {name!r} in the raw file (it holds {len(vectors)} vectors)")
