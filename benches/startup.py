#!/usr/bin/env python3
"""Divider start-up: rst_n released at three phases of ck8i, the divided clocks must follow the capture edge."""

import hashlib
import math
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import edges  # noqa: E402
import lane  # noqa: E402
from wachtel import clocks, spice  # noqa: E402

PERIOD = 2 * lane.UI
# The I source's p side starts rising half a period in and crosses its n side half an edge later.
SOURCE_RISE = PERIOD / 2 + lane.CLOCK_EDGE / 2

# The slice powers up from zero, and the level shifter's cascode bias settles slowly. At the slow
# corner the retimer's reset input reaches its full swing only 4 ns after power-up, and a release
# before that is taken up later the earlier it comes.
SETTLED = 4.5e-9

# rst_n releases (middle of the source edge) against the ck8i rising edges at the sources after
# SETTLED: (label, edge, offset). Every release is more than a period from the others, so no two
# runs can be captured on one edge.
FIRST_EDGE = math.ceil((SETTLED - SOURCE_RISE) / PERIOD)
RELEASES = [("a quarter period before", FIRST_EDGE, -PERIOD / 4),
            ("a quarter period after", FIRST_EDGE + 2, PERIOD / 4),
            ("on", FIRST_EDGE + 1, 0.0)]

# The dividers must stand still for this long before each release, and the reset must stand at
# the retimer with at least this much of its swing.
HELD = 0.5e-9
ASSERTED = 0.2

# Release to the first word_clk fall is 12.9 ns at tt. The run halts on that fall, so this bound
# only ends a run whose chain never starts.
LONGEST = 17e-9

CML = ["c4", "c2", "c1"]
CMOS = ["ck1", "ck500", "ck250", "word_clk"]
SAVES = [".save v(rstlp) v(rstln) v(c8ip) v(c8in) v(rs8p) v(rs8n) v(rs4p) v(rs4n) v(rs2p) v(rs2n) v(rs1p) v(rs1n) "
         "v(c4p) v(c4n) v(c2p) v(c2n) v(c1p) v(c1n) v(rst_n) v(rst1_n) v(ck1) v(ck500) v(ck250) v(word_clk)"]


class StartupError(RuntimeError):
    """The start-up runs cannot give the figures."""


def netlist_digest():
    paths = [Path(line.split(None, 1)[1]) for line in spice.cell_lines(lane.CELLS)]
    return hashlib.sha256(b"".join(path.read_bytes() for path in paths)).hexdigest()


def halting_transient(stop, raw, threshold):
    """The lane's transient, halted once word_clk has risen and then fallen."""
    lines = lane.transient(stop, SAVES, raw)
    at = lines.index("run")
    # A run that never halted has already reached its stop, and resume would start it again.
    lines[at:at + 1] = [f"stop when v(word_clk) > {threshold:.4f}", "run",
                        "let last = time[length(time)-1]", f"if last < {stop - lane.STEP:.6e}",
                        "delete all", f"stop when v(word_clk) < {threshold:.4f}", "resume", "end"]
    return lines


def first_edge(name, found, after, what):
    try:
        return clocks.first_after(found, after)
    except clocks.ClockError:
        raise StartupError(f"{name} has no {what} after the rst_n release") from None


