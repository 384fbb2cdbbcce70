#!/usr/bin/env python3
"""Final mux with the 4 GHz launch moved around its nominal: output UI widths and bit errors."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import final_mux_deck as fm  # noqa: E402
from wachtel import spice, ui_width  # noqa: E402

# Nominal launch: A and B cross this long after the I source's rising crossing. At the mux this
# is midway between the Q edge that captures them and the I edge that selects A.
NOMINAL = 80e-12
OFFSETS_PS = (-20, -10, 0, 10, 20)
BITS = 64
LEAD_PERIODS = 4
LATENCIES = range(0, 4)


def tag(offset):
    return ("m" if offset < 0 else "p" if offset > 0 else "") + str(abs(offset))


def streams():
    """A is PRBS7 from its start, B the same sequence 64 bits on, so a swap of A and B shows as errors."""
    return fm.prbs7(BITS), fm.prbs7(BITS + 64)[64:]


def run_point(phase, folder, name):
    """One transient with the inputs crossing phase seconds after an I source rising crossing."""
    a_bits, b_bits = streams()
    launch = fm.FIRST_EDGE + LEAD_PERIODS * fm.PERIOD + phase
    stop = launch + (BITS + 3) * fm.PERIOD
    save = "v(yp) v(yn) v(ckip) v(ckin)"
    text = fm.deck(f"final mux launch window, {name}", a_bits, b_bits, launch, stop, f"{name}.raw", save)
    log, values = spice.run(text, folder, name)
    waves = spice.read_raw(Path(folder) / f"{name}.raw")
    time = waves["time"]
    output = waves["v(yp)"] - waves["v(yn)"]
    clock = waves["v(ckip)"] - waves["v(ckin)"]

    # UI widths once the first launched bit has reached the output
    start = launch + fm.PERIOD
    widths = ui_width.ui_widths(time, output, fm.UI, start=start)

    # Slots follow the buffered I clock at the mux pins, shifted by the selector's own delay.
    # That delay is folded into one UI, so a selector slower than a UI would put every bit in
    # the other slot and show as errors. Row 0 is the first I rising edge after the first
    # launch, so the latency counts clock periods from launch to output.
    running = time >= launch - fm.PERIOD
    clock_times, clock_sense = ui_width.crossings(time[running], clock[running])
    output_times, _ = ui_width.crossings(time, output)
    delay = ui_width.lag(clock_times, output_times[output_times >= start], fm.UI)
    rising = clock_times[(clock_sense == 1) & (clock_times >= launch)]
    rising = rising[rising + delay + 1.5 * fm.UI <= time[-1]]
    slots = ui_width.slot_values(time, output, rising, delay, fm.UI)
    errors, compared, latency = ui_width.compare_slots(slots, a_bits, b_bits, LATENCIES)
    opening = np.abs(slots).min()

    i_mux, i_clock, nbias = spice.need(values, "i_mux", "i_clock", "nbias_v")
    return dict(ui_min=widths.min(), ui_max=widths.max(), errors=errors, bits=compared, latency=latency,
                opening=opening, delay=delay, i_mux=-i_mux, i_clock=-i_clock, nbias=nbias, soa=fm.soa_warnings(log),
                tails=fm.tail_range(values), vbc=fm.forward_vbc(values))


def main():
    folder = spice.run_folder("fast/final_mux_window")
    results = {}
    for offset in OFFSETS_PS:
        results[offset] = run_point(NOMINAL + offset * 1e-12, folder, f"launch_{tag(offset)}")

    figures = []
    for offset, result in results.items():
        figures += [(f"ui_min_ps_{tag(offset)}", result["ui_min"] * 1e12),
                    (f"ui_max_ps_{tag(offset)}", result["ui_max"] * 1e12),
                    (f"errors_{tag(offset)}", result["errors"])]
    every = list(results.values())
    figures += [("ui_min_ps", min(r["ui_min"] for r in every) * 1e12),
                ("ui_max_ps", max(r["ui_max"] for r in every) * 1e12),
                ("errors", sum(r["errors"] for r in every)),
                ("bits", sum(r["bits"] for r in every)),
                ("slot_min_mv", min(r["opening"] for r in every) * 1e3),
                ("latency_periods", results[0]["latency"]),
                ("i_mux_ma", results[0]["i_mux"] * 1e3),
                ("i_clock_buffers_ma", results[0]["i_clock"] * 1e3),
                ("soa_warnings", sum(r["soa"] for r in every)),
                ("tail_drain_min_v", min(r["tails"][0] for r in every)),
                ("tail_drain_max_v", max(r["tails"][1] for r in every)),
                ("vbc_max_v", max(r["vbc"] for r in every))]
    for name, value in figures:
        print(f"{name} = {value:.6g}")

    if any(r["latency"] != results[0]["latency"] for r in every):
        print("the latency moved with the launch time", file=sys.stderr)
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ngspice CPU time {seconds:.1f} s, final mux bias node {results[0]['nbias']:.4f} V", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ui_width.MeasurementError, OSError) as failure:
        print(f"final_mux_window failed: {failure}", file=sys.stderr)
        sys.exit(1)
