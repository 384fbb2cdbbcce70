import numpy as np
import pytest

from wachtel import power


def test_constant_load():
    time = np.linspace(0.0, 10e-9, 11)
    current = np.full(time.size, -2e-3)  # into the source's positive terminal
    assert power.supply_power(time, current, 1.2, 1e-9, 9e-9) == pytest.approx(2.4e-3, rel=1e-12)


def test_square_wave_duty():
    # 10 mA for a quarter of each 1 ns period, with 10 ps edges
    time, current = [0.0], [0.0]
    for k in range(8):
        begin = k * 1e-9 + 0.1e-9
        time += [begin, begin + 10e-12, begin + 0.25e-9, begin + 0.25e-9 + 10e-12]
        current += [0.0, -10e-3, -10e-3, 0.0]
    time.append(8e-9)
    current.append(0.0)
    time, current = np.array(time), np.array(current)
    # the edges add as much charge as they take, so 2.5 mA on average over six whole periods
    assert power.supply_power(time, current, 2.5, 1e-9, 7e-9) == pytest.approx(6.25e-3, rel=1e-9)
    # a window over the pulse alone
    assert power.supply_power(time, current, 2.5, 1.12e-9, 1.34e-9) == pytest.approx(25e-3, rel=1e-9)


def test_window_between_samples_is_interpolated():
    time = np.array([0.0, 1e-9, 2e-9])
    current = np.array([0.0, -1e-3, -2e-3])
    # current is -t*1 mA/ns, so the mean over 0.5 to 1.5 ns is 1 mA
    assert power.supply_power(time, current, 1.0, 0.5e-9, 1.5e-9) == pytest.approx(1e-3, rel=1e-12)


def test_voltage_waveform():
    time = np.array([0.0, 1e-9])
    assert power.supply_power(time, np.array([-1e-3, -1e-3]), np.array([1.0, 2.0]), 0.0, 1e-9) == pytest.approx(1.5e-3)


def test_bad_windows_and_data_fail():
    time = np.linspace(0.0, 10e-9, 11)
    current = np.full(time.size, -1e-3)
    with pytest.raises(ValueError):
        power.supply_power(time, current, 1.2, 5e-9, 11e-9)
    with pytest.raises(ValueError):
        power.supply_power(time, current, 1.2, -1e-9, 5e-9)
    with pytest.raises(ValueError):
        power.supply_power(time, current, 1.2, 5e-9, 5e-9)
    with pytest.raises(ValueError):
        power.supply_power(time, current[:-1], 1.2, 1e-9, 5e-9)
    with pytest.raises(ValueError):
        power.supply_power(time[::-1], current, 1.2, 1e-9, 5e-9)
    current[4] = np.nan
    with pytest.raises(ValueError):
        power.supply_power(time, current, 1.2, 1e-9, 5e-9)


def test_energy_per_bit():
    # 300 mW lane of which 1 mW is its clock chain, 5 mW a 4:1 stage, 2 mW of loaded clock chain:
    # 381 mW at 16 Gb/s
    assert power.energy_per_bit(0.3, 1e-3, 5e-3, 2e-3) == pytest.approx(23.8125, rel=1e-12)
    assert power.energy_per_bit(0.3, 1e-3, 2e-3, 5e-3) == pytest.approx(21.0, rel=1e-12)
    assert power.energy_per_bit(0.3, 2e-3, 5e-3, 1e-3) == pytest.approx(23.6875, rel=1e-12)


def test_clock_chain_is_counted_once():
    # a lane whose clock chain is its whole power adds nothing beyond the stages and the chain
    with pytest.raises(ValueError):
        power.energy_per_bit(2e-3, 2e-3, 5e-3, 2e-3)


@pytest.mark.parametrize("parts", [(-0.3, 1e-3, 5e-3, 2e-3), (0.3, 1e-3, -5e-3, 2e-3), (0.3, 1e-3, 5e-3, 0.0),
                                   (0.3, 1e-3, float("nan"), 2e-3), (0.3, 0.0, 5e-3, 2e-3)])
def test_energy_of_a_source_or_missing_part_fails(parts):
    with pytest.raises(ValueError):
        power.energy_per_bit(*parts)
