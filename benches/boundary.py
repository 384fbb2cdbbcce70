#!/usr/bin/env python3
"""CMOS-to-CML boundary: cmos_mux2, level_shift, the retiming cml_dff and the first cml_mux2 on the divider chain's clocks."""

import resource
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import numpy as np  # noqa: E402

import bias_cell  # noqa: E402
from wachtel import edge_timing as edges  # noqa: E402
import lane  # noqa: E402
import mux4  # noqa: E402
import serializer  # noqa: E402
from wachtel import bit_order, bits, margin, prbs, spice  # noqa: E402

CELLS = ["bias", "clock_buffer", "cml_latch", "cml_latch_core", "cml_div2", "cml_buffer", "cml_to_cmos", "cmos_div2", "cmos_mux4",
         "cmos_mux2", "level_shift", "cml_dff", "cml_mux2"]
GROUPS = range(8)
MUXES = range(4)
PERIOD = 0.5e-9                      # 2 GHz, one UI at the retimers
MUX_UI = PERIOD / 2

# Run length
# The slice starts from its operating point, so the reset can be released early. Each retimer
# takes 2 * FRAMES bits of the line's PRBS7, and edges count from SKIP frames after the sources
# start, once the first bits have reached the first cml_mux2.
RELEASE = 0.5e-9
FRAMES = 14
SKIP = 2
MAX_STEP = 5e-12
ARRIVAL_RUN = 9.5e-9                 # release to the end of the clock run; the 4:1 stage toggles from 5.5 ns
# Q clocks only the final mux, which is not in these decks; its buffer and 8 GHz edges would add a
# third to the time points.
PHASES = ("i",)

# Both cml_to_cmos start with inp low, and every CML divider in its reset state. Newton finds the
# operating point of the clock path or not depending on small changes of the deck, such as the
# order of its lines, so a run that fails there is repeated with other first guesses: for the
# converters' shift and loop nodes, and for the CML clock and reset pairs.
CONVERTERS = ["xc2c", "xr2c"]
CONVERTER_GUESSES = [{"sp": 0.3, "sn": 0.85, "cm": 0.6, "vm": 0.5},
                     {"sp": 0.35, "sn": 0.8, "cm": 0.58, "vm": 0.52, "vctl": 0.6},
                     {},
                     {"sp": 0.25, "sn": 0.9, "cm": 0.62, "vm": 0.48, "sp1": 1.2, "sn1": 1.8}]
HIGH_SIDE = {"c4": "n", "c2": "n", "c1": "n", "c2b": "n", "rs8": "n", "rs4": "p", "rs2": "p", "rs1": "p"}


class BoundaryError(RuntimeError):
    """The boundary bench cannot give a figure."""


def guesses(vcc):
    """Node-set lines to try in turn: each converter guess alone, then each with the CML pairs set."""
    def converters(guess):
        if not guess:
            return []
        return [".nodeset " + " ".join(f"v({converter}.{node})={value:g}" for converter in CONVERTERS
                                       for node, value in guess.items())]
    pairs = [".nodeset " + " ".join(f"v({net}{side})={vcc if side == high else vcc - 0.3:g}"
                                    for net, high in HIGH_SIDE.items() for side in "pn")]
    return [converters(guess) for guess in CONVERTER_GUESSES] + [converters(guess) + pairs
                                                                 for guess in CONVERTER_GUESSES]


def run_from_operating_point(title, lines, folder, name, seed=None):
    """Run a deck that starts from the clock path's operating point, trying other first guesses when Newton fails.

    seed is the converters' own operating point (lane.converter_seed), whose node sets are tried first.
    """
    tried = guesses(spice.corner()["vcc"])
    tried.insert(1, None)
    if seed is not None:
        tried.insert(0, lane.converter_nodesets(seed))
    for attempt, guess in enumerate(tried):
        if guess is None:
            try:
                guess = lane.typical_nodesets(title, CELLS, lines(tried[0]), folder, f"{name}_tt")
            except (spice.SimulationError, lane.LaneError) as problem:
                print(f"boundary: no guess from tt for {name}: {problem}", file=sys.stderr)
                continue
        text = spice.deck(title, CELLS, "\n".join(lines(guess)))
        try:
            return spice.run(text, folder, name)
        except spice.SimulationError:
            log = (folder / f"{name}.log").read_text()
            if not any(sign in log for sign in lane.NO_OPERATING_POINT) or attempt == len(tried) - 1:
                raise
            print(f"boundary: no operating point for {name} with guess {attempt}, trying the next", file=sys.stderr)


