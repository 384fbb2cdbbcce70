import json
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

from model import calibration as cal  # noqa: E402

# A side as built: fixed leg 81 ohm, leg k 3180 / 2^k ohm, rsil two thirds of each leg
LEG_OHM = np.array([81.0] + [3180.0 / 2 ** k for k in range(6)])
RSIL_SHARE = 2 / 3


def side_ohm(leg_ohm):
    return 1 / (cal.LEG_MATRIX @ (1 / leg_ohm))


def legs(scale=1.0):
    drops = np.array([0.3, 0.7, 1.1, 1.5])
    leg = LEG_OHM * scale
    # the switch part rises by 10 % a volt of drop
    switch = np.array([leg * (1 - RSIL_SHARE) * (1 + 0.1 * (drop - 0.7)) for drop in drops])
    return cal.Legs(drops, np.array([leg * RSIL_SHARE] * len(drops)), switch)


def replica(scale=1.0, threshold_step=cal.THRESHOLD_STEP_A):
    side = side_ohm(LEG_OHM * scale)
    dac = 0.75e-3 + 0.1875e-3 * np.arange(64) / 4
    return {"replica_ohm": 4 * side, "rref_ohm": 200.0, "replica_current_a": 3.5e-3,
            "swing_current_a": {0: dac, 7: dac + 0.05e-3},
            "swing_load_ohm": 8 * side, "threshold_load_ohm": 8 * side,
            "threshold_current_a": threshold_step * np.arange(64)}


def pad_runs(vcc, swing_scale=1.0):
    runs = []
    for emphasis, mod in ((0, 16), (0, 48), (7, 32)):
        current = (6e-3 + 0.1875e-3 * mod) * swing_scale
        high, low = vcc - 0.55, vcc - 0.85
        runs.append(cal.PadRun(emphasis, 26, mod, (high, low), (low, high), (2e-3, 2e-3 + current),
                               (2e-3 + current, 2e-3), (high, low), (low, high)))
    return runs


def parameters(vcc, scale=1.0, **offsets):
    return cal.Parameters.fit(replica(scale), {"term": offsets.get("term", 0.0), "swing": offsets.get("swing", 0.0)},
                              legs(scale), pad_runs(vcc), vcc)


def model(scale_cold=1.0, scale_hot=1.45):
    points = {}
    for temp, vcc in cal.box(2.5):
        scale = scale_cold if temp < 0 else scale_hot
        points[(temp, vcc)] = parameters(vcc, scale)
    return cal.Model("test", points)


# trackers

def test_trip_code_is_the_first_code_that_says_down():
    assert cal.trip_code([True] * 20 + [False] * 44) == 20
    assert cal.trip_code([True] * 64) is None
    assert cal.trip_code([False] * 64) is None


def test_live_code_rounds_up_at_a_half():
    assert cal.live_code(20, 23) == 22
    assert cal.live_code(23, 20) == 22
    assert cal.live_code(20, 22) == 21


def test_term_decision_says_up_when_the_replica_is_high():
    point = model().at(-40, 2.5)
    high = max(range(64), key=lambda code: point.replica_ohm[code])
    assert point.term_input_v(high) > 0
    assert point.decision("term", 0, high) == 1
    assert point.decision("term", 1, high) == 0


def test_offset_moves_the_trip_codes_apart_but_not_their_mean():
    clean = model().at(-40, 2.5)
    straight, swapped = clean.trip_codes("term")
    assert straight == swapped
    for offset in (0.02, -0.02):
        clean.term_offset_v = offset
        moved = clean.trip_codes("term")
        assert moved[0] != moved[1]
        assert abs(cal.live_code(*moved) - straight) <= 1
    clean.term_offset_v = 0.02
    up_first = clean.trip_codes("term")
    clean.term_offset_v = -0.02
    assert clean.trip_codes("term") == up_first[::-1]


