"""Divider bench setup"""

import importlib.util
import pathlib
import re

import numpy as np
import pytest

_spec = importlib.util.spec_from_file_location("divider_bench", pathlib.Path(__file__).resolve().parent / "bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


@pytest.mark.parametrize("sequence, moduli", [(bench.TOP_SEQUENCE, list(range(8, 32))),
                                              (bench.LOW_SEQUENCE, list(range(8, 17)))])
def test_sequence_counts_every_modulus_once_and_crosses_the_boundary(sequence, moduli):
    counted = sequence[bench.SETTLE:]
    assert sorted(set(counted)) == moduli
    assert len(counted) == len(moduli) + 1
    steps = set(zip(counted[:-1], counted[1:]))
    assert (15, 16) in steps and (16, 15) in steps
    assert all(value == counted[0] for value in sequence[:bench.SETTLE])


def test_low_sequence_covers_the_moduli_of_its_multiples():
    counted = bench.LOW_SEQUENCE[bench.SETTLE:]
    assert sorted(set(counted)) == bench.figures.reachable_moduli(*bench.LOW_MULTIPLES)


def step_netlist(netlist, sequence):
    """Step the one-hot ring and the MOD flops of the netlist through a few clocks, in Python."""
    ring = {}
    for name, data, output, model in re.findall(r"^astep(\d+) (\S+) d_fbclk NULL NULL (\S+) NULL (\S+)$",
                                                netlist, re.M):
        ring[output] = (data, model == "step_set")
    nexts = {}
    for bit, sources in re.findall(r"^anext(\d) \[?([^\]\n]*?)\]? d_next\d next_\w+$", netlist, re.M):
        nexts[int(bit)] = sources.split()
    starts = {int(bit): model == "step_set"
              for bit, model in re.findall(r"^amod(\d) d_next\d d_fbclk NULL NULL d_mod\d NULL (\S+)$", netlist, re.M)}
    state = {name: value for name, (_, value) in ring.items()}
    word = sum(starts[bit] << bit for bit in range(5))
    words = [word]
    for _ in range(2 * len(sequence)):
        word = sum(any(state[source] for source in nexts[bit]) << bit for bit in range(5))
        state = {name: state[data] for name, (data, _) in ring.items()}
        words.append(word)
    return words


def test_sequence_netlist_steps_through_the_moduli():
    sequence = [8, 16, 15, 31, 9]
    words = step_netlist(bench.sequence_netlist(sequence), sequence)
    assert words[:11] == sequence * 2 + [8]


@pytest.mark.parametrize("sequence", [bench.TOP_SEQUENCE, bench.LOW_SEQUENCE])
def test_sequence_netlist_of_the_bench(sequence):
    words = step_netlist(bench.sequence_netlist(sequence), sequence)
    assert words[:len(sequence)] == sequence


def test_edge_parameters_scale_with_the_period():
    low = bench.edge_parameters(2e9, 0.09, 0.24)
    assert low["period"] == "500.0000p"
    assert float(low["ring_rise_span"]) == pytest.approx(0.09 / 0.40966, rel=1e-4)
    assert float(low["ring_fall_span"]) == pytest.approx(0.24 / 0.40966, rel=1e-4)
    top = bench.edge_parameters(8e9, 0.09, 0.24)
    assert top["ring_rise_span"] == low["ring_rise_span"]


def raised_cosine_wave(phase, rise_span, fall_span):
    """The ring_wave function of ring_edges.sp, in Python."""
    def edge(x):
        return np.where(x <= 0, 0.0, np.where(x >= 1, 1.0, 0.5 - 0.5 * np.cos(np.pi * x)))
    return (1 - edge((phase + 0.2 + fall_span / 2) / fall_span) + edge((phase - 0.3 + rise_span / 2) / rise_span)
            - edge((phase - 0.8 + fall_span / 2) / fall_span))


def crossing(phase, wave, level, rising):
    """Phase of the one crossing of a level in the given direction."""
    above = wave > level
    index = np.flatnonzero(above[1:] != above[:-1])
    index = [k for k in index if above[k + 1] == rising]
    assert len(index) == 1
    k = index[0]
    return phase[k] + (level - wave[k]) / (wave[k + 1] - wave[k]) * (phase[k + 1] - phase[k])


@pytest.mark.parametrize("rise, fall", [(0.088, 0.245), (0.245, 0.088), (0.098, 0.26)])
def test_ring_wave_has_the_measured_edges_and_full_levels(rise, fall):
    rise_span, fall_span = bench.edge_spans(rise, fall)
    phase = np.linspace(0, 1, 200001)
    wave = raised_cosine_wave(phase, rise_span, fall_span)
    assert wave.min() == pytest.approx(0.0, abs=1e-12) and wave.max() == pytest.approx(1.0, abs=1e-12)
    assert crossing(phase, wave, 0.8, True) - crossing(phase, wave, 0.2, True) == pytest.approx(rise, rel=1e-3)
    assert crossing(phase, wave, 0.2, False) - crossing(phase, wave, 0.8, False) == pytest.approx(fall, rel=1e-3)
    assert crossing(phase, wave, 0.5, False) - crossing(phase, wave, 0.5, True) == pytest.approx(0.5, rel=1e-3)

    # The wave joins itself across the period and is flat low where the sources start
    assert raised_cosine_wave(np.array([0.0]), rise_span, fall_span)[0] == pytest.approx(
        raised_cosine_wave(np.array([1.0 - 1e-12]), rise_span, fall_span)[0], abs=1e-9)
    start = bench.ring_start(1.0, rise, fall) % 1
    assert raised_cosine_wave(np.array([start - 0.01, start, start + 0.01]), rise_span, fall_span) == pytest.approx(0)


def test_edges_that_overlap_are_refused():
    with pytest.raises(bench.BenchError):
        bench.edge_spans(0.2, 0.3)
    with pytest.raises(bench.BenchError):
        bench.edge_spans(0.0, 0.3)


def test_ring_starts_after_power_up_and_before_the_first_rise():
    for frequency in (2e9, 4e9, 6.2872e9, 9.541e9):
        start = bench.ring_start(frequency, 0.088, 0.245)
        assert bench.RING_HOLD <= start < bench.first_rise(frequency) < start + 1 / frequency
