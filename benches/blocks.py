#!/usr/bin/env python3
"""Output stage at one corner at the codes that the logic finds: termination, calibrated swing, launch, boost,
return loss, pad, inductor and stress."""

import argparse
import math
import os
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "blocks"
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import calibrate  # noqa: E402
from model import calibration as cal  # noqa: E402
from wachtel import boost, launch, passives, return_loss, soa, spice  # noqa: E402

NAME = "blocks"
CELLS = ["bias", "code_shift", "pad", "pad_inductor", "predriver", "driver", "termination"]
UI = 62.5e-12
TONE = 8e9
TONE_PERIODS = 3
SIDE_OHM = 50
EMPHASIS_CODES = range(8)

# Windows of the launch and tone decks, in UI: settled levels inside the runs of ones and
# zeros, and the last three periods of the 1010 section. Four UI of 1010 ahead of them moved the
# 8 GHz amplitude by under 1 mV against eight.
HIGH_WINDOW = (16, 19.5)
LOW_WINDOW = (32, 35.5)
LAUNCH_TONE = 40
TONE_TONE = 6
DECK_TOLERANCE_MV = 1.0

# Return loss: both ends of the emphasis range, the lane's former fixed termination code and the
# 50 ohm codes of the fast corner at -40 C and the slow corner at 105 C, and the code that
# calibration finds here. The inductor's low end has been the worst point of its spread at every corner.
RETURN_LOSS_EMPHASIS = (0, 7)
RETURN_LOSS_TERMINATION = (26, 6, 53)
RETURN_LOSS_SPREAD = dict(lscale=0.85)
START, STOP = 100e6, 8e9
RETURN_LOSS_TOLERANCE_DB = 1e-3

# The transient runs take the termination and DAC codes that the logic finds. At
# emphasis code 7 the inductor's lowest Q gave the highest V_CE and its highest inductance the
# highest V_BC, each by 7 mV or more over the rest of the spread at tt and fast
# (--stress-spread), so the stress runs take both.
SPREAD = {"l_low": dict(lscale=0.85), "l_high": dict(lscale=1.15), "c_low": dict(cscale=0.7),
          "c_high": dict(cscale=1.3), "q_low": dict(q=5), "q_high": dict(q=20)}
STRESS_SPREAD = {"high inductance": SPREAD["l_high"], "low Q": SPREAD["q_low"]}
NOMINAL_INDUCTOR = dict(lscale=1, cscale=1, q=0, dout="153u", width="15u")
# the return-loss sweep's modulation code, where no calibration has run
NOMINAL_MODULATION = 32

# Output cells as (kind, collector, base, emitter)
OUTPUT_CELLS = [("main", "stn", "mainp", "xdrv.tail"), ("main", "stp", "mainn", "xdrv.tail")]
OUTPUT_CELLS += [("slice", "stn", "empp", f"xdrv.xslice{k}.ep") for k in range(1, 8)]
OUTPUT_CELLS += [("slice", "stp", "empn", f"xdrv.xslice{k}.en") for k in range(1, 8)]


# temperature outside sign-off when it is not the corner's own
TEMPERATURE = None


class BlocksError(RuntimeError):
    """A deck cannot be built, or its results give no figure."""


def corner_header():
    if TEMPERATURE is None:
        return spice.header_lines()
    return spice.corner_header({**spice.corner(), "temp": TEMPERATURE})


# decks

def _expand(path):
    """Lines of a deck with its own .inc files written in place and other includes made absolute."""
    lines = []
    for line in path.read_text().splitlines():
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include" and not Path(words[1]).is_absolute():
            target = (path.parent / words[1]).resolve()
            if not target.exists():
                raise BlocksError(f"{path.name} includes {words[1]}, which does not exist")
            if target.suffix == ".inc":
                lines += _expand(target)
                continue
            line = f".include {target}"
        lines.append(line)
    return lines


def _set_parameters(line, values, used):
    def replace(match):
        name = match.group(1)
        if name not in values:
            return match.group(0)
        used.add(name)
        return f"{name}={values[name]}"

    return re.sub(r"(?<=\s)(\w+)=(\S+)", replace, line)


