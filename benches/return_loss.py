#!/usr/bin/env python3
"""Differential return loss at the pads over the pad inductor's spread, and with it shorted."""

import argparse
import math
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
from wachtel import return_loss, spice  # noqa: E402

NAME = "return_loss"
EMPHASIS_CODES = blocks.RETURN_LOSS_EMPHASIS
TERMINATION_CODES = blocks.RETURN_LOSS_TERMINATION
TONE = blocks.TONE
SIDE_OHM = blocks.SIDE_OHM

# Spiral for each inductance, 2 turns at 2.1 um. Each is as wide as it must be for 0.89 ohm at
# 105 C, so a larger one also brings more capacitance.
GEOMETRY = {0.7: dict(dout="153u", width="15u"), 0.85: dict(dout="183u", width="18u"),
            1.0: dict(dout="210u", width="20u")}
SPREAD = blocks.SPREAD


def run_case(folder, emphasis, termination, inductor, label):
    """Figures of one code pair from the blocks bench's return-loss deck; inductor None shorts it."""
    return blocks.return_loss_case(folder, emphasis, termination, inductor, f"{label}_e{emphasis}_t{termination}")


def inductor_figures(folder, inductor, label):
    """DC resistance, and series R, L and Q and the end capacitance at 8 GHz, at this corner's temperature."""
    _, printed, waves = blocks.run(folder, "inductor.sp", blocks.deck("inductor.sp", inductor), f"{label}_inductor")
    (ohm_dc,) = spice.need(printed, "inductor_ohm_dc")
    voltage, source, series = return_loss.take(waves["inductor_ac.raw"], "v(ia)", "i(vdrive)", "i(vshort)")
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
    nominal = {**blocks.NOMINAL_INDUCTOR, **GEOMETRY[arguments.inductance]}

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
    except (spice.SimulationError, blocks.BlocksError, return_loss.ReturnLossError, OSError) as failure:
        print(f"{NAME} failed: {failure}", file=sys.stderr)
        sys.exit(1)
