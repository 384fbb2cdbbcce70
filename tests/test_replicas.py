import math
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import replicas  # noqa: E402
from model.calibration import CalibrationPoint  # noqa: E402

VDD = 1.2


def term_values(ohm, rref=200.0, current=3.5e-3):
    values = {}
    for code, side in enumerate(ohm):
        values[f"replica_drop_v_{code}"] = current * side
        values[f"rref_drop_v_{code}"] = current * rref
        values[f"replica_current_a_{code}"] = current
        values[f"rref_current_a_{code}"] = current
    return values


def falling_ohm():
    return [261.0 - 2.0 * code for code in range(replicas.CODES)]


# termination tables

def test_term_tables_give_the_model_the_drop_difference():
    tables = replicas.term_tables(term_values(falling_ohm()))
    assert tables["rref_ohm"] == pytest.approx(200.0)
    assert tables["replica_current_a"] == pytest.approx(3.5e-3)
    assert tables["replica_ohm"][30] == pytest.approx(201.0)
    assert tables["replica_side_ohm"][30] == pytest.approx(50.25)


def test_term_tables_fail_on_a_missing_code():
    values = term_values(falling_ohm())
    del values["replica_drop_v_17"]
    with pytest.raises(replicas.ReplicaError):
        replicas.term_tables(values)


def test_term_tables_fail_on_a_reversed_current():
    values = term_values(falling_ohm())
    values["rref_current_a_3"] = -3.5e-3
    with pytest.raises(replicas.ReplicaError):
        replicas.term_tables(values)


def test_trip_code_is_the_first_code_that_says_down():
    v_in = [3.5e-3 * (ohm - 200.0) for ohm in falling_ohm()]
    assert replicas.trip_code(v_in) == 31
    assert replicas.step_volts(v_in, 31) == pytest.approx(7e-3)


def test_trip_code_fails_without_a_trip_or_with_a_rising_input():
    with pytest.raises(replicas.ReplicaError):
        replicas.trip_code([1.0] * 64)
    with pytest.raises(replicas.ReplicaError):
        replicas.trip_code([code - 31.5 for code in range(64)])


def test_room_shrinks_with_offset_in_both_signs():
    v_in = [3.5e-3 * (ohm - 200.0) for ohm in falling_ohm()]
    assert replicas.room(v_in, 0.0) == (31, 32)
    assert replicas.room(v_in, 15e-3) == replicas.room(v_in, -15e-3) == (29, 30)
    # a trip near code 1 leaves no room for 10 mV
    near_end = [3.5e-3 * (ohm - 259.0) for ohm in falling_ohm()]
    with pytest.raises(replicas.ReplicaError):
        replicas.room(near_end, 10e-3)


# swing tables

def swing_values(emphasis_codes=(0, 7)):
    values = {}
    for code in range(replicas.CODES):
        values[f"swing_load_drop_v_{code}"] = 0.6 * 400 / (400 + code)
        values[f"swing_load_current_a_{code}"] = 1.5e-3
        values[f"threshold_load_drop_v_{code}"] = 0.75 * 400 / (400 + code)
        values[f"threshold_load_current_a_{code}"] = 1.5e-3
        values[f"threshold_current_a_{code}"] = 50e-6 * code
        for emphasis in emphasis_codes:
            values[f"swing_current_a_{100 * emphasis + code}"] = 0.75e-3 + 25e-6 * code + 1e-6 * emphasis
    return values


def test_swing_tables_build_a_calibration_point():
    tables = replicas.swing_tables(swing_values(), (0, 7))
    assert tables["swing_load_ohm"][0] == pytest.approx(400.0)
    assert tables["threshold_load_ohm"][0] == pytest.approx(500.0)
    assert tables["threshold_current_a"][30] == pytest.approx(1.5e-3)
    assert tables["swing_current_a"][7][32] == pytest.approx(1.557e-3)
    terms = replicas.term_tables(term_values(falling_ohm()))
    point = CalibrationPoint(corner="tt", temp=27, vcc=2.5, replica_ohm=terms["replica_ohm"], rref_ohm=terms["rref_ohm"],
                             replica_current_a=terms["replica_current_a"], **tables)
    point.check()
    # swing too small at trial code 0 asks for more, and too large at 63 asks for less
    assert point.decision("swing", 0, 0, 26, 0, 30) == 1
    assert point.decision("swing", 0, 63, 26, 0, 30) == 0


