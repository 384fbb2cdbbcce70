#!/usr/bin/env python3
"""Link model at one corner: output stage and final mux decks, the fit, its check against the decks,
the far-end eye and the emphasis sweep."""

import argparse
import math
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import numpy as np  # noqa: E402

import blocks  # noqa: E402
import calibrate  # noqa: E402
import channel as channel_bench  # noqa: E402
import final_mux_deck as fm  # noqa: E402
from model import calibration as cal  # noqa: E402
from model import link as model  # noqa: E402
from wachtel import bits as bit_compare  # noqa: E402
from wachtel import channel, eye, prbs, spice, ui_width  # noqa: E402

NAME = "link"
STEP_DECK = ROOT / "benches/link/step.sp"
CELLS = [*blocks.CELLS, "clock_buffer", "final_mux"]
NOMINAL_INDUCTOR = dict(lscale=1, cscale=1, q=0, dout="153u", width="15u")
FIT_CODES = (0, 7)

# final mux duty: A carries ones and B zeros, so the output is 1010 at 16 Gb/s
DUTY_BITS = 16
DUTY_LAUNCH = 80e-12

# Settled far-end levels of the step deck: its runs of ones and zeros 34 UI later, the channel's delay
FAR_HIGH = (50, 54)
FAR_LOW = (66, 70)

# The lane's PRBS7: 31 frames of 16 bits from the generator's all-ones state, 256 compared.
LANE_BITS = 16 * 31

# Stated assumptions of the bathtub: the model's far end carries the ISI and the final mux's duty
# error, and a transient has no random jitter, so the bathtub adds it as a Gaussian.
RANDOM_JITTER = 0.5e-12
TARGET_RATE = 1e-12
BATHTUB_IMAGE = ROOT / "doc/img/link_bathtub_{corner}.png"


class LinkBenchError(RuntimeError):
    """A deck gave no usable waveform for the fit."""


@dataclass(frozen=True)
class Check:
    """The model against the decks it was fitted from, at emphasis codes 0 and 7."""

    network_rms_mv: float
    pad_err_pct: float
    isolated_err_pct: float
    pulse_1010_err_pct: float
    far_err_pct: float
    far_from_current_err_pct: float


def header():
    return blocks.corner_header()


def step_run(folder, emphasis, term_code, mod_code):
    """The step deck's waveforms on the model's grid: (grid, stage current, pad, far end)."""
    values = dict(emph_code=emphasis, term_code=term_code, mod_code=mod_code, **NOMINAL_INDUCTOR)
    text = "\n".join(blocks.filled(STEP_DECK, blocks.CELLS, header(), values)) + "\n"
    _, _, waves = blocks.run(folder, STEP_DECK.name, text, f"step_e{emphasis}")
    return step_waves(waves["step.raw"])


def step_waves(waves):
    for key in ("time", "i(vdrvp)", "i(vdrvn)", "v(padp)", "v(padn)", "v(rxp)", "v(rxn)"):
        if key not in waves:
            raise LinkBenchError(f"the step deck saved no {key}")
    time = waves["time"].real
    if time[-1] < 100 * model.UI:
        raise LinkBenchError(f"the step deck stops at {time[-1] * 1e12:.0f} ps")
    # ngspice's source current flows from stp into the driver, so the current into the stage node is its negative
    grid, current = model.on_grid(time, -(waves["i(vdrvp)"] - waves["i(vdrvn)"]).real)
    _, pad = model.on_grid(time, (waves["v(padp)"] - waves["v(padn)"]).real)
    _, far = model.on_grid(time, (waves["v(rxp)"] - waves["v(rxn)"]).real)
    return grid, current, pad, far


def pad_farad(folder):
    return blocks.pad_figures(folder)["pad_ff"] * 1e-15


def duty_error(folder):
    """The final mux's output duty error on 1010 (A slots longer when positive), s."""
    launch = fm.FIRST_EDGE + 4 * fm.PERIOD + DUTY_LAUNCH
    stop = launch + (DUTY_BITS + 2) * fm.PERIOD
    text = fm.deck("link: final mux duty on 1010", [1] * DUTY_BITS, [0] * DUTY_BITS, launch, stop, "duty.raw",
                   "v(yp) v(yn)")
    spice.run(text, folder, "duty")
    waves = spice.read_raw(Path(folder) / "duty.raw")
    for key in ("time", "v(yp)", "v(yn)"):
        if key not in waves:
            raise LinkBenchError(f"the duty deck saved no {key}")
    return ui_width.duty_error(waves["time"], waves["v(yp)"] - waves["v(yn)"], fm.PERIOD,
                               start=launch + 2 * fm.PERIOD)


