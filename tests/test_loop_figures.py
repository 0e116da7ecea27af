"""Loop run figure tests"""

import numpy as np
import pytest

from kerfrac import loop_figures as lf

TREF = 4e-9
REF = np.arange(10) * TREF + 1e-9


# Edges per reference cycle

def test_one_feedback_edge_each_cycle():
    fb = REF + 30e-12
    assert list(lf.edges_per_cycle(REF, fb)) == [1] * 10
    assert lf.missing_or_extra(REF, fb) == 0


def test_missing_and_doubled_edges_are_counted():
    fb = np.sort(np.concatenate((np.delete(REF, 3) - 20e-12, [REF[6] + 1.5e-9])))
    per_cycle = lf.edges_per_cycle(REF, fb)
    assert per_cycle[3] == 0
    assert per_cycle[6] == 2
    assert lf.missing_or_extra(REF, fb) == 2


def test_edge_just_inside_half_period_counts_in_its_own_cycle():
    fb = REF.copy()
    fb[4] = REF[4] - 0.49 * TREF
    assert lf.missing_or_extra(REF, fb) == 0
    fb[4] = REF[4] - 0.51 * TREF
    assert list(lf.edges_per_cycle(REF, fb))[3:5] == [2, 0]


def test_edge_on_a_boundary_counts_in_the_later_cycle():
    fb = REF.copy()
    fb[4] = REF[3] + (REF[4] - REF[3]) / 2
    print("edges per cycle, one on a boundary:", list(lf.edges_per_cycle(REF, fb)))
    assert list(lf.edges_per_cycle(REF, fb)) == [1] * 10
    fb[4] = REF[4] + (REF[5] - REF[4]) / 2
    assert list(lf.edges_per_cycle(REF, fb))[3:6] == [1, 0, 2]


def test_no_feedback_edges_at_all():
    assert lf.missing_or_extra(REF, []) == 10


def test_edges_refuse_garbled_input():
    with pytest.raises(ValueError):
        lf.edges_per_cycle(REF[::-1], REF)
    with pytest.raises(ValueError):
        lf.edges_per_cycle([REF[0]], REF)
    with pytest.raises(ValueError):
        lf.edges_per_cycle(REF, [1e-9, float("nan")])


# Count and sign errors

def test_count_errors_known_answer():
    assert lf.count_errors([15, 16, 16, 15], [15, 16, 16, 15]) == 0
    assert lf.count_errors([15, 32, 16, 15], [15, 16, 16, 15]) == 1
    assert lf.count_errors([16, 15], [15, 16]) == 2


def test_count_errors_refuse_mismatched_or_empty():
    with pytest.raises(ValueError):
        lf.count_errors([15, 16], [15])
    with pytest.raises(ValueError):
        lf.count_errors([], [])
    with pytest.raises(ValueError):
        lf.count_errors(["x"], [15])


def test_sign_errors_known_answer():
    errors = [20e-12, -10e-12, 5e-12]
    assert lf.sign_errors([1e-15, -2e-15, 3e-15], errors) == 0
    assert lf.sign_errors([-1e-15, -2e-15, 3e-15], errors) == 1
    assert lf.sign_errors([-1e-15, 2e-15, -3e-15], errors) == 3
    assert lf.sign_errors([0.0, -2e-15, 3e-15], errors) == 1


def test_sign_errors_refuse_bad_input():
    with pytest.raises(ValueError):
        lf.sign_errors([1e-15], [1e-12, 2e-12])
    with pytest.raises(ValueError):
        lf.sign_errors([float("inf"), 1e-15], [1e-12, -1e-12])


def test_sign_errors_refuse_errors_of_one_sign():
    # A pump that only pumps down passes every cycle of a run whose errors are all negative
    errors = [-20e-12, -15e-12, -11e-12]
    with pytest.raises(ValueError, match="both signs"):
        lf.sign_errors([-1e-15, -1e-15, -1e-15], errors)
    with pytest.raises(ValueError, match="both signs"):
        lf.sign_errors([1e-15, 1e-15], [3e-12, 0.0])


