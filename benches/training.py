#!/usr/bin/env python3
"""Training: the logic's background loop against the model over -40 to 105 C with both rails falling 5 %."""

import argparse
import json
import math
import os
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import numpy as np  # noqa: E402

import calibrate  # noqa: E402
import link as link_bench  # noqa: E402
import logic  # noqa: E402
from model import calibration as cal  # noqa: E402
from model import link as link_model  # noqa: E402
from wachtel import bits as bit_compare  # noqa: E402
from wachtel import channel, farend, prbs, spice, training  # noqa: E402

NAME = "training"
EMPHASIS = 7
THRESHOLD = 30
# Verilator runs the RTL about three times as fast as Icarus here, and gave the same records.
SIMULATOR = "verilator"
TEMPS = cal.TEMPERATURES

# The loop moves a live code at most once in 16 decision pairs of 128 ns.
PAIR_NS = 128
LOOP_STEP_PAIRS = 16
LOOP_STEP_US = LOOP_STEP_PAIRS * PAIR_NS / 1000
SLOWER = 10

# Codes along the ramp for its plan, every 2.5 C, and the span over which a slope is averaged.
PLAN_STEP_C = 2.5
SLOPE_WINDOW_C = 10.0
# Ten loop steps at the ramp's end point, so that the loop shows where it settles there.
DWELL_PAIRS = 10 * LOOP_STEP_PAIRS

# The comparator's 3-sigma offset (8 mismatch samples at tt, replica bench, schematic). The first
# pass keeps the offset that the comparator deck gives at the corner.
THREE_SIGMA_V = 13.1e-3
OFFSETS_V = (None, THREE_SIGMA_V, -THREE_SIGMA_V)

CHANNEL_OHM = channel.LADDER.side_resistance()

# Bits through the link model: a window at every loop step of every pass, PRBS7 from a fixed state
# running on from window to window. Each window starts from rest, so its first bits settle the
# channel and are sent but not compared.
TOTAL_BITS = 1_000_000
PRBS_STATE = 0x7F
SETTLE_BITS = link_model.COMPARE_AFTER


class TrainingBenchError(RuntimeError):
    """A part of the training run gave no usable result."""


# the ramp

def ramp_place(fraction, vcc):
    """(temp, vcc) at a fraction of the ramp: -40 C at the corner's vcc to 105 C at 5 % below."""
    low = vcc * (1 - cal.DROOP)
    return TEMPS[0] + fraction * (TEMPS[1] - TEMPS[0]), vcc + fraction * (low - vcc)


def ramp_points(vcc):
    """Where the model's decks run: the ramp's two ends and its middle."""
    return [tuple(round(value, 6) for value in ramp_place(fraction, vcc)) for fraction in (0.0, 0.5, 1.0)]


def plan_ramp(model, vcc):
    """Codes that ideal trackers take along the ramp, and a ramp ten times slower than the loop
    can follow at the steepest part of either code."""
    count = int(round((TEMPS[1] - TEMPS[0]) / PLAN_STEP_C)) + 1
    temps, term_codes, mod_codes = [], [], []
    for fraction in np.linspace(0, 1, count):
        temp, supply = ramp_place(fraction, vcc)
        term, mod = model.at(temp, supply).expected_codes(EMPHASIS, THRESHOLD)
        if term is None or mod is None:
            raise TrainingBenchError(f"ideal trackers find no code at {temp:g} C, {supply:.4g} V")
        temps.append(temp)
        term_codes.append(term)
        mod_codes.append(mod)
    slopes = {"term": training.steepest_slope(temps, term_codes, SLOPE_WINDOW_C),
              "mod": training.steepest_slope(temps, mod_codes, SLOPE_WINDOW_C)}
    # With no code change at all the ramp still takes one code's worth of the whole span.
    steepest = max(*slopes.values(), 1 / (TEMPS[1] - TEMPS[0]))
    tracking_c_per_us = 1 / (LOOP_STEP_US * steepest)
    ramp_c_per_us = tracking_c_per_us / SLOWER
    pairs = math.ceil((TEMPS[1] - TEMPS[0]) / ramp_c_per_us * 1000 / PAIR_NS)
    ramp_c_per_us = (TEMPS[1] - TEMPS[0]) / (pairs * PAIR_NS / 1000)
    return {"temps": temps, "term_codes": term_codes, "mod_codes": mod_codes, "slopes": slopes,
            "tracking_c_per_us": tracking_c_per_us, "ramp_c_per_us": ramp_c_per_us, "ramp_pairs": pairs}


