"""Converter figure tests"""

import numpy as np
import pytest

from kerfrac import dtc_figures

VDD = 0.7
STEP = 1e-12


def pulses(starts, width, stop):
    """Time base and a logic waveform with 10 ps edges at the given starts."""
    time = np.arange(0.0, stop, STEP)
    wave = np.zeros_like(time)
    for start in starts:
        wave += np.clip((time - start) / 10e-12, 0, 1) - np.clip((time - start - width) / 10e-12, 0, 1)
    return time, VDD * np.clip(wave, 0, 1)


def test_delays_of_clean_pulses():
    inputs = [1e-9, 3e-9, 5e-9]
    delays = [0.8e-9, 1.05e-9, 0.9e-9]
    time, p0 = pulses(inputs, 0.5e-9, 7e-9)
    _, fb = pulses([t + d for t, d in zip(inputs, delays)], 0.3e-9, 7e-9)
    edges = dtc_figures.pulse_edges(time, p0, fb, VDD)
    print("delays:", [edge["delay"] for edge in edges])
    assert len(edges) == 3
    for edge, delay in zip(edges, delays):
        assert edge["counts"] == [1, 1, 1, 1]
        assert edge["delay"] == pytest.approx(delay, abs=0.2e-12)


def test_missing_and_doubled_pulses_show():
    time, p0 = pulses([1e-9, 3e-9, 5e-9], 0.5e-9, 7e-9)
    _, fb = pulses([1.8e-9, 5.8e-9, 6.2e-9], 0.2e-9, 7e-9)
    edges = dtc_figures.pulse_edges(time, p0, fb, VDD)
    assert dtc_figures.clean(edges[0])
    assert edges[1]["delay"] is None and not dtc_figures.clean(edges[1])
    assert edges[2]["counts"] == [2, 2, 2, 2] and not dtc_figures.clean(edges[2])


def test_doubled_pulse_keeps_the_first_delay():
    time, p0 = pulses([1e-9, 3e-9], 0.5e-9, 5e-9)
    _, fb = pulses([1.6e-9, 2.4e-9, 3.7e-9], 0.2e-9, 5e-9)
    edges = dtc_figures.pulse_edges(time, p0, fb, VDD)
    print("delays with a doubled pulse:", [edge["delay"] for edge in edges])
    assert edges[0]["delay"] == pytest.approx(0.6e-9, abs=0.2e-12)
    assert edges[1]["delay"] == pytest.approx(0.7e-9, abs=0.2e-12)


def test_runt_is_not_clean():
    time, p0 = pulses([1e-9], 0.5e-9, 3e-9)
    _, fb = pulses([1.8e-9], 0.3e-9, 3e-9)
    fb = np.minimum(fb, 0.6 * VDD)
    edges = dtc_figures.pulse_edges(time, p0, fb, VDD)
    assert not dtc_figures.clean(edges[0])


def test_truncated_or_garbled_waveforms_fail():
    time, p0 = pulses([1e-9], 0.5e-9, 3e-9)
    with pytest.raises(ValueError):
        dtc_figures.pulse_edges(time, p0, p0[:-5], VDD)
    bad = p0.copy()
    bad[100] = np.nan
    with pytest.raises(ValueError):
        dtc_figures.pulse_edges(time, bad, p0, VDD)
    with pytest.raises(ValueError):
        dtc_figures.pulse_edges(time, np.zeros_like(time), p0, VDD)


def test_gain_error_sign_and_scale():
    period = 250e-12
    span = 127 / 128 * period
    assert dtc_figures.gain_error_pct(1e-9, 1e-9 + span, period) == pytest.approx(0.0, abs=1e-9)
    assert dtc_figures.gain_error_pct(1e-9, 1e-9 + 1.05 * span, period) == pytest.approx(5.0)
    assert dtc_figures.gain_error_pct(1e-9, 1e-9 + 0.98 * span, period) == pytest.approx(-2.0)
    # A factor of two in the period shows
    assert dtc_figures.gain_error_pct(1e-9, 1e-9 + span, 2 * period) == pytest.approx(-50.0)
    with pytest.raises(ValueError):
        dtc_figures.gain_error_pct(1e-9, float("nan"), period)
    with pytest.raises(ValueError):
        dtc_figures.gain_error_pct(1e-9, 1.2e-9, 0.0)


def edge(delay, counts=(1, 1, 1, 1)):
    return {"input": 0.0, "delay": delay, "counts": list(counts)}


