"""Loop dynamics of the budget"""

import math

import numpy as np
import pytest

from model import budget


def second_order(icp=10e-6, kvco=5e9, r1=6e3, c1=30e-12, ratio=12.0):
    """Type-II loop without C2 or delay: natural frequency and damping in closed form."""
    wn = math.sqrt(icp * kvco / (ratio * c1))
    zeta = r1 * c1 * wn / 2
    return budget.Loop(kvco, icp, r1, c1, 0.0, ratio, 0.0), wn, zeta


def test_second_order_crossover_and_margin():
    loop, wn, zeta = second_order()
    x = 2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1)
    crossover = wn * math.sqrt(x) / (2 * math.pi)
    margin = math.degrees(math.atan(2 * zeta * math.sqrt(x)))
    print(f"zeta {zeta:.3f}, crossover {crossover / 1e6:.4f} MHz, margin {margin:.3f} deg")
    assert budget.crossover_hz(loop) == pytest.approx(crossover, rel=1e-6)
    assert budget.phase_margin_deg(loop) == pytest.approx(margin, abs=1e-4)


@pytest.mark.parametrize("icp", [2e-6, 10e-6])
def test_second_order_bandwidth(icp):
    loop, wn, zeta = second_order(icp=icp)
    a = 1 + 2 * zeta ** 2
    expected = wn * math.sqrt(a + math.sqrt(a * a + 1)) / (2 * math.pi)
    print(f"zeta {zeta:.3f}, bandwidth {expected / 1e6:.4f} MHz")
    assert budget.bandwidth_hz(loop) == pytest.approx(expected, rel=1e-6)


def test_design_loop_near_plan():
    loop = budget.Loop(kvco=5e9, icp=10e-6, r1=6e3, c1=30e-12, c2=1.5e-12, ratio=12.3,
                       delay=budget.loop_delay(1.5e-9))
    crossover = budget.crossover_hz(loop)
    margin = budget.phase_margin_deg(loop)
    print(f"crossover {crossover / 1e6:.3f} MHz, margin {margin:.2f} deg, "
          f"bandwidth {budget.bandwidth_hz(loop) / 1e6:.3f} MHz")
    assert 3e6 < crossover < 5e6
    assert 45 < margin < 65
    assert budget.bandwidth_hz(loop) > crossover


def test_delay_costs_margin():
    fast = budget.Loop(5e9, 10e-6, 6e3, 30e-12, 1.5e-12, 12.3, 0.0)
    slow = budget.Loop(5e9, 10e-6, 6e3, 30e-12, 1.5e-12, 12.3, 3.5e-9)
    lost = budget.phase_margin_deg(fast) - budget.phase_margin_deg(slow)
    expected = math.degrees(2 * math.pi * budget.crossover_hz(slow) * 3.5e-9)
    assert lost == pytest.approx(expected, rel=1e-6)


def test_double_pump_current_doubles_crossover():
    # Between the zero and the pole |G| falls as 1/f, so the crossover follows Icp
    base = budget.Loop(5e9, 10e-6, 6e3, 30e-12, 0.3e-12, 12.3, 0.0)
    double = budget.Loop(5e9, 20e-6, 6e3, 30e-12, 0.3e-12, 12.3, 0.0)
    ratio = budget.crossover_hz(double) / budget.crossover_hz(base)
    print(f"crossover ratio {ratio:.4f}")
    assert 1.85 < ratio < 2.05

    # The closed form without C2 moves as (x at 2 Icp) / (x at Icp)
    one, wn, zeta = second_order(icp=10e-6)
    two, wn2, zeta2 = second_order(icp=20e-6)
    closed = (wn2 * math.sqrt(2 * zeta2 ** 2 + math.sqrt(4 * zeta2 ** 4 + 1))
              / (wn * math.sqrt(2 * zeta ** 2 + math.sqrt(4 * zeta ** 4 + 1))))
    assert budget.crossover_hz(two) / budget.crossover_hz(one) == pytest.approx(closed, rel=1e-6)


