#!/usr/bin/env python3
"""Tail bias from power-up: vbn settling under 150 unit tail gates, and a unit's current against drain voltage."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from wachtel import spice, stress  # noqa: E402
from wachtel import termination_codes as measure  # noqa: E402

NAME = "term_bias"
RAMP = (10e-9, 110e-9)
STOP = 600e-9
TAILS = 150
DRAINS = {"0v3": 0.3, "0v6": 0.6, "1v2": 1.2}
SETTLED = 1e-3


def ramp(level):
    start, end = RAMP
    return f"pwl(0 0 {start:g} 0 {end:g} {level:g})"


INSTANCE = "xbias iref vbn vcc 0 bias"


def build(corner, found):
    lines = [f"vcc vcc 0 {ramp(corner['vcc'])}",
             f"iref vcc iref {ramp(100e-6)}",
             INSTANCE,
             f"vload dload 0 {ramp(0.6)}",
             f"xload dload vbn 0 0 sg13_lv_nmos w=10u l=0.5u m={TAILS}"]
    for label, volts in DRAINS.items():
        lines += [f"vd{label} d{label} 0 {ramp(volts)}", f"xunit{label} d{label} vbn 0 0 sg13_lv_nmos w=10u l=0.5u"]
    vectors = ["v(vbn)"] + [f"i(vd{label})" for label in DRAINS] + [f"v({node})" for node in stress.nodes(found)]
    vectors = " ".join(dict.fromkeys(vectors))
    lines += [".control", f"tran 0.1n {STOP:g} 0 1n", f"write {NAME}.raw {vectors}", ".endc"]
    return "\n".join(lines)


def main():
    corner = spice.corner()
    found = stress.devices(stress.netlist_text(["bias"]), INSTANCE)
    folder = spice.run_folder(NAME)
    (folder / f"{NAME}.raw").unlink(missing_ok=True)
    spice.run(spice.deck(NAME, ["bias"], build(corner, found)), folder, NAME)
    waveforms = spice.read_raw(folder / f"{NAME}.raw")
    for key in ["v(vbn)"] + [f"i(vd{label})" for label in DRAINS]:
        if key not in waveforms:
            raise measure.MeasurementError(f"no waveform {key}")
    time = waveforms["time"]
    figures = {"bias_vbn": waveforms["v(vbn)"][-1]}
    for label in DRAINS:
        figures[f"bias_unit_ua_{label}"] = -waveforms[f"i(vd{label})"][-1] * 1e6
    figures["bias_settle_ns"] = measure.settle_time(time, waveforms["v(vbn)"], RAMP[1], SETTLED) * 1e9
    worst = stress.worst(found, waveforms)
    figures["bias_stress_pct"] = worst.ratio * 100
    measure.emit(figures)
    print(f"{NAME}: worst terminal pair {worst.device} {worst.pair}, {worst.volts:.3f} V against {worst.rating} V",
          file=sys.stderr)
    return 1 if worst.ratio > 1 else 0


if __name__ == "__main__":
    try:
        status = main()
    except (spice.SimulationError, stress.NetlistError, measure.MeasurementError, OSError, ValueError) as failure:
        print(f"{NAME} failed: {failure}", file=sys.stderr)
        status = 1
    measure.report_cpu(NAME)
    sys.exit(status)
