"""Testbench deck of the final mux with its two 8 GHz clock buffers, shared by its benches."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_cell  # noqa: E402
from wachtel import spice  # noqa: E402

PERIOD = 125e-12              # 8 GHz clock, and one bit of each 8 Gb/s input
UI = PERIOD / 2               # one bit of the 16 Gb/s output
FIRST_EDGE = 200e-12          # first rising crossing of the I source
CLOCK_EDGE = 20e-12           # source edges, 0 to 100 %
DATA_EDGE = 20e-12
SETTLE = 600e-12              # data starts after the clocks have settled
CELLS = ["bias", "clock_buffer", "final_mux"]

# Tail drains, held against the 1.32 V rating of the LV NMOS and the 0.3 V that a unit tail needs
TAIL_NODES = ["xcki.foot", "xckq.foot", "xmux.es", "xmux.xla.et", "xmux.xlb1.et", "xmux.xlb2.et",
              "xmux.xfi.tp", "xmux.xfi.tn", "xmux.xfq.tp", "xmux.xfq.tn"]

# Base and collector of the switching HBTs, both senses, for the largest forward V_BC
JUNCTIONS = [("ckis_p", "ckin"), ("ckis_n", "ckip"), ("ckqs_p", "ckqn"), ("ckqs_n", "ckqp"),
             ("ap", "xmux.san"), ("an", "xmux.sap"), ("bp", "xmux.hbn"), ("bn", "xmux.hbp"),
             ("xmux.hbp", "xmux.sbn"), ("xmux.hbn", "xmux.sbp"), ("xmux.sap", "xmux.san"), ("xmux.san", "xmux.sap"),
             ("xmux.sap", "yn"), ("xmux.san", "yp"), ("xmux.sbp", "yn"), ("xmux.sbn", "yp"),
             ("xmux.cip", "xmux.ea"), ("xmux.cin", "xmux.eb"), ("xmux.cqn", "xmux.xla.ed"), ("xmux.cqp", "xmux.xla.eh")]


def prbs7(count, seed=0x7F):
    """count bits of x^7 + x^6 + 1, starting from seed."""
    state, bits = seed, []
    for _ in range(count):
        bit = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | bit) & 0x7F
        bits.append(bit)
    return np.array(bits, dtype=int)


def data_pwl(bits, launch, high, low, edge=DATA_EDGE):
    """PWL points of one side of a stream whose bit k starts with a crossing at launch + k PERIOD."""
    points = [(0.0, high if bits[0] else low)]
    level = points[0][1]
    for k, bit in enumerate(bits):
        target = high if bit else low
        if target != level:
            cross = launch + k * PERIOD
            points += [(cross - edge / 2, level), (cross + edge / 2, target)]
            level = target
    return " ".join(f"{time * 1e12:.3f}p {value}" for time, value in points)


def source_pair(name, pos, neg, bits, launch, vcc, swing=0.3, impedance=200):
    """A CML-level stream from a pair of ideal sources behind a cml_mux2-like output resistance."""
    high, low = vcc, vcc - swing
    inverse = [1 - bit for bit in bits]
    return "\n".join([
        f"v{name}p {name}sp 0 pwl({data_pwl(bits, launch, high, low)})",
        f"v{name}n {name}sn 0 pwl({data_pwl(inverse, launch, high, low)})",
        f"r{name}p {name}sp {pos} {impedance}",
        f"r{name}n {name}sn {neg} {impedance}",
    ])


def clock_pwl(first, stop, low, high):
    """PWL points of a trapezoid clock that starts balanced and first crosses upward at first."""
    middle = (low + high) / 2
    points = [(0.0, middle), (first, middle), (first + CLOCK_EDGE / 2, high)]
    cross, level = first + PERIOD / 2, high
    while cross - CLOCK_EDGE / 2 < stop:
        following = low if level == high else high
        points += [(cross - CLOCK_EDGE / 2, level), (cross + CLOCK_EDGE / 2, following)]
        cross, level = cross + PERIOD / 2, following
    return " ".join(f"{time * 1e12:.3f}p {value:.4f}" for time, value in points)


def clock_source(name, pos, neg, first, stop, vcc):
    """One 8 GHz phase from a 50 ohm source with 20 ps edges, pins from vcc to vcc-0.3 V.

    The open-circuit levels swing 0.3 V either side of vcc-0.15 V, so the 100 ohm termination
    halves them at the pins. Both sides start at the common mode, because an unbalanced
    operating point heats one transistor of each pair, and its thermal time constant of about
    5 ns would show as a duty-cycle error over the whole run.
    """
    low, high = vcc - 0.45, vcc + 0.15
    return "\n".join([
        f"v{name}p {name}sp 0 pwl({clock_pwl(first, stop, low, high)})",
        f"v{name}n {name}sn 0 pwl({clock_pwl(first, stop, high, low)})",
        f"r{name}p {name}sp {pos} 50",
        f"r{name}n {name}sn {neg} 50",
    ])


# Stand-in for one follower pair on the I clock outside the mux: 0.5 mA a side into 20 fF of
# clock-pair bases, with 10 fF of wire a side. cml_div2 hangs two such pairs on its clock
# input and the two reset retiming latches one each, so the bench places four.
CLOCK_LOAD = """
.subckt clock_load inp inn vcc vss vbn
xqp vcc inp ep vss npn13G2 Nx=1
xqn vcc inn en vss npn13G2 Nx=1
xrp ep tp vss rppd w=1u l=3.6u
xrn en tn vss rppd w=1u l=3.6u
xmp tp vbn vss vss sg13_lv_nmos w=10u l=0.5u m=2
xmn tn vbn vss vss sg13_lv_nmos w=10u l=0.5u m=2
cep ep vss 20f
cen en vss 20f
cwp inp vss 10f
cwn inn vss 10f
.ends clock_load
"""

# Predriver input stand-in: 30 fF a side and a follower pair at 4 mA a side into the driver's bases.
PREDRIVER_LOAD = """
.subckt predriver_load inp inn vcc vss
xqp vcc inp ep vss npn13G2 Nx=2
xqn vcc inn en vss npn13G2 Nx=2
xrp ep vss vss rppd w=4u l=5.3u
xrn en vss vss rppd w=4u l=5.3u
cep ep vss 60f
cen en vss 60f
cip inp vss 30f
cin inn vss 30f
.ends predriver_load
"""


def deck(title, a_bits, b_bits, launch, stop, raw, save):
    """The whole deck. launch is the crossing time of the first data bit; the I source rises at FIRST_EDGE."""
    corner = spice.corner()
    vcc = corner["vcc"]
    nodes = sorted({*TAIL_NODES, *[node for pair in JUNCTIONS for node in pair]})
    nodes = " ".join(f"v({node})" for node in nodes)
    window = f"from={SETTLE * 1e12:.0f}p to={stop * 1e12:.0f}p"
    measures = []
    for k, node in enumerate(TAIL_NODES):
        measures += [f"meas tran tail{k} max v({node}) {window}", f'echo "tail{k} = $&tail{k}"',
                     f"meas tran floor{k} min v({node}) {window}", f'echo "floor{k} = $&floor{k}"']
    for k, (base, collector) in enumerate(JUNCTIONS):
        measures += [f"let junction{k} = v({base}) - v({collector})", f"meas tran vbc{k} max junction{k} {window}",
                     f'echo "vbc{k} = $&vbc{k}"']
    measures = "\n".join(measures)
    body = f"""