def fit(folder, term_code, mod_code):
    """The Link at this corner and codes, from the output stage, pad and final mux decks."""
    return fit_and_check(folder, term_code, mod_code)[0]


def fit_and_check(folder, term_code, mod_code):
    folder = Path(folder) / NAME
    folder.mkdir(parents=True, exist_ok=True)
    runs = {code: step_run(folder, code, term_code, mod_code) for code in FIT_CODES}
    grid = runs[0][0]
    if any(run[0].shape != grid.shape for run in runs.values()):
        raise LinkBenchError("the step decks stop at different times")
    corner = spice.corner()
    inductor = model.Inductor(temp=corner["temp"])
    network, rms = model.fit_network(grid, runs[0][1], runs[0][2], pad_farad(folder), inductor)
    transmitter = model.fit_transmitter(grid, runs[0][1], runs[7][1], duty_error(folder))
    link = model.Link(transmitter, network, corner["name"])
    return link, check(link, runs, rms)


def check(link, runs, network_rms):
    """Pad and far end of the model against the decks at both codes, on the pattern's check section."""
    found = {"pad": [], "isolated": [], "alternating": [], "far": [], "far_current": []}
    for code, (grid, current, pad, far) in runs.items():
        modelled = link.transmitter.current(grid, model.STEP_BITS, code)
        pad_model = model.respond(modelled, link.network.stage_to_pad)
        far_model = model.respond(modelled, link.network.stage_to_far)
        far_current = model.respond(current, link.network.stage_to_far)
        swing = model.level(grid, pad, 16, 20) - model.level(grid, pad, 32, 36)
        far_swing = model.level(grid, far, *FAR_HIGH) - model.level(grid, far, *FAR_LOW)
        section = (model.FIT_END, len(model.STEP_BITS))
        found["pad"].append(model.deviation_pct(grid, pad_model, pad, section, swing))
        found["isolated"] += [model.peak_error_pct(grid, pad_model, pad, window) for window in model.ISOLATED]
        found["alternating"].append(model.amplitude_error_pct(grid, pad_model, pad, model.ALTERNATING))
        far_window = (model.FIT_END + 38, grid[-1] / model.UI)
        found["far"].append(model.deviation_pct(grid, far_model, far, far_window, far_swing))
        found["far_current"].append(model.deviation_pct(grid, far_current, far, (0, grid[-1] / model.UI), far_swing))
    return Check(network_rms * 1e3, *(max(found[key]) for key in found))


def channel_check(folder):
    """The model's channel pulse between 100 ohm ports against the FFT of the ladder deck's AC sweep, in %."""
    freq, swept = channel_bench.sweep(folder)
    _, reference = channel.pulse_response(freq, swept)
    time, pulse = channel.pulse_response(freq, channel.LADDER.s21(freq, lumped=True))
    return channel.pulse_error_pct(time, pulse, time, reference)


def bathtub(link, bits, emphasis, jitter=RANDOM_JITTER):
    """(phases in UI, estimated error rate) across the far-end eye at its best height."""
    found = link.eye(bits, emphasis)
    time, volts = link.far_end(bits, emphasis)
    phases = np.linspace(-0.5, 0.5, 201)
    rate = model.bathtub(time, volts, found.start + found.eye.phase * model.UI, found.bits, phases, jitter)
    return phases, rate


def plot_bathtub(path, phases, rate, title):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, axes = plt.subplots(figsize=(4.0, 3.0), dpi=100)
    axes.semilogy(phases, np.maximum(rate, 1e-30), color="tab:blue")
    axes.axhline(TARGET_RATE, color="grey", linewidth=0.5)
    axes.set_ylim(1e-18, 1)
    axes.set_xlabel("sampling phase (UI)")
    axes.set_ylabel("estimated error rate")
    axes.set_title(title, fontsize=8)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def lane_point(folder, found, bits):
    """The emphasis code and live codes for the lane, and the Link and its eye there.

    found is calibrate.codes()'s result. The Link is fitted at the logic's codes for emphasis
    code 7 and swept over the eight codes. The logic then brings the slice up at the best code on
    the same calibration point, and where that moves the termination or modulation code the Link
    is fitted again, so that the model's eye is taken at the lane's own codes.
    """
    first = found[7]
    link = fit(folder, first["term_code"], first["mod_code"])
    best, _ = link.best_emphasis(bits)
    codes = found[best] if best in found else calibrate.bring_up(found["path"], Path(found["path"]).parent, best)
    if codes["term_fault"] or codes["swing_fault"] or not codes["data_en"]:
        raise LinkBenchError(f"bring-up at emphasis code {best} ended with faults term {codes['term_fault']}, swing "
                             f"{codes['swing_fault']} and data_en {codes['data_en']}")
    term_code, mod_code = codes["term_code"], codes["mod_code"]
    if (term_code, mod_code) != (first["term_code"], first["mod_code"]):
        link = fit(Path(folder) / f"e{best}", term_code, mod_code)
    return dict(emphasis=best, term_code=term_code, mod_code=mod_code, link=link, eye=link.eye(bits, best))


