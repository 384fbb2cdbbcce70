import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

from model import link  # noqa: E402
from wachtel import channel  # noqa: E402

UI = link.UI


# inductor

def test_inductor_matches_its_cell():
    spiral = link.Inductor()
    assert spiral.inductance == pytest.approx(0.704e-9, rel=2e-3)
    assert spiral.oxide_farad == pytest.approx(88.8e-15, rel=2e-3)
    assert spiral.series_impedance(0.0).real == pytest.approx(0.588 + 0.099, rel=5e-3)
    assert link.Inductor(temp=105).series_impedance(0.0).real == pytest.approx(0.89, abs=0.01)


def test_inductor_resistance_rises_with_frequency():
    spiral = link.Inductor()
    dc, high = spiral.series_impedance(np.array([0.0, 8e9])).real
    # skin effect: 2.9 times R_dc at 8 GHz on the spiral
    assert 2.0 < high / dc < 3.5


# responses

def test_resistor_scales_the_current():
    current = np.concatenate([np.zeros(50), np.ones(50)]) * 2e-3
    assert np.allclose(link.respond(current, lambda f: 25 + 0 * f), 25 * current)
    assert not np.allclose(link.respond(current, lambda f: 50 + 0 * f), 25 * current)


def test_rc_pole_step():
    resistance, capacitance = 50.0, 2e-12
    current = np.concatenate([np.zeros(100), np.ones(900)])
    volts = link.respond(current, lambda f: resistance / (1 + 2j * np.pi * f * resistance * capacitance))
    time = (np.arange(current.size) - 100 + 1) * link.STEP
    expected = np.where(time > 0, resistance * (1 - np.exp(-np.maximum(time, 0) / (resistance * capacitance))), 0)
    assert np.max(np.abs(volts - expected)) < 0.01 * resistance


def test_lossless_line_delays_by_its_length():
    delay = 137e-12

    def transfer(freq):
        s21, _ = channel.s_from_abcd(channel.delay_abcd(freq, delay))
        return s21

    current = np.concatenate([np.zeros(200), np.ones(1800)])
    volts = link.respond(current, transfer)
    crossing = np.argmax(volts > 0.5)
    assert (crossing - 200) * link.STEP == pytest.approx(delay, abs=2 * link.STEP)


def test_response_needs_a_finite_current():
    with pytest.raises(link.LinkError):
        link.respond([0.0, np.nan, 1.0], lambda f: 1 + 0 * f)
    with pytest.raises(link.LinkError):
        link.respond([1.0], lambda f: 1 + 0 * f)


# network

def test_network_dc_divider():
    network = link.Network(termination_ohm=50.0)
    line = channel.LADDER.side_resistance() + 50.0
    spiral = network.inductor.series_impedance(0.0).real
    stage = 1 / (1 / 50.0 + 1 / (spiral + line))
    assert network.stage_to_pad(np.array([0.0]))[0].real == pytest.approx(stage * line / (spiral + line), rel=1e-6)
    assert network.pad_to_far(np.array([0.0]))[0].real == pytest.approx(50.0 / line, rel=1e-6)


def test_network_loses_at_8ghz():
    network = link.Network()
    far = abs(network.pad_to_far(np.array([8e9]))[0])
    # the channel's 14 dB between 100 ohm ports, a little more with the far pad's capacitance
    assert -20 * np.log10(far) == pytest.approx(14.5, abs=1.0)


def test_network_refuses_bad_values():
    with pytest.raises(link.LinkError):
        link.Network(termination_ohm=-50.0)
    with pytest.raises(link.LinkError):
        link.Network(pad_farad=float("nan"))


# emphasis slices

def step_drive(count, at, sign=1):
    drive = np.full(count, -1.0 * sign)
    drive[at:] = sign
    return drive


def test_slice_slews_at_its_tail_current():
    reversal = 90e-12
    current = link.slew(step_drive(1000, 100), reversal, 40.0)
    assert current.max() == pytest.approx(1.0, abs=0.01)
    # the charge moved is the full reversal: normalised current times time equals the reversal time
    assert current.sum() * link.STEP == pytest.approx(reversal, rel=0.01)
    assert np.count_nonzero(current > 0.5) * link.STEP == pytest.approx(reversal, rel=0.05)


def test_slice_twice_the_reversal_lasts_twice_as_long():
    short = np.count_nonzero(link.slew(step_drive(1000, 100), 60e-12, 40.0) > 0.5)
    long = np.count_nonzero(link.slew(step_drive(1000, 100), 120e-12, 40.0) > 0.5)
    assert long / short == pytest.approx(2.0, rel=0.05)


