"""Frequency change figure tests"""

import math

import numpy as np
import pytest

from kerfrac import retune

HEADER = "corner,band,vctrl_low_v,f_low_ghz,vctrl_high_v,f_high_ghz"
PERIOD = 4e-9


def table_text(corners=("tt",), narrow=None):
    """Band table with 16 bands a corner, each spanning 2.0 to 3.0 GHz scaled by band, one narrower."""
    lines = ["# band table", HEADER]
    for corner in corners:
        for band in range(16):
            scale = 1.2 ** band
            high = 2.5 if (corner, band) == narrow else 3.0
            lines.append(f"{corner},{band},0.2,{2.0 * scale:.6f},0.5,{high * scale:.6f}")
    return "\n".join(lines) + "\n"


def trace_text(time, cycles):
    return "".join(f"{t:.12e} 0.35 0.0 3e9 {c:.12e} 11\n" for t, c in zip(time, cycles))


def stepped_trace(f0=3.0e9, f1=3.3e9, update_at=402e-9, offset_ppm=500.0, offset_until=1402e-9,
                  stop=3000e-9):
    """Reference-edge times and cycle counts: f0 before UPDATE, then f1 off by offset_ppm until
    offset_until, then exactly f1. The frequency at each edge holds over the cycle it ends, and
    the change times fall between edges."""
    time = np.arange(1, int(round(stop / PERIOD)) + 1) * PERIOD
    freq = np.where(time <= update_at, f0, np.where(time <= offset_until, f1 * (1 + offset_ppm * 1e-6), f1))
    cycles = np.cumsum(freq * PERIOD)
    return time, cycles


# Band table

def test_band_table_reads_rows():
    rows = retune.band_table(table_text(("tt", "ss")))
    assert len(rows) == 32
    assert rows[0] == ("tt", 0, 2.0e9, 3.0e9)
    assert rows[-1][:2] == ("ss", 15)


@pytest.mark.parametrize("text", [
    "",
    table_text().replace(HEADER, "corner,band,f_low_ghz,f_high_ghz"),
    table_text().replace("tt,7,", "tt,6,"),
    "\n".join(table_text().splitlines()[:-1]),
    table_text().replace("tt,3,0.2,3.456000", "tt,3,0.2,nan"),
    table_text().replace("tt,3,0.2,3.456000", "tt,3,0.2,x"),
    table_text().replace("tt,3,0.2,3.456000,0.5,5.184000", "tt,3,0.2,5.184000,0.5,3.456000"),
    table_text().replace("tt,3,0.2,3.456000,0.5,5.184000", "tt,3,0.2,3.456000"),
])
def test_band_table_refuses_bad_tables(text):
    with pytest.raises(ValueError):
        retune.band_table(text)


def test_half_span_known_answer():
    assert retune.half_span(1.0e9, 3.0e9) == pytest.approx(0.5)
    assert retune.half_span(4.115e9, 5.53e9) == pytest.approx(0.14671, abs=1e-5)


def test_half_span_refuses_swapped_ends():
    with pytest.raises(ValueError):
        retune.half_span(3.0e9, 1.0e9)


@pytest.mark.parametrize("narrow", [("tt", 3), ("ss", 12)])
def test_least_half_span_finds_narrowest_band(narrow):
    rows = retune.band_table(table_text(("tt", "ss"), narrow=narrow))
    least, where = retune.least_half_span(rows)
    assert where == narrow
    assert least == pytest.approx(0.5 / 4.5)


def test_least_half_span_refuses_empty():
    with pytest.raises(ValueError):
        retune.least_half_span([])


# Drift and H

@pytest.mark.parametrize("cold, hot", [(3.3e9, 3.0e9), (3.0e9, 3.3e9)])
def test_drift_is_share_of_lower_frequency(cold, hot):
    assert retune.drift(cold, hot) == pytest.approx(0.1)


@pytest.mark.parametrize("cold, hot", [(math.nan, 3.0e9), (3.0e9, 0.0), (-3.0e9, 3.0e9), (3.0e9, math.inf)])
def test_drift_refuses_bad_frequencies(cold, hot):
    with pytest.raises(ValueError):
        retune.drift(cold, hot)


def test_half_span_code_of_the_design():
    assert retune.half_span_code(0.14671, 0.02066) == 129
    assert retune.half_span_code(0.25, 0.05) == 204


@pytest.mark.parametrize("least, change", [(0.1, 0.1), (0.1, 0.2), (math.nan, 0.0)])
def test_half_span_code_refuses_no_margin(least, change):
    with pytest.raises(ValueError):
        retune.half_span_code(least, change)


# Trace and settling

