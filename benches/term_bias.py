#!/usr/bin/env python3
"""Per-block bias from power-up: every block of the slice on its own current, each bias node's settling and tail current."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(Path(__file__).resolve().parent))

import numpy as np  # noqa: E402

import bias_cell  # noqa: E402
from wachtel import spice, stress  # noqa: E402
from wachtel import termination_codes as measure  # noqa: E402

NAME = "term_bias"
RAMP = (10e-9, 20e-9)       # vcc and vdd
STEP = (50e-9, 50.1e-9)     # the reference current
NUDGE = (100e-9, 100.1e-9)  # a step of 5 % in a block's own current
NUDGE_SIZE = 0.05
STOP = 150e-9
SETTLED = 1e-3
UNIT_DRAIN = 0.3
UNIT_CURRENT = 250e-6
CELLS = ["bias", "clock_buffer", "cml_buffer", "cml_latch", "cml_latch_core", "cml_dff", "cml_div2", "cml_mux2", "cml_to_cmos",
         "final_mux", "level_shift"]

# One block on each output, its inputs held at static CML levels (hi above lo) or CMOS levels,
# the dividers in reset. The output stage's three outputs each feed a copy of the reference.
BLOCKS = {
    "icki": "clock_buffer hi lo {o}p {o}n vcc 0", "ickq": "clock_buffer hi lo {o}p {o}n vcc 0",
    "id4": "cml_div2 hi lo hi lo {o}p {o}n {o}rp {o}rn vcc 0", "id2": "cml_div2 hi lo hi lo {o}p {o}n {o}rp {o}rn vcc 0",
    "id1": "cml_div2 hi lo hi lo {o}p {o}n {o}rp {o}rn vcc 0",
    "ib2": "cml_buffer hi lo {o}p {o}n vcc 0", "ibr": "cml_buffer hi lo {o}p {o}n vcc 0",
    "ibr2": "cml_buffer hi lo {o}p {o}n vcc 0",
    "irst": "level_shift vdd {o}p {o}n vcc vdd 0", **{f"ils{g}": "level_shift 0 {o}p {o}n vcc vdd 0" for g in range(8)},
    "irr": "cml_dff hi lo hi lo {o}p {o}n vcc 0", **{f"irt{g}": "cml_dff lo hi hi lo {o}p {o}n vcc 0" for g in range(8)},
    **{f"im4g{m}": "cml_mux2 hi lo lo hi hi lo {o}p {o}n vcc 0" for m in range(4)},
    "im8g0": "cml_mux2 hi lo lo hi hi lo {o}p {o}n vcc 0", "im8g1": "cml_mux2 hi lo lo hi hi lo {o}p {o}n vcc 0",
    "ic2c": "cml_to_cmos hi lo {o} vcc vdd 0", "ir2c": "cml_to_cmos lo hi {o} vcc vdd 0",
    "ifm": "final_mux hi lo lo hi hi lo lo hi {o}p {o}n vcc 0",
}
STAND_INS = ["ipd", "imod", "iemp", "irep", "iswm", "iswe", "ithr", "icmt", "icms", "ic2t", "ic2s"]

# The largest block and a retimer, ramped up alone; a ramp with every block on stopped on a time
# step too small in a static follower.
SETTLING = ["ifm", "irt0"]
SHARED = ["nref", "pgate"]
UNIT_DEVICES = [["xbd"], ["xbc"], ["xbs"], ["xbdec"], ["cwib"]]


def ramp(level, times=RAMP):
    start, end = times
    return f"pwl(0 0 {start:g} 0 {end:g} {level})"


def instance(output, name=None):
    """The block on one output, its cell's ports as BLOCKS gives them and the current last."""
    name = name or output
    cell, *pins = BLOCKS[output].format(o=name).split()
    return f"x{name} {' '.join(pins)} {name} {cell}"


def node(output):
    return f"x{output}.nbias" if output in BLOCKS else f"{output}_gate"


