#!/usr/bin/env python3
"""cml_to_cmos, cmos_mux2 and level_shift: clock duty and delays, 2 Gb/s eye into CML, MOS stress."""

import resource
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import numpy as np  # noqa: E402

import bias_cell  # noqa: E402
from wachtel import edge_timing as edges  # noqa: E402
from wachtel import bits as bitcheck  # noqa: E402
from wachtel import bit_order, eye, prbs, spice, stress  # noqa: E402

NAME = "cmos_blocks"
CELLS = ["bias", "cml_to_cmos", "cmos_div2", "cmos_mux2", "level_shift"]
PERIOD = 1e-9                  # CML clock into cml_to_cmos, and the 1 Gb/s inputs of cmos_mux2
UI = 0.5e-9                    # 2 Gb/s into level_shift
PERIODS = 75
DATA_PHASE = 0.9e-9            # the 1 Gb/s inputs change about 400 ps after the CMOS clock rises
SETTLE = 10e-9                 # measurements start here
EDGE = 40e-12
SOURCE_OHMS = 300
STOP = PERIODS * PERIOD + 2e-9
EXTRA_PIN_LOAD = 6 * 6.0e-15   # six more cmos_mux2 clock pins, eight on the 1 GHz clock in all

TOP = """
xc2c inp inn ck vcc_c2c vdd_c2c 0 ic2c cml_to_cmos
xdiv ck vdd q qb rsto_n vdd 0 cmos_div2
xmux2 0 vdd ck y vdd 0 cmos_mux2
xpath y pathp pathn vcc vdd 0 ils0 level_shift
xmuxd da db ck in vdd 0 cmos_mux2
xshift in outp outn vcc_ls vdd 0 ils1 level_shift
"""

# cml_dff input: one HBT base with its unit and 20 fF of wire on each side, the units on vbn from a
# copy of the reference
LOAD = """
xloadp{n} vcc {p} loadp{n} 0 npn13G2 Nx=1
xloadn{n} vcc {m} loadn{n} 0 npn13G2 Nx=1
xtailp{n} loadp{n} vbn 0 0 sg13_lv_nmos w=10u l=0.5u
xtailn{n} loadn{n} vbn 0 0 sg13_lv_nmos w=10u l=0.5u
cloadp{n} {p} 0 20f
cloadn{n} {m} 0 20f
"""


def streams():
    """The 2 Gb/s PRBS7 line and the 1 Gb/s bits of cmos_mux2 inputs a and b that make it."""
    first = bit_order.stage_first()["cmos_mux2"]
    line = prbs.prbs7(2 * PERIODS)
    return line, line[first::2], line[1 - first::2]


def _pwl(values, vdd):
    points = ["0 0"]
    level = 0
    for index, bit in enumerate(values):
        start = DATA_PHASE + PERIOD * index
        points += [f"{start:.5e} {level * vdd:g}", f"{start + EDGE:.5e} {bit * vdd:g}"]
        level = bit
    return "pwl(" + " ".join(points) + ")"