def test_read_trace_returns_time_and_cycles():
    time, cycles = retune.read_trace(trace_text([4e-9, 8e-9, 12e-9], [12.0, 24.0, 36.0]))
    assert list(time) == [4e-9, 8e-9, 12e-9]
    assert list(cycles) == [12.0, 24.0, 36.0]


@pytest.mark.parametrize("text", [
    "",
    trace_text([4e-9], [12.0]),
    trace_text([4e-9, 8e-9], [12.0, 24.0]).replace(" 11\n", "\n", 1),
    trace_text([4e-9, 8e-9], [12.0, 24.0]).replace("2.400000000000e+01", "x"),
    trace_text([4e-9, 8e-9], [12.0, math.nan]),
    trace_text([8e-9, 4e-9], [12.0, 24.0]),
    trace_text([4e-9, 8e-9], [24.0, 12.0]),
])
def test_read_trace_refuses_bad_traces(text):
    with pytest.raises(ValueError):
        retune.read_trace(text)


@pytest.mark.parametrize("offset_ppm", [500.0, -500.0])
def test_settle_time_known_answer(offset_ppm):
    # The offset's last cycle ends at 1400 ns. The last 8-cycle window out of 100 ppm holds two
    # of its cycles and ends at 1424 ns, so the run inside starts at 1428 ns.
    time, cycles = stepped_trace(offset_ppm=offset_ppm)
    settle = retune.settle_time(time, cycles, 3.3e9, 402e-9)
    assert settle == pytest.approx(1026e-9, abs=1e-12)


def test_settle_time_counts_from_update():
    time, cycles = stepped_trace()
    assert retune.settle_time(time, cycles, 3.3e9, 202e-9) == pytest.approx(1226e-9, abs=1e-12)


def test_settle_time_refuses_unsettled_end():
    time, cycles = stepped_trace(offset_until=5000e-9)
    with pytest.raises(ValueError):
        retune.settle_time(time, cycles, 3.3e9, 402e-9)


def test_settle_time_refuses_change_never_seen():
    time, cycles = stepped_trace(f0=3.3e9, offset_ppm=0.0)
    with pytest.raises(ValueError):
        retune.settle_time(time, cycles, 3.3e9, 402e-9)


def test_settle_time_refuses_update_after_end():
    time, cycles = stepped_trace()
    with pytest.raises(ValueError):
        retune.settle_time(time, cycles, 3.3e9, 4000e-9)


def test_settle_time_refuses_short_or_unequal_trace():
    time, cycles = stepped_trace()
    with pytest.raises(ValueError):
        retune.settle_time(time[:8], cycles[:8], 3.3e9, 0.0)
    with pytest.raises(ValueError):
        retune.settle_time(time, cycles[:-1], 3.3e9, 400e-9)


# Testbench line and agreement

SETTLE = "settle retune update_s 4.020000000000e-07 target_hz 3300000000.000 settle_s 1.026000000000e-06"


def test_settle_line_reads_values():
    lines = ["check retune relock pass", SETTLE, "case retune end failures 0 cal_fail 0 cycles 750"]
    assert retune.settle_line(lines, "retune") == (4.02e-7, 3.3e9, 1.026e-6)


@pytest.mark.parametrize("lines", [
    [],
    [SETTLE.replace("retune", "drift", 1)],
    [SETTLE, SETTLE],
    [SETTLE.replace("settle_s", "settle")],
    [SETTLE.replace("1.026000000000e-06", "nan")],
    [SETTLE.replace("1.026000000000e-06", "x")],
])
def test_settle_line_refuses_bad_lines(lines):
    with pytest.raises(ValueError):
        retune.settle_line(lines, "retune")


def test_retune_settle_agrees_with_bench():
    time, cycles = stepped_trace()
    assert retune.retune_settle([SETTLE], trace_text(time, cycles), "retune") == pytest.approx(1026e-9, abs=1e-12)


def test_retune_settle_refuses_disagreement():
    time, cycles = stepped_trace()
    line = SETTLE.replace("1.026000000000e-06", "2.052000000000e-06")
    with pytest.raises(ValueError):
        retune.retune_settle([line], trace_text(time, cycles), "retune")


def test_retune_settle_bound_is_one_reference_period():
    # 2 ns from the trace's figure is accepted, 6 ns (one and a half periods) is not
    time, cycles = stepped_trace()
    near = SETTLE.replace("1.026000000000e-06", "1.028000000000e-06")
    assert retune.retune_settle([near], trace_text(time, cycles), "retune") == pytest.approx(1026e-9, abs=1e-12)
    far = SETTLE.replace("1.026000000000e-06", "1.032000000000e-06")
    with pytest.raises(ValueError):
        retune.retune_settle([far], trace_text(time, cycles), "retune")
