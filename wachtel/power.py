"""Supply power over a window, and the energy per bit of the whole slice."""

import numpy as np

RATE = 16e9  # bit/s
STAGES = 16  # 4:1 stages in the slice


def average(time, values, begin, end):
    """Time average of a waveform from begin to end (trapezoidal, the ends interpolated)."""
    time = np.asarray(time, dtype=float)
    values = np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise ValueError("time and values must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(values))):
        raise ValueError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    if not begin < end:
        raise ValueError("the window must begin before it ends")
    if begin < time[0] or end > time[-1]:
        raise ValueError(f"the window {begin:.4g} to {end:.4g} s runs past the data ({time[0]:.4g} to {time[-1]:.4g} s)")

    inside = (time > begin) & (time < end)
    points = np.concatenate(([begin], time[inside], [end]))
    samples = np.concatenate((np.interp([begin], time, values), values[inside], np.interp([end], time, values)))
    return float(np.sum(0.5 * (samples[1:] + samples[:-1]) * np.diff(points)) / (end - begin))


def supply_power(time, current, volts, begin, end):
    """Average power in W that a supply delivers, positive for a load.

    current is the source's current as ngspice reports it, which flows into the positive
    terminal and is therefore negative when the source feeds a load. volts is the source's
    value or its waveform.
    """
    current = np.asarray(current, dtype=float)
    volts = np.broadcast_to(np.asarray(volts, dtype=float), current.shape)
    return -average(time, volts * current, begin, end)


def energy_per_bit(lane, lane_clocks, stage, clocks, stages=STAGES, rate=RATE):
    """pJ/bit of the slice at emphasis code 7.

    lane is the lane deck's whole power and lane_clocks the part of it that its CMOS clock chain
    (cml_to_cmos and the three cmos_div2) draws. The lane's sources stand in for the 4:1 stages,
    so its clock chain drives none of their clock pins. The mux4 deck's chain does, with the
    loads of all sixteen stages, so its power (clocks) replaces the lane's, and one 4:1 stage's
    power (stage) is added for each of the slice's sixteen.
    """
    parts = {"lane": lane, "lane clock chain": lane_clocks, "stage": stage, "clock chain": clocks}
    for name, value in parts.items():
        if not (np.isfinite(value) and value > 0):
            raise ValueError(f"the {name} power must be a positive load power in W, not {value}")
    if not lane_clocks < lane:
        raise ValueError("the lane's clock chain cannot draw more than the whole lane")
    if not rate > 0 or stages < 1:
        raise ValueError("rate and stages must be positive")
    return (lane - lane_clocks + stages * stage + clocks) / rate * 1e12
