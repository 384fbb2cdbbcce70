import numpy as np
import pytest

from wachtel.bits import AlignmentError, compare, sample
from wachtel.prbs import prbs7

UI = 62.5e-12


def waveform(bits, delay=0.0, amplitude=0.2, rise=0.2):
    """NRZ with linear edges of rise UIs, bit k centred at (k + delay)*UI."""
    levels = amplitude * (2.0 * np.asarray(bits) - 1.0)
    time, voltage = [-UI], [levels[0]]
    for k in range(1, len(bits)):
        edge = (k - 0.5 + delay) * UI
        time += [edge - rise * UI / 2, edge + rise * UI / 2]
        voltage += [levels[k - 1], levels[k]]
    time.append((len(bits) + 1) * UI)
    voltage.append(voltage[-1])
    return np.array(time), np.array(voltage)


def test_compare_finds_the_lag():
    sent = prbs7(300)
    assert compare(sent[17:217], sent, max_lag=40) == (0, 200, 17)


def test_compare_counts_errors_at_the_lag():
    sent = prbs7(300)
    received = sent[5:205].copy()
    received[[3, 50, 199]] ^= 1
    assert compare(received, sent, max_lag=40) == (3, 200, 5)


def test_compare_lag_at_the_end_of_the_search():
    sent = prbs7(300)
    assert compare(sent[40:240], sent, max_lag=40) == (0, 200, 40)
    with pytest.raises(AlignmentError):
        compare(sent[41:241], sent, max_lag=40)


def test_inverted_stream_raises_with_the_polarity_hint():
    sent = prbs7(300)
    with pytest.raises(AlignmentError, match="polarity"):
        compare(1 - sent[9:209], sent, max_lag=20)


def test_compare_garbled_input_fails():
    sent = prbs7(300)
    with pytest.raises(ValueError):
        compare(sent[:200], sent[:210], max_lag=20)
    with pytest.raises(ValueError):
        compare(np.array([], dtype=np.uint8), sent, max_lag=20)
    with pytest.raises(ValueError):
        compare(np.where(sent[:200] == 1, 2, 0), sent, max_lag=20)


def test_sampling_at_the_centre():
    bits = prbs7(200)
    time, voltage = waveform(bits)
    assert np.array_equal(sample(time, voltage, 0.0, UI, 200), bits)


@pytest.mark.parametrize("delay", [0.4, -0.4])
def test_sampling_inside_the_bit(delay):
    bits = prbs7(200)
    time, voltage = waveform(bits, delay=delay)
    assert np.array_equal(sample(time, voltage, 0.0, UI, 200), bits)


def test_sampling_catches_a_half_ui_shift():
    # bit k now starts after its nominal centre, so the centre decides bit k - 1
    bits = prbs7(200)
    time, voltage = waveform(bits, delay=0.6)
    received = sample(time, voltage, 0.0, UI, 200)
    assert np.array_equal(received[1:], bits[:-1])
    assert not np.array_equal(received, bits)
    assert compare(received[1:150], bits, max_lag=5) == (0, 149, 0)
    # against the bits as sent, the late stream matches at no lag searched
    with pytest.raises(AlignmentError):
        compare(received[:150], bits, max_lag=5)


def test_sampling_garbled_input_fails():
    bits = prbs7(50)
    time, voltage = waveform(bits)
    with pytest.raises(ValueError):
        sample(time, voltage, 0.0, UI, 60)
    with pytest.raises(ValueError):
        sample(time, voltage[:-1], 0.0, UI, 50)
    with pytest.raises(ValueError):
        sample(time[::-1], voltage, 0.0, UI, 50)
    voltage[10] = np.nan
    with pytest.raises(ValueError):
        sample(time, voltage, 0.0, UI, 50)