def test_slice_falling_edge_gives_negative_current():
    current = link.slew(step_drive(1000, 100, sign=-1), 90e-12, 40.0)
    assert current.min() == pytest.approx(-1.0, abs=0.01)
    assert current.max() <= 1e-9


def test_slice_state_carries_from_bit_to_bit():
    # With a reversal of 1.5 UI each 1010 edge finds the capacitor part way and reverses it
    # again at the full tail current; a sum of isolated pulses would let the old pulse cancel the new.
    bits = np.array([0, 0] + [1, 0] * 8)
    time = np.arange(0, bits.size * UI, link.STEP)
    times, signs = link.edges(bits)
    drive = link.base_drive(time, times, signs, 0.0, 5e-12)
    current = link.slew(drive, 1.5 * UI, 40.0)
    last_edge = int(times[-1] / link.STEP)
    assert abs(current[last_edge + 10:last_edge + 25]).mean() == pytest.approx(1.0, abs=0.02)
    single = link.slew(link.base_drive(time, times[:1], signs[:1], 0.0, 5e-12), 1.5 * UI, 40.0)
    superposed = sum(np.roll(single, int((edge - times[0]) / link.STEP)) * sign * signs[0]
                     for edge, sign in zip(times, signs))
    assert abs(superposed[last_edge + 10:last_edge + 25]).mean() < 0.1


def test_slice_refuses_bad_parameters():
    with pytest.raises(link.LinkError):
        link.slew(np.zeros(10), 0.0, 8.0)
    with pytest.raises(link.LinkError):
        link.slew(np.zeros(10), 90e-12, -1.0)


# edges and the transmitter

def test_edges_with_duty_error():
    times, signs = link.edges(np.array([1, 0, 0, 1, 1, 0]), duty_error=2e-12)
    assert list(signs) == [1, -1, 1, -1]
    assert np.allclose(times, [0, UI + 2e-12, 3 * UI + 2e-12, 5 * UI + 2e-12])
    times, _ = link.edges(np.array([0, 0, 1, 0]), duty_error=2e-12)
    assert np.allclose(times, [2 * UI, 3 * UI + 2e-12])


def test_edges_refuse_garbled_bits():
    with pytest.raises(link.LinkError):
        link.edges(np.array([0, 2, 1]))
    with pytest.raises(link.LinkError):
        link.edges(np.array([]))


def ideal_transmitter(**changes):
    main = np.concatenate([np.zeros(int(UI / link.STEP)), np.ones(int(UI / link.STEP))])
    values = dict(main=main, low_amps=-12e-3, swing_amps=24e-3, slice_amps=3e-3, reversal=80e-12, sharpness=8.0,
                  base_delay=20e-12, base_edge=20e-12)
    values.update(changes)
    return link.Transmitter(**values)


def test_transmitter_levels():
    transmitter = ideal_transmitter()
    time = np.arange(0, 10 * UI, link.STEP)
    current = transmitter.current(time, np.array([0, 0, 1, 1, 1, 1, 0, 0, 0, 0]), 0)
    assert current[int(UI / link.STEP)] == pytest.approx(-12e-3)
    assert current[int(5.5 * UI / link.STEP)] == pytest.approx(12e-3)
    assert transmitter.current(time, np.array([0, 0, 1, 1, 1, 1, 0, 0, 0, 0]), 0, swing_scale=2.0)[
        int(5.5 * UI / link.STEP)] == pytest.approx(24e-3)


def test_transmitter_emphasis_adds_slices():
    transmitter = ideal_transmitter()
    time = np.arange(0, 10 * UI, link.STEP)
    bits = np.array([0, 0, 1, 1, 1, 1, 0, 0, 0, 0])
    boost = transmitter.current(time, bits, 7) - transmitter.current(time, bits, 0)
    assert boost.max() == pytest.approx(7 * 3e-3, rel=0.02)
    assert boost.min() == pytest.approx(-7 * 3e-3, rel=0.02)
    assert (transmitter.current(time, bits, 3) - transmitter.current(time, bits, 0)).max() == pytest.approx(
        3 * 3e-3, rel=0.02)