def filled(path, cells, header, values=None):
    """The lines of the deck at path with header and the cells' netlist in place of its own sections.

    The deck's own corner and cell sections, each running from its label to the next blank line,
    give way to header and the cell netlist, and each .param named in values takes its value.
    """
    values = dict(values or {})
    lines, section, used = [], None, set()
    for line in _expand(path):
        label = line.strip().lower()
        if section and not label:
            section = None
        if label.startswith("* corner"):
            section = "corner"
            lines += ["* corner", *header]
            continue
        if label == "* cells":
            section = "cells"
            lines += [line, *spice.cell_lines(cells)]
            continue
        if section:
            continue
        if label.startswith(".param"):
            line = _set_parameters(line, values, used)
        lines.append(line)
    missing = set(values) - used
    if missing:
        raise BlocksError(f"{path.name} has no parameter {', '.join(sorted(missing))}")
    if not lines or not lines[0].startswith("*"):
        raise BlocksError(f"{path.name} has no title line")
    return lines


def deck(name, values=None, header=None, short_inductor=False):
    """The text of benches/blocks/NAME with this corner's header and cells and the .param values given.

    With short_inductor the pad inductors become 0 V sources and their currents are left out of the
    saved vectors.
    """
    header = corner_header() if header is None else header
    lines = filled(DECKS / name, CELLS, header, values)
    if short_inductor:
        shorted = 0
        for index, line in enumerate(lines):
            words = line.split()
            if words and words[0].lower() in ("xindp", "xindn"):
                lines[index] = f"V{words[0][1:]} {words[1]} {words[2]} 0"
                shorted += 1
            elif words and words[0].lower() == "write":
                lines[index] = " ".join(word for word in words if "xind" not in word.lower())
        if shorted != 2:
            raise BlocksError(f"{name} has {shorted} pad inductors, not 2")
    return "\n".join(lines) + "\n"


def run(folder, name, text, label):
    """Run a deck as LABEL in folder: (log, printed values, waveforms of every raw file it writes)."""
    raws = re.findall(r"^write\s+(\S+)\.raw\b", text, re.M)
    if not raws:
        raise BlocksError(f"{name} writes no raw file")
    text = re.sub(r"^(write\s+\S+)\.raw\b", rf"\1_{label}.raw", text, flags=re.M)
    for raw in raws:
        (folder / f"{raw}_{label}.raw").unlink(missing_ok=True)
    log, values = spice.run(text, folder, label)
    waves = {f"{raw}.raw": spice.read_raw(folder / f"{raw}_{label}.raw") for raw in raws}
    return log, values, waves


# one deck at several codes
# Loading the kit's models takes about 1.5 CPU s a deck, so the cases of one deck that differ only
# in their codes run in one ngspice session. Every analysis still finds its operating point by gmin
# stepping from zero, which the previous case does not touch, so a case reads the same as in a
# deck of its own.

CASE_MARK = "case "


def code_alters(emph_code, term_code, mod_code):
    """alter lines that put output_stage.inc's code sources at these codes."""
    if emph_code not in range(8) or term_code not in range(64) or mod_code not in range(64):
        raise BlocksError(f"codes {emph_code}, {term_code}, {mod_code} are out of range")
    bits = [(f"vc{k}", term_code >> k & 1) for k in range(6)]
    bits += [(f"vm{k}", mod_code >> k & 1) for k in range(6)]
    bits += [(f"ve{k}", int(emph_code >= k)) for k in range(1, 8)]
    return [f"alter {name} dc = {'$&vdd_level' if bit else 0}" for name, bit in bits]


def looped(lines, cases):
    """Deck lines whose control section runs once for each (label, codes) in cases.

    The deck must be filled at the first case's codes, and each later case alters the code sources
    ahead of its pass. A pass starts by echoing CASE_MARK and its label, and its raw files take the label.
    """
    marks = [line.strip().lower() for line in lines]
    if marks.count(".control") != 1 or marks.count(".endc") != 1:
        raise BlocksError("a looped deck needs exactly one control section")
    start, end = marks.index(".control"), marks.index(".endc")
    labels = [label for label, _ in cases]
    if not labels or len(set(labels)) != len(labels):
        raise BlocksError(f"the cases {labels} are not distinct")
    control = []
    for index, (label, codes) in enumerate(cases):
        control.append(f'echo "{CASE_MARK}{label}"')
        if index:
            control += code_alters(**codes)
        control += [re.sub(r"^(write\s+\S+)\.raw\b", rf"\1_{label}.raw", line) for line in lines[start + 1:end]]
    return lines[:start + 1] + control + lines[end:end + 1] + [".csparam vdd_level={vdd}"] + lines[end + 1:]


