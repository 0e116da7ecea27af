"""Frequency change figure tests"""

import math
import pathlib

import numpy as np
import pytest

from kerfrac import retune

HEADER = "corner,band,vctrl_low_v,f_low_ghz,vctrl_mid_v,f_mid_ghz,vctrl_high_v,f_high_ghz"
PERIOD = 4e-9
ROOT = pathlib.Path(__file__).resolve().parents[1]


def band_rows(scale=1.0, narrow=None, corner="tt"):
    """16 bands from 2.0 through 2.4 to 3.0 GHz, times 1.2 a band and scale; the narrow band tops at 2.6."""
    rows = []
    for band in range(16):
        step = scale * 1.2 ** band
        high = 2.6 if band == narrow else 3.0
        rows.append((2.0e9 * step, 2.4e9 * step, high * 1e9 * step))
    return corner, rows


def table_text(*corners):
    """Band tables as the oscillator bench writes them, one after another with their headers."""
    return "# band tables\n" + "".join(retune.band_table_text(corner, (0.2, 0.35, 0.5), rows)
                                       for corner, rows in corners)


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

def test_band_table_text_round_trip():
    text = table_text(band_rows(), band_rows(corner="ss"))
    rows = retune.band_table(text)
    assert len(rows) == 32
    assert rows[0] == ("tt", 0, 2.0e9, 2.4e9, 3.0e9)
    assert rows[-1][:2] == ("ss", 15)
    assert text.splitlines()[1] == HEADER
    assert text.splitlines()[2] == "tt,0,0.2000,2.00000,0.3500,2.40000,0.5000,3.00000"


def test_band_table_text_refuses_wrong_count():
    with pytest.raises(ValueError):
        retune.band_table_text("tt", (0.2, 0.35, 0.5), band_rows()[1][:15])


@pytest.mark.parametrize("text", [
    "",
    table_text(band_rows()).replace(HEADER, "corner,band,vctrl_low_v,f_low_ghz,vctrl_high_v,f_high_ghz"),
    table_text(band_rows()).replace("tt,7,", "tt,6,"),
    "\n".join(table_text(band_rows()).splitlines()[:-1]),
    table_text(band_rows()).replace("tt,3,0.2000,3.45600", "tt,3,0.2000,nan"),
    table_text(band_rows()).replace("tt,3,0.2000,3.45600", "tt,3,0.2000,x"),
    table_text(band_rows()).replace("0.3500,4.14720", "0.3500,5.20000"),
    table_text(band_rows()).replace("0.3500,4.14720", "0.3500,3.40000"),
    table_text(band_rows()).replace("tt,3,0.2000,3.45600,0.3500,4.14720,0.5000,5.18400",
                                    "tt,3,0.2000,5.18400,0.3500,4.14720,0.5000,3.45600"),
    table_text(band_rows()).replace(",0.5000,5.18400", ""),
])
def test_band_table_refuses_bad_tables(text):
    with pytest.raises(ValueError):
        retune.band_table(text)


def test_half_span_known_answer():
    # up 1 - 2.4/3.0 = 20%, down 2.4/2.0 - 1 = 20%; the nearer side sets it
    assert retune.half_span(2.0e9, 2.4e9, 3.0e9) == pytest.approx(0.2)
    assert retune.half_span(2.0e9, 2.4e9, 2.6e9) == pytest.approx(1 - 2.4 / 2.6)
    assert retune.half_span(2.2e9, 2.4e9, 3.0e9) == pytest.approx(2.4 / 2.2 - 1)
    assert retune.half_span(3.331e9, 3.844e9, 4.522e9) == pytest.approx(0.149934, abs=1e-6)


def test_half_span_is_a_share_of_the_target_at_each_end():
    # a target at the top or bottom of the window is exactly H from the count at vdd/2
    f_low, f_mid, f_high = 2.0e9, 2.5e9, 3.3e9
    reach = retune.half_span(f_low, f_mid, f_high)
    assert abs(f_high - f_mid) / f_high == pytest.approx(reach)
    assert abs(f_low - f_mid) / f_low > reach


