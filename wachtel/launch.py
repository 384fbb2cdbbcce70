"""Launch swing and its change with the emphasis code, from the differential pad waveform."""

import math

from wachtel import boost


class LaunchError(ValueError):
    """The waveform cannot give a launch figure."""


def swing_mvppd(time, differential, high_window, low_window):
    """Settled swing in mVppd: the mean over a window inside a run of ones less that inside a run of zeros.

    A swing that comes out negative means the pattern or the pads are swapped, and is refused.
    """
    try:
        high = boost.level(time, differential, *high_window)
        low = boost.level(time, differential, *low_window)
    except (boost.MeasurementError, TypeError) as error:
        raise LaunchError(str(error)) from None
    swing = (high - low) * 1e3
    if swing <= 0:
        raise LaunchError(f"the run of ones sits {-swing:.1f} mV below the run of zeros")
    return swing


def dc_shift_pct(reference, other):
    """Change of a settled swing from reference to other, in % of reference."""
    for name, value in (("reference", reference), ("other", other)):
        if not (isinstance(value, (int, float)) and math.isfinite(value) and value > 0):
            raise LaunchError(f"{name} swing must be a positive number, got {value!r}")
    return abs(other - reference) / reference * 100
