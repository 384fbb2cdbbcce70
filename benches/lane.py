#!/usr/bin/env python3
"""Transistor lane: PRBS7 at 16 GBd through every block, the pads and the channel."""

import argparse
import re
import resource
import sys
import time as clock
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import numpy as np  # noqa: E402

import bias_cell  # noqa: E402
import calibrate  # noqa: E402
import link as link_bench  # noqa: E402
from wachtel import edge_timing as edges  # noqa: E402
import mux4  # noqa: E402
from wachtel import bit_order, bits, eye, farend, margin, power, prbs, spice, stress  # noqa: E402

UI = 62.5e-12
CHANNEL = ROOT / "benches/channel/channel.sp"
FRAME = 16 * UI
CELLS = ["bias", "clock_buffer", "cml_latch", "cml_latch_core", "cml_div2", "cml_to_cmos", "cmos_div2", "cmos_mux2", "level_shift",
         "cml_dff", "cml_mux2", "cml_buffer", "final_mux", "predriver", "driver", "termination", "code_shift", "pad",
         "pad_inductor", "term_replica", "swing_load", "swing_replica", "threshold_dac", "comparator"]

# The lane deck places the slice as one instance, so every node inside it carries this prefix.
LANE_DECK = ROOT / "benches/lane/lane.sp"
SLICE_CELL = ROOT / "cells/slice.sp"
SLICE = "xtx"
# deck sections that the bench fills, beside the corner and the cells
FILLS = ("options", "data sources", "codes", "node sets", "analysis")

# The emphasis code is the link model's best one at the corner, and the termination and modulation
# codes are those that the logic finds there on the calibration model. The energy is read at the
# top emphasis code, so the emphasis moves there after the compared bits where the best code is lower.
ENERGY_EMPHASIS = 7
TERM = [f"c{bit}" for bit in range(6)]
MOD = [f"m{bit}" for bit in range(6)]
EMPH = [f"e{slice_}" for slice_ in range(1, 8)]
TERM_TRIAL = [f"r{bit}" for bit in range(6)]
MOD_TRIAL = [f"t{bit}" for bit in range(6)]
THRESHOLD = [f"h{bit}" for bit in range(6)]

# The slice's code ports at vdd level, and the vcc-level nets of their code_shift cells
CODE_PORTS = {"term_code": TERM, "mod_code": MOD, "emph_on": EMPH, "term_trial": TERM_TRIAL, "mod_trial": MOD_TRIAL,
              "thr_code": THRESHOLD}

# Bench timing
BLOCK_TOLERANCE = 5e-3    # a block's own copy of the reference, about 5 % of its tail current
# the block node that the run checks at t = 0 before it goes on
BIAS_NODE = "xpd.nbias"
# the bias cell's outputs for the predriver and driver
OUTPUT_STAGE_BIAS = ("ipd", "imod", "iemp")
SHIFT = 0.29               # a block's ibias above its nbias
PMOS_GATE_DROP = 1.22      # vcc to the bias cell's PMOS gate at tt
HV_DIODE = 0.93            # irep and ithr on their HV diodes at tt
REPLICA_DROP = 0.56        # vcc to the swing replica's and threshold's load nodes at tt
CASCODED = ("clock_buffer", "cml_buffer")   # cells with an HV cascode on their LV tail
CASCODE_GATE = 0.7         # the cascode gate's divider, a fraction of vcc
CASCODE_FOOT = 0.7         # the LV tail's drain under the cascode at tt
RESET_NETS = ["rst_n", "rst1_n", "ck1", "ck500", "ck250", "word_clk", "rs500", "rs250", "rs125"]
DIVIDERS = ["xcd500", "xcd250", "xcd125"]
CONVERTERS = ["xc2c", "xr2c"]
CONVERTER_NODES = ["cp", "cn", "sp1", "sn1", "sp", "sn", "cm", "vctl", "vm", "ab", "bb", "o1"]
# comparator instances in the slice with their bias lines and decisions
COMPARATORS = [("xcmpt", "icmt", "ic2t", "term_dec"), ("xcmps", "icms", "ic2s", "swing_dec")]
CML_SWING = 0.31           # a divider output's low level under vcc
CML_OHM = 1000             # about the load of a divider latch
# With the release at 0.5 ns the lane at tt stopped 87 ps after it under KLU, on a time step too
# small in the I clock buffer's input HBT, so the release stays at 1.5 ns. ck1 first rises 1.27 to
# 1.54 ns after it (fast to slow).
RESET_RELEASE = 1.5e-9
SOURCE_FRAME = 1           # 1 GHz clock periods after the first one before the sources start
COMPARED = 256             # far-end bits, after LATENCY_FRAMES of fill
# The first bit sent reaches the far end 3.06 to 3.45 ns after the sources start (slow to fast),
# so with four frames the first compared bit is sent bit 10 or later, and bits from 0 on came
# through right in the runs with five.
LATENCY_FRAMES = 4
# The sources carry 31 frames, 496 bits, and the link model reads its eye on the same bits. A
# sequence of 480 bits moved the model's eye at tt by 0.8 mV and 0.004 UI.
SENT_FRAMES = 31
# ck1 first rises up to 1.54 ns after the release (slow), so the run must pass 3.54 ns to see its
# third rise; 3.5 ns stopped the slow lane, and 4.5 ns leaves a period to spare.
CLOCK_RUN = 4.5e-9
MUX4_BITS = 64             # bits compared at each 4:1 output in the lane's own mux4 run
ENERGY_WINDOW = 2.0e-9
ENERGY_SETTLE = 1.0e-9
# one modulation code step, as the background loop makes them, half way through the compared bits
MODULATION_STEP = -1
MODULATION_STEP_AT = 0.5
STEP = 1.0e-12
# With the step left to ngspice (50 ps at most) the far end at tt carried the same 272 decisions as
# a run with 1 ps steps, 5.4 mV apart at the sampling instants, for 57 % of the CPU time.
MAX_STEP = 50e-12
# The first step and those after each source corner follow the .tran step. It went from 1 ps to
# 0.1 ps, at no measurable cost, when the slow lane stopped 86 ps in under KLU (see the matrix
# solver below), and the 1 ps step has not been tried again since.
LANE_STEP = 0.1e-12

# The clock path starts by Newton from node sets on both cml_to_cmos, taken from a deck of the
# bias cell and the two converters alone (converter_seed, about a CPU second). Without them Newton,
# gmin and source stepping found no operating point at tt and the hot corners. Where the seeded
# start fails, an optran with DC sources settles it first: 300 ns with 200 ps steps, and at ff with
# 50 ps steps at four times the cost. Each is tried only when the one before it finds no
# operating point.
SETTLE_STEPS = [None, 200e-12, 50e-12]
SETTLE_TIME = 300e-9
# The whole lane starts by Newton from its own few node sets, and where that fails (at the fast
# corner), from node sets on every node, taken from the same deck's operating point at tt, where
# Newton has always found it. No optran is tried for the whole lane: a 5 ns one left vbn far
# from its operating point at slow, and a 300 ns one left the output stage in a state from
# which the transient stopped.
TYPICAL = "tt"
LANE_STARTS = [None, TYPICAL]