def test_step_errors_counts_each_kind():
    static = {40: 1.0e-9, 120: 1.3e-9}
    lsb = 2e-12
    codes = [40, 120, 40, 120, 40]
    edges = [edge(1.0e-9 + 3.9e-12), edge(1.3e-9 - 4.1e-12), edge(None, (0, 0, 0, 0)),
             edge(1.3e-9, (2, 2, 2, 2)), edge(1.0e-9)]
    assert dtc_figures.step_errors(codes, edges, static, lsb) == 3
    assert dtc_figures.step_errors([40], [edge(1.0e-9 + 4.1e-12)], static, lsb) == 1
    with pytest.raises(ValueError):
        dtc_figures.step_errors(codes, edges[:-1], static, lsb)
    with pytest.raises(ValueError):
        dtc_figures.step_errors([64], [edge(1e-9)], static, lsb)


def linear(lsb=2e-12, latency=1e-9):
    return latency + lsb * np.arange(128)


def test_inl_known_bow_of_either_sign():
    codes = np.arange(128)
    lsb = 2e-12
    bow = 0.75 * np.sin(np.pi * codes / 127)
    print("INL of a bow up and a bow down:", dtc_figures.inl_lsb(linear() + lsb * bow),
          dtc_figures.inl_lsb(linear() - lsb * bow))
    assert dtc_figures.inl_lsb(linear() + lsb * bow) == pytest.approx(0.75, abs=0.01)
    # A transfer that bows below its end-point line has the same INL
    assert dtc_figures.inl_lsb(linear() - lsb * bow) == pytest.approx(0.75, abs=0.01)
    assert dtc_figures.inl_lsb(linear()) == pytest.approx(0.0, abs=1e-9)


def test_inl_known_answer_per_code():
    lsb = 2e-12
    delays = linear(lsb)
    delays[30] += 0.3 * lsb
    delays[90] -= 0.6 * lsb
    errors = dtc_figures.inl_errors(delays)
    assert errors[30] == pytest.approx(0.3)
    assert errors[90] == pytest.approx(-0.6)
    assert np.count_nonzero(np.abs(errors) > 1e-9) == 2
    assert dtc_figures.inl_lsb(delays) == pytest.approx(0.6)

    # The larger error wins whichever sign and place it has
    swapped = linear(lsb)
    swapped[30] -= 0.6 * lsb
    swapped[90] += 0.3 * lsb
    assert dtc_figures.inl_lsb(swapped) == pytest.approx(0.6)

    # Errors are in LSB of the end-point step, so half the step doubles them
    assert dtc_figures.inl_lsb(linear(lsb / 2) + (delays - linear(lsb))) == pytest.approx(1.2)


def test_inl_line_through_both_end_codes():
    lsb = 2e-12
    # A latency or a span error alone is no INL
    assert dtc_figures.inl_lsb(linear(1.07 * lsb, 0.7e-9)) == pytest.approx(0.0, abs=1e-9)

    # A last code one LSB late tilts the line, so code 126 sits 126/128 LSB below it
    delays = linear(lsb)
    delays[127] += lsb
    errors = dtc_figures.inl_errors(delays)
    assert errors[127] == pytest.approx(0.0, abs=1e-9)
    assert errors[126] == pytest.approx(-126 / 128, abs=1e-9)
    assert dtc_figures.inl_lsb(delays) == pytest.approx(126 / 128, abs=1e-9)


def test_inl_refuses_bad_input():
    delays = linear()
    with pytest.raises(ValueError):
        dtc_figures.inl_lsb(delays[:127])
    with pytest.raises(ValueError):
        dtc_figures.inl_lsb(np.append(delays, delays[-1] + 2e-12))
    with pytest.raises(ValueError):
        dtc_figures.inl_lsb(delays[::-1])
    with pytest.raises(ValueError):
        dtc_figures.inl_lsb(np.full(128, 1e-9))
    for bad_value in (np.inf, np.nan):
        bad = delays.copy()
        bad[5] = bad_value
        with pytest.raises(ValueError):
            dtc_figures.inl_lsb(bad)
    with pytest.raises(ValueError):
        dtc_figures.inl_errors([None] * 128)
    with pytest.raises(ValueError):
        dtc_figures.inl_lsb([])


def test_least_width_known_answer_in_both_orders():
    starts = [(0.0, 125e-12), (2e-9, 2.125e-9)]
    fires = [(290e-12, 355e-12, 415e-12), (2.29e-9, 2.36e-9, 2.41e-9)]
    assert dtc_figures.least_width(starts, fires) == pytest.approx(360e-12)
    assert dtc_figures.least_width(starts[::-1], fires[::-1]) == pytest.approx(360e-12)
    # The late unit counts from the late input, not the early one
    assert dtc_figures.least_width([(0.0, 125e-12)], [(100e-12, 150e-12, 500e-12)]) == pytest.approx(375e-12)


