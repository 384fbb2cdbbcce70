import math

import numpy as np
import pytest

from wachtel import settling

STEP = 10e-9
TAU = 2e-9


def exponential(rising=True, amplitude=1e-3, level=10e-3, points=4001):
    time = np.linspace(0, 100e-9, points)
    sign = 1 if rising else -1
    values = level + sign * amplitude * (1 - np.exp(-np.clip(time - STEP, 0, None) / TAU))
    return time, values


def pulse(height, level=5e-3, width=1e-9):
    time = np.linspace(0, 50e-9, 5001)
    values = np.full_like(time, level)
    values[(time >= 20e-9) & (time < 20e-9 + width)] += height
    return time, values


# settling time

@pytest.mark.parametrize("rising", [True, False])
def test_exponential_settles_at_tau_ln_100(rising):
    time, values = exponential(rising)
    found = settling.settling_time(time, values, STEP, (8e-9, STEP), (95e-9, 100e-9))
    assert found.time == pytest.approx(TAU * math.log(100), rel=0.01)
    assert found.band == pytest.approx(1e-5, rel=1e-3)
    assert (found.final - found.before) * (1 if rising else -1) == pytest.approx(1e-3, rel=1e-3)


def test_wider_band_settles_sooner():
    time, values = exponential()
    found = settling.settling_time(time, values, STEP, (8e-9, STEP), (95e-9, 100e-9), fraction=0.1)
    assert found.time == pytest.approx(TAU * math.log(10), rel=0.01)


def test_floor_sets_the_band_for_a_small_step():
    time, values = exponential(amplitude=1e-6)
    found = settling.settling_time(time, values, STEP, (8e-9, STEP), (95e-9, 100e-9), floor=0.5e-6)
    assert found.band == 0.5e-6
    assert found.time == pytest.approx(TAU * math.log(2), rel=0.02)


def test_late_excursion_counts():
    time, values = exponential()
    values = values.copy()
    values[(time > 40e-9) & (time < 41e-9)] += 5e-5
    found = settling.settling_time(time, values, STEP, (8e-9, STEP), (95e-9, 100e-9))
    assert 30e-9 < found.time < 31.1e-9


def test_no_change_and_no_floor_fails():
    time = np.linspace(0, 100e-9, 101)
    with pytest.raises(settling.SettlingError):
        settling.settling_time(time, np.ones_like(time), STEP, (8e-9, STEP), (95e-9, 100e-9))


def test_final_window_before_the_step_fails():
    time, values = exponential()
    with pytest.raises(settling.SettlingError):
        settling.settling_time(time, values, STEP, (2e-9, 4e-9), (5e-9, 8e-9))


# disturbance

@pytest.mark.parametrize("height", [50e-6, -50e-6])
def test_pulse_gives_its_height(height):
    time, values = pulse(height)
    assert settling.disturbance_pct(time, values, 15e-9, 50e-9, (13e-9, 15e-9)) == pytest.approx(1.0, rel=1e-6)


def test_pulse_before_the_step_is_not_counted():
    time, values = pulse(50e-6)
    assert settling.disturbance_pct(time, values, 30e-9, 50e-9, (28e-9, 30e-9)) == pytest.approx(0, abs=1e-9)


@pytest.mark.parametrize("order", [(20e-6, 60e-6), (60e-6, 20e-6)])
def test_larger_of_two_pulses_either_order(order):
    time = np.linspace(0, 50e-9, 5001)
    values = np.full_like(time, 4e-3)
    values[(time >= 20e-9) & (time < 21e-9)] -= order[0]
    values[(time >= 30e-9) & (time < 31e-9)] -= order[1]
    assert settling.disturbance_pct(time, values, 15e-9, 50e-9, (13e-9, 15e-9)) == pytest.approx(1.5, rel=1e-6)


def test_disturbance_of_a_zero_level_fails():
    time = np.linspace(0, 50e-9, 51)
    with pytest.raises(settling.SettlingError):
        settling.disturbance_pct(time, np.zeros_like(time), 15e-9, 50e-9, (13e-9, 15e-9))


# excursion past a step

@pytest.mark.parametrize("sign", [1, -1])
def test_glitch_past_a_step_either_way(sign):
    time = np.linspace(0, 50e-9, 5001)
    values = np.where(time < 20e-9, 0.0, sign * 5e-3)
    values[(time >= 20e-9) & (time < 21e-9)] = -sign * 55e-3
    found = settling.excursion(time, values, 20e-9, 50e-9, (15e-9, 19.5e-9), (45e-9, 50e-9))
    assert found == pytest.approx(55e-3, rel=1e-6)


def test_clean_step_has_no_excursion():
    time = np.linspace(0, 50e-9, 5001)
    values = np.where(time < 20e-9, 0.0, 5e-3)
    assert settling.excursion(time, values, 20e-9, 50e-9, (15e-9, 20e-9), (45e-9, 50e-9)) == 0


# garbage

@pytest.mark.parametrize("case", ["empty", "nan", "backwards", "short", "outside"])
def test_garbage_fails(case):
    time, values = exponential()
    if case == "empty":
        time, values = np.array([]), np.array([])
    elif case == "nan":
        values = values.copy()
        values[100] = np.nan
    elif case == "backwards":
        time = time[::-1].copy()
    elif case == "short":
        values = values[:-1]
    before, final = ((8e-9, STEP), (95e-9, 100e-9)) if case != "outside" else ((8e-9, STEP), (95e-9, 120e-9))
    with pytest.raises(settling.SettlingError):
        settling.settling_time(time, values, STEP, before, final)
    with pytest.raises(settling.SettlingError):
        settling.disturbance_pct(time, values, STEP, 120e-9 if case == "outside" else 100e-9, before)
    with pytest.raises(settling.SettlingError):
        settling.excursion(time, values, STEP, 100e-9, before, final)
