#!/usr/bin/env python3
"""Code steps of the modulation DAC, the emphasis slices and the termination on one bias cell."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from blocks import BlocksError, filled  # noqa: E402
from wachtel import settling, spice  # noqa: E402

NAME = "code_step"
DECK = ROOT / "benches" / "code_step.sp"
CELLS = ["bias", "code_shift", "cml_latch", "cml_latch_core", "cml_mux2", "clock_buffer", "final_mux", "predriver", "driver",
         "termination", "pad_inductor", "pad"]

# Each step runs from its own time to the next, as the deck's parameters name them. The level
# before a step is the mean of the 2 ns ahead of it and the final level the mean of the last
# 5 ns of its hold.
STEP_TIMES = {"mod": ("t_mod_up", "t_mod_down"), "mod_back": ("t_mod_down", "t_emph"), "emp": ("t_emph", "t_term"),
              "term": ("t_term", "t_stop")}
BEFORE = 2e-9
FINAL = 5e-9
DECK_TOLERANCE_UA = 0.5

# Tail currents of each block, as vectors of the raw file and their signs. The driver's two
# blocks are sums of their devices' drain currents, the others their supply currents. ngspice
# counts a source's current from its first node through it, which is positive for the supplies
# and negative for the termination's 0 V sources, which carry current from the termination to
# the pads' nodes.
BLOCKS = {"predriver": ("i(vspd)", 1), "final_mux": ("i(vsfm)", 1), "clock_buffer": ("i(vsckb)", 1),
          "cml_mux2": ("i(vsmux)", 1), "modulation": ("mod_units", 1), "emphasis": ("emp_tails", 1)}

# The stepped block's own current, and the blocks that must not move: the termination takes no
# bias, so its step is judged on every biased block.
STEPPED = {"mod": ("mod_tail", 1), "mod_back": ("mod_tail", 1), "emp": ("emp_tails", 1),
           "term": ("i(vtermp)", -1)}
OWN = {"mod": "modulation", "mod_back": "modulation", "emp": "emphasis", "term": None}

# Every stepped current settles to 1 % of its own change, in a band no narrower than 0.01 % of
# its level, a fiftieth of what a step may move another block. Only the termination step, which
# moves its current by about 0.2 %, falls back on that floor.
FRACTION = 0.01
FLOOR = 1e-4

# deck levels, in A, against the same averages here
DECK_LEVELS = {"mod_low_a": ("mod", "before"), "mod_high_a": ("mod", "final"), "mod_back_a": ("mod_back", "final"),
               "emp_before_a": ("emp", "before"), "emp_after_a": ("emp", "final"),
               "term_before_a": ("term", "before"), "term_after_a": ("term", "final")}


def deck_text():
    """The deck with this corner's header and cell netlist in place of its own sections."""
    lines = filled(DECK, CELLS, spice.header_lines())
    if not re.search(r"^write\s+code_step\.raw\b", "\n".join(lines), re.M):
        raise BlocksError(f"{DECK.name} writes no code_step.raw")
    return "\n".join(lines) + "\n"


def step_times(text):
    """{step: (start, stop)} in seconds from the deck's step-time parameters."""
    found = {}
    for name, value in re.findall(r"\b(t_\w+)=([0-9.]+)n\b", text):
        found[name] = float(value) * 1e-9
    missing = {name for pair in STEP_TIMES.values() for name in pair} - set(found)
    if missing:
        raise BlocksError(f"{DECK.name} sets no {', '.join(sorted(missing))} in ns")
    steps = {step: (found[start], found[stop]) for step, (start, stop) in STEP_TIMES.items()}
    if any(start - BEFORE < 0 or stop - FINAL <= start for start, stop in steps.values()):
        raise BlocksError(f"{DECK.name} leaves a step no room for its windows")
    return steps


def vector(waves, name, sign):
    # ngspice files a vector that a let makes from currents as i(name)
    for key in (name, f"i({name})"):
        if key in waves:
            return sign * waves[key]
    raise BlocksError(f"the run holds no vector {name}")