def build(corner, found, raw_name):
    saved = ["v(inp)", "v(inn)", "v(ck)", "v(outp)", "v(outn)", "v(in)", "v(xshift.nbias)", "v(pathp)", "v(pathn)",
             "i(vcc_c2c)", "i(vdd_c2c)", "i(vcc_ls)", "i(vunit)"]
    saved += [f"v({node})" for node in stress.nodes(found)]
    saved = list(dict.fromkeys(saved))
    _, bits_a, bits_b = streams()
    body = f"""
* supplies, split where power is reported
vcc_c2c vcc_c2c 0 {{vcc}}
vdd_c2c vdd_c2c 0 {{vdd}}
vcc_ls vcc_ls 0 {{vcc}}
vcc vcc 0 {{vcc}}
vdd vdd 0 {{vdd}}

* bias cell, a copy of the reference for the loads, and one unit at 0.3 V of drain on vbn
{chr(10).join(bias_cell.lines())}
{chr(10).join(bias_cell.stand_in("imod", "vbn"))}
.nodeset v(xbias.nref)=0.54 v(vbn)=0.54
vunit unit 0 0.3
xunit unit vbn 0 0 sg13_lv_nmos w=10u l=0.5u

* 1 GHz CML clock, 50 ohm each side
vckp ckp0 0 pulse({{vcc-0.3}} {{vcc}} 0.25n {EDGE} {EDGE} {0.5 * PERIOD - EDGE} {PERIOD})
vckn ckn0 0 pulse({{vcc}} {{vcc-0.3}} 0.25n {EDGE} {EDGE} {0.5 * PERIOD - EDGE} {PERIOD})
rckp ckp0 inp 50
rckn ckn0 inn 50

* cml_dff inputs behind both shifters
{LOAD.format(n=1, p="outp", m="outn")}
{LOAD.format(n=2, p="pathp", m="pathn")}

* 1 Gb/s halves of a PRBS7 line from CMOS gates, into the cmos_mux2 that drives the shifter
vda sa 0 {_pwl(bits_a, corner["vdd"])}
rda sa da {SOURCE_OHMS}
vdb sb 0 {_pwl(bits_b, corner["vdd"])}
rdb sb db {SOURCE_OHMS}

{TOP}
cpins ck 0 {EXTRA_PIN_LOAD:.4g}

.option warn=1
.save {" ".join(saved)}
.tran 2p {STOP:.5e} 0 10p
.control
run
meas tran i_c2c_vcc avg i(vcc_c2c) from={SETTLE:.5e} to={SETTLE + 60 * PERIOD:.5e}
meas tran i_c2c_vdd avg i(vdd_c2c) from={SETTLE:.5e} to={SETTLE + 60 * PERIOD:.5e}
meas tran i_ls_vcc avg i(vcc_ls) from={SETTLE:.5e} to={SETTLE + 120 * UI:.5e}
echo "i_c2c_vcc = $&i_c2c_vcc"
echo "i_c2c_vdd = $&i_c2c_vdd"
meas tran i_unit avg i(vunit) from={SETTLE:.5e} to={STOP:.5e}
meas tran v_bn avg v(xshift.nbias) from={SETTLE:.5e} to={STOP:.5e}
echo "i_ls_vcc = $&i_ls_vcc"
echo "i_unit = $&i_unit"
echo "v_bn = $&v_bn"
set filetype=binary
write {raw_name}
.endc
"""
    return spice.deck("cmos_blocks: cml_to_cmos and level_shift", CELLS, body)


def clock_figures(waves, vdd):
    """Duty cycle and delay of the CMOS clock, from the CML input's zero crossing."""
    time = waves["time"]
    keep = time >= SETTLE
    time = time[keep]
    rising = edges.crossings(time, waves["v(ck)"][keep], vdd / 2, "rise")
    falling = edges.crossings(time, waves["v(ck)"][keep], vdd / 2, "fall")
    if rising.size < 20:
        raise spice.SimulationError(f"the CMOS clock has {rising.size} rising edges after settling")
    source = edges.crossings(time, waves["v(inp)"][keep] - waves["v(inn)"][keep], 0.0, "rise")
    delay = edges.delay_after(rising, source)

    # CML clock to CML data through cml_to_cmos, cmos_mux2 and level_shift: b (high) leaves on the
    # rising clock and a (low) on the falling one, and each path is shorter than a clock period
    paths = {}
    for edge in ("rise", "fall"):
        clock = edges.crossings(time, waves["v(inp)"][keep] - waves["v(inn)"][keep], 0.0, edge)
        data = edges.crossings(time, waves["v(pathp)"][keep] - waves["v(pathn)"][keep], 0.0, edge)
        if data.size < 20:
            raise spice.SimulationError(f"the path through cmos_mux2 and level_shift has {data.size} {edge} edges")
        paths[edge] = edges.delay_after(data, clock)
    return dict(c2c_duty_pct=100 * edges.duty_cycle(rising, falling), c2c_delay_ps=delay * 1e12,
                cml_to_cml_rise_ps=paths["rise"] * 1e12, cml_to_cml_fall_ps=paths["fall"] * 1e12)


