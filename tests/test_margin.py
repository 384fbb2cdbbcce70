import numpy as np
import pytest

from wachtel import margin

CAPTURES = np.arange(10) * 1.0


# flip-flop capture window

@pytest.mark.parametrize("data", [[2.3, 5.9], [5.9, 2.3]])
def test_capture_takes_the_worst_of_unequal_edges_in_either_order(data):
    found = margin.capture(data, CAPTURES)
    assert found["setup"] == pytest.approx(0.1)      # 5.9 to the capture at 6
    assert found["hold"] == pytest.approx(0.3)       # 2.3 from the capture at 2
    assert found["edges"] == 2


def test_capture_sides_are_not_swapped():
    # An edge just after a capture is short of hold, not of setup.
    found = margin.capture([4.05, 7.5], CAPTURES)
    assert found["hold"] == pytest.approx(0.05)
    assert found["setup"] == pytest.approx(0.5)


def test_capture_margin_scales_with_the_period():
    found = margin.capture([0.45e-9, 1.7e-9], CAPTURES * 0.5e-9)
    assert found["setup"] == pytest.approx(0.05e-9)
    assert found["hold"] == pytest.approx(0.2e-9)


def test_capture_leaves_out_edges_outside_the_record():
    found = margin.capture([-3.0, 3.4, 12.0], CAPTURES)
    assert found["edges"] == 1
    assert (found["setup"], found["hold"]) == pytest.approx((0.6, 0.4))


@pytest.mark.parametrize("data, captures", [
    ([], CAPTURES),
    ([20.0], CAPTURES),
    ([0.5], [0.0]),
    ([0.5], [0.0, np.nan]),
    ([[0.5]], CAPTURES),
])
def test_capture_fails_without_edges_or_on_garbled_input(data, captures):
    with pytest.raises(margin.MarginError):
        margin.capture(data, captures)


# latch-mux select window

OPENS = np.arange(10) * 1.0
CLOSES = OPENS + 0.5


@pytest.mark.parametrize("data", [[2.1, 5.3], [5.3, 2.1]])
def test_select_takes_the_worst_of_unequal_edges_in_either_order(data):
    found = margin.select(data, OPENS, CLOSES)
    assert found["setup"] == pytest.approx(0.2)      # 5.3 to the close at 5.5
    assert found["hold"] == pytest.approx(0.1)       # 2.1 from the open at 2
    assert found["edges"] == 2


def test_select_reports_an_edge_outside_the_window_as_negative():
    early = margin.select([3.9, 6.25], OPENS, CLOSES)
    assert early["hold"] == pytest.approx(-0.1)
    assert early["setup"] == pytest.approx(0.25)
    late = margin.select([6.7, 2.2], OPENS, CLOSES)
    assert late["setup"] == pytest.approx(-0.2)
    assert late["hold"] == pytest.approx(0.2)


def test_select_follows_the_clock_polarity():
    # Swapping the open and close edges turns the same data edge from inside to outside the window.
    inside = margin.select([4.1], OPENS, CLOSES)
    assert (inside["setup"], inside["hold"]) == pytest.approx((0.4, 0.1))
    outside = margin.select([4.1], CLOSES, OPENS)
    assert min(outside["setup"], outside["hold"]) < 0


@pytest.mark.parametrize("data, opens, closes", [
    ([], OPENS, CLOSES),
    ([50.0], OPENS, CLOSES),
    ([2.1], OPENS[:1], CLOSES),
    ([2.1], OPENS, OPENS + 1.5),
    ([2.1], OPENS, [np.inf] * 10),
])
def test_select_fails_without_windows_or_on_garbled_input(data, opens, closes):
    with pytest.raises(margin.MarginError):
        margin.select(data, opens, closes)


# phase of events after a periodic reference edge

PERIOD = 125e-12


@pytest.mark.parametrize("order", [1, -1])
def test_phase_range_takes_the_earliest_and_latest_of_unequal_phases_in_either_order(order):
    events = np.array([3 * PERIOD + 70e-12, 5 * PERIOD + 82e-12, 9 * PERIOD + 75e-12])[::order]
    earliest, latest = margin.phase_range(events, 0.0, PERIOD)
    assert earliest == pytest.approx(70e-12, abs=1e-15)
    assert latest == pytest.approx(82e-12, abs=1e-15)


def test_phase_range_counts_from_the_reference_edge_not_before_it():
    # 74 ps after the edge at 41.25 ps is 115.25 ps after zero; a sign slip gives 32.75 ps.
    events = 41.25e-12 + np.arange(4) * PERIOD + 74e-12
    assert margin.phase_range(events, 41.25e-12, PERIOD) == pytest.approx((74e-12, 74e-12), abs=1e-15)
    assert margin.phase_range(events, 41.25e-12 + 7 * PERIOD, PERIOD) == pytest.approx((74e-12, 74e-12), abs=1e-15)


def test_phase_range_keeps_a_spread_across_the_reference_edge_whole():
    events = np.array([PERIOD - 5e-12, 2 * PERIOD + 3e-12, 4 * PERIOD - 1e-12])
    earliest, latest = margin.phase_range(events, 0.0, PERIOD)
    assert latest - earliest == pytest.approx(8e-12, abs=1e-15)
    assert np.mod(earliest, PERIOD) == pytest.approx(PERIOD - 5e-12, abs=1e-15)


@pytest.mark.parametrize("events, reference, period", [
    ([], 0.0, PERIOD),
    ([1e-12, np.nan], 0.0, PERIOD),
    ([1e-12, 2e-12], np.nan, PERIOD),
    ([1e-12, 2e-12], 0.0, 0.0),
    ([0.0, PERIOD / 2], 0.0, PERIOD),
    ([[1e-12, 2e-12]], 0.0, PERIOD),
])
def test_phase_range_refuses_what_gives_no_phase(events, reference, period):
    with pytest.raises(margin.MarginError):
        margin.phase_range(events, reference, period)
