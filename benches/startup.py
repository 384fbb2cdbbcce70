#!/usr/bin/env python3
"""Divider start-up from three rst_n phases of ck8i, and the slice with iref at zero."""

import argparse
import hashlib
import math
import os
import resource
import sys
import time as clock
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import bias_cell  # noqa: E402
from wachtel import edge_timing as edges  # noqa: E402
import lane  # noqa: E402
from wachtel import clocks, soa, spice, stress  # noqa: E402

# the cells that lane.clock_section instantiates, subcells included
CELLS = ["bias", "clock_buffer", "level_shift", "cml_latch", "cml_latch_core", "cml_dff", "cml_div2", "cml_buffer", "cml_to_cmos",
         "cmos_div2"]

PERIOD = 2 * lane.UI
# The I source's p side starts rising half a period in and crosses its n side half an edge later.
SOURCE_RISE = PERIOD / 2 + lane.CLOCK_EDGE / 2

# The dividers must stand still for HELD before each release, and the clocks run for two
# periods before that window opens, so that the held check sees a running clock.
HELD = 0.5e-9
RUNNING = 2 * PERIOD
ASSERTED = 0.2

# rst_n releases (middle of the source edge) against the ck8i rising edges at the sources:
# (label, edge, offset). Every release is more than a period from the others, so no two runs can
# be captured on one edge.
FIRST_EDGE = math.ceil((RUNNING + HELD + PERIOD / 4) / PERIOD)
RELEASES = [("a quarter period before", FIRST_EDGE, -PERIOD / 4),
            ("a quarter period after", FIRST_EDGE + 2, PERIOD / 4),
            ("on", FIRST_EDGE + 1, 0.0)]

# Release to the first word_clk rise is about 9 ns. The run halts on that rise, so this bound
# only ends a run whose chain never starts.
LONGEST = 14e-9

# At tt a 5 ps step moved no first edge by more than 0.6 ps against 1 ps and the phase error by
# 0.002 ps, for less than half the CPU time. A 10 ps step stopped on a time step too small in the
# clock buffer.
MAX_STEP = 5e-12
# Q drives only the final mux, and its edges between those of I would add a third to the time
# points for nothing that the divider chain sees, so the clock section here has I alone.
CLOCK_PHASES = ("i",)
CML = ["c4", "c2", "c1"]
CMOS = ["ck1", "ck500", "ck250", "word_clk"]
SAVES = ("v(rstlp) v(rstln) v(c8ip) v(c8in) v(rs8p) v(rs8n) v(c4p) v(c4n) v(c2p) v(c2n) v(c1p) v(c1n) "
         "v(ck1) v(ck500) v(ck250) v(word_clk)")


# Missing reference
# The iref case places the output stage, the channel and the far end as the lane does, behind a
# final mux whose inputs rest where a CML output rests with no tail current: at vcc behind its
# load. An edge counts once a clock moves from one band to the other, a third of a CML pair's
# swing either side of zero, or the outer thirds of vdd for a CMOS clock.
IREF_CELLS = CELLS + ["final_mux", "predriver", "driver", "termination", "code_shift", "pad", "pad_inductor"]
IREF_TERMINATION = 32      # mid-scale, the code the logic holds where calibration found none
IREF_MODULATION = 32       # the DAC's reset code
REST_OHM = 1050            # a CML latch load
CML_BAND = 0.1
CMOS_BAND = 1 / 3
IREF_CML = ["c8i", "c8q", "c4", "c2", "c2b", "c1"]
PADS = ["txp", "txn", "rxp", "rxn"]
REMOVED = "iref taken away"


class StartupError(RuntimeError):
    """The start-up runs cannot give the figures."""


def netlist_digest():
    paths = [Path(line.split(None, 1)[1]) for line in spice.cell_lines(CELLS)]
    return hashlib.sha256(b"".join(path.read_bytes() for path in paths)).hexdigest()


def halting_transient(stop, raw, threshold, max_step, bias_nodes, settle_step=None):
    """The lane's transient, halted on the first word_clk rise, with its operating point by optran if asked."""
    saves = [".save " + SAVES + "".join(f" v({node})" for node in bias_nodes)]
    lines = lane.transient(stop, saves, raw, max_step, settle_step)
    at = lines.index("run")
    lines[at:at + 1] = [f"stop when v(word_clk) > {threshold:.4f}", "run"]
    return lines


