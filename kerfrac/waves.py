"""Waveform files"""

import math
import pathlib

import numpy as np


def read(path, vectors=(), min_rows=2):
    """Read an ngspice wrdata file into arrays keyed by vector name.

    The file must be written with `set wr_singlescale` and `set wr_vecnames`,
    so it holds one header line of names and one column a vector, the scale
    (time) first. Names are matched in lower case, as ngspice writes them.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None

    lines = [line for line in text.splitlines() if line.strip()]
    if not lines:
        raise ValueError(f"{path}: empty file")

    # ngspice ends every row with a newline, so a file without one was cut short,
    # possibly inside a number that still parses
    if not text.endswith("\n"):
        raise ValueError(f"{path}: truncated, the last row has no line end")

    # Read the header
    names = [name.lower() for name in lines[0].split()]
    if len(set(names)) != len(names):
        raise ValueError(f"{path}: repeated vector names in the header")
    try:
        float(names[0])
    except ValueError:
        pass
    else:
        raise ValueError(f"{path}: no header line (write the file with wr_vecnames)")

    # Parse every row
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number}: {len(fields)} fields where the header has {len(names)}")
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise ValueError(f"{path}:{number}: cannot parse {line.strip()!r}") from None
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"{path}:{number}: value not finite")
        rows.append(values)

    if len(rows) < min_rows:
        raise ValueError(f"{path}: {len(rows)} rows, at least {min_rows} needed")

    table = np.array(rows, dtype=float).reshape(len(rows), len(names))
    if np.any(np.diff(table[:, 0]) <= 0):
        raise ValueError(f"{path}: {names[0]} does not increase")

    waves = {name: table[:, column] for column, name in enumerate(names)}
    missing = [name for name in vectors if name.lower() not in waves]
    if missing:
        raise ValueError(f"{path}: missing vectors {', '.join(missing)}")
    return waves


def read_raw(path):
    """Read an ngspice binary raw file of real vectors: names, types and a (points, vectors) array.

    The scale (time) is the first column.
    """
    path = pathlib.Path(path)
    try:
        data = path.read_bytes()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    marker = data.find(b"Binary:\n")
    if marker < 0:
        raise ValueError(f"{path}: not a binary raw file")
    header = data[:marker].decode("ascii", errors="replace").splitlines()

    # Read the header
    fields = {}
    names, types = [], []
    for number, line in enumerate(header):
        if line.startswith("Variables:"):
            for entry in header[number + 1:]:
                parts = entry.split()
                if len(parts) < 3:
                    break
                names.append(parts[1].lower())
                types.append(parts[2].lower())
            break
        key, _, value = line.partition(":")
        fields[key.strip().lower()] = value.strip()
    if "complex" in fields.get("flags", ""):
        raise ValueError(f"{path}: complex data")
    try:
        count = int(fields["no. variables"])
        points = int(fields["no. points"])
    except (KeyError, ValueError):
        raise ValueError(f"{path}: no vector or point count in the header") from None
    if len(names) != count or count < 2 or points < 1:
        raise ValueError(f"{path}: {len(names)} vectors listed, {count} counted, {points} points")

    # Read the values, point by point
    body = data[marker + len(b"Binary:\n"):]
    if len(body) != 8 * count * points:
        raise ValueError(f"{path}: {len(body)} bytes of values, {8 * count * points} expected")
    table = np.frombuffer(body, dtype="<f8").reshape(points, count)
    if not np.all(np.isfinite(table)):
        raise ValueError(f"{path}: value not finite")
    if np.any(np.diff(table[:, 0]) < 0):
        raise ValueError(f"{path}: {names[0]} decreases")
    return names, types, table


def read_log(path, columns, least, stop, slack):
    """Rows of a numeric log that a model run writes, time first, checked whole and finite.

    The file must end with a newline, hold exactly `columns` columns and at least `least`
    rows of finite values, and reach within `slack` of `stop` in its first column.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path.name}: cannot read ({error.strerror})") from None
    if not text.endswith("\n"):
        raise ValueError(f"{path.name}: truncated")
    try:
        rows = np.loadtxt(path, ndmin=2)
    except ValueError as error:
        raise ValueError(f"{path.name}: {error}") from None
    if rows.shape[1] != columns or rows.shape[0] < least:
        raise ValueError(f"{path.name}: {rows.shape[0]} rows of {rows.shape[1]} columns")
    if not np.all(np.isfinite(rows)):
        raise ValueError(f"{path.name}: value not finite")
    if rows[-1, 0] < stop - slack:
        raise ValueError(f"{path.name}: ends at {rows[-1, 0] * 1e6:.3f} us of {stop * 1e6:.3f} us")
    return rows