def sections(log, labels):
    """The part of a looped deck's log that belongs to each label, in the order run."""
    found = [(match.start(), match.group(1)) for match in re.finditer(rf"^{CASE_MARK}(\S+)\s*$", log, re.M)]
    if [label for _, label in found] != list(labels):
        raise BlocksError(f"the log marks the cases {[label for _, label in found]}, not {list(labels)}")
    ends = [begin for begin, _ in found[1:]] + [len(log)]
    return {label: log[begin:end] for (begin, label), end in zip(found, ends)}


def run_cases(folder, name, run_name, cases, values=None, header=None, cells=None):
    """Run benches/blocks/NAME once for all cases: {label: (log section, printed values, waveforms)}."""
    first = {**(values or {}), **cases[0][1]}
    lines = filled(DECKS / name, cells or CELLS, corner_header() if header is None else header, first)
    raws = re.findall(r"^write\s+(\S+)\.raw\b", "\n".join(lines), re.M)
    labels = [label for label, _ in cases]
    for raw in raws:
        for label in labels:
            (folder / f"{raw}_{label}.raw").unlink(missing_ok=True)
    log, _ = spice.run("\n".join(looped(lines, cases)) + "\n", folder, run_name)
    found = {}
    for label, part in sections(log, labels).items():
        waves = {f"{raw}.raw": spice.read_raw(folder / f"{raw}_{label}.raw") for raw in raws}
        found[label] = (part, spice.printed(part), waves)
    return found


# return loss

def return_loss_case(folder, emphasis, termination, inductor, label, header=None, modulation=NOMINAL_MODULATION):
    """Worst return loss and where, the port's resistance at 100 MHz, and with the inductor the
    capacitance behind it and the driver's real part at 8 GHz."""
    short = inductor is None
    values = dict(emph_code=emphasis, term_code=termination, mod_code=modulation,
                  **({} if short else inductor))
    text = deck("return_loss.sp", values, header, short_inductor=short)
    _, printed, waves = run(folder, "return_loss.sp", text, label)
    return return_loss_found(printed, waves["return_loss.raw"], label, short)


def return_loss_found(printed, waves, label, short):
    """return_loss_case's figures from the return-loss deck's printed values and waveforms."""
    (deck_worst,) = spice.need(printed, "rl_min_db")

    frequency, pad_p, pad_n, port_p, port_n = return_loss.take(
        waves, "frequency", "v(padp)", "v(padn)", "v(portp)", "v(portn)")
    frequency = frequency.real
    loss = return_loss.port_return_loss_db(pad_p, pad_n, port_p, port_n, SIDE_OHM)
    worst, where = return_loss.worst_return_loss(frequency, loss, START, STOP)
    if abs(worst - deck_worst) > RETURN_LOSS_TOLERANCE_DB:
        raise BlocksError(f"{label}: the deck reads {deck_worst:.4f} dB and the measurement {worst:.4f} dB")
    low = return_loss.port_impedance(pad_p[0], pad_n[0], port_p[0], port_n[0], SIDE_OHM)
    found = dict(loss_db=worst, at_hz=where, low_ohm=low.real)

    if not short:
        stage_p, stage_n, driver_p, driver_n, series_p, series_n = return_loss.take(
            waves, "v(stp)", "v(stn)", "i(vdrvp)", "i(vdrvn)", "i(l.xindp.lmain)", "i(l.xindn.lmain)")
        # impedances a side: half the differential ones
        behind = return_loss.differential_impedance(stage_p, stage_n, series_p, series_n) / 2
        driver = return_loss.differential_impedance(stage_p, stage_n, driver_p, driver_n) / 2
        found["behind_ff"] = return_loss.shunt_capacitance(
            return_loss.at_frequency(frequency, behind, TONE), TONE) * 1e15
        found["driver_real_ms"] = return_loss.shunt_conductance(
            return_loss.at_frequency(frequency, driver, TONE)) * 1e3
    return found