def first_edge(name, found, after, what):
    try:
        return clocks.first_after(found, after)
    except clocks.ClockError:
        raise StartupError(f"{name} has no {what} after the rst_n release") from None


def measure(waves, release, threshold):
    """Capture edge, first edge of each divided clock after the release, and edges while held."""
    time = waves["time"]
    pair = lambda name: waves[f"v({name}p)"] - waves[f"v({name}n)"]

    for name, level in (("retimer input", -pair("rstl")), ("rs8", pair("rs8"))):
        held = np.interp(release, time, level)
        if held < ASSERTED:
            raise StartupError(f"the reset at the {name} is {held * 1e3:.0f} mV when rst_n is released, under the "
                               f"{ASSERTED * 1e3:.0f} mV of a settled reset")

    clock_rises = edges.crossings(time, pair("c8i"), 0.0, "rise")
    if clock_rises.size == 0 or clock_rises[0] > release - HELD:
        raise StartupError("c8i does not run before the held window opens")
    reset_edges = edges.crossings(time, pair("rs8"), 0.0)
    try:
        capture = clocks.capture_edge(clock_rises, reset_edges, release)
    except clocks.ClockError as problem:
        raise StartupError(f"the retimer output rs8 gives no capture edge ({problem})") from None

    found = {name: edges.crossings(time, pair(name), 0.0) for name in CML}
    found.update({name: edges.crossings(time, waves[f"v({name})"], threshold) for name in CMOS})
    moved = {name: clocks.held_edges(crossings, release, HELD) for name, crossings in found.items()}
    starts = {name: first_edge(name, crossings, release, "edge") for name, crossings in found.items()}

    word = waves["v(word_clk)"]
    word_rise = first_edge("word_clk", edges.crossings(time, word, threshold, "rise"), release, "rising edge")
    if word_rise != starts["word_clk"]:
        raise StartupError("the first word_clk edge after the release is a fall, so it left reset high")
    return capture, starts, word_rise, moved


def count_edges(values, low, high):
    """Moves of values from at or under low to at or over high, or back; a wave that stays between counts none."""
    values = np.asarray(values, dtype=float)
    if not low < high:
        raise StartupError(f"the lower band edge {low:g} must lie under the upper one {high:g}")
    if values.ndim != 1 or values.size < 2 or not np.all(np.isfinite(values)):
        raise StartupError("a clock wave must be a finite 1-D record of at least two points")
    state = np.where(values <= low, -1, np.where(values >= high, 1, 0))
    settled = state[state != 0]
    return int(np.count_nonzero(settled[1:] != settled[:-1]))


def reference_source(lines):
    """The bench's iref source line, which must be in the deck exactly once."""
    found = [line for line in lines if line.split()[:3] == ["Iref", "vcc", "iref"]]
    if len(found) != 1:
        raise StartupError(f"the deck holds {len(found)} iref sources, not one")
    return found[0]


def iref_zero_circuit(vbn, release, converters=None):
    """Clock section with both phases, the final mux on resting inputs, the output stage, the channel and the far
    end. The reference is the usual one here, and iref_zero_control takes it away."""
    lines = lane.clock_section(vbn, release, converters=converters)
    reference_source(lines)
    for net in ("q8g0p", "q8g0n", "q8g1p", "q8g1n"):
        lines += [f"V{net} {net}_src 0 {{vcc}}", f"R{net} {net}_src {net} {REST_OHM}"]
    lines.append(f"Xfm q8g0p q8g0n q8g1p q8g1n {' '.join(lane.FINAL_MUX_CLOCKS)} dp dn vcc 0 ifm final_mux")

    # Without node sets on the buffer cascodes, the predriver's tail and the driver's lift the
    # deck found no operating point with the reference at tt, under gmin or source stepping.
    vcc = spice.corner()["vcc"]
    guesses = [f"v({buffer}.cg)={0.7 * vcc:.3f} v({buffer}.foot)=0.65" for buffer in ("xcbi", "xcbq", "xb2")]
    lines.append(".nodeset " + " ".join(guesses + ["v(xpd.plow)=0.75", "v(xdrv.safe)=0"]))
    return lines + lane.output_stage(IREF_TERMINATION, IREF_MODULATION, 0.0)


