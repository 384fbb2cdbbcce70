#!/usr/bin/env python3
"""Predriver and driver at every emphasis code: swing, boost, level shift, pulse width, stress, currents."""

import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

sys.path.insert(0, str(Path(__file__).resolve().parent))
import bias_cell  # noqa: E402
from wachtel import boost, spice, stress  # noqa: E402

NAME = "driver"
CELLS = ["bias", "code_shift", "pad", "pad_inductor", "predriver", "driver"]
UI = 62.5e-12
EDGE = 18.75e-12          # 0 to 100 %, 15 ps from 10 to 90 %
SOURCE_OHM = 50           # final mux load resistance
INPUT_SWING = 0.3
MODULATION_CODE = 26      # 12 mA, 600 mVppd
CODES = range(8)
TONE = 8e9

# Patterns, in UI. Codes 0 and 7 get runs of ones and zeros before the 1010 section; the other
# codes get only the 1010 section, with the same eight UI of it ahead of the measured periods.
RUNS = [0] * 8 + [1] * 16 + [0] * 16
TONE_LEAD = 8
TONE_PERIODS = 8
HIGH_WINDOW = (20, 23.5)
LOW_WINDOW = (36, 39.5)
LEAD_WINDOW = (1, 7.5)     # every pattern starts with eight UI of zeros
PULSE_WINDOW = (7, 22)


