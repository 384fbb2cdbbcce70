import math

import numpy as np
import pytest

from wachtel.boost import MeasurementError, boost_db, level, pulse_width, smallest_step, tone_amplitude

TONE = 8e9


def uneven_time(stop, count=4000, seed=3):
    """Time points with uneven steps, as a transient run gives them."""
    steps = np.random.default_rng(seed).uniform(0.2, 1.8, count)
    return np.concatenate([[0.0], np.cumsum(steps)]) * stop / steps.sum()


# tone amplitude

def test_sine_amplitude():
    time = uneven_time(3e-9)
    signal = 0.3 * np.sin(2 * np.pi * TONE * time + 0.4) + 0.05
    assert tone_amplitude(time, signal, TONE, 0.5e-9, 16) == pytest.approx(0.3, rel=2e-3)


def test_square_wave_fundamental():
    time = np.linspace(0, 2e-9, 20001)
    signal = np.sign(np.sin(2 * np.pi * TONE * time + 1e-3))
    assert tone_amplitude(time, signal, TONE, 0.0, 8) == pytest.approx(4 / math.pi, rel=5e-3)


def test_other_tones_do_not_leak():
    time = np.linspace(0, 2e-9, 20001)
    signal = 0.2 * np.cos(2 * np.pi * TONE * time) + 0.5 * np.cos(2 * np.pi * 3 * TONE * time) + 0.4
    assert tone_amplitude(time, signal, TONE, 0.0, 16) == pytest.approx(0.2, rel=2e-3)


def test_inverted_reference_gives_the_same_amplitude():
    time = uneven_time(3e-9)
    signal = 0.3 * np.sin(2 * np.pi * TONE * time)
    assert tone_amplitude(time, -signal, TONE, 0.5e-9, 16) == pytest.approx(
        tone_amplitude(time, signal, TONE, 0.5e-9, 16), rel=1e-9)


# boost

def test_factor_two_is_6_02_db():
    time = uneven_time(3e-9)
    reference = tone_amplitude(time, 0.3 * np.sin(2 * np.pi * TONE * time), TONE, 0.5e-9, 16)
    boosted = tone_amplitude(time, 0.6 * np.sin(2 * np.pi * TONE * time), TONE, 0.5e-9, 16)
    assert boost_db(boosted, reference) == pytest.approx(6.0206, abs=0.02)
    assert boost_db(reference, boosted) == pytest.approx(-6.0206, abs=0.02)


@pytest.mark.parametrize("reference", [-0.3, 0.0, float("nan"), None, "0.3"])
def test_bad_reference_raises(reference):
    with pytest.raises(MeasurementError):
        boost_db(0.6, reference)


def test_bad_amplitude_raises():
    with pytest.raises(MeasurementError):
        boost_db(-0.6, 0.3)


# smallest step

def test_smallest_step_in_either_order():
    assert smallest_step([0.0, 1.0, 1.5, 3.5]) == pytest.approx(0.5)
    assert smallest_step([0.0, 0.5, 1.5, 3.5]) == pytest.approx(0.5)
    assert smallest_step([0.0, 2.0, 3.0, 3.2]) == pytest.approx(0.2)


def test_falling_step_is_negative():
    assert smallest_step([0.0, 1.0, 0.7, 2.0]) == pytest.approx(-0.3)


@pytest.mark.parametrize("values", [[], [1.0], [0.0, float("nan"), 1.0], [[0.0, 1.0], [2.0, 3.0]]])
def test_smallest_step_refuses(values):
    with pytest.raises(MeasurementError):
        smallest_step(values)


# level

def test_level_of_a_settled_run():
    time = np.array([0.0, 1e-9, 1.001e-9, 3e-9])
    signal = np.array([-0.3, -0.3, 0.3, 0.3])
    assert level(time, signal, 2e-9, 3e-9) == pytest.approx(0.3)
    assert level(time, signal, 0.0, 0.9e-9) == pytest.approx(-0.3)


def test_level_of_a_ramp_is_its_middle():
    time = np.linspace(0, 1e-9, 11)
    assert level(time, 2 * time / 1e-9, 0.2e-9, 0.6e-9) == pytest.approx(0.8, rel=1e-3)


# pulse width

def test_rectangle_width():
    time = np.array([0.0, 100e-12, 100.1e-12, 178e-12, 178.1e-12, 500e-12])
    pulse = np.array([0.0, 0.0, 1.0, 1.0, 0.0, 0.0])
    assert pulse_width(time, pulse, 0.0, 500e-12) == pytest.approx(78e-12, rel=0.01)


def test_exponential_width_is_its_time_constant():
    time = np.linspace(0, 1e-9, 5001)
    assert pulse_width(time, 0.2 * np.exp(-time / 50e-12), 0.0, 1e-9) == pytest.approx(50e-12, rel=0.01)


def test_negative_pulse_has_positive_width():
    time = np.linspace(0, 1e-9, 5001)
    assert pulse_width(time, -0.2 * np.exp(-time / 80e-12), 0.0, 1e-9) == pytest.approx(80e-12, rel=0.01)


def test_ringing_pulse_is_refused():
    time = np.linspace(0, 1e-9, 5001)
    with pytest.raises(MeasurementError):
        pulse_width(time, np.exp(-time / 200e-12) * np.cos(2 * np.pi * 3e9 * time), 0.0, 1e-9)


def test_zero_pulse_is_refused():
    time = np.linspace(0, 1e-9, 11)
    with pytest.raises(MeasurementError):
        pulse_width(time, np.zeros(11), 0.0, 1e-9)


# missing or garbled waveforms

GOOD_TIME = np.linspace(0, 2e-9, 2001)
GOOD_SIGNAL = np.sin(2 * np.pi * TONE * GOOD_TIME)


@pytest.mark.parametrize("time, signal", [
    (np.array([]), np.array([])),
    (np.array([0.0]), np.array([1.0])),
    (GOOD_TIME, GOOD_SIGNAL[:-1]),
    (GOOD_TIME[::-1], GOOD_SIGNAL),
    (np.where(GOOD_TIME > 1e-9, np.nan, GOOD_TIME), GOOD_SIGNAL),
    (GOOD_TIME, np.where(GOOD_TIME > 1e-9, np.inf, GOOD_SIGNAL)),
    (GOOD_TIME, np.stack([GOOD_SIGNAL, GOOD_SIGNAL])),
])
def test_garbled_waveform_raises(time, signal):
    with pytest.raises(MeasurementError):
        tone_amplitude(time, signal, TONE, 0.0, 8)
    with pytest.raises(MeasurementError):
        level(time, signal, 0.0, 1e-9)


@pytest.mark.parametrize("frequency, start, periods", [
    (TONE, 0.0, 17),      # runs past the end
    (TONE, -1e-9, 4),     # starts before the waveform
    (TONE, 0.0, 0),
    (TONE, 0.0, 2.5),
    (0.0, 0.0, 4),
    (-TONE, 0.0, 4),
])
def test_bad_window_raises(frequency, start, periods):
    with pytest.raises(MeasurementError):
        tone_amplitude(GOOD_TIME, GOOD_SIGNAL, frequency, start, periods)


def test_bad_level_window_raises():
    with pytest.raises(MeasurementError):
        level(GOOD_TIME, GOOD_SIGNAL, 1e-9, 0.5e-9)
    with pytest.raises(MeasurementError):
        level(GOOD_TIME, GOOD_SIGNAL, 1e-9, 3e-9)