def model_file(model, path):
    points = [{"temp": temp, "vcc": supply,
               "values": {name: np.asarray(value).tolist() for name, value in parameters.values.items()}}
              for (temp, supply), parameters in model.points.items()]
    Path(path).write_text(json.dumps({"blend": model.blend, "corner": model.corner, "points": points}) + "\n")


def run_ramp(folder, model, plan, vcc):
    """The RTL in Verilator through bring-up and the ramp, once for each comparator offset."""
    model_path = folder / "model.json"
    model_file(model, model_path)
    low = vcc * (1 - cal.DROOP)
    setup = {"model": str(model_path), "temps": list(TEMPS), "supplies": [vcc, low],
             "offsets_v": list(OFFSETS_V), "ramp_pairs": plan["ramp_pairs"], "dwell_pairs": DWELL_PAIRS,
             "registers": {"emphasis": EMPHASIS, "threshold": THRESHOLD}}
    plan_path = folder / "ramp_plan.json"
    plan_path.write_text(json.dumps(setup) + "\n")
    result = folder / "ramp_result.json"
    result.unlink(missing_ok=True)
    environment = {"TRAINING_PLAN": str(plan_path), "TRAINING_RESULT": str(result)}
    outcome = logic.case_results(logic.run_cocotb(folder / "rtl", "training_run", environment,
                                                  simulator=SIMULATOR), ["ramp"])
    if not outcome["ramp"] or not result.is_file():
        raise TrainingBenchError(f"the ramp did not finish (see {folder / 'rtl' / 'training_run.log'})")
    passes = json.loads(result.read_text())["passes"]
    if len(passes) != len(OFFSETS_V) or any(not run["records"] for run in passes):
        raise TrainingBenchError("the ramp returned fewer passes or records than it ran")
    return passes


# the pads along the ramp

def pad_swing(model, temp, vcc, term_code, mod_code, emphasis, data_en=1):
    """(with the channel, into the reference load): the pads' swing from the model's pad path at the
    live codes, 0 while data is disabled.

    The pad path is fitted with the channel attached, and the target is defined into the 100 ohm
    reference load, so the second figure takes the channel's DC resistance back out.
    """
    if not data_en:
        return 0.0, 0.0
    swing, side_ohm = model.pad_figures(temp, vcc, emphasis, term_code, mod_code)
    return swing, swing * training.reference_scale(side_ohm, CHANNEL_OHM)


def swing_along(model, records, codes=None):
    """(indices, swings into the reference load, swings with the channel) at the loop steps and on
    both sides of every code change; codes holds the codes fixed."""
    keys = [(record["term_code"], record["mod_code"], record["emph_code"], record["data_en"]) for record in records]
    indices = training.sample_indices(keys, LOOP_STEP_PAIRS)
    reference, attached = [], []
    for index in indices:
        record = records[index]
        term, mod, emphasis, data_en = codes or keys[index]
        with_channel, into_reference = pad_swing(model, record["temp"], record["vcc"], term, mod, emphasis, data_en)
        attached.append(with_channel)
        reference.append(into_reference)
    return indices, reference, attached


