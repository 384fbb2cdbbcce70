import math

import numpy as np
import pytest

from wachtel import launch

UI = 62.5e-12


def pattern_wave(high, low, bits, points_per_ui=50):
    """A differential wave at high for ones and low for zeros, stepping at each bit boundary."""
    time = np.arange(len(bits) * points_per_ui) * UI / points_per_ui
    levels = np.array([high if bit else low for bit in bits])
    crossings = np.arange(len(bits)) * UI
    wave = np.interp(time, np.repeat(crossings, 2)[1:], np.repeat(levels, 2)[:-1])
    return time, wave


BITS = [0] * 8 + [1] * 16 + [0] * 16
HIGH_WINDOW = (20 * UI, 23.5 * UI)
LOW_WINDOW = (36 * UI, 39.5 * UI)


def test_swing_of_a_known_wave():
    time, wave = pattern_wave(0.31, -0.29, BITS)
    assert launch.swing_mvppd(time, wave, HIGH_WINDOW, LOW_WINDOW) == pytest.approx(600, abs=0.5)


def test_swing_halves_with_the_wave():
    time, wave = pattern_wave(0.15, -0.15, BITS)
    assert launch.swing_mvppd(time, wave, HIGH_WINDOW, LOW_WINDOW) == pytest.approx(300, abs=0.5)


def test_inverted_wave_is_refused():
    time, wave = pattern_wave(0.3, -0.3, BITS)
    with pytest.raises(launch.LaunchError):
        launch.swing_mvppd(time, -wave, HIGH_WINDOW, LOW_WINDOW)


def test_swapped_windows_are_refused():
    time, wave = pattern_wave(0.3, -0.3, BITS)
    with pytest.raises(launch.LaunchError):
        launch.swing_mvppd(time, wave, LOW_WINDOW, HIGH_WINDOW)


@pytest.mark.parametrize("window", [(40 * UI, 45 * UI), (23 * UI, 20 * UI), (math.nan, UI)])
def test_window_outside_or_empty_fails(window):
    time, wave = pattern_wave(0.3, -0.3, BITS)
    with pytest.raises(launch.LaunchError):
        launch.swing_mvppd(time, wave, window, LOW_WINDOW)


def test_garbled_wave_fails():
    time, wave = pattern_wave(0.3, -0.3, BITS)
    wave[100] = np.nan
    with pytest.raises(launch.LaunchError):
        launch.swing_mvppd(time, wave, HIGH_WINDOW, LOW_WINDOW)
    with pytest.raises(launch.LaunchError):
        launch.swing_mvppd(time[:-5], wave, HIGH_WINDOW, LOW_WINDOW)


def test_dc_shift_both_ways():
    assert launch.dc_shift_pct(600, 630) == pytest.approx(5.0)
    assert launch.dc_shift_pct(600, 570) == pytest.approx(5.0)
    assert launch.dc_shift_pct(500, 600) == pytest.approx(20.0)
    assert launch.dc_shift_pct(600, 500) == pytest.approx(100 / 6)


@pytest.mark.parametrize("reference, other", [(0, 600), (-600, 600), (600, math.nan), (600, None), ("600", 600)])
def test_dc_shift_refuses_bad_swings(reference, other):
    with pytest.raises(launch.LaunchError):
        launch.dc_shift_pct(reference, other)