.option warn=1
{CLOCK_LOAD}
{PREDRIVER_LOAD}
* supplies, one a block so each current can be read
vccm vccm 0 {vcc}
vcck vcck 0 {vcc}
vccl vccl 0 {vcc}

* bias cell on a supply of its own; the clock loads take vbn from a copy of the reference
vccb vccb 0 {vcc}
{chr(10).join(bias_cell.lines("vccb"))}
{chr(10).join(bias_cell.stand_in("imod", "vbn"))}

* clocks: Q lags I by a quarter period
{clock_source("ci", "ckis_p", "ckis_n", FIRST_EDGE, stop, vcc)}
{clock_source("cq", "ckqs_p", "ckqs_n", FIRST_EDGE + PERIOD / 4, stop, vcc)}
xcki ckis_p ckis_n ckip ckin vcck 0 icki clock_buffer
xckq ckqs_p ckqs_n ckqp ckqn vcck 0 ickq clock_buffer
xdivclock ckip ckin vccl 0 vbn clock_load
xdivset ckip ckin vccl 0 vbn clock_load
xresetfirst ckip ckin vccl 0 vbn clock_load
xresetsecond ckip ckin vccl 0 vbn clock_load

* data
{source_pair("a", "ap", "an", a_bits, launch, vcc)}
{source_pair("b", "bp", "bn", b_bits, launch, vcc)}

xmux ap an bp bn ckip ckin ckqp ckqn yp yn vccm 0 ifm final_mux
xload yp yn vccl 0 predriver_load

.control
save {save} {nodes} i(vccm) i(vcck) v(xmux.nbias)
tran 0.5p {stop * 1e12:.0f}p 0 1p
meas tran i_mux avg i(vccm) {window}
echo "i_mux = $&i_mux"
meas tran i_clock avg i(vcck) {window}
echo "i_clock = $&i_clock"
meas tran nbias_v avg v(xmux.nbias) {window}
echo "nbias_v = $&nbias_v"
{measures}
write {raw} {save}
.endc
"""
    return spice.deck(title, CELLS, body)


def soa_warnings(log):
    """Safe-operating-area lines that ngspice printed under .option warn=1."""
    return len(re.findall(r"has exceeded", log))


def tail_range(values):
    """Lowest and highest tail drain voltage of the run."""
    lowest = spice.need(values, *[f"floor{k}" for k in range(len(TAIL_NODES))])
    highest = spice.need(values, *[f"tail{k}" for k in range(len(TAIL_NODES))])
    return min(lowest), max(highest)


def forward_vbc(values):
    """Largest forward base-collector voltage of the switching HBTs."""
    return max(spice.need(values, *[f"vbc{k}" for k in range(len(JUNCTIONS))]))
