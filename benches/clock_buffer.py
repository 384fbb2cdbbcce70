#!/usr/bin/env python3
"""8 GHz clock buffers from 50 ohm sources, loaded by the final mux and the divider and reset inputs."""

import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
import final_mux_deck as fm  # noqa: E402
from wachtel import spice, ui_width  # noqa: E402

BITS = 16
CYCLES = 24


def main():
    folder = spice.run_folder("fast/clock_buffer")
    a_bits, b_bits = fm.prbs7(BITS), fm.prbs7(BITS + 64)[64:]
    launch = fm.FIRST_EDGE + 4 * fm.PERIOD + 80e-12
    start = fm.SETTLE + 2 * fm.PERIOD
    stop = start + CYCLES * fm.PERIOD
    save = "v(ckip) v(ckin) v(ckqp) v(ckqn)"
    text = fm.deck("8 GHz clock buffers", a_bits, b_bits, launch, stop, "clock_buffer.raw", save)
    log, values = spice.run(text, folder, "clock_buffer")
    waves = spice.read_raw(folder / "clock_buffer.raw")
    time = waves["time"]
    settled = time >= start

    figures = []
    rising = {}
    for phase in ("i", "q"):
        positive, negative = waves[f"v(ck{phase}p)"], waves[f"v(ck{phase}n)"]
        differential = positive - negative
        swing = (np.ptp(positive[settled]) + np.ptp(negative[settled])) / 2
        high = max(positive[settled].max(), negative[settled].max())
        figures += [(f"swing_{phase}_mv", swing * 1e3),
                    (f"high_{phase}_mv", (high - spice.corner()["vcc"]) * 1e3),
                    (f"duty_error_{phase}_ps", ui_width.duty_error(time, differential, fm.PERIOD, start=start) * 1e12)]
        times, sense = ui_width.crossings(time[settled], differential[settled])
        rising[phase] = times[sense == 1]

    quadrature = ui_width.lag(rising["i"], rising["q"], fm.PERIOD) - fm.PERIOD / 4
    i_clock = spice.need(values, "i_clock")[0]
    lowest, highest = fm.tail_range(values)
    figures += [("quadrature_error_ps", quadrature * 1e12),
                ("i_clock_buffers_ma", -i_clock * 1e3),
                ("soa_warnings", fm.soa_warnings(log)),
                ("tail_drain_min_v", lowest),
                ("tail_drain_max_v", highest),
                ("vbc_max_v", fm.forward_vbc(values))]
    for name, value in figures:
        print(f"{name} = {value:.6g}")
    seconds = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"ngspice CPU time {seconds:.1f} s", file=sys.stderr)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, ui_width.MeasurementError, OSError) as failure:
        print(f"clock_buffer failed: {failure}", file=sys.stderr)
        sys.exit(1)
