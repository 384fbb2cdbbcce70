"""Bit decisions from a waveform, and their alignment and compare with the bits sent."""

import numpy as np


class AlignmentError(ValueError):
    """The received bits match the sent ones at no lag."""


def sample(time, voltage, start, ui, count, threshold=0.0):
    """Decisions at start + k*ui for k < count, by linear interpolation of the waveform."""
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise ValueError("time and voltage must be equal 1-D arrays")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    if not np.all(np.isfinite(voltage)):
        raise ValueError("the waveform holds a value that is not a number")
    if ui <= 0 or count < 1:
        raise ValueError("ui and count must be positive")
    instants = start + ui * np.arange(count)
    if instants[0] < time[0] or instants[-1] > time[-1]:
        raise ValueError("the sampling instants run past the waveform")
    return (np.interp(instants, time, voltage) > threshold).astype(np.uint8)


def compare(received, sent, max_lag, worst_rate=0.25):
    """(errors, bits, lag): received[k] against sent[k + lag] at the lag with fewest errors.

    Raises AlignmentError when even the best lag has more than worst_rate of its bits wrong,
    which is what a dead, inverted or scrambled link gives.
    """
    received = np.asarray(received, dtype=np.uint8)
    sent = np.asarray(sent, dtype=np.uint8)
    if received.ndim != 1 or sent.ndim != 1 or received.size == 0:
        raise ValueError("received and sent must be non-empty 1-D bit arrays")
    if np.any(received > 1) or np.any(sent > 1):
        raise ValueError("bits must be 0 or 1")
    if sent.size < received.size + max_lag:
        raise ValueError("sent is too short for the lags searched")
    shifted = np.lib.stride_tricks.sliding_window_view(sent, received.size)[:max_lag + 1]
    counts = np.count_nonzero(shifted != received, axis=1).tolist()
    lag = int(np.argmin(counts))
    if counts[lag] > worst_rate * received.size:
        inverted = min(received.size - count for count in counts)
        hint = " (the inverted bits would align: check the polarity)" if inverted <= worst_rate * received.size else ""
        raise AlignmentError(f"no lag aligns the received bits: best {counts[lag]} of {received.size} wrong{hint}")
    return counts[lag], int(received.size), lag
