#!/usr/bin/env python3
"""Calibration at one corner: replica, comparator and pad decks, the model, and the codes that the logic finds on it."""

import argparse
import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DECKS = ROOT / "benches" / "blocks"
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import numpy as np  # noqa: E402

from model import calibration as cal  # noqa: E402
from wachtel import spice  # noqa: E402

NAME = "calibrate"

EMPHASIS_CODES = (0, 7)
THRESHOLD = 30

# The pads' DAC is fitted from two codes at emphasis code 0, one each side of the 12 mA point,
# and the slices' share from one code at emphasis code 7.
PAD_RUNS = ((0, 24), (0, 40), (7, 32))
STAGE_CELLS = ["bias", "code_shift", "pad", "pad_inductor", "predriver", "driver", "termination"]
TERMINATION_CELLS = ["code_shift", "termination"]
NOMINAL_INDUCTOR = dict(lscale=1, cscale=1, q=0, dout="153u", width="15u")
# the pads' mean drop below vcc, where the replicas are fed
MEAN_DROP = 0.7


class CalibrateError(RuntimeError):
    """A deck, the fit or the logic gave no usable result."""


# headers

def corner_lines(seed=None):
    """The run's model lines: signoff's header, else the corner's sections (their mismatch twins with a seed)."""
    if "SIGNOFF_HEADER" in os.environ:
        return Path(os.environ["SIGNOFF_HEADER"]).read_text().splitlines()
    if seed is None:
        return spice.corner_header(spice.corner())
    return spice.mismatch_header(spice.corner(), seed)


def header_for(temp, vcc, seed=None):
    """The run's model lines at another temperature and vcc. vdd moves with vcc, by the same fraction."""
    corner = spice.corner()
    lines, found = [], set()
    for line in corner_lines(seed):
        words = line.lower().split()
        if words[:1] == [".temp"]:
            found.add("temp")
            continue
        if words[:1] == [".param"] and re.match(r"\.param\s+(vdd|vcc)\s*=", line.lower()):
            found.add(words[1].split("=")[0])
            continue
        lines.append(line)
    if found != {"temp", "vdd", "vcc"}:
        raise CalibrateError(f"the corner's header sets {sorted(found)}, not temp, vdd and vcc on lines of their own")
    vdd = corner["vdd"] * vcc / corner["vcc"]
    return [*lines, f".temp {temp:g}", f".param vdd={vdd:.6g}", f".param vcc={vcc:.6g}"]


# decks

def deck(name, cells, header, values=None):
    import blocks

    return "\n".join(blocks.filled(DECKS / name, cells, header, values)) + "\n"


def pad_legs(folder, header, label):
    """The termination's legs, rsil and switch apart, small-signal at six drops below vcc."""
    import blocks

    text = deck("term_legs.sp", ["termination"], header)
    drops = [float(value) for value in re.findall(r"drop\d=([-+0-9.eE]+)", text)]
    _, _, waves = blocks.run(folder, "term_legs.sp", text, label)
    return legs_from(waves["term_legs.raw"], drops)


def legs_from(waves, drops):
    """Legs from the leg deck's AC run: a leg's current is the all-on instance's less the one without
    that leg, and the node between its rsil and its switch splits the two."""
    if len(drops) != 6:
        raise CalibrateError(f"the leg deck sets {len(drops)} drops, not 6")

    def reading(key):
        if key not in waves:
            raise CalibrateError(f"the leg run holds no {key}")
        return complex(waves[key][0])

    rows = []
    for set_index in range(3):
        for side, node in (("p", "sp"), ("n", "sn")):
            drop = drops[2 * set_index + (side == "n")]
            prefix = f"s{set_index + 1}"
            # a source's current flows in at its positive node, so -i enters the termination
            current_all = -reading(f"i(v{prefix}a{side})")
            rsil, switch = [], []
            for leg in ["f", *range(6)]:
                if leg == "f":
                    current = -reading(f"i(v{prefix}f{side})")
                else:
                    current = current_all + reading(f"i(v{prefix}m{leg}{side})")
                middle = reading(f"v(x{prefix}a.{node}{leg})")
                rsil.append(((1 - middle) / current).real)
                switch.append((middle / current).real)
            if min(rsil + switch) <= 0:
                raise CalibrateError(f"a leg at {drop:g} V reads no positive resistance; check the current's sign")
            rows.append((drop, rsil, switch))
    rows.sort()
    return cal.Legs(np.array([row[0] for row in rows]), np.array([row[1] for row in rows]),
                    np.array([row[2] for row in rows]))


