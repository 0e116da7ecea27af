"""Pump figure tests"""

import math

import pytest

from kerfrac import pump


def close(value):
    """Equal to within a part in 10^9; pytest.approx's default absolute tolerance would pass any picoseconds."""
    return pytest.approx(value, rel=1e-9, abs=0)

BOTH = (0.5e-9, 1.0e-9)
ALONE = (0.1e-9, 0.2e-9)


def marks(up, down, edge=0.3e-15):
    """Charge into VCTRL at the five marks, each pulse adding its switching charge edge."""
    pulses = [(up - down) * BOTH[0], (up - down) * BOTH[1], -down * ALONE[0], -down * ALONE[1]]
    charges = [1e-15]
    for charge in pulses:
        charges.append(charges[-1] + charge + edge)
    return charges


@pytest.mark.parametrize("up, down", [(3.0e-6, 2.9e-6), (2.9e-6, 3.0e-6), (17.5e-6, 17.5e-6)])
def test_currents_from_charges(up, down):
    found = pump.currents_from_charges(marks(up, down), BOTH, ALONE)
    print(f"up {up * 1e6:.2f} uA, down {down * 1e6:.2f} uA: found {found[0] * 1e6:.4f}, {found[1] * 1e6:.4f}")
    assert found == pytest.approx((up, down), rel=1e-9, abs=0)


def test_currents_refuse_bad_charges():
    with pytest.raises(ValueError):
        pump.currents_from_charges(marks(3e-6, 3e-6)[:4], BOTH, ALONE)
    with pytest.raises(ValueError):
        pump.currents_from_charges(marks(3e-6, 3e-6)[:4] + [math.nan], BOTH, ALONE)
    with pytest.raises(ValueError):
        pump.currents_from_charges(marks(3e-6, 3e-6), BOTH[::-1], ALONE)


def test_mismatch_sign_and_scale():
    assert pump.mismatch_pct(3.1e-6, 2.9e-6) == close(100 * 0.2 / 3.0)
    assert pump.mismatch_pct(2.9e-6, 3.1e-6) == close(-100 * 0.2 / 3.0)
    with pytest.raises(ValueError):
        pump.mismatch_pct(-1e-6, 1e-6)


def test_unit_current_counts_code_plus_one():
    assert pump.unit_current(15e-6, 13e-6, 6) == close(2e-6)
    assert pump.unit_current(2e-6, 2e-6, 0) == close(2e-6)
    with pytest.raises(ValueError):
        pump.unit_current(2e-6, 2e-6, 16)


@pytest.mark.parametrize("sign", [1, -1])
def test_static_offset_adds_magnitudes(sign):
    # 2% over 40 ps is 0.8 ps, and the arbiter adds 0.05 ps whichever way it points
    shares = [sign * 0.02, sign * 0.005, sign * 0.01]
    for arbiter in (0.05e-12, -0.05e-12):
        assert pump.static_offset(shares, 40e-12, arbiter) == close(0.85e-12)


def test_static_offset_takes_the_largest_share_either_sign():
    assert pump.static_offset([0.01, -0.03, 0.02], 40e-12, 0.0) == close(1.2e-12)
    assert pump.static_offset([-0.01, 0.03, -0.02], 40e-12, 0.0) == close(1.2e-12)
    assert pump.static_offset([0.02], 20e-12, 0.1e-12) == close(0.5e-12)


def test_static_offset_refuses_bad_input():
    for shares, reset, arbiter in [([], 40e-12, 0.0), ([math.nan], 40e-12, 0.0), ([0.01], 0.0, 0.0),
                                   ([0.01], -40e-12, 0.0), ([0.01], 40e-12, math.inf), ("0.01", 40e-12, 0.0)]:
        with pytest.raises(ValueError):
            pump.static_offset(shares, reset, arbiter)