def return_loss_figures(folder, calibrated, modulation):
    terminations = list(dict.fromkeys((*RETURN_LOSS_TERMINATION, calibrated)))
    codes = {(emphasis, termination): (f"e{emphasis}_t{termination}",
                                       dict(emph_code=emphasis, term_code=termination, mod_code=modulation))
             for emphasis in RETURN_LOSS_EMPHASIS for termination in terminations}
    runs = run_cases(folder, "return_loss.sp", "return_loss", list(codes.values()),
                     {**NOMINAL_INDUCTOR, **RETURN_LOSS_SPREAD})
    cases = {key: return_loss_found(runs[label][1], runs[label][2]["return_loss.raw"], f"return_loss_{label}", False)
             for key, (label, _) in codes.items()}
    for (emphasis, termination), found in cases.items():
        print(f"return loss, emphasis {emphasis}, termination {termination}: {found['loss_db']:.2f} dB at "
              f"{found['at_hz'] / 1e9:.2f} GHz, {found['low_ohm']:.1f} ohm at 100 MHz, "
              f"{found['behind_ff']:.1f} fF behind the inductor, {found['driver_real_ms']:.2f} mS", file=sys.stderr)

    there = [found for (_, termination), found in cases.items() if termination == calibrated]
    figures = {"termination_code_calibrated": calibrated,
               "return_loss_db": min(found["loss_db"] for found in there),
               "return_loss_db_all_codes": min(found["loss_db"] for found in cases.values())}
    for termination in RETURN_LOSS_TERMINATION:
        figures[f"return_loss_db_term{termination}"] = min(
            found["loss_db"] for (_, code), found in cases.items() if code == termination)
    figures["behind_ff"] = max(found["behind_ff"] for found in cases.values())
    figures["behind_ff_calibrated"] = max(found["behind_ff"] for found in there)
    figures["driver_real_ms"] = min(found["driver_real_ms"] for found in cases.values())
    figures["driver_real_ms_calibrated"] = min(found["driver_real_ms"] for found in there)
    return figures


# pad and inductor

def pad_figures(folder):
    _, printed, waves = run(folder, "pad.sp", deck("pad.sp"), "pad")
    waves = waves["pad.raw"]
    found = {}
    for name, level in (("pad_ff", "mid"), ("pad_ff_low", "low"), ("pad_ff_high", "high")):
        voltage, current = return_loss.take(waves, f"v({level})", f"i(v{level})")
        # ngspice counts a source's current flowing in at its positive node, so -i enters the pad
        found[name] = passives.shunt_ff(voltage[0], -current[0], TONE)
    (deck_ff,) = spice.need(printed, "pad_ff")
    if abs(deck_ff - found["pad_ff"]) > 0.01:
        raise BlocksError(f"the pad deck reads {deck_ff:.3f} fF and the measurement {found['pad_ff']:.3f} fF")
    return found


def inductor_figures(folder):
    _, printed, waves = run(folder, "inductor.sp", deck("inductor.sp", NOMINAL_INDUCTOR), "inductor")
    (voltage,), (current,) = return_loss.take(waves["inductor_dc.raw"], "v(ia)", "i(vshort)")
    found = {"inductor_ohm_dc": passives.series_ohm(voltage.real, current.real)}
    voltage, current = return_loss.take(waves["inductor_ac.raw"], "v(ia)", "i(vshort)")
    found["inductor_ohm_8g"] = passives.series_ohm(voltage[0], current[0])
    found["inductor_nh_8g"] = passives.series_nh(voltage[0], current[0], TONE)
    for name in ("inductor_ohm_dc", "inductor_ohm_8g"):
        (printed_value,) = spice.need(printed, name)
        if abs(printed_value - found[name]) > 1e-6:
            raise BlocksError(f"the inductor deck reads {printed_value:.6f} ohm for {name}, the measurement "
                              f"{found[name]:.6f}")
    return found