def clock_run(folder, vbn, vdd, seed=None):
    """ck1 edges and the 4:1 stage's arrival after them, on the lane's own divider chain.

    The eight cmos_mux2 load ck1 as in the data run, with their inputs held. One cmos_mux4 on
    ck250 and ck500 sends 1, 0, 1, 0, so its output changes in every 1 GHz period, and the other
    fifteen load the dividers as their pin charge (the mux4 deck's figures).
    """
    raw = folder / "clocks.raw"
    raw.unlink(missing_ok=True)
    held = [f"Xhold{group} 0 vdd ck1 hold{group} vdd 0 cmos_mux2" for group in GROUPS]
    stage = [f"Vd{bit} d{bit}_src 0 {'{vdd}' if bit % 2 == 0 else 0}" for bit in range(4)]
    stage += [f"Rd{bit} d{bit}_src d{bit} {lane.SOURCE_OHM}" for bit in range(4)]
    stage += ["Xmux4 d0 d1 d2 d3 ck250 ck500 y4 vdd 0 cmos_mux4", "Cy4 y4 0 3f"]
    stage += [f"Cpin_{net} {net} 0 {15 / 14 * mux4.EXTRA_PIN_LOAD[net]:.4g}" for net in ("ck500", "ck250")]
    lines = lambda guess: (lane.clock_section(vbn, RELEASE, phases=PHASES) + guess + held + stage
                           + lane.transient(RELEASE + ARRIVAL_RUN, [".save v(ck1) v(y4)"], raw.name, MAX_STEP))
    run_from_operating_point("boundary clocks", lines, folder, "clocks", seed)
    waves = spice.read_raw(raw)
    time = waves["time"]
    rising = edges.crossings(time, waves["v(ck1)"], vdd / 2, "rise")
    rising = rising[rising > RELEASE]
    if rising.size < lane.SOURCE_FRAME + 2:
        raise BoundaryError("the 1 GHz CMOS clock does not start after the reset release")
    toggles = edges.crossings(time, waves["v(y4)"], vdd / 2)
    toggles = toggles[toggles > rising[0]]
    if toggles.size < 3:
        raise BoundaryError(f"the 4:1 stage's output changes {toggles.size} times after the dividers start")
    return rising, edges.delay_after(toggles, rising)


def sources(sent, start):
    """Sixteen 1 Gb/s streams, placed in the line frame by the bit-order table as the lane places them."""
    order = bit_order.line_slots()
    lines = []
    for stream in range(16):
        values = [sent[16 * frame + order.index(stream)] for frame in range(FRAMES)]
        lines += lane.bit_source(f"s{stream}", values, start, lane.FRAME)
    return lines


def next_stage():
    """The 4 GHz cml_mux2 stage, as the load of the first one."""
    return [f"Xm8g{mux} q4g{2 * mux}p q4g{2 * mux}n q4g{2 * mux + 1}p q4g{2 * mux + 1}n c4p c4n q8g{mux}p q8g{mux}n "
            f"vcc 0 im8g{mux} cml_mux2" for mux in range(2)]


def saves(circuit):
    """The nets the figures need, with every block's bias node for the check at t = 0."""
    nets = ["ck1", *bias_cell.block_nodes(circuit), *serializer.RETIMER_CLOCK, *serializer.MUX2_CLOCK]
    nets += [f"{name}{group}{side}" for name in ("l", "q2g") for group in GROUPS for side in "pn"]
    nets += [f"q4g{mux}{side}" for mux in MUXES for side in "pn"]
    return [".save " + " ".join(f"v({net})" for net in dict.fromkeys(nets))]


def pair(waves, nets):
    return waves[f"v({nets[0]})"] - waves[f"v({nets[1]})"]


def centre(crossings, ui, after):
    """First bit centre after `after`, half a UI from the mean phase of the crossings."""
    turn = np.exp(2j * np.pi * crossings / ui).mean()
    if abs(turn) < 0.5:
        raise BoundaryError("the crossings hold no common phase to sample on")
    phase = np.angle(turn) / (2 * np.pi) * ui
    return after + np.mod(phase + ui / 2 - after, ui)


def retimer_errors(time, data, out, captures):
    """Bits a retimer got wrong: its input sampled mid-bit against its output half a period after each capture."""
    found = edges.crossings(time, data, 0.0)
    found = found[(found > captures[0]) & (found < captures[-1])]
    count = captures.size - 4
    sent = bits.sample(time, data, centre(found, PERIOD, captures[0]), PERIOD, count + 2)
    received = bits.sample(time, out, captures[1] + PERIOD / 2, PERIOD, count)
    try:
        wrong, _, _ = bits.compare(received, sent, 2)
    except bits.AlignmentError:
        wrong = count
    return wrong, count


def mux_errors(time, out, sent, start, end, slot):
    """Bits wrong at a first cml_mux2's output against the line bits that the bit-order table puts on it.

    The output carries every fourth line bit from `slot` on, in line order. Sampling starts two
    frames after `start`, so the bits in flight then lie within the lags searched.
    """
    expected = sent[slot::4]
    lags = 4 * (SKIP + 2)
    found = edges.crossings(time, out, 0.0)
    first = start + (SKIP + 2) * lane.FRAME
    found = found[(found > first) & (found < end)]
    count = min(int((end - first) / MUX_UI) - 1, expected.size - lags)
    received = bits.sample(time, out, centre(found, MUX_UI, first), MUX_UI, count)
    try:
        wrong, _, _ = bits.compare(received, expected, lags)
    except bits.AlignmentError:
        wrong = count
    return wrong, count