def test_transmitter_refuses_bad_codes_and_values():
    transmitter = ideal_transmitter()
    time = np.arange(0, 4 * UI, link.STEP)
    with pytest.raises(link.LinkError):
        transmitter.current(time, np.array([0, 1, 0, 1]), 8)
    with pytest.raises(link.LinkError):
        transmitter.current(time, np.array([0, 1, 0, 1]), 3, swing_scale=0.0)
    with pytest.raises(link.LinkError):
        ideal_transmitter(reversal=-1e-12)
    with pytest.raises(link.LinkError):
        ideal_transmitter(main=np.array([0.0, np.nan] * 200))


# fits

def test_network_fit_recovers_known_values():
    network = link.Network(termination_ohm=45.0, stage_farad=120e-15, pad_farad=150e-15)
    time = np.arange(0, 40 * UI, link.STEP)
    current = ideal_transmitter().current(time, link.STEP_BITS[:40], 0)
    pad = link.respond(current, network.stage_to_pad)
    found, rms = link.fit_network(time, current, pad, 150e-15, link.Inductor())
    assert found.termination_ohm == pytest.approx(45.0, rel=0.01)
    assert found.stage_farad == pytest.approx(120e-15, rel=0.03)
    assert rms < 1e-3


def test_transmitter_fit_recovers_the_slices():
    known = ideal_transmitter(main=np.clip(np.arange(17 * int(UI / link.STEP)) * link.STEP / 20e-12 - 3.0, 0, 1),
                              reversal=90e-12, slice_amps=2.9e-3)
    time = np.arange(0, 72 * UI, link.STEP)
    off = known.current(time, link.STEP_BITS, 0)
    on = known.current(time, link.STEP_BITS, 7)
    found = link.fit_transmitter(time, off, on)
    assert found.reversal == pytest.approx(90e-12, rel=0.05)
    assert found.slice_amps == pytest.approx(2.9e-3, rel=0.05)
    assert found.low_amps == pytest.approx(-12e-3, rel=0.01)
    assert found.swing_amps == pytest.approx(24e-3, rel=0.01)


def test_transmitter_fit_refuses_a_falling_step_and_no_emphasis():
    known = ideal_transmitter(main=np.clip(np.arange(17 * int(UI / link.STEP)) * link.STEP / 20e-12 - 3.0, 0, 1))
    time = np.arange(0, 72 * UI, link.STEP)
    off = known.current(time, link.STEP_BITS, 0)
    with pytest.raises(link.LinkError):
        link.fit_transmitter(time, -off, -known.current(time, link.STEP_BITS, 7))
    with pytest.raises(link.LinkError):
        link.fit_transmitter(time, off, off)
    with pytest.raises(link.LinkError):
        link.fit_transmitter(time[:100], off[:100], off[:100])


# measurements

def test_on_grid_refuses_garbled_waveforms():
    with pytest.raises(link.LinkError):
        link.on_grid([0.0, 2e-12, 1e-12], [0.0, 1.0, 2.0])
    with pytest.raises(link.LinkError):
        link.on_grid([0.0, 1e-12], [0.0, float("inf")])
    with pytest.raises(link.LinkError):
        link.on_grid([0.0, 1e-12], [0.0])


def test_deviation_peak_and_amplitude():
    grid = np.arange(0, 10 * UI, link.STEP)
    deck = np.where((grid >= 2 * UI) & (grid < 3 * UI), 0.6, 0.0)
    model = 0.9 * deck
    assert link.deviation_pct(grid, model, deck, (0, 10), 0.6) == pytest.approx(10.0)
    assert link.deviation_pct(grid, model, deck, (0, 10), 1.2) == pytest.approx(5.0)
    assert link.peak_error_pct(grid, model, deck, (1, 5)) == pytest.approx(10.0)
    assert link.peak_error_pct(grid, -model, -deck, (1, 5)) == pytest.approx(10.0)
    assert link.peak_error_pct(grid, deck, model, (1, 5)) == pytest.approx(100 * 0.06 / 0.54)
    assert link.amplitude_error_pct(grid, model, deck, (1, 5)) == pytest.approx(10.0)
    # a model of the wrong sign is a large error, not a match
    assert link.peak_error_pct(grid, -deck, deck, (1, 5)) == pytest.approx(200.0)


def test_measurements_refuse_empty_windows_and_flat_decks():
    grid = np.arange(0, 10 * UI, link.STEP)
    flat = np.zeros(grid.size)
    with pytest.raises(link.LinkError):
        link.deviation_pct(grid, flat, flat, (20, 30), 1.0)
    with pytest.raises(link.LinkError):
        link.deviation_pct(grid, flat, flat, (0, 5), 0.0)
    with pytest.raises(link.LinkError):
        link.peak_error_pct(grid, flat, flat, (0, 5))
    with pytest.raises(link.LinkError):
        link.amplitude_error_pct(grid, flat, flat, (0, 5))