# transients

def transient(folder, name, emphasis, termination, modulation, inductor, label):
    """(printed values, waveforms, SOA warnings) of the launch or tone deck at one emphasis code."""
    values = dict(emph_code=emphasis, term_code=termination, mod_code=modulation, **inductor)
    log, printed, waves = run(folder, name, deck(name, values), label)
    return printed, waves[name.replace(".sp", ".raw")], soa.warnings(log)


def pad_wave(waves):
    time, pad_p, pad_n = (waves[key] for key in ("time", "v(padp)", "v(padn)"))
    return time, pad_p - pad_n


def tone(waves, start):
    time, differential = pad_wave(waves)
    return boost.tone_amplitude(time, differential, TONE, start * UI, TONE_PERIODS)


def transients(folder, name, codes, termination, modulation):
    """transient()'s results of the launch or tone deck at each emphasis code of codes, from one ngspice
    session with the nominal inductor: {code: (printed values, waveforms, SOA warnings)}."""
    stem = name.replace(".sp", "")
    cases = [(f"e{code}", dict(emph_code=code, term_code=termination, mod_code=modulation)) for code in codes]
    runs = run_cases(folder, name, stem, cases, NOMINAL_INDUCTOR)
    return {code: (runs[f"e{code}"][1], runs[f"e{code}"][2][f"{stem}.raw"], soa.warnings(runs[f"e{code}"][0]))
            for code in codes}


def launch_figures(folder, termination, modulation):
    figures, swing, amplitude, stress, warnings = {}, {}, {}, [], {}
    launches = transients(folder, "launch.sp", (0, 7), termination, modulation)
    for code in (0, 7):
        printed, waves, warnings[f"launch_e{code}"] = launches[code]
        time, differential = pad_wave(waves)
        swing[code] = launch.swing_mvppd(time, differential, [edge * UI for edge in HIGH_WINDOW],
                                         [edge * UI for edge in LOW_WINDOW])
        high, low = spice.need(printed, "high_v", "low_v")
        if abs((high - low) * 1e3 - swing[code]) > DECK_TOLERANCE_MV:
            raise BlocksError(f"code {code}: the deck reads {(high - low) * 1e3:.2f} mVppd and the measurement "
                              f"{swing[code]:.2f}")
        amplitude[code] = tone(waves, LAUNCH_TONE)
        stress.append(("nominal", code, waves))

    tones = transients(folder, "tone.sp", [code for code in EMPHASIS_CODES if code not in amplitude], termination,
                       modulation)
    for code, (_, waves, warnings[f"tone_e{code}"]) in tones.items():
        amplitude[code] = tone(waves, TONE_TONE)
        stress.append(("nominal", code, waves))

    for point, change in STRESS_SPREAD.items():
        label = f"stress_e7_{point.replace(' ', '_').lower()}"
        _, waves, warnings[label] = transient(folder, "launch.sp", 7, termination, modulation,
                                              {**NOMINAL_INDUCTOR, **change}, label)
        stress.append((point, 7, waves))

    figures["swing_mvppd"] = swing[0]
    figures["swing_code7_mvppd"] = swing[7]
    figures["dc_shift_pct"] = launch.dc_shift_pct(swing[0], swing[7])
    boosts = [boost.boost_db(amplitude[code], amplitude[0]) for code in EMPHASIS_CODES]
    for code in EMPHASIS_CODES[1:]:
        figures[f"boost_code{code}_db"] = boosts[code]
    figures["boost_max_db"] = boosts[-1]
    figures["boost_step_min_db"] = boost.smallest_step(boosts)

    worst = {}
    for point, code, waves in stress:
        for kind, found in soa.cell_stress(waves, OUTPUT_CELLS, begin=UI).items():
            print(f"stress, {point}, emphasis {code}, {kind}: V_CE {found['vce_max']:.3f} V, "
                  f"V_BC {found['vbc_max']:.3f} V, emitter {found['emitter_min']:.3f} V", file=sys.stderr)
            held = worst.setdefault(kind, dict(found))
            held["vce_max"] = max(held["vce_max"], found["vce_max"])
            held["vbc_max"] = max(held["vbc_max"], found["vbc_max"])
            held["emitter_min"] = min(held["emitter_min"], found["emitter_min"])
    for label, count in warnings.items():
        if count:
            print(f"SOA warnings, {label}: {count}", file=sys.stderr)
    figures["soa_warnings"] = sum(warnings.values())
    for kind in ("main", "slice"):
        figures[f"{kind}_vce_max_v"] = worst[kind]["vce_max"]
        figures[f"{kind}_vbc_max_v"] = worst[kind]["vbc_max"]
    figures["main_tail_min_v"] = worst["main"]["emitter_min"]
    figures["slice_emitter_min_v"] = worst["slice"]["emitter_min"]
    return figures


