#!/usr/bin/env python3
"""Transistor lane: PRBS7 at 16 GBd through every block, the pads and the channel."""

import argparse
import resource
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import numpy as np  # noqa: E402

import edges  # noqa: E402
import mux4  # noqa: E402
from wachtel import bit_order, bits, eye, farend, power, prbs, spice, stress  # noqa: E402

UI = 62.5e-12
CHANNEL = ROOT / "benches/channel/channel.sp"
FRAME = 16 * UI
CELLS = ["bias", "clock_buffer", "cml_latch", "cml_div2", "cml_to_cmos", "cmos_div2", "cmos_mux2", "level_shift",
         "cml_dff", "cml_mux2", "cml_buffer", "final_mux", "predriver", "driver", "termination", "code_shift", "pad"]

# Hand-set codes until the logic finds them on the model
CODES = {"termination": 26, "modulation": 32, "emphasis": 7}
ENERGY_EMPHASIS = 7
TERM = [f"c{bit}" for bit in range(6)]
MOD = [f"m{bit}" for bit in range(6)]
EMPH = [f"e{slice_}" for slice_ in range(1, 8)]

# Bench timing
POWER_RAMP = 0.5e-9
VBN_START = 0.76
BIAS_TOLERANCE = 2e-3
RESET_RELEASE = 1.5e-9
SOURCE_FRAME = 1           # 1 GHz clock periods after the first one before the sources start
COMPARED = 272             # far-end bits, after LATENCY_FRAMES of fill
LATENCY_FRAMES = 5
ENERGY_WINDOW = 2.0e-9
ENERGY_SETTLE = 1.0e-9
STEP = 1.0e-12

# Bench sources
SOURCE_OHM = 300           # a CMOS gate's output resistance
SOURCE_EDGE = 50e-12
CLOCK_OHM = 50
CLOCK_EDGE = 20e-12
CLOCK_HIGH = "{vcc+0.15}"  # open-circuit levels; the buffer's 100 ohm halves the swing
CLOCK_LOW = "{vcc-0.45}"


class LaneError(RuntimeError):
    """The lane cannot give a figure."""


def pwl(points):
    return "PWL(" + " ".join(f"{t:.5e} {v}" for t, v in points) + ")"


def bit_source(name, values, start, period):
    """A stream of bits from a source with real edges behind a gate's output resistance."""
    level = lambda bit: "{vdd}" if bit else "0"
    points = [(0.0, level(values[0]))]
    for index in range(1, len(values)):
        if values[index] != values[index - 1]:
            edge_start = start + index * period - SOURCE_EDGE / 2
            points += [(edge_start, level(values[index - 1])), (edge_start + SOURCE_EDGE, level(values[index]))]
    return [f"V{name} {name}_src 0 {pwl(points)}", f"R{name} {name}_src {name} {SOURCE_OHM}"]


def code_bits(code, width):
    return [(code >> bit) & 1 for bit in range(width)]


def thermometer(code, width=7):
    return [1 if slice_ < code else 0 for slice_ in range(width)]


def code_lines(names, bits_before, bits_after, switch_time):
    """Code bits at vdd level, each through its own code_shift to a vcc-level pair NAME, NAMEb."""
    lines = []
    for node, before, after in zip(names, bits_before, bits_after):
        if before == after:
            lines.append(f"V{node} {node}_in 0 {'{vdd}' if before else 0}")
        else:
            levels = ["{vdd}" if bit else 0 for bit in (before, after)]
            lines.append(f"V{node} {node}_in 0 PWL(0 {levels[0]} {switch_time:.4e} {levels[0]} "
                         f"{switch_time + 100e-12:.4e} {levels[1]})")
        lines.append(f"Xs{node} {node}_in {node} {node}b vcc vdd 0 code_shift")
    return lines