def iref_zero_control(transient):
    """lane.transient's lines with the reference set to 0 A ahead of the run, and its value printed."""
    # Newton, gmin and source stepping find no operating point with iref at 0 A from the deck's
    # node sets, and the optran after them left the pads 1 V off their DC level at t = 0. So the
    # deck first finds its operating point with the 100 uA reference, then takes the reference to
    # zero, and the transient's own operating point is solved from there. An op at 0 A ahead of
    # the run would find the same point again, at the same cost.
    lines = list(transient)
    at = lines.index("run")
    lines[at:at] = ["op", "alter @iref[dc] = 0", f'echo "{REMOVED}"', 'echo "iref_source = $&@iref[dc]"']
    return lines


def soa_without_reference(log):
    """SOA lines printed after the reference was taken away, in a log that holds the marker exactly once."""
    # The first operating point has the reference and inputs that rest at vcc, which is no state
    # of the slice in use (at fast it puts 1.72 V on the output cells), so its lines are left out.
    if not isinstance(log, str) or log.count(REMOVED) != 1:
        raise StartupError("the log does not mark exactly once where the reference was taken away")
    return soa.warnings(log.split(REMOVED, 1)[1])


def iref_zero_figures(waves, vdd):
    """Clock edges, the pads' levels and the block bias nodes of the iref run."""
    pair = lambda name: waves[f"v({name}p)"] - waves[f"v({name}n)"]
    edges_found = {name: count_edges(pair(name), -CML_BAND, CML_BAND) for name in IREF_CML}
    edges_found.update({name: count_edges(waves[f"v({name})"], CMOS_BAND * vdd, (1 - CMOS_BAND) * vdd)
                        for name in CMOS})
    for name, count in edges_found.items():
        if count:
            print(f"iref at zero: {name} makes {count} edges", file=sys.stderr)
    nodes = [name for name in waves if name.endswith((".nbias)", ".nmod)", ".nemp)"))]
    if not nodes:
        raise StartupError("the iref run saved no block bias node")
    figures = {"iref_zero_clock_edges": sum(edges_found.values()),
               "iref_zero_c8i_mvpp": float(np.ptp(pair("c8i"))) * 1e3,
               "iref_zero_bias_max_mv": max(float(np.max(waves[name])) for name in nodes) * 1e3,
               "iref_zero_pad_offset_mv": float(np.max(np.abs(waves["v(txp)"] - waves["v(txn)"]))) * 1e3}
    for pad in PADS:
        figures[f"iref_zero_{pad}_v"] = float(waves[f"v({pad})"][-1])
    return figures