@pytest.mark.parametrize("field", ["kvco", "icp", "r1", "c1", "ratio"])
@pytest.mark.parametrize("bad", [float("nan"), float("inf"), None, "x", 0.0, -1.0])
def test_missing_or_bad_input_fails(field, bad):
    values = {"kvco": 5e9, "icp": 10e-6, "r1": 6e3, "c1": 30e-12, "c2": 1.5e-12, "ratio": 12.3, "delay": 0.0}
    values[field] = bad
    with pytest.raises(ValueError):
        budget.Loop(**values)


def test_missing_field_fails():
    with pytest.raises(TypeError):
        budget.Loop(kvco=5e9, icp=10e-6, r1=6e3, c1=30e-12, ratio=12.3)


def test_nan_delay_and_capacitor_fail():
    with pytest.raises(ValueError):
        budget.Loop(5e9, 10e-6, 6e3, 30e-12, float("nan"), 12.3, 0.0)
    with pytest.raises(ValueError):
        budget.Loop(5e9, 10e-6, 6e3, 30e-12, 1.5e-12, 12.3, float("nan"))
    with pytest.raises(ValueError):
        budget.loop_delay(float("nan"))


def curves():
    # Two overlapping linear bands over 0.2 to 0.5 V
    return {4: {"coeffs": (1.5e9, 5e9, 0.0), "window": (0.2, 0.5)},
            5: {"coeffs": (2.1e9, 6e9, 0.0), "window": (0.2, 0.5)}}


def test_sweep_takes_every_band_that_holds_the_target():
    rows = budget.sweep(curves(), 10e-6, 6e3, 30e-12, 1.5e-12, 1e-9, [12.8, 14.0, 18.0])
    bands = [(row["ratio"], row["band"]) for row in rows]
    print(bands)
    # 3.2 GHz lies in band 4 alone, 3.5 GHz in both and 4.5 GHz in band 5 alone
    assert bands == [(12.8, 4), (14.0, 4), (14.0, 5), (18.0, 5)]
    assert rows[0]["vctrl"] == pytest.approx((3.2e9 - 1.5e9) / 5e9)
    assert rows[2]["kvco"] == pytest.approx(6e9)


def test_sweep_takes_each_band_and_ratio_its_own_current():
    # Band 5 gets twice band 4's current at 14.0, so its loop matches a constant-current sweep at 20 uA
    def current(band, ratio):
        return 20e-6 if (band, ratio) == (5, 14.0) else 10e-6

    rows = budget.sweep(curves(), current, 6e3, 30e-12, 1.5e-12, 1e-9, [12.8, 14.0])
    single = budget.sweep(curves(), 10e-6, 6e3, 30e-12, 1.5e-12, 1e-9, [12.8, 14.0])
    double = budget.sweep(curves(), 20e-6, 6e3, 30e-12, 1.5e-12, 1e-9, [14.0])
    print([(row["band"], row["icp"], row["crossover_hz"]) for row in rows])
    assert [row["icp"] for row in rows] == [10e-6, 10e-6, 20e-6]
    assert rows[0]["crossover_hz"] == pytest.approx(single[0]["crossover_hz"])
    assert rows[1]["crossover_hz"] == pytest.approx(single[1]["crossover_hz"])
    assert rows[2]["crossover_hz"] == pytest.approx(double[1]["crossover_hz"])
    assert rows[2]["margin_deg"] == pytest.approx(double[1]["margin_deg"])
    assert rows[2]["crossover_hz"] > 1.5 * single[2]["crossover_hz"]


def test_sweep_refuses_a_bad_current_from_its_function():
    for bad in (0.0, -1e-6, float("nan"), None):
        print("refused current:", bad)
        with pytest.raises(ValueError):
            budget.sweep(curves(), lambda band, ratio: bad, 6e3, 30e-12, 1.5e-12, 1e-9, [12.8])