# Matrix solver
# The lane and its clock run go on KLU, which takes the same time points and decisions as Sparse
# 1.3 for about two thirds of its CPU time over a whole run. Between full factorizations, which
# ngspice makes only at the start of a run and at a zero pivot, either solver reuses its pivot
# order. With KLU's order the slow lane once took, at a few instants 24.3 ns in, Newton steps that
# moved HBT junction temperatures by thousands of kelvin, until the VBIC self-heating nodes turned
# NaN. ngspice clears such a NaN only once a run, and the gmin stepping of the operating point had
# used that up, so the step shrank to nothing. Sparse 1.3 took no such step. A run that fails under
# KLU with no operating point or a NaN in its log, or that writes a value that is not finite, is
# therefore made again under Sparse 1.3.
SOLVERS = ("klu", "sparse")
LANE_SOLVER = "klu"
FALLBACK_SOLVER = "sparse"
# ngspice's own notes of a NaN: the HBT temperature limiter, a device quantity and a node
NAN_SIGNS = ("limiting function received NaN", "is NaN for instance", " is nan", "<<NAN")


# Bench sources
SOURCE_OHM = 300           # a CMOS gate's output resistance
SOURCE_EDGE = 50e-12
CLOCK_OHM = 50
CLOCK_EDGE = 20e-12
CLOCK_PERIOD = 2 * UI
CLOCK_DELAYS = {"i": CLOCK_PERIOD / 2, "q": CLOCK_PERIOD / 2 + CLOCK_PERIOD / 4}   # p side starts rising
CLOCK_HIGH = "{vcc+0.15}"  # open-circuit levels; the buffer's 100 ohm halves the swing
CLOCK_LOW = "{vcc-0.45}"


# The final mux selects on Q inverted and retimes on I. The 4 GHz stage runs on the divider
# chain from I, and its outputs crossed 34, 43 and 54 ps after the rising I edge at the fast,
# typical and slow corners, where the final mux's launch window opens at about 40 ps (a launch
# sweep on the final mux alone), so the fast lane lost bits. Q inverted rises 31.25 ps before
# I, which puts the launches at 65 to 86 ps after the select edge, inside the 60 to 100 ps that
# the final mux window bench sweeps without error. Each of A and B still changes a quarter
# period away from the select edges.
FINAL_MUX_CLOCKS = ("c8qn", "c8qp", "c8ip", "c8in")    # select p, n; retime p, n
LAUNCH_NETS = [("q8g0p", "q8g0n"), ("q8g1p", "q8g1n")]


def select_rise():
    """First rising crossing of the final mux's select clock (c8qn - c8qp) at the sources: the Q
    source's p side falls half a period after it rises."""
    return CLOCK_DELAYS["q"] + CLOCK_PERIOD / 2 + CLOCK_EDGE / 2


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


def code_source(name, net, before, after, switch_time):
    """One code bit at vdd level on net, moving from before to after at switch_time with a 100 ps edge."""
    if before == after:
        return f"V{name} {net} 0 {'{vdd}' if before else 0}"
    levels = ["{vdd}" if bit else 0 for bit in (before, after)]
    return (f"V{name} {net} 0 PWL(0 {levels[0]} {switch_time:.4e} {levels[0]} "
            f"{switch_time + 100e-12:.4e} {levels[1]})")


def code_lines(names, bits_before, bits_after, switch_time):
    """Code bits at vdd level, each through its own code_shift to a vcc-level pair NAME, NAMEb."""
    lines = []
    for node, before, after in zip(names, bits_before, bits_after):
        lines.append(code_source(node, f"{node}_in", before, after, switch_time))
        lines.append(f"Xs{node} {node}_in {node} {node}b vcc vdd 0 code_shift")
    return lines + code_nodesets(names, bits_before)


def code_nodesets(names, values, net=str):
    """Node sets for each code_shift latch in the state of its starting bit. net maps a deck's own name of a node
    to the name it has in the deck that places it."""
    # With KLU, Newton finds no operating point for the output stage at the slow corner unless
    # the code shifters' latches start on the right side; their states follow from the code.
    vdd, vcc = spice.corner()["vdd"], spice.corner()["vcc"]
    found = []
    for node, bit in zip(names, values):
        levels = dict(inb=0, lb=0, lt=vcc) if bit else dict(inb=vdd, lb=vcc, lt=0)
        found += [f"v({net(f'xs{node}.{inner}')})={level:g}" for inner, level in levels.items()]
        found += [f"v({net(node)})={vcc if bit else 0:g}", f"v({net(node + 'b')})={0 if bit else vcc:g}"]
    return [".nodeset " + " ".join(found)]


