"""HBT safe-operating-area warnings from an ngspice log, and the output cells' terminal voltages."""

import re

import numpy as np

# ngspice with .option warn=1, e.g. "|Vce|=1.9 has exceeded Vce_max=1.6"
_WARNING = re.compile(r"\|?(\w+)\|?\s*=\s*([-+0-9.eE]+)\s+has exceeded\s+(\w+)\s*=\s*([-+0-9.eE]+)")


class SoaError(ValueError):
    """The log or the waveforms cannot give a stress figure."""


def warnings(log):
    """Number of safe-operating-area warnings in an ngspice log.

    A log that holds no finished analysis is refused, and so is a line that speaks of a limit
    being exceeded in a form this reader does not know, so that no warning goes uncounted.
    """
    if not isinstance(log, str) or not log.strip():
        raise SoaError("the log is missing or empty")
    if not re.search(r"(?m)^\s*(Total analysis time|No\. of Data Rows)", log):
        raise SoaError("the log holds no finished analysis")
    count = 0
    for line in log.splitlines():
        if "exceeded" not in line:
            continue
        found = _WARNING.findall(line)
        if not found:
            raise SoaError(f"unread warning line: {line.strip()}")
        count += len(found)
    return count


def cell_stress(waves, cells, begin=None):
    """Worst V_CE and V_BC and lowest emitter of each kind of cell over the saved waveforms.

    cells holds (kind, collector, base, emitter) node names, waves maps v(node) to arrays as
    spice.read_raw gives them. Returns {kind: dict(vce_max, vbc_max, emitter_min)} in volts.
    """
    if not cells:
        raise SoaError("no cells to rate")
    if not waves or "time" not in waves:
        raise SoaError("the waveforms hold no time vector")
    time = np.asarray(waves["time"], dtype=float)
    keep = np.ones(time.size, dtype=bool) if begin is None else time >= begin
    if not keep.any():
        raise SoaError(f"no sample after {begin} s")

    def node(name):
        key = f"v({name})"
        if key not in waves:
            raise SoaError(f"node {name} was not saved")
        values = np.asarray(waves[key], dtype=float)
        if values.shape != time.shape or not np.all(np.isfinite(values)):
            raise SoaError(f"waveform {key} is cut short or not finite")
        return values[keep]

    found = {}
    for kind, collector, base, emitter in cells:
        c, b, e = node(collector), node(base), node(emitter)
        figures = found.setdefault(kind, dict(vce_max=-np.inf, vbc_max=-np.inf, emitter_min=np.inf))
        figures["vce_max"] = max(figures["vce_max"], float(np.max(c - e)))
        figures["vbc_max"] = max(figures["vbc_max"], float(np.max(b - c)))
        figures["emitter_min"] = min(figures["emitter_min"], float(np.min(e)))
    return found