@pytest.mark.parametrize("ends", [(3.0e9, 2.4e9, 2.0e9), (2.0e9, 3.0e9, 2.4e9), (2.4e9, 2.0e9, 3.0e9),
                                  (0.0, 2.4e9, 3.0e9)])
def test_half_span_refuses_disordered_ends(ends):
    with pytest.raises(ValueError):
        retune.half_span(*ends)


@pytest.mark.parametrize("narrow, corner", [(3, "tt"), (12, "ss")])
def test_least_half_span_finds_narrowest_band(narrow, corner):
    corners = [band_rows(narrow=narrow if corner == "tt" else None),
               band_rows(narrow=narrow if corner == "ss" else None, corner="ss")]
    least, where = retune.least_half_span(retune.band_table(table_text(*corners)))
    assert where == (corner, narrow)
    assert least == pytest.approx(1 - 2.4 / 2.6, abs=1e-5)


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


def drifted_rows(shares, corner):
    """band_rows with each band's vdd/2 point moved by its share."""
    _, rows = band_rows(corner=corner)
    return corner, [(low, mid * (1 + share), high) for (low, mid, high), share in zip(rows, shares)]


@pytest.mark.parametrize("sign", [1, -1])
def test_worst_drift_takes_largest_band_either_way(sign):
    shares = [0.01] * 16
    shares[9] = sign * 0.03
    rows = retune.band_table(table_text(band_rows(corner="cold"), drifted_rows(shares, "hot")))
    worst, where = retune.worst_drift(rows, [("cold", "hot")])
    assert where == ("cold", "hot", 9)
    expected = 0.03 if sign > 0 else 0.03 / 0.97
    assert worst == pytest.approx(expected, abs=1e-5)


def test_worst_drift_takes_worst_pair():
    shares = [-0.01] * 16
    shares[4] = -0.03
    rows = retune.band_table(table_text(band_rows(corner="ss_cold"), drifted_rows([0.02] * 16, "ss"),
                                        band_rows(corner="ff"), drifted_rows(shares, "ff_hot")))
    worst, where = retune.worst_drift(rows, [("ss_cold", "ss"), ("ff", "ff_hot")])
    assert where == ("ff", "ff_hot", 4)
    assert worst == pytest.approx(0.03 / 0.97, abs=1e-5)
    assert retune.worst_drift(rows, [("ss_cold", "ss")])[0] == pytest.approx(0.02, abs=1e-5)


def test_worst_drift_compares_the_named_corners_only():
    rows = retune.band_table(table_text(band_rows(corner="cold"), drifted_rows([0.02] * 16, "hot"),
                                        drifted_rows([0.2] * 16, "other")))
    assert retune.worst_drift(rows, [("cold", "hot")])[0] == pytest.approx(0.02, abs=1e-5)
    assert retune.worst_drift(rows, [("hot", "cold")])[0] == pytest.approx(0.02, abs=1e-5)


@pytest.mark.parametrize("pairs", [[("cold", "hot")], []])
def test_worst_drift_refuses_missing_corner_or_no_pair(pairs):
    rows = retune.band_table(table_text(band_rows(corner="cold")))
    with pytest.raises(ValueError):
        retune.worst_drift(rows, pairs)


def test_half_span_code_known_answers():
    assert retune.half_span_code(0.14671, 0.02066) == 129
    assert retune.half_span_code(0.25, 0.05) == 204
    assert retune.half_span_code(0.25, 0.05, scale=100) == 20


@pytest.mark.parametrize("least, change", [(0.1, 0.1), (0.1, 0.2), (math.nan, 0.0)])
def test_half_span_code_refuses_no_margin(least, change):
    with pytest.raises(ValueError):
        retune.half_span_code(least, change)