def clock_section(vbn, release=RESET_RELEASE, phases=tuple(CLOCK_DELAYS), solver="klu", output_stage=False,
                  converters=None):
    """Supplies, bias, the 8 GHz phases (both unless named), the reset retiming and the divider chain.

    The divider chain and the reset retiming run on I alone; Q drives only the final mux. solver
    is ngspice's matrix solver option, klu or sparse. output_stage says that the deck places the
    predriver and driver, which load the bias cell's outputs for them. converters is an operating
    point that holds both cml_to_cmos (from converter_seed or a clock run), for their node sets.
    """
    if "i" not in phases or not set(phases) <= set(CLOCK_DELAYS):
        raise LaneError(f"the clock section takes I and optionally Q, not {phases}")
    if solver not in SOLVERS:
        raise LaneError(f"the matrix solver is one of {', '.join(SOLVERS)}, not {solver}")
    # The run starts from the DC operating point with rst_n asserted, with node sets on the
    # reference gate and the CMOS reset and clock nets, which otherwise sit between the rails in
    # the first iterations.
    lines = [f".option warn=1 maxwarns=100000 {solver}",
             "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Vvdd_div vdd_div 0 {vdd}", "Vvcc_c2c vcc_c2c 0 {vcc}",
             *bias_cell.lines(), reset_nodesets(vbn), bias_nodesets(vbn)]

    # Where the output stage is not placed, its three bias currents feed copies of its units: left
    # open, they made Newton find the bias cell singular and the clock path lost its operating point.
    if not output_stage:
        for output in OUTPUT_STAGE_BIAS:
            lines += bias_cell.stand_in(output, f"{output}_unit")
        lines.append(".nodeset " + " ".join(f"v({output}_unit)={vbn:.4f}" for output in OUTPUT_STAGE_BIAS))

    lines += divider_nodesets()

    # quadrature clocks from 50 ohm sources
    period = CLOCK_PERIOD
    high = period / 2 - CLOCK_EDGE
    # The n side starts high, so that every latch has a definite state at the operating point.
    for phase, delay in ((phase, CLOCK_DELAYS[phase]) for phase in CLOCK_DELAYS if phase in phases):
        for side, levels in (("p", (CLOCK_LOW, CLOCK_HIGH)), ("n", (CLOCK_HIGH, CLOCK_LOW))):
            lines.append(f"Vck{phase}{side} ck8{phase}{side}_src 0 PULSE({levels[0]} {levels[1]} "
                         f"{delay:.4e} {CLOCK_EDGE:.3e} {CLOCK_EDGE:.3e} {high:.4e} {period:.4e})")
            lines.append(f"Rck{phase}{side} ck8{phase}{side}_src ck8{phase}_{side} {CLOCK_OHM}")
        lines.append(f"Xcb{phase} ck8{phase}_p ck8{phase}_n c8{phase}p c8{phase}n vcc 0 ick{phase} clock_buffer")

    # reset, retimed on I, then at every divider
    lines += [f"Vrst rst_src 0 PWL(0 0 {release:.4e} 0 {release + SOURCE_EDGE:.4e} {{vdd}})",
              f"Rrst rst_src rst_n {SOURCE_OHM}",
              "Xlsr rst_n rstlp rstln vcc vdd 0 irst level_shift",
              "Xrr rstln rstlp c8ip c8in rs8p rs8n vcc 0 irr cml_dff",
              "Xd4 c8ip c8in rs8p rs8n c4p c4n rs4p rs4n vcc 0 id4 cml_div2",
              "Xd2 c4p c4n rs4p rs4n c2p c2n rs2p rs2n vcc 0 id2 cml_div2",
              "Xb2 c2p c2n c2bp c2bn vcc 0 ib2 cml_buffer",
              "Xd1 c2p c2n rs2p rs2n c1p c1n rs1p rs1n vcc 0 id1 cml_div2",
              "Xc2c c1p c1n ck1 vcc_c2c vdd_div 0 ic2c cml_to_cmos",
              "Xr2c rs1n rs1p rst1_n vcc vdd 0 ir2c cml_to_cmos",
              "Xcd500 ck1 rst1_n ck500 ck500b rs500 vdd_div 0 cmos_div2",
              "Xcd250 ck500 rs500 ck250 ck250b rs250 vdd_div 0 cmos_div2",
              "Xcd125 ck250 rs250 word_clk word_clkb rs125 vdd_div 0 cmos_div2"]
    if converters is not None:
        lines += converter_nodesets(converters)
    return lines


def reset_nodesets(vbn, net=str):
    """Node sets on the reference gate and the CMOS reset and clock nets."""
    return (f".nodeset v({net('xbias.nref')})={vbn:.4f} "
            + " ".join(f"v({net(name)})=0" for name in RESET_NETS))


def bias_nodesets(vbn, net=str):
    """Node sets on the bias cell's PMOS gate and every output at the level a block's unit holds it."""
    # Newton starts the PMOS gate at 0 V, every output then carries milliamps, and the clock path
    # found no operating point at tt until these were set.
    # An unloaded output set to a block's level left the whole lane with no transient start at tt.
    vcc = spice.corner()["vcc"]
    outputs = " ".join(f"v({net(output)})={vbn + SHIFT:.3f}" for output in bias_cell.OUTPUTS
                       if output not in bias_cell.CALIBRATION)
    return f".nodeset v({net('xbias.pgate')})={vcc - PMOS_GATE_DROP:.3f} {outputs}"


def divider_nodesets(net=str):
    """Each CMOS divider's latches in their reset state, else Newton settles nowhere."""
    vdd = spice.corner()["vdd"]
    return [".nodeset " + " ".join([f"v({net(divider + '.rel')})=0"]
                                   + [f"v({net(f'{divider}.{node}')})={vdd:g}" for node in ("rst", "y1", "rq", "rm2")])
            for divider in DIVIDERS]


def comparator_nodesets(net=str):
    """Both comparators transparent, with their bias lines, inputs and latch near their resting levels."""
    # Newton starts every node at 0 V, which puts up to 2.5 V on a follower's V_BE and a NaN into
    # the HBT self-heating. The load top is left out, because KLU refuses a node set there.
    vdd, vcc = spice.corner()["vdd"], spice.corner()["vcc"]
    inner = {"a": vcc - 0.71, "b": vcc - 0.7, "ck": 0, "ckb": vcc - 0.07, "sw": 0, "swb": vcc, "cref": 0.5 * vcc,
             "cn": 0, "track": vcc - 1.5, "hold": vcc - 1.1, "tail": 0.45, "op": vcc - 0.28,
             "om": vcc - 0.22, "opd": 0.38 * vcc - 0.1, "omd": 0.38 * vcc - 0.08, "st": 0.41, "dm": 0.57, "dp": 0.51,
             "dpb": vdd}
    found = []
    for instance, ibias, iout, decision in COMPARATORS:
        found.append(".nodeset " + " ".join([f"v({net(ibias)})=0.93", f"v({net(iout)})=0.9", f"v({net(decision)})=0"]
                                            + [f"v({net(f'{instance}.{node}')})={level:.4g}" for node, level in inner.items()]))
    return found


def calibration_nodesets(vbn, net=str):
    """The calibration cells' bias lines, diode nodes and replica loads near their resting levels."""
    # Without these, Newton and both gmin steppings failed on the whole lane at tt, singular at
    # the swing replica's iswe.
    vcc = spice.corner()["vcc"]
    levels = {"iswm": vbn + SHIFT, "iswe": vbn + SHIFT, "irep": HV_DIODE, "ithr": HV_DIODE,
              "xswr.nmod": vbn, "xswr.nemp": vbn, "swload": vcc - REPLICA_DROP, "thr": vcc - REPLICA_DROP}
    return [".nodeset " + " ".join(f"v({net(node)})={level:.4f}" for node, level in levels.items())]


def cascode_nodesets(net=str, instances=None):
    """Each buffer's tail cascode with its gate at the divider's level and its foot near its level at tt."""
    # With the cascodes in both the clock and the CML buffers, Newton, both gmin steppings and source
    # stepping failed on the whole lane at tt under KLU and Sparse 1.3, though the lane found its
    # operating point with either kind alone. With these node sets true gmin stepping found it again.
    vcc = spice.corner()["vcc"]
    instances = slice_instances(CASCODED) if instances is None else instances
    return [".nodeset " + " ".join(f"v({net(f'{instance}.{node}')})={level:.4g}" for instance in instances
                                   for node, level in (("cg", CASCODE_GATE * vcc), ("foot", CASCODE_FOOT)))]


