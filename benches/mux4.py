#!/usr/bin/env python3
"""4:1 stages with the CMOS clock chain and the 2:1 latch mux behind them, at the current corner."""

import resource
import sys
from pathlib import Path

HERE = Path(__file__).resolve().parent
sys.path[:0] = [str(HERE.parent), str(HERE)]

import numpy as np  # noqa: E402

import bias_cell  # noqa: E402
from wachtel import edge_timing as edges  # noqa: E402
from wachtel import bits as bitcheck  # noqa: E402
from wachtel import bit_order, prbs, spice  # noqa: E402

CELLS = ["bias", "cml_to_cmos", "cmos_div2", "cmos_mux4", "cmos_mux2"]
WAVES = ["time", "v(ck)", "v(xmux2.ckt)", "v(ya)", "v(yb)", "v(y)"]

PERIOD = 1e-9                  # 1 GHz CMOS clock
RELEASE = 10.45e-9             # rst_n rises near a rising edge of the CMOS clock, half a period from the capturing edge
FIRST_WORD = RELEASE + 4e-9    # about 1 ns after the first rising edge of ck250
WORDS = 67
SKIP = 10                      # first compared slot, counted in 1 GHz edges after release
LAUNCH = 6                     # slot in which word 0's d0 leaves the 4:1 stage
COMPARED = 256                 # bits per 4:1 output
LAG = 4                        # bits of slack on each side of the designed alignment
STOP = 280e-9
POWER_FROM = 24e-9             # all three dividers run by then; 64 periods of 250 MHz to STOP
EDGE = 40e-12
SOURCE_OHMS = 300

# Clock pins of the cells that the product has and this deck leaves out, as their charge per edge
# over vdd: seven more cmos_mux2 on the 1 GHz clock, fourteen more cmos_mux4 on each divider.
EXTRA_PIN_LOAD = {"ck": 7 * 6.0e-15, "ck500": 14 * 6.0e-15, "ck250": 14 * 14.3e-15}


def streams(words_sent=WORDS):
    """Word bits for the 4:1 stages on inputs a and b, so that the 2:1 output is one PRBS7 sequence.

    Each 4:1 stage sends d0, d1, d2, d3, and the 2:1 stage sends one bit of each of its inputs
    in every clock period, the one that the bit-order table names first. With a first, stage a
    gets the even bits of each group of eight and stage b the odd ones.
    """
    first = bit_order.stage_first()["cmos_mux2"]
    line = prbs.prbs7(8 * words_sent)
    words = line.reshape(words_sent, 8)
    return line, words[:, first::2], words[:, 1 - first::2]


def length(compared):
    """Words sent and the stop time for a run that compares this many bits at each 4:1 output."""
    if compared == COMPARED:
        return WORDS, STOP
    words_sent = WORDS - (COMPARED - compared) // 4
    return words_sent, STOP - (COMPARED - compared) * PERIOD


def _pwl(values, vdd):
    points = ["0 0"]
    level = 0
    for index, bit in enumerate(values):
        start = FIRST_WORD + 4 * PERIOD * index
        points.append(f"{start:.5e} {level * vdd:g}")
        points.append(f"{start + EDGE:.5e} {bit * vdd:g}")
        level = bit
    return "pwl(" + " ".join(points) + ")"


