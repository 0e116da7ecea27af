"""Frequency change figures"""

import csv
import io
import math
import re

import numpy as np

from kerfrac import measure

BAND_COLUMNS = ["corner", "band", "vctrl_low_v", "f_low_ghz", "vctrl_mid_v", "f_mid_ghz", "vctrl_high_v", "f_high_ghz"]
TRACE_COLUMNS = 6


def band_table_text(corner, levels, bands):
    """The oscillator bench's band table of one corner as CSV, from (f_low, f_mid, f_high) in Hz for
    bands 0 to 15 at the control levels (low, vdd/2, high) in V."""
    if len(bands) != 16 or len(levels) != 3:
        raise ValueError(f"{len(bands)} bands and {len(levels)} levels, 16 and 3 expected")
    lines = [",".join(BAND_COLUMNS)]
    for band, freqs in enumerate(bands):
        fields = [f"{level:.4f},{freq / 1e9:.5f}" for level, freq in zip(levels, freqs)]
        lines.append(f"{corner},{band}," + ",".join(fields))
    return "\n".join(lines) + "\n"


def band_table(text):
    """Rows (corner, band, f_low_hz, f_mid_hz, f_high_hz) of band tables that the oscillator bench wrote.

    Lines starting with # are comments, and a header line may repeat between corners. The header
    must name the bench's columns, every corner must list 16 bands once each, and each band must
    rise from the bottom of the window through vdd/2 to its top.
    """
    lines = [line for line in text.splitlines() if line.strip() and not line.startswith("#")]
    header = ",".join(BAND_COLUMNS)
    if not lines or lines[0] != header:
        raise ValueError(f"band table header {lines[:1]}, expected {header}")

    rows = []
    seen = {}
    for record in csv.reader(io.StringIO("\n".join(line for line in lines if line != header))):
        if len(record) != len(BAND_COLUMNS):
            raise ValueError(f"band table row {record} has {len(record)} fields")
        corner = record[0]
        try:
            band = int(record[1])
            f_low, f_mid, f_high = (float(record[k]) * 1e9 for k in (3, 5, 7))
        except ValueError:
            raise ValueError(f"band table row {record} is not numeric") from None
        if not (0 <= band <= 15 and all(map(math.isfinite, (f_low, f_mid, f_high))) and 0 < f_low < f_mid < f_high):
            raise ValueError(f"band table row {record} is out of range")
        if band in seen.setdefault(corner, set()):
            raise ValueError(f"band {band} listed twice at {corner}")
        seen[corner].add(band)
        rows.append((corner, band, f_low, f_mid, f_high))

    if not rows:
        raise ValueError("band table is empty")
    for corner, bands in seen.items():
        if len(bands) != 16:
            raise ValueError(f"{corner} lists {len(bands)} bands, not 16")
    return rows


def half_span(f_low, f_mid, f_high):
    """Largest change of target, as a share of the target, from a band's count at vdd/2 that the
    band still reaches inside its control window, on the nearer side.

    A target T is kept when |S - T| <= H T, so the band reaches it upward while S/(1 - H) <= f_high
    and downward while S/(1 + H) >= f_low.
    """
    if not (0 < f_low < f_mid < f_high):
        raise ValueError(f"band from {f_low} through {f_mid} to {f_high} Hz")
    return min(1 - f_mid / f_high, f_mid / f_low - 1)


def least_half_span(rows):
    """Least half-span over every band and corner, and the (corner, band) that sets it."""
    spans = {(corner, band): half_span(f_low, f_mid, f_high) for corner, band, f_low, f_mid, f_high in rows}
    least = measure.worst(spans, "min")
    return least, next(key for key, value in spans.items() if value == least)


def drift(cold_hz, hot_hz):
    """Frequency change between the temperature ends, as a share of the lower frequency."""
    if not (cold_hz > 0 and hot_hz > 0 and math.isfinite(cold_hz) and math.isfinite(hot_hz)):
        raise ValueError(f"frequencies {cold_hz} and {hot_hz} Hz")
    return abs(hot_hz - cold_hz) / min(cold_hz, hot_hz)