def data_section(sent, start, frames):
    """Sixteen 1 Gb/s sources behind a CMOS gate's output resistance, carrying sent in the line's bit order."""
    order = bit_order.line_slots()
    lines = []
    for stream in range(16):
        values = [sent[16 * frame + order.index(stream)] for frame in range(frames)]
        lines += bit_source(f"s{stream}", values, start, FRAME)
    return lines


def code_section(termination, modulation, switch_time, step_time=None, emphasis=ENERGY_EMPHASIS):
    """The slice's code inputs at vdd level. With step_time the modulation code steps by MODULATION_STEP there.
    The emphasis code moves to ENERGY_EMPHASIS at switch_time.

    The trial codes rest at the live ones and the threshold at its reset value, as between decisions.
    """
    stepped = modulation + (MODULATION_STEP if step_time is not None else 0)
    held = lambda values: (values, values, 0)
    codes = {"term_code": (code_bits(termination, 6), code_bits(termination, 6), switch_time),
             "mod_code": (code_bits(modulation, 6), code_bits(stepped, 6), step_time or 0),
             "emph_on": (thermometer(emphasis), thermometer(ENERGY_EMPHASIS), switch_time),
             "term_trial": held(code_bits(termination, 6)),
             "mod_trial": held(code_bits(modulation, 6)),
             "thr_code": held(code_bits(calibrate.THRESHOLD, 6))}
    lines = []
    for port, (before, after, at) in codes.items():
        lines += [code_source(f"{port}{bit}", f"{port}{bit}", old, new, at)
                  for bit, (old, new) in enumerate(zip(before, after))]
    return lines


def lane_nodesets(vbn, converters, termination, modulation, emphasis=ENERGY_EMPHASIS):
    """Every node set of the lane deck, on the slice's nodes."""
    starting = {"term_code": code_bits(termination, 6), "mod_code": code_bits(modulation, 6),
                "emph_on": thermometer(emphasis), "term_trial": code_bits(termination, 6),
                "mod_trial": code_bits(modulation, 6), "thr_code": code_bits(calibrate.THRESHOLD, 6)}
    lines = [reset_nodesets(vbn, slice_net), bias_nodesets(vbn, slice_net), *divider_nodesets(slice_net),
             *converter_nodesets(converters, slice_net), *comparator_nodesets(slice_net), *cascode_nodesets(slice_net),
             *calibration_nodesets(vbn, slice_net)]
    for port, values in starting.items():
        lines += code_nodesets(CODE_PORTS[port], values, slice_net)
    return lines


def output_stage(termination, modulation, switch_time, step_time=None, emphasis=ENERGY_EMPHASIS):
    """Code shifters, predriver, driver and termination from dp, dn to stp, stn, the pad inductors and pads on
    txp, txn, then the channel and far end. With step_time the modulation code steps by MODULATION_STEP there."""
    # emphasis moves to the top code for the energy window
    lines = code_lines(TERM, code_bits(termination, 6), code_bits(termination, 6), switch_time)
    stepped = modulation + (MODULATION_STEP if step_time is not None else 0)
    lines += code_lines(MOD, code_bits(modulation, 6), code_bits(stepped, 6), step_time or 0)
    lines += code_lines(EMPH, thermometer(emphasis), thermometer(ENERGY_EMPHASIS), switch_time)
    true, false = " ".join(EMPH), " ".join(name + "b" for name in EMPH)
    mod_true, mod_false = " ".join(MOD), " ".join(name + "b" for name in MOD)
    lines += [f"Xpd dp dn mainp mainn empp empn {true} {false} vcc 0 ipd predriver",
              f"Xdrv mainp mainn empp empn stp stn {mod_true} {mod_false} {true} {false} vcc 0 imod iemp driver",
              f"Xterm stp stn {' '.join(name + 'b' for name in TERM)} vcc 0 termination"]

    # pad inductors, then the pads on the line side
    lines += ["Xindp txp stp 0 pad_inductor", "Xindn txn stn 0 pad_inductor",
              "Xpnp txp vcc 0 pad", "Xpnn txn vcc 0 pad"]

    # channel and far end
    lines += [f".include {CHANNEL}",
              "Vfar vcc_far 0 {vcc}",
              "Xch txp txn rxp rxn channel",
              "Xpfp rxp vcc_far 0 pad", "Xpfn rxn vcc_far 0 pad",
              "Rrxp rxp rxc 50", "Rrxn rxn rxc 50", "Crx rxc 0 10p"]
    return lines


def transient(stop, saves, raw, max_step=STEP, settle_step=None, bias=None, step=STEP, bias_node=BIAS_NODE):
    """The transient and its control lines. With bias, the run stops at t = 0 unless the predriver's bias
    node (bias_node) lies within BLOCK_TOLERANCE of it, and prints vbn_start either way."""
    lines = [f".tran {step:.2e} {stop:.5e} 0 {max_step:.2e}", *saves, ".control", "set filetype=binary", "run",
             f"write {raw}", ".endc"]
    if bias is not None:
        at = lines.index("run")
        lines[at:at + 1] = ["stop when time > 0", "run", f"let vbn_start = v({bias_node})[0]", 'echo "vbn_start = $&vbn_start"',
                            f"if abs(vbn_start - {bias:.6f}) > {BLOCK_TOLERANCE:g}",
                            f'echo "{BIAS_OFF}"', "quit", "end",
                            "delete all", "resume"]
    if settle_step:
        lines.insert(lines.index(".control") + 1, f"optran 0 0 0 {settle_step:.1e} {SETTLE_TIME:.1e} 0")
    return lines


# ngspice's own last resort after gmin and source stepping is a short optran, which can end
# without error in a state where the tail bias has not settled; the bias check at t = 0 then
# stops the run with BIAS_OFF, and that counts as no operating point too.
BIAS_OFF = "the predriver's bias node is off its operating point at t = 0; the run stops here"
NO_OPERATING_POINT = ("operating point could not be simulated", "Transient op failed", BIAS_OFF)


def no_operating_point(folder, name):
    log = folder / f"{name}.log"
    return log.exists() and any(sign in log.read_text() for sign in NO_OPERATING_POINT)


def source_nodes(lines):
    """Nodes that a voltage source sets against ground, which a node set must leave alone."""
    return {line.split()[1].lower() for line in lines if line[:1] in "Vv" and len(line.split()) > 3
            and line.split()[2] == "0"}


def circuit_lines(lines):
    """The deck lines ahead of the analysis."""
    ends = [number for number, line in enumerate(lines) if line.startswith((".tran", ".control"))]
    return lines[:ends[0]] if ends else list(lines)


def typical_nodesets(title, cells, lines, folder, name):
    """Node sets on every node from the same circuit's operating point at tt, where ngspice has always found one."""
    circuit = circuit_lines(lines)
    seed = Path(folder) / f"{name}.ic"
    seed.unlink(missing_ok=True)
    deck = "\n".join([f"* {title}, operating point at tt", *spice.corner_header(spice.CORNERS["tt"]),
                      *spice.cell_lines(cells), *circuit, ".control", "op", f"wrnodev {seed.name}", ".endc", ".end"])
    spice.run(deck + "\n", folder, name)
    return seed_nodesets(seed, source_nodes(circuit))