def test_swing_tables_fail_on_a_missing_emphasis_code():
    with pytest.raises(replicas.ReplicaError):
        replicas.swing_tables(swing_values((0,)), (0, 7))


def test_emphasis_loop_is_rewritten_and_checked():
    text = "foreach emphasis 0 7\n"
    assert replicas._emphasis_loop(text, range(8)) == "foreach emphasis 0 1 2 3 4 5 6 7\n"
    with pytest.raises(replicas.ReplicaError):
        replicas._emphasis_loop(text, [8])
    with pytest.raises(replicas.ReplicaError):
        replicas._emphasis_loop("no loop here\n", [0])


def test_tracking_loop_is_rewritten_and_checked():
    text = "foreach tracked 32\n"
    assert replicas._tracking_loop(text, [22, 33]) == "foreach tracked 22 33\n"
    with pytest.raises(replicas.ReplicaError):
        replicas._tracking_loop(text, [64])
    with pytest.raises(replicas.ReplicaError):
        replicas._tracking_loop(text, [])
    with pytest.raises(replicas.ReplicaError):
        replicas._tracking_loop("no loop here\n", [32])


def test_tracking_reads_each_emphasis_and_code():
    values = {"tracking_ratio_32": 0.98, "tracking_ratio_732": 1.02, "tracking_ratio_22": 0.5, "tracking_ratio_722": 2.0}
    found = replicas.tracking(values, (0, 7), (22, 32))
    assert found == {(0, 22): 0.5, (0, 32): 0.98, (7, 22): 2.0, (7, 32): 1.02}


def test_tracking_fails_on_a_missing_or_negative_ratio():
    with pytest.raises(replicas.ReplicaError):
        replicas.tracking({"tracking_ratio_32": 0.98}, (0, 7), (32,))
    with pytest.raises(replicas.ReplicaError):
        replicas.tracking({"tracking_ratio_32": -0.98, "tracking_ratio_732": 1.0}, (0, 7), (32,))


# comparator

def comparator_run(offset_v, delay=1e-9, periods=40, span=10e-3, step=1e-11):
    """Waveforms of an ideal comparator with offset_v on a ramp, cmp_swap alternating."""
    total = periods * replicas.PERIOD
    count = int(total / step)
    time_s = [index * step for index in range(count)]
    v_in = [-span + 2 * span * t / total for t in time_s]
    clock, swap, decision = [], [], []
    held, edge = 0.0, None
    for t, value in zip(time_s, v_in):
        period, phase = divmod(t, replicas.PERIOD)
        high = phase >= replicas.PERIOD / 2
        swapped = int(period) % 2 == 1
        clock.append(VDD if high else 0.0)
        swap.append(VDD if swapped else 0.0)
        if high and edge != period:
            edge = period
            seen = -value if swapped else value
            target = VDD if seen + offset_v > 0 else 0.0
        if high and phase - replicas.PERIOD / 2 >= delay:
            held = target
        decision.append(held)
    return time_s, v_in, clock, swap, decision


@pytest.mark.parametrize("offset_v", [2.5e-3, -2.5e-3])
def test_offset_has_its_sign(offset_v):
    records = replicas.decisions(*comparator_run(offset_v), VDD)
    assert replicas.offset(records) == pytest.approx(offset_v, abs=0.6e-3)


def test_decision_delay_is_read_from_the_rising_edge():
    records = replicas.decisions(*comparator_run(1e-3, delay=2e-9), VDD)
    assert max(record[3] for record in records) == pytest.approx(2e-9, abs=0.05e-9)


def test_an_undecided_output_fails():
    time_s, v_in, clock, swap, decision = comparator_run(1e-3)
    decision = [VDD / 2] * len(decision)
    with pytest.raises(replicas.ReplicaError):
        replicas.decisions(time_s, v_in, clock, swap, decision, VDD)


def test_a_ramp_that_never_crosses_the_offset_fails():
    records = replicas.decisions(*comparator_run(20e-3), VDD)
    with pytest.raises(replicas.ReplicaError):
        replicas.offset(records)


