"""Series resistance and shunt capacitance of a two-terminal part from its voltage and current."""

import cmath
import math


class PassiveError(ValueError):
    """The readings cannot give the figure asked for."""


def _number(value, name):
    try:
        value = complex(value)
    except (TypeError, ValueError):
        raise PassiveError(f"{name} is not a number: {value!r}") from None
    if not (math.isfinite(value.real) and math.isfinite(value.imag)):
        raise PassiveError(f"{name} is not finite: {value!r}")
    return value


def series_ohm(voltage, current):
    """Resistance of a series part: the real part of voltage over the current that flows into it.

    A part with no current or a resistance that is not positive (a swapped current sign) is refused.
    """
    voltage, current = _number(voltage, "voltage"), _number(current, "current")
    if current == 0:
        raise PassiveError("no current flows, so the resistance is undefined")
    ohm = (voltage / current).real
    if ohm <= 0:
        raise PassiveError(f"resistance {ohm:g} ohm is not positive; check the current's sign")
    return ohm


def series_nh(voltage, current, frequency):
    """Inductance in nH of a series part from the imaginary part of its impedance at frequency."""
    voltage, current = _number(voltage, "voltage"), _number(current, "current")
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise PassiveError(f"frequency must be positive, got {frequency!r}")
    if current == 0:
        raise PassiveError("no current flows, so the impedance is undefined")
    return (voltage / current).imag / (2 * cmath.pi * frequency) * 1e9


def shunt_ff(voltage, current, frequency):
    """Capacitance in fF of a shunt part from the current that flows into it at frequency.

    A capacitance that is not positive (a swapped current sign, or an inductive part) is refused.
    """
    voltage, current = _number(voltage, "voltage"), _number(current, "current")
    if not (isinstance(frequency, (int, float)) and math.isfinite(frequency) and frequency > 0):
        raise PassiveError(f"frequency must be positive, got {frequency!r}")
    if voltage == 0:
        raise PassiveError("no voltage across the part, so the admittance is undefined")
    farad = (current / voltage).imag / (2 * math.pi * frequency)
    if farad <= 0:
        raise PassiveError(f"capacitance {farad * 1e15:g} fF is not positive; check the current's sign")
    return farad * 1e15
