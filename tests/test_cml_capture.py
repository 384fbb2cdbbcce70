import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches" / "cml")]

import cml_common as common  # noqa: E402
from wachtel import cml_capture as measure  # noqa: E402

PS = 1e-12


def step(rise_at, ramp=20 * PS, low=-0.3, high=0.3, stop=400 * PS):
    """A differential output that ramps from low to high starting at rise_at."""
    time = np.linspace(0, stop, 4001)
    value = np.interp(time, [rise_at, rise_at + ramp], [low, high])
    return time, value


# capture time

def test_capture_time_of_a_known_ramp():
    time, value = step(100 * PS)
    # 0.15 V is three quarters of the way up a 20 ps ramp from -0.3 V
    assert measure.capture_time(time, value, 50 * PS, 380 * PS, 1, 0.15) == pytest.approx(65 * PS, abs=0.01 * PS)


def test_capture_time_of_a_falling_output_with_negative_sign():
    time, value = step(100 * PS)
    assert measure.capture_time(time, -value, 50 * PS, 380 * PS, -1, 0.15) == pytest.approx(65 * PS, abs=0.01 * PS)


def test_capture_time_with_the_wrong_sign_is_no_capture():
    time, value = step(100 * PS)
    assert measure.capture_time(time, value, 50 * PS, 380 * PS, -1, 0.15) is None


def test_capture_time_is_zero_when_already_captured():
    time = np.linspace(0, 400 * PS, 401)
    assert measure.capture_time(time, np.full(time.size, 0.3), 50 * PS, 380 * PS, 1, 0.15) == 0.0


def test_capture_lost_again_is_no_capture():
    time = np.linspace(0, 400 * PS, 4001)
    value = np.interp(time, [0, 100 * PS, 120 * PS, 250 * PS, 270 * PS], [-0.3, -0.3, 0.3, 0.3, -0.3])
    assert measure.capture_time(time, value, 50 * PS, 380 * PS, 1, 0.15) is None


