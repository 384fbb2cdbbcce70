import math

import numpy as np
import pytest

from wachtel import spice
from wachtel.return_loss import (ReturnLossError, at_frequency, differential_impedance, port_impedance,
                                 port_return_loss_db, reflection, return_loss_db, shunt_capacitance,
                                 shunt_conductance, take, worst_return_loss)

CASES = spice.ROOT / "tests/cases"
TONE = 8e9
SIDE = 50.0


def port(side_impedance, drive=1.0):
    """Port voltages for a load of side_impedance on each pad to ground, fed +drive and -drive through 50 ohm."""
    side_impedance = np.asarray(side_impedance, dtype=complex)
    pad = drive * side_impedance / (SIDE + side_impedance)
    return pad, -pad, np.full(pad.shape, drive, dtype=complex), np.full(pad.shape, -drive, dtype=complex)


def shunt_loss_db(farads, frequency):
    """Return loss of a shunt C on each side of a matched 50 ohm port, from |S11| = x / sqrt(4 + x^2)."""
    x = 2 * math.pi * frequency * farads * SIDE
    return -20 * math.log10(x / math.sqrt(4 + x * x))


# known answers

def test_matched_load_reflects_nothing():
    assert abs(reflection(port_impedance(*port(50.0)))) < 1e-12
    assert port_return_loss_db(*port(50.0)) > 200


def test_matched_floating_load_reflects_nothing():
    # 100 ohm between the pads and nothing to ground
    assert abs(reflection(port_impedance(0.5, -0.5, 1.0, -1.0))) < 1e-12


def test_fifty_ohm_differential_load():
    assert port_impedance(*port(25.0)) == pytest.approx(50.0)
    assert reflection(port_impedance(*port(25.0))) == pytest.approx(-1 / 3)
    assert port_return_loss_db(*port(25.0)) == pytest.approx(9.5424, abs=1e-3)


def test_high_load_reflects_with_the_other_sign():
    assert reflection(port_impedance(*port(100.0))) == pytest.approx(1 / 3)


def test_shunt_capacitance_on_matched_port():
    farads = 345e-15
    side = 1 / (1 / SIDE + 2j * math.pi * TONE * farads)
    loss = port_return_loss_db(*port(side))
    assert loss == pytest.approx(shunt_loss_db(farads, TONE), abs=1e-3)
    assert loss == pytest.approx(8.00, abs=0.01)


def test_drive_level_does_not_matter():
    side = 1 / (1 / SIDE + 2j * math.pi * TONE * 200e-15)
    assert port_return_loss_db(*port(side, drive=0.37)) == pytest.approx(port_return_loss_db(*port(side)))


def test_differential_impedance_of_per_side_loads():
    side = 1 / (20e-3 + 2j * math.pi * TONE * 300e-15)
    voltage = np.array([0.3 + 0.1j])
    current = voltage / side
    differential = differential_impedance(voltage, -voltage, current, -current)
    assert differential[0] == pytest.approx(2 * side)
    assert shunt_capacitance(differential / 2, TONE)[0] == pytest.approx(300e-15, rel=1e-9)
    assert shunt_conductance(differential / 2)[0] == pytest.approx(20e-3, rel=1e-9)


def test_shunt_readings_keep_their_sign():
    omega = 2 * math.pi * TONE
    assert shunt_capacitance(1 / (1j * omega * 330e-15), TONE) == pytest.approx(330e-15, rel=1e-9)
    assert shunt_capacitance(1j * omega * 1e-9, TONE) == pytest.approx(-1 / (omega * omega * 1e-9), rel=1e-9)
    assert shunt_conductance(1 / (-2e-3 + 1j * omega * 330e-15)) == pytest.approx(-2e-3, rel=1e-9)


def test_port_sweep_from_ngspice(tmp_path):
    spice.run((CASES / "return_loss_port.sp").read_text(), tmp_path, "return_loss_port")
    waves = spice.read_raw(tmp_path / "return_loss_port.raw")
    frequency, pad_p, pad_n, drive_p, drive_n = take(waves, "frequency", "v(padp)", "v(padn)", "v(drivep)",
                                                     "v(driven)")
    loss = port_return_loss_db(pad_p, pad_n, drive_p, drive_n)
    worst, where = worst_return_loss(frequency.real, loss)
    assert where == pytest.approx(TONE)
    assert worst == pytest.approx(shunt_loss_db(345e-15, TONE), abs=1e-3)
    assert at_frequency(frequency.real, loss, 1e9) == pytest.approx(shunt_loss_db(345e-15, 1e9), abs=1e-3)