def test_derive_half_span_known_answer():
    # least half-span 1 - 2.4/2.6 = 7.692% in band 5 at cold, worst drift 2% in band 11:
    # 5.692% of 1024 is 58.3, so 58
    shares = [0.01] * 16
    shares[11] = 0.02
    text = table_text(band_rows(narrow=5, corner="cold"), drifted_rows(shares, "hot"))
    code, least, where, change, source = retune.derive_half_span(text, [("cold", "hot")])
    assert (code, where, source) == (58, ("cold", 5), ("cold", "hot", 11))
    assert least == pytest.approx(1 - 2.4 / 2.6, abs=1e-5)
    assert change == pytest.approx(0.02, abs=1e-5)


# RTL value

def test_check_span_code_known_answers():
    # 14.80% less one count in 256 is 14.41%, 147.6 of 1024
    assert retune.check_span_code(0.1480) == 147
    assert retune.check_span_code(0.25, window=100, scale=100) == 24


@pytest.mark.parametrize("least, window", [(0.003, 256), (math.nan, 256), (0.1, 0)])
def test_check_span_code_refuses_no_margin(least, window):
    with pytest.raises(ValueError):
        retune.check_span_code(least, window)


def test_widest_reach_known_answer():
    # Bands from 2.0 through 2.4 to 3.0 GHz reach 25% up and 16.7% down; the narrow band less up
    up, down = retune.widest_reach(retune.band_table(table_text(band_rows(narrow=5))))
    assert up == pytest.approx(0.25, abs=1e-5)
    assert down == pytest.approx(1 - 2.0 / 2.4, abs=1e-5)


def test_widest_reach_refuses_empty():
    with pytest.raises(ValueError):
        retune.widest_reach([])


def test_reach_span_code_known_answers():
    # Up: 1 - 1/(1.076 x 1.281) = 27.43%; down: 1.076/(1 - 0.189) - 1 = 32.68%, 334.6 of 1024
    assert retune.reach_span_code(0.281, 0.189, 0.076) == 335
    assert retune.reach_span_code(0.25, 0.2, 0.0, scale=1000) == 250
    assert retune.reach_span_code(0.5, 0.1, 0.0, scale=1000) == 334
    # The side above sets it: 1 - 1/(1.05 x 1.5) = 36.51%, 373.9 of 1024
    assert retune.reach_span_code(0.5, 0.1, 0.05) == 374


def test_reach_span_leaves_every_window_short_of_a_farther_target():
    # A band counted at the reach from the target, then moved by the whole drift towards it,
    # still does not reach the target with its widest window, on either side
    up, down, change = 0.281, 0.189, 0.076
    reach = retune.reach_span_code(up, down, change) / 1024
    target = 1.0
    below = target * (1 - reach)
    assert below * (1 + change) * (1 + up) < target
    above = target * (1 + reach)
    assert above / (1 + change) * (1 - down) > target


@pytest.mark.parametrize("up, down, change", [(0.0, 0.2, 0.05), (0.2, 1.0, 0.05), (0.2, 0.2, -0.01),
                                              (0.2, 0.2, math.nan), (math.inf, 0.2, 0.05)])
def test_reach_span_code_refuses_bad_inputs(up, down, change):
    with pytest.raises(ValueError):
        retune.reach_span_code(up, down, change)


def test_derive_spans_known_answer():
    # least 7.692% and drift 2% as above: check (7.692% - 0.391%) of 1024 is 74.8, so 74; the
    # widest reach is 25% up and, in band 11 moved up by 2%, 1 - 2.0/2.448 = 18.3% down, so the reach
    # is 1.02/(1 - 0.183) - 1 = 24.85%, 254.5 of 1024, so 255
    shares = [0.01] * 16
    shares[11] = 0.02
    text = table_text(band_rows(narrow=5, corner="cold"), drifted_rows(shares, "hot"))
    assert retune.derive_spans(text, [("cold", "hot")]) == {"HALF_SPAN": 58, "CHECK_SPAN": 74, "REACH_SPAN": 255}


# RTL value