def seed_nodesets(seed, held):
    """A node set on every node that wrnodev wrote to seed, except those in held."""
    if not seed.exists():
        raise LaneError(f"the operating point at tt wrote no {seed.name}")
    found = re.findall(r"^\.ic v\(([^)]+)\) = (\S+)$", seed.read_text(), re.M)
    kept = [f"v({node})={float(value):.5g}" for node, value in found if node.lower() not in held]
    if not kept:
        raise LaneError(f"the operating point at tt wrote no node voltage to {seed.name}")
    return [".nodeset " + " ".join(kept)]


def describe(start):
    if start is None:
        return "Newton from the deck's own node sets"
    if start == TYPICAL:
        return "node sets from the operating point at tt"
    return f"optran with {start * 1e12:.0f} ps steps"


def simulate(folder, name, title, cells, body, method=0, steps=SETTLE_STEPS):
    """Run body(settle_step) from the first start in steps[method:] that finds an operating point.

    A start is None (Newton from the deck's own node sets), TYPICAL (Newton from node sets on
    every node, taken from the deck's operating point at tt) or an optran step. A start whose
    node sets cannot be found counts as one that finds no operating point. Returns the log, the
    measures and the start's index.
    """
    for index in range(method, len(steps)):
        step = steps[index]
        if step == TYPICAL:
            run_name = f"{name}_from_tt"
            lines = body(None)
            try:
                seed = typical_nodesets(title, cells, lines, folder, f"{name}_tt")
            except (spice.SimulationError, LaneError) as problem:
                if index + 1 == len(steps):
                    raise
                print(f"{run_name}: no node sets ({problem}); trying the next start", file=sys.stderr)
                continue
            at = len(circuit_lines(lines))
            lines = lines[:at] + seed + lines[at:]
        else:
            run_name = name if step is None else f"{name}_settled_{step * 1e12:.0f}ps"
            lines = body(step)
        try:
            log, values = spice.run(spice.deck(title, cells, "\n".join(lines)), folder, run_name)
            if index + 1 == len(steps) or BIAS_OFF not in log:
                return log, values, index
            print(f"{run_name}: {BIAS_OFF}; trying {describe(steps[index + 1])}", file=sys.stderr)
        except spice.SimulationError:
            if index + 1 == len(steps) or not no_operating_point(folder, run_name):
                raise
            print(f"{run_name}: no operating point; trying {describe(steps[index + 1])}", file=sys.stderr)


def _absolute(line, path):
    """An .include line with its relative path made absolute, from the deck at path."""
    words = line.split()
    if len(words) != 2 or words[0].lower() != ".include" or Path(words[1]).is_absolute():
        return line
    target = (Path(path).parent / words[1]).resolve()
    if not target.exists():
        raise LaneError(f"{Path(path).name} includes {words[1]}, which does not exist")
    return f".include {target}"


def lane_deck(fills, header=None, values=None, path=LANE_DECK):
    """The lines of the lane deck with the corner header, the cell netlist and fills in place of its own sections.

    Each section runs from its label (a comment line such as ``* codes``) to the next blank line. fills
    must give every section in FILLS, the deck must hold each of them, and each .param named in values
    takes its value.
    """
    missing = [name for name in FILLS if name not in fills]
    if missing:
        raise LaneError(f"the lane deck has no fill for its section {missing[0]}")
    header = spice.header_lines() if header is None else header
    values = {name: f"{value:.6e}" if isinstance(value, float) else str(value) for name, value in (values or {}).items()}
    lines, section, placed, used = [], None, set(), set()

    def set_value(match):
        if match.group(1) not in values:
            return match.group(0)
        used.add(match.group(1))
        return f"{match.group(1)}={values[match.group(1)]}"

    for line in Path(path).read_text().splitlines():
        label = line.strip().lower()
        if section and not label:
            section = None
        if label.startswith("* corner"):
            section = "corner"
            lines += ["* corner", *header]
        elif label == "* cells":
            section = "cells"
            lines += [line, *spice.cell_lines(CELLS)]
        elif label[2:] in fills and label.startswith("* "):
            section = label[2:]
            lines += [line, *fills[section]]
        elif section:
            continue
        else:
            if label.startswith(".param"):
                line = re.sub(r"(?<=\s)(\w+)=(\S+)", set_value, line)
            lines.append(_absolute(line, path))
            continue
        if section in placed:
            raise LaneError(f"{Path(path).name} holds its section {section} twice")
        placed.add(section)
    for name in (*FILLS, "corner", "cells", *fills):
        if name not in placed:
            raise LaneError(f"{Path(path).name} has no section {name}")
    unused = set(values) - used
    if unused:
        raise LaneError(f"{Path(path).name} has no parameter {', '.join(sorted(unused))}")
    if not lines or not lines[0].startswith("*") or lines[-1].strip().lower() != ".end":
        raise LaneError(f"{Path(path).name} must open with its title line and close with .end")
    return lines


def lane_parameters(start):
    """The deck's bench timing, from this bench's constants."""
    return dict(release=RESET_RELEASE, source_edge=SOURCE_EDGE, source_ohm=SOURCE_OHM, clock_period=CLOCK_PERIOD,
                clock_edge=CLOCK_EDGE, clock_ohm=CLOCK_OHM, delay_i=CLOCK_DELAYS["i"], delay_q=CLOCK_DELAYS["q"],
                data_start=start, frame=FRAME)


def slice_ports(path=SLICE_CELL):
    """Port names of the slice subcircuit, in order."""
    found = re.search(r"^\.subckt\s+slice\s+(.*)$", joined_lines(path), re.M | re.I)
    if not found:
        raise LaneError(f"{Path(path).name} defines no subcircuit slice")
    return [port.lower() for port in found.group(1).split()]


def slice_net(name):
    """The lane deck's name of a node of the slice: a port keeps its own name, which the deck gives its net."""
    return name if name in SLICE_PORTS else f"{SLICE}.{name}"


def slice_block_nodes(path=SLICE_CELL):
    """The bias node of every biased block in the slice, as ngspice names it in the lane."""
    return [f"{SLICE}.{node}" for node in bias_cell.block_nodes(slice_body(path))]


def joined_lines(path):
    """A netlist's text with its continuation lines joined."""
    return re.sub(r"\n\+", " ", Path(path).read_text())


def slice_body(path=SLICE_CELL):
    """The lines of the slice subcircuit, continuations joined."""
    body = re.search(r"^\.subckt\s+slice\b.*?$(.*?)^\.ends", joined_lines(path), re.M | re.S | re.I)
    if not body:
        raise LaneError(f"{Path(path).name} defines no subcircuit slice")
    return body.group(1).splitlines()