def frozen(folder, model, codes, vcc):
    """The pads' swing into the reference load at held codes at the ramp's ends, from the model and
    from the output stage's DC deck."""
    term, mod, emphasis, _ = codes
    ends = [ramp_place(fraction, vcc) for fraction in (0.0, 1.0)]
    from_model = [pad_swing(model, temp, supply, term, mod, emphasis)[1] for temp, supply in ends]
    from_decks = []
    for temp, supply in ends:
        run = calibrate.pad_run(folder, calibrate.header_for(temp, supply), f"frozen_t{temp:g}_v{supply:g}",
                                emphasis, term, mod, load="stage_ref.sp")
        from_decks.append(run.swing_mvppd())
    return from_model, from_decks


# bits through the link model

def link_fit_point(folder, model, corner, emphasis):
    """The codes at which the Link is fitted, those of ideal trackers where the ramp passes the corner's
    temperature, and the pads' swing with the channel at those codes in the output stage's DC deck at
    the corner's own temperature and vcc, where the Link's step decks run."""
    temp, supply = ramp_place((corner["temp"] - TEMPS[0]) / (TEMPS[1] - TEMPS[0]), corner["vcc"])
    term, mod = model.at(temp, supply).expected_codes(emphasis, THRESHOLD)
    if term is None or mod is None:
        raise TrainingBenchError(f"ideal trackers find no code at {temp:g} C")
    run = calibrate.pad_run(folder, calibrate.header_for(corner["temp"], corner["vcc"]), "link_fit_swing", emphasis,
                            term, mod)
    return term, mod, run.swing_mvppd()


def link_windows(passes, model):
    """(emphasis, pads' swing with the channel, data_en) at every loop step of every pass."""
    steps = []
    for run in passes:
        for record in run["records"][::LOOP_STEP_PAIRS]:
            swing, _ = pad_swing(model, record["temp"], record["vcc"], record["term_code"], record["mod_code"],
                                 record["emph_code"], record["data_en"])
            steps.append((record["emph_code"], swing, record["data_en"]))
    return steps


def window_streams(windows):
    """(bits compared in each window, each window's bits): the PRBS7 runs on from window to window, and
    each window carries a period past its sent bits for the lag search, which are never simulated."""
    count = training.window_bits(TOTAL_BITS, windows, 2 * prbs.PERIOD)
    sent_length = SETTLE_BITS + count
    period = prbs.prbs7(prbs.PERIOD, PRBS_STATE)
    return count, [period[np.arange(start, start + sent_length + prbs.PERIOD) % prbs.PERIOD]
                   for start in range(0, windows * sent_length, sent_length)]


def link_errors(link, steps, fit_swing):
    """(errors, bits): each loop step's window through the link at the swing there, compared with the
    bits sent. A window with data disabled loses every bit."""
    count, streams = window_streams(len(steps))
    sent_length = SETTLE_BITS + count
    errors = compared = 0
    for (emphasis, swing, data_en), stream in zip(steps, streams):
        if not data_en:
            errors += count
            compared += count
            continue
        time, volts = link.far_end(stream[:sent_length], emphasis, swing / fit_swing)
        found = farend.analyse(time, volts, stream, link_model.UI, SETTLE_BITS * link_model.UI, count)
        errors += found.errors
        compared += found.bits
    return errors, compared


def remember_windows(link, steps):
    """Has the link work out each distinct window's far end once, since the PRBS7 repeats every 127
    windows and the far end only scales with the swing."""
    count, streams = window_streams(len(steps))
    for emphasis in sorted({emphasis for emphasis, _, data_en in steps if data_en}):
        link.remember([stream[:SETTLE_BITS + count] for (code, _, data_en), stream in zip(steps, streams)
                       if data_en and code == emphasis], emphasis)


class Stages:
    """Each stage's CPU, this process and its children apart, printed as it ends."""

    def __init__(self):
        self.last = spice.cpu_seconds()

    def done(self, name):
        now = spice.cpu_seconds()
        print(f"{name}: {now[0] - self.last[0]:.1f} CPU s here, {now[1] - self.last[1]:.1f} in runs",
              file=sys.stderr)
        self.last = now