def worst_drift(rows, pairs):
    """Largest drift at vdd/2 over the bands of each (cold, hot) pair of corners, whose band tables
    differ only in temperature, and the (cold, hot, band) that sets it."""
    mids = {(corner, band): f_mid for corner, band, _, f_mid, _ in rows}
    drifts = {}
    for cold, hot in pairs:
        for band in range(16):
            if (cold, band) not in mids or (hot, band) not in mids:
                raise ValueError(f"band {band} missing at {cold} or {hot}")
            drifts[cold, hot, band] = drift(mids[cold, band], mids[hot, band])
    worst = measure.worst(drifts, "max")
    return worst, next(key for key, value in drifts.items() if value == worst)


def half_span_code(least, change, scale=1024):
    """H in 1/scale of the target: the least half-span less the drift, rounded down."""
    margin = least - change
    if not math.isfinite(margin) or margin <= 0:
        raise ValueError(f"half-span {least} less drift {change} leaves no band to keep")
    return math.floor(margin * scale)


def check_span_code(least, window=256, scale=1024):
    """Span that a fresh count of window reference cycles must pass, in 1/scale of the target:
    the least half-span less one count of the window, rounded down."""
    margin = least - 1 / window if window >= 1 else math.nan
    if not math.isfinite(margin) or margin <= 0:
        raise ValueError(f"half-span {least} less one count in {window} leaves no band to keep")
    return math.floor(margin * scale)


def widest_reach(rows):
    """Largest reach of any band at any corner from its count at vdd/2 to the window's top and
    to its bottom, each as a share of the count: (f_high / f_mid - 1, 1 - f_low / f_mid)."""
    ups = {(corner, band): f_high / f_mid - 1 for corner, band, _, f_mid, f_high in rows}
    downs = {(corner, band): 1 - f_low / f_mid for corner, band, f_low, f_mid, _ in rows}
    return measure.worst(ups, "max"), measure.worst(downs, "max")


def reach_span_code(up, down, change, scale=1024):
    """Distance from a stored count, in 1/scale of the target, beyond which no band's control
    window reaches the target at any temperature, rounded up.

    The band's count now lies within a factor 1 + change of the stored count S. Its top then
    lies at most S (1 + change)(1 + up) and its bottom at least S (1 - down) / (1 + change), so
    a target T above S lies beyond the top once (T - S) / T > 1 - 1 / ((1 + change)(1 + up)),
    and one below S beyond the bottom once (S - T) / T > (1 + change) / (1 - down) - 1. The
    logic compares |S - T| with one span on both sides, so the span is the larger.
    """
    if not (all(math.isfinite(value) for value in (up, down, change)) and up > 0 and 0 < down < 1 and change >= 0):
        raise ValueError(f"reach {up} up and {down} down, drift {change}")
    above = 1 - 1 / ((1 + change) * (1 + up))
    below = (1 + change) / (1 - down) - 1
    # Round away the float's last bits before rounding up
    return math.ceil(round(max(above, below) * scale, 9))


def derive_half_span(text, pairs, scale=1024):
    """H from the oscillator bench's band tables: the least half-span about vdd/2 over every band
    and corner in the tables, less the worst drift at vdd/2 over the (cold, hot) pairs.

    Returns the code, the least half-span and its (corner, band), and the drift and its
    (cold, hot, band).
    """
    rows = band_table(text)
    least, where = least_half_span(rows)
    change, source = worst_drift(rows, pairs)
    return half_span_code(least, change, scale), least, where, change, source


def derive_spans(text, pairs, window=256, scale=1024):
    """The logic's three spans from the band tables: HALF_SPAN, CHECK_SPAN and REACH_SPAN."""
    half, least, _, change, _ = derive_half_span(text, pairs, scale)
    up, down = widest_reach(band_table(text))
    return {"HALF_SPAN": half, "CHECK_SPAN": check_span_code(least, window, scale),
            "REACH_SPAN": reach_span_code(up, down, change, scale)}


def rtl_parameter(text, name):
    """An integer parameter as set in a SystemVerilog module's parameter list; it must be set exactly once."""
    found = re.findall(rf"parameter\s+int\s+{name}\s*=\s*(\d+)\s*[,)\n]", text)
    if len(found) != 1:
        raise ValueError(f"{name} set {len(found)} times")
    return int(found[0])


