"""Shared parts of the CML cell testbenches: the bias cell, CML sources, runs and figures."""

import os
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))
import numpy as np  # noqa: E402

import bias_cell  # noqa: E402
from wachtel import spice, stress  # noqa: E402

SWING = 0.3                 # V, single ended
EDGE = 25e-12               # source edges, 0 to 100 %
DATA_OHM = 1150             # a latch output: its load resistor
CLOCK_OHM = 300             # a clock fan-out buffer
UNIT_CURRENT = 250e-6
UNIT_DRAIN = 0.3            # V, where the port contract sets the unit current

# Largest time step. At 90 C and above, a 2 ps step let the VBIC quasi-saturation terms of a
# latch's conducting hold device (V_BC near +0.3 V) fail to converge at a source breakpoint.
STEP = 1e-12

# ngspice stops printing safe-operating-area warnings after five in the whole run, so a load's
# warnings could hide the cell's own; the limit is raised well past any run's count.
OPTIONS = ".option warn=1 maxwarns=100000"


def vcc():
    """The corner's vcc, or CML_VCC when set (a headroom run at another supply)."""
    override = os.environ.get("CML_VCC")
    return float(override) if override else spice.corner()["vcc"]


def folder(bench):
    return spice.run_folder("cml") / bench


def unit_curve(bench):
    """A unit tail's current at 0.3 V of drain against its gate voltage, from a DC sweep."""
    body = f"""
vg g 0 0.5
vd d 0 {UNIT_DRAIN}
xunit d g 0 0 sg13_lv_nmos w=10u l=0.5u
.control
dc vg 0.35 0.75 1m
wrdata unit_curve.txt -i(vd)
.endc
"""
    spice.run(spice.deck("unit tail against its gate", [], body), folder(bench), "unit_curve")
    data = np.loadtxt(folder(bench) / "unit_curve.txt")
    if data.ndim != 2 or data.shape[0] < 100:
        raise spice.SimulationError("the unit sweep wrote no curve")
    return data[:, 0], data[:, 1]


def unit_current(curve, gate):
    """What a unit tail at 0.3 V of drain carries with its gate on a block's bias node."""
    gates, currents = curve
    if not gates[0] < gate < gates[-1]:
        raise ValueError(f"a bias node at {gate:.3f} V lies outside the unit sweep")
    return float(np.interp(gate, gates, currents))


def bias_lines():
    """The reference and the bias cell on a supply of their own, every output on the net of its name."""
    return [f"vccb vccb 0 {vcc()}", *bias_cell.lines("vccb")]


def bias_node(waves, instance="xdut"):
    """The median of a block's bias node over the run."""
    name = f"v({instance}.nbias)"
    if name not in waves:
        raise spice.SimulationError(f"the run saved no {name}")
    return float(np.median(waves[name]))


def _levels(high):
    top = vcc()
    return (top, top - SWING) if high else (top - SWING, top)


def pwl(bits, start, ui, edge=EDGE, invert=False):
    """PWL text of one side of a CML stream: bit k is driven from start + k*ui, ramps begin there."""
    def level(bit):
        return _levels(bool(bit) != invert)[0]

    points = [(0.0, level(bits[0]))]
    for k in range(1, len(bits)):
        if bits[k] != bits[k - 1]:
            moment = start + k * ui
            points += [(moment, level(bits[k - 1])), (moment + edge, level(bits[k]))]
    return " ".join(f"{moment * 1e12:.4f}p {volts:.5f}" for moment, volts in points)


def data_source(name, node_p, node_n, bits, start, ui, ohm=DATA_OHM, edge=EDGE):
    """A CML data pair from ideal sources behind ohm a side."""
    return [f"vsrc_{name}p src_{name}p 0 pwl({pwl(bits, start, ui, edge)})",
            f"vsrc_{name}n src_{name}n 0 pwl({pwl(bits, start, ui, edge, invert=True)})",
            f"rsrc_{name}p src_{name}p {node_p} {ohm}",
            f"rsrc_{name}n src_{name}n {node_n} {ohm}"]


def toggle_source(name, node_p, node_n, initial, moments, ohm=DATA_OHM, edge=EDGE):
    """A CML data pair that starts at initial and toggles at each of the moments (ramp starts)."""
    texts = []
    for invert in (False, True):
        level = bool(initial)
        points = [(0.0, _levels(level != invert)[0])]
        for moment in sorted(moments):
            points += [(moment, _levels(level != invert)[0]), (moment + edge, _levels((not level) != invert)[0])]
            level = not level
        texts.append(" ".join(f"{moment * 1e12:.4f}p {volts:.5f}" for moment, volts in points))
    return [f"vsrc_{name}p src_{name}p 0 pwl({texts[0]})",
            f"vsrc_{name}n src_{name}n 0 pwl({texts[1]})",
            f"rsrc_{name}p src_{name}p {node_p} {ohm}",
            f"rsrc_{name}n src_{name}n {node_n} {ohm}"]


def clock_source(name, node_p, node_n, period, first_rise, ohm=CLOCK_OHM, edge=EDGE):
    """A CML clock whose p side starts to rise at first_rise; the source crossing is edge/2 later."""
    high, low = vcc(), vcc() - SWING
    width = period / 2 - edge
    timing = f"{first_rise * 1e12:.4f}p {edge * 1e12:.4f}p {edge * 1e12:.4f}p {width * 1e12:.4f}p {period * 1e12:.4f}p"
    return [f"vsrc_{name}p src_{name}p 0 pulse({low:.5f} {high:.5f} {timing})",
            f"vsrc_{name}n src_{name}n 0 pulse({high:.5f} {low:.5f} {timing})",
            f"rsrc_{name}p src_{name}p {node_p} {ohm}",
            f"rsrc_{name}n src_{name}n {node_n} {ohm}"]


def mos_devices(cells, top):
    """Every kit MOS of the deck, flattened, for the rating check."""
    return stress.devices(stress.netlist_text(cells), top)


def mos_worst(devices, waves, begin=None):
    """The highest voltage across any MOS terminal pair over the run."""
    return stress.worst(devices, waves, begin).volts


def soa_warnings(log, instances=("xdut",)):
    """HBT safe-operating-area warnings that .option warn=1 prints for the named top-level instances."""
    marks = tuple(f"q.{name}." for name in instances)
    return sum(1 for line in log.lower().splitlines() if "has exceeded" in line and any(mark in line for mark in marks))


def run(title, cells, top, control, bench, name):
    """Build the deck, run it and read its raw file. Returns (log, values, waves)."""
    text = spice.deck(title, cells, top + "\n" + control)
    log, values = spice.run(text, folder(bench), name)
    raw = folder(bench) / f"{name}.raw"
    if not raw.exists():
        raise spice.SimulationError(f"{raw} was not written")
    return log, values, spice.read_raw(raw)


def tran(stop):
    """The transient line, with the step held to STEP."""
    step = f"{STEP * 1e12:g}p"
    return f"tran {step} {stop * 1e12:.1f}p 0 {step}"


def cpu_seconds():
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    return used.ru_utime + used.ru_stime


def report(figures):
    for name, value in figures:
        print(f"{name} = {value:.6g}")


def guarded(main, bench):
    """Run main; any failure ends the bench with a message on stderr and no figure."""
    try:
        figures = main()
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"{bench} failed: {failure}", file=sys.stderr)
        sys.exit(1)
    report(figures)
