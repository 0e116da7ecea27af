"""Divider bench measurements"""

import numpy as np
import pytest

from kerfrac import divider_figures as figures

VDD = 0.7
STEP = 0.5e-12


def wave(time, rises, falls, edge=10e-12):
    """Logic waveform with linear edges centred on the given times."""
    values = np.zeros_like(time)
    for t_rise in rises:
        values += np.clip((time - t_rise) / edge + 0.5, 0, 1)
    for t_fall in falls:
        values -= np.clip((time - t_fall) / edge + 0.5, 0, 1)
    return values * VDD


def write_table(path, names, columns):
    rows = "\n".join(" ".join(f"{value:.9e}" for value in row) for row in np.column_stack(columns))
    path.write_text(" ".join(["time"] + names) + "\n" + rows + "\n")


# Tables

def test_table_reads_its_columns(tmp_path):
    time = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "run.txt", ["v(a)", "v(b)"], [time, time * 2, time * 3])
    table = figures.read_table(tmp_path / "run.txt", ["v(a)", "v(b)"], 1e-9)
    assert table["v(b)"][-1] == pytest.approx(3e-9)


def test_table_drops_a_repeated_last_time_only(tmp_path):
    time = np.append(np.linspace(0, 1e-9, 11), 1e-9)
    write_table(tmp_path / "run.txt", ["v(a)"], [time, np.arange(12.0)])
    table = figures.read_table(tmp_path / "run.txt", ["v(a)"], 1e-9)
    assert len(table["time"]) == 11
    assert table["v(a)"][-1] == 10.0
    inner = np.array([0, 1e-10, 1e-10, 2e-10, 1e-9])
    write_table(tmp_path / "inner.txt", ["v(a)"], [inner, inner])
    assert len(figures.read_table(tmp_path / "inner.txt", ["v(a)"], 1e-9)["time"]) == 5


def test_table_short_of_its_stop_time_fails(tmp_path):
    time = np.linspace(0, 0.9e-9, 10)
    write_table(tmp_path / "run.txt", ["v(a)"], [time, time])
    with pytest.raises(ValueError, match="before its stop time"):
        figures.read_table(tmp_path / "run.txt", ["v(a)"], 1e-9)


def test_table_missing_or_garbled_fails(tmp_path):
    with pytest.raises(ValueError, match="missing"):
        figures.read_table(tmp_path / "none.txt", ["v(a)"], 1e-9)
    (tmp_path / "bad.txt").write_text("time v(a)\n0 0\n1e-9 x\n2e-9 1\n")
    with pytest.raises(ValueError):
        figures.read_table(tmp_path / "bad.txt", ["v(a)"], 1e-9)
    time = np.linspace(0, 1e-9, 11)
    write_table(tmp_path / "swap.txt", ["v(b)", "v(a)"], [time, time, time])
    with pytest.raises(ValueError, match="columns"):
        figures.read_table(tmp_path / "swap.txt", ["v(a)", "v(b)"], 1e-9)


# Ring edges

def trapezoid(time, period, rise, fall):
    """Ring-node stand-in with linear 0-100% ramps."""
    phase = np.mod(time, period)
    high = period / 2 - (rise + fall) / 2
    values = np.where(phase < rise, phase / rise, 1.0)
    values = np.where((phase >= rise + high) & (phase < rise + high + fall), 1 - (phase - rise - high) / fall, values)
    values = np.where(phase >= rise + high + fall, 0.0, values)
    return values * VDD


def test_ring_shape_known_answer():
    period = 125e-12
    time = np.arange(0, 2e-9, 0.1e-12)
    node = trapezoid(time, period, 20e-12, 50e-12)
    frequency, rise, fall = figures.ring_shape(time, node, VDD, 1e-9)
    assert frequency == pytest.approx(8e9, rel=1e-4)
    assert rise == pytest.approx(0.6 * 20e-12 / period, rel=0.02)
    assert fall == pytest.approx(0.6 * 50e-12 / period, rel=0.02)


@pytest.mark.parametrize("rise, fall", [(20e-12, 50e-12), (50e-12, 20e-12)])
def test_ring_shape_keeps_rise_and_fall_apart(rise, fall):
    period = 250e-12
    time = np.arange(0, 4e-9, 0.1e-12)
    frequency, rise_fraction, fall_fraction = figures.ring_shape(time, trapezoid(time, period, rise, fall), VDD,
                                                                 2e-9)
    assert frequency == pytest.approx(4e9, rel=1e-4)
    assert rise_fraction == pytest.approx(0.6 * rise / period, rel=0.02)
    assert fall_fraction == pytest.approx(0.6 * fall / period, rel=0.02)


