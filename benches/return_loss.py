#!/usr/bin/env python3
"""Differential return loss at the pads, with the pad inductor and without it."""

import argparse
import math
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import bias_cell  # noqa: E402
from lane import CODES, EMPH, MOD, TERM, code_bits, code_lines, thermometer  # noqa: E402
from wachtel import return_loss, spice  # noqa: E402

NAME = "return_loss"
CELLS = ["bias", "code_shift", "pad", "pad_inductor", "predriver", "driver", "termination"]
EMPHASIS_CODES = (0, 7)
# the lane's code, and the 50 ohm codes of the fast corner at -40 C and the slow corner at 105 C
TERMINATION_CODES = (CODES["termination"], 6, 53)
START, STOP, POINTS = 100e6, 8e9, 159
TONE = 8e9
SIDE_OHM = 50
SOURCE_OHM = 50           # the final mux's load
INPUT_SWING = 0.3
DECK_TOLERANCE_DB = 1e-3

# Spiral for each inductance, 2 turns at 2.1 um. Each is as wide as it must be for 0.89 ohm at
# 105 C, so a larger one also brings more capacitance.
GEOMETRY = {0.7: dict(dout="153u", width="15u"), 0.85: dict(dout="183u", width="18u"),
            1.0: dict(dout="210u", width="20u")}
SPREAD = {"l_low": dict(lscale=0.85), "l_high": dict(lscale=1.15), "c_low": dict(cscale=0.7),
          "c_high": dict(cscale=1.3), "q_low": dict(q=5), "q_high": dict(q=20)}


def parameters(inductor):
    return " ".join(f"{key}={value}" for key, value in inductor.items())


def stage_lines(emphasis, termination, inductor):
    """Bias, code shifters, predriver with static data, driver, termination, inductors or shorts, pads."""
    lines = ["Vvcc vcc 0 {vcc}", "Vvdd vdd 0 {vdd}", *bias_cell.lines(), *bias_cell.stand_in("ipd", "vbn")]

    # codes through code_shift, as in the lane
    for names, bits in ((TERM, code_bits(termination, 6)), (MOD, code_bits(CODES["modulation"], 6)),
                        (EMPH, thermometer(emphasis))):
        lines += code_lines(names, bits, bits, 0)
    true, false = " ".join(EMPH), " ".join(name + "b" for name in EMPH)
    mod_true, mod_false = " ".join(MOD), " ".join(name + "b" for name in MOD)

    # data held with dp high, behind the final mux's load
    lines += ["Vdp dpsource 0 {vcc}", f"Vdn dnsource 0 {{vcc-{INPUT_SWING}}}",
              f"Rdp dpsource dp {SOURCE_OHM}", f"Rdn dnsource dn {SOURCE_OHM}"]

    # output stage; the sense sources give the driver's own current
    lines += [f"Xpd dp dn mainp mainn empp empn {true} {false} vcc 0 vbn predriver",
              f"Xdrv mainp mainn empp empn drvp drvn {mod_true} {mod_false} {true} {false} 0 vbn driver",
              "Vdrvp stp drvp 0", "Vdrvn stn drvn 0",
              f"Xterm stp stn {' '.join(name + 'b' for name in TERM)} vcc 0 termination"]

    # inductors, pads and the port
    # The port's centre is grounded only for AC, so at DC the pads see 100 ohm across them and
    # no common-mode load, as from the far end through the channel.
    for side in "pn":
        if inductor is None:
            lines.append(f"Vind{side} pad{side} st{side} 0")
        else:
            lines.append(f"Xind{side} pad{side} st{side} 0 pad_inductor {parameters(inductor)}")
        lines += [f"Xpad{side} pad{side} vcc 0 pad", f"Rport{side} pad{side} port{side} {SIDE_OHM}"]
    lines += ["Vportp portp centre dc 0 ac 1", "Vportn portn centre dc 0 ac 1 180", "Ccentre centre 0 1u"]
    return lines