def pad_run(folder, header, label, emphasis, term_code, mod_code, load="stage_dc.sp"):
    """The output stage at DC with the data high and then low, into the channel or, with
    load="stage_ref.sp", into the 100 ohm reference load."""
    values = dict(emph_code=emphasis, term_code=term_code, mod_code=mod_code, **NOMINAL_INDUCTOR)
    _, printed = spice.run(deck(load, STAGE_CELLS, header, values), folder, label)
    return pad_levels(printed, emphasis, term_code, mod_code)


def pad_runs(folder, header, label, codes, load="stage_dc.sp"):
    """pad_run at each (emphasis, term_code, mod_code) of codes, from one ngspice session named label."""
    import blocks

    if len(codes) == 1:
        return [pad_run(folder, header, label, *codes[0], load=load)]
    cases = [(f"e{emphasis}_t{term}_m{mod}", dict(emph_code=emphasis, term_code=term, mod_code=mod))
             for emphasis, term, mod in codes]
    try:
        runs = blocks.run_cases(Path(folder), load, label, cases, NOMINAL_INDUCTOR, header, STAGE_CELLS)
    except blocks.BlocksError as error:
        raise CalibrateError(f"{label}: {error}") from None
    return [pad_levels(runs[case][1], *code) for (case, _), code in zip(cases, codes)]


def pad_levels(printed, emphasis, term_code, mod_code):
    """A PadRun from the values that a stage deck printed."""
    levels = {}
    for data in ("high", "low"):
        levels[data] = spice.need(printed, *(f"{data}_{node}" for node in ("stp", "stn", "drvp", "drvn",
                                                                          "padp", "padn")))
    high, low = levels["high"], levels["low"]
    return cal.PadRun(emphasis, term_code, mod_code, tuple(high[:2]), tuple(low[:2]), tuple(high[2:4]),
                      tuple(low[2:4]), tuple(high[4:]), tuple(low[4:]))


# the order of term_ohm.sp's drops for one emphasis code
SIDE_CASES = (("p", "high"), ("n", "high"), ("p", "low"), ("n", "low"))


def side_drops(run, vcc):
    """Each side's drop below vcc, in the order of SIDE_CASES: the p and n sides with the data high, then low."""
    drops = [vcc - level for level in (*run.high_v, *run.low_v)]
    if not all(0 < drop < vcc for drop in drops):
        raise CalibrateError(f"a termination side sits {max(drops):.3f} V or {min(drops):.3f} V below vcc")
    return drops


def term_ohm(folder, header, label, term_code, drops):
    """Each side's small-signal resistance at one code, at the eight drops given (p and n side in turn)."""
    if len(drops) != 8:
        raise CalibrateError(f"term_ohm.sp takes 8 drops, got {len(drops)}")
    values = dict(term_code=term_code, **{f"drop{index + 1}": f"{drop:.6g}" for index, drop in enumerate(drops)})
    _, printed = spice.run(deck("term_ohm.sp", TERMINATION_CELLS, header, values), folder, label)
    ohms = spice.need(printed, *(f"term_ohm_{index + 1}" for index in range(8)))
    for ohm in ohms:
        if not 0 < ohm < 1e4:
            raise CalibrateError(f"{label}: a side reads {ohm:g} ohm")
    return ohms


# the replica path, from the calibration cells' own decks

def replica_point(folder, header, label, term_code, emphasis_codes=EMPHASIS_CODES, span=None):
    """The replica tables, with the swing replica and threshold at term_code, and the comparator's offset
    from its DC deck (span sets the sweep's half span)."""
    try:
        from replicas import ReplicaError, comparator_offset, replica_tables
    except ImportError as error:
        raise CalibrateError(f"the replica and comparator benches are missing: {error}") from None
    try:
        tables = replica_tables(folder, header, label, [term_code], list(emphasis_codes))
        offset_v = comparator_offset(folder, header, label, span)
    except ReplicaError as error:
        raise CalibrateError(f"{label}: {error}") from None
    # one comparator cell serves both loops, so both take its offset
    return tables, {"term": offset_v, "swing": offset_v}


def fitted_point(folder, header, label, vcc, pads=True, span=None):
    """Everything the model fits at one point of the box; without pads, the replica path alone.

    Each point runs in a folder of its own, so that points can run side by side. The swing replica
    runs at the termination code that the termination's legs put nearest 50 ohm at the pads' mean
    drop. Its loads are read at every code, so only its tail's headroom sees that code.
    """
    folder = Path(folder) / label
    folder.mkdir(parents=True, exist_ok=True)
    legs = pad_legs(folder, header, f"{label}_legs")
    term_code = int(np.argmin(np.abs(legs.side_ohm(MEAN_DROP) - cal.SIDE_OHM)))
    tables, offsets = replica_point(folder, header, f"{label}_replica", term_code, span=span)
    offsets["swing_term_code"] = term_code
    if not pads:
        return cal.Parameters.fit(tables, offsets), offsets
    runs = pad_runs(folder, header, f"{label}_stage", [(emphasis, term_code, mod) for emphasis, mod in PAD_RUNS])
    return cal.Parameters.fit(tables, offsets, legs, runs, vcc), offsets