def analyse(waves, vdd, sent, start, end):
    """Retimer and first-mux margins and bit errors, and the 1 GHz duty cycle, from start + SKIP frames to end."""
    time = waves["time"]
    begin = start + SKIP * lane.FRAME
    span = lambda found: found[(found > begin) & (found < end)]
    figures = {}

    # retimers: both edges of the data window from the capture edge
    captures = span(edges.crossings(time, pair(waves, serializer.RETIMER_CLOCK), 0.0, "rise"))
    worst = {"setup": [], "hold": []}
    errors = count = 0
    for group in GROUPS:
        data = pair(waves, (f"l{group}p", f"l{group}n"))
        found = margin.capture(span(edges.crossings(time, data, 0.0)), captures)
        for side in worst:
            figures[f"retimer{group}_{side}_ps"] = found[side] * 1e12
            worst[side].append(found[side])
        wrong, compared = retimer_errors(time, data, pair(waves, (f"q2g{group}p", f"q2g{group}n")), captures)
        errors, count = errors + wrong, count + compared
    figures.update(retimer_setup_ps=min(worst["setup"]) * 1e12, retimer_hold_ps=min(worst["hold"]) * 1e12,
                   retimer_errors=errors, retimer_bits=count)

    # first cml_mux2: both inputs may change only while its ckp is high, where B is not selected
    select = pair(waves, serializer.MUX2_CLOCK)
    opens = span(edges.crossings(time, select, 0.0, "rise"))
    closes = span(edges.crossings(time, select, 0.0, "fall"))
    first = bit_order.stage_first()
    worst = {"setup": [], "hold": []}
    errors = count = 0
    for mux in MUXES:
        inputs = [span(edges.crossings(time, pair(waves, (f"q2g{group}p", f"q2g{group}n")), 0.0))
                  for group in (2 * mux, 2 * mux + 1)]
        found = margin.select(np.concatenate(inputs), opens, closes)
        for side in worst:
            figures[f"mux{mux}_{side}_ps"] = found[side] * 1e12
            worst[side].append(found[side])
        slot = 2 * ((mux & 1) ^ first["cml_mux2 at 4G"]) + ((mux >> 1) ^ first["final_mux"])
        wrong, compared = mux_errors(time, pair(waves, (f"q4g{mux}p", f"q4g{mux}n")), sent, start, end, slot)
        errors, count = errors + wrong, count + compared
    figures.update(mux_setup_ps=min(worst["setup"]) * 1e12, mux_hold_ps=min(worst["hold"]) * 1e12,
                   mux_errors=errors, mux_bits=count)

    # ck1 at the cmos_mux2 clock pins
    rising = span(edges.crossings(time, waves["v(ck1)"], vdd / 2, "rise"))
    falling = span(edges.crossings(time, waves["v(ck1)"], vdd / 2, "fall"))
    figures["ck1_duty_pct"] = 100 * edges.duty_cycle(rising, falling)
    return figures


def main():
    started = clock.process_time()
    corner = spice.corner()
    folder = spice.run_folder(f"boundary-{corner['name']}")
    for old in folder.glob("*.raw"):
        old.unlink()

    # sources launch where the 4:1 stage's data arrives after a 1 GHz rising edge, as in the lane
    vbn = lane.bias_operating_point(folder)
    seed = lane.seed_or_none(folder, vbn)
    rising, arrival = clock_run(folder, vbn, corner["vdd"], seed)
    start = rising[lane.SOURCE_FRAME] + arrival
    sent = prbs.prbs7(16 * FRAMES)
    stop = start + FRAMES * lane.FRAME
    end = stop - lane.FRAME / 2

    raw = folder / "boundary.raw"
    circuit = (lane.clock_section(vbn, RELEASE, phases=PHASES) + sources(sent, start) + serializer.cmos_to_cml(GROUPS)
               + serializer.first_cml_stage(MUXES) + next_stage())
    lines = lambda guess: circuit + guess + lane.transient(stop, saves(circuit), raw.name, MAX_STEP)
    log, _ = run_from_operating_point("boundary", lines, folder, "boundary", seed)
    waves = spice.read_raw(raw)
    figures = analyse(waves, corner["vdd"], sent, start, end)
    figures["arrival_ps"] = arrival * 1e12
    figures["bias_start_offset_mv"] = lane.check_bias(waves, vbn) * 1e3
    figures["soa_warnings"] = log.count("has exceeded")
    figures["cpu_s"] = clock.process_time() - started + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (BoundaryError, lane.LaneError, spice.SimulationError, edges.EdgeError, margin.MarginError,
            ValueError, FileNotFoundError) as problem:
        print(f"boundary failed: {problem}", file=sys.stderr)
        sys.exit(1)
