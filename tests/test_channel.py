import dataclasses
import importlib.util
from pathlib import Path

import numpy as np
import pytest

from wachtel import channel, spice

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

_spec = importlib.util.spec_from_file_location("channel_bench", ROOT / "benches/channel.py")
bench = importlib.util.module_from_spec(_spec)
_spec.loader.exec_module(bench)


def deviation(measured, expected):
    return np.abs(measured / expected - 1)


@pytest.fixture(scope="module")
def sweep(tmp_path_factory):
    return bench.sweep(tmp_path_factory.mktemp("channel_sweep"))


@pytest.fixture(scope="module")
def transient(tmp_path_factory):
    return bench.transient(tmp_path_factory.mktemp("channel_pulse"))


# Ladder against its model

def test_generated_netlist_is_current():
    bench.check_netlist()


def test_sweep_matches_telegrapher(sweep):
    freq, s21 = sweep
    band, upper = freq <= 8e9, (freq > 8e9) & (freq <= 20e9)
    model = channel.LADDER.s21(freq)
    assert deviation(s21[band], model[band]).max() < 0.03
    assert deviation(s21[upper], model[upper]).max() < 0.25

    # twice the loss, an inverted sign or a mirrored phase must all fail the same bound
    for wrong in (model * np.abs(model), -model, np.conj(model)):
        assert deviation(s21[band], wrong[band]).max() > 0.1


def test_loss_at_8ghz(sweep):
    freq, s21 = sweep
    loss = channel.loss_db(freq, s21)
    assert 14.0 <= loss <= 14.5
    assert abs(loss - channel.loss_db(freq, channel.LADDER.s21(freq))) < 0.1
    assert abs(loss - channel.loss_db(freq, channel.physical_s21(freq))) < 0.2


def test_dc_loss_is_resistive_divider(sweep):
    freq, s21 = sweep
    resistance = channel.LADDER.side_resistance()
    assert resistance == pytest.approx(3.05, abs=0.01)
    divider = 2 * channel.PORT / (2 * channel.PORT + resistance)
    assert freq[0] == 0
    assert s21[0].real == pytest.approx(divider, abs=1e-4)
    assert abs(s21[0].imag) < 1e-6
    assert channel.physical_s21([0.0])[0] == pytest.approx(divider, abs=1e-12)
    assert channel.LADDER.s21([0.0])[0] == pytest.approx(divider, abs=1e-12)


def test_transient_pulse_matches_fft(sweep, transient):
    time, voltage, _ = transient
    reference_time, reference = bench.fft_pulse(*sweep)
    assert channel.pulse_error_pct(time, voltage, reference_time, reference) < 2

    # the far-end pulse peaks once, after the line's delay, well below the 1 V sent
    peak = reference_time[np.argmax(reference)]
    delay = sum(segment.delay for segment in channel.SEGMENTS)
    assert delay < peak < delay + 0.3e-9
    assert 0.2 < reference.max() < 0.7


# Loss measurement

def test_loss_db_known_answer():
    freq = np.linspace(0, 20e9, 41)
    assert channel.loss_db(freq, np.full(41, 10 ** (-14.25 / 20))) == pytest.approx(14.25, abs=1e-9)
    sloped = 10 ** (-(freq / 1e9) / 20)
    assert channel.loss_db(freq, sloped) == pytest.approx(8.0, abs=1e-9)
    assert channel.loss_db(freq, sloped, at=7.75e9) == pytest.approx(7.75, abs=1e-9)


@pytest.mark.parametrize("freq, s21, at", [
    (np.linspace(0, 6e9, 7), np.ones(7), 8e9),
    (np.linspace(0, 20e9, 5), np.ones(4), 8e9),
    (np.linspace(0, 20e9, 5), np.array([1, 1, np.nan, 1, 1]), 8e9),
    (np.linspace(20e9, 0, 5), np.ones(5), 8e9),
    (np.linspace(0, 20e9, 5), np.array([1, 1, 0, 1, 1]), 8e9),
])
def test_loss_db_rejects_bad_sweeps(freq, s21, at):
    with pytest.raises(ValueError):
        channel.loss_db(freq, s21, at)


# Pulse from S21

GRID = np.arange(0, 4001) * 25e6


