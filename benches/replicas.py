#!/usr/bin/env python3
"""Calibration replicas and comparator at one corner: the tables of the calibration model and the comparator's figures."""

import argparse
import math
import os
import resource
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402
from wachtel import spice  # noqa: E402

NAME = "replicas"
CODES = 64
TERM_CELLS = ["bias", "term_replica"]
SWING_CELLS = ["bias", "code_shift", "predriver", "driver", "termination", "pad_inductor", "pad", "swing_load",
               "swing_replica", "threshold_dac"]
COMPARATOR_CELLS = ["bias", "code_shift", "comparator"]
EMPHASIS_CODES = (0, 7)
TRACKING_CODES = (32,)

# Comparator deck: cmp_clk rises in the middle of each period and the logic samples the decision
# in the last 4 ns before it falls.
PERIOD = 64e-9
SAMPLE_BEFORE_FALL = 2e-9
MISMATCH_SEEDS = 8

# Trip codes need room for two steps of comparator offset at both ends of the range.
ROOM = 2
THRESHOLD_RESET = 30


class ReplicaError(RuntimeError):
    """A replica deck gave no table, or a table or waveform cannot be read."""


def cpu_seconds():
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    return sum(item.ru_utime + item.ru_stime for item in usage)


def _table(values, name, count=CODES, offset=0):
    """values[name_k] for k in range(count), as a list; a missing code raises ReplicaError."""
    found = []
    for code in range(count):
        key = f"{name}_{code + offset}"
        if key not in values or not math.isfinite(values[key]):
            raise ReplicaError(f"the deck printed no {key}")
        found.append(values[key])
    return found


# termination replica

def term_tables(values):
    """Replica and rref tables from the term_replica deck's printed values.

    Resistances are referred to the rref sink's current, so the model's I * (R_replica - R_ref)
    is exactly the drop difference that the comparator sees at every trial code.
    """
    replica_drop = _table(values, "replica_drop_v")
    rref_drop = _table(values, "rref_drop_v")
    replica_current = _table(values, "replica_current_a")
    rref_current = _table(values, "rref_current_a")
    current = sum(rref_current) / CODES
    if current <= 0 or any(value <= 0 for value in replica_current + rref_current):
        raise ReplicaError("a replica or rref current is not positive")
    rref_ohm = sum(rref_drop) / CODES / current
    return dict(replica_ohm=[drop / current for drop in replica_drop], rref_ohm=rref_ohm,
                replica_current_a=current,
                replica_side_ohm=[drop / flow / 4 for drop, flow in zip(replica_drop, replica_current)])


def trip_code(v_in):
    """The first code at which the comparator input (plus minus minus) turns from up to down.

    Up (v_in > 0) asks for a higher code. The input must fall with the code and change sign
    exactly once, otherwise ReplicaError.
    """
    if len(v_in) < 2:
        raise ReplicaError("no codes to search")
    signs = [value > 0 for value in v_in]
    changes = [code for code in range(1, len(v_in)) if signs[code] != signs[code - 1]]
    if len(changes) != 1:
        raise ReplicaError(f"the input changes sign {len(changes)} times over the codes")
    code = changes[0]
    if signs[code]:
        raise ReplicaError("the input rises with the code, so the loop would run away")
    return code


def step_volts(v_in, code):
    """The comparator input step at the trip: v_in[code - 1] - v_in[code]."""
    return v_in[code - 1] - v_in[code]


def room(v_in, offset_v):
    """Codes to spare at each end once the trackers are moved by +-offset_v: (low, high).

    The straight tracker trips where v_in + offset_v changes sign and the swapped one where
    v_in - offset_v does; a tracker that cannot trip inside 0..63 raises ReplicaError.
    """
    straight = trip_code([value + offset_v for value in v_in])
    swapped = trip_code([value - offset_v for value in v_in])
    low, high = min(straight, swapped), max(straight, swapped)
    return low, len(v_in) - 1 - high


# swing replica and threshold