# Pump charge from the output current

def pulses(t, edges, charges, width=10e-12):
    """Gaussian current pulses of the given charges, centred 30 ps after each edge."""
    current = np.zeros_like(t)
    for edge, charge in zip(edges, charges):
        current += charge / (width * np.sqrt(2 * np.pi)) * np.exp(-0.5 * ((t - edge - 30e-12) / width) ** 2)
    return current


T = np.linspace(0, 11 * TREF, 440001)
CHARGES = np.array([0.3, -0.5, 0.2, 0.4, -0.1, 0.6, -0.3, 0.25, -0.45, 0.15]) * 1e-15


def test_pump_charges_known_answer():
    current = pulses(T, REF, np.concatenate(([2e-15], CHARGES[:9])))
    charges = lf.pump_charges(T, current, REF, 1e-9)
    assert charges.size == 9
    assert np.allclose(charges, CHARGES[:9], atol=1e-19)


def test_pump_charges_belong_to_their_own_edge():
    # A pulse up to a nanosecond after a REF edge counts there, not at the next edge
    current = pulses(T, REF + 0.9e-9, np.concatenate(([0.0], CHARGES[:9])))
    charges = lf.pump_charges(T, current, REF, 1e-9)
    assert np.allclose(charges, CHARGES[:9], atol=1e-19)
    assert lf.pump_charges(T, 2 * current, REF, 1e-9) == pytest.approx(2 * charges, abs=1e-19)
    assert lf.pump_charges(T, -current, REF, 1e-9) == pytest.approx(-charges, abs=1e-19)


def test_pump_charges_ignore_ring_ripple_on_the_nodes():
    # VCTRL ripples 0.52 mV peak to peak at the ring's frequency, and its displacement
    # current through 10 fF of pump output reaches the pump's series source. A 30 pF
    # filter sampled at two instants would read it as about 16 fC, far above the pulses.
    ring = 3.83e9
    ripple = 0.26e-3 * np.sin(2 * np.pi * ring * T)
    displacement = 10e-15 * np.gradient(ripple, T)
    current = pulses(T, REF, np.concatenate(([0.0], CHARGES[:9]))) + displacement
    charges = lf.pump_charges(T, current, REF, 1e-9)
    assert np.allclose(charges, CHARGES[:9], atol=1e-17)
    assert lf.sign_errors(charges, CHARGES[:9] * 1e3) == 0


def test_pump_charges_refuse_bad_input():
    current = pulses(T, REF, np.zeros(10))
    with pytest.raises(ValueError):
        lf.pump_charges(T, current[:-1], REF, 1e-9)
    with pytest.raises(ValueError):
        lf.pump_charges(T, current, REF, 5e-9)
    with pytest.raises(ValueError):
        lf.pump_charges(T, current, REF, 0.0)
    with pytest.raises(ValueError):
        lf.pump_charges(T[:1000], current[:1000], REF, 1e-9)
    with pytest.raises(ValueError):
        lf.pump_charges(T, current, REF[::-1], 1e-9)
    bad = current.copy()
    bad[5] = float("nan")
    with pytest.raises(ValueError):
        lf.pump_charges(T, bad, REF, 1e-9)


# Modulus of each division cycle

def mod_bus(t, ends, moduli, delay, vdd=0.7):
    """MOD bits, MSB first, set `delay` after each cycle's start to the modulus of that cycle."""
    value = np.full(t.size, moduli[0])
    for start, modulus in zip(ends[:-1], moduli):
        value = np.where(t >= start + delay, modulus, value)
    return [vdd * ((value >> bit) & 1) for bit in range(4, -1, -1)]


DIVOUT = REF - 0.2e-9
MODULI = [15, 16, 15, 16, 16, 15, 16, 15, 15]