def clock_section(release=RESET_RELEASE):
    """Supplies, bias, both 8 GHz phases, the reset retiming and the divider chain."""
    # Newton finds no operating point for this many latches and dividers, so the slice powers up
    # from zero with the reset asserted. vbn starts high, because the tail gates share its charge
    # at the first step and 100 uA would take 60 ns to make up the difference.
    lines = [".option warn=1 maxwarns=100000",
             f"Vvcc vcc 0 PWL(0 0 {POWER_RAMP:.3e} {{vcc}})", f"Vvdd vdd 0 PWL(0 0 {POWER_RAMP:.3e} {{vdd}})",
             "Iref vcc iref 100u", "Xbias iref vbn vcc 0 bias", f".ic v(vbn)={VBN_START} v(xbias.xdec.1)={VBN_START}"]

    # quadrature clocks from 50 ohm sources
    period = 2 * UI
    high = period / 2 - CLOCK_EDGE
    # The n side starts high, so that every latch has a definite state at the operating point.
    for phase, delay in (("i", period / 2), ("q", period / 2 + period / 4)):
        for side, levels in (("p", (CLOCK_LOW, CLOCK_HIGH)), ("n", (CLOCK_HIGH, CLOCK_LOW))):
            lines.append(f"Vck{phase}{side} ck8{phase}{side}_src 0 PULSE({levels[0]} {levels[1]} "
                         f"{delay:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.4e} {period:.4e})")
            lines.append(f"Rck{phase}{side} ck8{phase}{side}_src ck8{phase}_{side} {CLOCK_OHM}")
        lines.append(f"Xcb{phase} ck8{phase}_p ck8{phase}_n c8{phase}p c8{phase}n vcc 0 vbn clock_buffer")

    # reset, retimed on I, then at every divider
    lines += [f"Vrst rst_src 0 PWL(0 0 {release:.4e} 0 {release + SOURCE_EDGE:.4e} {{vdd}})",
              f"Rrst rst_src rst_n {SOURCE_OHM}",
              "Xlsr rst_n rstlp rstln vcc vdd 0 vbn level_shift",
              "Xrr rstln rstlp c8ip c8in rs8p rs8n vcc 0 vbn cml_dff",
              "Xd4 c8ip c8in rs8p rs8n c4p c4n rs4p rs4n vcc 0 vbn cml_div2",
              "Xd2 c4p c4n rs4p rs4n c2p c2n rs2p rs2n vcc 0 vbn cml_div2",
              "Xb2 c2p c2n c2bp c2bn vcc 0 vbn cml_buffer",
              "Xd1 c2p c2n rs2p rs2n c1p c1n rs1p rs1n vcc 0 vbn cml_div2",
              "Xc2c c1p c1n ck1 vcc vdd 0 vbn cml_to_cmos",
              "Xr2c rs1n rs1p rst1_n vcc vdd 0 vbn cml_to_cmos",
              "Xcd500 ck1 rst1_n ck500 ck500b rs500 vdd 0 cmos_div2",
              "Xcd250 ck500 rs500 ck250 ck250b rs250 vdd 0 cmos_div2",
              "Xcd125 ck250 rs250 word_clk word_clkb rs125 vdd 0 cmos_div2"]
    return lines