# worst of a sweep

FREQUENCY = np.array([1e9, 2e9, 3e9, 4e9])


def test_worst_picks_the_smallest_last():
    assert worst_return_loss(FREQUENCY, [14.0, 12.0, 10.0, 8.5]) == (8.5, 4e9)


def test_worst_picks_the_smallest_first():
    assert worst_return_loss(FREQUENCY, [8.5, 10.0, 12.0, 14.0]) == (8.5, 1e9)


def test_worst_stays_inside_the_band():
    assert worst_return_loss(FREQUENCY, [14.0, 9.0, 11.0, 6.0], high=3e9) == (9.0, 2e9)
    assert worst_return_loss(FREQUENCY, [6.0, 9.0, 11.0, 14.0], low=2e9) == (9.0, 2e9)


def test_worst_keeps_a_perfect_match():
    assert worst_return_loss(FREQUENCY, [math.inf, 20.0, math.inf, 30.0]) == (20.0, 2e9)


# missing or garbled input

@pytest.mark.parametrize("frequency, loss", [
    (None, [1.0]),
    ([], []),
    (FREQUENCY, None),
    (FREQUENCY, [10.0, 9.0, 8.0]),
    (FREQUENCY, [10.0, math.nan, 8.0, 7.0]),
    (FREQUENCY, [10.0, -math.inf, 8.0, 7.0]),
    ([1e9, -2e9, 3e9, 4e9], [10.0, 9.0, 8.0, 7.0]),
    (FREQUENCY, ["ten", "9", "8", "7"]),
])
def test_worst_rejects_bad_input(frequency, loss):
    with pytest.raises(ReturnLossError):
        worst_return_loss(frequency, loss)


def test_worst_rejects_an_empty_band():
    with pytest.raises(ReturnLossError, match="no frequency"):
        worst_return_loss(FREQUENCY, [10.0, 9.0, 8.0, 7.0], low=5e9, high=6e9)


@pytest.mark.parametrize("arguments", [
    (None, [0.0], [1.0], [-1.0]),
    ([], [], [], []),
    ([0.5, 0.5], [-0.5], [1.0, 1.0], [-1.0, -1.0]),
    ([0.5, math.nan], [-0.5, -0.5], [1.0, 1.0], [-1.0, -1.0]),
    ([0.5], [-0.5], [math.inf], [-1.0]),
    (["half"], [-0.5], [1.0], [-1.0]),
    ([1.0], [-1.0], [1.0], [-1.0]),
])
def test_port_rejects_bad_input(arguments):
    with pytest.raises(ReturnLossError):
        port_impedance(*arguments)


def test_port_rejects_a_bad_series_resistance():
    with pytest.raises(ReturnLossError):
        port_impedance(0.5, -0.5, 1.0, -1.0, side_ohm=0)


def test_impedances_without_a_reading_fail():
    with pytest.raises(ReturnLossError):
        reflection(-100.0)
    with pytest.raises(ReturnLossError):
        shunt_conductance(0.0)
    with pytest.raises(ReturnLossError):
        shunt_capacitance(50.0, 0.0)
    with pytest.raises(ReturnLossError):
        shunt_capacitance([50.0, 60.0], [1e9, 2e9, 3e9])
    with pytest.raises(ReturnLossError):
        return_loss_db([])


def test_missing_vector_fails():
    waves = {"frequency": np.array([1e9]), "v(padp)": np.array([0.5 + 0j])}
    with pytest.raises(ReturnLossError, match="v\\(padn\\)"):
        take(waves, "frequency", "v(padp)", "v(padn)")
    with pytest.raises(ReturnLossError):
        take({}, "frequency")
    with pytest.raises(ReturnLossError):
        take({"frequency": np.array([])}, "frequency")


def test_sweep_without_the_frequency_fails():
    with pytest.raises(ReturnLossError):
        at_frequency(FREQUENCY, [1.0, 2.0, 3.0, 4.0], 8e9)
