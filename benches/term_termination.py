#!/usr/bin/env python3
"""Termination at every code: resistance, step, reach at both temperature ends, pad load at 8 GHz."""

import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(Path(__file__).resolve().parent))

from wachtel import spice  # noqa: E402
from wachtel import termination_codes as measure  # noqa: E402

NAME = "term_termination"
HIGH = 8e9


def build(vcc, vop):
    lines = [f"vcc vcc 0 {vcc}"]
    for code in range(measure.CODES):
        # Gates come straight from the rails here. The drive through code_shift has its own bench.
        gates = " ".join("0" if (code >> bit) & 1 else "vcc" for bit in range(6))
        lines += [f"vp{code} p{code} 0 dc {vop} ac 1",
                  f"vn{code} n{code} 0 dc {vop} ac 1",
                  f"xt{code} p{code} n{code} {gates} vcc 0 termination"]
    vectors = " ".join(f"i(vp{code}) i(vn{code})" for code in range(measure.CODES))
    control = [".control",
               "ac lin 1 1e6 1e6", f"write low.raw {vectors}",
               f"ac lin 1 {HIGH:g} {HIGH:g}", f"write high.raw {vectors}",
               "option temp=-40", "ac lin 1 1e6 1e6", f"write cold.raw {vectors}",
               "option temp=105", "ac lin 1 1e6 1e6", f"write hot.raw {vectors}",
               ".endc"]
    return "\n".join(lines + control)


def sides(waveforms, reading):
    """{side: [value per code]} from the pad sources' currents."""
    table = {}
    for side in "pn":
        values = []
        for code in range(measure.CODES):
            key = f"i(v{side}{code})"
            if key not in waveforms:
                raise measure.MeasurementError(f"no current {key}")
            values.append(reading(-complex(waveforms[key][0])))
        table[side] = values
    return table


def main():
    corner = spice.corner()
    vop = corner["vcc"] - 0.5
    folder = spice.run_folder(NAME)
    for name in ("low", "high", "cold", "hot"):
        (folder / f"{name}.raw").unlink(missing_ok=True)
    spice.run(spice.deck(NAME, ["termination"], build(corner["vcc"], vop)), folder, NAME)

    raw = {name: spice.read_raw(folder / f"{name}.raw") for name in ("low", "high", "cold", "hot")}
    ohms = sides(raw["low"], measure.resistance_ohm)
    farads = sides(raw["high"], lambda y: measure.capacitance_ff(y, HIGH))
    ends = {name: sides(raw[name], measure.resistance_ohm) for name in ("cold", "hot")}

    # code for 50 ohm from the mean of both sides, the other figures from the worse side
    mean = [(p + n) / 2 for p, n in zip(ohms["p"], ohms["n"])]
    code = measure.nearest_code(mean)
    figures = {
        "term_code_50": code,
        "term_ohm_at_code": max((ohms[side][code] for side in "pn"), key=lambda r: abs(r - 50)),
        "term_step_pct_at_code": max(measure.step_at_pct(ohms[side], code) for side in "pn"),
        "term_step_pct_max": max(max(measure.steps_pct(ohms[side])) for side in "pn"),
        "term_step_pct_min": min(min(measure.steps_pct(ohms[side])) for side in "pn"),
        "term_ohm_code0": min(ohms[side][0] for side in "pn"),
        "term_ohm_code63": max(ohms[side][63] for side in "pn"),
        "term_range_ratio": min(ohms[side][0] / ohms[side][63] for side in "pn"),
        "term_cap_ff_code0": max(farads[side][0] for side in "pn"),
        "term_cap_ff_code63": max(farads[side][63] for side in "pn"),
        "term_cap_ff_max": max(max(farads[side]) for side in "pn"),
    }
    for end, label in (("cold", "m40"), ("hot", "p105")):
        end_mean = [(p + n) / 2 for p, n in zip(ends[end]["p"], ends[end]["n"])]
        figures[f"term_code_50_{label}"] = measure.nearest_code(end_mean)
        figures[f"term_spare_codes_{label}"] = min(measure.spare_codes(ends[end][side]) for side in "pn")

    table = folder / f"{NAME}.csv"
    with table.open("w") as out:
        out.write("code,ohm_tp,ohm_tn,cap_ff_tp,cap_ff_tn,ohm_tp_m40,ohm_tp_p105\n")
        for index in range(measure.CODES):
            out.write(f"{index},{ohms['p'][index]:.4f},{ohms['n'][index]:.4f},{farads['p'][index]:.2f},"
                      f"{farads['n'][index]:.2f},{ends['cold']['p'][index]:.4f},{ends['hot']['p'][index]:.4f}\n")

    measure.emit(figures)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError, OSError, ValueError) as failure:
        print(f"{NAME} failed: {failure}", file=sys.stderr)
        sys.exit(1)
    finally:
        measure.report_cpu(NAME)
