"""Measurements for the termination, code_shift, pad and bias benches."""

import math
import resource
import sys

import numpy

CODES = 64


class MeasurementError(RuntimeError):
    """A figure cannot be made from what the simulation gave."""


def _check_finite(values, what):
    values = [float(value) for value in values]
    if not values:
        raise MeasurementError(f"{what}: no values")
    for value in values:
        if not math.isfinite(value):
            raise MeasurementError(f"{what}: value {value} is not finite")
    return values


def _check_codes(ohms):
    ohms = _check_finite(ohms, "resistance per code")
    if len(ohms) != CODES:
        raise MeasurementError(f"resistance per code: {len(ohms)} values, expected {CODES}")
    if min(ohms) <= 0:
        raise MeasurementError("resistance per code: a value is not positive")
    return ohms


# small-signal readings

def resistance_ohm(admittance):
    """Series resistance of a port from its complex admittance."""
    if admittance == 0 or not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
        raise MeasurementError(f"admittance {admittance} gives no resistance")
    return (1 / admittance).real


def capacitance_ff(admittance, frequency):
    """Shunt capacitance in fF read from the imaginary part of an admittance."""
    if frequency <= 0:
        raise MeasurementError(f"frequency {frequency} is not positive")
    if not (math.isfinite(admittance.real) and math.isfinite(admittance.imag)):
        raise MeasurementError(f"admittance {admittance} is not finite")
    return admittance.imag / (2 * math.pi * frequency) * 1e15


# termination code table

def nearest_code(ohms, target=50.0):
    """The code whose resistance is closest to target."""
    ohms = _check_codes(ohms)
    return min(range(CODES), key=lambda code: abs(ohms[code] - target))


def steps_pct(ohms):
    """Step from each code to the next, in % of the lower code's resistance (positive when falling)."""
    ohms = _check_codes(ohms)
    return [100 * (ohms[code] - ohms[code + 1]) / ohms[code] for code in range(CODES - 1)]


def step_at_pct(ohms, code):
    """The larger of the two steps next to code."""
    steps = steps_pct(ohms)
    around = [steps[index] for index in (code - 1, code) if 0 <= index < len(steps)]
    return max(around)


def spare_codes(ohms, target=50.0):
    """Codes left beyond the one nearest target, towards the closer end; -1 when target is out of range."""
    ohms = _check_codes(ohms)
    if not min(ohms) <= target <= max(ohms):
        return -1
    code = nearest_code(ohms, target)
    return min(code, CODES - 1 - code)


# code_shift legs

def leg_on_error_pct(shifted, railed):
    """Worst on-leg resistance error of shifted gate drive against rail drive.

    Each argument maps a leg to its added current when the leg is switched on, so the resistance
    ratio is the inverse current ratio."""
    if set(shifted) != set(railed) or not shifted:
        raise MeasurementError("leg currents: shifted and railed legs differ or are missing")
    worst = 0.0
    for leg in shifted:
        on_shifted, on_railed = _check_finite([shifted[leg], railed[leg]], f"leg {leg} current")
        if on_shifted <= 0 or on_railed <= 0:
            raise MeasurementError(f"leg {leg}: no current when switched on")
        worst = max(worst, abs(on_railed / on_shifted - 1) * 100)
    return worst


# waveforms

def window_mean(time, values, start, end):
    """Mean of a waveform between start and end."""
    time, values = numpy.asarray(time, dtype=float), numpy.asarray(values, dtype=float)
    if time.shape != values.shape:
        raise MeasurementError("time and values differ in length")
    chosen = values[(time >= start) & (time <= end)]
    if chosen.size < 3:
        raise MeasurementError(f"fewer than 3 samples between {start:g} and {end:g} s")
    if not numpy.all(numpy.isfinite(chosen)):
        raise MeasurementError("waveform holds a value that is not finite")
    return float(chosen.mean())


def settle_time(time, values, since, tolerance):
    """Time after since from which values stay within tolerance of their last value."""
    time, values = numpy.asarray(time), numpy.asarray(values)
    if len(time) != len(values) or len(time) < 10 or time[-1] <= since:
        raise MeasurementError("waveform too short for a settling time")
    if not numpy.all(numpy.isfinite(values)):
        raise MeasurementError("waveform holds a value that is not finite")
    final = values[-1]
    outside = numpy.nonzero(numpy.abs(values - final) > tolerance)[0]
    last = time[outside[-1]] if len(outside) else time[0]
    if last >= time[-1] - (time[-1] - since) * 0.2:
        raise MeasurementError("waveform still moving in the last fifth of the run")
    return max(0.0, last - since)


# output

def emit(figures):
    """The figures on stdout, none at all unless every one is finite."""
    values = {name: float(value) for name, value in figures.items()}
    for name, value in values.items():
        if not math.isfinite(value):
            raise MeasurementError(f"figure {name} is not finite")
    for name, value in values.items():
        print(f"{name} = {value:.6g}")


def report_cpu(bench):
    """CPU time of this script and its ngspice runs, on stderr."""
    own = resource.getrusage(resource.RUSAGE_SELF)
    child = resource.getrusage(resource.RUSAGE_CHILDREN)
    total = own.ru_utime + own.ru_stime + child.ru_utime + child.ru_stime
    print(f"{bench}: cpu time {total:.1f} s", file=sys.stderr)