def test_ring_shape_of_garbled_input_fails():
    time = np.arange(0, 2e-9, 0.1e-12)
    node = trapezoid(time, 125e-12, 20e-12, 50e-12)
    node[5000] = np.nan
    with pytest.raises(ValueError):
        figures.ring_shape(time, node, VDD, 1e-9)


def test_ring_shape_without_oscillation_fails():
    time = np.arange(0, 2e-9, 1e-12)
    with pytest.raises(ValueError, match="ring edges"):
        figures.ring_shape(time, np.full_like(time, VDD), VDD, 1e-9)


# Flop timing

SETUP = {"rise": 12e-12, "fall": 16e-12}
HOLD = {"rise": 4e-12, "fall": -2e-12}
CLOCK_TO_Q = 15e-12


def flop_run(setup=SETUP, hold=HOLD, cases=40, grid=1e-12):
    """Clock, D and Q of a behavioural flop whose D steps near every other edge.

    D arriving before edge - setup is captured after CLOCK_TO_Q; between edge - setup
    and edge + hold the capture is late by half again; after edge + hold Q keeps.
    """
    period = 250e-12
    edges = [period * (k + 1) for k in range(2 * cases + 4)]
    d_rises, d_falls, q_rises, q_falls = [], [], [], []
    level = 0
    for j in range(cases):
        edge = edges[2 * j + 1]
        offset = -30e-12 + j * grid
        direction = "rise" if level == 0 else "fall"
        arrival = edge + offset
        (d_rises if direction == "rise" else d_falls).append(arrival)
        if offset < -setup[direction]:
            moved = edge + CLOCK_TO_Q
        elif offset < hold[direction]:
            moved = edge + 1.5 * CLOCK_TO_Q
        else:
            moved = edges[2 * j + 2] + CLOCK_TO_Q
        (q_rises if direction == "rise" else q_falls).append(moved)
        level = 1 - level
    time = np.arange(0, edges[-1] + period, STEP)
    clock = wave(time, edges, [t + period / 2 for t in edges], edge=5e-12)
    return time, clock, wave(time, d_rises, d_falls, 5e-12), wave(time, q_rises, q_falls, 5e-12)


def test_flop_timing_known_answer():
    timing = figures.flop_timing(*flop_run(cases=100, grid=1e-12), VDD)
    for direction in ("rise", "fall"):
        setup_time, hold_time, delay = timing[direction]
        assert setup_time == pytest.approx(SETUP[direction], abs=2.1e-12)
        assert hold_time == pytest.approx(HOLD[direction], abs=2.1e-12)
        assert delay == pytest.approx(CLOCK_TO_Q, abs=0.2e-12)


def test_flop_timing_keeps_the_directions_apart():
    setup = {"rise": 16e-12, "fall": 8e-12}
    hold = {"rise": -2e-12, "fall": 6e-12}
    timing = figures.flop_timing(*flop_run(setup=setup, hold=hold, cases=100, grid=1e-12), VDD)
    for direction in ("rise", "fall"):
        assert timing[direction][0] == pytest.approx(setup[direction], abs=2.1e-12)
        assert timing[direction][1] == pytest.approx(hold[direction], abs=2.1e-12)


def test_flop_sweep_that_misses_the_window_fails():
    # the latest case still inside the hold window, so no case keeps the old level
    with pytest.raises(ValueError, match="bracket"):
        figures.flop_timing(*flop_run(hold={"rise": 80e-12, "fall": 80e-12}, cases=40), VDD)


def test_flop_sweep_with_a_gap_fails():
    with pytest.raises(ValueError, match="offsets step"):
        figures.flop_timing(*flop_run(cases=40, grid=3e-12), VDD)


def test_flop_with_too_few_cases_fails():
    with pytest.raises(ValueError, match="cases"):
        figures.flop_timing(*flop_run(cases=8), VDD)


# Division cycles

def divider_run(moduli, period=250e-12, wrong_cycle=None, arrival=2.2):
    """Clock, DIVOUT and MOD4 to MOD0 of a divider counting the given moduli.

    DIVOUT rises 20 ps after a clock edge and stays high one period. The
    modulus of cycle k is applied `arrival` periods after DIVOUT edge k.
    """
    edges = [period * (k + 1) for k in range(sum(moduli) + 40)]
    divout_rise, index = [], 0
    for k, modulus in enumerate(moduli):
        divout_rise.append(edges[index] + 20e-12)
        index += modulus + (1 if k == wrong_cycle else 0)
    divout_rise.append(edges[index] + 20e-12)
    time = np.arange(0, edges[-1], STEP)
    clock = wave(time, edges, [t + period / 2 for t in edges])
    divout = wave(time, divout_rise, [t + period for t in divout_rise])
    levels = np.zeros((5, time.size))
    for k, modulus in enumerate(moduli):
        start = 0 if k == 0 else divout_rise[k] + arrival * period
        for bit in range(5):
            levels[bit, time >= start] = (modulus >> bit) & 1
    bits = [levels[bit] * VDD for bit in range(4, -1, -1)]
    return time, clock, divout, bits