def test_pulse_through_delay():
    delay = 0.5e-9
    time, voltage = channel.pulse_response(GRID, np.exp(-2j * np.pi * GRID * delay), start=20e-12)
    rise = 20e-12 + channel.EDGE / 2 + delay
    fall = rise + channel.UI
    assert np.interp(rise, time, voltage) == pytest.approx(0.5, abs=0.02)
    assert np.interp(fall, time, voltage) == pytest.approx(0.5, abs=0.02)
    assert np.interp(rise + channel.UI / 2, time, voltage) == pytest.approx(1.0, abs=0.02)
    above = time[voltage > 0.5]
    assert above.max() - above.min() == pytest.approx(channel.UI, abs=1.5e-12)
    assert np.interp(rise - channel.EDGE, time, voltage) == pytest.approx(0.0, abs=0.02)
    assert np.interp(fall + channel.EDGE, time, voltage) == pytest.approx(0.0, abs=0.02)


def test_pulse_scales_and_inverts_with_s21():
    _, straight = channel.pulse_response(GRID, np.ones(GRID.size))
    _, half = channel.pulse_response(GRID, np.full(GRID.size, 0.5))
    _, inverted = channel.pulse_response(GRID, -np.ones(GRID.size))
    assert half.max() == pytest.approx(0.5 * straight.max(), rel=1e-9)
    assert inverted.min() == pytest.approx(-straight.max(), rel=1e-9)


@pytest.mark.parametrize("freq, s21", [
    (GRID[1:], np.ones(GRID.size - 1)),
    (np.concatenate([GRID[:10], GRID[11:]]), np.ones(GRID.size - 1)),
    (GRID, np.ones(GRID.size - 1)),
    (GRID, np.where(GRID == GRID[5], np.nan, 1.0)),
    (GRID, np.full(GRID.size, 1j)),
    (GRID[:8], np.ones(8)),
])
def test_pulse_rejects_bad_grids(freq, s21):
    with pytest.raises(ValueError):
        channel.pulse_response(freq, s21)


# Pulse comparison

def test_pulse_error_known_answer():
    time = np.linspace(0, 1e-9, 1001)
    reference = np.exp(-((time - 0.4e-9) / 50e-12) ** 2)
    assert channel.pulse_error_pct(time, reference, time, reference) == pytest.approx(0, abs=1e-12)

    bumped = reference.copy()
    bumped[700] += 0.03
    bumped[200] -= 0.01
    assert channel.pulse_error_pct(time, bumped, time, reference) == pytest.approx(3.0, rel=1e-9)
    bumped[700], bumped[200] = reference[700] + 0.01, reference[200] - 0.03
    assert channel.pulse_error_pct(time, bumped, time, reference) == pytest.approx(3.0, rel=1e-9)

    # normalised to the reference's peak, not the pulse under test
    assert channel.pulse_error_pct(time, 2 * reference, time, reference) == pytest.approx(100, rel=1e-9)
    assert channel.pulse_error_pct(time, reference, time, 2 * reference) == pytest.approx(50, rel=1e-9)


def test_pulse_error_rejects_bad_input():
    time = np.linspace(0, 1e-9, 11)
    wave = np.ones(11)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, wave[:5], time, wave)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time + 2e-9, wave, time, wave)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, np.where(time > 5e-10, np.nan, 1.0), time, wave)
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time, wave, time, np.zeros(11))
    with pytest.raises(ValueError):
        channel.pulse_error_pct(time[::-1], wave, time, wave)


# Inputs

def test_missing_and_cut_sweeps_fail(tmp_path):
    with pytest.raises(spice.SimulationError):
        bench.read_sweep(tmp_path / "absent.raw")
    with pytest.raises(spice.SimulationError):
        bench.read_sweep(CASES / "channel_sweep_cut.dat")


def test_stale_netlist_fails(tmp_path):
    text = channel.LADDER.netlist()
    resistor = next(line for line in text.split("\n") if line.startswith("rdc "))
    value = float(resistor.split()[-1])
    netlist = tmp_path / "channel.sp"

    netlist.write_text(text.replace(resistor, resistor.replace(resistor.split()[-1], f"{value * (1 + 1e-7):.9e}")))
    bench.check_netlist(netlist)
    for stale in (text.replace(resistor, resistor.replace(resistor.split()[-1], f"{value * 2:.6e}")),
                  text.replace("rel=10", "rel=1"), text.replace("xn inn outn", "xn outn inn"), text + "r9 a 0 1\n"):
        netlist.write_text(stale)
        with pytest.raises(spice.SimulationError):
            bench.check_netlist(netlist)
    with pytest.raises(spice.SimulationError):
        bench.check_netlist(tmp_path / "absent.sp")


@pytest.mark.parametrize("change", [dict(length=-0.1), dict(permittivity=0.5), dict(loss_tangent=-0.01),
                                    dict(width=0.0), dict(impedance=float("nan"))])
def test_unphysical_segment_fails(change):
    with pytest.raises(ValueError):
        dataclasses.replace(channel.TRACE, **change)