def slice_instances(cells, path=SLICE_CELL):
    """Names of the slice's instances of the given cells, in the order placed."""
    found = [line.split()[0].lower() for line in slice_body(path)
             if line[:1] in ("x", "X") and line.split()[-1].lower() in cells]
    if not found:
        raise LaneError(f"{Path(path).name} places no {' or '.join(cells)}")
    return found


SLICE_PORTS = slice_ports()


def simulate_lane(folder, name, fills, values, starts=LANE_STARTS):
    """Run the lane deck from the first start in starts that finds an operating point: None (the deck's own node
    sets) or TYPICAL (node sets on every node from the same deck's operating point at tt). Returns the log and
    the measures."""
    for index, start in enumerate(starts):
        last = index + 1 == len(starts)
        run_name, run_fills = name, fills
        if start == TYPICAL:
            run_name = f"{name}_from_tt"
            try:
                seed = typical_lane_nodesets(fills, values, folder, f"{name}_tt")
            except (spice.SimulationError, LaneError) as problem:
                if last:
                    raise
                print(f"{run_name}: no node sets ({problem}); trying the next start", file=sys.stderr)
                continue
            run_fills = {**fills, "node sets": fills["node sets"] + seed}
        try:
            log, measures = spice.run("\n".join(lane_deck(run_fills, values=values)) + "\n", folder, run_name)
            if last or BIAS_OFF not in log:
                return log, measures
            print(f"{run_name}: {BIAS_OFF}; trying {describe(starts[index + 1])}", file=sys.stderr)
        except spice.SimulationError:
            if last or not no_operating_point(folder, run_name):
                raise
            print(f"{run_name}: no operating point; trying {describe(starts[index + 1])}", file=sys.stderr)


def typical_lane_nodesets(fills, values, folder, name):
    """Node sets on every node of the lane from its own operating point at tt."""
    seed = Path(folder) / f"{name}.ic"
    seed.unlink(missing_ok=True)
    lines = lane_deck({**fills, "analysis": [".control", "op", f"wrnodev {seed.name}", ".endc"]},
                      spice.corner_header(spice.CORNERS["tt"]), values)
    spice.run("\n".join(lines) + "\n", folder, name)
    return seed_nodesets(seed, source_nodes(lines))


def operating_point(log):
    """Node voltages of the initial transient solution that ngspice prints in its log."""
    lines = log.splitlines()
    try:
        head = next(number for number, line in enumerate(lines) if line.strip() == "Initial Transient Solution")
        rule = next(number for number in range(head + 1, len(lines)) if lines[number].split()[:2] == ["----", "-------"])
    except StopIteration:
        raise LaneError("the log holds no initial transient solution") from None
    found = {}
    for line in lines[rule + 1:]:
        parts = line.split()
        if len(parts) != 2:
            break
        try:
            value = float(parts[1])
        except ValueError:
            raise LaneError(f"unreadable line in the initial transient solution: {line.strip()}") from None
        if not np.isfinite(value):
            raise LaneError(f"the initial transient solution holds {line.strip()}")
        found[parts[0].lower()] = value
    if not found:
        raise LaneError("the initial transient solution in the log is empty")
    return found


def converter_nodesets(solution, net=str):
    """Node sets for the cml_to_cmos loops, from an operating point that holds both converters."""
    # The common-mode loop of cml_to_cmos has an inverter as its error amplifier, and the
    # squaring inverters are cross-coupled, so Newton finds no operating point for the clock path
    # or the whole lane from scratch. The clock path starts from the converters' seed, and the
    # lane from the clock path's own operating point, where the converters stand in the same
    # reset state.
    names = [f"{instance}.{node}" for instance in CONVERTERS for node in CONVERTER_NODES]
    missing = [name for name in names if name not in solution]
    if missing:
        raise LaneError(f"the operating point lacks {missing[0]}")
    return [".nodeset " + " ".join(f"v({net(name)})={solution[name]:.5f}" for name in names)]


def converter_seed(folder, vbn, solver=LANE_SOLVER):
    """Operating point of both cml_to_cmos with the bias cell, their inputs held at the reset state of the
    divider chain. Returns {instance.node: volts} for converter_nodesets."""
    # c1 is low and rs1 high while rst_n is asserted, so both converters see inp low. Each input
    # comes from a source behind about a latch load, at the two levels of a CML output.
    vcc = spice.corner()["vcc"]
    inputs = {"c1p": vcc - CML_SWING, "c1n": vcc, "rs1n": vcc - CML_SWING, "rs1p": vcc}
    lines = [f".option {solver}",
             "Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", "Vvdd_div vdd_div 0 {vdd}", "Vvcc_c2c vcc_c2c 0 {vcc}",
             *bias_cell.lines(), bias_nodesets(vbn)]
    for output in OUTPUT_STAGE_BIAS:
        lines += bias_cell.stand_in(output, f"{output}_unit")
    for node, level in inputs.items():
        lines += [f"V{node} {node}_src 0 {level:.4f}", f"R{node} {node}_src {node} {CML_OHM}"]
    lines += ["Xc2c c1p c1n ck1 vcc_c2c vdd_div 0 ic2c cml_to_cmos",
              "Xr2c rs1n rs1p rst1_n vcc vdd 0 ir2c cml_to_cmos",
              ".nodeset v(ck1)=0 v(rst1_n)=0",
              ".control", "op", "wrnodev converters.ic", ".endc"]
    seed = Path(folder) / "converters.ic"
    seed.unlink(missing_ok=True)
    spice.run(spice.deck("cml_to_cmos seed", ["bias", "cml_to_cmos"], "\n".join(lines)), folder, "converters")
    if not seed.exists():
        raise LaneError("the converters' operating point wrote no converters.ic")
    found = re.findall(r"^\.ic v\(([^)]+)\) = (\S+)$", seed.read_text(), re.M)
    return {node.lower(): float(value) for node, value in found}


def seed_or_none(folder, vbn, solver=LANE_SOLVER):
    """converter_seed, or None where it finds no operating point, so that the clock path falls back on optran."""
    try:
        return converter_seed(folder, vbn, solver)
    except (spice.SimulationError, LaneError) as problem:
        print(f"no converter seed ({problem}); the clock path starts without it", file=sys.stderr)
        return None


