import math

import pytest

from wachtel import passives

TONE = 8e9


def test_series_resistance_of_a_known_part():
    # 0.9 ohm in series with 0.7 nH at 8 GHz, driven by 1 mA
    impedance = complex(0.9, 2 * math.pi * TONE * 0.7e-9)
    assert passives.series_ohm(impedance * 1e-3, 1e-3) == pytest.approx(0.9)
    assert passives.series_nh(impedance * 1e-3, 1e-3, TONE) == pytest.approx(0.7)
    assert passives.series_ohm(2 * 0.9 * 1e-3, 1e-3) == pytest.approx(1.8)


def test_series_resistance_refuses_a_swapped_current():
    with pytest.raises(passives.PassiveError):
        passives.series_ohm(0.9e-3, -1e-3)


def test_shunt_capacitance_of_a_known_part():
    # 150 fF at 8 GHz takes j w C V
    current = 1j * 2 * math.pi * TONE * 150e-15
    assert passives.shunt_ff(1.0, current, TONE) == pytest.approx(150)
    assert passives.shunt_ff(1.0, 2 * current, TONE) == pytest.approx(300)
    assert passives.shunt_ff(1.0, current, 2 * TONE) == pytest.approx(75)


def test_shunt_capacitance_refuses_a_swapped_current():
    with pytest.raises(passives.PassiveError):
        passives.shunt_ff(1.0, -1j * 2 * math.pi * TONE * 150e-15, TONE)


@pytest.mark.parametrize("voltage, current", [(None, 1e-3), ("x", 1e-3), (math.nan, 1e-3), (1.0, 0)])
def test_garbled_readings_fail(voltage, current):
    with pytest.raises(passives.PassiveError):
        passives.series_ohm(voltage, current)


@pytest.mark.parametrize("frequency", [0, -8e9, math.inf, None])
def test_bad_frequency_fails(frequency):
    with pytest.raises(passives.PassiveError):
        passives.shunt_ff(1.0, 1e-3j, frequency)