def data_section(sent, start, frames, switch_time):
    """Sixteen 1 Gb/s sources, the serializer, the output stage, channel and far end."""
    lines = []
    order = bit_order.line_slots()

    # sixteen 1 Gb/s streams into the 2:1 latch muxes
    for stream in range(16):
        values = [sent[16 * frame + order.index(stream)] for frame in range(frames)]
        lines += bit_source(f"s{stream}", values, start, FRAME)
    for mux in range(8):
        lines += [f"Xm2_{mux} s{2 * mux} s{2 * mux + 1} ck1 d2g{mux} vdd 0 cmos_mux2",
                  f"Xls{mux} d2g{mux} l{mux}p l{mux}n vcc vdd 0 vbn level_shift",
                  f"Xrt{mux} l{mux}p l{mux}n c2bp c2bn q2g{mux}p q2g{mux}n vcc 0 vbn cml_dff"]

    # CML tree and final mux
    for mux in range(4):
        a, b = 2 * mux, 2 * mux + 1
        lines.append(f"Xm4g{mux} q2g{a}p q2g{a}n q2g{b}p q2g{b}n c2bp c2bn q4g{mux}p q4g{mux}n vcc 0 vbn cml_mux2")
    for mux in range(2):
        a, b = 2 * mux, 2 * mux + 1
        lines.append(f"Xm8g{mux} q4g{a}p q4g{a}n q4g{b}p q4g{b}n c4p c4n q8g{mux}p q8g{mux}n vcc 0 vbn cml_mux2")
    lines.append("Xfm q8g0p q8g0n q8g1p q8g1n c8ip c8in c8qp c8qn dp dn vcc 0 vbn final_mux")

    # output stage with hand-set codes; emphasis moves to the top code for the energy window
    lines += code_lines(TERM, code_bits(CODES["termination"], 6), code_bits(CODES["termination"], 6), switch_time)
    lines += code_lines(MOD, code_bits(CODES["modulation"], 6), code_bits(CODES["modulation"], 6), switch_time)
    lines += code_lines(EMPH, thermometer(CODES["emphasis"]), thermometer(ENERGY_EMPHASIS), switch_time)
    true, false = " ".join(EMPH), " ".join(name + "b" for name in EMPH)
    mod_true, mod_false = " ".join(MOD), " ".join(name + "b" for name in MOD)
    lines += [f"Xpd dp dn mainp mainn empp empn {true} {false} vcc 0 vbn predriver",
              f"Xdrv mainp mainn empp empn txp txn {mod_true} {mod_false} {true} {false} 0 vbn driver",
              f"Xterm txp txn {' '.join(name + 'b' for name in TERM)} vcc 0 termination",
              "Xpnp txp vcc 0 pad", "Xpnn txn vcc 0 pad"]

    # channel and far end
    lines += [f".include {CHANNEL}",
              "Vfar vcc_far 0 {vcc}",
              "Xch txp txn rxp rxn channel",
              "Xpfp rxp vcc_far 0 pad", "Xpfn rxn vcc_far 0 pad",
              "Rrxp rxp rxc 50", "Rrxn rxn rxc 50", "Crx rxc 0 10p"]
    return lines


def transient(stop, saves, raw):
    return [f".tran {STEP:.2e} {stop:.5e} 0 {STEP:.2e} uic", *saves, ".control", "set filetype=binary", "run",
            f"write {raw}", ".endc"]


def first_clock_edge(folder):
    """Rising edges of the 1 GHz CMOS clock after the reset release, from a run of the clock path alone."""
    raw = folder / "clocks.raw"
    stop = RESET_RELEASE + 4.5e-9
    body = clock_section() + transient(stop, [".save v(ck1) v(word_clk)"], raw.name)
    spice.run(spice.deck("lane clocks", CELLS, "\n".join(body)), folder, "clocks")
    waves = spice.read_raw(raw)
    rising = edges.crossings(waves["time"], waves["v(ck1)"], spice.corner()["vdd"] / 2, "rise")
    rising = rising[rising > RESET_RELEASE]
    if rising.size < SOURCE_FRAME + 2:
        raise LaneError("the 1 GHz CMOS clock does not start after the reset release")
    return rising