def pattern(code):
    start = RUNS if code in (0, 7) else [0] * 8
    return start + [1, 0] * (TONE_LEAD // 2 + TONE_PERIODS)


def tone_start(code):
    return (len(pattern(code)) - 2 * TONE_PERIODS) * UI


# rsil stand-in for the calibrated termination: 50 ohm at every corner
TERM_SHEET = {"typ": 7.0, "bcs": 6.02, "wcs": 7.98}
TERM_TC1, TERM_TC2 = 3100e-6, 0.3e-6


def fail(message):
    print(f"driver bench failed: {message}", file=sys.stderr)
    sys.exit(1)


def pwl(levels):
    points = [f"0 {levels[0]:.6g}"]
    for index in range(1, len(levels)):
        if levels[index] != levels[index - 1]:
            start = index * UI
            points += [f"{start:.6e} {levels[index - 1]:.6g}", f"{start + EDGE:.6e} {levels[index]:.6g}"]
    return "pwl(" + " ".join(points) + ")"


def termination_length(corner):
    """rsil length that gives 50 ohm (w=10u) at the corner's sheet resistance and temperature."""
    rise = corner["temp"] - 27
    scale = (TERM_SHEET[corner["res"]] / 7.0) * (1 + TERM_TC1 * rise + TERM_TC2 * rise ** 2)
    return 70e-6 / scale


def bench_lines(corner, code):
    vcc, vdd = corner["vcc"], corner["vdd"]
    lines = [f"vvcc vcc 0 {vcc}", f"vvdd vdd 0 {vdd}", "vvss vss 0 0",
             "vpre vcc vccpre 0", "vdrv vssdrv 0 0",
             *bias_cell.lines()]

    # code bits through code_shift
    bits = {f"m{k}": (MODULATION_CODE >> k) & 1 for k in range(6)}
    bits.update({f"e{k}": int(k <= code) for k in range(1, 8)})
    for name, state in bits.items():
        lines += [f"vsrc{name} src{name} 0 {vdd * state}", f"rsrc{name} src{name} in{name} 1k",
                  f"xshift{name} in{name} {name} {name}b vcc vdd vss code_shift"]

    # data from the final mux, behind its load resistance
    bits = pattern(code)
    lines += [f"vinp srcp 0 {pwl([vcc - INPUT_SWING * (1 - bit) for bit in bits])}",
              f"vinn srcn 0 {pwl([vcc - INPUT_SWING * bit for bit in bits])}",
              f"rinp srcp inp {SOURCE_OHM}", f"rinn srcn inn {SOURCE_OHM}"]

    slices = " ".join(f"e{k}" for k in range(1, 8)) + " " + " ".join(f"e{k}b" for k in range(1, 8))
    mod = " ".join(f"m{k}" for k in range(6)) + " " + " ".join(f"m{k}b" for k in range(6))
    lines += [f"xpre inp inn mainp mainn empp empn {slices} vccpre vss ipd predriver",
              f"xdrv mainp mainn empp empn stp stn {mod} {slices} vcc vssdrv imod iemp driver"]

    # termination stand-in, pad inductors, pads and the far-end receiver
    length = termination_length(corner)
    lines += [f"xtermp vcc stp vss rsil w=10u l={length:.4e}", f"xtermn vcc stn vss rsil w=10u l={length:.4e}",
              "xindp txp stp vss pad_inductor", "xindn txn stn vss pad_inductor",
              "xpadp txp vcc vss pad", "xpadn txn vcc vss pad", "rfar txp txn 100"]
    return lines


def output_cells():
    """(collector, base, emitter) of every output cell."""
    cells = [("stn", "mainp", "xdrv.tail"), ("stp", "mainn", "xdrv.tail")]
    for k in range(1, 8):
        cells += [("stn", "empp", f"xdrv.xslice{k}.ep"), ("stp", "empn", f"xdrv.xslice{k}.en")]
    return cells


def deck(corner, code, devices):
    lines = bench_lines(corner, code)
    saved = {"v(txp)", "v(txn)", "i(vpre)", "i(vdrv)", "v(inp)", "v(inn)", "v(xpre.colp)", "v(xpre.coln)",
             "v(xpre.ptail)", "v(xpre.plow)"}
    for collector, base, emitter in output_cells():
        saved.update({f"v({collector})", f"v({base})", f"v({emitter})"})
    saved.update(f"v({node})" for node in stress.nodes(devices))
    saved = sorted(saved)
    save = [".save " + " ".join(saved[k:k + 8]) for k in range(0, len(saved), 8)]
    stop = len(pattern(code)) * UI + 10e-12
    control = [".option warn=1", f".tran 0.5p {stop:.6e} 0 1p", ".control", "run",
               f"write code{code}.raw", ".endc"]
    return spice.deck(f"driver bench, emphasis code {code}", CELLS, "\n".join(lines + save + control))


def main():
    corner = spice.corner()
    folder = spice.run_folder(NAME)
    netlist = stress.netlist_text(CELLS)
    waves, warnings = {}, 0
    for code in CODES:
        try:
            devices = stress.devices(netlist, "\n".join(bench_lines(corner, code)))
            log, _ = spice.run(deck(corner, code, devices), folder, f"code{code}")
            waves[code] = spice.read_raw(folder / f"code{code}.raw")
        except (spice.SimulationError, stress.NetlistError, OSError, ValueError) as error:
            fail(f"code {code}: {error}")
        warnings += len(re.findall(r"has exceeded", log))

    try:
        figures = measure(waves, devices)
    except (boost.MeasurementError, KeyError, ValueError) as error:
        fail(str(error))
    figures["soa_warnings"] = warnings
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def differential(wave):
    return wave["time"], wave["v(txp)"] - wave["v(txn)"]


def measure(waves, devices):
    figures = {}

    # settled swing and level shift
    swing = {}
    for code in (0, 7):
        time, diff = differential(waves[code])
        high = boost.level(time, diff, HIGH_WINDOW[0] * UI, HIGH_WINDOW[1] * UI)
        low = boost.level(time, diff, LOW_WINDOW[0] * UI, LOW_WINDOW[1] * UI)
        swing[code] = (high - low) * 1e3
    figures["swing_code0_mvppd"] = swing[0]
    figures["swing_code7_mvppd"] = swing[7]
    figures["dc_shift_pct"] = abs(swing[7] - swing[0]) / swing[0] * 100

    # boost at 8 GHz against code 0
    amplitude = {}
    for code in CODES:
        time, diff = differential(waves[code])
        amplitude[code] = boost.tone_amplitude(time, diff, TONE, tone_start(code), TONE_PERIODS)
    boosts = [boost.boost_db(amplitude[code], amplitude[0]) for code in CODES]
    for code in CODES[1:]:
        figures[f"boost_code{code}_db"] = boosts[code]
    figures["boost_max_db"] = boosts[-1]
    figures["boost_step_min_db"] = boost.smallest_step(boosts)

    # emphasis pulse on the step into the run of ones
    time, diff7 = differential(waves[7])
    pulse = diff7 - np.interp(time, *differential(waves[0]))
    figures["tau_ps"] = boost.pulse_width(time, pulse, PULSE_WINDOW[0] * UI, PULSE_WINDOW[1] * UI) * 1e12

    # output cells, every code, after the first UI
    stress_by_kind = {"main": ([], [], []), "emphasis": ([], [], [])}
    for code in CODES:
        wave = waves[code]
        keep = wave["time"] > UI
        for collector, base, node in output_cells():
            c, b, e = (wave[f"v({name})"][keep] for name in (collector, base, node))
            vce, vbc, emitter = stress_by_kind["main" if node == "xdrv.tail" else "emphasis"]
            vce.append(np.max(c - e))
            vbc.append(np.max(b - c))
            emitter.append(np.min(e))
    # settled V_CE: the leading zeros of every code, and the runs of codes 0 and 7
    settled = {"main": [], "emphasis": []}
    for code in CODES:
        wave = waves[code]
        windows = [LEAD_WINDOW] + ([HIGH_WINDOW, LOW_WINDOW] if code in (0, 7) else [])
        for begin, end in windows:
            inside = (wave["time"] >= begin * UI) & (wave["time"] <= end * UI)
            for collector, _, node in output_cells():
                vce = wave[f"v({collector})"][inside] - wave[f"v({node})"][inside]
                settled["main" if node == "xdrv.tail" else "emphasis"].append(np.max(vce))
    for kind, (vce, vbc, emitter) in stress_by_kind.items():
        figures[f"{kind}_vce_max_v"] = max(vce)
        figures[f"{kind}_vbc_max_v"] = max(vbc)
        figures[f"{kind}_vce_settled_max_v"] = max(settled[kind])
    figures["main_tail_min_v"] = min(stress_by_kind["main"][2])
    figures["slice_emitter_min_v"] = min(stress_by_kind["emphasis"][2])

    # predriver input pair and tail
    vbc_input, tail_input, drain_input = [], [], []
    for code in CODES:
        wave = waves[code]
        keep = wave["time"] > UI
        for base, collector in (("inp", "xpre.coln"), ("inn", "xpre.colp")):
            vbc_input.append(np.max(wave[f"v({base})"][keep] - wave[f"v({collector})"][keep]))
        tail_input.append(np.min(wave["v(xpre.ptail)"][keep]))
        drain_input.append(np.min(wave["v(xpre.plow)"][keep]))
    figures["predriver_vbc_max_v"] = max(vbc_input)
    figures["predriver_tail_min_v"] = min(tail_input)
    figures["predriver_unit_drain_min_v"] = min(drain_input)

    worst = max((stress.worst(devices, waves[code], begin=UI) for code in CODES), key=lambda item: item.ratio)
    figures["mos_stress_ratio"] = worst.ratio

    # supply currents over the 1010 section
    for code in (0, 7):
        wave = waves[code]
        start, stop = tone_start(code), tone_start(code) + TONE_PERIODS / TONE
        figures[f"i_predriver_code{code}_ma"] = boost.level(wave["time"], wave["i(vpre)"], start, stop) * 1e3
        figures[f"i_driver_code{code}_ma"] = boost.level(wave["time"], wave["i(vdrv)"], start, stop) * 1e3
    return figures


if __name__ == "__main__":
    main()