def build(vdd, vcc, raw_name, compared=COMPARED):
    words_sent, stop = length(compared)
    _, words_a, words_b = streams(words_sent)
    data = []
    for stage, words in (("a", words_a), ("b", words_b)):
        for position in range(4):
            data.append(f"vd{stage}{position} s{stage}{position} 0 {_pwl(words[:, position], vdd)}")
            data.append(f"rd{stage}{position} s{stage}{position} d{stage}{position} {SOURCE_OHMS}")
    loads = "\n".join(f"cpin_{net} {net} 0 {value:.4g}" for net, value in EXTRA_PIN_LOAD.items())
    body = f"""
* supplies, split where power is reported
vdiv vdd_div 0 {{vdd}}
vcc2 vcc_c2c 0 {{vcc}}
vm4 vdd_m4 0 {{vdd}}
vdd vdd 0 {{vdd}}
vcc vcc 0 {{vcc}}

* bias cell; Newton needs a hint for its reference gate at the hot corner
{chr(10).join(bias_cell.lines())}
.nodeset v(xbias.nref)=0.54

* 1 GHz CML clock, 50 ohm each side
vckp ckp0 0 pulse({{vcc-0.3}} {{vcc}} 0.25n {EDGE} {EDGE} {0.5 * PERIOD - EDGE} {PERIOD})
vckn ckn0 0 pulse({{vcc}} {{vcc-0.3}} 0.25n {EDGE} {EDGE} {0.5 * PERIOD - EDGE} {PERIOD})
rckp ckp0 inp 50
rckn ckn0 inn 50

* reset
vrst rst0 0 pwl(0 0 {RELEASE:.5e} 0 {RELEASE + EDGE:.5e} {{vdd}})
rrst rst0 rst_n {SOURCE_OHMS}

* word streams at 250 Mb/s
{chr(10).join(data)}

* clock chain
xc2c inp inn ck vcc_c2c vdd_div 0 ic2c cml_to_cmos
xdiv1 ck rst_n ck500 ck500b rst1 vdd_div 0 cmos_div2
xdiv2 ck500 rst1 ck250 ck250b rst2 vdd_div 0 cmos_div2
xdiv3 ck250 rst2 word_clk word_clkb rst3 vdd_div 0 cmos_div2
{loads}

* 4:1 stages and the 2:1 latch mux
xmuxa da0 da1 da2 da3 ck250 ck500 ya vdd_m4 0 cmos_mux4
xmuxb db0 db1 db2 db3 ck250 ck500 yb vdd 0 cmos_mux4
xmux2 ya yb ck y vdd 0 cmos_mux2

* level shifter input, as its gate and pass-gate capacitance
cshift y 0 3f

* Gear integration, because with the trapezoidal rule the input follower of cml_to_cmos stopped
* converging at a clock edge 190 ns into the run at the slow corner.
.option warn=1 method=gear
.save v(ck) v(xmux2.ckt) v(ya) v(yb) v(y) i(vm4) i(vdiv) i(vcc2)
.tran 2p {stop:.5e} 0 25p
.control
run
meas tran i_mux4 avg i(vm4) from={POWER_FROM:.5e} to={stop:.5e}
meas tran i_div avg i(vdiv) from={POWER_FROM:.5e} to={stop:.5e}
meas tran i_c2c avg i(vcc2) from={POWER_FROM:.5e} to={stop:.5e}
echo "i_mux4 = $&i_mux4"
echo "i_div = $&i_div"
echo "i_c2c = $&i_c2c"
set filetype=binary
write {raw_name} {" ".join(WAVES[1:])}
.endc
"""
    return spice.deck("mux4: 4:1 stages, CMOS clock chain and 2:1 latch mux", CELLS, body)


def _compare(received, sent, first, label):
    """Errors against the bits that the bit order puts at `first`, with LAG bits of slack each way."""
    if first < LAG or first - LAG + received.size + 2 * LAG > sent.size:
        raise spice.SimulationError(f"{label}: the compared span runs past the bits sent")
    window = sent[first - LAG:first - LAG + received.size + 2 * LAG]
    errors, count, lag = bitcheck.compare(received, window, 2 * LAG)
    if lag != LAG:
        raise bitcheck.AlignmentError(
            f"{label} aligns {lag - LAG:+d} bits from the designed bit order: the divider phase or the select polarity is off")
    return errors, count


