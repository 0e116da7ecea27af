"""Pump current table"""

import math
import pathlib

from kerfrac import range_table

SOURCE = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "icp_table.sv"
BANDS = 16
CODES = 16
N_LOW, N_HIGH = 8, 16
CROSSOVER_HZ = 3.5e6

# ICP for each band, N from 8 (left) to 16 (right); rtl/icp_table.sv holds the same rows
TABLE = {
    0:  [3, 3, 3, 3, 3, 3, 3, 3, 3],
    1:  [3, 3, 3, 3, 3, 3, 3, 3, 3],
    2:  [3, 3, 3, 3, 3, 3, 3, 3, 3],
    3:  [3, 3, 3, 3, 3, 3, 3, 3, 3],
    4:  [4, 3, 3, 3, 3, 3, 3, 3, 3],
    5:  [4, 4, 3, 3, 3, 3, 3, 3, 3],
    6:  [5, 4, 3, 3, 3, 3, 3, 3, 3],
    7:  [5, 4, 4, 3, 3, 3, 3, 3, 3],
    8:  [4, 4, 4, 4, 3, 3, 3, 3, 3],
    9:  [4, 3, 4, 4, 4, 3, 3, 3, 3],
    10: [5, 4, 3, 4, 4, 4, 3, 3, 3],
    11: [4, 5, 4, 4, 4, 4, 4, 3, 3],
    12: [5, 4, 5, 4, 4, 4, 4, 4, 4],
    13: [6, 6, 5, 5, 5, 4, 4, 4, 3],
    14: [6, 6, 6, 6, 5, 5, 5, 4, 4],
    15: [6, 6, 6, 6, 6, 6, 5, 5, 5],
}

def read(path=SOURCE):
    """Table of the logic's source as {band: [ICP at N = 8 .. 16]}."""
    return {band: values[::-1] for band, values in range_table.band_rows(path, "icp_table", 4).items()}


def icp(band, n, table=None):
    """ICP that the logic sets for a band and integer part N; N outside 8 to 16 takes the nearest column."""
    table = TABLE if table is None else table
    if isinstance(band, bool) or not isinstance(band, int) or not 0 <= band < BANDS:
        raise ValueError(f"band {band!r} is not an integer from 0 to {BANDS - 1}")
    if isinstance(n, bool) or not isinstance(n, int) or not 0 <= n < 32:
        raise ValueError(f"N {n!r} is not a 5-bit integer")
    return table[band][min(max(n, N_LOW), N_HIGH) - N_LOW]


def column(ratio):
    """Integer part N of a division ratio N.F, the table's column."""
    try:
        value = float(ratio)
    except (TypeError, ValueError):
        raise ValueError(f"ratio {ratio!r} is not a number") from None
    if not math.isfinite(value) or not N_LOW <= value <= N_HIGH:
        raise ValueError(f"ratio {ratio!r} lies outside {N_LOW} to {N_HIGH}")
    return int(math.floor(value))


def spread(crossovers, target=CROSSOVER_HZ):
    """Largest distance of any crossover from the target, as |ln(f / target)|."""
    values = list(crossovers)
    if not values:
        raise ValueError("no crossover")
    distances = []
    for value in values:
        value = float(value)
        if not math.isfinite(value) or value <= 0:
            raise ValueError(f"crossover {value!r} is not finite and positive")
        distances.append(abs(math.log(value / target)))
    return max(distances)


def nearest_code(crossovers, target=CROSSOVER_HZ):
    """Code whose crossovers lie nearest the target at their farthest point.

    crossovers maps each candidate code to the crossover frequencies that it gives at every
    operating point of one cell. The code with the least spread wins, and the lower code on a tie.
    """
    if not crossovers:
        raise ValueError("no candidate code")
    for code in crossovers:
        if isinstance(code, bool) or not isinstance(code, int) or not 0 <= code < CODES:
            raise ValueError(f"code {code!r} is not an integer from 0 to {CODES - 1}")
    return min(sorted(crossovers), key=lambda code: spread(crossovers[code], target))


def fill(cells):
    """Whole table from the cells that some corner uses: {(band, n): code}.

    A cell that no corner uses takes the code of the nearest used cell in its own band (the
    lower N on a tie), and a band that no corner uses takes the row of the nearest used band
    (the lower band on a tie).
    """
    for (band, n), code in cells.items():
        if not 0 <= band < BANDS or not N_LOW <= n <= N_HIGH or not 0 <= code < CODES:
            raise ValueError(f"cell ({band}, {n}) = {code} out of range")
    used = sorted({band for band, _ in cells})
    if not used:
        raise ValueError("no cell in use")
    rows = {}
    for band in used:
        columns = sorted(n for b, n in cells if b == band)
        rows[band] = [cells[(band, min(columns, key=lambda c: (abs(c - n), c)))] for n in range(N_LOW, N_HIGH + 1)]
    return {band: list(rows[min(used, key=lambda b: (abs(b - band), b))]) for band in range(BANDS)}