def test_cycle_moduli_known_answer():
    bits = mod_bus(T, DIVOUT, MODULI, 0.6e-9)
    assert list(lf.cycle_moduli(T, bits, DIVOUT, 0.35, 0.3e-9)) == MODULI


def test_cycle_moduli_fail_when_read_a_cycle_early():
    # MOD set late in its cycle: a read at the cycle's start would give the one before
    bits = mod_bus(T, DIVOUT, MODULI, 3.0e-9)
    assert list(lf.cycle_moduli(T, bits, DIVOUT, 0.35, 0.3e-9)) == MODULI
    early = lf.cycle_moduli(T, bits, DIVOUT, 0.35, 3.9e-9)
    assert list(early) != MODULI


def test_cycle_moduli_bit_order_and_weights():
    bits = mod_bus(T, DIVOUT, [31, 8, 17, 1, 30, 16, 15, 12, 9], 0.6e-9)
    assert list(lf.cycle_moduli(T, bits, DIVOUT, 0.35, 0.3e-9)) == [31, 8, 17, 1, 30, 16, 15, 12, 9]


def test_cycle_moduli_refuse_bad_input():
    bits = mod_bus(T, DIVOUT, MODULI, 0.6e-9)
    with pytest.raises(ValueError):
        lf.cycle_moduli(T, bits, DIVOUT, 0.35, 0.0)
    with pytest.raises(ValueError):
        lf.cycle_moduli(T, bits, DIVOUT, 0.35, 5e-9)
    with pytest.raises(ValueError):
        lf.cycle_moduli(T, [], DIVOUT, 0.35, 0.3e-9)
    with pytest.raises(ValueError):
        lf.cycle_moduli(T, [bit[:-1] for bit in bits], DIVOUT, 0.35, 0.3e-9)
    with pytest.raises(ValueError):
        lf.cycle_moduli(T, bits, DIVOUT[::-1], 0.35, 0.3e-9)


# Cycle-to-cycle change

def test_cycle_change_rms_known_answer():
    errors = np.array([-20, -18, -16, -14, -12, 28, 26, 24, 22, 20, 18]) * 1e-12
    assert lf.cycle_change_rms(errors, 5) == pytest.approx(2e-12)
    assert lf.cycle_change_rms(errors) == pytest.approx(np.sqrt((9 * 4 + 1600) / 10) * 1e-12)
    assert lf.cycle_change_rms(errors, 4) > 10e-12


def test_cycle_change_rms_refuses_bad_step():
    errors = [1e-12, 2e-12, 4e-12]
    with pytest.raises(ValueError):
        lf.cycle_change_rms(errors, 0)
    with pytest.raises(ValueError):
        lf.cycle_change_rms(errors, 3)
    with pytest.raises(ValueError):
        lf.cycle_change_rms(errors, 1.0)
    with pytest.raises(ValueError):
        lf.cycle_change_rms([1e-12, 2e-12], 1)
    with pytest.raises(ValueError):
        lf.cycle_change_rms([1e-12, float("nan")])


# Relative error

def test_relative_error_known_answer_and_sign():
    assert lf.relative_error(4.004e9, 4.0e9) == pytest.approx(1e-3)
    assert lf.relative_error(3.996e9, 4.0e9) == pytest.approx(-1e-3)
    assert lf.relative_error(8.0e9, 4.0e9) == pytest.approx(1.0)


def test_relative_error_refuses_bad_target():
    with pytest.raises(ValueError):
        lf.relative_error(1.0, 0.0)
    with pytest.raises(ValueError):
        lf.relative_error(float("nan"), 4e9)


# Follower edges ahead of the bench's reference ring

def test_followed_edges_delays_and_rest():
    fb = [1e-9, 5e-9, 9e-9, 13e-9]
    ref = [1.03e-9, 5.04e-9, 9.02e-9, 13.02e-9]
    delays, rest = lf.followed_edges(ref, fb, 2, 100e-12)
    assert delays == pytest.approx([30e-12, 40e-12])
    assert rest == pytest.approx([9.02e-9, 13.02e-9])