def bias_settled(folder, body):
    """Power the whole lane up to the reset release, and fail unless vbn is at its operating point."""
    _, values = spice.run(spice.deck("bias operating point", ["bias"], "\n".join([
        "Vvcc vcc 0 {vcc}", "Iref vcc iref 100u", "Xbias iref vbn vcc 0 bias",
        ".control", "op", 'echo "vbn_op = $&v(vbn)"', ".endc"])), folder, "bias_op")
    target, = spice.need(values, "vbn_op")
    raw = folder / "powerup.raw"
    spice.run(spice.deck("lane power-up", CELLS, "\n".join(body + transient(RESET_RELEASE, [".save v(vbn)"], raw.name))),
              folder, "powerup")
    waves = spice.read_raw(raw)
    found = float(np.interp(RESET_RELEASE, waves["time"], waves["v(vbn)"]))
    if abs(found - target) > BIAS_TOLERANCE:
        raise LaneError(f"the tail bias has not settled at the reset release: vbn = {found:.3f} V against "
                        f"{target:.3f} V at its operating point, so no figure of the lane would be the circuit's own")


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--eye", help="write the far-end eye to this PNG")
    args = parser.parse_args()
    started = clock.process_time()
    corner = spice.corner()
    folder = spice.run_folder("lane")
    for old in folder.glob("*.raw"):
        old.unlink()

    # the bias must have settled before anything is measured
    bias_settled(folder, clock_section() + data_section(prbs.prbs7(16 * 8), RESET_RELEASE + 1e-9, 8, 1.0))

    # the 4:1 stages and CMOS dividers at this corner, for the energy and the source timing
    stage = mux4.measure()

    # sources launch where the 4:1 stage's data arrives after a 1 GHz rising edge
    rising = first_clock_edge(folder)
    start = rising[SOURCE_FRAME] + stage["arrival_ps"] * 1e-12
    frames = LATENCY_FRAMES + COMPARED // 16 + 10
    sent = prbs.prbs7(16 * frames)
    compare_begin = start + LATENCY_FRAMES * FRAME
    compare_end = compare_begin + (COMPARED + 4) * UI
    switch_time = compare_end if CODES["emphasis"] != ENERGY_EMPHASIS else compare_begin
    energy_begin = max(switch_time + ENERGY_SETTLE, compare_begin)
    energy_end = energy_begin + ENERGY_WINDOW
    stop = max(compare_end, energy_end) + 0.2e-9

    # the whole lane
    cells_text = stress.netlist_text(CELLS) + "\n" + CHANNEL.read_text()
    body = clock_section() + data_section(sent, start, frames, switch_time)
    devices = stress.devices(cells_text, "\n".join(body))
    saves = [".save v(rxp) v(rxn) v(txp) v(txn) i(vvcc) i(vvdd) v(ck1) v(word_clk) v(dp) v(dn) v(vbn)"
             " v(c2bp) v(c2bn) v(c4p) v(c4n) v(c8ip) v(c8in) v(q8g0p) v(q8g0n) v(q8g1p) v(q8g1n)"
             " v(l0p) v(l0n) v(q2g0p) v(q2g0n) v(q4g0p) v(q4g0n) v(d2g0) v(s0) v(s1)",
             *stress.save_lines(devices)]
    raw = folder / "lane.raw"
    log, _ = spice.run(spice.deck("lane", CELLS, "\n".join(body + transient(stop, saves, raw.name))), folder, "lane")
    waves = spice.read_raw(raw)
    time = waves["time"]

    # far end
    far = waves["v(rxp)"] - waves["v(rxn)"]
    result = farend.analyse(time, far, sent, UI, compare_begin, COMPARED)
    if args.eye:
        eye.plot(args.eye, time, far, UI, result.start, result.bits, result.eye,
                 title=f"far end, {corner['name']}, emphasis code {CODES['emphasis']} (schematic lane)")

    # energy at the top emphasis code, with the 4:1 stages and CMOS dividers from the mux4 deck
    lane_watts = (power.supply_power(time, waves["i(vvcc)"], corner["vcc"], energy_begin, energy_end)
                  + power.supply_power(time, waves["i(vvdd)"], corner["vdd"], energy_begin, energy_end))
    energy = power.energy_per_bit(lane_watts, stage["power_mw_mux4"] * 1e-3, stage["power_mw_dividers"] * 1e-3)

    worst = stress.worst(devices, waves)
    soa = log.count("has exceeded")
    cpu = clock.process_time() - started + resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime

    print(f"lane at {corner['name']}: worst MOS {worst.device} {worst.pair} {worst.volts:.3f} V against "
          f"{worst.rating} V; lane power {lane_watts * 1e3:.1f} mW", file=sys.stderr)
    figures = {
        "errors": result.errors, "recurrence_errors": result.recurrence, "bits": result.bits,
        "eye_height_mv": result.eye.height * 1e3, "eye_width_ui": result.eye.width,
        "soa_warnings": soa, "energy_pj_bit": energy, "lane_power_mw": lane_watts * 1e3,
        "mos_stress_pct": worst.ratio * 100, "mos_worst_v": worst.volts,
        "mux4_errors": stage["errors"], "cpu_s": cpu,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, spice.SimulationError, bits.AlignmentError, edges.EdgeError, stress.NetlistError,
            ValueError, FileNotFoundError) as problem:
        print(f"lane failed: {problem}", file=sys.stderr)
        sys.exit(1)