def test_capture_time_counts_a_late_dip():
    time = np.linspace(0, 400 * PS, 4001)
    value = np.interp(time, [0, 100 * PS, 120 * PS, 200 * PS, 210 * PS, 230 * PS],
                      [-0.3, -0.3, 0.3, 0.3, 0.1, 0.3])
    # back through 0.15 a quarter of the way up the 20 ps recovery from 0.1 V
    assert measure.capture_time(time, value, 50 * PS, 380 * PS, 1, 0.15) == pytest.approx(165 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("time, value, begin, end", [
    (np.array([0.0, 1.0, 1.0, 2.0]), np.zeros(4), 0.1, 1.5),        # time stands still
    (np.array([0.0, 1.0, 2.0]), np.array([0.0, np.nan, 0.0]), 0.1, 1.5),
    (np.array([0.0, 1.0, 2.0]), np.zeros(2), 0.1, 1.5),            # lengths differ
    (np.array([0.0, 1.0, 2.0]), np.zeros(3), 0.5, 2.5),            # window past the data
    (np.array([]), np.array([]), 0.0, 1.0),
])
def test_capture_time_refuses_a_garbled_waveform(time, value, begin, end):
    with pytest.raises(measure.MeasurementError):
        measure.capture_time(time, value, begin, end, 1, 0.15)


@pytest.mark.parametrize("sign, level", [(0, 0.15), (1, 0.0), (2, 0.15)])
def test_capture_time_refuses_a_bad_sign_or_level(sign, level):
    time, value = step(100 * PS)
    with pytest.raises(measure.MeasurementError):
        measure.capture_time(time, value, 50 * PS, 380 * PS, sign, level)


# boundary search

def test_boundary_finds_a_setup_edge_from_below():
    edge = -12.3 * PS
    found = measure.boundary(lambda offset: offset <= edge, -100 * PS, 50 * PS, 0.01 * PS)
    assert edge - 0.01 * PS <= found <= edge


def test_boundary_finds_a_hold_edge_from_above():
    edge = 4.2 * PS
    found = measure.boundary(lambda offset: offset >= edge, 100 * PS, -50 * PS, 0.01 * PS)
    assert edge <= found <= edge + 0.01 * PS


def test_boundary_refuses_a_failing_start():
    with pytest.raises(measure.MeasurementError):
        measure.boundary(lambda offset: offset <= -200 * PS, -100 * PS, 50 * PS, 0.1 * PS)


def test_boundary_refuses_a_passing_end():
    with pytest.raises(measure.MeasurementError):
        measure.boundary(lambda offset: True, -100 * PS, 50 * PS, 0.1 * PS)


def test_boundary_refuses_a_zero_resolution():
    with pytest.raises(measure.MeasurementError):
        measure.boundary(lambda offset: offset < 0, -1.0, 1.0, 0.0)


# UI widths by clock half

def mux_crossings(high_width, low_width, delay=10 * PS, periods=8):
    """Crossings of 1010... where the slot after each rising edge is high_width wide."""
    period = high_width + low_width
    rises = np.arange(periods) * period
    falls = rises + period / 2
    times = np.sort(np.concatenate((rises + delay, rises + delay + high_width)))
    return times, rises, falls, period / 2


@pytest.mark.parametrize("high_width, low_width", [(130 * PS, 120 * PS), (120 * PS, 130 * PS)])
def test_half_widths_keep_each_half_apart(high_width, low_width):
    times, rises, falls, ui = mux_crossings(high_width, low_width)
    high, low = measure.half_widths(times, ui, rises, falls)
    assert high == pytest.approx(np.full(high.size, high_width))
    assert low == pytest.approx(np.full(low.size, low_width))
    assert high.size >= 6 and low.size >= 6


def test_half_widths_leave_out_longer_runs():
    times, rises, falls, ui = mux_crossings(125 * PS, 125 * PS)
    times = np.delete(times, [4, 5])     # one run now spans three bits
    high, low = measure.half_widths(times, ui, rises, falls)
    assert np.all(np.abs(np.concatenate((high, low)) - 125 * PS) < 1e-15)
    assert high.size + low.size == times.size - 2


def test_half_widths_need_both_clock_edges():
    times, rises, falls, ui = mux_crossings(125 * PS, 125 * PS)
    with pytest.raises(measure.MeasurementError):
        measure.half_widths(times, ui, rises, [])
    with pytest.raises(measure.MeasurementError):
        measure.half_widths(times, 0.0, rises, falls)


# first edge and period

def test_first_after_and_its_failure():
    assert measure.first_after([3.0, 1.0, 2.0], 1.5) == 2.0
    with pytest.raises(measure.MeasurementError):
        measure.first_after([1.0, 2.0], 2.5)


def test_period_is_the_median_spacing():
    assert measure.period([0.0, 250 * PS, 500 * PS, 760 * PS, 1000 * PS]) == pytest.approx(250 * PS)
    with pytest.raises(measure.MeasurementError):
        measure.period([0.0, 1.0])


# source timing that the window search relies on

def test_toggle_source_ramps_at_the_given_moments():
    lines = common.toggle_source("d", "dp", "dn", 0, [300 * PS, 100 * PS])
    points = lines[0].split("pwl(")[1].rstrip(")").split()
    moments = [float(text.rstrip("p")) for text in points[0::2]]
    volts = [float(text) for text in points[1::2]]
    top = common.vcc()
    assert moments == pytest.approx([0, 100, 125, 300, 325])
    assert volts == pytest.approx([top - 0.3, top - 0.3, top, top, top - 0.3])
    negative = [float(text) for text in lines[1].split("pwl(")[1].rstrip(")").split()[1::2]]
    assert negative == pytest.approx([top, top, top - 0.3, top - 0.3, top])