def square_wave(count, shift=0.0):
    time = np.arange(0, count * UI, 0.25e-12)
    bits = np.arange(count) % 2
    volts = np.where(bits[np.minimum((time / UI + shift).astype(int), count - 1)] == 1, 0.1, -0.1)
    return time, volts


def test_bathtub_of_clean_crossings():
    time, volts = square_wave(64)
    phases = np.linspace(-0.5, 0.5, 401)
    centre = 10.5 * UI
    rate = link.bathtub(time, volts, centre, 40, phases, 0.5e-12)
    assert rate[200] < 1e-30
    width = link.bathtub_width(phases, rate, 1e-12)
    sigma = 0.5e-12 / UI
    # each side gives up 7.03 sigma at 1e-12, with one crossing a bit (1010)
    assert width == pytest.approx(1 - 2 * 7.03 * sigma, abs=0.005)
    assert link.bathtub_width(phases, link.bathtub(time, volts, centre, 40, phases, 1e-12), 1e-12) == pytest.approx(
        1 - 4 * 7.03 * sigma, abs=0.005)


def test_bathtub_moves_with_the_crossings():
    time, volts = square_wave(64, shift=0.05)
    phases = np.linspace(-0.5, 0.5, 401)
    rate = link.bathtub(time, volts, 10.5 * UI, 40, phases, 0.5e-12)
    # crossings 0.05 UI early move the open phases 0.05 UI early too
    inside = phases[rate < 1e-12]
    assert (inside.min() + inside.max()) / 2 == pytest.approx(-0.05, abs=0.005)


def test_bathtub_refuses_bad_input():
    time, volts = square_wave(16)
    with pytest.raises(link.LinkError):
        link.bathtub(time, volts, 2.5 * UI, 8, np.linspace(-0.5, 0.5, 11), 0.0)
    with pytest.raises(link.LinkError):
        link.bathtub(time, np.full(time.size, 0.1), 2.5 * UI, 8, np.linspace(-0.5, 0.5, 11), 0.5e-12)
    with pytest.raises(link.LinkError):
        link.bathtub_width(np.linspace(0.5, -0.5, 11), np.zeros(11), 1e-12)
    assert link.bathtub_width(np.linspace(-0.5, 0.5, 11), np.full(11, 0.1), 1e-12) == 0.0


# the link

class FixedEyes(link.Link):
    """A link whose eyes are given, to check which code the sweep picks."""

    heights = {}

    def eye(self, bits, emphasis, swing_scale=1.0, count=link.COMPARED, after=link.COMPARE_AFTER):
        from wachtel import eye, farend

        height, width, errors = self.heights[emphasis]
        return farend.FarEnd(errors, 0, count, 0, 0.0, eye.Eye(height, width, 0.0))


@pytest.mark.parametrize("order", [1, -1])
def test_best_emphasis_takes_the_highest_eye(order):
    heights = {code: (0.1 + 0.01 * code * order, 0.8, 0) for code in link.EMPHASIS_CODES}
    fixed = FixedEyes(ideal_transmitter(), link.Network())
    fixed.heights = heights
    best, _ = fixed.best_emphasis(np.zeros(8, dtype=np.uint8))
    assert best == (7 if order == 1 else 0)


def test_best_emphasis_avoids_errors():
    fixed = FixedEyes(ideal_transmitter(), link.Network())
    fixed.heights = {code: (0.1, 0.8, 0) for code in link.EMPHASIS_CODES}
    fixed.heights[5] = (0.3, 0.8, 2)
    fixed.heights[4] = (0.2, 0.8, 0)
    assert fixed.best_emphasis(np.zeros(8, dtype=np.uint8))[0] == 4


def test_far_end_of_an_ideal_link():
    transmitter = ideal_transmitter(slice_amps=0.0)
    network = link.Network()
    model = link.Link(transmitter, network)
    bits = np.zeros(260, dtype=np.uint8)
    bits[8:250] = 1
    time, volts = model.far_end(bits, 0)
    dc = network.stage_to_far(np.array([0.0]))[0].real
    assert volts[0] == pytest.approx(-12e-3 * dc, rel=1e-4)
    # the skin effect's slow tail: 91 % of the swing 40 UI after the edge, 96 % after 240
    late = [np.interp((8 + after) * UI + 2.2e-9, time, volts) for after in (40, 240)]
    assert late[0] == pytest.approx(0.91 * 12e-3 * dc, rel=0.02)
    assert late[1] == pytest.approx(0.96 * 12e-3 * dc, rel=0.02)
    # the channel's delay, about 2.2 ns with the pads
    assert 2.0e-9 < time[np.argmax(volts > 0)] - 8 * UI < 2.4e-9


