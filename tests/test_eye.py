import numpy as np
import pytest

from wachtel import eye
from wachtel.prbs import prbs7

UI = 62.5e-12
START = 1e-9
BITS = prbs7(160)


def nrz(bits, amplitude=0.2, post=0.0, rise=0.2, rising=0.0, falling=0.0, levels=None):
    """Piecewise-linear NRZ: linear edges of rise UIs centred on the bit boundaries, each edge
    moved by rising or falling UIs, and a post-cursor of post volts."""
    signs = 2.0 * np.asarray(bits) - 1.0
    if levels is None:
        levels = amplitude * signs + post * np.concatenate(([signs[0]], signs[:-1]))
    time = [START - 2 * UI]
    voltage = [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] == levels[k - 1]:
            continue
        shift = rising if levels[k] > levels[k - 1] else falling
        edge = START + (k - 0.5 + shift) * UI
        time += [edge - rise * UI / 2, edge + rise * UI / 2]
        voltage += [levels[k - 1], levels[k]]
    time.append(START + (len(levels) + 1) * UI)
    voltage.append(levels[-1])
    return np.array(time), np.array(voltage)


def test_clean_eye():
    time, voltage = nrz(BITS)
    result = eye.measure(time, voltage, UI, START, BITS)
    assert result.height == pytest.approx(0.4, abs=1e-9)
    assert result.width == pytest.approx(1.0, abs=0.01)
    assert -0.4 <= result.phase <= 0.4


def test_post_cursor_height():
    time, voltage = nrz(BITS, amplitude=0.2, post=0.05)
    assert eye.measure(time, voltage, UI, START, BITS).height == pytest.approx(0.3, abs=1e-9)


def test_duty_distortion_narrows_width():
    # rising edges late and falling edges early by 0.1 UI leave 0.8 UI above and below 0 V
    time, voltage = nrz(BITS, rising=0.1, falling=-0.1)
    result = eye.measure(time, voltage, UI, START, BITS)
    assert result.width == pytest.approx(0.8, abs=0.01)
    assert result.height == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("threshold, width", [(0.1, 0.9), (-0.1, 0.9), (0.05, 0.95)])
def test_width_at_a_threshold(threshold, width):
    # a 2 V/UI edge crosses a threshold t at t/2 UI from the bit boundary
    time, voltage = nrz(BITS)
    result = eye.measure(time, voltage, UI, START, BITS, threshold=threshold)
    assert result.width == pytest.approx(width, abs=0.01)
    assert result.height == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("threshold, width", [(0.1, 1.0), (0.0, 0.9), (0.2, 0.9), (0.25, 0.85)])
def test_offset_eye_is_widest_at_its_own_centre(threshold, width):
    levels = 0.1 + 0.2 * (2.0 * BITS - 1.0)
    time, voltage = nrz(BITS, levels=levels)
    result = eye.measure(time, voltage, UI, START, BITS, threshold=threshold)
    assert result.width == pytest.approx(width, abs=0.01)
    assert result.height == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("threshold", [0.25, -0.25])
def test_threshold_outside_the_levels_shuts_the_eye(threshold):
    time, voltage = nrz(BITS)
    result = eye.measure(time, voltage, UI, START, BITS, threshold=threshold)
    assert result.width == 0.0
    assert result.height == pytest.approx(0.4, abs=1e-9)


@pytest.mark.parametrize("threshold", [np.nan, np.inf])
def test_garbled_threshold_fails(threshold):
    time, voltage = nrz(BITS)
    with pytest.raises(ValueError, match="threshold"):
        eye.measure(time, voltage, UI, START, BITS, threshold=threshold)


@pytest.mark.parametrize("delay", [10 / 64, -10 / 64])
def test_best_phase_follows_the_delay(delay):
    # edges of almost a UI make isolated bits peak only at their centre
    time, voltage = nrz(BITS, rise=0.999, rising=delay, falling=delay)
    result = eye.measure(time, voltage, UI, START, BITS)
    assert result.phase == pytest.approx(delay, abs=1e-9)
    assert result.height == pytest.approx(0.4, abs=1e-9)
    assert result.width == pytest.approx(1.0, abs=0.01)


def isolated(bits, value):
    """Indices of bits of this value between two of the other."""
    return [k for k in range(1, bits.size - 1) if bits[k] == value and bits[k - 1] != value and bits[k + 1] != value]


@pytest.mark.parametrize("order", [(2, 9), (9, 2)])
def test_worst_bits_in_both_orders(order):
    # isolated bits, so that their edges never rise above the dip
    ones = isolated(BITS, 1)
    zeros = isolated(BITS, 0)
    levels = 0.2 * (2.0 * BITS - 1.0)
    levels[ones[order[0]]] -= 0.08
    levels[ones[order[1]]] -= 0.05
    levels[zeros[order[0]]] += 0.03
    levels[zeros[order[1]]] += 0.01
    time, voltage = nrz(BITS, levels=levels)
    assert eye.measure(time, voltage, UI, START, BITS).height == pytest.approx(0.4 - 0.08 - 0.03, abs=1e-9)


def test_one_error_shuts_the_eye():
    received = BITS.copy()
    received[isolated(BITS, 1)[0]] = 0
    time, voltage = nrz(received)
    result = eye.measure(time, voltage, UI, START, BITS)
    assert result.height == pytest.approx(0.0, abs=1e-9)
    assert result.width == 0.0


def test_two_errors_close_the_eye():
    received = BITS.copy()
    received[isolated(BITS, 1)[0]] = 0
    received[isolated(BITS, 0)[0]] = 1
    time, voltage = nrz(received)
    result = eye.measure(time, voltage, UI, START, BITS)
    assert result.height == pytest.approx(-0.4, abs=1e-9)
    assert result.width == 0.0


@pytest.mark.parametrize("delay", [0.75, -0.75])
def test_start_far_from_the_eye_fails(delay):
    time, voltage = nrz(BITS, rising=delay, falling=delay)
    with pytest.raises(ValueError, match="half a UI"):
        eye.measure(time, voltage, UI, START, BITS)


def test_bad_inputs_fail():
    time, voltage = nrz(BITS)
    with pytest.raises(ValueError):
        eye.measure(time, voltage, UI, START + 1.5 * UI, BITS)
    with pytest.raises(ValueError):
        eye.measure(time, voltage, UI, START - 1.5 * UI, BITS)
    with pytest.raises(ValueError):
        eye.measure(time, voltage[:-1], UI, START, BITS)
    with pytest.raises(ValueError):
        eye.measure(time[::-1], voltage, UI, START, BITS)
    with pytest.raises(ValueError):
        eye.measure(time, np.where(time > START + 10 * UI, np.nan, voltage), UI, START, BITS)
    with pytest.raises(ValueError):
        eye.measure(time, voltage, 0.0, START, BITS)
    with pytest.raises(ValueError):
        eye.measure(time, voltage, UI, START, np.where(BITS == 1, 2, 0))
    with pytest.raises(ValueError):
        eye.measure(time, voltage, UI, START, np.ones(BITS.size, dtype=int))
    with pytest.raises(ValueError):
        eye.measure(time, voltage, UI, START, BITS, steps=4)


def test_plot_writes_png(tmp_path):
    time, voltage = nrz(BITS)
    result = eye.measure(time, voltage, UI, START, BITS)
    path = tmp_path / "eye.png"
    eye.plot(path, time, voltage, UI, START, BITS.size, result, title="test eye")
    assert path.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    with pytest.raises(ValueError):
        eye.plot(tmp_path / "short.png", time, voltage, UI, START, BITS.size + 10)
