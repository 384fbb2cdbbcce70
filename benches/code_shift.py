#!/usr/bin/env python3
"""Termination code bits from vdd-level sources through code_shift: legs fully off and on, MOS stress."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from wachtel import spice, stress  # noqa: E402
from wachtel import termination_codes as measure  # noqa: E402

NAME = "code_shift"
BITS = 6
SLOT = 40e-9
WINDOW = 10e-9
EDGE = 100e-12
SOURCE_OHM = 1000
SEQUENCE = [0, 1, 2, 4, 8, 16, 32, 63, 0]
RATINGS = {"lv": 1.32, "hv": 3.6}


def pwl(levels):
    """PWL text holding each slot's level, with EDGE-long transitions."""
    points = [f"0 {levels[0]:g}"]
    for slot in range(1, len(levels)):
        start = slot * SLOT
        points += [f"{start:.4e} {levels[slot - 1]:g}", f"{start + EDGE:.4e} {levels[slot]:g}"]
    return "pwl(" + " ".join(points) + ")"


def shifters():
    """The code_shift instances, one for each bit, as deck lines."""
    return [f"xcs{bit} in{bit} out{bit} cb{bit} vcc vdd 0 code_shift" for bit in range(BITS)]


def build(corner, found):
    vcc, vdd, vop = corner["vcc"], corner["vdd"], corner["vcc"] - 0.5
    lines = [f"vcc vcc 0 {vcc}", f"vdd vdd 0 {vdd}"] + shifters()
    for bit in range(BITS):
        on = [(code >> bit) & 1 for code in SEQUENCE]
        lines += [f"vbit{bit} src{bit} 0 {pwl([vdd * state for state in on])}",
                  f"rbit{bit} src{bit} in{bit} {SOURCE_OHM}",
                  f"vrail{bit} rail{bit} 0 {pwl([vcc * (1 - state) for state in on])}"]
    shifted = " ".join(f"cb{bit}" for bit in range(BITS))
    railed = " ".join(f"rail{bit}" for bit in range(BITS))

    # termination a takes its gates from code_shift, b from rail-level bench sources
    lines += [f"vpa pa 0 {vop}", f"vna na 0 {vop}", f"xta pa na {shifted} vcc 0 termination",
              f"vpb pb 0 {vop}", f"vnb nb 0 {vop}", f"xtb pb nb {railed} vcc 0 termination"]

    saved = ["i(vpa)", "i(vna)", "i(vpb)", "i(vnb)"]
    saved += [f"v(out{bit}) v(cb{bit})" for bit in range(BITS)]
    saved += [f"v({node})" for node in stress.nodes(found)]
    stop = len(SEQUENCE) * SLOT
    lines += [".control", "save " + " ".join(dict.fromkeys(saved)), f"tran 20p {stop:.4e} 0 100p",
              f"write {NAME}.raw", ".endc"]
    return "\n".join(lines)


def settled(waveforms, key, slot):
    """Mean over the last WINDOW of a slot."""
    if key not in waveforms:
        raise measure.MeasurementError(f"no waveform {key}")
    end = (slot + 1) * SLOT
    return measure.window_mean(waveforms["time"], waveforms[key], end - WINDOW, end)


def main():
    corner = spice.corner()
    found = stress.devices(stress.netlist_text(["code_shift", "termination"]), "\n".join(shifters()))
    folder = spice.run_folder(NAME)
    (folder / f"{NAME}.raw").unlink(missing_ok=True)
    spice.run(spice.deck(NAME, ["code_shift", "termination"], build(corner, found)), folder, NAME)
    waveforms = spice.read_raw(folder / f"{NAME}.raw")

    # pad current drawn by each termination in each slot
    current = {}
    for label, sources in (("shifted", ("i(vpa)", "i(vna)")), ("railed", ("i(vpb)", "i(vnb)"))):
        for side, key in zip("pn", sources):
            current[label, side] = [settled(waveforms, key, slot) for slot in range(len(SEQUENCE))]

    # off legs: excess current over rail-driven gates with every binary leg off
    off_slots = [slot for slot, code in enumerate(SEQUENCE) if code == 0]
    leak = max(current["shifted", side][slot] - current["railed", side][slot]
               for side in "pn" for slot in off_slots)

    # on legs: added current with one bit (or all) on, shifted against railed
    worst_on = 0.0
    for side in "pn":
        added = {}
        for label in ("shifted", "railed"):
            base = current[label, side][off_slots[0]]
            added[label] = {SEQUENCE[slot]: current[label, side][slot] - base
                            for slot in range(len(SEQUENCE)) if SEQUENCE[slot] != 0}
        worst_on = max(worst_on, measure.leg_on_error_pct(added["shifted"], added["railed"]))

    # outputs at the rails in every settled window
    rail_error = 0.0
    for bit in range(BITS):
        for slot, code in enumerate(SEQUENCE):
            high = (code >> bit) & 1
            out = settled(waveforms, f"v(out{bit})", slot)
            outb = settled(waveforms, f"v(cb{bit})", slot)
            expected_out, expected_outb = (corner["vcc"], 0.0) if high else (0.0, corner["vcc"])
            rail_error = max(rail_error, abs(out - expected_out), abs(outb - expected_outb))

    # terminal voltages of the code_shift devices only
    levels = stress.levels(found, waveforms)
    worst = {}
    for label, rating in RATINGS.items():
        chosen = [level for level in levels if level.rating == rating]
        if not chosen:
            raise measure.MeasurementError(f"code_shift holds no MOS rated {rating} V")
        worst[label] = max(chosen, key=lambda level: level.ratio)
    top = max(worst.values(), key=lambda level: level.ratio)

    measure.emit({
        "leg_off_leak_ua_max": leak * 1e6,
        "leg_on_err_pct_max": worst_on,
        "code_shift_rail_err_mv": rail_error * 1e3,
        "code_shift_lv_vmax": worst["lv"].volts,
        "code_shift_hv_vmax": worst["hv"].volts,
        "code_shift_stress_pct": top.ratio * 100,
    })
    print(f"{NAME}: worst terminal pair {top.device} {top.pair}, {top.volts:.3f} V against {top.rating} V",
          file=sys.stderr)
    if top.ratio > 1:
        print(f"{NAME} failed: MOS terminal voltage over its rating", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    try:
        status = main()
    except (spice.SimulationError, stress.NetlistError, measure.MeasurementError, OSError, ValueError) as failure:
        print(f"{NAME} failed: {failure}", file=sys.stderr)
        status = 1
    measure.report_cpu(NAME)
    sys.exit(status)