MODULI = [8, 8, 16, 15, 16, 31, 9, 23, 12]


def test_counts_match_programmed_moduli():
    time, clock, divout, bits = divider_run(MODULI)
    counts, moduli, outputs = figures.division_cycles(time, clock, divout, bits, VDD, 250e-12)
    assert list(moduli) == MODULI
    assert list(counts) == MODULI
    assert outputs.size == len(MODULI) + 1


def test_one_wrong_count_is_caught():
    time, clock, divout, bits = divider_run(MODULI, wrong_cycle=5)
    counts, moduli, _ = figures.division_cycles(time, clock, divout, bits, VDD, 250e-12)
    assert int((counts != moduli).sum()) == 1
    assert counts[5] == 32 and moduli[5] == 31


def test_reversed_mod_bus_reads_other_moduli():
    time, clock, divout, bits = divider_run(MODULI)
    _, moduli, _ = figures.division_cycles(time, clock, divout, bits[::-1], VDD, 250e-12)
    assert list(moduli) != MODULI


def test_missing_divout_fails():
    time, clock, divout, bits = divider_run(MODULI)
    with pytest.raises(ValueError):
        figures.division_cycles(time, clock, np.zeros_like(time), bits, VDD, 250e-12)
    with pytest.raises(ValueError):
        figures.division_cycles(time, clock, divout, bits[:4], VDD, 250e-12)


def test_sequence_check():
    sequence = [8, 16, 15, 31]
    assert figures.check_sequence([15, 31, 8, 16], sequence) == 2
    with pytest.raises(ValueError):
        figures.check_sequence([15, 8, 16], sequence)
    with pytest.raises(ValueError):
        figures.check_sequence([], sequence)


def test_mod_arrival_known_answer():
    time, clock, divout, bits = divider_run(MODULI, arrival=2.2)
    assert figures.mod_arrival(time, divout, bits, VDD, 250e-12).min() == pytest.approx(2.2, abs=0.01)


def test_mod_arrival_takes_the_earliest_change_of_each_cycle():
    period = 250e-12
    time = np.arange(0, 7e-9, STEP)
    divout = wave(time, [1e-9, 3e-9, 5e-9], [1.25e-9, 3.25e-9, 5.25e-9])
    first = wave(time, [1.5e-9], [3.8e-9])
    second = wave(time, [2.0e-9], [7.5e-9])
    delays = figures.mod_arrival(time, divout, [first, second], VDD, period)
    print("MOD arrival per cycle:", delays)
    assert delays == pytest.approx([2.0, 3.2], abs=0.01)
    delays = figures.mod_arrival(time, divout, [second, first], VDD, period)
    assert delays == pytest.approx([2.0, 3.2], abs=0.01)


def test_mod_arrival_without_a_change_fails():
    time, clock, divout, bits = divider_run([8, 8, 8, 8])
    with pytest.raises(ValueError, match="never changed"):
        figures.mod_arrival(time, divout, bits, VDD, 250e-12)


# Retiming slack

@pytest.mark.parametrize("order", [(30e-12, 50e-12), (50e-12, 30e-12)])
def test_retime_slack_takes_the_worst(order):
    period = 250e-12
    edges = [period * (k + 1) for k in range(10)]
    time = np.arange(0, 3e-9, STEP)
    clock = wave(time, edges, [t + period / 2 for t in edges])
    data = wave(time, [edges[4] + order[0], edges[7] + order[1]], [edges[5] + 40e-12, edges[8] + 40e-12])
    timing = {"rise": (5e-12, 8e-12, 0.0), "fall": (7e-12, 3e-12, 0.0)}
    setup_slack, hold_slack = figures.retime_slack(time, clock, data, timing, VDD)
    assert hold_slack == pytest.approx(30e-12 - 8e-12, abs=1e-13)
    assert setup_slack == pytest.approx(period - 50e-12 - 5e-12, abs=1e-13)


