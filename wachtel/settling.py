"""Code-step measures: a current's disturbance after a step, its settling time, the excursion past a step."""

from dataclasses import dataclass

import numpy as np


class SettlingError(ValueError):
    """A waveform or a window that gives no measure."""


@dataclass
class Settling:
    time: float
    before: float
    final: float
    band: float


def _checked(time, values):
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.size < 2 or values.shape != time.shape:
        raise SettlingError("a waveform needs a time axis and values of the same length, at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise SettlingError("the waveform holds a value that is not finite")
    if np.any(np.diff(time) <= 0):
        raise SettlingError("the time axis does not rise")
    return time, values


def _inside(time, start, stop):
    if not start < stop or start < time[0] or stop > time[-1]:
        raise SettlingError(f"the window {start:.4g} to {stop:.4g} s is not inside the run")


def mean(time, values, start, stop):
    """Time-weighted mean over start to stop."""
    time, values = _checked(time, values)
    _inside(time, start, stop)
    grid = np.union1d(time[(time > start) & (time < stop)], [start, stop])
    return float(np.trapezoid(np.interp(grid, time, values), grid) / (stop - start))


def disturbance_pct(time, values, step, stop, before):
    """Largest departure after step, up to stop, from the mean over the before window, in % of that mean."""
    time, values = _checked(time, values)
    _inside(time, step, stop)
    level = mean(time, values, *before)
    if level == 0:
        raise SettlingError("the level before the step is zero")
    after = values[(time >= step) & (time <= stop)]
    if after.size == 0:
        raise SettlingError("no point after the step")
    return float(np.max(np.abs(after - level)) / abs(level) * 100)


def settling_time(time, values, step, before, final, fraction=0.01, floor=0.0):
    """Time from step until the values stay within the band of the final level for good.

    The band is fraction of the change from the before level to the final level, and no narrower
    than floor. The final level is the mean over the final window, which must come after step.
    """
    time, values = _checked(time, values)
    if final[0] < step:
        raise SettlingError("the final window starts before the step")
    level = mean(time, values, *before)
    end = mean(time, values, *final)
    band = max(fraction * abs(end - level), floor)
    if band <= 0:
        raise SettlingError("the band is zero: no change and no floor")
    inside = (time >= step) & (time <= final[1])
    window_time, window = time[inside], values[inside]
    if window.size == 0:
        raise SettlingError("no point after the step")
    outside = np.nonzero(np.abs(window - end) > band)[0]
    if outside.size == 0:
        return Settling(0.0, level, end, band)
    last = outside[-1]
    if last + 1 >= window.size:
        raise SettlingError("the waveform leaves its band at the end of the window")
    # where the last excursion crosses back into the band, between two points
    t0, t1 = window_time[last], window_time[last + 1]
    e0, e1 = abs(window[last] - end), abs(window[last + 1] - end)
    crossing = t0 + (t1 - t0) * (e0 - band) / (e0 - e1) if e0 != e1 else t1
    return Settling(float(crossing - step), level, end, band)


def excursion(time, values, step, stop, before, final):
    """Largest excursion after step past the span between the before and final levels (0 if none)."""
    time, values = _checked(time, values)
    _inside(time, step, stop)
    low, high = sorted((mean(time, values, *before), mean(time, values, *final)))
    after = values[(time >= step) & (time <= stop)]
    if after.size == 0:
        raise SettlingError("no point after the step")
    return float(max(np.max(after) - high, low - np.min(after), 0.0))
