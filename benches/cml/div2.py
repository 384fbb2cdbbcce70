#!/usr/bin/env python3
"""Three cml_div2 in a chain from an 8 GHz CML clock, reset released twice at different clock phases."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cml_common as cml  # noqa: E402
from wachtel import cml_capture as measure  # noqa: E402
from wachtel import power  # noqa: E402

BENCH = "div2"
PERIOD = 125e-12
FIRST_RISE = 100e-12
CELLS = ["bias", "cml_latch", "cml_latch_core", "cml_div2", "cml_to_cmos"]
RATES = [("4g", 2), ("2g", 4), ("1g", 8)]     # output, divide ratio from the 8 GHz clock

# Reset ramps start this long after a clock ramp starts: a quarter and 0.65 of a period.
RELEASES = [FIRST_RISE + 8 * PERIOD + 0.25 * PERIOD, FIRST_RISE + 48 * PERIOD + 0.65 * PERIOD]
ASSERT = FIRST_RISE + 38 * PERIOD + 0.4 * PERIOD
STOP = RELEASES[1] + 30 * PERIOD
HELD_AFTER = 3 * PERIOD    # outputs must be still from this long after the reset is asserted


def main():
    curve = cml.unit_curve(BENCH)
    vcc = cml.vcc()
    vdd = cml.spice.corner()["vdd"]
    top = "\n".join([
        cml.OPTIONS,
        f"vccd vccd 0 {vcc}",
        f"vccl vccl 0 {vcc}",
        f"vdd vdd 0 {vdd}",
        *cml.bias_lines(),
        *cml.clock_source("ck", "ckp", "ckn", PERIOD, FIRST_RISE),
        *cml.toggle_source("r", "rp", "rn", 1, [RELEASES[0], ASSERT, RELEASES[1]]),
        "x1 ckp ckn rp rn q1p q1n r1p r1n vccd 0 id4 cml_div2",
        "x2 q1p q1n r1p r1n q2p q2n r2p r2n vccd 0 id2 cml_div2",
        "x3 q2p q2n r2p r2n q3p q3n r3p r3n vccd 0 id1 cml_div2",
        # clock fan-out buffer inputs on 4 and 2 GHz, and the CMOS converter on 1 GHz
        "xfan1 q1p q1n q1p q1n f1p f1n vccl 0 irt0 cml_latch",
        "xfan2 q2p q2n q2p q2n f2p f2n vccl 0 irt1 cml_latch",
        "xcmos q3p q3n ck1 vccl vdd 0 ic2c cml_to_cmos",
    ])
    dut = "\n".join(line for line in top.splitlines() if not line.startswith(("xfan", "xcmos")))
    devices = cml.mos_devices(["bias", "cml_div2"], dut)
    control = "\n".join([
        ".save v(ckp) v(ckn) v(rp) v(rn) v(q1p) v(q1n) v(q2p) v(q2n) v(q3p) v(q3n) i(vccd) v(x1.nbias)",
        *cml.stress.save_lines(devices),
        ".control", cml.tran(STOP), "write chain.raw", ".endc"])
    log, _, waves = cml.run("cml_div2 chain from 8 GHz", CELLS, top, control, BENCH, "chain")

    time = waves["time"]
    clock_times, clock_sense = measure.crossings(time, waves["v(ckp)"] - waves["v(ckn)"])
    clock_rises = clock_times[clock_sense == 1]
    reset_times, reset_sense = measure.crossings(time, waves["v(rp)"] - waves["v(rn)"])
    released = reset_times[reset_sense == -1]
    asserted = reset_times[reset_sense == 1]
    if released.size != 2 or asserted.size != 1:
        raise measure.MeasurementError(f"the reset crossed {reset_times.size} times, not 3")

    figures, phases, glitches = [], {}, 0
    for index, (rate, ratio) in enumerate(RATES, start=1):
        times, sense = measure.crossings(time, waves[f"v(q{index}p)"] - waves[f"v(q{index}n)"])

        # held: no output edge from shortly after the start or the assertion to the release
        for begin, end in ((time[0] + HELD_AFTER, released[0]), (asserted[0] + HELD_AFTER, released[1])):
            glitches += int(np.count_nonzero((times > begin) & (times < end)))

        rises = times[sense == 1]
        for run, release in enumerate(released, start=1):
            capture = measure.first_after(clock_rises, release)
            phases[(rate, run)] = measure.first_after(rises, release) - capture
        after = rises[rises > released[1]]
        figures.append((f"div_{rate}_period_ps", measure.period(after) * 1e12))
        if abs(measure.period(after) - ratio * PERIOD) > 0.01 * PERIOD:
            raise measure.MeasurementError(f"the {rate} output runs at {measure.period(after) * 1e12:.1f} ps")

    for rate, _ in RATES:
        for run in (1, 2):
            figures.append((f"div_{rate}_start_ps_{run}", phases[(rate, run)] * 1e12))
    mismatch = max(abs(phases[(rate, 1)] - phases[(rate, 2)]) for rate, _ in RATES)
    offsets = [(release - clock_rises[clock_rises <= release][-1]) * 1e12 for release in released]

    begin = released[1] + 16 * PERIOD
    supply = -power.average(time, waves["i(vccd)"], begin, time[-1])
    mos_volts = cml.mos_worst(devices, waves, begin=FIRST_RISE)
    return figures + [
        ("div_start_mismatch_ps", mismatch * 1e12),
        ("div_release_after_rise_ps_1", offsets[0]), ("div_release_after_rise_ps_2", offsets[1]),
        ("div_edges_in_reset", glitches),
        ("div_icc_ma", supply / 3 * 1e3),
        ("nbias_v", cml.bias_node(waves, "x1")),
        ("unit_tail_ua", cml.unit_current(curve, cml.bias_node(waves, "x1")) * 1e6),
        ("mos_max_v", mos_volts), ("soa_warnings", cml.soa_warnings(log, ("x1", "x2", "x3"))),
        ("cpu_s", cml.cpu_seconds())]


if __name__ == "__main__":
    cml.guarded(main, BENCH)
