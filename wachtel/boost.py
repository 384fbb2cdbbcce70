"""Emphasis measurements on driver waveforms: tone amplitude, boost, settled level and pulse width."""

import math

import numpy as np


class MeasurementError(ValueError):
    """The waveform cannot give the measurement asked for."""


def _waveform(time, signal):
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or signal.ndim != 1 or time.size != signal.size:
        raise MeasurementError("time and signal must be 1-D arrays of one length")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least two points")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasurementError("waveform holds a NaN or an infinity")
    if np.any(np.diff(time) <= 0):
        raise MeasurementError("time must rise strictly")
    return time, signal


def _window(time, start, stop):
    if not (math.isfinite(start) and math.isfinite(stop)) or stop <= start:
        raise MeasurementError(f"empty window {start} to {stop}")
    # Allow rounding in the stop time of a transient run.
    slack = 1e-6 * (stop - start)
    if start < time[0] - slack or stop > time[-1] + slack:
        raise MeasurementError(f"window {start} to {stop} lies outside the waveform ({time[0]} to {time[-1]})")


def tone_amplitude(time, signal, frequency, start, periods, points_per_period=64):
    """Peak amplitude of the component at `frequency` over whole periods from `start`.

    The waveform is resampled onto a uniform grid, because transient time steps are not.
    """
    time, signal = _waveform(time, signal)
    if not (frequency > 0 and math.isfinite(frequency)):
        raise MeasurementError(f"frequency must be positive, got {frequency}")
    if int(periods) != periods or periods < 1:
        raise MeasurementError(f"periods must be a whole number of at least 1, got {periods}")
    periods = int(periods)
    stop = start + periods / frequency
    _window(time, start, stop)

    count = periods * points_per_period
    grid = start + np.arange(count) / (points_per_period * frequency)
    samples = np.interp(grid, time, signal)
    phasor = np.exp(-2j * np.pi * frequency * (grid - start))
    return float(2 * abs(np.dot(samples, phasor)) / count)


def boost_db(amplitude, reference):
    """Gain of `amplitude` over `reference` in dB; both are tone amplitudes."""
    for name, value in (("amplitude", amplitude), ("reference", reference)):
        if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
            raise MeasurementError(f"{name} must be a positive number, got {value!r}")
    return 20 * math.log10(amplitude / reference)


def smallest_step(values):
    """Smallest rise between neighbours of `values` (negative where the sequence falls)."""
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size < 2:
        raise MeasurementError("need at least two values")
    if not np.all(np.isfinite(values)):
        raise MeasurementError("values hold a NaN or an infinity")
    return float(np.min(np.diff(values)))


def level(time, signal, start, stop):
    """Mean of the signal between `start` and `stop`, integrated over time."""
    time, signal = _waveform(time, signal)
    _window(time, start, stop)
    grid = np.linspace(start, stop, 512)
    return float(np.mean(np.interp(grid, time, signal)))


def pulse_width(time, pulse, start, stop):
    """Width of a single-signed pulse as its area over its peak (a rectangle's width).

    The pulse must not change sign by more than a tenth of its peak, so a ringing or inverted
    difference is refused rather than measured.
    """
    time, pulse = _waveform(time, pulse)
    _window(time, start, stop)
    grid = np.linspace(start, stop, 4096)
    values = np.interp(grid, time, pulse)
    peak_index = int(np.argmax(np.abs(values)))
    peak = values[peak_index]
    if peak == 0:
        raise MeasurementError("the pulse is zero everywhere")
    if np.min(values * np.sign(peak)) < -0.1 * abs(peak):
        raise MeasurementError("the pulse changes sign")
    area = float(np.sum((values[1:] + values[:-1]) / 2 * np.diff(grid)))
    return area / peak