def read_trace(text):
    """Time and oscillator cycle count at each reference edge of the model's trace.

    The trace must have its six columns on every line, finite values and rising time and
    cycle count.
    """
    rows = []
    for number, line in enumerate(text.splitlines(), 1):
        fields = line.split()
        if len(fields) != TRACE_COLUMNS:
            raise ValueError(f"trace line {number} has {len(fields)} fields")
        try:
            rows.append((float(fields[0]), float(fields[4])))
        except ValueError:
            raise ValueError(f"trace line {number} is not numeric") from None
    if len(rows) < 2:
        raise ValueError(f"trace has {len(rows)} lines")
    table = np.array(rows)
    if not np.all(np.isfinite(table)):
        raise ValueError("trace value not finite")
    if np.any(np.diff(table[:, 0]) <= 0) or np.any(np.diff(table[:, 1]) < 0):
        raise ValueError("trace time or cycle count does not rise")
    return table[:, 0], table[:, 1]


def settle_time(time, cycles, target_hz, update_at, ppm=100.0, window=8, open_end=False, quiet=0.0):
    """Time from UPDATE until the frequency, counted over window reference cycles, stays within ppm.

    Each count is dated at its window's end. The trace must leave the band at least once
    after UPDATE, so a change that was never applied fails. It must also end settled, and
    stay settled for at least quiet seconds before its last count, unless open_end is set.
    A trace that does not then gives the time from UPDATE to its last count, a bound that
    the true settling time exceeds.
    """
    time = np.asarray(time, dtype=float)
    cycles = np.asarray(cycles, dtype=float)
    if time.ndim != 1 or time.size != cycles.size or time.size <= window:
        raise ValueError(f"{time.size} reference cycles, more than {window} needed")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(cycles))) or not math.isfinite(target_hz):
        raise ValueError("trace value not finite")
    if target_hz <= 0:
        raise ValueError(f"target {target_hz} Hz")

    freq = (cycles[window:] - cycles[:-window]) / (time[window:] - time[:-window])
    ends = time[window:]
    after = ends > update_at
    if not np.any(after):
        raise ValueError("no count window ends after UPDATE")
    error = np.abs(freq[after] / target_hz - 1) * 1e6
    if error[-1] > ppm:
        if open_end:
            return float(ends[-1] - update_at)
        raise ValueError(f"frequency error {error[-1]:.1f} ppm at the end")
    if np.all(error <= ppm):
        raise ValueError(f"frequency never left {ppm:.0f} ppm, so the change was not applied")
    last_out = int(np.flatnonzero(error > ppm)[-1])
    settled = float(ends[after][last_out + 1])
    if ends[-1] - settled < quiet:
        if open_end:
            return float(ends[-1] - update_at)
        raise ValueError(f"settled only {(ends[-1] - settled) * 1e6:.3f} us before the end")
    return settled - update_at


SETTLE_LINE = re.compile(r"settle (\w+) update_s (\S+) target_hz (\S+) settle_s (\S+)")


def settle_line(lines, name):
    """UPDATE time, target and settling time that the testbench printed for one case."""
    found = None
    for line in lines:
        line = line.strip()
        if line.startswith("settle "):
            match = SETTLE_LINE.fullmatch(line)
            if not match or match.group(1) != name or found is not None:
                raise ValueError(f"garbled settle line: {line}")
            try:
                found = tuple(float(match.group(k)) for k in (2, 3, 4))
            except ValueError:
                raise ValueError(f"garbled settle line: {line}") from None
            if not all(math.isfinite(value) for value in found):
                raise ValueError(f"settle line not finite: {line}")
    if found is None:
        raise ValueError(f"case {name} printed no settle line")
    return found


def retune_settle(lines, trace_text, name, period=4e-9):
    """Settling time of a case from the model's trace, which must agree with the testbench's own
    figure within one reference period."""
    update_at, target_hz, bench_settle = settle_line(lines, name)
    time, cycles = read_trace(trace_text)
    settle = settle_time(time, cycles, target_hz, update_at)
    if abs(settle - bench_settle) > period:
        raise ValueError(f"settling {settle * 1e6:.3f} us from the trace, {bench_settle * 1e6:.3f} us from the testbench")
    return settle


