"""Figures of the training run: swing deviation over the ramp, drift between its ends, the loop's tracking rate."""

import math

import numpy as np


class TrainingError(ValueError):
    """A swing, a code history or a ramp that gives no figure."""


def _swings(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise TrainingError(f"{name} is not a list of numbers") from None
    if array.ndim != 1 or array.size == 0:
        raise TrainingError(f"{name} holds no swing")
    if not np.all(np.isfinite(array)) or np.any(array < 0):
        raise TrainingError(f"{name} holds a swing that is negative or not a number")
    return array


def worst_deviation(swings_mvppd, target_mvppd):
    """(percent, index): the swing furthest from the target, either side, in % of the target.

    A swing of 0 (data disabled) counts as 100 % off.
    """
    swings = _swings(swings_mvppd, "the swings")
    if not (isinstance(target_mvppd, (int, float)) and math.isfinite(target_mvppd) and target_mvppd > 0):
        raise TrainingError(f"a target of {target_mvppd!r} mVppd is no target")
    deviation = np.abs(swings - target_mvppd) / target_mvppd * 100
    index = int(np.argmax(deviation))
    return float(deviation[index]), index


def drift_pct(start_mvppd, end_mvppd):
    """How far the swing moved from the ramp's start to its end, in % of the start."""
    start, end = _swings([start_mvppd, end_mvppd], "the end points")
    if start == 0:
        raise TrainingError("the swing at the ramp's start is 0")
    return float(100 * (end / start - 1))


def frozen_gap_pct(model_mvppd, deck_mvppd):
    """The model's drift less the decks' drift, in points of %, each given as (start, end) swings."""
    if len(model_mvppd) != 2 or len(deck_mvppd) != 2:
        raise TrainingError("the gap takes a start and an end swing from each side")
    return drift_pct(*model_mvppd) - drift_pct(*deck_mvppd)


def reference_scale(side_ohm, channel_ohm, far_end_ohm=100.0):
    """What a pad swing read with the channel attached comes to into the reference load alone.

    At DC the data current sees both sides in parallel with the far end, which the channel's
    resistance (channel_ohm a line) lifts, so the pads read higher with the channel than into
    far_end_ohm across the pads.
    """
    values = [side_ohm, channel_ohm, far_end_ohm]
    if not all(isinstance(value, (int, float)) and math.isfinite(value) for value in values):
        raise TrainingError(f"resistances {values} are not all numbers")
    if side_ohm <= 0 or far_end_ohm <= 0 or channel_ohm < 0:
        raise TrainingError(f"a side of {side_ohm} ohm, a line of {channel_ohm} ohm or a far end of "
                            f"{far_end_ohm} ohm is no load")

    def load(far):
        return 2 * side_ohm * far / (2 * side_ohm + far)

    return load(far_end_ohm) / load(far_end_ohm + 2 * channel_ohm)


def steepest_slope(temps, codes, window):
    """The largest code change over any span of window degrees along the ramp, in codes per degree.

    Codes are integers, so a span shorter than a few codes' worth of temperature reads one code
    as a steep slope; the window keeps the figure an average over that span.
    """
    temps = np.asarray(temps, dtype=float)
    codes = np.asarray(codes, dtype=float)
    if temps.ndim != 1 or temps.shape != codes.shape or temps.size < 2:
        raise TrainingError("temperatures and codes must be equal lists of two or more")
    if not (np.all(np.isfinite(temps)) and np.all(np.isfinite(codes))):
        raise TrainingError("a temperature or a code is not a number")
    if np.any(np.diff(temps) <= 0):
        raise TrainingError("the temperatures must rise along the ramp")
    if not window > 0 or window > temps[-1] - temps[0]:
        raise TrainingError(f"a window of {window} C does not fit the ramp")
    steepest = 0.0
    for index, temp in enumerate(temps):
        ahead = np.searchsorted(temps, temp + window - 1e-9)
        if ahead >= temps.size:
            break
        steepest = max(steepest, abs(codes[ahead] - codes[index]) / (temps[ahead] - temp))
    return steepest


def sample_indices(codes, every):
    """Where the swing is read: every few records, the last record before each code change and
    the first after it, and the last record. codes is a list of code tuples, one a record."""
    if every < 1 or not codes:
        raise TrainingError("no records to sample")
    picked = set(range(0, len(codes), every)) | {len(codes) - 1}
    for index in range(1, len(codes)):
        if tuple(codes[index]) != tuple(codes[index - 1]):
            picked.update((index - 1, index))
    return sorted(picked)


def window_bits(total_bits, windows, least):
    """Bits to compare in each of windows windows so that together they reach total_bits, and at
    least least in each."""
    if not all(isinstance(value, int) and value > 0 for value in (total_bits, windows, least)):
        raise TrainingError(f"{total_bits}, {windows} and {least} must be positive whole numbers")
    return max(least, -(-total_bits // windows))