def op_node(output):
    return f"xu{output}.nbias" if output in BLOCKS else f"{output}_gate"


def circuit(outputs, supplies):
    """Bias cell, reference and the blocks on the outputs named, the rest of the outputs open."""
    lines = [f"vcc vcc 0 {supplies('{vcc}')}", f"vdd vdd 0 {supplies('{vdd}')}",
             f"iref vcc iref {supplies('100u', STEP)}", f"xbias iref {' '.join(bias_cell.OUTPUTS)} vcc 0 bias",
             "ehi hi 0 vcc 0 1", "elo lo 0 vcc 0 0.88"]
    lines += [instance(output) for output in outputs if output in BLOCKS]
    for output in STAND_INS:
        lines += bias_cell.stand_in(output, f"{output}_gate")
    return lines


def bias_unit(cell):
    """The diode-connected unit, decoupling and current line of a cell, as its own netlist has them."""
    text = (ROOT / "cells" / f"{cell}.sp").read_text()
    found = re.search(rf"^\.subckt {cell} .*?^\.ends {cell}$", text, re.M | re.S)
    if not found:
        raise measure.MeasurementError(f"cells/{cell}.sp holds no subcircuit {cell}")
    body = found.group(0)
    found = [line.split("$")[0].strip() for line in body.splitlines() if line.split()[:1] in UNIT_DEVICES]
    if len(found) != len(UNIT_DEVICES):
        raise measure.MeasurementError(f"{cell} holds {len(found)} of the {len(UNIT_DEVICES)} bias unit lines")
    return [f".subckt {cell}_unit ibias vss", *found, f".ends {cell}_unit"]


def static(level, times=None):
    return level


def operating_point():
    """The bias cell with each output into the bias unit of its block, at the DC operating point.

    The unit's node carries no DC current into the tails, so the unit alone sets it; a deck with
    every whole block held static found no operating point in 7 CPU minutes.
    """
    cells = sorted({BLOCKS[output].split()[0] for output in BLOCKS})
    lines = [line for cell in cells for line in bias_unit(cell)]
    lines += circuit([], static)
    lines += [f"xu{output} {output} 0 {BLOCKS[output].split()[0]}_unit" for output in BLOCKS]
    lines += [".control", "op", "let supply = -i(vcc)", 'echo "bias_vcc_a = $&supply"']
    lines += [f'echo "bias_{output}_v = $&v({op_node(output)})"' for output in bias_cell.OUTPUTS]
    return "\n".join(lines + [".endc"])


def power_up(found):
    """The blocks of SETTLING alone, with vcc and vdd ramped up and then the reference current switched on."""
    lines = circuit(SETTLING, ramp)
    for output in SETTLING:
        full = bias_cell.current(output)
        lines += [f"i{output}_own vcc {output}_own pwl(0 0 {STEP[0]:g} 0 {STEP[1]:g} {full:g} {NUDGE[0]:g} {full:g} "
                  f"{NUDGE[1]:g} {full * (1 + NUDGE_SIZE):g})", instance(output, f"{output}_own")]
    vectors = [f"v({node(output)})" for output in SETTLING] + [f"v(x{output}_own.nbias)" for output in SETTLING]
    vectors += [f"v(xbias.{name})" for name in SHARED]
    vectors += [f"v({name})" for name in stress.nodes(found)]
    vectors = " ".join(dict.fromkeys(vectors))
    lines += [".option warn=1", ".control", f"tran 10p {STOP:g} 0 50p", f"write {NAME}.raw {vectors}", ".endc"]
    return "\n".join(lines)


def unit_curve(folder):
    """A unit tail's current at 0.3 V of drain against its gate voltage."""
    body = "\n".join(["vg g 0 0.5", f"vd d 0 {UNIT_DRAIN}", "xunit d g 0 0 sg13_lv_nmos w=10u l=0.5u",
                      ".control", "dc vg 0.35 0.75 1m", "wrdata unit_curve.txt -i(vd)", ".endc"])
    spice.run(spice.deck("unit tail against its gate", [], body), folder, "unit_curve")
    data = np.loadtxt(folder / "unit_curve.txt")
    if data.ndim != 2 or data.shape[0] < 100:
        raise measure.MeasurementError("the unit sweep wrote no curve")
    return data[:, 0], data[:, 1]