def fit(folder, header_at, vcc, extra=None, workers=1, supplies=None):
    """The model over the box at this corner and the comparator figures at each point.

    extra is an optional (temp, vcc) whose own point runs after the box's, for the fit check.
    supplies narrows the box to some of its supplies (default: both).
    """
    box = cal.box(vcc)
    if supplies is not None:
        box = [(temp, supply) for temp, supply in box if supply in supplies]
        if not box:
            raise CalibrateError(f"no supply of {supplies} lies in the box at {vcc:g} V")
    parameters, comparators = fit_points(folder, header_at, box, workers)
    checked = fitted_point(folder, header_at(*extra), "check", extra[-1]) if extra is not None else None
    return cal.Model(spice.corner()["name"], parameters), comparators, checked


def fit_points(folder, header_at, places, workers=1):
    """({(temp, vcc): Parameters}, {(temp, vcc): comparator figures}) with the pad path at each of
    places, up to workers points side by side."""
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = {place: pool.submit(fitted_point, folder, header_at(*place), f"fit_t{place[0]:g}_v{place[1]:g}",
                                      place[1]) for place in places}
        done = {place: future.result() for place, future in futures.items()}
    return ({place: parameters for place, (parameters, _) in done.items()},
            {place: comparator for place, (_, comparator) in done.items()})


def direct(folder, header, temp, vcc, label="direct", pads=True, span=None):
    """A CalibrationPoint and its pads from decks at (temp, vcc) alone, with no fit."""
    parameters, comparators = fitted_point(folder, header, label, vcc, pads, span)
    point = cal.point_from(spice.corner()["name"], temp, vcc, parameters.values)
    return point, cal.pads_from(parameters.values), {(temp, vcc): comparators}


# the logic

def bring_up(point_path, folder, emphasis):
    try:
        from logic import LogicError, run_bringup
    except ImportError as error:
        raise CalibrateError(f"the logic bench is missing: {error}") from None
    try:
        found = run_bringup(str(point_path), folder / f"logic_e{emphasis}", registers={"emphasis": emphasis})
    except LogicError as error:
        raise CalibrateError(f"bring-up at emphasis code {emphasis}: {error}") from None
    for key in ("term_code", "mod_code", "data_en", "term_fault", "swing_fault"):
        if key not in found:
            raise CalibrateError(f"bring-up at emphasis code {emphasis} returned no {key}")
    return found


def codes(folder, header_at, temp, vcc, sample=False, workers=1, pads=None, check=False):
    """The live codes that the logic finds on the model at (temp, vcc), at emphasis codes 0 and 7.

    header_at(temp, vcc) gives the model lines. A mismatch sample takes its point from the replica
    and comparator decks at (temp, vcc) alone. A nominal run at a corner of the box does the same
    with the pad path, because the fit's point there is that point's own parameters. Elsewhere
    the run fits the box and reads the point from the fit. Up to workers points of the box run
    side by side. pads asks for the pad path at a sample's point too, so that the replica-to-pad
    gap is printed there. check runs the decks once more at (temp, vcc) inside the box, to show
    what the blend misses there.
    """
    folder = Path(folder) / NAME
    folder.mkdir(parents=True, exist_ok=True)
    checked = None
    at_box_corner = (temp, vcc) in cal.box(spice.corner()["vcc"])
    if sample or at_box_corner:
        point, pads, comparators = direct(folder, header_at(temp, vcc), temp, vcc, pads=bool(pads) or not sample)
        model = None
    else:
        # At the corner's own vcc the blend gives the points 5 % below no weight, so only the
        # two temperature ends at that vcc are fitted.
        top = spice.corner()["vcc"]
        model, comparators, measured = fit(folder, header_at, top, (temp, vcc) if check else None, workers,
                                           supplies=[top] if vcc == top else None)
        point, pads = model.at(temp, vcc), model.pads(temp, vcc)
        if measured is not None:
            checked = cal.point_from(spice.corner()["name"], temp, vcc, measured[0].values)
    path = folder / "calibration_point.json"
    point.save(path)

    found = {"point": point, "pads": pads, "model": model, "comparators": comparators, "path": path, "check": checked}
    for emphasis in EMPHASIS_CODES:
        result = bring_up(path, folder, emphasis)
        result["expected"] = point.expected_codes(emphasis, THRESHOLD)
        found[emphasis] = result
    return found


