import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wachtel import edge_timing as edges  # noqa: E402


def square(time, period, high, delay=0.0):
    """0/1 clock rising at delay + k*period and high for `high` of each period."""
    return np.where(np.mod(time - delay, period) < high, 1.0, 0.0)


# crossings

def test_crossings_split_by_direction():
    time = np.linspace(0, 4, 4001)
    wave = np.abs(np.mod(time, 2) - 1)          # falls through 0.5 at 0.5, rises at 1.5, ...
    assert edges.crossings(time, wave, 0.5, "fall") == pytest.approx([0.5, 2.5], abs=1e-9)
    assert edges.crossings(time, wave, 0.5, "rise") == pytest.approx([1.5, 3.5], abs=1e-9)
    assert edges.crossings(time, wave, 0.5) == pytest.approx([0.5, 1.5, 2.5, 3.5], abs=1e-9)


def test_crossings_interpolate_between_points():
    time = np.array([0.0, 1.0, 2.0])
    wave = np.array([0.0, 0.0, 1.0])
    assert edges.crossings(time, wave, 0.25, "rise") == pytest.approx([1.25])


@pytest.mark.parametrize("time, wave", [
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, 1.0])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.0, 1.0, 0.0])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 1.0])),
])
def test_crossings_reject_garbled_waveforms(time, wave):
    with pytest.raises(edges.EdgeError):
        edges.crossings(time, wave, 0.5)


def test_crossings_reject_an_unknown_direction():
    with pytest.raises(edges.EdgeError):
        edges.crossings(np.array([0.0, 1.0]), np.array([0.0, 1.0]), 0.5, "up")


# latch-mux window

RISING = np.arange(10) * 1.0
FALLING = RISING + 0.5


@pytest.mark.parametrize("data", [[2.1, 5.3], [5.3, 2.1]])
def test_window_takes_the_worst_of_unequal_edges_in_either_order(data):
    window = edges.select_window(data, RISING, FALLING, 1.0)
    assert window["setup"] == pytest.approx(0.2)     # 5.3 to the fall at 5.5
    assert window["hold"] == pytest.approx(0.1)      # 2.1 from the rise at 2.0
    assert window["arrival"] == pytest.approx(0.2)


def test_window_reports_an_early_edge_as_negative_hold():
    window = edges.select_window([3.95, 6.2], RISING, FALLING, 1.0)
    assert window["hold"] == pytest.approx(-0.05)
    assert window["setup"] == pytest.approx(0.3)


def test_window_uses_the_falling_edge_after_the_rise():
    # With the clock edges swapped the same data would read 0.4 of setup and 0.4 of hold.
    window = edges.select_window([4.1], RISING, FALLING, 1.0)
    assert (window["setup"], window["hold"]) == pytest.approx((0.4, 0.1))
    swapped = edges.select_window([4.1], FALLING, RISING, 1.0)
    assert (swapped["setup"], swapped["hold"]) != pytest.approx((0.4, 0.1))


@pytest.mark.parametrize("data, rising, falling", [
    ([], RISING, FALLING),
    ([2.1], RISING[:1], FALLING),
    ([50.0], RISING, FALLING),
])
def test_window_fails_without_edges(data, rising, falling):
    with pytest.raises(edges.EdgeError):
        edges.select_window(data, rising, falling, 1.0)


def test_delay_after_is_the_median_lag():
    assert edges.delay_after([1.2, 2.3, 3.25], [1.0, 2.0, 3.0]) == pytest.approx(0.25)
    with pytest.raises(edges.EdgeError):
        edges.delay_after([0.5], [1.0])


@pytest.mark.parametrize("events, clock", [
    ([0.125, 1.25, 2.875], [0.0, 1.0, 2.0, 3.0]),
    ([2.875, 1.25, 0.125], [3.0, 2.0, 1.0, 0.0]),
])
def test_delay_after_takes_the_median_of_unequal_lags(events, clock):
    # lags of 0.125, 0.25 and 0.875 have a mean of 0.417
    assert edges.delay_after(events, clock) == pytest.approx(0.25)


def test_delay_after_counts_an_event_on_an_edge_as_no_delay():
    assert edges.delay_after([2.0], [1.0, 2.0, 3.0]) == 0.0
    assert edges.delay_after([1.0, 2.25, 3.75], [0.0, 1.0, 2.0, 3.0]) == pytest.approx(0.25)


@pytest.mark.parametrize("events, clock", [([1.2, np.nan], [1.0, 2.0]), ([1.2, 2.3], [1.0, np.nan])])
def test_delay_after_rejects_a_missing_time(events, clock):
    with pytest.raises(edges.EdgeError):
        edges.delay_after(events, clock)


def test_delay_after_looks_back_not_ahead():
    # the next edges lie 0.9 and 0.6 ahead
    assert edges.delay_after([1.1, 2.4], [0.0, 1.0, 2.0, 3.0]) == pytest.approx(0.25)
    assert edges.delay_after([0.5, 1.5], [1.0]) == pytest.approx(0.5)


# duty cycle

@pytest.mark.parametrize("high", [0.3, 0.7])
def test_duty_cycle_of_a_known_clock(high):
    time = np.linspace(0, 10, 100001)
    wave = square(time, 1.0, high, delay=0.25)
    rising = edges.crossings(time, wave, 0.5, "rise")
    falling = edges.crossings(time, wave, 0.5, "fall")
    assert edges.duty_cycle(rising, falling) == pytest.approx(high, abs=1e-3)


def test_duty_cycle_rejects_a_glitch():
    with pytest.raises(edges.EdgeError):
        edges.duty_cycle([0.0, 1.0, 2.0], [0.4, 0.5, 1.5])


@pytest.mark.parametrize("rising, falling, fraction", [
    ([0.0, 1.0, 3.0], [0.25, 2.5], 0.5),        # 0.25 of a short period, 0.75 of a long one
    ([0.0, 2.0, 3.0], [1.5, 2.25], 0.5),
    ([0.0, 1.0, 2.0, 4.0], [0.5, 1.1, 3.0], (0.5 + 0.1 + 0.5) / 3),
])
def test_duty_cycle_averages_every_period(rising, falling, fraction):
    assert edges.duty_cycle(rising, falling) == pytest.approx(fraction)


def test_duty_cycle_ignores_edges_outside_the_periods():
    assert edges.duty_cycle([1.0, 2.0, 3.0], [0.5, 1.25, 2.75, 3.5]) == pytest.approx(0.5)


@pytest.mark.parametrize("rising, falling", [([0.0, 1.0, 2.0], [0.5, np.nan, 1.5]), ([0.0, np.nan, 2.0], [0.5, 1.5])])
def test_duty_cycle_rejects_a_missing_time(rising, falling):
    with pytest.raises(edges.EdgeError):
        edges.duty_cycle(rising, falling)