def step_figures(steps, time, waves):
    figures, levels = {}, {}
    for step, (start, stop) in steps.items():
        before = (start - BEFORE, start)
        final = (stop - FINAL, stop)
        name, sign = STEPPED[step]
        own = vector(waves, name, sign)
        floor = FLOOR * abs(settling.mean(time, own, *before))
        found = settling.settling_time(time, own, start, before, final, fraction=FRACTION, floor=floor)
        levels[step] = dict(before=found.before, final=found.final)
        figures[f"{step}_change_ua"] = (found.final - found.before) * 1e6
        figures[f"{step}_band_ua"] = found.band * 1e6
        figures[f"{step}_band_is_floor"] = float(found.band == floor)
        figures[f"{step}_settle_ns"] = found.time * 1e9

        worst, worst_block = -1.0, None
        for block, (name, sign) in BLOCKS.items():
            if block == OWN[step]:
                continue
            pct = settling.disturbance_pct(time, vector(waves, name, sign), start, stop, before)
            figures[f"{step}_{block}_pct"] = pct
            if pct > worst:
                worst, worst_block = pct, block
        figures[f"{step}_disturbance_pct"] = worst
        print(f"{step}: worst other block {worst_block}", file=sys.stderr)

        # the DAC's units and floor without the bleed keepers, which share the bleed node with the slices
        if OWN[step] != "modulation":
            units = vector(waves, "mod_units", 1) - vector(waves, "mod_keepers", 1)
            figures[f"{step}_dac_units_pct"] = settling.disturbance_pct(time, units, start, stop, before)
    return figures, levels


def main():
    folder = spice.run_folder(NAME)
    raw = folder / "code_step.raw"
    raw.unlink(missing_ok=True)
    text = deck_text()
    steps = step_times(text)
    _, printed = spice.run(text, folder, NAME)
    waves = spice.read_raw(raw)
    time = waves["time"]

    figures, levels = step_figures(steps, time, waves)
    for name, (step, which) in DECK_LEVELS.items():
        (value,) = spice.need(printed, name)
        sign = STEPPED[step][1]
        if abs(sign * value - levels[step][which]) > DECK_TOLERANCE_UA * 1e-6:
            raise BlocksError(f"the deck reads {name} = {sign * value * 1e6:.2f} uA and the measurement "
                              f"{levels[step][which] * 1e6:.2f} uA")

    # the pad glitch of the modulation steps
    pad = vector(waves, "pad_v", 1)
    glitches = []
    for step in ("mod", "mod_back"):
        start, stop = steps[step]
        glitches.append(settling.excursion(time, pad, start, stop, (start - BEFORE, start), (stop - FINAL, stop)))
        figures[f"{step}_pad_step_mv"] = (settling.mean(time, pad, stop - FINAL, stop)
                                          - settling.mean(time, pad, start - BEFORE, start)) * 1e3
    figures["mod_glitch_mv"] = max(glitches) * 1e3

    summary = {"mod_disturbance_pct": max(figures["mod_disturbance_pct"], figures["mod_back_disturbance_pct"]),
               "mod_settle_ns": max(figures["mod_settle_ns"], figures["mod_back_settle_ns"]),
               "emp_disturbance_pct": figures["emp_disturbance_pct"], "emp_settle_ns": figures["emp_settle_ns"],
               "term_disturbance_pct": figures["term_disturbance_pct"], "term_settle_ns": figures["term_settle_ns"],
               "glitch_mv": figures["mod_glitch_mv"]}
    summary["disturbance_pct"] = max(summary[f"{step}_disturbance_pct"] for step in ("mod", "emp", "term"))
    summary["settle_ns"] = max(summary[f"{step}_settle_ns"] for step in ("mod", "emp", "term"))

    for name, value in figures.items():
        print(f"{name}: {value:.4g}", file=sys.stderr)
    spice.print_figures(summary)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, BlocksError, settling.SettlingError, OSError) as failure:
        print(f"{NAME} failed: {failure}", file=sys.stderr)
        sys.exit(1)