def first_clock_edge(folder, vbn, solver=LANE_SOLVER):
    """Rising edges of the 1 GHz CMOS clock after the reset release, and the operating point, from a run of the
    clock path alone."""
    raw = folder / "clocks.raw"
    stop = RESET_RELEASE + CLOCK_RUN
    section = clock_section(vbn, solver=solver, converters=seed_or_none(folder, vbn, solver))
    log, _, _ = simulate(folder, "clocks", "lane clocks", CELLS,
                         lambda step: section + transient(stop, [".save v(ck1) v(word_clk)"], raw.name, settle_step=step))
    waves = check_finite(spice.read_raw(raw))
    rising = edges.crossings(waves["time"], waves["v(ck1)"], spice.corner()["vdd"] / 2, "rise")
    rising = rising[rising > RESET_RELEASE]
    if rising.size < SOURCE_FRAME + 2:
        raise LaneError("the 1 GHz CMOS clock does not start after the reset release")
    return rising, operating_point(log)


class NotFinite(LaneError):
    """A run wrote a value that is not a number."""


def check_finite(waves):
    """The waveforms, or NotFinite naming the first vector that holds a NaN or an infinity."""
    for name, values in waves.items():
        if not np.all(np.isfinite(values)):
            raise NotFinite(f"{name} holds a value that is not finite")
    return waves


def solver_trouble(folder, name, problem):
    """Whether a failed attempt ended with no operating point or a NaN, from the problem or the logs of its runs."""
    if isinstance(problem, NotFinite):
        return True
    for log in Path(folder).glob(f"{name}*.log"):
        text = log.read_text(errors="replace")
        if any(sign in text for sign in NO_OPERATING_POINT + NAN_SIGNS):
            return True
    return False


def with_fallback(folder, name, attempt, first=LANE_SOLVER):
    """attempt(folder, solver) under LANE_SOLVER, and where that ends with no operating point or a NaN, again under
    FALLBACK_SOLVER in a folder of its own. Returns attempt's result and the solver that gave it. With first set
    to FALLBACK_SOLVER, the attempt runs under it alone."""
    folder = Path(folder)
    for old in folder.glob(f"{name}*.log"):
        old.unlink()
    if first == FALLBACK_SOLVER:
        return attempt(folder, first), first
    try:
        return attempt(folder, LANE_SOLVER), LANE_SOLVER
    except (spice.SimulationError, LaneError) as problem:
        if not solver_trouble(folder, name, problem):
            raise
        print(f"{name} under {LANE_SOLVER}: {problem}; running it again under {FALLBACK_SOLVER}", file=sys.stderr)
    fallback = folder / FALLBACK_SOLVER
    fallback.mkdir(exist_ok=True)
    for old in fallback.glob("*.raw"):
        old.unlink()
    return attempt(fallback, FALLBACK_SOLVER), FALLBACK_SOLVER


def bias_operating_point(folder):
    """A block's bias node at the operating point of the bias cell alone, from one copy of its reference.

    Every block's bias node is a copy of the same reference at the same current density, so each is
    checked against this value.
    """
    _, values = spice.run(spice.deck("bias operating point", ["bias"], "\n".join([
        "Vvcc vcc 0 {vcc}", *bias_cell.lines(), *bias_cell.stand_in("ipd", "vbn"),
        ".control", "op", 'echo "vbn_op = $&v(vbn)"', 'echo "nref_op = $&v(xbias.nref)"', ".endc"])),
        folder, "bias_op")
    vbn, nref = spice.need(values, "vbn_op", "nref_op")
    print(f"bias cell alone: reference gate {nref:.4f} V, stand-in vbn {vbn:.4f} V", file=sys.stderr)
    return vbn


def check_bias(waves, target):
    """Every saved block bias node at t = 0 against the bias cell alone.

    Returns the largest distance of a block node from target, in volts.
    """
    nodes = sorted(name for name in waves if re.fullmatch(r"v\((x[^.()]+\.)?x[^.()]+\.(nbias|nmod|nemp)\)", name))
    if not nodes:
        raise LaneError("the run saved no block bias node to check")
    offsets = {name[2:-1]: float(waves[name][0]) - target for name in nodes}
    garbled = [node for node, offset in offsets.items() if not np.isfinite(offset)]
    if garbled:
        raise LaneError(f"{garbled[0]} has no finite value at t = 0")
    worst = max(offsets, key=lambda node: abs(offsets[node]))
    print(f"block bias nodes at t = 0: {len(nodes)}, farthest {worst} {offsets[worst] * 1e3:+.1f} mV from "
          f"{target:.4f} V", file=sys.stderr)
    if abs(offsets[worst]) > BLOCK_TOLERANCE:
        raise LaneError(f"the run did not start from its operating point: {worst} = {target + offsets[worst]:.4f} V "
                        f"at t = 0 against {target:.4f} V from the bias cell alone, more than "
                        f"{BLOCK_TOLERANCE * 1e3:.0f} mV apart")
    return abs(offsets[worst])


def check_bias_value(found, target):
    print(f"{BIAS_NODE} at t = 0: {found:.4f} V, bias cell alone {target:.4f} V", file=sys.stderr)
    if not abs(found - target) <= BLOCK_TOLERANCE:
        raise LaneError(f"the lane did not start from its operating point: {BIAS_NODE} = {found:.4f} V at t = 0 "
                        f"against {target:.4f} V in the bias cell alone, more than {BLOCK_TOLERANCE * 1e3:.0f} mV apart")
    return found


def model_figures(modelled, lane):
    """The link model's far-end eye beside the lane's, both read by farend.analyse, and how far apart they are."""
    if modelled.bits != lane.bits:
        raise LaneError(f"the model compared {modelled.bits} bits and the lane {lane.bits}")
    return {"model_eye_height_mv": modelled.eye.height * 1e3, "model_eye_width_ui": modelled.eye.width,
            "model_errors": modelled.errors,
            "model_height_err_pct": link_bench.agreement_pct(modelled.eye.height, lane.eye.height),
            "model_width_err_pct": link_bench.agreement_pct(modelled.eye.width, lane.eye.width)}