def analyse(waves, vdd, span=COMPARED):
    """Figures from the waveforms: bit errors at both rates and the window at the 2:1 inputs.

    Arrival is taken from the 1 GHz clock at the cmos_mux2 pin; the margins are taken to the
    select edges inside it (node ckt), which come about 170 ps later at tt.
    """
    missing = [name for name in WAVES if name not in waves]
    if missing:
        raise spice.SimulationError(f"the waveforms lack {', '.join(missing)}")
    time = waves["time"]
    level = vdd / 2
    rising = edges.crossings(time, waves["v(ck)"], level, "rise")
    falling = edges.crossings(time, waves["v(ck)"], level, "fall")
    after = np.nonzero(rising > RELEASE - 0.45 * PERIOD)[0]
    if after.size < SKIP + span + 2:
        raise spice.SimulationError("the 1 GHz clock stops before the compared span ends")
    base = after[0] + SKIP
    start, end = rising[base], rising[base + span]

    line, words_a, words_b = streams(length(span)[0])
    expected = {"v(ya)": words_a.reshape(-1), "v(yb)": words_b.reshape(-1)}
    errors = count = 0
    found_all = []
    for name, sent in expected.items():
        found = edges.crossings(time, waves[name], level)
        found = found[(found > start) & (found < end)]
        if found.size < span // 4:
            raise spice.SimulationError(f"{name} barely toggles: {found.size} edges in {span} bits")
        found_all.append(found)
        arrival = edges.delay_after(found, rising)
        received = bitcheck.sample(time, waves[name], start + arrival + PERIOD / 2, PERIOD, span, level)
        wrong, checked = _compare(received, sent, SKIP - LAUNCH, name)
        errors += wrong
        count += checked

    inside = (rising >= start) & (rising <= end)
    duty = edges.duty_cycle(rising[inside], falling[(falling > start) & (falling < end)])

    data = np.concatenate(found_all)
    select_rising = edges.crossings(time, waves["v(xmux2.ckt)"], level, "rise")
    select_falling = edges.crossings(time, waves["v(xmux2.ckt)"], level, "fall")
    window = edges.select_window(data, select_rising, select_falling, PERIOD)
    arrival = edges.delay_after(data, rising)

    out = edges.crossings(time, waves["v(y)"], level)
    out = out[(out > start) & (out < end)]
    if out.size < span // 2:
        raise spice.SimulationError(f"the 2:1 output barely toggles: {out.size} edges")
    delay = edges.delay_after(out, np.concatenate([rising, falling]))
    received = bitcheck.sample(time, waves["v(y)"], start + PERIOD / 2 + delay + PERIOD / 4, PERIOD / 2,
                               2 * span, level)
    # A clock far from 50 % duty gives the 2:1 output unequal UIs, and the sampling at half
    # periods then reads it a bit off. The message names the duty so that this is not taken
    # for a divider phase fault, which the 1 Gb/s check above would have caught.
    try:
        mux2_errors, mux2_bits = _compare(received, line, 2 * (SKIP - LAUNCH), "v(y)")
    except bitcheck.AlignmentError as problem:
        raise bitcheck.AlignmentError(
            f"{problem} (the 1 GHz clock is high for {100 * duty:.1f} % of its period, and the 1 Gb/s "
            f"streams had {errors} errors in {count} bits)") from None

    return dict(errors=errors, bits=count, mux2_errors=mux2_errors, mux2_bits=mux2_bits,
                setup_margin_ps=window["setup"] * 1e12, hold_margin_ps=window["hold"] * 1e12,
                arrival_ps=arrival * 1e12, clock_duty_pct=100 * duty)


def measure(compared=COMPARED):
    """Run the deck at the current corner and return the mux4 figures as a dict.

    The lane needs only the arrival and the power, and takes a shorter run (fewer bits compared).
    """
    corner = spice.corner()
    folder = spice.run_folder("mux4")
    raw = folder / "mux4.raw"
    if raw.exists():
        raw.unlink()
    log, values = spice.run(build(corner["vdd"], corner["vcc"], raw.name, compared), folder, "mux4")
    i_mux4, i_div, i_c2c = spice.need(values, "i_mux4", "i_div", "i_c2c")
    if not raw.exists():
        raise spice.SimulationError(f"ngspice wrote no waveforms to {raw}")
    figures = analyse(spice.read_raw(raw), corner["vdd"], compared)
    figures["power_mw_mux4"] = -i_mux4 * corner["vdd"] * 1e3
    figures["power_mw_dividers"] = -(i_div * corner["vdd"] + i_c2c * corner["vcc"]) * 1e3
    warnings = log.count("has exceeded")
    if warnings:
        print(f"mux4: {warnings} safe-operating-area warnings, see {folder / 'mux4.log'}", file=sys.stderr)
    return figures


def main():
    try:
        figures = measure()
    except (spice.SimulationError, bitcheck.AlignmentError, edges.EdgeError, ValueError) as problem:
        print(f"mux4 bench failed: {problem}", file=sys.stderr)
        return 1
    cpu = resource.getrusage(resource.RUSAGE_CHILDREN).ru_utime
    print(f"mux4: ngspice CPU time {cpu:.1f} s", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