def test_followed_edges_count_is_not_off_by_one():
    fb = [1e-9, 5e-9, 9e-9]
    ref = [1.03e-9, 5.03e-9, 9.03e-9]
    _, rest = lf.followed_edges(ref, fb, 1, 100e-12)
    assert len(rest) == 2
    _, rest = lf.followed_edges(ref, fb, 2, 100e-12)
    assert len(rest) == 1


def test_followed_edges_refuses_a_ref_edge_ahead_of_fb():
    # REF 30 ps early: it follows the FB edge of the cycle before, 4 ns back
    with pytest.raises(ValueError, match="follows no FB edge"):
        lf.followed_edges([0.97e-9, 4.97e-9, 8.97e-9], [1e-9, 5e-9, 9e-9], 2, 100e-12)


def test_followed_edges_refuses_a_late_ref_edge():
    with pytest.raises(ValueError, match="follows no FB edge"):
        lf.followed_edges([1.03e-9, 5.2e-9, 9.2e-9], [1e-9, 5e-9, 9e-9], 2, 100e-12)


def test_followed_edges_refuses_too_few_edges_and_bad_input():
    with pytest.raises(ValueError):
        lf.followed_edges([1.03e-9, 5.03e-9], [1e-9, 5e-9], 2, 100e-12)
    with pytest.raises(ValueError):
        lf.followed_edges([1.03e-9, float("nan"), 9e-9], [1e-9, 5e-9], 1, 100e-12)
    with pytest.raises(ValueError):
        lf.followed_edges([1.03e-9, 5.03e-9, 9e-9], [], 1, 100e-12)
    with pytest.raises(ValueError):
        lf.followed_edges([1.03e-9, 5.03e-9, 9e-9], [1e-9], 1, -1e-12)


# Code changes against the clock edge before them

def _bit(t, changes, start=0.0):
    level = np.full(t.size, start)
    for k, at in enumerate(changes):
        level[t >= at] = 0.7 if (start == 0) == (k % 2 == 0) else 0.0
    return level


def test_change_delays_of_two_bits():
    t = np.arange(0, 10e-9, 1e-12)
    clock = [1e-9, 5e-9]
    bits = [_bit(t, [1.4e-9, 5.38e-9]), _bit(t, [1.39e-9])]
    delays = lf.change_delays(t, bits, clock, 0.35)
    assert delays == pytest.approx([0.38e-9, 0.39e-9, 0.4e-9], abs=2e-12)


def test_change_delays_takes_the_edge_before_not_after():
    t = np.arange(0, 10e-9, 1e-12)
    delays = lf.change_delays(t, [_bit(t, [4.9e-9])], [1e-9, 5e-9], 0.35)
    assert delays == pytest.approx([3.9e-9], abs=2e-12)


def test_change_delays_leaves_out_changes_outside_the_cycles():
    t = np.arange(0, 12e-9, 1e-12)
    delays = lf.change_delays(t, [_bit(t, [0.5e-9, 1.2e-9, 9.5e-9])], [1e-9, 5e-9], 0.35)
    assert delays == pytest.approx([0.2e-9], abs=2e-12)


def test_change_delays_refuses_bad_input():
    t = np.arange(0, 10e-9, 1e-12)
    with pytest.raises(ValueError):
        lf.change_delays(t, [], [1e-9, 5e-9], 0.35)
    with pytest.raises(ValueError):
        lf.change_delays(t, [_bit(t, [2e-9])[:-1]], [1e-9, 5e-9], 0.35)
    with pytest.raises(ValueError):
        lf.change_delays(t, [_bit(t, [2e-9])], [1e-9], 0.35)
    with pytest.raises(ValueError):
        lf.change_delays(t, [_bit(t, [2e-9])], [5e-9, 1e-9], 0.35)
