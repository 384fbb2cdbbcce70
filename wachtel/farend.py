"""Far-end analysis of a lane run: sampling phase, bit compare, PRBS7 recurrence and eye."""

from dataclasses import dataclass

import numpy as np

from . import bits, eye, prbs


@dataclass(frozen=True)
class FarEnd:
    errors: int          # against the bits sent
    recurrence: int      # against b[n] = b[n-6] xor b[n-7]
    bits: int
    lag: int             # sent index of the first compared bit
    start: float         # s, centre of the first compared bit
    eye: eye.Eye


def analyse(time, voltage, sent, ui, begin, count, phases=32):
    """Decide count bits of the differential far-end voltage from begin on, at the best phase.

    sent is the line sequence the sources carried, one PRBS7 period longer than any lag the
    link can add. The phase is the one whose decisions, aligned to sent, leave the widest
    vertical opening; the compare and the eye are then taken at that phase.
    """
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    sent = np.asarray(sent, dtype=np.uint8)
    if count < 2 * prbs.PERIOD:
        raise ValueError(f"compare at least {2 * prbs.PERIOD} bits, not {count}")
    max_lag = sent.size - count
    if max_lag < prbs.PERIOD - 1:
        raise ValueError("sent must run at least one PRBS7 period past the compared bits")

    best = None
    for phase in (np.arange(phases) + 0.5) / phases:
        start = begin + (1.0 + phase) * ui
        decided = bits.sample(time, voltage, start, ui, count)
        try:
            errors, compared, lag = bits.compare(decided, sent, max_lag)
        except bits.AlignmentError:
            continue
        expected = sent[lag:lag + count].astype(bool)
        values = np.interp(start + ui * np.arange(count), time, voltage)
        opening = values[expected].min() - values[~expected].max()
        if best is None or (errors, -opening) < (best[0], -best[1]):
            best = (errors, opening, start, lag, decided)
    if best is None:
        raise bits.AlignmentError("the far end aligns to the bits sent at no sampling phase")

    errors, _, start, lag, decided = best
    measured = eye.measure(time, voltage, ui, start, sent[lag:lag + count])
    return FarEnd(errors, prbs.recurrence_errors(decided), count, lag, start, measured)