def test_sweep_takes_each_band_and_ratio_latency():
    fixed = budget.sweep(curves(), 10e-6, 6e3, 30e-12, 1.5e-12, 1e-9, [12.8, 14.0])
    same = budget.sweep(curves(), 10e-6, 6e3, 30e-12, 1.5e-12, lambda ratio, band: 1e-9, [12.8, 14.0])
    assert [row["margin_deg"] for row in same] == pytest.approx([row["margin_deg"] for row in fixed])
    assert all(row["delay"] == pytest.approx(2e-9 + 1e-9) for row in same)

    # A longer latency in band 5 alone lowers its margin and leaves band 4's
    asked = []
    def latency(ratio, band):
        asked.append((ratio, band))
        return 1.5e-9 if band == 5 else 1e-9
    rows = budget.sweep(curves(), 10e-6, 6e3, 30e-12, 1.5e-12, latency, [12.8, 14.0])
    print(asked)
    assert asked == [(12.8, 4), (14.0, 4), (14.0, 5)]
    assert rows[1]["margin_deg"] == pytest.approx(fixed[1]["margin_deg"])
    assert rows[2]["margin_deg"] < fixed[2]["margin_deg"] - 0.5
    assert rows[2]["delay"] == pytest.approx(3.5e-9)


def test_sweep_fails_outside_every_band():
    with pytest.raises(ValueError):
        budget.sweep(curves(), 10e-6, 6e3, 30e-12, 1.5e-12, 1e-9, [8.0])
    with pytest.raises(ValueError):
        budget.sweep({}, 10e-6, 6e3, 30e-12, 1.5e-12, 1e-9, [12.0])


def test_jitter_of_flat_noise():
    # -100 dBc/Hz from 10 kHz to 100 MHz at 3 GHz: sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 pi 3e9)
    freq = np.array([1e3, 1e9])
    expected = math.sqrt(2 * 1e-10 * (1e8 - 1e4)) / (2 * math.pi * 3e9)
    value = budget.integrated_jitter(freq, [-100.0, -100.0], 3e9)
    print(f"jitter {value * 1e12:.4f} ps")
    assert value == pytest.approx(expected, rel=1e-6)
    # 6 dB more noise doubles the jitter
    assert budget.integrated_jitter(freq, [-94.0, -94.0], 3e9) == pytest.approx(1.995 * value, rel=1e-3)


def test_jitter_of_short_or_garbled_spectrum_fails():
    with pytest.raises(ValueError):
        budget.integrated_jitter([1e5, 1e9], [-100, -100], 3e9)
    with pytest.raises(ValueError):
        budget.integrated_jitter([1e3, 1e9], [-100, float("nan")], 3e9)
    with pytest.raises(ValueError):
        budget.integrated_jitter([1e9, 1e3], [-100, -100], 3e9)


def frequency_trace(offset_ppm, step_at=0.402e-6, settled_at=1.202e-6, stop=3e-6, target=3.2e9):
    """Reference edges and oscillator cycles: on target, offset_ppm off between step_at and settled_at."""
    time = np.arange(1, round(stop / budget.TREF) + 1) * budget.TREF
    freq = np.where((time > step_at) & (time <= settled_at), target * (1 + offset_ppm * 1e-6), target)
    cycles = np.concatenate(([0.0], np.cumsum(freq[1:] * budget.TREF)))
    return time, cycles


def test_settle_time_of_a_known_trace():
    # 500 ppm until the edge at 1.2 us; an 8-cycle average falls to 100 ppm once 6.4 ns of the error
    # is left in its 32 ns window, so it is dated 28 ns after 1.2 us on the 4 ns grid
    time, cycles = frequency_trace(500.0)
    settle = budget.settle_time(time, cycles, 3.2e9, 0.4e-6)
    print(f"settle {settle * 1e6:.4f} us")
    assert settle == pytest.approx(0.8e-6 + 28e-9, abs=1e-12)
    low, _ = frequency_trace(-500.0)
    assert budget.settle_time(low, _, 3.2e9, 0.4e-6) == pytest.approx(settle, abs=1e-12)


def test_settle_time_fails_without_a_step_or_without_settling():
    time, cycles = frequency_trace(50.0)
    with pytest.raises(ValueError):
        budget.settle_time(time, cycles, 3.2e9, 0.4e-6)
    time, cycles = frequency_trace(500.0, settled_at=5e-6)
    with pytest.raises(ValueError):
        budget.settle_time(time, cycles, 3.2e9, 0.4e-6)


