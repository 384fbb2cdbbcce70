#!/usr/bin/env python3
"""Pad capacitance at 8 GHz at the operating level and across the pad's swing."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from wachtel import spice  # noqa: E402
from wachtel import termination_codes as measure  # noqa: E402

NAME = "term_pad"
FREQUENCY = 8e9

# pad level below vcc: operating point, lowest and highest level of an emphasised swing
LEVELS = {"pad_ff": 0.5, "pad_ff_low": 1.1, "pad_ff_high": 0.1}


def main():
    corner = spice.corner()
    lines = ["vcc vcc 0 {vcc}".format(vcc=corner["vcc"])]
    for index, drop in enumerate(LEVELS.values()):
        lines += [f"vpad{index} p{index} 0 dc {corner['vcc'] - drop:.4f} ac 1",
                  f"xpad{index} p{index} vcc 0 pad"]
    vectors = " ".join(f"i(vpad{index})" for index in range(len(LEVELS)))
    lines += [".control", f"ac lin 1 {FREQUENCY:g} {FREQUENCY:g}", f"write {NAME}.raw {vectors}", ".endc"]
    folder = spice.run_folder(NAME)
    (folder / f"{NAME}.raw").unlink(missing_ok=True)
    spice.run(spice.deck(NAME, ["pad"], "\n".join(lines)), folder, NAME)
    waveforms = spice.read_raw(folder / f"{NAME}.raw")
    figures = {}
    for index, name in enumerate(LEVELS):
        key = f"i(vpad{index})"
        if key not in waveforms:
            raise measure.MeasurementError(f"no current {key}")
        figures[name] = measure.capacitance_ff(-complex(waveforms[key][0]), FREQUENCY)
    measure.emit(figures)


if __name__ == "__main__":
    try:
        main()
        status = 0
    except (spice.SimulationError, measure.MeasurementError, OSError, ValueError) as failure:
        print(f"{NAME} failed: {failure}", file=sys.stderr)
        status = 1
    measure.report_cpu(NAME)
    sys.exit(status)