def test_least_width_refuses_bad_input():
    with pytest.raises(ValueError):
        dtc_figures.least_width([(125e-12, 0.0)], [(290e-12, 355e-12, 415e-12)])
    with pytest.raises(ValueError):
        dtc_figures.least_width([(0.0, 125e-12)], [(290e-12, float("nan"), 415e-12)])
    with pytest.raises(ValueError):
        dtc_figures.least_width([], [])
    with pytest.raises(ValueError):
        dtc_figures.least_width([(0.0, 125e-12)], [])


def test_repeat_error_known_answer_in_both_orders():
    lsb = 2e-12
    reference = [0.88e-9, 1.13e-9]
    repeat = [0.88e-9 + 0.3e-12, 1.13e-9 - 0.6e-12]
    assert dtc_figures.repeat_error_lsb(reference, repeat, lsb) == pytest.approx(0.3)
    assert dtc_figures.repeat_error_lsb(reference[::-1], repeat[::-1], lsb) == pytest.approx(0.3)
    assert dtc_figures.repeat_error_lsb(repeat, reference, lsb) == pytest.approx(0.3)
    # Half the step doubles the error in LSB
    assert dtc_figures.repeat_error_lsb(reference, repeat, lsb / 2) == pytest.approx(0.6)


def test_repeat_error_refuses_bad_input():
    with pytest.raises(ValueError):
        dtc_figures.repeat_error_lsb([1e-9, 1.1e-9], [1e-9], 2e-12)
    with pytest.raises(ValueError):
        dtc_figures.repeat_error_lsb([1e-9], [float("nan")], 2e-12)
    with pytest.raises(ValueError):
        dtc_figures.repeat_error_lsb([], [], 2e-12)
    with pytest.raises(ValueError):
        dtc_figures.repeat_error_lsb([1e-9], [1e-9], 0.0)


def converter_bench():
    from kerfrac.bench import load_bench
    return load_bench("dtc")


def test_all_code_train_spacing():
    bench = converter_bench()
    codes, gaps = bench.step_codes()
    train = bench.all_code_train(4e9, codes, gaps)
    steps = np.diff(train.edges)
    assert train.codes == codes + [0] + list(range(128))
    assert list(steps[:len(codes)]) == [10] * 7 + [16, 16]
    # 3T + 0.70 ns is 1.45 ns, rounded up to 6 periods at 4 GHz and still 6 at 3.08 GHz
    assert set(steps[len(codes):]) == {6}
    assert set(np.diff(bench.all_code_train(3.0791e9, [0, 127], [2e-9] * 2).edges)[2:]) == {6}


def test_repeated_end_row_is_dropped_once(tmp_path):
    bench = converter_bench()
    path = tmp_path / "waves.txt"
    path.write_text(" time v(fb)\n 0.0e+00 0.1\n 1.0e-09 0.2\n 1.0e-09 0.3\n")
    bench.drop_repeated_end(path)
    assert path.read_text() == " time v(fb)\n 0.0e+00 0.1\n 1.0e-09 0.2\n"
    bench.drop_repeated_end(path)
    assert path.read_text() == " time v(fb)\n 0.0e+00 0.1\n 1.0e-09 0.2\n"


class FakeSweep:
    """Ring bands at both ends of the window, with uneven band steps, counting the runs."""

    def __init__(self, base):
        steps = [1.10, 1.14, 1.09, 1.15, 1.12, 1.11, 1.13, 1.10, 1.14, 1.12, 1.08, 1.13, 1.12, 1.11, 1.15]
        self.lows = [base * float(np.prod(steps[:band])) for band in range(16)]
        self.highs = [1.25 * low for low in self.lows]
        self.runs = []

    def staircase(self, band, levels, guesses, name):
        self.runs.append(band)
        return [self.highs[band], self.lows[band]]


def band_search(base):
    bench = converter_bench()
    search = object.__new__(bench.BandSearch)
    search.sweep = FakeSweep(base)
    search.window = (0.2, 0.465)
    search.curves = {}
    return bench, search


def test_band_search_picks_as_over_every_band():
    from kerfrac import ring
    for base in (0.55e9, 0.8e9, 1.1e9):
        for target in np.arange(1.6e9, 5.0e9, 37e6):
            bench, search = band_search(base)
            try:
                expected = ring.picked_band(target, search.window, search.sweep.lows, search.sweep.highs)
            except ValueError:
                with pytest.raises(bench.BenchError):
                    search.pick(target)
                continue
            assert search.pick(target) == expected, (base, target)