def test_settle_time_refuses_truncated_or_garbled_trace():
    time, cycles = frequency_trace(500.0)
    with pytest.raises(ValueError):
        budget.settle_time(time[:5], cycles[:5], 3.2e9, 0.4e-6)
    with pytest.raises(ValueError):
        budget.settle_time(time, cycles[:-1], 3.2e9, 0.4e-6)
    cycles[300] = float("nan")
    with pytest.raises(ValueError):
        budget.settle_time(time, cycles, 3.2e9, 0.4e-6)


def test_resistor_noise_far_above_the_loop():
    # Far above the crossover the loop no longer acts: L = 2kTR1 |1/(1 + sR1C2 + C2/C1)|^2 (Kvco/f)^2
    loop = budget.Loop(5e9, 10e-6, 6e3, 30e-12, 1.5e-12, 12.3, budget.loop_delay(1e-9))
    freq = 1e9
    onto = 1 / abs(1 + 2j * math.pi * freq * 6e3 * 1.5e-12 + 0.05)
    expected = 2 * budget.BOLTZMANN * 298.15 * 6e3 * onto ** 2 * (5e9 / freq) ** 2
    level = budget.phase_noise_dbc(loop, [freq])["resistor"][0]
    print(f"resistor {level:.2f} dBc/Hz at 1 GHz")
    assert level == pytest.approx(10 * math.log10(expected), abs=0.05)


def test_reference_noise_in_band_is_raised_by_n_squared():
    loop = budget.Loop(5e9, 10e-6, 6e3, 30e-12, 1.5e-12, 12.3, budget.loop_delay(1e-9))
    level = budget.phase_noise_dbc(loop, [10e3], reference_dbc=[-150.0])["reference"][0]
    assert level == pytest.approx(-150 + 20 * math.log10(12.3), abs=0.05)


def test_oscillator_noise_is_suppressed_in_band_and_passed_above():
    loop = budget.Loop(5e9, 10e-6, 6e3, 30e-12, 1.5e-12, 12.3, budget.loop_delay(1e-9))
    levels = budget.phase_noise_dbc(loop, [10e3, 1e9], oscillator_dbc=[-60.0, -140.0])["oscillator"]
    print(levels)
    assert levels[0] < -100
    assert levels[1] == pytest.approx(-140, abs=0.1)


def test_pump_noise_doubles_with_its_duty():
    loop = budget.Loop(5e9, 10e-6, 6e3, 30e-12, 1.5e-12, 12.3, budget.loop_delay(1e-9))
    one = budget.phase_noise_dbc(loop, [1e5], pump_a2=1e-22, pump_duty=0.01)["pump"][0]
    two = budget.phase_noise_dbc(loop, [1e5], pump_a2=1e-22, pump_duty=0.02)["pump"][0]
    assert two - one == pytest.approx(10 * math.log10(2), abs=1e-6)
    # In band: N^2 (2 pi / Icp)^2 i^2 duty / 2
    expected = 10 * math.log10(0.5 * 1e-22 * 0.01 * (12.3 * 2 * math.pi / 10e-6) ** 2)
    assert budget.phase_noise_dbc(loop, [1e3], pump_a2=1e-22, pump_duty=0.01)["pump"][0] == pytest.approx(expected, abs=0.05)


def test_converter_jitter_in_band_returns_its_rms():
    # White edge jitter inside a wide loop comes out as the same rms jitter at the output
    loop = budget.Loop(5e9, 20e-3, 6e3, 30e-12, 0.01e-12, 12.3, 0.0)
    freq = np.geomspace(1e3, 1e9, 4001)
    levels = budget.phase_noise_dbc(loop, freq, edge_jitter=0.5e-12)["converter"]
    jitter = budget.integrated_jitter(freq, levels, 12.3 * budget.FREF, low=1e3, high=budget.FREF / 2)
    print(f"{jitter * 1e12:.3f} ps")
    assert jitter == pytest.approx(0.5e-12, rel=0.05)


def step_trace(step=-100e-12, lead_error=1e-12, tail=2e-12, step_at=0.202e-6):
    """Phase errors at the reference edges: lead_error until step_at, then step decaying to tail."""
    time = np.arange(1, 301) * budget.TREF
    errors = np.where(time < step_at, lead_error, step * np.exp(-(time - step_at) / 0.1e-6) + tail)
    return time, errors


