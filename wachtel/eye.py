"""Inner eye of a differential waveform, folded by the UI."""

from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Eye:
    height: float  # V, at the best phase; negative when closed
    width: float  # UI, at the threshold
    phase: float  # UI from the given bit centre


def _waveform(time, voltage):
    time = np.asarray(time, dtype=float)
    voltage = np.asarray(voltage, dtype=float)
    if time.ndim != 1 or time.shape != voltage.shape or time.size < 2:
        raise ValueError("time and voltage must be equal 1-D arrays")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(voltage))):
        raise ValueError("the waveform holds a value that is not a number")
    if np.any(np.diff(time) < 0):
        raise ValueError("time must not decrease")
    return time, voltage


def fold(time, voltage, ui, start, count, steps=64):
    """(phases, samples): samples[k, j] is bit k at start + (k + phases[j])*ui, phases from -1 to 1 UI.

    The fold spans two UIs so that an eye whose centre sits up to half a UI from start is still whole.
    The waveform must therefore cover one UI before the first bit centre and one after the last.
    """
    time, voltage = _waveform(time, voltage)
    if not ui > 0 or count < 1 or int(steps) != steps or steps < 8:
        raise ValueError("ui and count must be positive and steps a whole number of at least 8")
    steps = int(steps)
    phases = np.arange(-steps, steps + 1) / steps
    instants = start + ui * (np.arange(count)[:, None] + phases[None, :])
    if instants[0, 0] < time[0] or instants[-1, -1] > time[-1]:
        raise ValueError(
            f"the fold needs the waveform from {instants[0, 0]:.4g} s to {instants[-1, -1]:.4g} s, "
            f"and it covers {time[0]:.4g} s to {time[-1]:.4g} s")
    return phases, np.interp(instants, time, voltage)


def _edge(phases, margin, inside, outside):
    """Phase where the margin crosses zero between an open and a closed grid point."""
    low, high = margin[outside], margin[inside]
    return phases[outside] + (phases[inside] - phases[outside]) * (-low) / (high - low)


def measure(time, voltage, ui, start, bits, steps=64, threshold=0.0):
    """Eye height, width and best phase of the waveform carrying bits, bit 0 centred near start.

    bits should be the sent bits at the compare's lag. Decided bits would hide every error,
    because each one then labels its own sample as correct at the deciding phase.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 2:
        raise ValueError("bits must be a 1-D array of at least two bits")
    if np.any((bits != 0) & (bits != 1)):
        raise ValueError("bits must be 0 or 1")
    ones, zeros = bits == 1, bits == 0
    if not ones.any() or not zeros.any():
        raise ValueError("an eye needs both ones and zeros")
    threshold = float(threshold)
    if not np.isfinite(threshold):
        raise ValueError(f"the threshold must be a finite voltage, not {threshold}")

    phases, samples = fold(time, voltage, ui, start, bits.size, steps)
    lowest_one = samples[ones].min(axis=0)
    highest_zero = samples[zeros].max(axis=0)
    height = lowest_one - highest_zero
    margin = np.minimum(lowest_one - threshold, threshold - highest_zero)

    # best phase within the bit's own UI
    centre = np.flatnonzero((phases >= -0.5) & (phases < 0.5))
    best = centre[np.argmax(height[centre])]
    if margin[best] <= 0:
        return Eye(float(height[best]), 0.0, float(phases[best]))

    left = best
    while left > 0 and margin[left - 1] > 0:
        left -= 1
    right = best
    while right < phases.size - 1 and margin[right + 1] > 0:
        right += 1
    if left == 0 or right == phases.size - 1:
        raise ValueError("the eye runs off the fold: start is more than half a UI from the eye centre")
    width = _edge(phases, margin, right, right + 1) - _edge(phases, margin, left, left - 1)
    return Eye(float(height[best]), float(width), float(phases[best]))


def plot(path, time, voltage, ui, start, count, eye=None, title=None, steps=64):
    """Small eye diagram PNG over two UIs, with the measured eye marked when given."""
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    phases, samples = fold(time, voltage, ui, start, count, steps)
    figure, axes = plt.subplots(figsize=(4.0, 3.0), dpi=100)
    axes.plot(phases, 1e3 * samples.T, color="tab:blue", linewidth=0.5, alpha=0.4)
    axes.axhline(0.0, color="grey", linewidth=0.5)
    if eye is not None:
        axes.axvline(eye.phase, color="tab:red", linewidth=0.8)
        axes.set_title(f"{eye.height * 1e3:.0f} mV, {eye.width:.2f} UI", fontsize=9)
    if title:
        figure.suptitle(title, fontsize=9)
    axes.set_xlabel("phase (UI)")
    axes.set_ylabel("differential voltage (mV)")
    axes.set_xlim(-1.0, 1.0)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)