def test_band_search_runs_few_bands():
    for base in (0.65e9, 0.8e9, 1.1e9):
        bench, search = band_search(base)
        picked = [search.pick(target) for target in (2.0e9, 3.0e9, 4.0e9)]
        print(f"bands from {base / 1e9:.2f} GHz: picked {picked}, ran {sorted(set(search.sweep.runs))}")
        assert len(search.sweep.runs) == len(set(search.sweep.runs))
        # Five counts a search, band 8 shared by all three
        assert len(search.sweep.runs) <= 1 + 3 * 4


def fb_edges(inputs, outputs, stop):
    time, p0 = pulses(inputs, 0.5e-9, stop)
    _, fb = pulses(outputs, 0.2e-9, stop)
    return dtc_figures.pulse_edges(time, p0, fb, VDD)


def test_edges_lost_counts_missing_doubled_and_runt_pulses():
    inputs = [1e-9, 3e-9, 5e-9, 7e-9]
    edges = fb_edges(inputs, [1.8e-9, 3.8e-9, 5.8e-9, 7.8e-9], 9e-9)
    print("edges lost, all clean:", dtc_figures.edges_lost(edges, 4))
    assert dtc_figures.edges_lost(edges, 4) == 0

    # one missing, then one doubled
    edges = fb_edges(inputs, [1.8e-9, 5.6e-9, 6.2e-9, 7.8e-9], 9e-9)
    print("edges lost, one missing and one doubled:", dtc_figures.edges_lost(edges, 4))
    assert dtc_figures.edges_lost(edges, 4) == 2

    # the same loss first or last
    first = fb_edges(inputs, [3.8e-9, 5.8e-9, 7.8e-9], 9e-9)
    last = fb_edges(inputs, [1.8e-9, 3.8e-9, 5.8e-9], 9e-9)
    assert dtc_figures.edges_lost(first, 4) == dtc_figures.edges_lost(last, 4) == 1

    # only the first of five passes
    edges = fb_edges(inputs + [8.5e-9], [1.8e-9], 10e-9)
    assert dtc_figures.edges_lost(edges, 5) == 4


def test_edges_lost_refuses_a_short_or_garbled_train():
    edges = fb_edges([1e-9, 3e-9], [1.8e-9, 3.8e-9], 5e-9)
    with pytest.raises(ValueError):
        dtc_figures.edges_lost(edges, 3)
    with pytest.raises(ValueError):
        dtc_figures.edges_lost(edges, 0)
    with pytest.raises(ValueError):
        dtc_figures.edges_lost(edges, 2.5)
    with pytest.raises(ValueError):
        dtc_figures.edges_lost([], 1)


def falling(starts, stop, width=0.5e-9):
    """A unit output: high, low for width after each start."""
    time, wave = pulses(starts, width, stop)
    return time, VDD - wave


def test_reset_margins_known_answers():
    inputs = [1e-9, 4e-9]
    time, p0 = pulses(inputs, 0.5e-9, 7e-9)
    _, early = falling([1.9e-9, 4.9e-9], 7e-9)
    _, late = falling([2.2e-9, 5.3e-9], 7e-9)
    _, reset = pulses([2.3e-9, 5.2e-9], 0.2e-9, 7e-9)
    margins = dtc_figures.reset_margins(time, p0, [early, late], reset, VDD)
    print("reset margins:", margins)
    assert margins == pytest.approx([0.1e-9, -0.1e-9], abs=0.2e-12)

    # a pulse before the train is left out
    later = dtc_figures.reset_margins(time, p0, [early, late], reset, VDD, after=2e-9)
    assert later == pytest.approx(margins[1:], abs=1e-15)

    # the order of the outputs does not matter
    assert dtc_figures.reset_margins(time, p0, [late, early], reset, VDD) == pytest.approx(margins, abs=1e-15)


def test_reset_margins_refuse_a_missing_reset_or_firing():
    inputs = [1e-9, 4e-9]
    time, p0 = pulses(inputs, 0.5e-9, 7e-9)
    _, late = falling([2.2e-9, 5.3e-9], 7e-9)
    _, once = pulses([2.3e-9], 0.2e-9, 7e-9)
    with pytest.raises(ValueError):
        dtc_figures.reset_margins(time, p0, [late], once, VDD)
    _, reset = pulses([2.3e-9, 5.5e-9], 0.2e-9, 7e-9)
    _, missing = falling([2.2e-9], 7e-9)
    with pytest.raises(ValueError):
        dtc_figures.reset_margins(time, p0, [late, missing], reset, VDD)
    with pytest.raises(ValueError):
        dtc_figures.reset_margins(time, p0, [], reset, VDD)