def test_expected_termination_code_gives_50_ohm():
    point = model().at(-40, 2.5)
    term, modulation = point.expected_codes(0, 30)
    assert point.replica_ohm[term] / 4 == pytest.approx(50, rel=0.03)
    # at the live modulation code the replica's drop meets the threshold's
    assert point.swing_current_a[0][modulation] == pytest.approx(30 * cal.THRESHOLD_STEP_A, rel=0.05)


def test_a_replica_that_cannot_reach_50_ohm_pins():
    point = model().at(-40, 2.5)
    point.rref_ohm = 20.0
    assert point.expected_codes(0, 30) == (None, None)


# fits

def test_code_table_recovers_leg_conductances():
    weights, rest = cal.fit_code_table(side_ohm(LEG_OHM), conductance=True)
    assert 1 / weights == pytest.approx(LEG_OHM, rel=1e-9)
    assert rest == pytest.approx(np.ones(64), rel=1e-9)


def test_code_table_keeps_what_the_bits_do_not_explain():
    table = 1e-3 * np.arange(64) + 0.5e-3
    table[40] += 0.2e-3
    weights, rest = cal.fit_code_table(table)
    assert cal.code_table(weights, rest) == pytest.approx(table, rel=1e-12)


def test_legs_give_the_side_at_the_drop():
    built = legs()
    assert built.side_ohm(0.7)[0] == pytest.approx(81.0, rel=1e-9)
    assert built.side_ohm(1.0)[0] == pytest.approx(81.0 * (1 + 0.1 * 0.3 / 3), rel=1e-9)
    with pytest.raises(cal.CalibrationError):
        built.side_ohm(1.6)


def test_pad_run_reads_swing_and_switched_current():
    run = cal.PadRun(0, 26, 32, (1.95, 1.60), (1.60, 1.95), (8e-3, 21e-3), (21e-3, 8e-3), (1.94, 1.61),
                     (1.61, 1.94))
    assert run.swing_mvppd() == pytest.approx(660.0)
    assert run.switched_a() == pytest.approx(13e-3)
    assert run.drops_v(2.5) == pytest.approx((0.55, 0.90))


def test_pad_run_with_the_data_swapped_fails():
    run = cal.PadRun(0, 26, 32, (1.6, 1.95), (1.95, 1.6), (8e-3, 21e-3), (21e-3, 8e-3), (1.61, 1.94),
                     (1.94, 1.61))
    with pytest.raises(cal.CalibrationError):
        run.swing_mvppd()


def test_fitted_corner_reproduces_its_inputs():
    fitted = model().at(-40, 2.5)
    assert fitted.replica_ohm == pytest.approx(4 * side_ohm(LEG_OHM), rel=1e-9)
    assert fitted.swing_current_a[7][10] - fitted.swing_current_a[0][10] == pytest.approx(0.05e-3, rel=1e-6)
    assert fitted.threshold_current_a[30] == pytest.approx(1.5e-3, rel=1e-9)


def test_resistances_blend_as_resistances():
    # 81 ohm cold and 1.45 times that hot: mid-way is 1.225 times, not the 1.183 of blended conductances
    fitted = model().at(32.5, 2.5)
    assert fitted.replica_ohm[0] == pytest.approx(4 * 81.0 * 1.225, rel=1e-9)


def test_outside_the_box_fails():
    fitted = model()
    for temp, vcc in ((106, 2.5), (27, 2.6), (27, 2.3)):
        with pytest.raises(cal.CalibrationError):
            fitted.at(temp, vcc)


def test_the_fit_needs_four_points():
    points = {key: parameters(key[1]) for key in cal.box(2.5)[:3]}
    with pytest.raises(cal.CalibrationError):
        cal.Model("test", points)