def case_deck(name, emphasis, termination, inductor):
    vectors = "v(padp) v(padn) v(portp) v(portn) v(stp) v(stn) i(vdrvp) i(vdrvn)"
    if inductor is not None:
        vectors += " i(l.xindp.lmain) i(l.xindn.lmain)"
    control = [f".ac lin {POINTS} {START:g} {STOP:g}", ".control", "run", f"write {name}.raw {vectors}",
               "let vd = v(padp) - v(padn)",
               f"let id = (v(portp) - v(padp) - v(portn) + v(padn)) / {2 * SIDE_OHM}",
               f"let rl = -db((vd - {2 * SIDE_OHM} * id) / (vd + {2 * SIDE_OHM} * id))",
               "let deck_rl_min = vecmin(rl)", "print deck_rl_min", ".endc"]
    title = (f"return loss, emphasis code {emphasis}, termination code {termination}, "
             + ("pad inductor " + (parameters(inductor) or "nominal") if inductor is not None else "no inductor"))
    return spice.deck(title, CELLS, "\n".join(stage_lines(emphasis, termination, inductor) + control))


def run_case(folder, emphasis, termination, inductor, label):
    """Figures of one code pair: worst return loss and where, and with the inductor the node behind it."""
    name = f"{label}_e{emphasis}_t{termination}"
    (folder / f"{name}.raw").unlink(missing_ok=True)
    _, values = spice.run(case_deck(name, emphasis, termination, inductor), folder, name)
    (deck_worst,) = spice.need(values, "deck_rl_min")
    waves = spice.read_raw(folder / f"{name}.raw")

    frequency, pad_p, pad_n, port_p, port_n = return_loss.take(
        waves, "frequency", "v(padp)", "v(padn)", "v(portp)", "v(portn)")
    frequency = frequency.real
    loss = return_loss.port_return_loss_db(pad_p, pad_n, port_p, port_n, SIDE_OHM)
    worst, where = return_loss.worst_return_loss(frequency, loss, START, STOP)
    if abs(worst - deck_worst) > DECK_TOLERANCE_DB:
        raise spice.SimulationError(f"{name}: the deck reads {deck_worst:.4f} dB and the measurement {worst:.4f} dB")
    low = return_loss.port_impedance(pad_p[0], pad_n[0], port_p[0], port_n[0], SIDE_OHM)
    found = dict(loss_db=worst, at_hz=where, low_ohm=low.real)

    if inductor is not None:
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


def inductor_figures(folder, inductor, label):
    """DC resistance, and series R, L and Q and the end capacitance at 8 GHz, at this corner's temperature."""
    name = f"{label}_inductor"
    (folder / f"{name}.raw").unlink(missing_ok=True)
    body = ["Vdrive ia 0 dc 1m ac 1", f"Xind ia ib 0 pad_inductor {parameters(inductor)}", "Vshort ib 0 0",
            ".control", "op", "let inductor_ohm_dc = v(ia) / i(vshort)", "print inductor_ohm_dc",
            f"ac lin 1 {TONE:g} {TONE:g}", f"write {name}.raw v(ia) i(vdrive) i(vshort)", ".endc"]
    _, values = spice.run(spice.deck(f"pad inductor alone, {parameters(inductor) or 'nominal'}", ["pad_inductor"],
                                     "\n".join(body)), folder, name)
    (ohm_dc,) = spice.need(values, "inductor_ohm_dc")
    waves = spice.read_raw(folder / f"{name}.raw")
    voltage, source, series = return_loss.take(waves, "v(ia)", "i(vdrive)", "i(vshort)")
    impedance = voltage[0] / series[0]

    # ngspice counts a source's current flowing in at its positive node, so -i(vdrive) enters ia
    end = voltage[0] / (-source[0] - series[0])
    return dict(inductor_ohm_dc=ohm_dc, inductor_ohm_8g=impedance.real,
                inductor_nh_8g=impedance.imag / (2 * math.pi * TONE) * 1e9,
                inductor_q_8g=impedance.imag / impedance.real,
                inductor_end_ff=return_loss.shunt_capacitance(end, TONE) * 1e15)


def sweep(folder, inductor, label):
    """Every code pair: {(emphasis, termination): figures}."""
    return {(emphasis, termination): run_case(folder, emphasis, termination, inductor, label)
            for emphasis in EMPHASIS_CODES for termination in TERMINATION_CODES}