def swing_tables(values, emphasis_codes):
    """Swing, load and threshold tables from the swing_replica deck's printed values."""
    loads = {}
    for load in ("swing_load", "threshold_load"):
        drops = _table(values, f"{load}_drop_v")
        currents = _table(values, f"{load}_current_a")
        if any(current <= 0 for current in currents):
            raise ReplicaError(f"a {load} current is not positive")
        loads[load] = [drop / current for drop, current in zip(drops, currents)]
    threshold = _table(values, "threshold_current_a")
    swing = {code: _table(values, "swing_current_a", offset=100 * code) for code in emphasis_codes}
    return dict(swing_current_a=swing, swing_load_ohm=loads["swing_load"],
                threshold_load_ohm=loads["threshold_load"], threshold_current_a=threshold)


def _emphasis_loop(text, emphasis_codes):
    line = "foreach emphasis 0 7"
    if line not in text:
        raise ReplicaError("the swing deck has no emphasis loop")
    codes = list(emphasis_codes)
    if not codes or any(code not in range(8) for code in codes):
        raise ReplicaError(f"emphasis codes {codes} are not inside 0..7")
    return text.replace(line, "foreach emphasis " + " ".join(str(code) for code in codes))


def _tracking_loop(text, tracking_codes):
    line = "foreach tracked 32"
    if line not in text:
        raise ReplicaError("the swing deck has no tracking loop")
    codes = list(tracking_codes)
    if not codes or any(code not in range(CODES) for code in codes):
        raise ReplicaError(f"tracking codes {codes} are not inside 0..63")
    return text.replace(line, "foreach tracked " + " ".join(str(code) for code in codes))


def tracking(values, emphasis_codes, tracking_codes):
    """8 x replica / driver current at each emphasis and DAC code: {(e, m): ratio}."""
    found = {}
    for emphasis in emphasis_codes:
        for code in tracking_codes:
            key = f"tracking_ratio_{100 * emphasis + code}"
            if key not in values or not math.isfinite(values[key]) or values[key] <= 0:
                raise ReplicaError(f"the deck printed no usable {key}")
            found[emphasis, code] = values[key]
    return found


def replica_tables(folder, header, label, term_codes, emphasis_codes=EMPHASIS_CODES, tracking_codes=TRACKING_CODES):
    """The tables of model/calibration.py's CalibrationPoint at the corner of header.

    term_codes[0] is the live termination code at which the swing replica and the threshold
    run; the loads are read at all 64 codes, each at its own drop near the trip. The replica is
    compared with the driver at each of tracking_codes (DAC and trial code alike).
    """
    start = cpu_seconds()
    folder = Path(folder)
    codes = list(term_codes)
    if not codes or codes[0] not in range(CODES):
        raise ReplicaError(f"termination codes {codes} hold no live code inside 0..63")

    text = "\n".join(blocks.filled(blocks.DECKS / "term_replica.sp", TERM_CELLS, header)) + "\n"
    _, values = spice.run(text, folder, f"term_replica_{label}")
    tables = term_tables(values)

    text = "\n".join(blocks.filled(blocks.DECKS / "swing_replica.sp", SWING_CELLS, header,
                                   dict(term_code=codes[0]))) + "\n"
    text = _tracking_loop(_emphasis_loop(text, emphasis_codes), tracking_codes)
    _, values = spice.run(text, folder, f"swing_replica_{label}")
    tables.update(swing_tables(values, emphasis_codes))
    main_tail, replica_tail, driver, replica = spice.need(values, "main_tail_v", "replica_tail_v", "driver_current_a",
                                                          "replica_at_trial_current_a")
    tables.update(main_tail_v=main_tail, replica_tail_v=replica_tail, replica_to_driver=8 * replica / driver,
                  tracking=tracking(values, emphasis_codes, tracking_codes))
    print(f"replica tables {label}: {cpu_seconds() - start:.1f} CPU s", file=sys.stderr)
    return tables


# comparator

def crossings(time_s, wave, level, rising):
    """Times at which wave crosses level upward (rising) or downward, linearly interpolated."""
    found = []
    for index in range(1, len(wave)):
        before, after = wave[index - 1] - level, wave[index] - level
        if (rising and before < 0 <= after) or (not rising and before > 0 >= after):
            fraction = before / (before - after)
            found.append(time_s[index - 1] + fraction * (time_s[index] - time_s[index - 1]))
    return found