def data_figures(waves, vcc):
    """Eye of the level shifter's output and its levels, against the PRBS7 line sent."""
    time = waves["time"]
    differential = waves["v(outp)"] - waves["v(outn)"]
    source = edges.crossings(time, waves["v(in)"], spice.corner()["vdd"] / 2)
    output = edges.crossings(time, differential, 0.0)
    source, output = source[source > SETTLE], output[output > SETTLE]
    if output.size < 20:
        raise spice.SimulationError(f"the level shifter output has {output.size} crossings after settling")
    delay = edges.delay_after(output, source)

    # bit centres half a UI from the mean crossing phase
    turn = np.exp(2j * np.pi * output / UI).mean()
    phase = np.angle(turn) / (2 * np.pi) * UI
    centre = SETTLE + np.mod(phase + UI / 2 - SETTLE, UI)
    count = int((STOP - centre) / UI) - 2
    line, _, _ = streams()
    received = bitcheck.sample(time, differential, centre, UI, count)
    errors, _, lag = bitcheck.compare(received, line, line.size - count)
    bits = line[lag:lag + count]
    found = eye.measure(time, differential, UI, centre, bits)

    # settled single-ended levels at the bit centres
    instants = centre + UI * np.arange(count)
    side = np.interp(instants, time, waves["v(outp)"])
    high, low = np.median(side[bits == 1]), np.median(side[bits == 0])
    return dict(ls_errors=errors, ls_bits=count, ls_eye_height_mv=found.height * 1e3, ls_eye_width_ui=found.width,
                ls_delay_ps=delay * 1e12, ls_swing_mv=(high - low) * 1e3, ls_high_below_vcc_mv=(vcc - high) * 1e3)


def measure():
    corner = spice.corner()
    found = stress.devices(stress.netlist_text(CELLS), TOP)
    folder = spice.run_folder(NAME)
    raw = folder / f"{NAME}.raw"
    raw.unlink(missing_ok=True)
    log, values = spice.run(build(corner, found, raw.name), folder, NAME)
    if not raw.exists():
        raise spice.SimulationError(f"ngspice wrote no waveforms to {raw}")
    waves = spice.read_raw(raw)
    i_c2c_vcc, i_c2c_vdd, i_ls_vcc, i_unit, v_bn = spice.need(values, "i_c2c_vcc", "i_c2c_vdd", "i_ls_vcc",
                                                               "i_unit", "v_bn")
    figures = clock_figures(waves, corner["vdd"])
    figures["c2c_power_mw"] = -(i_c2c_vcc * corner["vcc"] + i_c2c_vdd * corner["vdd"]) * 1e3
    figures.update(data_figures(waves, corner["vcc"]))
    figures["ls_vcc_ma"] = -i_ls_vcc * 1e3
    figures["shifter_nbias_v"] = v_bn
    figures["unit_tail_ua"] = -i_unit * 1e6
    # the cells on the 2.5 V rail are held to the rating; the vdd logic's overshoot is reported beside them
    railed = stress.worst([device for device in found if device.name.startswith(("xc2c.", "xshift.", "xpath."))],
                          waves, SETTLE)
    logic = stress.worst([device for device in found if device.name.startswith(("xdiv.", "xmux2.", "xmuxd."))],
                         waves, SETTLE)
    figures["mos_stress_ratio"] = railed.ratio
    figures["logic_mos_peak_v"] = logic.volts
    figures["soa_warnings"] = log.count("has exceeded")
    for label, worst in (("2.5 V rail cells", railed), ("vdd logic", logic)):
        print(f"{NAME}: {label}, worst MOS pair {worst.device} {worst.pair} at {worst.volts:.3f} V", file=sys.stderr)
    return figures


def main():
    try:
        figures = measure()
    except (spice.SimulationError, bitcheck.AlignmentError, edges.EdgeError, stress.NetlistError,
            ValueError, OSError) as problem:
        print(f"{NAME} bench failed: {problem}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"{NAME}: ngspice CPU time {cpu:.1f} s", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
