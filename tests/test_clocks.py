import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wachtel import edge_timing as edges  # noqa: E402
from wachtel import clocks  # noqa: E402

TIME = np.linspace(0.0, 20.0, 20001)


def held_clock(start, period, high):
    """A 0/1 clock held low until start, then rising at start + k*period, with 0.1 linear edges."""
    phase = np.mod(TIME - start, period)
    rising = np.clip(phase / 0.1, 0.0, 1.0)
    falling = np.clip((phase - high) / 0.1, 0.0, 1.0)
    return np.where(TIME < start, 0.0, rising - falling)


# first edge after a release

def test_first_edges_of_a_synthetic_clock():
    wave = held_clock(start=4.3, period=2.0, high=0.6)
    both = edges.crossings(TIME, wave, 0.5)
    assert clocks.first_after(both, 1.0) == pytest.approx(4.35, abs=1e-6)
    assert clocks.first_after(both, 4.36) == pytest.approx(4.95, abs=1e-6)
    falls = edges.crossings(TIME, wave, 0.5, "fall")
    assert clocks.first_after(falls, 1.0) == pytest.approx(4.95, abs=1e-6)


def test_differential_pair_swapped_gives_the_other_sense():
    wave = held_clock(start=4.3, period=2.0, high=0.6)
    positive, negative = 0.2 + 0.3 * wave, 0.5 - 0.3 * wave
    rising = edges.crossings(TIME, positive - negative, 0.0, "rise")
    swapped = edges.crossings(TIME, negative - positive, 0.0, "rise")
    assert clocks.first_after(rising, 1.0) == pytest.approx(4.35, abs=1e-6)
    assert clocks.first_after(swapped, 1.0) == pytest.approx(4.95, abs=1e-6)


def test_an_edge_at_the_release_itself_is_not_after_it():
    assert clocks.first_after([1.0, 2.0], 1.0) == 2.0


# capture edge

def test_capture_edge_is_the_last_clock_rise_before_the_output_moves():
    clock = held_clock(start=0.2, period=1.0, high=0.3)
    rises = edges.crossings(TIME, clock, 0.5, "rise")
    output = np.where(TIME < 6.33, 1.0, 0.0)
    changes = edges.crossings(TIME, output, 0.5)
    assert clocks.capture_edge(rises, changes, release=5.1) == pytest.approx(6.25, abs=1e-6)


def test_capture_edge_on_the_wrong_clock_sense_is_not_the_capture():
    # The falling edges of this 30 % clock come 0.3 after each rise, so they would name 6.55 the
    # capture for an output that moved at 6.6.
    clock = held_clock(start=0.2, period=1.0, high=0.3)
    output = np.where(TIME < 6.6, 1.0, 0.0)
    changes = edges.crossings(TIME, output, 0.5)
    rises = edges.crossings(TIME, clock, 0.5, "rise")
    falls = edges.crossings(TIME, clock, 0.5, "fall")
    assert clocks.capture_edge(rises, changes, 5.1) == pytest.approx(6.25, abs=1e-6)
    assert clocks.capture_edge(falls, changes, 5.1) == pytest.approx(6.55, abs=1e-6)


def test_capture_edge_ignores_output_edges_before_the_release():
    rises = np.arange(10) + 0.25
    assert clocks.capture_edge(rises, [0.3, 0.31, 5.4], release=2.0) == 5.25


# capture shifts

def test_capture_shifts_in_periods_for_every_pair():
    shifts = clocks.capture_shifts([1.0, 3.5, 2.25], period=1.25)
    assert shifts == pytest.approx({(0, 1): 2.0, (0, 2): 1.0, (1, 2): -1.0})


# whole periods and distinct edges

@pytest.mark.parametrize("offsets", [(0.1, 0.04), (0.04, 0.1)])
def test_whole_period_error_takes_the_worst_pair_in_either_order(offsets):
    captures = [1.0, 1.0 + 2.5 * (1 + offsets[0]), 1.0 + 2.5 * (3 + offsets[1])]
    assert clocks.whole_period_error(captures, period=2.5) == pytest.approx(0.1)


def test_whole_period_error_is_zero_on_the_grid_and_signed_moves_count_alike():
    assert clocks.whole_period_error([3.0, 8.0, 0.5], period=2.5) == pytest.approx(0.0, abs=1e-12)
    assert clocks.whole_period_error([3.0, 3.0 - 2.5 * 1.2], period=2.5) == pytest.approx(0.2)
    assert clocks.whole_period_error([3.0, 3.0 + 2.5 * 1.2], period=2.5) == pytest.approx(0.2)


def test_whole_period_error_in_periods_not_time():
    # 0.25 of time is a tenth of a 2.5 period, and a quarter of a 1.0 period
    assert clocks.whole_period_error([0.0, 5.25], period=2.5) == pytest.approx(0.1)
    assert clocks.whole_period_error([0.0, 5.25], period=1.0) == pytest.approx(0.25)