def test_edge_sum_equals_the_sum_over_the_whole_grid():
    time = np.arange(0, 40 * UI, link.STEP)
    starts = np.array([3, 4, 9, 10, 11, 25]) * UI + 7e-12
    signs = np.array([1, -1, 1, -1, 1, -1])

    def shape(offset):
        return np.clip(offset / (3 * UI), 0.0, 1.0) ** 2

    expected = sum(sign * np.where(time - start < 0, 0.0, shape(time - start)) for start, sign in zip(starts, signs))
    found = link.edge_sum(time, starts, signs, 0.0, 3 * UI, shape)
    assert np.allclose(found, expected, rtol=0, atol=1e-12)
    # after the last falling edge has settled every edge has cancelled
    assert found[-1] == pytest.approx(0.0, abs=1e-12)
    assert found[int(20 * UI / link.STEP)] == pytest.approx(1.0)


def test_far_end_with_its_transfer_kept_equals_a_fresh_response():
    main = np.concatenate([np.zeros(int(link.UI / link.STEP)), np.linspace(0, 1, int(link.UI / link.STEP))])
    transmitter = link.Transmitter(main=main, low_amps=-12e-3, swing_amps=24e-3, slice_amps=3e-3,
                                   reversal=80e-12, sharpness=8.0, base_delay=20e-12, base_edge=20e-12)
    model = link.Link(transmitter, link.Network())
    bits = np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1] * 3)
    for scale in (1.0, 0.9):
        time, volts = model.far_end(bits, 7, scale)
        _, current = model.stage_current(bits, 7, scale)
        assert np.allclose(volts, link.respond(current, model.network.stage_to_far), rtol=0, atol=1e-12)
    assert len(model.far_transfers) == 1
    # a window ten times as long lands on another FFT size, so it gets its own grid
    model.far_end(np.tile(bits, 10), 7)
    assert len(model.far_transfers) == 2
    # a Link with another network starts without the kept transfers
    assert model.with_network(receiver_ohm=60.0).far_transfers == {}



def test_slices_slewed_together_equal_each_slewed_alone():
    time = np.arange(0, 40 * UI, link.STEP)
    patterns = [np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1] * 4), np.array([1, 0] * 20), np.zeros(40, dtype=int)]
    drives = np.stack([link.base_drive(time, *link.edges(bits), 20e-12, 20e-12) for bits in patterns], axis=1)
    together = link.slew_columns(drives, 80e-12, 8.0)
    for column in range(len(patterns)):
        alone = link.slew(drives[:, column], 80e-12, 8.0)
        assert np.allclose(together[:, column], alone, rtol=0, atol=1e-12)
    assert np.max(np.abs(together[:, 1])) > 0.1 and np.max(np.abs(together[:, 2])) == 0.0
    with pytest.raises(link.LinkError):
        link.slew_columns(drives[:, 0], 80e-12, 8.0)
    with pytest.raises(link.LinkError):
        link.slew_columns(drives, 0.0, 8.0)


def test_a_remembered_far_end_equals_a_fresh_one_at_any_scale():
    transmitter = ideal_transmitter()
    model = link.Link(transmitter, link.Network())
    patterns = [np.array([0, 1, 1, 0, 1, 0, 0, 0, 1, 1] * 3), np.array([1, 1, 0, 0, 1, 0, 1, 0, 0, 1] * 3)]
    model.remember([*patterns, patterns[0]], 7)
    assert len(model.far_ends) == 2
    for bits in patterns:
        for scale in (1.0, 1.07, 0.93):
            time, volts = model.far_end(bits, 7, scale)
            fresh_time, fresh = link.Link(transmitter, link.Network()).far_end(bits, 7, scale)
            assert np.array_equal(time, fresh_time)
            assert np.allclose(volts, fresh, rtol=0, atol=1e-12)
            assert np.max(np.abs(fresh)) > 0.1
    # another emphasis code is not remembered, and a bad scale still fails
    assert not np.allclose(model.far_end(patterns[0], 0)[1], model.far_end(patterns[0], 7)[1])
    with pytest.raises(link.LinkError):
        model.far_end(patterns[0], 7, 0.0)
    with pytest.raises(link.LinkError):
        model.remember([patterns[0], patterns[0][:20]], 7)
