import sys
from dataclasses import replace
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "tests")]

import link as bench  # noqa: E402
from model import link  # noqa: E402
from test_link import ideal_transmitter  # noqa: E402

UI = link.UI


def known_link():
    main = np.clip(np.arange(17 * int(UI / link.STEP)) * link.STEP / 20e-12 - 3.0, 0, 1)
    return link.Link(ideal_transmitter(main=main, reversal=90e-12, slice_amps=2.9e-3),
                     link.Network(termination_ohm=48.0, stage_farad=150e-15))


def deck_runs(source, scale=1.0):
    """Step-deck waveforms as a deck made from a known link would give them."""
    grid = np.arange(0, 104 * UI, link.STEP)
    runs = {}
    for code in bench.FIT_CODES:
        current = source.transmitter.current(grid, link.STEP_BITS, code) * scale
        runs[code] = (grid, current, link.respond(current, source.network.stage_to_pad),
                      link.respond(current, source.network.stage_to_far))
    return runs


def raw_waves(runs, code):
    grid, current, pad, far = runs[code]
    return {"time": grid, "i(vdrvp)": -current / 2, "i(vdrvn)": current / 2, "v(padp)": pad / 2,
            "v(padn)": -pad / 2, "v(rxp)": far / 2, "v(rxn)": -far / 2}


def test_step_waves_take_the_current_into_the_stage_node():
    runs = deck_runs(known_link())
    grid, current, pad, far = bench.step_waves(raw_waves(runs, 0))
    assert np.allclose(current, runs[0][1][:current.size], atol=1e-9)
    assert np.allclose(pad, runs[0][2][:pad.size], atol=1e-9)
    assert current[int(10 * UI / link.STEP)] > 0


def test_step_waves_refuse_missing_and_short_runs():
    waves = raw_waves(deck_runs(known_link()), 0)
    without = dict(waves)
    del without["v(rxp)"]
    with pytest.raises(bench.LinkBenchError):
        bench.step_waves(without)
    short = {key: value[:2000] for key, value in waves.items()}
    with pytest.raises(bench.LinkBenchError):
        bench.step_waves(short)


def test_check_of_the_link_against_its_own_decks():
    source = known_link()
    found = bench.check(source, deck_runs(source), 1e-4)
    assert found.pad_err_pct < 0.5
    assert found.isolated_err_pct < 0.5
    assert found.pulse_1010_err_pct < 0.5
    assert found.far_err_pct < 0.5
    assert found.network_rms_mv == pytest.approx(0.1)


def test_check_sees_a_factor_of_two():
    source = known_link()
    found = bench.check(source, deck_runs(source, scale=0.5), 1e-4)
    # the model swings twice what the decks show
    assert found.isolated_err_pct == pytest.approx(100.0, rel=0.05)
    assert found.pulse_1010_err_pct == pytest.approx(100.0, rel=0.05)
    # a slice that slews for twice as long is all but invisible in the 1010 amplitude, but not in
    # the waveforms
    slower = replace(source, transmitter=replace(source.transmitter, reversal=180e-12))
    found = bench.check(slower, deck_runs(source), 1e-4)
    assert found.pad_err_pct > 50
    assert found.far_err_pct > 20


def test_fit_recovers_a_known_link():
    source = known_link()
    runs = deck_runs(source)
    grid, current, pad, _ = runs[0]
    network, rms = link.fit_network(grid, current, pad, source.network.pad_farad, source.network.inductor)
    assert network.termination_ohm == pytest.approx(48.0, rel=0.01)
    transmitter = link.fit_transmitter(grid, current, runs[7][1])
    assert transmitter.reversal == pytest.approx(90e-12, rel=0.05)
    fitted = link.Link(transmitter, network)
    assert bench.check(fitted, runs, rms).far_err_pct < 2.0


def test_agreement_in_both_orders():
    assert bench.agreement_pct(0.30, 0.25) == pytest.approx(20.0)
    assert bench.agreement_pct(0.25, 0.30) == pytest.approx(100 * 0.05 / 0.30)
    assert bench.agreement_pct(0.5, 0.25) == pytest.approx(100.0)


def test_agreement_refuses_a_closed_lane_eye():
    with pytest.raises(bench.LinkBenchError):
        bench.agreement_pct(0.3, 0.0)
    with pytest.raises(bench.LinkBenchError):
        bench.agreement_pct(float("nan"), 0.3)