def test_step_response_of_a_known_trace():
    time, errors = step_trace()
    before, first, last = budget.step_response(time, errors, 0.202e-6)
    print(before, first, last)
    assert before == pytest.approx(1e-12)
    assert first == pytest.approx(-100e-12 * math.exp(-2e-9 / 0.1e-6) + 2e-12)
    expected = abs(-100e-12 * math.exp(-(time[-32] - 0.202e-6) / 0.1e-6) + 2e-12)
    assert last == pytest.approx(expected)
    _, rising, _ = budget.step_response(*step_trace(step=100e-12), 0.202e-6)
    assert rising == pytest.approx(-first + 4e-12)


def test_step_response_refuses_short_or_garbled_trace():
    time, errors = step_trace()
    with pytest.raises(ValueError):
        budget.step_response(time[:60], errors[:60], 0.202e-6)
    with pytest.raises(ValueError):
        budget.step_response(time, errors[:-1], 0.202e-6)
    errors[10] = float("nan")
    with pytest.raises(ValueError):
        budget.step_response(time, errors, 0.202e-6)


def test_counted_frequency_over_the_window_before():
    # 3.2 GHz until 0.4 us, then 1% faster: the count before the step sees only the first
    time, cycles = frequency_trace(10000.0)
    assert budget.counted_frequency(time, cycles, 0.4e-6) == pytest.approx(3.2e9, rel=1e-12)
    assert budget.counted_frequency(time, cycles, 0.6e-6) == pytest.approx(3.232e9, rel=1e-12)

    # A window of 4 counts one cycle of the step less than a window of 8 would after 0.4 us + 4 cycles
    after = 0.4e-6 + 4.5 * budget.TREF
    assert budget.counted_frequency(time, cycles, after, 4) == pytest.approx(3.232e9, rel=1e-12)
    assert budget.counted_frequency(time, cycles, after, 8) == pytest.approx(3.216e9, rel=1e-12)


def test_counted_frequency_refuses_short_or_garbled_trace():
    time, cycles = frequency_trace(500.0)
    with pytest.raises(ValueError):
        budget.counted_frequency(time, cycles, 8 * budget.TREF)
    with pytest.raises(ValueError):
        budget.counted_frequency(time[::-1], cycles, 0.4e-6)
    with pytest.raises(ValueError):
        budget.counted_frequency(time, cycles[:-1], 0.4e-6)


