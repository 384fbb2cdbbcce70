#!/usr/bin/env python3
"""cml_dff at 2 GHz: PRBS7 capture into a cml_mux2 load, and the data window around the rising ckp edge."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import cml_common as cml  # noqa: E402
from wachtel import cml_capture as measure  # noqa: E402
from wachtel import power, prbs  # noqa: E402

BENCH = "dff"
PERIOD = 500e-12
FIRST_RISE = 200e-12
BITS = 48
CELLS = ["bias", "cml_latch", "cml_latch_core", "cml_dff", "cml_mux2"]

# Window search: the edge under test is the second rising edge. A capture passes when the output
# reaches half its swing on the new side no more than 10 % later than with the data far away.
PUSHOUT = 1.10
HALF_SWING = cml.SWING / 2
FAR = 150e-12
RESOLUTION = 0.5e-12


def deck_top(data_lines):
    vcc = cml.vcc()
    return "\n".join([
        cml.OPTIONS,
        f"vccd vccd 0 {vcc}",
        f"vccl vccl 0 {vcc}",
        *cml.bias_lines(),
        *cml.clock_source("ck", "ckp", "ckn", PERIOD, FIRST_RISE),
        *cml.data_source("s", "sp", "sn", [0, 1] * 4, FIRST_RISE, PERIOD),
        *data_lines,
        "xdut dp dn ckp ckn qp qn vccd 0 irt0 cml_dff",
        "xload sp sn qp qn ckp ckn lp ln vccl 0 im4g0 cml_mux2",
    ])


def saves(devices):
    return [".save v(qp) v(qn) v(dp) v(dn) v(ckp) v(ckn) i(vccd) v(xdut.nbias)", *cml.stress.save_lines(devices)]


def prbs_capture(curve):
    """PRBS7 changing at the falling edges, so every rising edge sees the middle of a bit."""
    bits = prbs.prbs7(BITS)
    start = FIRST_RISE + PERIOD / 2
    stop = FIRST_RISE + (BITS + 1) * PERIOD
    top = deck_top(cml.data_source("d", "dp", "dn", bits, start, PERIOD))
    devices = cml.mos_devices(CELLS, top)
    control = "\n".join(saves(devices) + [
        ".control", cml.tran(stop), "write prbs.raw", ".endc"])
    log, _, waves = cml.run("cml_dff PRBS7 at 2 GHz", CELLS, top, control, BENCH, "prbs")

    time = waves["time"]
    output = waves["v(qp)"] - waves["v(qn)"]
    clock_times, clock_sense = measure.crossings(time, waves["v(ckp)"] - waves["v(ckn)"])
    rises = clock_times[clock_sense == 1]

    # Rising edge k captures bit k-1 and shows it until edge k+1.
    errors, compared = 0, 0
    for k in range(1, min(BITS, rises.size - 1)):
        value = float(np.interp(rises[k + 1] - 20e-12, time, output))
        errors += int((value > 0) != bool(bits[k - 1]))
        compared += 1
    if compared < BITS - 2:
        raise measure.MeasurementError(f"only {compared} captures could be checked")

    output_times, _ = measure.crossings(time, output)
    output_times = output_times[output_times > rises[1]]
    latest = rises[np.searchsorted(rises, output_times, side="right") - 1]
    delay = float(np.median(output_times - latest))

    begin, end = rises[2], rises[-1]
    supply = -power.average(time, waves["i(vccd)"], begin, end)
    node = cml.bias_node(waves)
    unit = cml.unit_current(curve, node)
    mos_volts = cml.mos_worst(devices, waves, begin=rises[0])
    return dict(errors=errors, bits=compared, delay=delay, supply=supply, node=node, unit=unit, mos=mos_volts,
                soa=cml.soa_warnings(log))


class Window:
    """Single-edge runs for the setup side (0 -> 1 around the edge) and the hold side (1 -> 0 after it)."""

    def __init__(self):
        self.runs = 0
        self.soa = 0
        self.offsets = {}
        self.reference = None

    def capture(self, side, offset):
        """Capture time of a 1 at the edge under test; the data offset at the pins goes to self.offsets."""
        edge = FIRST_RISE + PERIOD
        moments = [edge + offset] if side == "setup" else [edge - FAR, edge + offset]
        lines = cml.toggle_source("d", "dp", "dn", 0, moments)
        top = deck_top(lines)
        stop = edge + 1.2 * PERIOD
        name = f"window_{self.runs:02d}"
        self.runs += 1
        control = "\n".join([".save v(qp) v(qn) v(dp) v(dn) v(ckp) v(ckn)", ".control",
                             cml.tran(stop), f"write {name}.raw", ".endc"])
        log, _, waves = cml.run(f"cml_dff window, {side} {offset * 1e12:.2f} ps", CELLS, top, control, BENCH, name)
        self.soa += cml.soa_warnings(log)

        time = waves["time"]
        clock_times, clock_sense = measure.crossings(time, waves["v(ckp)"] - waves["v(ckn)"])
        clock_edge = measure.first_after(clock_times[clock_sense == 1], edge - PERIOD / 4)
        data_times, data_sense = measure.crossings(time, waves["v(dp)"] - waves["v(dn)"])
        moving = data_times[data_sense == (1 if side == "setup" else -1)]
        data_edge = moving[np.argmin(np.abs(moving - (edge + offset)))]
        result = measure.capture_time(time, waves["v(qp)"] - waves["v(qn)"], clock_edge,
                                      clock_edge + PERIOD - 20e-12, 1, HALF_SWING)
        self.offsets[(side, offset)] = data_edge - clock_edge
        return result

    def passes(self, side):
        def check(offset):
            result = self.capture(side, offset)
            return result is not None and result <= PUSHOUT * self.reference
        return check

    def edges(self):
        self.reference = self.capture("setup", -FAR)
        if self.reference is None:
            raise measure.MeasurementError(f"the flip-flop does not capture data that settles {FAR * 1e12:.0f} ps ahead")
        setup = measure.boundary(self.passes("setup"), -FAR, 50e-12, RESOLUTION)
        hold = measure.boundary(self.passes("hold"), FAR, -50e-12, RESOLUTION)
        return self.offsets[("setup", setup)], self.offsets[("hold", hold)]


def main():
    capture = prbs_capture(cml.unit_curve(BENCH))
    window = Window()
    setup, hold = window.edges()
    return [("dff_errors", capture["errors"]), ("dff_bits", capture["bits"]),
            ("dff_clock_to_q_ps", capture["delay"] * 1e12),
            ("dff_capture_ps", window.reference * 1e12),
            ("dff_setup_edge_ps", setup * 1e12), ("dff_hold_edge_ps", hold * 1e12),
            ("dff_window_ps", (hold - setup) * 1e12),
            ("dff_icc_ma", capture["supply"] * 1e3),
            ("nbias_v", capture["node"]), ("unit_tail_ua", capture["unit"] * 1e6),
            ("mos_max_v", capture["mos"]), ("soa_warnings", capture["soa"] + window.soa),
            ("window_runs", window.runs), ("cpu_s", cml.cpu_seconds())]


if __name__ == "__main__":
    cml.guarded(main, BENCH)
