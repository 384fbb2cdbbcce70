"""Differential return loss and shunt readings from an AC sweep of a differential port."""

import math

import numpy as np


class ReturnLossError(ValueError):
    """The port data cannot give the figure asked for."""


def _vector(values, name):
    if values is None:
        raise ReturnLossError(f"{name} is missing")
    try:
        array = np.atleast_1d(np.asarray(values, dtype=complex))
    except (TypeError, ValueError):
        raise ReturnLossError(f"{name} is not numeric") from None
    if array.ndim != 1:
        raise ReturnLossError(f"{name} must be one-dimensional")
    if array.size == 0:
        raise ReturnLossError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise ReturnLossError(f"{name} holds a NaN or an infinity")
    return array


def _vectors(**named):
    arrays = {name: _vector(values, name) for name, values in named.items()}
    sizes = {name: array.size for name, array in arrays.items()}
    if len(set(sizes.values())) > 1:
        listed = ", ".join(f"{name} {size}" for name, size in sizes.items())
        raise ReturnLossError(f"vectors differ in length: {listed}")
    return list(arrays.values())


def _frequency(values):
    array = _vector(values, "frequency")
    if np.any(array.imag != 0):
        raise ReturnLossError("frequency has an imaginary part")
    array = array.real
    if np.any(array <= 0):
        raise ReturnLossError("frequency must be positive")
    return array


def _positive(value, name):
    if not (isinstance(value, (int, float, np.floating)) and math.isfinite(value) and value > 0):
        raise ReturnLossError(f"{name} must be a positive number, got {value!r}")
    return float(value)


def _result(array, scalar):
    return array[0] if scalar else array


def take(waves, *names):
    """The named vectors of a raw file read by spice.read_raw, each checked."""
    if not waves:
        raise ReturnLossError("the AC run gave no vectors")
    found = []
    for name in names:
        if name not in waves:
            raise ReturnLossError(f"vector {name} is missing from the AC run")
        found.append(_vector(waves[name], name))
    return found


def differential_impedance(v_plus, v_minus, i_plus, i_minus):
    """Z_dd = (V+ - V-) / ((I+ - I-) / 2), with the currents flowing into the load."""
    scalar = np.ndim(v_plus) == 0
    v_plus, v_minus, i_plus, i_minus = _vectors(v_plus=v_plus, v_minus=v_minus, i_plus=i_plus, i_minus=i_minus)
    current = (i_plus - i_minus) / 2
    if np.any(current == 0):
        raise ReturnLossError("no differential current flows, so the impedance is undefined")
    return _result((v_plus - v_minus) / current, scalar)


def port_impedance(v_plus, v_minus, drive_plus, drive_minus, side_ohm=50.0):
    """Differential impedance at a port fed through side_ohm a side.

    drive_plus and drive_minus are the voltages at the far ends of the two series resistors, and
    v_plus and v_minus those at the port.
    """
    side_ohm = _positive(side_ohm, "side_ohm")
    scalar = np.ndim(v_plus) == 0
    v_plus, v_minus, drive_plus, drive_minus = _vectors(
        v_plus=v_plus, v_minus=v_minus, drive_plus=drive_plus, drive_minus=drive_minus)
    return _result(differential_impedance(v_plus, v_minus, (drive_plus - v_plus) / side_ohm,
                                          (drive_minus - v_minus) / side_ohm), scalar)


def reflection(impedance, reference_ohm=100.0):
    """Reflection coefficient of an impedance against a real reference (Sdd11 for Z_dd and 100 ohm)."""
    reference_ohm = _positive(reference_ohm, "reference_ohm")
    scalar = np.ndim(impedance) == 0
    (impedance,) = _vectors(impedance=impedance)
    if np.any(impedance == -reference_ohm):
        raise ReturnLossError(f"impedance -{reference_ohm} ohm has no reflection coefficient")
    return _result((impedance - reference_ohm) / (impedance + reference_ohm), scalar)


def return_loss_db(coefficient):
    """-20 log10 |S| in dB; a perfect match gives infinity."""
    scalar = np.ndim(coefficient) == 0
    (coefficient,) = _vectors(reflection=coefficient)
    magnitude = np.abs(coefficient)
    with np.errstate(divide="ignore"):
        loss = -20 * np.log10(magnitude)
    return _result(loss, scalar)


def port_return_loss_db(v_plus, v_minus, drive_plus, drive_minus, side_ohm=50.0):
    """Differential return loss at a port fed through side_ohm a side, against 2 side_ohm."""
    impedance = port_impedance(v_plus, v_minus, drive_plus, drive_minus, side_ohm)
    return return_loss_db(reflection(impedance, 2 * float(side_ohm)))


def worst_return_loss(frequency, loss_db, low=None, high=None):
    """(smallest return loss, its frequency) over low <= f <= high, the whole sweep by default."""
    frequency = _frequency(frequency)
    if loss_db is None:
        raise ReturnLossError("loss_db is missing")
    try:
        loss_db = np.atleast_1d(np.asarray(loss_db, dtype=float))
    except (TypeError, ValueError):
        raise ReturnLossError("loss_db is not a real number vector") from None
    if loss_db.ndim != 1 or loss_db.size == 0:
        raise ReturnLossError("loss_db must be a non-empty one-dimensional vector")
    # A perfect match reads +inf and is kept; anything else that is not finite is an error.
    if np.any(np.isnan(loss_db)) or np.any(loss_db == -np.inf):
        raise ReturnLossError("loss_db holds a NaN or minus infinity")
    if loss_db.size != frequency.size:
        raise ReturnLossError(f"vectors differ in length: frequency {frequency.size}, loss_db {loss_db.size}")
    low = frequency.min() if low is None else _positive(low, "low")
    high = frequency.max() if high is None else _positive(high, "high")
    inside = (frequency >= low * (1 - 1e-9)) & (frequency <= high * (1 + 1e-9))
    if not np.any(inside):
        raise ReturnLossError(f"no frequency of the sweep lies in {low:g} to {high:g} Hz")
    index = np.flatnonzero(inside)[np.argmin(loss_db[inside])]
    return float(loss_db[index]), float(frequency[index])


def at_frequency(frequency, values, target):
    """The value at the sweep point nearest target; the sweep must come within 0.1 % of it."""
    frequency, values = _vectors(frequency=frequency, values=values)
    frequency = _frequency(frequency)
    target = _positive(target, "target")
    index = int(np.argmin(np.abs(frequency - target)))
    if abs(frequency[index] - target) > 1e-3 * target:
        raise ReturnLossError(f"the sweep has no point near {target:g} Hz")
    return values[index]


def _admittance(impedance):
    (impedance,) = _vectors(impedance=impedance)
    if np.any(impedance == 0):
        raise ReturnLossError("a short has no finite admittance")
    return 1 / impedance


def shunt_capacitance(impedance, frequency):
    """Capacitance in F of the shunt admittance 1/Z at frequency, from its imaginary part."""
    scalar = np.ndim(impedance) == 0
    admittance = _admittance(impedance)
    frequency = _frequency(frequency)
    if frequency.size == 1:
        frequency = np.full(admittance.shape, frequency[0])
    if frequency.size != admittance.size:
        raise ReturnLossError(f"vectors differ in length: impedance {admittance.size}, frequency {frequency.size}")
    return _result(admittance.imag / (2 * np.pi * frequency), scalar)


def shunt_conductance(impedance):
    """Conductance in S of the shunt admittance 1/Z, its real part."""
    scalar = np.ndim(impedance) == 0
    return _result(_admittance(impedance).real, scalar)