def report(label, cases):
    for (emphasis, termination), found in cases.items():
        extra = "".join(f", {key} {found[key]:.2f}" for key in ("behind_ff", "driver_real_ms") if key in found)
        print(f"{label}: emphasis {emphasis}, termination {termination}: {found['loss_db']:.2f} dB "
              f"at {found['at_hz'] / 1e9:.2f} GHz, {found['low_ohm']:.1f} ohm at 100 MHz{extra}", file=sys.stderr)


def worst(cases):
    return min(found["loss_db"] for found in cases.values())


def at_code(cases, termination):
    return {key: found for key, found in cases.items() if key[1] == termination}


def calibrated_code(cases):
    """The termination code nearest 100 ohm across the pads at 100 MHz, the one calibration would pick."""
    return min(TERMINATION_CODES, key=lambda termination: max(
        abs(found["low_ohm"] - 2 * SIDE_OHM) for found in at_code(cases, termination).values()))


def nominal_figures(with_inductor, without, calibrated):
    figures = {"return_loss_db_all_codes": worst(with_inductor)}
    if without is not None:
        figures["return_loss_db_no_inductor"] = worst(without)
    for termination in TERMINATION_CODES:
        figures[f"return_loss_db_term{termination}"] = worst(at_code(with_inductor, termination))
    figures["termination_code_calibrated"] = calibrated
    figures["return_loss_db_calibrated"] = worst(at_code(with_inductor, calibrated))

    everywhere, there = with_inductor.values(), at_code(with_inductor, calibrated).values()
    figures["behind_ff"] = max(found["behind_ff"] for found in everywhere)
    figures["behind_ff_calibrated"] = max(found["behind_ff"] for found in there)
    figures["driver_real_ms"] = min(found["driver_real_ms"] for found in everywhere)
    figures["driver_real_ms_calibrated"] = min(found["driver_real_ms"] for found in there)
    return figures


def spread_figures(folder, nominal, calibrated, points):
    figures, everywhere, there = {}, [], []
    for label, change in ((label, SPREAD[label]) for label in points):
        inductor = {**nominal, **change}
        cases = sweep(folder, inductor, label)
        report(label, cases)
        figures[f"return_loss_db_{label}"] = worst(cases)
        everywhere.append(worst(cases))
        there.append(worst(at_code(cases, calibrated)))
        if "q" in change:
            figures[f"inductor_q_8g_{label}"] = inductor_figures(folder, inductor, label)["inductor_q_8g"]
    figures["return_loss_db_spread"] = min(everywhere)
    figures["return_loss_db_spread_calibrated"] = min(there)
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--inductance", type=float, choices=sorted(GEOMETRY), default=0.7,
                        help="spiral geometry by its inductance in nH")
    parser.add_argument("--spread", nargs="*", choices=sorted(SPREAD), default=None,
                        help="also run the inductor's spread: every point, or those named")
    parser.add_argument("--no-short", action="store_true", help="leave out the run with the inductor shorted")
    arguments = parser.parse_args()
    folder = spice.run_folder(NAME)
    nominal = dict(GEOMETRY[arguments.inductance])

    with_inductor = sweep(folder, nominal, "nominal")
    report("with inductor", with_inductor)
    without = None
    if not arguments.no_short:
        without = sweep(folder, None, "short")
        report("without inductor", without)
    calibrated = calibrated_code(with_inductor)
    figures = nominal_figures(with_inductor, without, calibrated)
    figures.update(inductor_figures(folder, nominal, "nominal"))
    if arguments.spread is not None:
        points = arguments.spread or list(SPREAD)
        figures.update(spread_figures(folder, nominal, calibrated, points))

    # The row takes the code that calibration would pick at this corner, both emphasis codes and,
    # with the spread run, the worst point of the inductor's spread. The other codes leave the pads
    # far from 100 ohm at this corner, and their figures are printed beside it.
    figures["return_loss_db"] = min(figures["return_loss_db_calibrated"],
                                    figures.get("return_loss_db_spread_calibrated", math.inf))

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    figures["cpu_s"] = sum(item.ru_utime + item.ru_stime for item in usage)
    for name, value in figures.items():
        if not math.isfinite(value):
            raise return_loss.ReturnLossError(f"figure {name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, return_loss.ReturnLossError, OSError) as failure:
        print(f"{NAME} failed: {failure}", file=sys.stderr)
        sys.exit(1)