def value_at(time_s, wave, when):
    """wave at time when, linearly interpolated."""
    if when < time_s[0] or when > time_s[-1]:
        raise ReplicaError(f"no waveform at {when * 1e9:.2f} ns")
    for index in range(1, len(time_s)):
        if time_s[index] >= when:
            span = time_s[index] - time_s[index - 1]
            fraction = 0.0 if span == 0 else (when - time_s[index - 1]) / span
            return wave[index - 1] + fraction * (wave[index] - wave[index - 1])
    return wave[-1]


def decisions(time_s, v_in, clock, swap, decision, vdd):
    """One record a clock period: (v_in at the rising edge, swap, raw decision, decision delay).

    The decision is read SAMPLE_BEFORE_FALL before the falling edge and must sit within 20 %
    of a rail. The delay runs from the clock's rising crossing of vdd/2 to the decision's last
    crossing of vdd/2 before the sample, and is 0 where the decision was already there.
    """
    half = vdd / 2
    rises = crossings(time_s, clock, half, True)
    falls = crossings(time_s, clock, half, False)
    records = []
    for rise in rises:
        fall = next((edge for edge in falls if edge > rise), None)
        if fall is None:
            break
        sample = fall - SAMPLE_BEFORE_FALL
        level = value_at(time_s, decision, sample)
        if level > 0.8 * vdd:
            bit = 1
        elif level < 0.2 * vdd:
            bit = 0
        else:
            raise ReplicaError(f"the decision sits at {level:.3f} V at {sample * 1e9:.1f} ns")
        window = [(t, d) for t, d in zip(time_s, decision) if rise <= t <= sample]
        times = [t for t, _ in window]
        changes = crossings(times, [d for _, d in window], half, bool(bit)) if len(window) > 1 else []
        delay = changes[-1] - rise if changes else 0.0
        records.append((value_at(time_s, v_in, rise), value_at(time_s, swap, rise) > half, bit, delay))
    if not records:
        raise ReplicaError("the clock made no whole period")
    return records


def _trip(pairs, rising):
    """Input at which the decisions turn (midpoint of the last pair before and the first after)."""
    pairs = sorted(pairs)
    changes = [index for index in range(1, len(pairs)) if pairs[index][1] != pairs[index - 1][1]]
    if len(changes) != 1:
        raise ReplicaError(f"the decisions turn {len(changes)} times over the ramp")
    index = changes[0]
    if bool(pairs[index][1]) != rising:
        raise ReplicaError("the decisions turn the wrong way along the ramp")
    return (pairs[index - 1][0] + pairs[index][0]) / 2


def offset(records):
    """The offset v_os referred to the plus input, from straight and swapped decisions.

    Straight decisions are (v_in + v_os > 0) and turn to 1 at v_in = -v_os. Swapped ones are
    (-v_in + v_os > 0) before unswapping and turn to 0 at v_in = +v_os.
    """
    straight = [(v_in, bit) for v_in, swapped, bit, _ in records if not swapped]
    swapped = [(v_in, bit) for v_in, swapped, bit, _ in records if swapped]
    if not straight or not swapped:
        raise ReplicaError("the run holds no straight or no swapped decisions")
    return (_trip(swapped, False) - _trip(straight, True)) / 2


def _figures(folder, text, label, raw):
    raw.unlink(missing_ok=True)
    _, values = spice.run(text, folder, f"comparator_{label}")
    waves = spice.read_raw(raw)
    try:
        time_s, plus, minus, clock, swap, decision = (
            list(waves[key].real) for key in ("time", "v(inp)", "v(inm)", "v(clk)", "v(swap)", "v(dec)"))
    except KeyError as missing:
        raise ReplicaError(f"the comparator run holds no {missing}") from None
    (vdd,) = spice.need(values, "vdd_v")
    records = decisions(time_s, [p - m for p, m in zip(plus, minus)], clock, swap, decision, vdd)
    return dict(offset_v=offset(records), decision_time_s=max(record[3] for record in records))