def test_a_fit_at_the_top_vcc_alone_blends_as_the_whole_box_does_there():
    # the 5 % low points differ, so any weight on them would show
    whole = cal.Model("test", {(temp, vcc): parameters(vcc, (1.0 if temp < 0 else 1.45) * (1.1 if vcc < 2.5 else 1.0))
                               for temp, vcc in cal.box(2.5)})
    top = cal.Model("test", {key: value for key, value in whole.points.items() if key[1] == 2.5})
    assert top.supplies == [2.5]
    for temp in (-40, 27, 105):
        assert top.at(temp, 2.5).replica_ohm == whole.at(temp, 2.5).replica_ohm
        assert top.at(temp, 2.5).pad_swing_mvppd == whole.at(temp, 2.5).pad_swing_mvppd
    assert whole.at(27, 2.4375).replica_ohm != whole.at(27, 2.5).replica_ohm
    for temp, vcc in ((27, 2.4375), (27, 2.6), (106, 2.5)):
        with pytest.raises(cal.CalibrationError):
            top.at(temp, vcc)
    with pytest.raises(cal.CalibrationError):
        cal.Model("test", {key: value for key, value in whole.points.items() if key[0] < 0})


# replica against pads

def test_gaps_read_the_pads_against_the_replicas():
    fitted = model()
    point, pads = fitted.at(-40, 2.5), fitted.pads(-40, 2.5)
    code = 26
    pads.ohm_high[0][code] = point.replica_ohm[code] / 4 * 1.04
    pads.ohm_low[0][code] = point.replica_ohm[code] / 4 * 0.98
    high, low = pads.term_gap_pct(point, code, 0)
    assert high == pytest.approx(4.0)
    assert low == pytest.approx(-2.0)
    pads.current_a[0][code] = 8 * point.swing_current_a[0][code] * 0.97
    assert pads.swing_gap_pct(point, code, 0) == pytest.approx(-3.0)


def test_pad_swing_follows_the_termination_code():
    fitted = model()
    low_ohm = fitted.at(-40, 2.5, term_code=60)
    high_ohm = fitted.at(-40, 2.5, term_code=10)
    assert high_ohm.pad_swing_mvppd[0][32] > low_ohm.pad_swing_mvppd[0][32]


def test_pads_sit_at_their_fitted_levels_at_the_fitted_codes():
    # emphasis code 7 has one run, at DAC code 32, where the pads' table is read
    pads = cal.pads_from(parameters(2.5).values)
    assert pads.drops_v[7][26] == pytest.approx((0.55, 0.85), abs=1e-6)


def test_pad_levels_scale_with_the_side_resistance():
    drops = np.array([0.2, 0.8, 1.4, 2.0])
    flat = cal.Legs(drops, np.array([LEG_OHM * RSIL_SHARE] * 4), np.array([LEG_OHM * (1 - RSIL_SHARE)] * 4))
    side = side_ohm(LEG_OHM)
    # linear legs carry drop / side, so 0.7 V at code 26 is this common current
    common = 0.7 / side[26]
    split = 0.15 / cal.differential_load_ohm(side[26])
    high, low = cal.pad_levels(flat, np.arange(64), common, split)
    for code in (0, 26, 63):
        middle = 0.7 * side[code] / side[26]
        half = 0.15 * cal.differential_load_ohm(side[code]) / cal.differential_load_ohm(side[26])
        assert high[code] == pytest.approx(middle - half, rel=1e-6)
        assert low[code] == pytest.approx(middle + half, rel=1e-6)
    # code 0 is 81 ohm a side, so its pads sit 1.66 times lower than at code 26
    assert (high[0] + low[0]) / 2 == pytest.approx(0.7 * 81.0 / side[26], rel=1e-6)
    # twice the split current doubles the pads' difference at the same code
    high2, low2 = cal.pad_levels(flat, np.full(3, 26), common, [split, 2 * split, split])
    assert low2[1] - high2[1] == pytest.approx(2 * (low2[0] - high2[0]), rel=1e-6)


