import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import training as bench  # noqa: E402
from model import calibration as cal  # noqa: E402
from model import link as link_model  # noqa: E402

UI = link_model.UI
DELAY_BITS = 34


class StandInLink:
    """NRZ at the far end, 34 UI late, scaled by swing_scale; flip inverts one bit of every window."""

    def __init__(self, flip=None):
        self.flip = flip
        self.scales = []

    def far_end(self, bits, emphasis, swing_scale=1.0):
        self.scales.append(swing_scale)
        bits = np.array(bits, dtype=int)
        if self.flip is not None:
            bits[self.flip] ^= 1
        time = np.arange(-link_model.LEAD, len(bits) * UI + link_model.TAIL, link_model.STEP)
        index = np.clip(np.floor(time / UI).astype(int) - DELAY_BITS, -1, len(bits) - 1)
        levels = np.where(index < 0, -1.0, 2.0 * bits[np.maximum(index, 0)] - 1)
        return time, 0.3 * swing_scale * levels


@pytest.fixture
def small_run(monkeypatch):
    monkeypatch.setattr(bench, "TOTAL_BITS", 1200)


def test_ramp_runs_from_cold_at_the_corner_supply_to_hot_and_low():
    assert bench.ramp_place(0.0, 2.5) == pytest.approx((-40.0, 2.5))
    assert bench.ramp_place(1.0, 2.5) == pytest.approx((105.0, 2.375))
    assert bench.ramp_place(0.5, 2.5) == pytest.approx((32.5, 2.4375))


def test_clean_windows_count_every_bit_and_no_error(small_run):
    link = StandInLink()
    steps = [(7, 600.0, 1), (7, 660.0, 1), (7, 540.0, 1), (7, 600.0, 1)]
    errors, bits = bench.link_errors(link, steps, 600.0)
    assert (errors, bits) == (0, 4 * 300)
    # each window goes at its own swing against the fit's
    assert link.scales == pytest.approx([1.0, 1.1, 0.9, 1.0])


def test_a_flipped_bit_in_every_window_is_counted(small_run):
    link = StandInLink(flip=bench.SETTLE_BITS + 40)
    errors, bits = bench.link_errors(link, [(7, 600.0, 1)] * 4, 600.0)
    assert (errors, bits) == (4, 1200)


def test_a_window_with_data_disabled_loses_every_bit(small_run):
    link = StandInLink()
    errors, bits = bench.link_errors(link, [(7, 600.0, 1), (7, 0.0, 0), (7, 600.0, 1), (7, 600.0, 1)], 600.0)
    assert (errors, bits) == (300, 1200)
    assert len(link.scales) == 3


def test_records_without_a_code_fail():
    records = [{"temp": -40.0, "vcc": 2.5, "term_code": 17, "mod_code": 24, "emph_code": 7}]
    with pytest.raises(KeyError):
        bench.swing_along(None, records)
    with pytest.raises(bench.training.TrainingError):
        bench.swing_along(None, [])


def test_data_disabled_reads_no_swing():
    assert bench.pad_swing(None, 27.0, 2.5, 30, 27, 7, data_en=0) == (0.0, 0.0)
    assert cal.target_mvppd(bench.THRESHOLD) == pytest.approx(600.0)
