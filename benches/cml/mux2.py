#!/usr/bin/env python3
"""cml_mux2 as both tree stages: 2 x 2 Gb/s -> 4 Gb/s on 2 GHz into a cml_mux2, and 2 x 4 Gb/s -> 8 Gb/s
on 4 GHz into the final mux."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cml_common as cml  # noqa: E402
from wachtel import cml_capture as measure  # noqa: E402
from wachtel import eye, power, prbs, ui_width  # noqa: E402

BENCH = "mux2"
FIRST_RISE = 200e-12
LAUNCH = 30e-12        # inputs change this long after the ckp source crossing, as from a flip-flop
LATENCIES = range(0, 4)

# name, clock period, bits per input, load
CASES = [("4g", 500e-12, 48, "mux2"), ("8g", 250e-12, 64, "final_mux")]


def load_lines(kind, period):
    """The next stage on the output: a cml_mux2 at twice the clock, or the final mux at 8 GHz."""
    fast = period / 2
    if kind == "mux2":
        return [*cml.clock_source("cl", "clp", "cln", fast, FIRST_RISE),
                *cml.toggle_source("o", "op", "on", 0, []),
                "xload op on yp yn clp cln lp ln vccl 0 im8g0 cml_mux2"]
    quarter = fast / 4
    return [*cml.clock_source("ci", "cip", "cin", fast, FIRST_RISE),
            *cml.clock_source("cq", "cqp", "cqn", fast, FIRST_RISE + quarter),
            *cml.toggle_source("o", "op", "on", 0, []),
            "xload yp yn op on cip cin cqp cqn lp ln vccl 0 ifm final_mux"]


def run_case(curve, name, period, count, load):
    ui = period / 2
    a_bits = prbs.prbs7(count)
    b_bits = prbs.prbs7(count + 64)[64:]
    start = FIRST_RISE + LAUNCH
    stop = FIRST_RISE + (count + 2) * period
    vcc = cml.vcc()
    cells = ["bias", "cml_latch", "cml_latch_core", "cml_mux2"] + (["final_mux"] if load == "final_mux" else [])
    top = "\n".join([
        cml.OPTIONS,
        f"vccd vccd 0 {vcc}",
        f"vccl vccl 0 {vcc}",
        *cml.bias_lines(),
        *cml.clock_source("ck", "ckp", "ckn", period, FIRST_RISE),
        *cml.data_source("a", "ap", "an", a_bits, start, period),
        *cml.data_source("b", "bp", "bn", b_bits, start, period),
        "xdut ap an bp bn ckp ckn yp yn vccd 0 im4g0 cml_mux2",
        *load_lines(load, period),
    ])
    devices = cml.mos_devices(["bias", "cml_latch", "cml_latch_core", "cml_mux2"], "\n".join(line for line in top.splitlines()
                                                                     if not line.startswith("xload")))
    control = "\n".join([".save v(yp) v(yn) v(ckp) v(ckn) i(vccd) v(xdut.nbias)", *cml.stress.save_lines(devices),
                         ".control", cml.tran(stop), f"write {name}.raw", ".endc"])
    log, _, waves = cml.run(f"cml_mux2 {name}", cells, top, control, BENCH, name)

    time = waves["time"]
    output = waves["v(yp)"] - waves["v(yn)"]
    clock_times, clock_sense = measure.crossings(time, waves["v(ckp)"] - waves["v(ckn)"])
    rises, falls = clock_times[clock_sense == 1], clock_times[clock_sense == -1]
    output_times, _ = measure.crossings(time, output)
    settled = FIRST_RISE + 2 * period
    delay = ui_width.lag(clock_times, output_times[output_times >= settled], ui)

    # Rows start at the falling edges: the low half carries B(k), the high half after it A(k).
    rows = falls[falls + delay + 2 * ui <= time[-1]]
    slots = ui_width.slot_values(time, output, rows, delay, ui)
    errors, compared, latency = ui_width.compare_slots(slots, b_bits, a_bits, LATENCIES)

    # Eye over the same bits in time order, skipping the first row
    first = latency + 1
    last = min(rows.size, count + latency) - 1
    sent = np.column_stack([b_bits[first - latency:last - latency], a_bits[first - latency:last - latency]]).ravel()
    opening = eye.measure(time, output, ui, rows[first] + delay + ui / 2, sent)

    high, low = measure.half_widths(output_times[output_times >= rows[first]], ui, rises, falls)
    widths = ui_width.ui_widths(time, output, ui, start=rows[first])
    supply = -power.average(time, waves["i(vccd)"], rows[first], rows[last])
    mos_volts = cml.mos_worst(devices, waves, begin=FIRST_RISE)
    return [(f"mux2_{name}_errors", errors), (f"mux2_{name}_bits", compared),
            (f"mux2_{name}_latency_periods", latency),
            (f"mux2_{name}_eye_mv", opening.height * 1e3), (f"mux2_{name}_eye_ui", opening.width),
            (f"mux2_{name}_ui_high_ps", np.mean(high) * 1e12), (f"mux2_{name}_ui_low_ps", np.mean(low) * 1e12),
            (f"mux2_{name}_ui_min_ps", widths.min() * 1e12), (f"mux2_{name}_ui_max_ps", widths.max() * 1e12),
            (f"mux2_{name}_delay_ps", delay * 1e12), (f"mux2_{name}_icc_ma", supply * 1e3),
            (f"mux2_{name}_mos_max_v", mos_volts), (f"mux2_{name}_soa_warnings", cml.soa_warnings(log)),
            (f"mux2_{name}_nbias_v", cml.bias_node(waves)),
            (f"mux2_{name}_unit_tail_ua", cml.unit_current(curve, cml.bias_node(waves)) * 1e6)]


def main():
    curve = cml.unit_curve(BENCH)
    figures = []
    for case in CASES:
        figures += run_case(curve, *case)
    return figures + [("cpu_s", cml.cpu_seconds())]


if __name__ == "__main__":
    cml.guarded(main, BENCH)
