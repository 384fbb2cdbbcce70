#!/usr/bin/env python3
"""Writes synthetic calibration points to tests/cases/ until the fitted ones exist."""

import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))

from model.calibration import CODES, THRESHOLD_STEP_A, CalibrationPoint  # noqa: E402

CASES = ROOT / "tests" / "cases"

# A termination side at codes 0 and 63 from the termination page's table (schematic, each
# corner's own temperature). The legs add conductance linearly with the code.
SIDE_OHM = {"tt": (82.9, 31.8), "slow": (118.2, 45.3), "fast": (57.2, 22.0)}

# Modulation DAC as the main tail sees it (floor and step), scaled by the corner's current error.
DAC_FLOOR_A = 4.0e-3
DAC_STEP_A = 0.38e-3
DAC_SCALE = {"tt": 1.0, "slow": 0.9, "fast": 1.1}
SLICE_SHARE_A = 0.1e-3          # each emphasis code's keep and compensation units in the main tail
REPLICA_SCALE = 1 / 8
REPLICA_CURRENT_A = 3.5e-3
RREF_OHM = 200.0
VCC = {"tt": 2.5, "slow": 2.375, "fast": 2.625}
TEMP = {"tt": 27.0, "slow": 105.0, "fast": -40.0}


def side_ohm(corner):
    low, high = SIDE_OHM[corner]
    unit = (1 / high - 1 / low) / (CODES - 1)
    return [1 / (1 / low + code * unit) for code in range(CODES)]


def point(corner):
    side = side_ohm(corner)
    scale = DAC_SCALE[corner]
    swing = {emphasis: [REPLICA_SCALE * (scale * (DAC_FLOOR_A + code * DAC_STEP_A) + emphasis * SLICE_SHARE_A)
                        for code in range(CODES)]
             for emphasis in range(8)}
    return CalibrationPoint(
        corner=f"{corner}, synthetic",
        temp=TEMP[corner],
        vcc=VCC[corner],
        replica_ohm=[4 * ohm for ohm in side],
        rref_ohm=RREF_OHM,
        replica_current_a=REPLICA_CURRENT_A,
        swing_current_a=swing,
        swing_load_ohm=[8 * ohm for ohm in side],
        threshold_load_ohm=[8 * ohm for ohm in side],
        threshold_current_a=[THRESHOLD_STEP_A * code for code in range(CODES)],
    )


if __name__ == "__main__":
    for corner in SIDE_OHM:
        point(corner).save(CASES / f"calibration_{corner}_synthetic.json")