def test_side_current_is_the_integral_of_its_conductance():
    drops = np.array([0.2, 0.8, 1.4, 2.0])
    flat = cal.Legs(drops, np.array([LEG_OHM * RSIL_SHARE] * 4), np.array([LEG_OHM * (1 - RSIL_SHARE)] * 4))
    assert flat.current_each([0.5, 1.0], [0, 0]) == pytest.approx([0.5 / 81.0, 1.0 / 81.0], rel=1e-9)
    # a switch rising 10 % a volt from 0.7 V carries less than its small-signal resistance at 1 V says
    rising = legs()
    assert rising.current_each([1.0], [0])[0] > 1.0 / rising.side_ohm(1.0)[0]


def test_a_pad_past_the_measured_drops_fails():
    # legs measured up to 1.1 V only, where code 0's low pad sits at 1.36 V
    values = dict(parameters(2.5).values)
    for name in ("pad_drops_v", "pad_rsil_ohm", "pad_switch_ohm"):
        values[name] = values[name][:3]
    assert cal.point_from("test", 27, 2.5, values, term_code=26).pad_swing(0, 32) > 0
    point = cal.point_from("test", 27, 2.5, values, term_code=0)
    with pytest.raises(cal.CalibrationError):
        point.pad_swing(0, 32)
    with pytest.raises(cal.CalibrationError):
        point.pad_swing(3, 32)
    assert cal.pad_figures(values, 0, 26, 32)[0] == pytest.approx(
        cal.point_from("test", 27, 2.5, values, term_code=26).pad_swing(0, 32), rel=1e-6)
    with pytest.raises(cal.CalibrationError):
        cal.pad_figures(values, 0, 0, 32)


def test_gaps_are_printed_at_every_fitted_point():
    rows = model().gaps()
    assert len(rows) == 8
    assert {(row["temp"], row["vcc"]) for row in rows} == set(cal.box(2.5))


# files

def test_point_survives_its_file(tmp_path):
    point = model().at(27, 2.45)
    point.save(tmp_path / "point.json")
    again = cal.CalibrationPoint.load(tmp_path / "point.json")
    assert again.replica_ohm == point.replica_ohm
    assert again.swing_current_a[7] == point.swing_current_a[7]
    assert again.pad_swing_mvppd[0] == point.pad_swing_mvppd[0]


@pytest.mark.parametrize("change", [
    lambda data: data["replica_ohm"].pop(),
    lambda data: data.pop("rref_ohm"),
    lambda data: data["swing_current_a"]["0"].__setitem__(3, float("nan")),
    lambda data: data["threshold_load_ohm"].__setitem__(5, -1.0),
    lambda data: data.__setitem__("rref_ohm", -200.0),
    lambda data: data.__setitem__("replica_ohm", "many"),
])
def test_garbled_point_fails(tmp_path, change):
    path = tmp_path / "point.json"
    model().at(27, 2.45).save(path)
    data = json.loads(path.read_text())
    change(data)
    path.write_text(json.dumps(data))
    with pytest.raises(cal.CalibrationError):
        cal.CalibrationPoint.load(path)


def test_shorted_rref_is_a_point_the_logic_meets(tmp_path):
    path = tmp_path / "point.json"
    point = model().at(27, 2.45)
    point.rref_ohm = 0.0
    point.save(path)
    assert cal.CalibrationPoint.load(path).expected_codes(0, 30) == (None, None)


def test_cut_file_fails(tmp_path):
    path = tmp_path / "point.json"
    model().at(27, 2.45).save(path)
    path.write_text(path.read_text()[:500])
    with pytest.raises(cal.CalibrationError):
        cal.CalibrationPoint.load(path)


# swing against its target

def test_swing_error_in_both_directions():
    assert cal.swing_error_pct(630.0, 30) == pytest.approx(5.0)
    assert cal.swing_error_pct(570.0, 30) == pytest.approx(5.0)
    assert cal.swing_error_pct(315.0, 15) == pytest.approx(5.0)
    assert cal.swing_error_pct(600.0, 30) == 0