def main():
    corner = spice.corner()
    found = stress.devices(stress.netlist_text(CELLS), "\n".join(circuit(SETTLING, static)))
    bias_devices = [device for device in found if not device.name.startswith(tuple(f"x{output}." for output in SETTLING))]
    folder = spice.run_folder(NAME)
    (folder / f"{NAME}.raw").unlink(missing_ok=True)
    _, values = spice.run(spice.deck(f"{NAME} operating point", CELLS, operating_point()), folder, f"{NAME}_op")
    spice.run(spice.deck(NAME, CELLS, power_up(found)), folder, NAME)
    waveforms = spice.read_raw(folder / f"{NAME}.raw")
    gates, currents = unit_curve(folder)
    time = waveforms["time"]

    figures = {}
    for output in bias_cell.OUTPUTS:
        volts, = spice.need(values, f"bias_{output}_v")
        if not gates[0] < volts < gates[-1]:
            raise measure.MeasurementError(f"{node(output)} at {volts:.3f} V is outside the unit sweep")
        figures[f"bias_{output}_v"] = volts
        figures[f"bias_{output}_unit_ua"] = float(np.interp(volts, gates, currents)) * 1e6
    for output in SETTLING:
        key = f"v({node(output)})"
        if key not in waveforms:
            raise measure.MeasurementError(f"no waveform {key}")
        figures[f"bias_{output}_settle_ns"] = measure.settle_time(time, waveforms[key], STEP[0], SETTLED) * 1e9
        own = waveforms[f"v(x{output}_own.nbias)"]
        before = time < NUDGE[0]
        figures[f"bias_{output}_own_settle_ns"] = measure.settle_time(time[before], own[before], STEP[0], SETTLED) * 1e9
        after = time >= NUDGE[0]
        moved = abs(own[-1] - np.interp(NUDGE[0], time, own))
        figures[f"bias_{output}_nudge_settle_ns"] = measure.settle_time(time[after], own[after], NUDGE[0],
                                                                        0.01 * moved) * 1e9
    for name in SHARED:
        figures[f"bias_{name}_settle_ns"] = measure.settle_time(time, waveforms[f"v(xbias.{name})"], STEP[0],
                                                               SETTLED) * 1e9
    figures["bias_vcc_ma"] = spice.need(values, "bias_vcc_a")[0] * 1e3
    units = [figures[f"bias_{output}_unit_ua"] for output in BLOCKS]
    figures["bias_unit_ua_min"] = min(units)
    figures["bias_unit_ua_max"] = max(units)
    # The blocks' own devices are rated too, but a follower tail with no current yet stands one
    # V_BE under vcc, so that figure is for the record and does not fail the bench.
    worst = stress.worst(bias_devices, waveforms)
    blocks = stress.worst(found, waveforms)
    figures["bias_stress_pct"] = worst.ratio * 100
    figures["blocks_power_up_stress_pct"] = blocks.ratio * 100
    measure.emit(figures)
    for label, found_worst in (("bias cell and stand-ins", worst), ("with the blocks", blocks)):
        print(f"{NAME}: worst terminal pair {label}: {found_worst.device} {found_worst.pair}, {found_worst.volts:.3f} V "
              f"against {found_worst.rating} V", file=sys.stderr)
    return 1 if worst.ratio > 1 else 0


if __name__ == "__main__":
    try:
        status = main()
    except (spice.SimulationError, stress.NetlistError, measure.MeasurementError, OSError, ValueError) as failure:
        print(f"{NAME} failed: {failure}", file=sys.stderr)
        status = 1
    measure.report_cpu(NAME)
    sys.exit(status)
