import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from wachtel import training  # noqa: E402
from wachtel.training import TrainingError  # noqa: E402


# swing deviation

def test_deviation_reads_either_side_of_the_target():
    assert training.worst_deviation([600, 630, 590], 600) == pytest.approx((5.0, 1))
    assert training.worst_deviation([600, 570, 610], 600) == pytest.approx((5.0, 1))
    # a factor of 2 off is 100 %, not 50 %
    assert training.worst_deviation([1200], 600)[0] == pytest.approx(100.0)
    assert training.worst_deviation([300], 600)[0] == pytest.approx(50.0)


def test_deviation_picks_the_worst_in_both_orders():
    swings = [606, 585, 612]
    assert training.worst_deviation(swings, 600) == pytest.approx((2.5, 1))
    assert training.worst_deviation(list(reversed(swings)), 600) == pytest.approx((2.5, 1))


def test_data_disabled_counts_as_the_whole_swing_missing():
    assert training.worst_deviation([600, 0, 600], 600) == pytest.approx((100.0, 1))


@pytest.mark.parametrize("swings", [[], [600, math.nan], [600, -10], "600", [[600, 610]], None])
def test_deviation_of_garbled_swings_fails(swings):
    with pytest.raises(TrainingError):
        training.worst_deviation(swings, 600)


@pytest.mark.parametrize("target", [0, -600, math.inf, None, "600"])
def test_deviation_without_a_target_fails(target):
    with pytest.raises(TrainingError):
        training.worst_deviation([600], target)


# drift and the frozen gap

def test_drift_has_the_sign_of_the_move():
    assert training.drift_pct(600, 570) == pytest.approx(-5.0)
    assert training.drift_pct(570, 600) == pytest.approx(100 * (600 / 570 - 1))
    assert training.drift_pct(300, 600) == pytest.approx(100.0)


def test_gap_is_the_model_drift_less_the_decks_drift():
    assert training.frozen_gap_pct((600, 582), (610, 597.8)) == pytest.approx(-3.0 + 2.0)
    assert training.frozen_gap_pct((610, 597.8), (600, 582)) == pytest.approx(-2.0 + 3.0)
    # equal drifts from different levels leave no gap
    assert training.frozen_gap_pct((600, 570), (620, 589)) == pytest.approx(0.0)


@pytest.mark.parametrize("model, decks", [((600,), (600, 590)), ((600, 590), (0, 590)),
                                          ((600, math.nan), (600, 590)), ((600, 590, 580), (600, 590))])
def test_gap_of_garbled_ends_fails(model, decks):
    with pytest.raises(TrainingError):
        training.frozen_gap_pct(model, decks)


# the loop's tracking rate

def test_slope_of_a_straight_code_ramp():
    temps = [-40 + 2.5 * index for index in range(59)]
    codes = [20 + round(0.2 * (temp + 40)) for temp in temps]
    assert training.steepest_slope(temps, codes, 10) == pytest.approx(0.2, abs=0.05)
    falling = [60 - code for code in codes]
    assert training.steepest_slope(temps, falling, 10) == pytest.approx(0.2, abs=0.05)


def test_slope_finds_the_steep_part_wherever_it_lies():
    temps = [float(temp) for temp in range(-40, 106)]
    flat_then_steep = [10 if temp < 60 else 10 + (temp - 60) // 2 for temp in temps]
    steep_then_flat = [10 + min(temp + 40, 45) // 2 for temp in temps]
    assert training.steepest_slope(temps, flat_then_steep, 10) == pytest.approx(0.5)
    assert training.steepest_slope(temps, steep_then_flat, 10) == pytest.approx(0.5)


@pytest.mark.parametrize("temps, codes, window", [([0, 10], [1], 5), ([0], [1], 5), ([0, 10, 5], [1, 2, 3], 5),
                                                  ([0, 10], [1, math.nan], 5), ([0, 10], [1, 2], 20),
                                                  ([0, 10], [1, 2], 0)])
def test_slope_of_a_garbled_history_fails(temps, codes, window):
    with pytest.raises(TrainingError):
        training.steepest_slope(temps, codes, window)


def test_samples_take_both_sides_of_every_code_change():
    codes = [(20, 30)] * 5 + [(21, 30)] * 5 + [(21, 29)] * 2
    assert training.sample_indices(codes, 4) == [0, 4, 5, 8, 9, 10, 11]
    with pytest.raises(TrainingError):
        training.sample_indices([], 4)


# the reference load

def test_reference_scale_takes_the_channel_out():
    # 50 ohm sides against 100 ohm: 50 ohm; with 3 ohm a line: 2 * 50 * 106 / 206
    assert training.reference_scale(50, 3) == pytest.approx(50 / (100 * 106 / 206))
    assert training.reference_scale(50, 0) == pytest.approx(1.0)
    assert training.reference_scale(50, 3) < training.reference_scale(50, 1.5) < 1
    # a low side carries more of the current, so the channel moves it less
    assert training.reference_scale(25, 3) > training.reference_scale(50, 3)


@pytest.mark.parametrize("side, line", [(0, 3), (-50, 3), (50, -3), (50, math.nan), (None, 3), ("50", 3)])
def test_reference_scale_of_a_garbled_load_fails(side, line):
    with pytest.raises(TrainingError):
        training.reference_scale(side, line)


# bit windows

def test_windows_reach_the_total():
    assert training.window_bits(1_000_000, 900, 254) == 1112
    assert 900 * training.window_bits(1_000_000, 900, 254) >= 1_000_000
    assert training.window_bits(1_000_000, 1_000_000, 254) == 254
    assert training.window_bits(1000, 2, 254) == 500


@pytest.mark.parametrize("total, windows", [(0, 10), (1000, 0), (1000, 2.5), (None, 10)])
def test_windows_of_nothing_fail(total, windows):
    with pytest.raises(TrainingError):
        training.window_bits(total, windows, 254)
