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


def test_decks_run_at_the_ramp_ends_and_middle():
    assert bench.ramp_points(2.5) == [(-40.0, 2.5), (32.5, 2.4375), (105.0, 2.375)]
    assert bench.ramp_points(2.375) == [(-40.0, 2.375), (32.5, 2.315625), (105.0, 2.25625)]


def test_windows_run_the_prbs7_on_from_one_to_the_next(small_run):
    count, streams = bench.window_streams(4)
    sent = bench.SETTLE_BITS + count
    assert count == 300 and len(streams) == 4
    joined = np.concatenate([stream[:sent] for stream in streams])
    assert np.array_equal(joined, np.resize(bench.prbs.prbs7(bench.prbs.PERIOD, bench.PRBS_STATE), joined.size))
    # each window carries a period past its sent bits for the lag search
    assert all(stream.size == sent + bench.prbs.PERIOD for stream in streams)


def test_remembered_windows_count_as_fresh_ones(small_run):
    main = np.concatenate([np.zeros(int(UI / link_model.STEP)), np.linspace(0, 1, int(UI / link_model.STEP))])
    transmitter = link_model.Transmitter(main=main, low_amps=-12e-3, swing_amps=24e-3, slice_amps=3e-3,
                                         reversal=80e-12, sharpness=8.0, base_delay=20e-12, base_edge=20e-12)
    steps = [(7, 600.0, 1), (7, 30.0, 1), (7, 0.0, 0), (7, 660.0, 1)]
    fresh = bench.link_errors(link_model.Link(transmitter, link_model.Network()), steps, 600.0)
    kept = link_model.Link(transmitter, link_model.Network())
    bench.remember_windows(kept, steps)
    assert len(kept.far_ends) == 3
    assert bench.link_errors(kept, steps, 600.0) == fresh
    # the window at a twentieth of the swing still decides right, since nothing but the swing scales
    assert fresh == (300, 1200)