def iref_zero(folder, vbn, release, max_step, vdd, seed=None):
    """The slice with iref at 0 A: no clock may start, the pads must rest and no device may pass its rating."""
    raw = folder / "iref_zero.raw"
    circuit = iref_zero_circuit(vbn, release, seed)
    devices = stress.devices(stress.netlist_text(IREF_CELLS) + "\n" + lane.CHANNEL.read_text(), "\n".join(circuit))
    nets = [f"{name}{side}" for name in IREF_CML for side in "pn"] + CMOS + PADS
    saves = [".save i(vvcc) " + " ".join(f"v({net})" for net in nets),
             ".save " + " ".join(f"v({node})" for node in bias_cell.block_nodes(circuit)),
             *stress.save_lines(devices)]
    raw.unlink(missing_ok=True)
    body = lambda step: circuit + iref_zero_control(lane.transient(release + LONGEST, saves, raw.name, max_step, step))
    log, values, _ = lane.simulate(folder, "iref_zero", "slice with iref at zero", IREF_CELLS, body)
    source, = spice.need(values, "iref_source")
    if source != 0:
        raise StartupError(f"the iref source carries {source:g} A in the run, not 0")
    waves = lane.check_finite(spice.read_raw(raw))
    figures = iref_zero_figures(waves, vdd)
    worst = stress.worst(devices, waves)
    print(f"iref at zero: worst MOS {worst.device} {worst.pair} {worst.volts:.3f} V against {worst.rating} V",
          file=sys.stderr)
    figures.update(iref_zero_soa_warnings=soa_without_reference(log), iref_zero_mos_stress_pct=worst.ratio * 100,
                   iref_zero_vcc_ma=-float(waves["i(vvcc)"][-1]) * 1e3)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step, s")
    parser.add_argument("--keep", help="write every run's first edges and capture to this .npz, for comparing runs")
    args = parser.parse_args()
    started = clock.process_time()
    corner = spice.corner()
    threshold = corner["vdd"] / 2
    folder = spice.run_folder(os.environ.get("STARTUP_FOLDER", f"startup-{corner['name']}"))
    for old in folder.glob("*.raw"):
        old.unlink()

    vbn = lane.bias_operating_point(folder)
    seed = lane.seed_or_none(folder, vbn)

    # The runs are compared with each other, so they must all see one netlist.
    netlist = netlist_digest()
    captures, starts, word_rises, releases, held, method = [], [], [], [], 0, 0
    for number, (label, edge, offset) in enumerate(RELEASES, start=1):
        release = SOURCE_RISE + edge * PERIOD + offset
        raw = folder / f"startup_{number}.raw"
        section = lane.clock_section(vbn, release - lane.SOURCE_EDGE / 2, phases=CLOCK_PHASES, converters=seed)
        nodes = bias_cell.block_nodes(section)
        body = lambda step: section + halting_transient(release + LONGEST, raw.name, threshold, args.max_step, nodes,
                                                        step)
        log, _, method = lane.simulate(folder, f"startup_{number}", f"divider start-up, release {label} a ck8i rise",
                                       CELLS, body, method)
        waves = spice.read_raw(raw)
        try:
            lane.check_bias(waves, vbn)
            capture, first, word_rise, moved = measure(waves, release, threshold)
        except (StartupError, lane.LaneError) as problem:
            raise StartupError(f"run {number} (release {label} a ck8i rise): {problem}") from None
        for name, times in moved.items():
            if times.size:
                print(f"run {number}: {name} moves at {times[0] * 1e9:.4f} ns, while rst_n still holds the dividers",
                      file=sys.stderr)
            held += times.size
        captures.append(capture)
        starts.append(first)
        word_rises.append(word_rise)
        releases.append(release)
        print(f"run {number}, release {release * 1e9:.4f} ns ({label} a ck8i rise), captured at "
              f"{capture * 1e9:.4f} ns, SOA warnings {log.count('has exceeded')}; first edges after capture (ps): "
              + ", ".join(f"{name} {(time - capture) * 1e12:.2f}" for name, time in first.items()), file=sys.stderr)

    if netlist_digest() != netlist:
        raise StartupError("the cell netlist changed while the runs were made, so they cannot be compared")
    if args.keep:
        names = sorted(starts[0])
        np.savez(args.keep, names=names, captures=captures, releases=releases,
                 starts=[[run[name] for name in names] for run in starts])

    missing = iref_zero(folder, vbn, releases[0] - lane.SOURCE_EDGE / 2, args.max_step, corner["vdd"], seed)

    error, name, (first, second) = clocks.phase_error(starts, captures)
    cpu = clock.process_time() - started + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"startup at {corner['name']}: worst phase error on {name} between runs {first + 1} and {second + 1}",
          file=sys.stderr)
    figures = {
        "phase_error_ps": error * 1e12,
        "capture_edges_distinct": clocks.distinct_edges(captures, PERIOD),
        "capture_grid_error_ps": clocks.whole_period_error(captures, PERIOD) * PERIOD * 1e12,
        "held_edges": held,
        "word_clk_first_rise_ns": (word_rises[0] - releases[0]) * 1e9,
        **missing,
        "cpu_s": cpu,
    }
    for key, value in figures.items():
        print(f"{key} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (StartupError, spice.SimulationError, clocks.ClockError, edges.EdgeError, lane.LaneError, soa.SoaError,
            FileNotFoundError, KeyError, ValueError) as problem:
        print(f"startup failed: {problem}", file=sys.stderr)
        sys.exit(1)
