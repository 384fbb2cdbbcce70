#!/usr/bin/env python3
"""cml_latch at 2 GHz: PRBS7 data that changes while the latch holds, loaded by a second latch."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cml_common as cml  # noqa: E402
from wachtel import cml_capture as measure  # noqa: E402
from wachtel import power, prbs  # noqa: E402

BENCH = "latch"
PERIOD = 500e-12
FIRST_RISE = 200e-12
DATA_DELAY = PERIOD / 2 + 100e-12   # data changes 100 ps into the hold phase
BITS = 48
CELLS = ["bias", "cml_latch", "cml_latch_core"]


def main():
    curve = cml.unit_curve(BENCH)
    vcc = cml.vcc()
    bits = prbs.prbs7(BITS)
    data_start = FIRST_RISE + DATA_DELAY
    stop = FIRST_RISE + (BITS + 1) * PERIOD

    top = "\n".join([
        cml.OPTIONS,
        f"vccd vccd 0 {vcc}",
        f"vccl vccl 0 {vcc}",
        *cml.bias_lines(),
        *cml.clock_source("ck", "ckp", "ckn", PERIOD, FIRST_RISE),
        *cml.data_source("d", "dp", "dn", bits, data_start, PERIOD),
        "xdut dp dn ckp ckn qp qn vccd 0 irt0 cml_latch",
        "xload qp qn ckn ckp lp ln vccl 0 irt1 cml_latch",
    ])
    devices = cml.mos_devices(CELLS, top)
    control = "\n".join([
        ".save v(qp) v(qn) v(dp) v(dn) v(ckp) v(ckn) i(vccd) v(xdut.nbias)",
        *cml.stress.save_lines(devices),
        ".control",
        cml.tran(stop),
        "write latch.raw",
        ".endc",
    ])
    log, _, waves = cml.run("cml_latch at 2 GHz", CELLS, top, control, BENCH, "latch")

    time = waves["time"]
    output = waves["v(qp)"] - waves["v(qn)"]
    clock = waves["v(ckp)"] - waves["v(ckn)"]
    clock_times, clock_sense = measure.crossings(time, clock)
    rises = clock_times[clock_sense == 1]
    falls = clock_times[clock_sense == -1]

    # Open phase k passes bit k-1; its value must hold to the end of the following hold phase.
    errors, compared, swings = 0, 0, []
    for k in range(1, BITS):
        if k + 1 >= rises.size:
            break
        moment = rises[k + 1] - 10e-12
        value = float(np.interp(moment, time, output))
        errors += int((value > 0) != bool(bits[k - 1]))
        compared += 1
        swings.append(abs(value))
    if compared < BITS - 2:
        raise measure.MeasurementError(f"only {compared} latch captures could be checked")

    # Clock to output on the openings where the data had changed during the hold
    output_times, _ = measure.crossings(time, output)
    delays = []
    for moment in output_times[output_times > rises[1]]:
        latest = rises[rises <= moment][-1]
        if moment - latest < PERIOD / 2 and np.all(np.abs(falls - moment) > 60e-12):
            delays.append(moment - latest)
    if not delays:
        raise measure.MeasurementError("no output edge follows a rising clock edge")

    begin, end = rises[2], rises[-1]
    supply = -power.average(time, waves["i(vccd)"], begin, end)
    node = cml.bias_node(waves)
    unit = cml.unit_current(curve, node)
    mos_volts = cml.mos_worst(devices, waves, begin=rises[0])
    return [("latch_errors", errors), ("latch_bits", compared),
            ("latch_swing_mv", np.median(swings) * 1e3),
            ("latch_clock_to_q_ps", np.median(delays) * 1e12),
            ("latch_icc_ma", supply * 1e3),
            ("nbias_v", node), ("unit_tail_ua", unit * 1e6),
            ("mos_max_v", mos_volts), ("soa_warnings", cml.soa_warnings(log)),
            ("cpu_s", cml.cpu_seconds())]


if __name__ == "__main__":
    cml.guarded(main, BENCH)