def test_step_settings_are_a_step_apart_about_the_middle():
    # A band from 2.8 to 4.2 GHz: 3.2071 GHz and 10% above it, on the 8192nd grid of 250 MHz
    settings = budget.step_settings([2.8e9, 3.4e9, 4.2e9], 1.10)
    start = math.sqrt(2.8e9 * 4.2e9 / 1.10)
    codes = [round(start / budget.FREF * 8192), round(1.10 * start / budget.FREF * 8192)]
    print(settings, codes)
    assert settings == [(code // 8192, code % 8192) for code in codes]
    (n0, f0), (n1, f1) = settings
    assert (n1 + f1 / 8192) / (n0 + f0 / 8192) == pytest.approx(1.10, abs=1e-4)
    assert math.sqrt((n0 + f0 / 8192) * (n1 + f1 / 8192)) * budget.FREF == pytest.approx(math.sqrt(2.8e9 * 4.2e9),
                                                                                          rel=1e-4)


def test_step_settings_refuse_a_narrow_or_garbled_band():
    with pytest.raises(ValueError):
        budget.step_settings([3.0e9, 3.1e9, 3.3e9], 1.10)
    with pytest.raises(ValueError):
        budget.step_settings([2.8e9, 3.4e9, float("nan")], 1.10)
    with pytest.raises(ValueError):
        budget.step_settings([-2.8e9, 3.4e9, 4.2e9], 1.10)


def test_loop_delay_is_half_a_reference_period_plus_latency():
    print(f"loop delay without latency: {budget.loop_delay(0.0) * 1e9:.3f} ns")
    assert budget.loop_delay(0.0) == pytest.approx(2e-9, rel=1e-12)
    assert budget.loop_delay(1.5e-9) == pytest.approx(3.5e-9, rel=1e-12)


def test_operating_point_of_a_known_curve():
    # f = 2 GHz + 2 GHz/V v + 1 GHz/V^2 v^2 gives 2.69 GHz and 2.6 GHz/V at 0.3 V
    curve = {"coeffs": (2e9, 2e9, 1e9), "window": (0.2, 0.5)}
    vctrl, kvco = budget.operating_point(curve, 2.69e9)
    print(f"operating point: {vctrl:.4f} V, {kvco / 1e9:.4f} GHz/V")
    assert vctrl == pytest.approx(0.3, abs=1e-6)
    assert kvco == pytest.approx(2.6e9, rel=1e-6)
    assert budget.operating_point(curve, 2.3e9) is None


def test_oscillator_transfer_peaks_by_the_margin_at_crossover():
    # With G = exp(j(margin - 180 deg)), |1 / (1 + G)| = 1 / (2 sin(margin / 2))
    loop, _, _ = second_order()
    crossover = budget.crossover_hz(loop)
    margin = math.radians(budget.phase_margin_deg(loop))
    found = abs(budget.oscillator_transfer(loop, crossover))
    print(f"oscillator transfer at crossover: {found:.4f}")
    assert found == pytest.approx(1 / (2 * math.sin(margin / 2)), rel=1e-6)
    assert abs(budget.oscillator_transfer(loop, crossover / 100)) < 0.01


def test_step_response_takes_the_largest_of_three_cycles_after_the_step():
    time = np.arange(1, 101) * budget.TREF
    errors = np.full(time.size, 0.5e-12)
    step = np.flatnonzero(time > 0.2e-6)[0]
    errors[step:step + 3] = [-30e-12, -70e-12, 50e-12]
    errors[-32] = 3e-12
    before, first, last = budget.step_response(time, errors, 0.2e-6)
    print(f"before {before * 1e12:.2f} ps, first {first * 1e12:.2f} ps, last {last * 1e12:.2f} ps")
    assert before == pytest.approx(0.5e-12, rel=1e-9, abs=0)
    assert first == pytest.approx(-70e-12, rel=1e-9, abs=0)
    assert last == pytest.approx(3e-12, rel=1e-9, abs=0)
    errors[-32] = 0.5e-12
    errors[-33] = 3e-12
    assert budget.step_response(time, errors, 0.2e-6)[2] == pytest.approx(0.5e-12, rel=1e-9, abs=0)


def test_counted_frequency_leaves_out_a_cycle_ending_at_the_time():
    time = np.arange(1, 41) * budget.TREF
    cycles = np.concatenate((np.arange(20) * 12.0, 19 * 12.0 + np.arange(1, 21) * 13.0)) + 12.0
    at = time[19]
    found = budget.counted_frequency(time, cycles, at)
    print(f"counted before the step: {found / 1e9:.4f} GHz")
    assert found == pytest.approx(3.0e9, rel=1e-12)
    assert budget.counted_frequency(time, cycles, time[20]) == pytest.approx(3.0e9, rel=1e-12)
    assert budget.counted_frequency(time, cycles, time[21]) == pytest.approx(3.03125e9, rel=1e-12)


def test_resistor_noise_divides_between_the_capacitors():
    # R1 in series with C1, C2 across: the source sees Z_C2 / (R1 + Z_C1 + Z_C2) onto VCTRL
    loop = budget.Loop(5e9, 10e-6, 6e3, 30e-12, 10e-12, 12.3, budget.loop_delay(1e-9))
    freq = np.array([1e5, 1e6, 1e7])
    s = 2j * math.pi * freq
    divider = (1 / (s * 10e-12)) / (6e3 + 1 / (s * 30e-12) + 1 / (s * 10e-12))
    expected = divider * 2 * math.pi * 5e9 / s * budget.oscillator_transfer(loop, freq)
    found = budget.resistor_transfer(loop, freq)
    print("resistor transfer:", np.abs(found))
    assert np.abs(found) == pytest.approx(np.abs(expected), rel=1e-9, abs=0)
    assert np.abs(found[0] / budget.oscillator_transfer(loop, freq[0]) * s[0] / (2 * math.pi * 5e9)) == \
        pytest.approx(0.75, rel=1e-3)