def measure(waves, release, threshold):
    """Capture edge and the first edge of each divided clock after the release."""
    time = waves["time"]
    pair = lambda name: waves[f"v({name}p)"] - waves[f"v({name}n)"]

    for name, level in (("retimer input", -pair("rstl")), ("rs8", pair("rs8"))):
        held = np.interp(release, time, level)
        if held < ASSERTED:
            raise StartupError(f"the reset at the {name} is {held * 1e3:.0f} mV when rst_n is released, under the "
                               f"{ASSERTED * 1e3:.0f} mV of a settled reset")

    clock_rises = edges.crossings(time, pair("c8i"), 0.0, "rise")
    reset_edges = edges.crossings(time, pair("rs8"), 0.0)
    try:
        capture = clocks.capture_edge(clock_rises, reset_edges, release)
    except clocks.ClockError as problem:
        raise StartupError(f"the retimer output rs8 gives no capture edge ({problem})") from None

    starts = {}
    found = {name: edges.crossings(time, pair(name), 0.0) for name in CML}
    found.update({name: edges.crossings(time, waves[f"v({name})"], threshold) for name in CMOS})
    for name, crossings in found.items():
        early = crossings[(crossings > release - HELD) & (crossings <= release)]
        if early.size:
            raise StartupError(f"{name} moves at {early[0] * 1e9:.4f} ns, while rst_n still holds the dividers")
        starts[name] = first_edge(name, crossings, release, "edge")

    word = waves["v(word_clk)"]
    word_rise = first_edge("word_clk", edges.crossings(time, word, threshold, "rise"), release, "rising edge")
    first_edge("word_clk", edges.crossings(time, word, threshold, "fall"), word_rise, "falling edge after its first rise")
    return capture, starts, word_rise


def main():
    started = clock.process_time()
    corner = spice.corner()
    threshold = corner["vdd"] / 2
    folder = spice.run_folder("startup")
    for old in folder.glob("*.raw"):
        old.unlink()

    # The runs are compared with each other, so they must all see one netlist.
    netlist = netlist_digest()
    captures, starts, word_rises, releases = [], [], [], []
    for number, (label, edge, offset) in enumerate(RELEASES, start=1):
        release = SOURCE_RISE + edge * PERIOD + offset
        raw = folder / f"startup_{number}.raw"
        body = lane.clock_section(release - lane.SOURCE_EDGE / 2) + halting_transient(release + LONGEST, raw.name,
                                                                                       threshold)
        log, _ = spice.run(spice.deck(f"divider start-up, release {label} a ck8i rise", lane.CELLS, "\n".join(body)),
                           folder, f"startup_{number}")
        try:
            capture, first, word_rise = measure(spice.read_raw(raw), release, threshold)
        except StartupError as problem:
            raise StartupError(f"run {number} (release {label} a ck8i rise): {problem}") from None
        captures.append(capture)
        starts.append(first)
        word_rises.append(word_rise)
        releases.append(release)
        print(f"run {number}, release {release * 1e9:.4f} ns ({label} a ck8i rise), captured at "
              f"{capture * 1e9:.4f} ns, SOA warnings {log.count('has exceeded')}; first edges after capture (ps): "
              + ", ".join(f"{name} {(time - capture) * 1e12:.2f}" for name, time in first.items()), file=sys.stderr)

    if netlist_digest() != netlist:
        raise StartupError("the cell netlist changed while the runs were made, so they cannot be compared")

    # every pair of runs must be captured on different ck8i edges, a whole number of periods apart
    shifts = clocks.capture_shifts(captures, PERIOD)
    for (first, second), shift in shifts.items():
        if abs(shift - round(shift)) > 0.02:
            raise StartupError(f"the capture edges of runs {first + 1} and {second + 1} are {shift:.3f} ck8i periods "
                               "apart, not a whole number")
        if round(shift) == 0:
            raise StartupError(f"runs {first + 1} and {second + 1} are captured on the same ck8i edge, so they do not "
                               "test two start-up phases")

    error, name, (first, second) = clocks.phase_error(starts, captures)
    cpu = clock.process_time() - started + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"startup at {corner['name']}: worst phase error on {name} between runs {first + 1} and {second + 1}",
          file=sys.stderr)
    figures = {
        "phase_error_ps": error * 1e12,
        "capture_shift_periods": round(shifts[(0, 1)]),
        "word_clk_first_rise_ns": (word_rises[0] - releases[0]) * 1e9,
        "cpu_s": cpu,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (StartupError, spice.SimulationError, clocks.ClockError, edges.EdgeError, FileNotFoundError,
            ValueError) as problem:
        print(f"startup failed: {problem}", file=sys.stderr)
        sys.exit(1)
