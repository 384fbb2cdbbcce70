"""Zero crossings of a differential waveform: UI widths, duty-cycle error and the bits in each clock slot."""

import numpy as np


class MeasurementError(ValueError):
    """The waveform cannot give the measure asked for."""


def _waveform(t, v):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.ndim != 1 or v.shape != t.shape:
        raise MeasurementError(f"time and value differ in shape: {t.shape} and {v.shape}")
    if t.size < 2:
        raise MeasurementError("the waveform has fewer than two points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise MeasurementError("the waveform holds a value that is not finite")
    if np.any(np.diff(t) <= 0):
        raise MeasurementError("time does not increase at every point")
    return t, v


def crossings(t, v, level=0.0):
    """Crossing times of v through level by linear interpolation, and their sense (+1 rising, -1 falling)."""
    t, v = _waveform(t, v)
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[index] - level, v[index + 1] - level
    times = t[index] + (t[index + 1] - t[index]) * (-v0) / (v1 - v0)
    sense = np.where(above[index + 1], 1, -1)
    return times, sense


def ui_widths(t, v, ui, start=0.0, level=0.0):
    """Width of every run between two crossings after start, less the whole UIs that the run holds besides one.

    A run of n bits between crossings t1 and t2 gives (t2 - t1) - (n - 1) * ui, with n the nearest whole
    number of UIs and at least 1, so a one-bit run gives its own width and a glitch gives its short width.
    """
    if not ui > 0:
        raise MeasurementError(f"the UI must be positive, not {ui}")
    times, _ = crossings(t, v, level)
    times = times[times >= start]
    if times.size < 3:
        raise MeasurementError(f"only {times.size} crossings after {start:g} s, too few for a UI width")
    runs = np.diff(times)
    bits = np.maximum(1, np.rint(runs / ui))
    return runs - (bits - 1) * ui


def duty_error(t, v, period, start=0.0, level=0.0):
    """Mean high time less half the period, over the whole cycles after start (positive when high is longer)."""
    if not period > 0:
        raise MeasurementError(f"the period must be positive, not {period}")
    times, sense = crossings(t, v, level)
    keep = times >= start
    times, sense = times[keep], sense[keep]
    first = np.argmax(sense == 1) if np.any(sense == 1) else times.size
    times, sense = times[first:], sense[first:]
    cycles = (times.size - 1) // 2
    if cycles < 2:
        raise MeasurementError(f"{cycles} whole clock cycles after {start:g} s, at least 2 are needed")
    rising = times[0:2 * cycles + 1:2]
    falling = times[1:2 * cycles:2]
    periods = np.diff(rising)
    if np.any(np.abs(periods - period) > 0.1 * period):
        raise MeasurementError(
            f"clock periods from {periods.min():.4g} to {periods.max():.4g} s, expected {period:.4g} s")
    high = falling - rising[:-1]
    return float(np.mean(high) - period / 2)


def lag(reference, times, modulus):
    """Median time from the latest reference crossing to each of times, folded into [0, modulus)."""
    reference = np.sort(np.asarray(reference, dtype=float))
    times = np.asarray(times, dtype=float)
    if reference.size < 2 or times.size < 1:
        raise MeasurementError("too few crossings for a lag")
    if not (np.all(np.isfinite(reference)) and np.all(np.isfinite(times))):
        raise MeasurementError("a crossing time is not finite")
    after = times[times >= reference[0]]
    if after.size == 0:
        raise MeasurementError("no crossing follows a reference crossing")
    latest = reference[np.searchsorted(reference, after, side="right") - 1]
    return float(np.median(np.mod(after - latest, modulus)))


def slot_values(t, v, rising, delay, ui):
    """Values of v in the middle of the two half periods after each clock rising edge, shifted by delay.

    Row k holds the sample at rising[k] + delay + ui/2 (the slot selected while the clock is high)
    and at rising[k] + delay + 3 ui/2 (the slot selected while it is low).
    """
    t, v = _waveform(t, v)
    rising = np.asarray(rising, dtype=float)
    if rising.size == 0:
        raise MeasurementError("no clock edge to sample on")
    first = rising + delay + ui / 2
    second = first + ui
    if first[0] < t[0] or second[-1] > t[-1]:
        raise MeasurementError("a sampling instant lies outside the waveform")
    return np.column_stack([np.interp(first, t, v), np.interp(second, t, v)])


def compare_slots(slots, first_bits, second_bits, latencies):
    """Bit errors of sampled slots against two streams, at the best common latency.

    Slot row k must hold first_bits[k - L] in its first column and second_bits[k - L] in its second,
    for one latency L of the given candidates. Returns (errors, bits compared, L).
    """
    slots = np.asarray(slots, dtype=float)
    first_bits = np.asarray(first_bits, dtype=int)
    second_bits = np.asarray(second_bits, dtype=int)
    if slots.ndim != 2 or slots.shape[1] != 2:
        raise MeasurementError(f"slots must have two columns, not shape {slots.shape}")
    if not np.all(np.isfinite(slots)):
        raise MeasurementError("a slot value is not finite")
    if first_bits.shape != second_bits.shape or first_bits.ndim != 1:
        raise MeasurementError("the two streams differ in length")
    if not np.all(np.isin(first_bits, (0, 1))) or not np.all(np.isin(second_bits, (0, 1))):
        raise MeasurementError("a stream holds a value other than 0 or 1")
    latencies = [int(latency) for latency in latencies]
    if not latencies:
        raise MeasurementError("no latency to try")
    rows = np.arange(slots.shape[0])
    valid = np.ones(rows.size, dtype=bool)
    for latency in latencies:
        valid &= (rows - latency >= 0) & (rows - latency < first_bits.size)
    if not np.any(valid):
        raise MeasurementError("no slot lies against a sent bit at every latency tried")

    # Every latency is judged on the same rows, so their error counts compare fairly.
    sampled = (slots[valid] > 0).astype(int)
    best = None
    for latency in latencies:
        source = rows[valid] - latency
        errors = int(np.sum(sampled[:, 0] != first_bits[source]) + np.sum(sampled[:, 1] != second_bits[source]))
        if best is None or errors < best[0]:
            best = (errors, 2 * sampled.shape[0], latency)
    return best
