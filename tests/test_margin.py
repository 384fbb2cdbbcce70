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