def test_retime_slack_uses_each_direction_of_its_own():
    period = 250e-12
    edges = [period * (k + 1) for k in range(10)]
    time = np.arange(0, 3e-9, STEP)
    clock = wave(time, edges, [t + period / 2 for t in edges])
    data = wave(time, [edges[4] + 40e-12], [edges[5] + 40e-12])
    timing = {"rise": (5e-12, 8e-12, 0.0), "fall": (20e-12, 30e-12, 0.0)}
    setup_slack, hold_slack = figures.retime_slack(time, clock, data, timing, VDD)
    assert hold_slack == pytest.approx(40e-12 - 30e-12, abs=1e-13)
    assert setup_slack == pytest.approx(period - 40e-12 - 20e-12, abs=1e-13)


def test_retime_slack_without_data_edges_fails():
    time = np.arange(0, 3e-9, STEP)
    clock = wave(time, [250e-12 * (k + 1) for k in range(10)], [250e-12 * (k + 1.5) for k in range(10)])
    with pytest.raises(ValueError):
        figures.retime_slack(time, clock, np.zeros_like(time), {"rise": (0, 0, 0), "fall": (0, 0, 0)}, VDD)


# Moduli in use

def test_reachable_moduli_known_answer():
    assert figures.reachable_moduli(8.0, 16.0) == list(range(8, 17))
    assert figures.reachable_moduli(8.0, 10.4) == [8, 9, 10, 11]
    assert figures.reachable_moduli(8.0, 8.0) == [8]
    assert figures.reachable_moduli(8.0, 8.5) == [8, 9]


@pytest.mark.parametrize("lowest, highest", [(16.0, 8.0), (float("nan"), 16.0), (8.0, float("inf")), ("8", None),
                                             (0.0, 16.0)])
def test_reachable_moduli_refuses_bad_ranges(lowest, highest):
    with pytest.raises(ValueError):
        figures.reachable_moduli(lowest, highest)


# Programmed cycles and count errors

def test_programmed_cycles_known_answer():
    moduli = [11, 8, 8, 8, 16, 15, 16, 9, 8]
    assert figures.programmed_cycles(moduli, [8, 16, 15, 16, 9], 2) == 3
    assert figures.programmed_cycles(moduli, [8, 8, 16], 0) == 2


def test_programmed_cycles_off_by_one_and_missing_fail():
    moduli = [8, 8, 8, 16, 15, 16]
    with pytest.raises(ValueError, match="never run"):
        figures.programmed_cycles(moduli, [8, 16, 15, 16], 3)
    with pytest.raises(ValueError, match="never run"):
        figures.programmed_cycles(moduli, [8, 16, 15, 16, 9], 0)
    with pytest.raises(ValueError, match="never run"):
        figures.programmed_cycles(moduli, [16, 8, 15], 0)


def test_programmed_cycles_refuses_garbled_input():
    with pytest.raises(ValueError):
        figures.programmed_cycles([8, 8], [], 0)
    with pytest.raises(ValueError):
        figures.programmed_cycles([8, "x"], [8], 0)
    with pytest.raises(ValueError):
        figures.programmed_cycles([8, 8], [8], -1)
    with pytest.raises(ValueError):
        figures.programmed_cycles([8, 8], [8], 0.5)


def test_count_errors_known_answer():
    moduli = [8, 16, 15, 16, 31, 9]
    assert figures.count_errors(moduli, moduli) == 0
    # a count twice the modulus, and one off by one
    assert figures.count_errors([16, 16, 15, 16, 31, 9], moduli) == 1
    assert figures.count_errors([8, 16, 16, 16, 31, 10], moduli) == 2


@pytest.mark.parametrize("counts, moduli", [([8, 9], [9, 8]), ([9, 8], [8, 9])])
def test_count_errors_unequal_in_both_orders(counts, moduli):
    assert figures.count_errors(counts, moduli) == 2
    assert figures.count_errors(moduli, counts) == 2


@pytest.mark.parametrize("counts, moduli", [([8, 9], [8]), ([], []), ([8.5], [8]), ([float("nan")], [8]),
                                            (["8"], [8]), ([[8, 9]], [[8, 9]])])
def test_count_errors_refuses_garbled_input(counts, moduli):
    with pytest.raises(ValueError):
        figures.count_errors(counts, moduli)


def test_programmed_cycles_found_at_the_very_end():
    assert figures.programmed_cycles([8, 9, 10, 11], [10, 11], 0) == 2
    assert figures.programmed_cycles([8, 9, 10, 11], [8, 9, 10, 11], 0) == 0
    with pytest.raises(ValueError):
        figures.programmed_cycles([8, 9, 10, 11], [11, 12], 0)