@pytest.mark.parametrize("swing, threshold", [(-600.0, 30), (float("nan"), 30), (600.0, 0), (600.0, 64), (600.0, 30.0)])
def test_swing_error_refuses_garbled_input(swing, threshold):
    with pytest.raises(cal.CalibrationError):
        cal.swing_error_pct(swing, threshold)


def test_replica_path_alone_gives_a_point_without_pads():
    values = cal.Parameters.fit(replica(), {"term": 0.0, "swing": 0.0}).values
    point = cal.point_from("test", 27, 2.5, values)
    assert point.pad_ohm == {} and point.pad_swing_mvppd == {}
    assert point.expected_codes(0, 30)[0] is not None
    with pytest.raises(cal.CalibrationError):
        cal.Parameters.fit(replica(), {"term": 0.0, "swing": 0.0}, legs(), None, 2.5)


def test_common_current_follows_the_dac_code():
    drops = np.array([0.2, 0.8, 1.4, 2.0])
    flat = cal.Legs(drops, np.array([LEG_OHM * RSIL_SHARE] * 4), np.array([LEG_OHM * (1 - RSIL_SHARE)] * 4))
    runs = []
    for emphasis, mod, lift in ((0, 16, 0.0), (0, 48, 0.05), (7, 32, 0.1)):
        current = 6e-3 + 0.1875e-3 * mod
        high, low = 2.5 - 0.55 - lift, 2.5 - 0.85 - lift
        runs.append(cal.PadRun(emphasis, 26, mod, (high, low), (low, high), (2e-3, 2e-3 + current),
                               (2e-3 + current, 2e-3), (high, low), (low, high)))
    found = cal._fit_pads(runs, flat, 2.5)
    side = side_ohm(LEG_OHM)[26]
    # linear legs: 50 mV more of mean drop over 32 DAC codes
    assert found["pad_level_common_step_a"][0] == pytest.approx(0.05 / side / 32, rel=1e-6)
    # emphasis code 7 sits 75 mV lower than the e0 line says at DAC code 32
    assert found["pad_level_common_a"][1] - found["pad_level_common_a"][0] == pytest.approx(0.075 / side, rel=1e-6)


# a line through the box

def ramp_points(scale_cold=1.0, scale_hot=1.45):
    return {(-40.0, 2.5): parameters(2.5, scale_cold), (105.0, 2.375): parameters(2.375, scale_hot)}


def test_a_line_reproduces_its_ends_and_blends_resistances_between_them():
    line = cal.LineModel("test", ramp_points())
    assert line.at(-40, 2.5).replica_ohm == pytest.approx(4 * side_ohm(LEG_OHM), rel=1e-9)
    assert line.at(105, 2.375).replica_ohm == pytest.approx(4 * side_ohm(LEG_OHM * 1.45), rel=1e-9)
    # a quarter of the way: 81 ohm and 1.45 times that blend to 1.1125 times as resistances
    assert line.at(-3.75, 2.46875).replica_ohm[0] == pytest.approx(4 * 81.0 * 1.1125, rel=1e-9)


def test_a_line_differs_from_the_box_on_its_diagonal_only_where_the_box_twists():
    # The threshold DAC is the same at all four points, so it has no twist. The legs are 1.1 times
    # longer at 2.375 V at both ends, and resistances that scale together do not add, so they twist.
    box = cal.Model("test", {(temp, vcc): parameters(vcc, (1.0 if temp < 0 else 1.45) * (1.1 if vcc < 2.5 else 1.0))
                             for temp, vcc in cal.box(2.5)})
    line = cal.LineModel("test", {key: box.points[key] for key in ((-40.0, 2.5), (105.0, 2.375))})
    assert line.at(32.5, 2.4375).threshold_current_a == pytest.approx(box.at(32.5, 2.4375).threshold_current_a,
                                                                       rel=1e-9)
    assert line.at(32.5, 2.4375).replica_ohm != pytest.approx(box.at(32.5, 2.4375).replica_ohm, rel=1e-3)


