"""Converter range table, read from the logic's source"""

import pathlib
import re

SOURCE = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "range_table.sv"
BANDS = 16
N_LOW, N_HIGH = 8, 16

_ROW = re.compile(r"^\s*4'd(\d+):\s*row\s*=\s*\{([^}]*)\};", re.MULTILINE)
_ENTRY = re.compile(r"^(\d+)'d(\d+)$")


def band_rows(path, module, width):
    """Rows of a table module from BAND and N, as {band: [entry at N = 16 .. 8]}.

    Each band's row is one line `4'dB: row = {...};` of width-bit entries written from
    N = 16 down to 8, and every band from 0 to 15 must have exactly one row.
    """
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    if f"module {module}" not in text:
        raise ValueError(f"{path}: no {module} module")

    # Parse one row a band
    rows = {}
    for match in _ROW.finditer(text):
        band = int(match.group(1))
        entries = [entry.strip() for entry in match.group(2).split(",")]
        if len(entries) != N_HIGH - N_LOW + 1:
            raise ValueError(f"{path}: band {band} has {len(entries)} entries")
        values = []
        for entry in entries:
            found = _ENTRY.match(entry)
            if not found or int(found.group(1)) != width or int(found.group(2)) >= 2 ** width:
                raise ValueError(f"{path}: band {band}: cannot read {entry!r}")
            values.append(int(found.group(2)))
        if band in rows or band >= BANDS:
            raise ValueError(f"{path}: band {band} repeated or out of range")
        rows[band] = values
    if sorted(rows) != list(range(BANDS)):
        raise ValueError(f"{path}: rows for bands {sorted(rows)}, all of 0 to {BANDS - 1} needed")
    return rows


def read(path=SOURCE):
    """Table as {band: {n: range_bits}} for every band and N from 8 to 16."""
    return {band: dict(zip(range(N_HIGH, N_LOW - 1, -1), values))
            for band, values in band_rows(path, "range_table", 2).items()}


def range_bits(band, n, table=None):
    """RANGE for a band and integer part N, as the logic gives it."""
    table = table if table is not None else read()
    if not 0 <= band < BANDS or int(band) != band:
        raise ValueError(f"band {band} is not 0 to {BANDS - 1}")
    if not 0 <= n < 32 or int(n) != n:
        raise ValueError(f"N {n} is not a 5-bit value")
    return table[band][min(max(n, N_LOW), N_HIGH)]
