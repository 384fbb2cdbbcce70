import numpy as np
import pytest

from wachtel import bits, farend, prbs

UI = 62.5e-12


def nrz(sequence, delay, amplitude=0.2, edge=0.2, step=1e-12):
    """Differential NRZ with tanh edges, bit k centred at delay + (k + 0.5) UI."""
    time = np.arange(0.0, (len(sequence) + 4) * UI + delay, step)
    levels = 2.0 * np.asarray(sequence, dtype=float) - 1.0
    voltage = np.full_like(time, -amplitude if levels[0] < 0 else amplitude)
    for k in range(1, len(sequence)):
        if levels[k] != levels[k - 1]:
            voltage += amplitude * (levels[k] - levels[k - 1]) / 2 * (1 + np.tanh((time - delay - k * UI) / (edge * UI)))
    return time, voltage


def test_clean_link_aligns_at_the_bit_centre():
    sent = prbs.prbs7(600)
    time, voltage = nrz(sent, delay=3.3 * UI)
    result = farend.analyse(time, voltage, sent, UI, begin=20 * UI, count=300)
    assert (result.errors, result.recurrence, result.bits) == (0, 0, 300)
    first_centre = 3.3 * UI + (result.lag + 0.5) * UI
    assert abs(result.start - first_centre) < UI / 16
    assert result.eye.height == pytest.approx(0.4, rel=0.05)
    assert result.eye.width > 0.8


def test_one_flipped_bit_is_one_error_and_breaks_the_recurrence():
    sent = prbs.prbs7(600)
    line = sent.copy()
    line[200] ^= 1
    time, voltage = nrz(line, delay=1.6 * UI)
    result = farend.analyse(time, voltage, sent, UI, begin=20 * UI, count=300)
    assert result.errors == 1
    assert result.recurrence in (1, 2, 3)
    assert result.eye.height < 0


def test_inverted_link_does_not_align():
    sent = prbs.prbs7(600)
    time, voltage = nrz(sent, delay=2.0 * UI)
    with pytest.raises(bits.AlignmentError):
        farend.analyse(time, -voltage, sent, UI, begin=20 * UI, count=300)


def test_wrong_bit_order_fails_the_recurrence_and_the_compare():
    sent = prbs.prbs7(600)
    line = sent.reshape(-1, 2)[:, ::-1].ravel()
    time, voltage = nrz(line, delay=2.0 * UI)
    result = farend.analyse(time, voltage, sent, UI, begin=20 * UI, count=300)
    assert result.errors > 50
    assert result.recurrence > 100


def test_short_compare_or_garbled_waveform_fails():
    sent = prbs.prbs7(600)
    time, voltage = nrz(sent, delay=2.0 * UI)
    with pytest.raises(ValueError):
        farend.analyse(time, voltage, sent, UI, begin=20 * UI, count=200)
    voltage[5000] = np.nan
    with pytest.raises(ValueError):
        farend.analyse(time, voltage, sent, UI, begin=20 * UI, count=300)
    with pytest.raises(ValueError):
        farend.analyse(time[:100], voltage[:100], sent, UI, begin=20 * UI, count=300)
