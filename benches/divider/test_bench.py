"""Tests of the divider bench measurements"""

import importlib.util
import pathlib
import sys

import numpy as np
import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parents[2]))
_spec = importlib.util.spec_from_file_location("divider_bench", pathlib.Path(__file__).resolve().parent / "bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)
from kerfrac.bench import BenchError  # noqa: E402

VDD = 0.7
HALF = VDD / 2
STEP = 0.5e-12


def wave(time, rises, falls, edge=10e-12):
    """Logic waveform with linear edges centred on the given times."""
    values = np.zeros_like(time)
    for t_rise in rises:
        values += np.clip((time - t_rise) / edge + 0.5, 0, 1)
    for t_fall in falls:
        values -= np.clip((time - t_fall) / edge + 0.5, 0, 1)
    return values * VDD


def divider_table(moduli, period=250e-12, wrong_cycle=None, arrival=2.2):
    """Clock, DIVOUT and MOD of a divider that counts the given moduli.

    DIVOUT rises 20 ps after a clock edge and stays high one period. The
    modulus of cycle k is applied `arrival` periods after DIVOUT edge k.
    """
    edges = [period * (k + 1) for k in range(sum(moduli) + 40)]
    divout_rise, index = [], 0
    for k, modulus in enumerate(moduli):
        count = modulus + (1 if k == wrong_cycle else 0)
        divout_rise.append(edges[index] + 20e-12)
        index += count
    time = np.arange(0, edges[-1], STEP)
    table = {"time": time,
             "v(divck)": wave(time, edges, [t + period / 2 for t in edges]),
             "v(divout)": wave(time, divout_rise, [t + period for t in divout_rise])}
    # cycle k runs from DIVOUT edge k, its modulus arrives after that edge
    levels = np.zeros((5, len(time)))
    for b in range(5):
        levels[b, :] = (moduli[0] >> b) & 1
    for k, modulus in enumerate(moduli):
        start = divout_rise[k] + arrival * period
        for b in range(5):
            levels[b, time >= start] = (modulus >> b) & 1
    for b in range(5):
        table[f"v(mod{b})"] = levels[b] * VDD
    return table


def test_crossings_direction_and_time():
    time = np.arange(0, 1e-9, STEP)
    values = wave(time, [200e-12], [600e-12])
    assert bench.crossings(time, values, HALF) == pytest.approx([200e-12], abs=1e-14)
    assert bench.crossings(time, values, HALF, rising=False) == pytest.approx([600e-12], abs=1e-14)


def test_counts_match_running_cycle():
    moduli = [8, 8, 8, 16, 15, 16, 31, 8, 9, 23, 12, 12]
    result = bench.analyse_counts(divider_table(moduli), 4e9, HALF)
    assert result["errors"] == 0
    assert result["late_errors"] > 0
    assert (15, 16) in result["steps"] and (16, 15) in result["steps"]
    assert min(result["mod_delay"]) * 4e9 == pytest.approx(2.2, abs=0.01)


def test_one_wrong_count_is_caught():
    moduli = [8, 8, 8, 16, 15, 16, 31, 8, 9, 23, 12, 12]
    result = bench.analyse_counts(divider_table(moduli, wrong_cycle=7), 4e9, HALF)
    assert result["errors"] == 1


def test_missing_divout_fails():
    table = divider_table([8, 8, 16, 15, 16, 31, 8, 9])
    table["v(divout)"] = np.zeros_like(table["time"])
    with pytest.raises(BenchError):
        bench.analyse_counts(table, 4e9, HALF)


def test_short_table_fails(tmp_path):
    path = tmp_path / "short.txt"
    path.write_text("time v(x)\n0 0\n1e-12 0.7\n")
    with pytest.raises(BenchError):
        bench.read_table(path)


def clocked_table(clock_edges, divout_rises, divout_falls):
    time = np.arange(0, 3e-9, STEP)
    return {"time": time,
            "v(phck)": wave(time, clock_edges, [t + 125e-12 for t in clock_edges]),
            "v(divout)": wave(time, divout_rises, divout_falls)}


@pytest.mark.parametrize("order", [(30e-12, 50e-12), (50e-12, 30e-12)])
def test_retime_slack_takes_the_worst(order):
    edges = [250e-12 * (k + 1) for k in range(10)]
    rises = [edges[4] + order[0], edges[7] + order[1]]
    falls = [edges[5] + 40e-12, edges[8] + 40e-12]
    timing = {True: (5e-12, 8e-12, 0.0), False: (5e-12, 8e-12, 0.0)}
    saved = bench.SETTLE_CYCLES
    bench.SETTLE_CYCLES = 0
    try:
        setup_slack, hold_slack = bench.retime_slack(clocked_table(edges, rises, falls), timing, HALF)
    finally:
        bench.SETTLE_CYCLES = saved
    assert hold_slack == pytest.approx(30e-12 - 8e-12, abs=1e-13)
    assert setup_slack == pytest.approx(250e-12 - 50e-12 - 5e-12, abs=1e-13)


def test_spacing_keeps_order():
    time = np.arange(0, 4e-9, STEP)
    p0 = [500e-12 + 1e-9 * k for k in range(3)]
    table = {"time": time,
             "v(p0)": wave(time, p0, [t + 250e-12 for t in p0]),
             "v(p05)": wave(time, [t + 100e-12 for t in p0], [t + 350e-12 for t in p0]),
             "v(p1)": wave(time, [t + 210e-12 for t in p0], [t + 460e-12 for t in p0])}
    saved = bench.SETTLE_CYCLES
    bench.SETTLE_CYCLES = 0
    try:
        first, second = bench.spacing(table, HALF)
        shortest, longest = bench.pulse_width(table, 4e9, HALF)
    finally:
        bench.SETTLE_CYCLES = saved
    assert first == pytest.approx(100e-12, abs=1e-13)
    assert second == pytest.approx(110e-12, abs=1e-13)
    assert shortest == pytest.approx(1.0, abs=1e-3) and longest == pytest.approx(1.0, abs=1e-3)
