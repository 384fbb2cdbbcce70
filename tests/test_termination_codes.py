import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from wachtel import termination_codes as measure  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"


def table(name):
    """Resistance per code from a case file, one 'code ohms' pair a line."""
    rows = [line.split() for line in (CASES / name).read_text().splitlines() if line and not line.startswith("#")]
    return [float(ohms) for _, ohms in rows]


# fixed leg 81.1 ohm, unit leg at 2.55 % of its conductance
LINEAR = [81.1 / (1 + 0.0255 * code) for code in range(64)]


# admittance readings

def test_capacitance_of_known_admittance():
    frequency = 8e9
    admittance = complex(1 / 50, 2 * math.pi * frequency * 150e-15)
    assert measure.capacitance_ff(admittance, frequency) == pytest.approx(150, abs=1e-9)


def test_capacitance_sign_follows_admittance():
    assert measure.capacitance_ff(complex(0.02, -0.01), 8e9) < 0


def test_resistance_of_series_rc():
    frequency = 1e6
    impedance = complex(50, -1 / (2 * math.pi * frequency * 10e-12))
    assert measure.resistance_ohm(1 / impedance) == pytest.approx(50, rel=1e-9)


@pytest.mark.parametrize("admittance", [0j, complex(math.nan, 0), complex(0.02, math.inf)])
def test_garbled_admittance_fails(admittance):
    with pytest.raises(measure.MeasurementError):
        measure.resistance_ohm(admittance)
    with pytest.raises(measure.MeasurementError):
        measure.capacitance_ff(admittance if admittance != 0j else complex(math.nan, 0), 8e9)


def test_frequency_must_be_positive():
    with pytest.raises(measure.MeasurementError):
        measure.capacitance_ff(complex(0, 1e-3), 0)


# code table

def test_nearest_code_of_linear_table():
    # R(24) = 50.31 ohm, R(25) = 49.53 ohm
    assert measure.nearest_code(LINEAR) == 24
    assert measure.nearest_code(LINEAR, target=81.1) == 0
    assert measure.nearest_code(LINEAR, target=20) == 63


def test_nearest_code_of_measured_case():
    ohms = table("term_ohm_tt.txt")
    assert measure.nearest_code(ohms) == 26


def test_nearest_code_follows_reversed_table():
    assert measure.nearest_code(LINEAR[::-1]) == 39


def test_steps_of_geometric_table():
    ohms = [100 * 0.98 ** code for code in range(64)]
    steps = measure.steps_pct(ohms)
    assert len(steps) == 63
    assert min(steps) == pytest.approx(2.0, abs=1e-9)
    assert max(steps) == pytest.approx(2.0, abs=1e-9)


def test_steps_of_linear_table():
    steps = measure.steps_pct(LINEAR)
    # conductance step over the higher conductance: 0.0255 / 1.0255 at code 0
    assert steps[0] == pytest.approx(100 * 0.0255 / 1.0255, rel=1e-9)
    assert steps[62] == pytest.approx(100 * 0.0255 / (1 + 0.0255 * 63), rel=1e-9)


def test_rising_table_gives_negative_steps():
    assert max(measure.steps_pct(LINEAR[::-1])) < 0


@pytest.mark.parametrize("into, out", [(1.0, 3.0), (3.0, 1.0)])
def test_step_at_code_takes_the_larger_neighbour(into, out):
    ohms = [100.0] * 64
    for code in range(1, 64):
        drop = into if code == 11 else out if code == 12 else 1.0
        ohms[code] = ohms[code - 1] * (1 - drop / 100)
    assert measure.step_at_pct(ohms, 11) == pytest.approx(3.0, abs=1e-9)


def test_step_at_ends():
    ohms = [100 * 0.98 ** code for code in range(64)]
    assert measure.step_at_pct(ohms, 0) == pytest.approx(2.0)
    assert measure.step_at_pct(ohms, 63) == pytest.approx(2.0)


def test_spare_codes():
    assert measure.spare_codes(LINEAR) == 24
    assert measure.spare_codes([ohms * 0.6 for ohms in LINEAR]) == -1
    # scaled by 1.5 the nearest code is 56 (50.07 ohm), 7 codes short of the end
    assert measure.spare_codes([ohms * 1.5 for ohms in LINEAR]) == 7


@pytest.mark.parametrize("ohms", [LINEAR[:63], LINEAR + [20.0], [], LINEAR[:40] + [math.nan] + LINEAR[41:],
                                  LINEAR[:10] + [-5.0] + LINEAR[11:]])
