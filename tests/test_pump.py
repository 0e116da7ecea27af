"""Pump code tests"""

import math

import pytest

from kerfrac import pump

UNIT = 2.5e-6
R1 = 6e3


def kvco_for(code, n_ratio=16, unit=UNIT, r1=R1):
    """Gain at which a code puts crossover exactly at 3.5 MHz."""
    return n_ratio * 2 * math.pi * 3.5e6 / (unit * (code + 1) * r1)


def test_exact_gain_gives_its_code():
    for code in (0, 3, 6, 11, 15):
        print(f"code {code}: gain {kvco_for(code) / 1e9:.3f} GHz/V")
        assert pump.pump_code(kvco_for(code), 16, UNIT, R1) == code


def test_crossover_of_the_chosen_code():
    kvco = 4.2e9
    code = pump.pump_code(kvco, 16, UNIT, R1)
    assert abs(pump.crossover(kvco, 16, UNIT, R1, code) / 3.5e6 - 1) < 0.08


def test_double_gain_halves_the_current():
    low = pump.pump_code(kvco_for(7), 16, UNIT, R1)
    high = pump.pump_code(2 * kvco_for(7), 16, UNIT, R1)
    assert (low, high) == (7, 3)


def test_division_ratio_direction():
    # A larger N needs more current, a smaller N less
    assert pump.pump_code(kvco_for(5, n_ratio=12), 16, UNIT, R1) > 5
    assert pump.pump_code(kvco_for(5, n_ratio=12), 8, UNIT, R1) < 5


def test_resistor_spread_moves_the_code():
    # Measured unit current and R1 both enter, in the same direction
    nominal = pump.pump_code(kvco_for(7), 16, UNIT, R1)
    assert pump.pump_code(kvco_for(7), 16, UNIT / 2, R1) == 2 * (nominal + 1) - 1
    assert pump.pump_code(kvco_for(7), 16, UNIT, R1 / 2) == 2 * (nominal + 1) - 1


def test_codes_clip():
    assert pump.pump_code(1e6, 16, UNIT, R1) == 15
    assert pump.pump_code(1e15, 16, UNIT, R1) == 0


@pytest.mark.parametrize("bad", [0, -1e9, float("nan"), float("inf"), None, "fast"])
def test_bad_gain_fails(bad):
    with pytest.raises(ValueError):
        pump.pump_code(bad, 16, UNIT, R1)


@pytest.mark.parametrize("field", range(3))
def test_bad_other_inputs_fail(field):
    values = [16, UNIT, R1]
    values[field] = float("nan")
    with pytest.raises(ValueError):
        pump.pump_code(4e9, *values)
    values[field] = 0
    with pytest.raises(ValueError):
        pump.pump_code(4e9, *values)


def test_crossover_refuses_a_code_out_of_range():
    with pytest.raises(ValueError):
        pump.crossover(4e9, 16, UNIT, R1, 16)
    with pytest.raises(ValueError):
        pump.crossover(4e9, 16, UNIT, R1, 2.0)