def agreement_pct(modelled, lane):
    """100 |model - lane| / lane, for the far-end eye's height or width."""
    if not (math.isfinite(modelled) and math.isfinite(lane)) or lane <= 0:
        raise LinkBenchError(f"an agreement needs a finite model figure and an open lane eye, not {modelled} and {lane}")
    return 100 * abs(modelled - lane) / lane


def own_codes(folder):
    """Termination and modulation codes that the logic finds on the replica decks at the corner's own point."""
    corner = spice.corner()
    found = calibrate.codes(folder, calibrate.header_for, corner["temp"], corner["vcc"], sample=True, pads=False)
    codes = found[7]
    if codes["term_fault"] or codes["swing_fault"] or not codes["data_en"]:
        raise LinkBenchError(f"bring-up ended with faults term {codes['term_fault']}, swing {codes['swing_fault']} "
                             f"and data_en {codes['data_en']}")
    return codes["term_code"], codes["mod_code"]


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--term", type=int, help="termination code, outside sign-off (default: the logic's)")
    parser.add_argument("--mod", type=int, help="modulation code, outside sign-off (default: the logic's)")
    parser.add_argument("--bathtub", action="store_true", help=f"write {BATHTUB_IMAGE.name}")
    arguments = parser.parse_args()
    folder = spice.run_folder(NAME)
    corner = spice.corner()
    if (arguments.term is None) != (arguments.mod is None):
        raise LinkBenchError("give both --term and --mod, or neither")
    if arguments.term is None:
        term_code, mod_code = own_codes(folder)
    else:
        term_code, mod_code = arguments.term, arguments.mod

    link, found = fit_and_check(folder, term_code, mod_code)
    channel_err = channel_check(folder)
    transmitter = link.transmitter
    print(f"link at {corner['name']}: termination {link.network.termination_ohm:.1f} ohm, stage node "
          f"{link.network.stage_farad * 1e15:.0f} fF, pad {link.network.pad_farad * 1e15:.0f} fF; slices "
          f"{transmitter.slice_amps * 1e3:.2f} mA each, reversal {transmitter.reversal * 1e12:.1f} ps, sharpness "
          f"{transmitter.sharpness:.2f}, base delay {transmitter.base_delay * 1e12:.1f} ps and edge "
          f"{transmitter.base_edge * 1e12:.1f} ps; final mux duty error {transmitter.duty_error * 1e12:.3f} ps",
          file=sys.stderr)

    sent = prbs.prbs7(LANE_BITS)
    best, eyes = link.best_emphasis(sent)
    for code, result in eyes.items():
        print(f"emphasis {code}: {result.eye.height * 1e3:.1f} mV, {result.eye.width:.3f} UI, {result.errors} errors "
              f"(model)", file=sys.stderr)
    figures = {"link.termination_code": term_code, "link.modulation_code": mod_code,
               "link.network_rms_mv": found.network_rms_mv, "link.pad_err_pct": found.pad_err_pct,
               "link.isolated_err_pct": found.isolated_err_pct, "link.pulse_1010_err_pct": found.pulse_1010_err_pct,
               "link.far_err_pct": found.far_err_pct, "link.far_from_current_err_pct": found.far_from_current_err_pct,
               "link.channel_pulse_err_pct": channel_err, "link.duty_error_ps": transmitter.duty_error * 1e12,
               "link.reversal_ui": transmitter.reversal / model.UI, "link.best_emphasis": best,
               "link.eye_height_mv": eyes[best].eye.height * 1e3, "link.eye_width_ui": eyes[best].eye.width,
               "link.errors": eyes[best].errors, "link.bits": eyes[best].bits}
    phases, rate = bathtub(link, sent, best)
    figures["link.width_estimate_ui"] = model.bathtub_width(phases, rate, TARGET_RATE)
    if arguments.bathtub:
        path = Path(str(BATHTUB_IMAGE).format(corner=corner["name"]))
        plot_bathtub(path, phases, rate, f"{corner['name']}, emphasis {best}, model, RJ "
                                         f"{RANDOM_JITTER * 1e12:.1f} ps rms (estimate)")
    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (LinkBenchError, model.LinkError, calibrate.CalibrateError, cal.CalibrationError, spice.SimulationError,
            bit_compare.AlignmentError, ui_width.MeasurementError, blocks.BlocksError, ValueError, OSError) as failure:
        print(f"{NAME} failed: {failure}", file=sys.stderr)
        sys.exit(1)