def test_garbled_table_fails(ohms):
    with pytest.raises(measure.MeasurementError):
        measure.nearest_code(ohms)
    with pytest.raises(measure.MeasurementError):
        measure.steps_pct(ohms)


def test_cut_case_file_fails():
    with pytest.raises(measure.MeasurementError):
        measure.nearest_code(table("term_ohm_cut.txt"))


# legs

@pytest.mark.parametrize("order", [(1, 2), (2, 1)])
def test_leg_error_picks_the_worst_leg(order):
    shifted = {leg: {1: 1.0e-3, 2: 2.0e-3}[leg] for leg in order}
    railed = {leg: {1: 1.0e-3, 2: 2.2e-3}[leg] for leg in order}
    assert measure.leg_on_error_pct(shifted, railed) == pytest.approx(10.0, rel=1e-9)


def test_leg_error_counts_a_weak_leg_as_high_resistance():
    # half the current means twice the resistance: 100 %, not 50 %
    assert measure.leg_on_error_pct({4: 0.5e-3}, {4: 1.0e-3}) == pytest.approx(100.0)


@pytest.mark.parametrize("shifted, railed", [({1: 1e-3}, {1: 1e-3, 2: 2e-3}), ({}, {}), ({1: 0.0}, {1: 1e-3}),
                                             ({1: -1e-3}, {1: 1e-3}), ({1: math.nan}, {1: 1e-3})])
def test_leg_error_fails_on_missing_or_dead_legs(shifted, railed):
    with pytest.raises(measure.MeasurementError):
        measure.leg_on_error_pct(shifted, railed)


# waveforms

def test_window_mean_of_steps():
    time = np.linspace(0, 90e-9, 901)
    values = np.floor(time / 10e-9 + 1e-9)
    assert measure.window_mean(time, values, 32e-9, 38e-9) == pytest.approx(3.0)
    assert measure.window_mean(time, values, 72e-9, 78e-9) == pytest.approx(7.0)


@pytest.mark.parametrize("start, end", [(100e-9, 110e-9), (5e-9, 5.05e-9)])
def test_window_mean_needs_samples(start, end):
    time = np.linspace(0, 90e-9, 901)
    with pytest.raises(measure.MeasurementError):
        measure.window_mean(time, np.ones_like(time), start, end)


def test_window_mean_fails_on_nan_and_length():
    time = np.linspace(0, 10e-9, 101)
    values = np.ones_like(time)
    values[50] = math.nan
    with pytest.raises(measure.MeasurementError):
        measure.window_mean(time, values, 0, 10e-9)
    with pytest.raises(measure.MeasurementError):
        measure.window_mean(time, values[:-1], 0, 10e-9)


def test_settle_time_of_exponential():
    tau = 5e-9
    time = np.linspace(0, 200e-9, 20001)
    values = 0.5 * (1 - np.exp(-time / tau))
    since = 0.0
    expected = tau * math.log(0.5 / 1e-3)
    assert measure.settle_time(time, values, since, 1e-3) == pytest.approx(expected, abs=0.05e-9)
    assert measure.settle_time(time, values, 10e-9, 1e-3) == pytest.approx(expected - 10e-9, abs=0.05e-9)


def test_settle_time_of_falling_wave():
    tau = 5e-9
    time = np.linspace(0, 200e-9, 20001)
    values = 0.2 + 0.5 * np.exp(-time / tau)
    assert measure.settle_time(time, values, 0.0, 1e-3) == pytest.approx(tau * math.log(0.5 / 1e-3), abs=0.05e-9)


def test_settle_time_fails_while_moving():
    time = np.linspace(0, 100e-9, 1001)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, time * 1e7, 0.0, 1e-3)


@pytest.mark.parametrize("length", [5, 0])
def test_settle_time_fails_on_short_wave(length):
    time = np.linspace(0, 1e-9, length)
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, np.ones(length), 0.0, 1e-3)


def test_settle_time_fails_on_nan():
    time = np.linspace(0, 100e-9, 1001)
    values = np.ones_like(time)
    values[10] = math.nan
    with pytest.raises(measure.MeasurementError):
        measure.settle_time(time, values, 0.0, 1e-3)


# figures

def test_emit_prints_every_figure(capsys):
    measure.emit({"a_ohm": 50.0, "b_ff": 151.78})
    assert capsys.readouterr().out.splitlines() == ["a_ohm = 50", "b_ff = 151.78"]


def test_emit_prints_nothing_when_one_is_not_finite(capsys):
    with pytest.raises(measure.MeasurementError):
        measure.emit({"a_ohm": 50.0, "b_ff": math.nan})
    assert capsys.readouterr().out == ""
