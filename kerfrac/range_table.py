"""Converter range table, read from the logic's source"""

import pathlib
import re

SOURCE = pathlib.Path(__file__).resolve().parent.parent / "rtl" / "range_table.sv"
BANDS = 16
N_LOW, N_HIGH = 8, 16

_ROW = re.compile(r"^\s*4'd(\d+):\s*row\s*=\s*\{([^}]*)\};", re.MULTILINE)
_ENTRY = re.compile(r"^2'd([0-3])$")


def read(path=SOURCE):
    """Table as {band: {n: range_bits}} for every band and N from 8 to 16."""
    path = pathlib.Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ValueError(f"{path}: cannot read ({error.strerror})") from None
    if "module range_table" not in text:
        raise ValueError(f"{path}: no range_table module")

    # Parse one row a band, N from 16 down to 8
    table = {}
    for match in _ROW.finditer(text):
        band = int(match.group(1))
        entries = [entry.strip() for entry in match.group(2).split(",")]
        if len(entries) != N_HIGH - N_LOW + 1:
            raise ValueError(f"{path}: band {band} has {len(entries)} entries")
        values = []
        for entry in entries:
            found = _ENTRY.match(entry)
            if not found:
                raise ValueError(f"{path}: band {band}: cannot read {entry!r}")
            values.append(int(found.group(1)))
        if band in table or band >= BANDS:
            raise ValueError(f"{path}: band {band} repeated or out of range")
        table[band] = dict(zip(range(N_HIGH, N_LOW - 1, -1), values))
    if sorted(table) != list(range(BANDS)):
        raise ValueError(f"{path}: rows for bands {sorted(table)}, all of 0 to {BANDS - 1} needed")
    return table


def range_bits(band, n, table=None):
    """RANGE for a band and integer part N, as the logic gives it."""
    table = table if table is not None else read()
    if not 0 <= band < BANDS or int(band) != band:
        raise ValueError(f"band {band} is not 0 to {BANDS - 1}")
    if not 0 <= n < 32 or int(n) != n:
        raise ValueError(f"N {n} is not a 5-bit value")
    return table[band][min(max(n, N_LOW), N_HIGH)]