@pytest.mark.parametrize("text, value", [
    ("module m #(\n    parameter int HALF_SPAN = 129,\n    parameter int X = 1\n);", 129),
    ("module m #(\n    parameter int X = 1,\n    parameter int HALF_SPAN = 95\n);", 95),
])
def test_rtl_parameter_reads_parameter(text, value):
    assert retune.rtl_parameter(text, "HALF_SPAN") == value


@pytest.mark.parametrize("text", [
    "module m #(parameter int X = 1);",
    "parameter int HALF_SPAN = 129,\nparameter int HALF_SPAN = 130,",
    "parameter int HALF_SPAN = x,",
    "parameter int HALF_SPANS = 129,",
])
def test_rtl_parameter_refuses_missing_or_repeated(text):
    with pytest.raises(ValueError):
        retune.rtl_parameter(text, "HALF_SPAN")


def test_rtl_spans_are_derived_from_the_band_tables():
    # The logic's spans and band search's defaults must all equal the figures derived from the
    # oscillator bench's recorded band tables
    text = (ROOT / "doc" / "half_span_bands.csv").read_text()
    spans = retune.derive_spans(text, [("ss_cold", "ss"), ("ff", "ff_125")])
    for path in ("rtl/kerfrac_logic.sv", "rtl/band_search.sv"):
        for name, code in spans.items():
            assert retune.rtl_parameter((ROOT / path).read_text(), name) == code, (path, name)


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


def test_settle_time_open_end_bounds_an_unsettled_trace():
    # The offset lasts past the record's end, so the figure is the record after UPDATE
    time, cycles = stepped_trace(offset_until=4000e-9)
    with pytest.raises(ValueError):
        retune.settle_time(time, cycles, 3.3e9, 402e-9)
    assert retune.settle_time(time, cycles, 3.3e9, 402e-9, open_end=True) == pytest.approx(2598e-9, abs=1e-12)


def test_settle_time_open_end_still_times_a_settled_trace():
    time, cycles = stepped_trace()
    assert retune.settle_time(time, cycles, 3.3e9, 402e-9, open_end=True) == pytest.approx(1026e-9, abs=1e-12)


def test_settle_time_needs_a_quiet_end():
    # Settled at 1428 ns of a record that ends at 3000 ns: 1.572 us of quiet
    time, cycles = stepped_trace()
    assert retune.settle_time(time, cycles, 3.3e9, 402e-9, quiet=1.5e-6) == pytest.approx(1026e-9, abs=1e-12)
    with pytest.raises(ValueError):
        retune.settle_time(time, cycles, 3.3e9, 402e-9, quiet=1.6e-6)
    assert retune.settle_time(time, cycles, 3.3e9, 402e-9, quiet=1.6e-6, open_end=True) == pytest.approx(
        2598e-9, abs=1e-12)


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


# Changes from a band's count

def test_count_changes_known_answer():
    # Band 12 at tt counts 3.055 GHz at vdd/2
    start, up, down = retune.count_changes(3.05484e9, 1.10)
    assert start == (12, 1797)
    assert up == (13, 3615)
    assert down == (11, 889)


@pytest.mark.parametrize("count_hz, step", [(3.0e9, 1.0), (3.0e9, 0.9), (math.nan, 1.1), (3.0e9, math.inf),
                                            (-3.0e9, 1.1), (3.8e9, 1.1), (2.1e9, 1.1)])
def test_count_changes_refuses_bad_or_out_of_range(count_hz, step):
    with pytest.raises(ValueError):
        retune.count_changes(count_hz, step)


# Band 12 at tt: window ends and count, and the counts of bands 11 and 13
BAND12 = ((2.5535e9, 3.0550e9, 3.8078e9), 2.698e9, 3.499e9)


def test_window_changes_known_answer():
    changes = retune.window_changes(*BAND12, 1.10)
    assert changes["up"] == [(13, 207), (14, 2686)]
    assert changes["down"] == [(11, 5182), (10, 4711)]
    assert changes["twice"] == [(12, 1757), (13, 3571), (14, 6386)]