def report(found, stream=sys.stderr):
    """The trip and live codes, the gap at every fitted point and the CPU so far, on stderr."""
    point = found["point"]
    print(f"calibration point at {point.temp:g} C, {point.vcc:g} V ({point.corner})", file=stream)
    for emphasis in EMPHASIS_CODES:
        result = found[emphasis]
        print(f"emphasis {emphasis}: term trips {result.get('term_trips')}, swing trips {result.get('swing_trips')}, "
              f"live term {result['term_code']} mod {result['mod_code']}, data_en {result['data_en']}, "
              f"faults term {result['term_fault']} swing {result['swing_fault']}; "
              f"the model's trackers give {result['expected']}", file=stream)
        term, mod = result["term_code"], result["mod_code"]
        pads = found["pads"]
        if emphasis in pads.ohm_high and term is not None and mod is not None:
            high, low = pads.term_gap_pct(point, term, emphasis)
            print(f"  gap at the live codes: pads against replica {high:+.2f} % (high pad), {low:+.2f} % (low pad); "
                  f"pads' current against 8 x replica {pads.swing_gap_pct(point, mod, emphasis):+.2f} %",
                  file=stream)
    if found["model"] is not None:
        for row in found["model"].gaps():
            print(f"fitted point {row['temp']:g} C {row['vcc']:g} V, emphasis {row['emphasis']}: term code "
                  f"{row['term_code']}, mod code {row['mod_code']}, termination gap {row['term_gap_high_pct']:+.2f} % "
                  f"(high pad) {row['term_gap_low_pct']:+.2f} % (low pad), swing gap {row['swing_gap_pct']:+.2f} %",
                  file=stream)
    for (temp, vcc), comparator in sorted(found["comparators"].items()):
        print(f"comparator at {temp:g} C {vcc:g} V: offset {comparator['term'] * 1e3:+.3f} mV at DC; swing replica "
              f"at termination code {comparator['swing_term_code']}", file=stream)
    if found["check"] is not None:
        print(fit_check(point, found["check"], found[0]["term_code"], found[0]["mod_code"]), file=stream)
    print(f"calibration CPU {cpu_s():.1f} s", file=stream)


def fit_check(blended, measured, term_code, mod_code):
    """How far the blended point sits from one measured at the same temperature and vcc, at the live codes."""
    def pct(name, blend, direct_value):
        return f"{name} {100 * (blend / direct_value - 1):+.2f} %"

    parts = [pct("replica ohm", blended.replica_ohm[term_code], measured.replica_ohm[term_code]),
             pct("swing current", blended.swing_current_a[0][mod_code], measured.swing_current_a[0][mod_code]),
             pct("threshold load", blended.threshold_load_ohm[term_code], measured.threshold_load_ohm[term_code]),
             pct("pad ohm", blended.pad_ohm[0][term_code], measured.pad_ohm[0][term_code]),
             pct("pad swing", blended.pad_swing_mvppd[0][mod_code], measured.pad_swing_mvppd[0][mod_code])]
    codes = [measured.expected_codes(emphasis, THRESHOLD) for emphasis in EMPHASIS_CODES]
    return (f"fit check at {measured.temp:g} C {measured.vcc:g} V, blend against decks there: {', '.join(parts)}; "
            f"the measured point's trackers give {codes[0]} and {codes[1]} at emphasis codes 0 and 7")


def cpu_s():
    return sum(spice.cpu_seconds())


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--temp", type=float, help="temperature in C (default: the corner's)")
    parser.add_argument("--vcc", type=float, help="vcc in V (default: the corner's)")
    parser.add_argument("--seed", type=int, help="mismatch sample with this seed, outside sign-off")
    parser.add_argument("--workers", type=int, default=1, help="box points run side by side (default 1)")
    parser.add_argument("--fit-check", action="store_true",
                        help="inside the box, run the decks at the point itself too and print how far the blend sits")
    arguments = parser.parse_args()
    corner = spice.corner()
    temp = corner["temp"] if arguments.temp is None else arguments.temp
    vcc = corner["vcc"] if arguments.vcc is None else arguments.vcc
    sample = arguments.seed is not None or spice.mismatch_sample()
    folder = spice.run_folder(NAME if arguments.seed is None else f"{NAME}_seed{arguments.seed}")
    found = codes(folder, lambda t, v: header_for(t, v, arguments.seed), temp, vcc, sample=sample,
                  workers=arguments.workers, check=arguments.fit_check)
    report(found)


if __name__ == "__main__":
    try:
        main()
    except (CalibrateError, cal.CalibrationError, spice.SimulationError, OSError) as failure:
        print(f"{NAME} failed: {failure}", file=sys.stderr)
        sys.exit(1)
