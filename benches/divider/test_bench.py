"""Divider bench setup"""

import importlib.util
import pathlib
import re

import pytest

_spec = importlib.util.spec_from_file_location("divider_bench", pathlib.Path(__file__).resolve().parent / "bench.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def test_sequence_counts_every_modulus_once_and_crosses_the_boundary():
    counted = bench.SEQUENCE[bench.SETTLE:]
    assert sorted(set(counted)) == list(range(8, 32))
    assert len(counted) == 24 + 1
    steps = set(zip(counted[:-1], counted[1:]))
    assert (15, 16) in steps and (16, 15) in steps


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


def test_sequence_netlist_of_the_bench():
    words = step_netlist(bench.sequence_netlist(bench.SEQUENCE), bench.SEQUENCE)
    assert words[:len(bench.SEQUENCE)] == bench.SEQUENCE


def test_edge_parameters_scale_with_the_period():
    low = bench.edge_parameters(2e9, 0.09, 0.24)
    assert low["period"] == "500.0000p"
    assert float(low["ring_rise"][:-1]) == pytest.approx(0.09 * 500 / 0.6)
    assert float(low["ring_fall"][:-1]) == pytest.approx(0.24 * 500 / 0.6)