def test_a_clock_that_never_runs_fails():
    time_s, v_in, _, swap, decision = comparator_run(1e-3, periods=4)
    with pytest.raises(replicas.ReplicaError):
        replicas.decisions(time_s, v_in, [0.0] * len(time_s), swap, decision, VDD)


def test_three_sigma_takes_mean_and_spread():
    assert replicas.three_sigma([1.0, -1.0, 1.0, -1.0]) == pytest.approx(3 * math.sqrt(4 / 3))
    assert replicas.three_sigma([2.0, 2.0, 2.0]) == pytest.approx(2.0)


def test_mismatch_header_takes_the_mismatch_sections_and_the_seed():
    lines = replicas.spice.mismatch_header(replicas.spice.CORNERS["tt"], 5)
    assert any(line.endswith("mos_tt_mismatch") for line in lines)
    assert any(line.endswith("hbt_typ_mismatch") for line in lines)
    assert not any("dio_tt_mismatch" in line for line in lines)
    assert lines[-1] == ".option seed=5"


def test_comparator_runs_once_under_gear_and_fails_as_the_run_does(monkeypatch, tmp_path):
    calls = []

    def figures(folder, deck, label, raw):
        calls.append(deck)
        return dict(offset_v=1e-3, decision_time_s=2e-9)

    monkeypatch.setattr(replicas, "_figures", figures)
    header = ["* test header", ".param vdd=1.2 vcc=2.5"]
    assert replicas.comparator_figures(tmp_path, header, "t") == dict(offset_v=1e-3, decision_time_s=2e-9)
    assert len(calls) == 1
    assert "option method=gear" in calls[0] and "tran 0.2n 5.12u 0 0.1n" in calls[0]

    def always_turns(folder, deck, label, raw):
        raise replicas.ReplicaError("the decisions turn 0 times over the ramp")

    monkeypatch.setattr(replicas, "_figures", always_turns)
    with pytest.raises(replicas.ReplicaError):
        replicas.comparator_figures(tmp_path, header, "t")

    def time_step(folder, deck, label, raw):
        raise replicas.spice.SimulationError("ngspice failed: Timestep too small; time = 1e-7")

    monkeypatch.setattr(replicas, "_figures", time_step)
    with pytest.raises(replicas.spice.SimulationError):
        replicas.comparator_figures(tmp_path, header, "t")

def test_points_scale_the_supplies(monkeypatch):
    for name in ("SIGNOFF_HEADER", "SIGNOFF_CORNER"):
        monkeypatch.delenv(name, raising=False)
    monkeypatch.setenv("CORNER", "tt")
    plain = dict(replicas.points())
    assert list(plain) == ["tt_t27", "tt_t-40", "tt_t105"]
    assert ".param vcc=2.5" in plain["tt_t27"]
    low = dict(replicas.points(0.95))
    assert list(low) == ["tt_s0.95_t27", "tt_s0.95_t-40", "tt_s0.95_t105"]
    assert any(line.startswith(".param vcc=2.37") for line in low["tt_s0.95_t105"])
    assert ".temp 105" in low["tt_s0.95_t105"]
    with pytest.raises(replicas.ReplicaError):
        replicas.points(0.5)


# comparator offset at DC

CASES = ROOT / "tests" / "cases"


def sweep_file(path, offset_v, swapped, gain=5.7, vdd=VDD):
    """A wrdata file of the DC deck for a latch with offset_v: op - om = gain * (+-v_in + offset_v)."""
    rows = []
    for step in range(-100, 101):
        v_in = step * 0.5e-3
        seen = -v_in if swapped else v_in
        latch = gain * (seen + offset_v)
        rows.append(" ".join(f"{value: .10e}" for value in (v_in, v_in, v_in, latch, v_in, vdd if swapped else 0.0)))
    path.write_text("\n".join(rows) + "\n")
    return path


def sweeps(tmp_path, offset_v):
    return (replicas.read_sweep(sweep_file(tmp_path / "straight.txt", offset_v, False)),
            replicas.read_sweep(sweep_file(tmp_path / "swapped.txt", offset_v, True)))