def plot(path, corner, passes, swings, held, target):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    figure, (codes_axis, swing_axis) = plt.subplots(2, 1, sharex=True, figsize=(6, 5), dpi=90)
    for run, (indices, values) in zip(passes, swings):
        label = "comparator deck's offset" if run["offset_v"] is None else f"{run['offset_v'] * 1e3:+.1f} mV"
        records = run["records"]
        temps = [record["temp"] for record in records]
        codes_axis.step(temps, [record["term_code"] for record in records], where="post", label=f"term, {label}")
        codes_axis.step(temps, [record["mod_code"] for record in records], where="post", label=f"mod, {label}")
        swing_axis.plot([records[index]["temp"] for index in indices], values, label=label)
    records = passes[0]["records"]
    swing_axis.plot([records[index]["temp"] for index in held[0]], held[1], color="grey", label="loop frozen")
    swing_axis.axhline(target, color="black", linewidth=0.8)
    for bound in (0.95, 1.05):
        swing_axis.axhline(target * bound, color="grey", linestyle="--", linewidth=0.8)
    codes_axis.set_ylabel("live code")
    codes_axis.legend(fontsize=6, ncol=2)
    swing_axis.set_ylabel("pads' swing into 100 ohm (mVppd)")
    swing_axis.set_xlabel("temperature (C), vcc falling 5 % along the ramp")
    swing_axis.legend(fontsize=6)
    codes_axis.set_title(f"training at {corner}, model")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main():
    global EMPHASIS, SIMULATOR
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", help="the training trace's PNG (default: in the run folder)")
    parser.add_argument("--emphasis", type=int, choices=(0, 7), help="emphasis code, outside sign-off (default 7, "
                        "the register's reset value)")
    parser.add_argument("--simulator", choices=sorted(logic.SIMULATORS), help="the RTL's simulator, outside "
                        f"sign-off (default {SIMULATOR})")
    arguments = parser.parse_args()
    for option in ("emphasis", "simulator"):
        if getattr(arguments, option) is not None and "SIGNOFF_HEADER" in os.environ:
            raise TrainingBenchError(f"--{option.replace('_', '-')} is for runs outside sign-off")
    if arguments.emphasis is not None:
        EMPHASIS = arguments.emphasis
    if arguments.simulator is not None:
        SIMULATOR = arguments.simulator
    corner = spice.corner()
    vcc = corner["vcc"]
    folder = spice.run_folder(NAME if arguments.emphasis is None else f"{NAME}_e{EMPHASIS}")

    stages = Stages()

    # model along the ramp, from the DC decks at its ends and middle
    fitted, comparators = calibrate.fit_points(folder / "calibrate", calibrate.header_for, ramp_points(vcc))
    model = cal.LineModel(corner["name"], fitted)
    for (temp, supply), comparator in sorted(comparators.items()):
        print(f"comparator at {temp:g} C {supply:g} V: offset {comparator['term'] * 1e3:+.3f} mV", file=sys.stderr)
    stages.done(f"fit at {len(fitted)} points of the ramp")

    plan = plan_ramp(model, vcc)
    print(f"ramp: {plan['ramp_c_per_us']:.4g} C/us and {100 * cal.DROOP / (plan['ramp_pairs'] * PAIR_NS / 1000):.4g} "
          f"% of vcc a us over {plan['ramp_pairs'] * PAIR_NS / 1000:.0f} us; loop's fastest tracking "
          f"{plan['tracking_c_per_us']:.4g} C/us (a code in {LOOP_STEP_US:.3f} us at {plan['slopes']['term']:.3f} "
          f"termination and {plan['slopes']['mod']:.3f} DAC codes a degree)", file=sys.stderr)

    passes = run_ramp(folder, model, plan, vcc)
    stages.done("ramp plan and RTL passes")
    target = cal.target_mvppd(THRESHOLD)
    swings, worst, faults = [], [], 0
    for run in passes:
        if run["late_changes"]:
            raise TrainingBenchError("a trial code or cmp_swap changed while cmp_clk was high")
        indices, reference, attached = swing_along(model, run["records"])
        swings.append((indices, reference))
        deviation, where = training.worst_deviation(reference, target)
        worst.append(deviation)
        record = run["records"][indices[where]]
        faults += any(item["term_fault"] or item["swing_fault"] for item in run["records"])
        label = "deck's offset" if run["offset_v"] is None else f"offset {run['offset_v'] * 1e3:+.1f} mV"
        found, last = run["bringup"], run["records"][-1]
        print(f"{label}: bring-up term {found['term_code']} mod {found['mod_code']} after {run['bringup_decisions']} "
              f"decisions; worst swing {reference[where]:.1f} mVppd into 100 ohm ({deviation:.2f} % from "
              f"{target:.0f}; {attached[where]:.1f} with the channel) at {record['temp']:.1f} C, {record['vcc']:.4g} V, "
              f"term {record['term_code']} mod {record['mod_code']}; swing {min(reference):.1f} to "
              f"{max(reference):.1f} mVppd; end codes term {last['term_code']} mod {last['mod_code']}", file=sys.stderr)

    # the loop frozen at the first pass's bring-up codes
    first = passes[0]["bringup"]
    held = (first["term_code"], first["mod_code"], first["emph_code"], first["data_en"])
    held_indices, held_swings, _ = swing_along(model, passes[0]["records"], codes=held)
    from_model, from_decks = frozen(folder, model, held, vcc)
    gap = training.frozen_gap_pct(from_model, from_decks)
    print(f"loop frozen at term {held[0]} mod {held[1]}, into 100 ohm: model {from_model[0]:.1f} to "
          f"{from_model[1]:.1f} mVppd ({training.drift_pct(*from_model):+.2f} %), DC decks {from_decks[0]:.1f} to "
          f"{from_decks[1]:.1f} mVppd ({training.drift_pct(*from_decks):+.2f} %), gap {gap:+.2f} points; the model "
          f"sits {100 * (from_model[0] / from_decks[0] - 1):+.2f} % and {100 * (from_model[1] / from_decks[1] - 1):+.2f} "
          f"% from the decks at the ends", file=sys.stderr)
    stages.done("swing along the ramp and frozen decks")

    # bits through the link model at each loop step's swing
    term, mod, fit_swing = link_fit_point(folder, model, corner, EMPHASIS)
    link = link_bench.fit(folder / "link", term, mod)
    stages.done("link fit")
    steps = link_windows(passes, model)
    remember_windows(link, steps)
    errors, bits = link_errors(link, steps, fit_swing)
    stages.done("link windows")
    scales = [swing / fit_swing for _, swing, data_en in steps if data_en]
    print(f"link fitted at {corner['temp']:g} C, term {term} mod {mod} ({fit_swing:.1f} mVppd with the channel "
          f"in the DC deck): "
          f"{len(steps)} windows, swing scale {min(scales):.3f} to {max(scales):.3f}, {errors} errors in {bits} bits "
          f"(model, no noise or random jitter)", file=sys.stderr)

    plot(Path(arguments.plot) if arguments.plot else folder / f"training_{corner['name']}.png", corner["name"],
         passes, swings, (held_indices, held_swings), target)
    figures = {"swing_dev_pct": max(worst), "errors": errors, "bits": bits, "frozen_gap_pct": abs(gap),
               "frozen_swing_dev_pct": training.worst_deviation(held_swings, target)[0],
               "ramp_c_per_us": plan["ramp_c_per_us"], "tracking_c_per_us": plan["tracking_c_per_us"],
               "loop_faults": faults}
    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (TrainingBenchError, training.TrainingError, calibrate.CalibrateError, logic.LogicError,
            link_bench.LinkBenchError, link_model.LinkError, bit_compare.AlignmentError, cal.CalibrationError,
            spice.SimulationError, KeyError, ValueError, OSError) as failure:
        print(f"{NAME} failed: {failure}", file=sys.stderr)
        sys.exit(1)