def inner(names):
    """Save names of the slice's own nodes."""
    return " ".join(f"v({slice_net(name)})" for name in names.split())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--eye", help="write the far-end eye to this PNG")
    parser.add_argument("--max-step", type=float, default=MAX_STEP, help="largest time step, s")
    parser.add_argument("--keep", help="copy the far-end waveform to this .npz, for comparing runs")
    parser.add_argument("--solver", choices=SOLVERS, default=LANE_SOLVER,
                        help=f"matrix solver to start with; {FALLBACK_SOLVER} runs without a fallback")
    args = parser.parse_args()
    started = clock.process_time()
    corner = spice.corner()
    folder = spice.run_folder("lane")
    for old in folder.rglob("*.raw"):
        old.unlink()

    vbn = bias_operating_point(folder)
    found = calibrate.codes(folder, calibrate.header_for, corner["temp"], corner["vcc"])
    calibrate.report(found)
    calibrated = found[ENERGY_EMPHASIS]
    if not calibrated["data_en"] or calibrated["term_fault"] or calibrated["swing_fault"]:
        raise LaneError(f"bring-up ended with data_en {calibrated['data_en']}, term_fault {calibrated['term_fault']} "
                        f"and swing_fault {calibrated['swing_fault']}")

    # link model at the same codes, its best emphasis code and its far-end eye there
    frames = SENT_FRAMES
    sent = prbs.prbs7(16 * frames)
    chosen = link_bench.lane_point(folder, found, sent)
    emphasis, termination, modulation = chosen["emphasis"], chosen["term_code"], chosen["mod_code"]
    modelled = chosen["eye"]
    print(f"link model: emphasis code {emphasis}, termination {termination}, modulation {modulation}; far end "
          f"{modelled.eye.height * 1e3:.1f} mV, {modelled.eye.width:.3f} UI, {modelled.errors} errors", file=sys.stderr)

    # the 4:1 stages and CMOS dividers at this corner, for the energy and the source timing
    stage = mux4.measure(MUX4_BITS)

    # sources launch where the 4:1 stage's data arrives after a 1 GHz rising edge
    (rising, solution), clock_solver = with_fallback(folder, "clocks",
                                                     lambda where, solver: first_clock_edge(where, vbn, solver),
                                                     args.solver)
    start = rising[SOURCE_FRAME] + stage["arrival_ps"] * 1e-12
    compare_begin = start + LATENCY_FRAMES * FRAME
    compare_end = compare_begin + (COMPARED + 4) * UI
    switch_time = compare_end if emphasis != ENERGY_EMPHASIS else compare_begin
    energy_begin = max(switch_time + ENERGY_SETTLE, compare_begin)
    energy_end = energy_begin + ENERGY_WINDOW
    stop = max(compare_end, energy_end) + 0.2e-9
    step_time = compare_begin + MODULATION_STEP_AT * COMPARED * UI
    if energy_begin - ENERGY_SETTLE < step_time < energy_end:
        raise LaneError("the modulation step falls inside the energy window")

    # the whole lane, from the plain deck with the slice
    cells_text = "\n".join([stress.netlist_text(CELLS), SLICE_CELL.read_text(), CHANNEL.read_text()])
    values = lane_parameters(start)
    fills = {"data sources": data_section(sent, start, frames),
             "codes": code_section(termination, modulation, switch_time, step_time, emphasis),
             "node sets": lane_nodesets(vbn, solution, termination, modulation, emphasis)}
    saves = [".save v(rxp) v(rxn) v(txp) v(txn) " + inner("stp stn")
             + " i(vvcc) i(vvdd) i(vvdd_div) i(vvcc_c2c) v(ck1) v(word_clk) "
             + inner("dp dn c2bp c2bn c4p c4n c8ip c8in q8g0p q8g0n q8g1p q8g1n l0p l0n q2g0p q2g0n q4g0p q4g0n d2g0")
             + " v(s0) v(s1)",
             ".save " + " ".join(f"v({node})" for node in slice_block_nodes())]
    circuit = circuit_lines(lane_deck({**fills, "options": [], "analysis": []}, values=values))
    devices = stress.devices(cells_text, "\n".join(circuit))
    saves += stress.save_lines(devices)

    def run_lane(where, solver):
        # Gear integration, because with the trapezoidal rule the lane at tt stopped on a time step too
        # small in the I clock buffer 5 ps after a source edge (1.588 ns) once every block had its own
        # bias node; the same deck with gear ran through. The clock-path decks keep the trapezoidal rule.
        options = [f".option warn=1 maxwarns=100000 {solver}", ".option method=gear"]
        analysis = transient(stop, saves, "lane.raw", args.max_step, bias=vbn, step=LANE_STEP,
                             bias_node=slice_net(BIAS_NODE))
        log, measures = simulate_lane(where, "lane", {**fills, "options": options, "analysis": analysis}, values)
        vbn_start = check_bias_value(*spice.need(measures, "vbn_start"), vbn)
        return log, vbn_start, check_finite(spice.read_raw(where / "lane.raw"))

    (log, vbn_start, waves), lane_solver = with_fallback(folder, "lane", run_lane, args.solver)
    print(f"solvers: clock run {clock_solver}, lane {lane_solver}", file=sys.stderr)
    bias_offset = check_bias(waves, vbn)
    time = waves["time"]

    # the 4 GHz stage's launches against the final mux's select clock at the sources
    launches = np.concatenate([edges.crossings(time, waves[f"v({slice_net(p)})"] - waves[f"v({slice_net(n)})"], 0.0)
                               for p, n in LAUNCH_NETS])
    early, late = margin.phase_range(launches[(launches > start) & (launches < compare_end)], select_rise(),
                                     CLOCK_PERIOD)

    # far end
    far = waves["v(rxp)"] - waves["v(rxn)"]
    result = farend.analyse(time, far, sent, UI, compare_begin, COMPARED)
    if args.keep:
        np.savez_compressed(args.keep, time=time, far=far, start=result.start, lag=result.lag)
    if args.eye:
        eye.plot(args.eye, time, far, UI, result.start, result.bits, result.eye,
                 title=f"far end, {corner['name']}, emphasis code {emphasis} (schematic lane)")

    # energy at the top emphasis code, with the 4:1 stages and CMOS dividers from the mux4 deck
    supplies = {"vvcc": "vcc", "vvdd": "vdd", "vvdd_div": "vdd", "vvcc_c2c": "vcc"}
    watts = {name: power.supply_power(time, waves[f"i({name})"], corner[rail], energy_begin, energy_end)
             for name, rail in supplies.items()}
    lane_watts = sum(watts.values())
    clock_watts = watts["vvdd_div"] + watts["vvcc_c2c"]
    energy = power.energy_per_bit(lane_watts, clock_watts, stage["power_mw_mux4"] * 1e-3,
                                  stage["power_mw_dividers"] * 1e-3)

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
        "mux4_errors": stage["errors"], "final_launch_early_ps": early * 1e12, "final_launch_late_ps": late * 1e12,
        "vbn_start_v": vbn_start, "bias_start_offset_mv": bias_offset * 1e3, "cpu_s": cpu,
        "cpu_s_per_bit": cpu / result.bits, "modulation_step_bit": MODULATION_STEP_AT * COMPARED,
        "termination_code": termination, "modulation_code": modulation, "emphasis_code": emphasis,
        **model_figures(modelled, result),
        "sparse_fallbacks": [clock_solver, lane_solver].count(FALLBACK_SOLVER) if args.solver == LANE_SOLVER else 0,
    }
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (LaneError, calibrate.CalibrateError, spice.SimulationError, bits.AlignmentError, edges.EdgeError, stress.NetlistError,
            margin.MarginError, link_bench.LinkBenchError, link_bench.blocks.BlocksError, link_bench.cal.CalibrationError,
            link_bench.ui_width.MeasurementError, ValueError, FileNotFoundError) as problem:
        print(f"lane failed: {problem}", file=sys.stderr)
        sys.exit(1)