@pytest.mark.parametrize("offset_v", [3.2e-3, -3.2e-3, -9.7e-3])
def test_dc_offset_has_its_size_and_sign(tmp_path, offset_v):
    assert replicas.dc_offset(*sweeps(tmp_path, offset_v), VDD) == pytest.approx(offset_v, abs=1e-6)


def test_dc_offset_of_the_seed_7_sweeps():
    straight = replicas.read_sweep(CASES / "comparator_dc_straight_seed7.txt")
    swapped = replicas.read_sweep(CASES / "comparator_dc_swapped_seed7.txt")
    assert replicas.dc_offset(straight, swapped, VDD) == pytest.approx(-9.205e-3, abs=0.02e-3)


def test_dc_sweeps_given_in_the_wrong_order_fail(tmp_path):
    straight, swapped = sweeps(tmp_path, 2e-3)
    with pytest.raises(replicas.ReplicaError):
        replicas.dc_offset(swapped, straight, VDD)


def test_a_latch_that_crosses_the_wrong_way_fails(tmp_path):
    straight, swapped = sweeps(tmp_path, 2e-3)
    flipped = (straight[0], [-value for value in straight[1]], straight[2])
    with pytest.raises(replicas.ReplicaError):
        replicas.dc_offset(flipped, swapped, VDD)


def test_a_latch_that_never_crosses_or_crosses_twice_fails(tmp_path):
    straight, swapped = sweeps(tmp_path, 60e-3)
    with pytest.raises(replicas.ReplicaError):
        replicas.dc_offset(straight, swapped, VDD)
    v_in = [step * 1e-3 for step in range(-5, 6)]
    with pytest.raises(replicas.ReplicaError):
        replicas.latch_crossing(v_in, [abs(value) - 2e-3 for value in v_in], True)


def test_a_missing_or_garbled_sweep_fails(tmp_path):
    with pytest.raises(replicas.ReplicaError):
        replicas.read_sweep(tmp_path / "absent.txt")
    path = sweep_file(tmp_path / "cut.txt", 1e-3, False)
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines[:50] + [lines[50][:40]] + lines[51:]) + "\n")
    with pytest.raises(replicas.ReplicaError):
        replicas.read_sweep(path)
    path.write_text("\n".join(lines[:50] + [lines[50].replace("e", "x", 1)] + lines[51:]) + "\n")
    with pytest.raises(replicas.ReplicaError):
        replicas.read_sweep(path)
    path.write_text("")
    with pytest.raises(replicas.ReplicaError):
        replicas.read_sweep(path)


def test_dc_sweep_line_is_rewritten_and_checked():
    text = f"x\n{replicas.DC_SWEEP_LINE}\n"
    assert replicas._dc_sweep(text, None) == text
    assert "dc vin -0.02 0.02 0.0002" in replicas._dc_sweep(text, 20e-3)
    with pytest.raises(replicas.ReplicaError):
        replicas._dc_sweep(text, 2.0)
    with pytest.raises(replicas.ReplicaError):
        replicas._dc_sweep("no sweep\n", None)


def test_comparator_offset_runs_the_dc_deck_once_and_fails_without_its_files(monkeypatch, tmp_path):
    calls = []

    def run(text, folder, name):
        calls.append(text)
        for sweep, swapped in (("straight", False), ("swapped", True)):
            sweep_file(Path(folder) / f"comparator_{sweep}_t.txt", -1.5e-3, swapped)
        return "", {"vdd_v": VDD}

    monkeypatch.setattr(replicas.spice, "run", run)
    header = ["* test header", ".param vdd=1.2 vcc=2.5"]
    assert replicas.comparator_offset(tmp_path, header, "t") == pytest.approx(-1.5e-3, abs=1e-6)
    assert len(calls) == 1
    assert "wrdata comparator_straight_t.txt" in calls[0] and "wrdata comparator_swapped_t.txt" in calls[0]
    assert not any(line.split()[:1] in (["tran"], [".tran"]) for line in calls[0].splitlines())

    monkeypatch.setattr(replicas.spice, "run", lambda text, folder, name: ("", {"vdd_v": VDD}))
    with pytest.raises(replicas.ReplicaError):
        replicas.comparator_offset(tmp_path, header, "t")
