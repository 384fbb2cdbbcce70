"""Timing margins of data edges against a flip-flop's capture edges and a latch mux's select window."""

import numpy as np


class MarginError(ValueError):
    """Edge times that cannot give a margin."""


def _times(values, what):
    times = np.asarray(values, dtype=float)
    if times.ndim != 1:
        raise MarginError(f"{what} must be a 1-D list of times")
    if not np.all(np.isfinite(times)):
        raise MarginError(f"{what} holds a time that is not a number")
    return np.sort(times)


def capture(data, captures):
    """Worst margins of data edges to the capture edges of a flip-flop.

    Each data edge lies between two capture edges. The setup side is the time from the data
    edge to the capture edge after it, the hold side the time from the capture edge before it.
    Data edges outside the capture record are left out. Returns {setup, hold, edges}.
    """
    data = _times(data, "data edges")
    captures = _times(captures, "capture edges")
    if captures.size < 2:
        raise MarginError("the capture record needs at least two edges")
    data = data[(data > captures[0]) & (data < captures[-1])]
    if data.size == 0:
        raise MarginError("no data edge lies between two capture edges")
    after = np.searchsorted(captures, data, side="right")
    setup = captures[after] - data
    hold = data - captures[after - 1]
    return dict(setup=float(setup.min()), hold=float(hold.min()), edges=int(data.size))


def select(data, opens, closes):
    """Worst margins of data edges to the half-period window in which they may change.

    A window runs from an open edge to the first close edge after it, and each data edge is
    referred to the window whose middle is nearest, so an edge outside every window gives a
    negative margin on the side it missed. The hold side is the time from the open edge, the
    setup side the time to the close edge. Returns {setup, hold, edges}.
    """
    data = _times(data, "data edges")
    opens = _times(opens, "open edges")
    closes = _times(closes, "close edges")
    if data.size == 0:
        raise MarginError("no data edge to refer to the window")
    following = np.searchsorted(closes, opens, side="right")
    keep = following < closes.size
    opens, ends = opens[keep], closes[following[keep]]
    if opens.size < 2:
        raise MarginError("the select record needs at least two whole windows")
    if np.any(ends[:-1] > opens[1:]):
        raise MarginError("open and close edges do not alternate")
    middles = (opens + ends) / 2
    span = np.median(np.diff(opens))
    data = data[(data > middles[0] - span / 2) & (data < middles[-1] + span / 2)]
    if data.size == 0:
        raise MarginError("no data edge lies within the select record")
    nearest = np.abs(data[:, None] - middles[None, :]).argmin(axis=1)
    hold = data - opens[nearest]
    setup = ends[nearest] - data
    return dict(setup=float(setup.min()), hold=float(hold.min()), edges=int(data.size))


def phase_range(events, reference, period):
    """Earliest and latest phase of events after a periodic reference edge, in s.

    reference is any one reference edge, and the others follow every period. Phases are taken
    round their circular mean, so a spread that straddles a reference edge stays whole; the
    mean lies in [0, period). Returns (earliest, latest).
    """
    events = _times(events, "events")
    if events.size == 0:
        raise MarginError("no event to take a phase of")
    if not (np.isfinite(reference) and np.isfinite(period) and period > 0):
        raise MarginError("the reference edge and the period must be finite, the period positive")
    turns = np.exp(2j * np.pi * (events - reference) / period).mean()
    if abs(turns) < 0.5:
        raise MarginError("the events hold no common phase")
    mean = np.mod(np.angle(turns) / (2 * np.pi) * period, period)
    offsets = np.mod(events - reference - mean + period / 2, period) - period / 2
    return float(mean + offsets.min()), float(mean + offsets.max())
