import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import mux4  # noqa: E402
from wachtel import bits as bitcheck  # noqa: E402
from wachtel import prbs, spice  # noqa: E402

VDD = 1.2
STEP = 5e-12
FIRST_EDGE = mux4.RELEASE + 30e-12      # rising edge of the 1 GHz clock nearest the release
SELECT_DELAY = 170e-12


def nrz(time, starts, values):
    """Level values[k] from starts[k] on, 0 before the first start."""
    index = np.searchsorted(starts, time, side="right") - 1
    wave = np.where(index >= 0, np.asarray(values)[np.clip(index, 0, None)], 0)
    return wave * VDD


def waveforms(arrival_a=380e-12, arrival_b=400e-12, slip_a=0, flip_a=None, duty=0.5, slip_y=0):
    """Ideal waveforms of the deck, built from the designed bit order."""
    time = np.arange(0, mux4.STOP, STEP)
    edges_k = np.arange(-10, 280)
    rising = FIRST_EDGE + edges_k * mux4.PERIOD
    clock = np.mod(time - FIRST_EDGE, mux4.PERIOD) < duty * mux4.PERIOD
    select = np.mod(time - FIRST_EDGE - SELECT_DELAY, mux4.PERIOD) < mux4.PERIOD / 2

    line, _, _ = mux4.streams()
    stream_a, stream_b = line[0::2].copy(), line[1::2]
    if flip_a is not None:
        stream_a[flip_a] ^= 1
    slot = edges_k - mux4.LAUNCH
    valid = (slot >= 0) & (slot < stream_a.size)
    ya = nrz(time, rising[valid] + arrival_a, stream_a[np.clip(slot[valid] - slip_a, 0, None)])
    yb = nrz(time, rising[valid] + arrival_b, stream_b[slot[valid]])

    half = []
    values = []
    for k, index in zip(edges_k[valid], slot[valid]):
        half += [FIRST_EDGE + k * mux4.PERIOD + 0.5 * mux4.PERIOD + 250e-12,
                 FIRST_EDGE + (k + 1) * mux4.PERIOD + 250e-12]
        values += [stream_a[index], stream_b[index]]
    y = nrz(time, np.array(half), values[slip_y:] + values[:slip_y])
    return {"time": time, "v(ck)": clock * VDD, "v(xmux2.ckt)": select * VDD, "v(ya)": ya, "v(yb)": yb, "v(y)": y}


def test_streams_make_one_prbs7_line():
    line, words_a, words_b = mux4.streams()
    assert prbs.recurrence_errors(line) == 0
    assert words_a.shape == (mux4.WORDS, 4)
    assert np.array_equal(words_a[3], line[24:32:2])
    assert np.array_equal(words_b[3], line[25:33:2])
    assert prbs.recurrence_errors(line[0::2]) == 0     # every other bit of PRBS7 is PRBS7 again


def test_ideal_waveforms_give_no_errors_and_the_known_window():
    figures = mux4.analyse(waveforms(), VDD)
    assert figures["errors"] == 0
    assert figures["bits"] == 2 * mux4.COMPARED
    assert figures["mux2_errors"] == 0
    assert figures["mux2_bits"] == 2 * mux4.COMPARED
    assert figures["setup_margin_ps"] == pytest.approx(500 + 170 - 400, abs=6)
    assert figures["hold_margin_ps"] == pytest.approx(380 - 170, abs=6)
    assert 380 - 6 <= figures["arrival_ps"] <= 400 + 6
    assert figures["clock_duty_pct"] == pytest.approx(50, abs=0.5)


def test_window_takes_the_later_input_for_setup_in_either_order():
    figures = mux4.analyse(waveforms(arrival_a=420e-12, arrival_b=360e-12), VDD)
    assert figures["setup_margin_ps"] == pytest.approx(500 + 170 - 420, abs=6)
    assert figures["hold_margin_ps"] == pytest.approx(360 - 170, abs=6)


def test_one_wrong_bit_is_counted():
    start = mux4.SKIP - mux4.LAUNCH
    figures = mux4.analyse(waveforms(flip_a=start + 100), VDD)
    assert figures["errors"] == 1
    assert figures["mux2_errors"] == 1


def test_a_slipped_bit_order_fails():
    with pytest.raises(bitcheck.AlignmentError, match="designed bit order"):
        mux4.analyse(waveforms(slip_a=1), VDD)


@pytest.mark.parametrize("duty", [0.6, 0.35])
def test_clock_duty_is_the_high_share_of_the_period(duty):
    figures = mux4.analyse(waveforms(duty=duty), VDD)
    assert figures["clock_duty_pct"] == pytest.approx(100 * duty, abs=0.5)
    assert figures["mux2_errors"] == 0


def test_a_slipped_2to1_output_names_the_clock_duty():
    with pytest.raises(bitcheck.AlignmentError, match=r"v\(y\).*high for 50\.0 %.*0 errors in 512 bits"):
        mux4.analyse(waveforms(slip_y=2), VDD)


def test_a_dead_output_fails():
    waves = waveforms()
    waves["v(yb)"] = np.zeros_like(waves["time"])
    with pytest.raises(spice.SimulationError, match="barely toggles"):
        mux4.analyse(waves, VDD)


def test_a_missing_waveform_fails():
    waves = waveforms()
    del waves["v(xmux2.ckt)"]
    with pytest.raises(spice.SimulationError, match="lack"):
        mux4.analyse(waves, VDD)
