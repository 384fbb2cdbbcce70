"""Clock start-up timing: first edges after a reset release, the capturing clock edge, phase between runs."""

from itertools import combinations

import numpy as np


class ClockError(ValueError):
    """Edge times that cannot give the start-up figure asked for."""


def _times(values, what):
    times = np.asarray(values, dtype=float)
    if times.ndim != 1:
        raise ClockError(f"{what} must be a 1-D list of times")
    if not np.all(np.isfinite(times)):
        raise ClockError(f"{what} holds a time that is not a number")
    if np.any(np.diff(times) < 0):
        raise ClockError(f"{what} must be in time order")
    return times


def first_after(edges, after):
    """The first edge time later than after."""
    edges = _times(edges, "edges")
    later = edges[edges > after]
    if later.size == 0:
        raise ClockError(f"no edge after {after:.6g} s")
    return float(later[0])


def last_before(edges, before):
    """The last edge time earlier than before."""
    edges = _times(edges, "edges")
    earlier = edges[edges < before]
    if earlier.size == 0:
        raise ClockError(f"no edge before {before:.6g} s")
    return float(earlier[-1])


def capture_edge(clock_rises, output_edges, release):
    """The clock edge on which a flip-flop took up a release: the last rise before its output's first edge after it."""
    return last_before(clock_rises, first_after(output_edges, release))


def capture_shifts(captures, period):
    """Move of the capture edge from each run to each later one, in clock periods: {(first, second): periods}."""
    captures = np.asarray(captures, dtype=float)
    if captures.ndim != 1 or captures.size < 2 or not np.all(np.isfinite(captures)):
        raise ClockError("capture shifts need the capture time of at least two runs")
    if not period > 0:
        raise ClockError("the clock period must be positive")
    return {(first, second): float((captures[second] - captures[first]) / period)
            for first, second in combinations(range(captures.size), 2)}


def phase_error(starts, captures):
    """Worst phase error of the start-up over every clock and every pair of runs.

    starts holds one {clock: first edge time} a run and captures the run's capture edge. A
    chain that starts in the capture edge's phase moves each first edge by exactly as much as
    its capture edge moves. Returns (error, clock, (first run, second run)).
    """
    captures = np.asarray(captures, dtype=float)
    if len(starts) < 2 or len(starts) != captures.size or not np.all(np.isfinite(captures)):
        raise ClockError("the phase error needs a capture time and first edges for each of at least two runs")
    names = set(starts[0])
    if not names or any(set(run) != names for run in starts):
        raise ClockError("every run must give the first edge of the same clocks")
    worst = (-1.0, None, None)
    for first, second in combinations(range(len(starts)), 2):
        move = captures[second] - captures[first]
        for name in sorted(names):
            edges = float(starts[first][name]), float(starts[second][name])
            if not np.all(np.isfinite(edges)):
                raise ClockError(f"the first edge of {name} is not a number")
            error = abs(edges[1] - edges[0] - move)
            if error > worst[0]:
                worst = (error, name, (first, second))
    return worst


def whole_period_error(captures, period):
    """Largest distance of a capture move from a whole number of clock periods, over every pair of runs."""
    shifts = np.array(list(capture_shifts(captures, period).values()))
    return float(np.max(np.abs(shifts - np.round(shifts))))


def distinct_edges(captures, period):
    """How many different clock edges the runs were captured on, counting edges within half a period as one."""
    shifts = capture_shifts(captures, period)
    first = np.array([0.0] + [shifts[(0, run)] for run in range(1, len(captures))])
    return int(np.unique(np.round(first)).size)


def held_edges(edges, release, held):
    """The edges in the held time up to and including the release."""
    edges = _times(edges, "edges")
    if not held > 0:
        raise ClockError("the held time must be positive")
    return edges[(edges > release - held) & (edges <= release)]