def test_window_changes_end_at_their_depths():
    (f_low, count, f_high), below, above = BAND12
    changes = retune.window_changes(*BAND12, 1.10)
    end = {name: (chain[-1][0] + chain[-1][1] / 8192) * 250e6 for name, chain in changes.items()}
    assert (end["up"] - count) / (f_high - count) == pytest.approx(0.70, abs=1e-3)
    assert (count - end["down"]) / (count - f_low) == pytest.approx(0.82, abs=1e-3)
    assert (end["twice"] - count) / (f_high - count) <= 0.85 + 1e-3


def test_window_changes_keep_start_inside_the_search_range():
    # A band whose next band lies close above: the up START moves down to the mean of the two counts
    (f_low, count, f_high), below, _ = BAND12
    changes = retune.window_changes((f_low, count, f_high), below, 3.2e9, 1.10)
    start = (changes["up"][0][0] + changes["up"][0][1] / 8192) * 250e6
    assert start == pytest.approx((count + 3.2e9) / 2 * 0.995, rel=1e-4)
    assert abs(changes["up"][1][0] * 8192 + changes["up"][1][1] - start * 1.1 / 250e6 * 8192) < 1.01


def test_window_changes_start_twice_below_the_count_in_a_short_window():
    # The top lies 15% above the count, so two 10% steps start below the count
    changes = retune.window_changes((2.6e9, 3.0e9, 3.45e9), 2.4e9, 3.5e9, 1.10)
    start = changes["twice"][0][0] + changes["twice"][0][1] / 8192
    assert start * 250e6 == pytest.approx((3.0e9 + 0.85 * 0.45e9) / 1.21, rel=1e-4)


def test_window_changes_refuses_a_window_too_short_for_two_steps():
    # Band search gives the band nothing below 2.965 GHz, and two steps from there end above 3.3 GHz
    with pytest.raises(ValueError):
        retune.window_changes((2.95e9, 3.0e9, 3.3e9), 2.9e9, 3.5e9, 1.10)


@pytest.mark.parametrize("freqs, below, above, step", [
    ((2.5e9, 3.0e9), 2.7e9, 3.5e9, 1.1),
    ((3.1e9, 3.0e9, 3.8e9), 2.7e9, 3.5e9, 1.1),
    ((2.5e9, 3.0e9, 3.8e9), 3.1e9, 3.5e9, 1.1),
    ((2.5e9, 3.0e9, 3.8e9), 2.7e9, math.nan, 1.1),
    ((2.5e9, 3.0e9, 3.8e9), 2.7e9, 3.5e9, 1.0),
    ((2.5e9, 3.0e9, math.inf), 2.7e9, 3.5e9, 1.1),
    ((1.2e9, 1.5e9, 1.9e9), 1.3e9, 1.7e9, 1.1),
])
def test_window_changes_refuses_bad_bands(freqs, below, above, step):
    with pytest.raises(ValueError):
        retune.window_changes(freqs, below, above, step)


RETUNE = ("retune start_lock_s 8.5e-06 update_s 9.5e-06 relock_s 1.2e-05 band_before 12 band_after 12 "
          "searches 0 checks 1 gain 2050")


def test_retune_line_reads_times_and_counts():
    record = retune.retune_line(["note", RETUNE, "model run: 1 FBCLK edges"])
    assert record == {"start_lock": 8.5e-6, "update": 9.5e-6, "relock": 1.2e-5, "band_before": 12,
                      "band_after": 12, "searches": 0, "checks": 1, "gain": 2050}
    assert retune.retune_line([RETUNE.replace("1.2e-05", "-1")])["relock"] == -1


@pytest.mark.parametrize("lines", [
    [],
    [RETUNE, RETUNE],
    [RETUNE.replace("checks 1 ", "")],
    [RETUNE.replace("1.2e-05", "nan")],
    [RETUNE.replace("8.5e-06", "1e-05")],
    [RETUNE.replace("1.2e-05", "9e-06")],
])
def test_retune_line_refuses_missing_garbled_or_disordered(lines):
    with pytest.raises(ValueError):
        retune.retune_line(lines)
