import numpy as np
import pytest

from wachtel import ui_width
from wachtel.ui_width import MeasurementError

PS = 1e-12
UI = 62.5 * PS
EDGE = 10 * PS


def nrz(edges, first_level, stop, swing=0.3, step=0.25 * PS):
    """A differential NRZ wave whose linear edges are centred on the given crossing times."""
    time = np.arange(0.0, stop, step)
    level = swing if first_level else -swing
    value = np.full(time.size, level)
    for edge in edges:
        value -= 2 * level * np.clip((time - edge) / EDGE + 0.5, 0.0, 1.0)
        level = -level
    return time, value


def bit_wave(bits, widths, start=100 * PS):
    """Crossing times of a bit sequence whose k-th bit lasts widths[k]."""
    boundaries = start + np.concatenate([[0.0], np.cumsum(widths)])
    edges = [boundaries[k] for k in range(1, len(bits)) if bits[k] != bits[k - 1]]
    return edges, boundaries


def test_crossings_at_known_times_and_sense():
    edges = [200 * PS, 262.5 * PS, 330 * PS]
    time, value = nrz(edges, first_level=False, stop=500 * PS)
    times, sense = ui_width.crossings(time, value)
    assert times == pytest.approx(edges, abs=1e-3 * PS)
    assert list(sense) == [1, -1, 1]

    times, sense = ui_width.crossings(time, -value)
    assert list(sense) == [-1, 1, -1]


def test_crossings_at_a_level():
    time = np.linspace(0, 100 * PS, 101)
    times, sense = ui_width.crossings(time, time / (100 * PS), level=0.25)
    assert times == pytest.approx([25 * PS])
    assert list(sense) == [1]


def test_ui_widths_of_alternating_bits():
    bits = [0, 1, 0, 1, 1, 0, 0, 0, 1, 0, 1, 0]
    widths = [60 * PS if k % 2 == 0 else 65 * PS for k in range(len(bits))]
    edges, _ = bit_wave(bits, widths)
    time, value = nrz(edges, first_level=False, stop=1000 * PS)
    found = ui_width.ui_widths(time, value, UI)
    # runs: 65 | 60 | 65+60 | 65+60+65 | 60 | 65 | 60 , less the UIs beyond one
    expected = [65, 60, 125 - 62.5, 190 - 125, 60, 65, 60]
    assert found / PS == pytest.approx(expected, abs=0.01)
    assert found.min() == pytest.approx(60 * PS, abs=0.01 * PS)
    assert found.max() == pytest.approx(65 * PS, abs=0.01 * PS)


@pytest.mark.parametrize("narrow_first", [True, False])
def test_min_and_max_do_not_depend_on_order(narrow_first):
    pair = [55, 70] if narrow_first else [70, 55]
    widths = [w * PS for w in [62.5] + pair + [62.5] * 5]
    bits = [1, 0] * 4
    edges, _ = bit_wave(bits, widths)
    time, value = nrz(edges, first_level=True, stop=900 * PS)
    found = ui_width.ui_widths(time, value, UI)
    assert found.min() == pytest.approx(55 * PS, abs=0.01 * PS)
    assert found.max() == pytest.approx(70 * PS, abs=0.01 * PS)


def test_half_rate_wave_is_not_taken_for_full_width():
    edges = [100 * PS + k * UI / 2 for k in range(12)]
    time, value = nrz(edges, first_level=False, stop=600 * PS)
    found = ui_width.ui_widths(time, value, UI)
    assert found == pytest.approx(np.full(found.size, UI / 2), abs=0.01 * PS)


def test_a_moved_edge_shows_in_both_neighbours():
    bits = [1, 0] * 5
    edges, _ = bit_wave(bits, [UI] * 10)
    edges[4] += 5 * PS
    time, value = nrz(edges, first_level=True, stop=900 * PS)
    found = ui_width.ui_widths(time, value, UI)
    assert found[3] == pytest.approx(UI + 5 * PS, abs=0.01 * PS)
    assert found[4] == pytest.approx(UI - 5 * PS, abs=0.01 * PS)


def test_start_drops_earlier_crossings():
    edges = [100 * PS, 150 * PS] + [300 * PS + k * UI for k in range(6)]
    time, value = nrz(edges, first_level=False, stop=900 * PS)
    assert ui_width.ui_widths(time, value, UI).min() == pytest.approx(50 * PS, abs=0.01 * PS)
    assert ui_width.ui_widths(time, value, UI, start=250 * PS).min() == pytest.approx(UI, abs=0.01 * PS)


def clock(high, low, cycles=8, first=100 * PS):
    edges = []
    for k in range(cycles):
        edges += [first + k * (high + low), first + k * (high + low) + high]
    return nrz(edges, first_level=False, stop=first + cycles * (high + low) + 50 * PS)


def test_duty_error_sign_and_size():
    time, value = clock(65 * PS, 60 * PS)
    assert ui_width.duty_error(time, value, 125 * PS) == pytest.approx(2.5 * PS, abs=0.01 * PS)
    assert ui_width.duty_error(time, -value, 125 * PS) == pytest.approx(-2.5 * PS, abs=0.01 * PS)


def test_duty_error_rejects_the_wrong_period():
    time, value = clock(31.25 * PS, 31.25 * PS)
    with pytest.raises(MeasurementError):
        ui_width.duty_error(time, value, 125 * PS)