def comparator_figures(folder, header, label, span=None):
    """offset_v and decision_time_s of the comparator at the corner of header.

    span (in V) widens the input ramp for a mismatch sample whose offset lies outside it.
    """
    start = cpu_seconds()
    folder = Path(folder)
    values = {} if span is None else dict(span=span)
    text = "\n".join(blocks.filled(blocks.DECKS / "comparator.sp", COMPARATOR_CELLS, header, values)) + "\n"
    raw = folder / f"comparator_{label}.raw"
    text = text.replace("write comparator.raw", f"write comparator_{label}.raw")
    figures = _figures(folder, text, label, raw)
    print(f"comparator {label}: {cpu_seconds() - start:.1f} CPU s", file=sys.stderr)
    return figures


# comparator offset at DC

DC_SWEEPS = ("straight", "swapped")
DC_SWEEP_LINE = "dc vin -50m 50m 0.5m"
DC_STEPS = 200


def read_sweep(path):
    """(v_in, latch, swap) columns of one wrdata file of the DC deck; a missing or garbled file raises ReplicaError."""
    path = Path(path)
    if not path.exists():
        raise ReplicaError(f"the DC comparator run wrote no {path.name}")
    v_in, latch, swap = [], [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            columns = [float(word) for word in words]
        except ValueError:
            raise ReplicaError(f"{path.name} line {number} is not a row of numbers") from None
        # wrdata writes the sweep before every vector
        if len(columns) != 6 or not all(math.isfinite(value) for value in columns):
            raise ReplicaError(f"{path.name} line {number} holds {len(columns)} columns, not 6 finite ones")
        v_in.append(columns[1])
        latch.append(columns[3])
        swap.append(columns[5])
    if len(v_in) < 3:
        raise ReplicaError(f"{path.name} holds {len(v_in)} sweep points")
    return v_in, latch, swap


def latch_crossing(v_in, latch, rising):
    """Input at which the latch outputs cross, linearly interpolated; rising says which way op - om must go.

    Exactly one crossing is allowed, in the given direction.
    """
    changes = [index for index in range(1, len(latch)) if (latch[index] > 0) != (latch[index - 1] > 0)]
    if len(changes) != 1:
        raise ReplicaError(f"the latch outputs cross {len(changes)} times over the sweep")
    index = changes[0]
    if (latch[index] > 0) != rising:
        raise ReplicaError("the latch outputs cross the wrong way along the sweep")
    before, after = latch[index - 1], latch[index]
    return v_in[index - 1] + before / (before - after) * (v_in[index] - v_in[index - 1])


def dc_offset(straight, swapped, vdd):
    """The offset v_os referred to the plus input, from the straight and swapped DC sweeps.

    Straight, op - om rises through 0 at v_in = -v_os. Swapped, it falls through 0 at v_in = +v_os.
    Each sweep must hold cmp_swap at its own level.
    """
    for name, sweep, high in (("straight", straight, False), ("swapped", swapped, True)):
        levels = sweep[2]
        if any((level > vdd / 2) != high for level in levels):
            raise ReplicaError(f"the {name} sweep does not hold cmp_swap {'high' if high else 'low'}")
    return (latch_crossing(swapped[0], swapped[1], False) - latch_crossing(straight[0], straight[1], True)) / 2


def _dc_sweep(text, span):
    if DC_SWEEP_LINE not in text:
        raise ReplicaError("the DC comparator deck has no sweep line")
    if span is None:
        return text
    if not 1e-3 <= span <= 0.5:
        raise ReplicaError(f"a half span of {span} V is outside 1 mV to 0.5 V")
    return text.replace(DC_SWEEP_LINE, f"dc vin {-span:.6g} {span:.6g} {2 * span / DC_STEPS:.6g}")


def comparator_offset(folder, header, label, span=None):
    """The comparator's offset referred to the plus input, from the DC deck at the corner of header.

    span (in V) sets the sweep's half span (deck: 50 mV).
    """
    start = cpu_seconds()
    folder = Path(folder)
    text = "\n".join(blocks.filled(blocks.DECKS / "comparator_dc.sp", COMPARATOR_CELLS, header)) + "\n"
    text = _dc_sweep(text, span)
    files = {}
    for sweep in DC_SWEEPS:
        files[sweep] = folder / f"comparator_{sweep}_{label}.txt"
        if f"wrdata comparator_{sweep}.txt" not in text:
            raise ReplicaError(f"the DC comparator deck writes no {sweep} sweep")
        text = text.replace(f"wrdata comparator_{sweep}.txt", f"wrdata {files[sweep].name}")
        files[sweep].unlink(missing_ok=True)
    _, values = spice.run(text, folder, f"comparator_dc_{label}")
    (vdd,) = spice.need(values, "vdd_v")
    found = dc_offset(read_sweep(files["straight"]), read_sweep(files["swapped"]), vdd)
    print(f"comparator at DC {label}: {found * 1e3:+.3f} mV, {cpu_seconds() - start:.1f} CPU s", file=sys.stderr)
    return found


def three_sigma(values):
    mean = sum(values) / len(values)
    sigma = math.sqrt(sum((value - mean) ** 2 for value in values) / (len(values) - 1))
    return abs(mean) + 3 * sigma


# sign-off bench and standalone runs

def points(supply_scale=1.0):
    """(label, header) of the corner and its temperature ends outside sign-off, or signoff's own point.

    supply_scale multiplies the corner's vcc and vdd, and names the points after it.
    """
    if "SIGNOFF_HEADER" in os.environ:
        if supply_scale != 1.0:
            raise ReplicaError("the supplies are signoff's own under signoff")
        return [("signoff", spice.header_lines())]
    if not 0.8 <= supply_scale <= 1.2:
        raise ReplicaError(f"supply scale {supply_scale} is outside 0.8..1.2")
    corner = spice.corner()
    corner = {**corner, "vcc": corner["vcc"] * supply_scale, "vdd": corner["vdd"] * supply_scale}
    name = corner["name"] if supply_scale == 1.0 else f"{corner['name']}_s{supply_scale:g}"
    temps = [corner["temp"]] + [temp for temp in (-40, 105) if temp != corner["temp"]]
    return [(f"{name}_t{temp:g}", spice.corner_header({**corner, "temp": temp})) for temp in temps]


def report(label, tables, offset_v, term_code):
    """Trip codes and room of both loops at a point, printed, and returned as figures."""
    term_in = [tables["replica_current_a"] * (ohm - tables["rref_ohm"]) for ohm in tables["replica_ohm"]]
    term_trip = trip_code(term_in)
    step = step_volts(term_in, term_trip)
    low, high = room(term_in, ROOM * step)
    print(f"{label}: term trip code {term_trip}, replica {tables['replica_side_ohm'][term_trip]:.2f} ohm a side there, "
          f"step {step * 1e3:.2f} mV, room {low}/{high} codes beside an offset of {ROOM} steps "
          f"(comparator {offset_v * 1e3:.2f} mV)", file=sys.stderr)
    figures = {f"{label}_term_trip_code": term_trip, f"{label}_term_room_codes": min(low, high),
               f"{label}_term_step_mv": step * 1e3}

    for emphasis, currents in tables["swing_current_a"].items():
        swing_in = [tables["threshold_current_a"][THRESHOLD_RESET] * tables["threshold_load_ohm"][term_code]
                    - current * tables["swing_load_ohm"][term_code] for current in currents]
        swing_trip = trip_code(swing_in)
        step = step_volts(swing_in, swing_trip)
        low, high = room(swing_in, ROOM * step)
        print(f"{label}: swing trip code {swing_trip} at emphasis {emphasis}, step {step * 1e3:.2f} mV, "
              f"room {low}/{high} codes", file=sys.stderr)
        figures[f"{label}_swing_trip_code_e{emphasis}"] = swing_trip
        figures[f"{label}_swing_room_codes_e{emphasis}"] = min(low, high)
        figures[f"{label}_swing_step_mv_e{emphasis}"] = step * 1e3
    print(f"{label}: replica tail {tables['replica_tail_v']:.3f} V against the main tail's {tables['main_tail_v']:.3f} V, "
          f"8 x replica / driver current {tables['replica_to_driver']:.4f} at DAC code 32", file=sys.stderr)
    figures[f"{label}_replica_to_driver"] = tables["replica_to_driver"]
    for (emphasis, code), ratio in sorted(tables["tracking"].items()):
        print(f"{label}: 8 x replica / driver current {ratio:.4f} at emphasis {emphasis}, DAC code {code}", file=sys.stderr)
        figures[f"{label}_tracking_e{emphasis}_m{code}"] = ratio
    return figures


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--term-code", type=int, default=26, help="live termination code of the swing replica's loads")
    parser.add_argument("--tracking-codes", type=int, nargs="+", default=list(TRACKING_CODES),
                        help="DAC codes at which the replica is compared with the driver")
    parser.add_argument("--supply-scale", type=float, default=1.0, help="vcc and vdd as a fraction of the corner's")
    parser.add_argument("--no-comparator", action="store_true", help="replica tables only")
    parser.add_argument("--comparator-only", action="store_true", help="the comparator alone, no replica tables")
    parser.add_argument("--transient", action="store_true",
                        help="the comparator's transient deck too, for its decision offset and time")
    parser.add_argument("--mismatch", action="store_true", help=f"comparator offset over {MISMATCH_SEEDS} seeds at tt")
    parser.add_argument("--seeds", type=int, nargs="+", default=list(range(1, MISMATCH_SEEDS + 1)),
                        help="the mismatch seeds to run")
    parser.add_argument("--span", type=float, help="half span of the transient deck's input ramp in V (deck: 10 mV)")
    parser.add_argument("--workers", type=int, default=1, help="mismatch seeds run side by side (default 1)")
    arguments = parser.parse_args()
    folder = spice.run_folder(NAME)
    started = time.time()

    if arguments.mismatch:
        corner = spice.CORNERS["tt"]

        def sample(seed):
            header = spice.mismatch_header(corner, seed)
            found = {"dc": comparator_offset(folder, header, f"seed{seed}")}
            if arguments.transient:
                found.update(comparator_figures(folder, header, f"seed{seed}", arguments.span))
            return found

        with ThreadPoolExecutor(max_workers=arguments.workers) as pool:
            samples = list(pool.map(sample, arguments.seeds))
        figures = {}
        for seed, found in zip(arguments.seeds, samples):
            line = f"seed {seed}: {found['dc'] * 1e3:+.3f} mV at DC"
            figures[f"seed{seed}_comparator_offset_dc_mv"] = found["dc"] * 1e3
            if arguments.transient:
                line += (f", {found['offset_v'] * 1e3:+.3f} mV from the decisions, "
                         f"decision in {found['decision_time_s'] * 1e9:.2f} ns")
                figures[f"seed{seed}_comparator_offset_mv"] = found["offset_v"] * 1e3
            print(line, file=sys.stderr)
        figures["comparator_offset_3sigma_mv"] = three_sigma([found["dc"] for found in samples]) * 1e3
        if arguments.transient:
            figures["comparator_offset_3sigma_transient_mv"] = three_sigma(
                [found["offset_v"] for found in samples]) * 1e3
            figures["comparator_dc_gap_max_mv"] = max(abs(found["dc"] - found["offset_v"]) for found in samples) * 1e3
        spice.print_figures(figures)
        return

    figures = {}
    for label, header in points(arguments.supply_scale):
        offset_v = 0.0
        if not arguments.no_comparator:
            offset_v = comparator_offset(folder, header, label)
            figures[f"{label}_comparator_offset_dc_mv"] = offset_v * 1e3
        if arguments.transient:
            found = comparator_figures(folder, header, label, arguments.span)
            figures[f"{label}_comparator_offset_mv"] = found["offset_v"] * 1e3
            figures[f"{label}_comparator_decision_ns"] = found["decision_time_s"] * 1e9
        if not arguments.comparator_only:
            tables = replica_tables(folder, header, label, [arguments.term_code],
                                    tracking_codes=arguments.tracking_codes)
            figures.update(report(label, tables, offset_v, arguments.term_code))
    print(f"wall {time.time() - started:.0f} s", file=sys.stderr)
    spice.print_figures(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, blocks.BlocksError, ReplicaError, OSError) as failure:
        print(f"{NAME} failed: {failure}", file=sys.stderr)
        sys.exit(1)
