"""Edge timing from waveforms: crossings, latch-mux window margins and duty cycle."""

import numpy as np


class EdgeError(ValueError):
    """A waveform that has not the edges a measurement needs."""


def _check(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise EdgeError("time and voltage must be equal 1-D arrays")
    if np.any(np.diff(time) < 0):
        raise EdgeError("time must not decrease")
    if not np.all(np.isfinite(voltage)):
        raise EdgeError("the waveform holds a value that is not a number")
    return time, voltage


def crossings(time, voltage, level, edge="both"):
    """Times at which voltage crosses level (linear interpolation); edge is "rise", "fall" or "both"."""
    if edge not in ("rise", "fall", "both"):
        raise EdgeError(f"edge must be rise, fall or both, not {edge!r}")
    time, voltage = _check(time, voltage)
    above = voltage > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    rising = above[index + 1]
    if edge == "rise":
        index = index[rising]
    elif edge == "fall":
        index = index[~rising]
    v0, v1 = voltage[index], voltage[index + 1]
    t0, t1 = time[index], time[index + 1]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def select_window(data, rising, falling, period):
    """Where data edges fall inside the window of a latch mux that selects on a clock.

    The data may change only while the clock is high: after a rising edge (hold side) and
    before the next falling edge (setup side). Each data edge is referred to the rising edge
    nearest to a quarter period before it, so an edge that arrives early shows as a negative
    hold margin rather than as a late one. Returns the worst setup and hold margins and the
    median arrival after the rising edge, in the unit of the inputs.
    """
    data = np.sort(np.asarray(data, dtype=float))
    rising = np.sort(np.asarray(rising, dtype=float))
    falling = np.sort(np.asarray(falling, dtype=float))
    if period <= 0:
        raise EdgeError("the period must be positive")
    if data.size == 0 or rising.size < 2 or falling.size < 2:
        raise EdgeError("the window needs data edges and at least two clock edges of each kind")
    inside = (data - period / 4 >= rising[0] - period / 2) & (data - period / 4 <= rising[-1] + period / 2)
    data = data[inside]
    if data.size == 0:
        raise EdgeError("no data edge lies within the clock record")
    nearest = np.abs((data - period / 4)[:, None] - rising[None, :]).argmin(axis=1)
    reference = rising[nearest]
    following = np.searchsorted(falling, reference, side="right")
    if np.any(following >= falling.size):
        keep = following < falling.size
        data, reference, following = data[keep], reference[keep], following[keep]
        if data.size == 0:
            raise EdgeError("no falling edge follows the data edges")
    hold = data - reference
    setup = falling[following] - data
    return dict(setup=float(setup.min()), hold=float(hold.min()), arrival=float(np.median(hold)))


def _times(*lists):
    """Sorted copies of edge-time lists, all finite."""
    arrays = [np.sort(np.asarray(times, dtype=float).ravel()) for times in lists]
    if not all(np.all(np.isfinite(times)) for times in arrays):
        raise EdgeError("an edge time is not a number")
    return arrays


def delay_after(events, edges):
    """Median delay from each event back to the latest edge before it."""
    events, edges = _times(events, edges)
    if events.size == 0 or edges.size == 0:
        raise EdgeError("delay_after needs events and edges")
    index = np.searchsorted(edges, events, side="right") - 1
    events, index = events[index >= 0], index[index >= 0]
    if events.size == 0:
        raise EdgeError("no event follows an edge")
    return float(np.median(events - edges[index]))


def duty_cycle(rising, falling):
    """Mean fraction of each period (rising edge to rising edge) spent high."""
    rising, falling = _times(rising, falling)
    if rising.size < 2 or falling.size < 1:
        raise EdgeError("duty cycle needs two rising edges and a falling one")
    fractions = []
    for start, end in zip(rising[:-1], rising[1:]):
        inside = falling[(falling > start) & (falling < end)]
        if inside.size != 1:
            raise EdgeError(f"period from {start:.4g} holds {inside.size} falling edges")
        fractions.append((inside[0] - start) / (end - start))
    return float(np.mean(fractions))