def test_lag_of_a_quarter_period():
    reference = 100 * PS + 125 * PS * np.arange(8)
    assert ui_width.lag(reference, reference + 31.25 * PS, 125 * PS) == pytest.approx(31.25 * PS)
    assert ui_width.lag(reference + 31.25 * PS, reference + 125 * PS, 125 * PS) == pytest.approx(93.75 * PS)


@pytest.mark.parametrize("lags", [[10, 20, 60], [60, 20, 10]])
def test_lag_takes_the_median_of_unequal_lags(lags):
    # a mean would give 30 ps
    reference = 100 * PS + 125 * PS * np.arange(8)
    times = reference[[1, 3, 5]] + np.array(lags) * PS
    assert ui_width.lag(reference, times, 125 * PS) == pytest.approx(20 * PS)


def test_lag_folds_and_drops_early_times():
    reference = 100 * PS + 125 * PS * np.arange(8)
    times = np.concatenate([[50 * PS], reference[[2, 4]] + 115 * PS, reference[[-1]] + 130 * PS])
    assert ui_width.lag(reference, times, 125 * PS) == pytest.approx(115 * PS)
    assert ui_width.lag(reference, reference[[-1]] + 130 * PS, 125 * PS) == pytest.approx(5 * PS)


def interleaved(first_bits, second_bits, latency, delay=8 * PS, rows=20):
    """Output wave of a 2:1 mux: row k's high half carries first_bits[k - latency], its low half second_bits."""
    rising = 200 * PS + 2 * UI * np.arange(rows)
    bits = []
    for k in range(rows):
        index = k - latency
        bits += [first_bits[index], second_bits[index]] if 0 <= index < len(first_bits) else [0, 0]
    edges, _ = bit_wave(bits, [UI] * len(bits), start=rising[0] + delay)
    time, value = nrz(edges, first_level=bool(bits[0]), stop=rising[-1] + 3 * UI + delay)
    return time, value, rising


FIRST = [1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 1, 0, 1, 0]
SECOND = [0, 0, 1, 1, 0, 1, 1, 1, 0, 0, 1, 0, 0, 0, 1, 1]


def test_slots_match_at_the_right_latency():
    time, value, rising = interleaved(FIRST, SECOND, latency=2)
    slots = ui_width.slot_values(time, value, rising, 8 * PS, UI)
    errors, compared, latency = ui_width.compare_slots(slots, FIRST, SECOND, range(0, 4))
    assert (errors, latency) == (0, 2)
    assert compared == 2 * 13


def test_swapped_streams_give_errors():
    time, value, rising = interleaved(SECOND, FIRST, latency=2)
    slots = ui_width.slot_values(time, value, rising, 8 * PS, UI)
    errors, _, _ = ui_width.compare_slots(slots, FIRST, SECOND, range(0, 4))
    assert errors > 0


def test_one_flipped_bit_is_one_error():
    flipped = list(SECOND)
    flipped[7] ^= 1
    time, value, rising = interleaved(FIRST, flipped, latency=1)
    slots = ui_width.slot_values(time, value, rising, 8 * PS, UI)
    assert ui_width.compare_slots(slots, FIRST, SECOND, range(0, 4))[:1] == (1,)


@pytest.mark.parametrize("time, value", [
    (np.array([]), np.array([])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.1, -0.1])),
    (np.array([0.0, 2.0, 1.0]), np.array([0.1, -0.1, 0.1])),
    (np.array([0.0, 1.0, 2.0]), np.array([0.1, np.nan, 0.1])),
    (np.array([[0.0, 1.0], [2.0, 3.0]]), np.array([[0.1, -0.1], [0.1, -0.1]])),
])
def test_garbled_waves_raise(time, value):
    with pytest.raises(MeasurementError):
        ui_width.crossings(time, value)


def test_too_few_crossings_raise():
    time, value = nrz([100 * PS], first_level=False, stop=300 * PS)
    with pytest.raises(MeasurementError):
        ui_width.ui_widths(time, value, UI)
    with pytest.raises(MeasurementError):
        ui_width.duty_error(time, value, 125 * PS)
    with pytest.raises(MeasurementError):
        ui_width.ui_widths(time, value, 0.0)


def test_garbled_slots_and_streams_raise():
    slots = np.ones((8, 2))
    with pytest.raises(MeasurementError):
        ui_width.compare_slots(np.ones((8, 3)), FIRST, SECOND, range(2))
    with pytest.raises(MeasurementError):
        ui_width.compare_slots(slots, FIRST, SECOND[:-1], range(2))
    with pytest.raises(MeasurementError):
        ui_width.compare_slots(slots, [2] * len(SECOND), SECOND, range(2))
    with pytest.raises(MeasurementError):
        ui_width.compare_slots(np.full((8, 2), np.nan), FIRST, SECOND, range(2))
    with pytest.raises(MeasurementError):
        ui_width.compare_slots(slots, FIRST, SECOND, [])
    with pytest.raises(MeasurementError):
        ui_width.compare_slots(slots, FIRST, SECOND, [40])
    time, value = nrz([100 * PS, 200 * PS], first_level=False, stop=300 * PS)
    with pytest.raises(MeasurementError):
        ui_width.slot_values(time, value, [250 * PS], 8 * PS, UI)
    with pytest.raises(MeasurementError):
        ui_width.lag([], [1.0], 1.0)
