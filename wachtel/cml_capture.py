"""Capture time, capture-window search, clock-half UI widths and start phase for the CML cell testbenches."""

import numpy as np

from wachtel.ui_width import MeasurementError, crossings  # noqa: F401


def _window(t, v, begin, end):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise MeasurementError("time and value must be equal 1-D arrays of two points or more")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase at every point")
    if not (t[0] <= begin < end <= t[-1]):
        raise MeasurementError(f"the window {begin:.4g} to {end:.4g} s is not inside the waveform")
    return t, v


def capture_time(t, v, begin, end, sign, level):
    """Time from begin until sign*v last rises through level, staying above it to end.

    0 when sign*v is above level over the whole window, None when it is below level at end
    (nothing was captured, or the value was lost again).
    """
    if sign not in (1, -1) or not level > 0:
        raise MeasurementError("sign must be +1 or -1 and level positive")
    t, v = _window(t, v, begin, end)
    inside = (t > begin) & (t < end)
    moments = np.concatenate(([begin], t[inside], [end]))
    values = sign * np.interp(moments, t, v)
    if values[-1] < level:
        return None
    below = np.flatnonzero(values < level)
    if below.size == 0:
        return 0.0
    k = below[-1]
    crossing = moments[k] + (moments[k + 1] - moments[k]) * (level - values[k]) / (values[k + 1] - values[k])
    return float(crossing - begin)


def boundary(passes, inside, outside, resolution):
    """Bisect between a passing offset and a failing one; returns the passing end of the last interval.

    passes(offset) must be True at inside and False at outside, and change only once between them.
    """
    if not resolution > 0:
        raise MeasurementError("the resolution must be positive")
    if not passes(inside):
        raise MeasurementError(f"the search starts from a failing point at {inside:.4g}")
    if passes(outside):
        raise MeasurementError(f"the search ends on a passing point at {outside:.4g}")
    while abs(outside - inside) > resolution:
        middle = 0.5 * (inside + outside)
        if passes(middle):
            inside = middle
        else:
            outside = middle
    return inside


def half_widths(times, ui, rises, falls):
    """Widths of the one-bit runs between successive crossings, split by the clock half they start in.

    A run that starts after a rising clock edge and before the next falling one belongs to the
    high half. Runs of two bits or more are left out, because their width mixes both halves.
    Returns (high widths, low widths).
    """
    times = np.sort(np.asarray(times, dtype=float))
    rises = np.asarray(rises, dtype=float)
    falls = np.asarray(falls, dtype=float)
    if not ui > 0:
        raise MeasurementError(f"the UI must be positive, not {ui}")
    if rises.size == 0 or falls.size == 0:
        raise MeasurementError("the clock has no rising or no falling edge")
    edges = np.concatenate((rises, falls))
    kinds = np.concatenate((np.ones(rises.size), np.zeros(falls.size)))
    order = np.argsort(edges)
    edges, kinds = edges[order], kinds[order]

    starts = times[:-1]
    runs = np.diff(times)
    single = np.rint(runs / ui) == 1
    after = starts >= edges[0]
    starts, runs = starts[single & after], runs[single & after]
    if starts.size == 0:
        raise MeasurementError("no one-bit run follows a clock edge")
    latest = np.searchsorted(edges, starts, side="right") - 1
    high = kinds[latest] == 1
    return runs[high], runs[~high]


def first_after(times, moment):
    """The first of the sorted times at or after moment."""
    times = np.sort(np.asarray(times, dtype=float))
    later = times[times >= moment]
    if later.size == 0:
        raise MeasurementError(f"nothing happens after {moment:.4g} s")
    return float(later[0])


def period(times):
    """Median spacing of successive edges of one sense."""
    times = np.sort(np.asarray(times, dtype=float))
    if times.size < 3:
        raise MeasurementError(f"{times.size} edges are too few for a period")
    return float(np.median(np.diff(times)))