def count_changes(count_hz, step, fref=250e6):
    """N.F settings (N, F in 8192ths) at a band's count, and a ratio step above and below it.

    Returns the start, the setting step times higher and the one step times lower. Each must
    lie from 8.0 to 16.0.
    """
    if not (math.isfinite(count_hz) and math.isfinite(step) and count_hz > 0 and step > 1):
        raise ValueError(f"count {count_hz} Hz and step {step}")
    settings = []
    for target in (count_hz, count_hz * step, count_hz / step):
        code = round(target / fref * 8192)
        if not 8 * 8192 <= code <= 16 * 8192:
            raise ValueError(f"N.F {code / 8192:.4f} for {target / 1e9:.4f} GHz lies outside 8.0 to 16.0")
        settings.append((code // 8192, code % 8192))
    return settings


RETUNE_LINE = re.compile(r"retune start_lock_s (\S+) update_s (\S+) relock_s (\S+) band_before (\d+) "
                         r"band_after (\d+) searches (\d+) checks (\d+) gain (\d+)")


def retune_line(lines):
    """The one retune line of a frequency change run, as a dict of its times (s) and counts.

    A LOCK that never returned reads as a relock time of -1.
    """
    found = [line.strip() for line in lines if line.strip().startswith("retune ")]
    if len(found) != 1:
        raise ValueError(f"{len(found)} retune lines, one expected")
    match = RETUNE_LINE.fullmatch(found[0])
    if not match:
        raise ValueError(f"garbled retune line: {found[0]}")
    times = [float(match.group(k)) for k in (1, 2, 3)]
    if not all(math.isfinite(value) for value in times):
        raise ValueError(f"retune line not finite: {found[0]}")
    start_lock, update, relock = times
    if not 0 < start_lock < update or (relock != -1 and relock <= update):
        raise ValueError(f"retune line out of order: {found[0]}")
    counts = [int(match.group(k)) for k in range(4, 9)]
    return {"start_lock": start_lock, "update": update, "relock": relock, "band_before": counts[0],
            "band_after": counts[1], "searches": counts[2], "checks": counts[3], "gain": counts[4]}


def window_changes(freqs, below_hz, above_hz, step, depths=(0.70, 0.82, 0.85), guard=0.005, fref=250e6):
    """N.F settings (N, F in 8192ths) of three changes by a ratio step that end inside a band's
    control window, far from its count.

    freqs holds the band's frequencies at the bottom of the window, at vdd/2 (its count) and
    at the top, and below_hz and above_hz the counts of the bands either side. Band search
    gives the band every START between the means of its count and its neighbours' counts.
    Each depth is the share of the way from the count to the window's edge at which a change
    ends:

    - up: START the step below the target at the first depth above the count
    - down: START the step above the target at the second depth below the count
    - twice: START at the count, or lower so that two steps up end at the third depth

    A START that band search would not give the band, within guard, is moved inside that
    range and its change ends nearer the count. Returns {"up": [start, end], "down": [start,
    end], "twice": [start, middle, end]}.
    """
    values = (*freqs, below_hz, above_hz, step, guard, fref, *depths)
    if len(freqs) != 3 or len(depths) != 3 or not all(math.isfinite(value) for value in values):
        raise ValueError(f"band {freqs}, neighbours {below_hz} and {above_hz}, step {step}, depths {depths}")
    f_low, count, f_high = freqs
    if not (f_low < count < f_high and below_hz < count < above_hz and step > 1 and 0 <= guard < 0.1
            and all(0 < depth < 1 for depth in depths)):
        raise ValueError(f"band {freqs}, neighbours {below_hz} and {above_hz}, step {step}, depths {depths}")
    highest = (count + above_hz) / 2 * (1 - guard)
    lowest = (below_hz + count) / 2 * (1 + guard)

    up = min((count + depths[0] * (f_high - count)) / step, highest)
    down = max((count - depths[1] * (count - f_low)) * step, lowest)
    twice = max(min(count, (count + depths[2] * (f_high - count)) / step ** 2), lowest)
    chains = {"up": [up, up * step], "down": [down, down / step], "twice": [twice, twice * step, twice * step ** 2]}

    settings = {}
    for name, chain in chains.items():
        codes = [round(target / fref * 8192) for target in chain]
        if not all(8 * 8192 <= code <= 16 * 8192 for code in codes):
            raise ValueError(f"{name}: N.F outside 8.0 to 16.0 for {[f'{t / 1e9:.4f}' for t in chain]} GHz")
        if not f_low <= codes[-1] * fref / 8192 <= f_high:
            raise ValueError(f"{name}: the change ends outside the band's window")
        settings[name] = [(code // 8192, code % 8192) for code in codes]
    return settings