@pytest.mark.parametrize("captures, count", [
    ([1.0, 3.5, 2.25], 3),
    ([1.0, 1.0, 2.25], 2),
    ([2.25, 1.0, 1.01], 2),
    ([1.0, 1.0, 1.0], 1),
    ([1.0, 0.99, 1.01], 1),
])
def test_distinct_edges_counts_edges_not_runs(captures, count):
    assert clocks.distinct_edges(captures, period=1.25) == count


def test_distinct_edges_takes_the_period_into_account():
    assert clocks.distinct_edges([0.0, 1.0, 2.0], period=1.0) == 3
    assert clocks.distinct_edges([0.0, 1.0, 2.0], period=1.6) == 2


# edges while held

def test_held_edges_is_the_window_up_to_the_release():
    found = clocks.held_edges([0.5, 1.2, 1.9, 2.0, 2.1], release=2.0, held=0.5)
    assert list(found) == [1.9, 2.0]
    assert clocks.held_edges([0.5, 1.2, 2.1], release=2.0, held=0.5).size == 0
    assert list(clocks.held_edges([0.5, 1.2, 2.1], release=2.0, held=1.0)) == [1.2]


# phase error

@pytest.mark.parametrize("late", ["c4", "word_clk"])
def test_phase_error_takes_the_worst_clock_in_either_order(late):
    captures = [1.0, 3.0]
    starts = [{"c4": 2.0, "word_clk": 10.0}, {"c4": 4.0, "word_clk": 12.0}]
    starts[1][late] += 0.25
    other = "word_clk" if late == "c4" else "c4"
    starts[1][other] -= 0.1
    error, name, pair = clocks.phase_error(starts, captures)
    assert (error, name, pair) == (pytest.approx(0.25), late, (0, 1))


@pytest.mark.parametrize("order", [(0.05, 0.3), (0.3, 0.05)])
def test_phase_error_takes_the_worst_pair_in_either_order(order):
    captures = [1.0, 2.0, 4.0]
    starts = [{"ck1": 5.0}, {"ck1": 6.0 + order[0]}, {"ck1": 8.0 + order[1]}]
    error, name, pair = clocks.phase_error(starts, captures)
    # pairs: (0, 1) order[0], (0, 2) order[1], (1, 2) the difference
    assert error == pytest.approx(max(order))
    assert pair == ((0, 1) if order[0] > order[1] else (0, 2))


def test_phase_error_is_zero_when_the_chain_follows_the_capture():
    error, _, _ = clocks.phase_error([{"c2": 7.0}, {"c2": 9.5}], [0.5, 3.0])
    assert error == pytest.approx(0.0, abs=1e-12)


def test_phase_error_counts_a_move_against_the_capture():
    # the capture moves 2 later and the clock 2 earlier: 4 of error, not 0
    error, _, _ = clocks.phase_error([{"c2": 7.0}, {"c2": 5.0}], [1.0, 3.0])
    assert error == pytest.approx(4.0)


# missing or garbled input

@pytest.mark.parametrize("call", [
    lambda: clocks.first_after([], 0.0),
    lambda: clocks.first_after([1.0, 2.0], 2.0),
    lambda: clocks.first_after([2.0, 1.0], 0.0),
    lambda: clocks.first_after([1.0, np.nan], 0.0),
    lambda: clocks.first_after([[1.0, 2.0]], 0.0),
    lambda: clocks.last_before([3.0], 2.0),
    lambda: clocks.capture_edge([5.0, 6.0], [4.5], release=1.0),
    lambda: clocks.capture_edge([1.0, 2.0], [], release=0.0),
    lambda: clocks.capture_shifts([1.0], 1.0),
    lambda: clocks.capture_shifts([1.0, 2.0], 0.0),
    lambda: clocks.capture_shifts([1.0, np.nan], 1.0),
    lambda: clocks.phase_error([{"c4": 1.0}], [1.0]),
    lambda: clocks.phase_error([{"c4": 1.0}, {"c4": 2.0}], [1.0]),
    lambda: clocks.phase_error([{"c4": 1.0}, {"c2": 2.0}], [1.0, 2.0]),
    lambda: clocks.phase_error([{}, {}], [1.0, 2.0]),
    lambda: clocks.phase_error([{"c4": 1.0}, {"c4": np.nan}], [1.0, 2.0]),
    lambda: clocks.whole_period_error([1.0], 1.0),
    lambda: clocks.whole_period_error([1.0, 2.0], -1.0),
    lambda: clocks.whole_period_error([1.0, np.nan], 1.0),
    lambda: clocks.distinct_edges([], 1.0),
    lambda: clocks.distinct_edges([1.0, 2.0], 0.0),
    lambda: clocks.held_edges([2.0, 1.0], 2.0, 0.5),
    lambda: clocks.held_edges([1.0, np.inf], 2.0, 0.5),
    lambda: clocks.held_edges([1.0, 2.0], 2.0, 0.0),
])
def test_missing_or_garbled_input_raises(call):
    with pytest.raises(clocks.ClockError):
        call()