def test_arbiter_threshold_from_unsorted_decisions():
    leads = [0.6, -0.6, 0.4, -0.4, 0.2, -0.2, 0.1, -0.1]
    decisions = [(lead * 1e-12, lead > 0.15) for lead in leads]
    offset, resolution = pump.arbiter_threshold(decisions)
    assert offset == close(0.15e-12)
    assert resolution == close(0.05e-12)
    flipped = [(lead * 1e-12, lead > -0.3) for lead in leads]
    assert pump.arbiter_threshold(flipped)[0] == close(-0.3e-12)


def test_arbiter_threshold_refuses_no_flip_or_two_flips():
    with pytest.raises(ValueError):
        pump.arbiter_threshold([(0.1e-12, True), (-0.1e-12, True)])
    with pytest.raises(ValueError):
        pump.arbiter_threshold([(0.2e-12, True), (0.1e-12, False), (-0.1e-12, True), (-0.2e-12, False)])


def test_lock_window_counts_each_kind_and_skips_the_first_cycle():
    offsets = [0.0, 0.0, -200e-12, 0.0, 200e-12]
    right = [0.0, 0.7, 0.0, 0.7, 0.0]
    assert pump.lock_window_errors(right, offsets, 0.7) == {"on_time": 0, "early": 0, "late": 0}
    assert pump.lock_window_errors([0.7, 0.0, 0.7, 0.7, 0.7], offsets, 0.7) == {"on_time": 1, "early": 1, "late": 1}
    assert pump.lock_window_errors([0.7, 0.7, 0.0, 0.0, 0.0], offsets, 0.7) == {"on_time": 1, "early": 0, "late": 0}


def test_lock_window_refuses_undecided_or_short_input():
    with pytest.raises(ValueError):
        pump.lock_window_errors([0.0, 0.35], [0.0, 0.0], 0.7)
    with pytest.raises(ValueError):
        pump.lock_window_errors([0.0, 0.7], [0.0], 0.7)


def test_reset_pulse_is_the_overlap():
    assert pump.reset_pulse(1.00e-9, 1.04e-9, 1.01e-9, 1.05e-9) == close(30e-12)
    assert pump.reset_pulse(1.01e-9, 1.05e-9, 1.00e-9, 1.04e-9) == close(30e-12)
    with pytest.raises(ValueError):
        pump.reset_pulse(1.00e-9, 1.02e-9, 1.03e-9, 1.05e-9)


def test_late_charge_share():
    assert pump.late_charge_pct(2 * 3e-6 * 3.5e-9, 3e-6, 3.5e-9) == close(200.0)
    with pytest.raises(ValueError):
        pump.late_charge_pct(1e-15, 0.0, 3.5e-9)


def test_net_pump_time_sign():
    assert pump.net_pump_time(3.53e-9, 0.03e-9) == close(3.5e-9)
    assert pump.net_pump_time(0.03e-9, 3.53e-9) == close(-3.5e-9)
    with pytest.raises(ValueError):
        pump.net_pump_time(3.5e-9, 0.0)


def test_lock_window_keeps_early_and_late_apart():
    offsets = [0.0, -200e-12, -200e-12, 200e-12, 0.0]
    wrong = pump.lock_window_errors([0.0, 0.7, 0.7, 0.0, 0.7], offsets, 0.7)
    print("wrong decisions:", wrong)
    assert wrong == {"on_time": 0, "early": 2, "late": 0}
    wrong = pump.lock_window_errors([0.0, 0.0, 0.0, 0.7, 0.7], offsets, 0.7)
    assert wrong == {"on_time": 0, "early": 0, "late": 1}


def test_reset_pulse_refuses_pulses_that_only_touch():
    with pytest.raises(ValueError):
        pump.reset_pulse(1.00e-9, 1.02e-9, 1.02e-9, 1.05e-9)
    with pytest.raises(ValueError):
        pump.reset_pulse(1.02e-9, 1.05e-9, 1.00e-9, 1.02e-9)