def stress_spread(folder, termination, modulation):
    """Output-cell stress at emphasis code 7 at every point of the inductor's spread."""
    for point, change in {"nominal": {}, **SPREAD}.items():
        _, waves, warnings = transient(folder, "launch.sp", 7, termination, modulation,
                                       {**NOMINAL_INDUCTOR, **change},
                                       f"spread_e7_{point}")
        found = soa.cell_stress(waves, OUTPUT_CELLS, begin=UI)
        print(f"{point}: main V_CE {found['main']['vce_max']:.3f} V, V_BC {found['main']['vbc_max']:.3f} V; "
              f"slice V_CE {found['slice']['vce_max']:.3f} V, V_BC {found['slice']['vbc_max']:.3f} V; "
              f"{warnings} SOA warnings")


# calibrated termination and swing

def calibrated_dc(folder, header, vcc, found):
    """term_ohm at both pads' DC levels and the pads' swing against its target, at each emphasis code's
    own live codes."""
    live = [(emphasis, found[emphasis]["term_code"], found[emphasis]["mod_code"]) for emphasis in calibrate.EMPHASIS_CODES]
    runs = dict(zip(calibrate.EMPHASIS_CODES, calibrate.pad_runs(folder, header, "dc", live)))
    ohms = {}
    terms = {found[emphasis]["term_code"] for emphasis in calibrate.EMPHASIS_CODES}
    for term in sorted(terms):
        drops = [drop for emphasis in calibrate.EMPHASIS_CODES for drop in calibrate.side_drops(runs[emphasis], vcc)]
        readings = calibrate.term_ohm(folder, header, f"term_ohm_t{term}", term, drops)
        for index, emphasis in enumerate(calibrate.EMPHASIS_CODES):
            if found[emphasis]["term_code"] == term:
                ohms[emphasis] = readings[4 * index:4 * index + 4]

    cases = []
    for emphasis in calibrate.EMPHASIS_CODES:
        drops = calibrate.side_drops(runs[emphasis], vcc)
        for (side, data), ohm, drop in zip(calibrate.SIDE_CASES, ohms[emphasis], drops):
            cases.append(ohm)
            print(f"term_ohm, emphasis {emphasis}, code {found[emphasis]['term_code']}, {side} side with the data "
                  f"{data}: {ohm:.2f} ohm at {drop:.3f} V below vcc", file=sys.stderr)
    references = calibrate.pad_runs(folder, header, "ref", live, load="stage_ref.sp")
    swing = {emphasis: run.swing_mvppd() for emphasis, run in zip(calibrate.EMPHASIS_CODES, references)}
    errors = [cal.swing_error_pct(swing[emphasis], calibrate.THRESHOLD) for emphasis in calibrate.EMPHASIS_CODES]
    for emphasis, error in zip(calibrate.EMPHASIS_CODES, errors):
        print(f"swing at emphasis {emphasis}, mod code {found[emphasis]['mod_code']}: {swing[emphasis]:.1f} mVppd at "
              f"the pads into 100 ohm (DC), {error:.2f} % from {cal.target_mvppd(calibrate.THRESHOLD):.0f} mVppd", file=sys.stderr)
    figures = {f"swing_dc_e{emphasis}_mvppd": swing[emphasis] for emphasis in calibrate.EMPHASIS_CODES}
    figures["term_ohm_min"], figures["term_ohm_max"] = min(cases), max(cases)
    return cases, errors, figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temp", type=float, help="temperature in C, outside sign-off (default: the corner's)")
    parser.add_argument("--seed", type=int, help="mismatch sample with this seed, outside sign-off")
    parser.add_argument("--workers", type=int, default=1, help="calibration's box points run side by side (default 1)")
    parser.add_argument("--own-point", action="store_true",
                        help="calibrate from the replica decks at the run's own point alone, outside sign-off; at a "
                             "corner of the fitted box this is the fitted point")
    parser.add_argument("--fit-check", action="store_true",
                        help="inside the fitted box, run the calibration decks at the run's own point too and print "
                             "how far the blend sits from them, outside sign-off")
    parser.add_argument("--dc-only", action="store_true",
                        help="only the calibration and the DC decks at the found codes, outside sign-off")
    parser.add_argument("--stress-spread", action="store_true",
                        help="only the output cells' stress at code 7 over the inductor's spread, outside sign-off")
    arguments = parser.parse_args()
    folder_name = NAME
    outside = (arguments.temp, arguments.seed, arguments.own_point or None, arguments.dc_only or None,
               arguments.fit_check or None)
    if "SIGNOFF_HEADER" in os.environ and any(value is not None for value in outside):
        raise BlocksError("--temp, --seed, --own-point, --fit-check and --dc-only are for runs outside sign-off")
    if arguments.temp is not None:
        global TEMPERATURE
        TEMPERATURE = arguments.temp
        folder_name = f"{NAME}_t{arguments.temp:g}"
    if arguments.seed is not None:
        folder_name += f"_seed{arguments.seed}"
    folder = spice.run_folder(folder_name)
    corner = spice.corner()
    temp = corner["temp"] if TEMPERATURE is None else TEMPERATURE
    vcc = corner["vcc"]
    sample = arguments.seed is not None or spice.mismatch_sample()

    # A mismatch sample runs only what its rows need: the replicas, the comparator, the logic
    # and the DC decks at the found codes.
    def header_at(at_temp, at_vcc):
        return calibrate.header_for(at_temp, at_vcc, arguments.seed)

    found = calibrate.codes(folder, header_at, temp, vcc, sample=sample or arguments.own_point,
                            workers=arguments.workers, pads=not sample, check=arguments.fit_check)
    calibrate.report(found)
    for emphasis in calibrate.EMPHASIS_CODES:
        codes = found[emphasis]
        if codes["term_fault"] or codes["swing_fault"] or not codes["data_en"]:
            raise BlocksError(f"bring-up at emphasis code {emphasis} ended with faults term {codes['term_fault']}, "
                              f"swing {codes['swing_fault']} and data_en {codes['data_en']}")
    termination, modulation = found[0]["term_code"], found[0]["mod_code"]
    if arguments.stress_spread:
        stress_spread(folder, termination, modulation)
        return

    cases, errors, figures = calibrated_dc(folder, header_at(temp, vcc), vcc, found)
    figures.update({"termination_code_calibrated": termination, "modulation_code_e0": modulation,
                    "modulation_code_e7": found[7]["mod_code"]})
    if not (sample or arguments.dc_only):
        figures.update(return_loss_figures(folder, termination, modulation))
        figures.update(pad_figures(folder))
        figures.update(inductor_figures(folder))
        figures.update(launch_figures(folder, termination, modulation))
        figures["swing_dc_launch_gap_pct"] = 100 * (figures["swing_dc_e0_mvppd"] / figures["swing_mvppd"] - 1)

    # Every case goes on a line of its own, because each value printed under a name is judged.
    if not all(math.isfinite(value) for value in (*cases, *errors)):
        raise BlocksError("a termination or swing case is not finite")
    spice.print_figures(figures)
    for value in cases:
        print(f"term_ohm = {value:.6g}")
    for value in errors:
        print(f"swing_err_pct = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, BlocksError, boost.MeasurementError, launch.LaunchError, passives.PassiveError,
            return_loss.ReturnLossError, soa.SoaError, calibrate.CalibrateError,
            cal.CalibrationError, OSError) as failure:
        print(f"{NAME} failed: {failure}", file=sys.stderr)
        sys.exit(1)