def test_a_point_off_the_line_fails():
    line = cal.LineModel("test", ramp_points())
    for temp, vcc in ((32.5, 2.5), (32.5, 2.375), (-41, 2.5), (106, 2.375)):
        with pytest.raises(cal.CalibrationError):
            line.at(temp, vcc)


def test_a_line_with_a_middle_point_blends_between_neighbours():
    points = {**ramp_points(), (32.5, 2.4375): parameters(2.4375, 2.0)}
    line = cal.LineModel("test", points)
    assert line.at(32.5, 2.4375).replica_ohm[0] == pytest.approx(4 * 81.0 * 2.0, rel=1e-9)
    assert line.at(-3.75, 2.46875).replica_ohm[0] == pytest.approx(4 * 81.0 * 1.5, rel=1e-9)
    assert line.at(68.75, 2.40625).replica_ohm[0] == pytest.approx(4 * 81.0 * 1.725, rel=1e-9)
    with pytest.raises(cal.CalibrationError):
        cal.LineModel("test", {**ramp_points(), (32.5, 2.5): parameters(2.5)})


def test_a_line_needs_two_temperatures_and_one_set_of_parameters():
    with pytest.raises(cal.CalibrationError):
        cal.LineModel("test", {(-40.0, 2.5): parameters(2.5)})
    with pytest.raises(cal.CalibrationError):
        cal.LineModel("test", {(-40.0, 2.5): parameters(2.5), (-40.0, 2.375): parameters(2.375)})
    points = ramp_points()
    points[(105.0, 2.375)] = cal.Parameters.fit(replica(1.45), {"term": 0.0, "swing": 0.0})
    with pytest.raises(cal.CalibrationError):
        cal.LineModel("test", points)


def test_a_model_file_names_its_blend():
    assert type(cal.model_from("box", "test", model().points)) is cal.Model
    assert type(cal.model_from("line", "test", ramp_points())) is cal.LineModel
    with pytest.raises(cal.CalibrationError):
        cal.model_from("line", "test", {(-40.0, 2.5): parameters(2.5)})
    with pytest.raises(cal.CalibrationError):
        cal.model_from("spline", "test", ramp_points())


def test_a_blend_of_some_parameters_equals_the_whole_blend():
    line = cal.LineModel("test", ramp_points())
    names = ["replica_ohm_legs", "rref_ohm"]
    some = line.parameters(10.0, 2.5 - 50 / 145 * 0.125, names)
    whole = line.parameters(10.0, 2.5 - 50 / 145 * 0.125)
    assert sorted(some) == names
    assert np.array_equal(some["replica_ohm_legs"], whole["replica_ohm_legs"])


def test_pad_figures_at_one_code_equal_the_point_tables():
    fitted = model()
    for temp, vcc, term, mod in ((-40, 2.5, 26, 24), (32.5, 2.4375, 40, 31), (105, 2.375, 60, 40)):
        point = fitted.at(temp, vcc, term_code=term)
        for emphasis in (0, 7):
            swing, ohm = fitted.pad_figures(temp, vcc, emphasis, term, mod)
            assert swing == pytest.approx(point.pad_swing_mvppd[emphasis][mod], rel=1e-6)
            assert ohm == pytest.approx(point.pad_ohm[emphasis][term], rel=1e-6)
    assert fitted.pad_figures(-40, 2.5, 7, 26, 40)[0] > fitted.pad_figures(-40, 2.5, 7, 26, 24)[0]
    with pytest.raises(cal.CalibrationError):
        fitted.pad_figures(-40, 2.5, 3, 26, 24)
    with pytest.raises(cal.CalibrationError):
        cal.pad_figures(cal.Parameters.fit(replica(), {"term": 0.0, "swing": 0.0}).values, 7, 26, 24)
