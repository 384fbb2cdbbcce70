import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import calibrate  # noqa: E402
from model import calibration as cal  # noqa: E402

DROPS = [0.4, 0.55, 0.7, 0.85, 1.0, 1.15]
LEG_OHM = [81.0] + [3180.0 / 2 ** k for k in range(6)]


def leg_waves(rsil_share=2 / 3):
    """The leg deck's readings for legs that split rsil_share : 1 - rsil_share at every drop, 1 V of AC."""
    waves = {}
    for index in range(3):
        prefix = f"s{index + 1}"
        for side, node in (("p", "sp"), ("n", "sn")):
            conductance = [1 / ohm for ohm in LEG_OHM]
            waves[f"i(v{prefix}f{side})"] = np.array([-conductance[0]])
            waves[f"i(v{prefix}a{side})"] = np.array([-sum(conductance)])
            for leg in range(6):
                waves[f"i(v{prefix}m{leg}{side})"] = np.array([-(sum(conductance) - conductance[leg + 1])])
            for leg in ["f", *range(6)]:
                waves[f"v(x{prefix}a.{node}{leg})"] = np.array([1 - rsil_share])
    return waves


def test_legs_split_rsil_from_switch():
    legs = calibrate.legs_from(leg_waves(), DROPS)
    assert legs.drops_v.tolist() == DROPS
    assert legs.rsil_ohm[0] == pytest.approx([ohm * 2 / 3 for ohm in LEG_OHM], rel=1e-9)
    assert legs.switch_ohm[3] == pytest.approx([ohm / 3 for ohm in LEG_OHM], rel=1e-9)
    assert legs.side_ohm(0.7)[0] == pytest.approx(81.0, rel=1e-9)


def test_legs_with_the_current_sign_swapped_fail():
    waves = {key: -value if key.startswith("i(") else value for key, value in leg_waves().items()}
    with pytest.raises(calibrate.CalibrateError):
        calibrate.legs_from(waves, DROPS)


def test_legs_with_a_missing_reading_fail():
    waves = leg_waves()
    del waves["v(xs2a.sn3)"]
    with pytest.raises(calibrate.CalibrateError):
        calibrate.legs_from(waves, DROPS)
    with pytest.raises(calibrate.CalibrateError):
        calibrate.legs_from(leg_waves(), DROPS[:5])


def test_side_drops_keep_the_sides_apart():
    run = cal.PadRun(0, 26, 32, (1.95, 1.60), (1.61, 1.94), (8e-3, 21e-3), (21e-3, 8e-3))
    assert calibrate.side_drops(run, 2.5) == pytest.approx([0.55, 0.90, 0.89, 0.56])
    assert calibrate.SIDE_CASES[1] == ("n", "high")


def test_side_above_vcc_fails():
    run = cal.PadRun(0, 26, 32, (2.6, 1.60), (1.61, 1.94), (8e-3, 21e-3), (21e-3, 8e-3))
    with pytest.raises(calibrate.CalibrateError):
        calibrate.side_drops(run, 2.5)


def test_header_moves_temperature_and_supplies(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("CORNER", "slow")
    lines = calibrate.header_for(-40, 2.25625)
    assert lines[-3:] == [".temp -40", ".param vdd=1.083", ".param vcc=2.25625"]
    assert sum(line.startswith(".temp") for line in lines) == 1
    assert any(line.endswith("mos_ss") for line in lines)


def test_header_with_a_seed_takes_the_mismatch_sections(monkeypatch):
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    monkeypatch.setenv("CORNER", "tt")
    lines = calibrate.header_for(27, 2.5, seed=3)
    assert any(line.endswith("mos_tt_mismatch") for line in lines)
    assert any(line.endswith("hbt_typ_mismatch") for line in lines)
    assert any(line.endswith(" dio_tt") for line in lines)
    assert ".option seed=3" in lines


def test_signoff_header_is_edited(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt sample 1\n.lib models/cornerMOSlv.lib mos_tt_mismatch\n.option seed=1\n.temp 27\n"
                      ".param vdd=1.2\n.param vcc=2.5\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    monkeypatch.setenv("CORNER", "tt")
    lines = calibrate.header_for(105, 2.375)
    assert lines == ["* tt sample 1", ".lib models/cornerMOSlv.lib mos_tt_mismatch", ".option seed=1", ".temp 105",
                     ".param vdd=1.14", ".param vcc=2.375"]


def test_header_without_a_temperature_fails(monkeypatch, tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".lib models/cornerMOSlv.lib mos_tt\n.param vdd=1.2 vcc=2.5\n")
    monkeypatch.setenv("SIGNOFF_HEADER", str(header))
    with pytest.raises(calibrate.CalibrateError):
        calibrate.header_for(105, 2.375)


# the flow, with the decks and the logic stood in by the model's own test points

def stand_in(monkeypatch):
    sys.path.insert(0, str(ROOT / "tests"))
    import test_model_calibration as synthetic

    ran, spans = [], []
    stand_in.spans = spans

    def fitted_point(folder, header, label, vcc, pads=True, span=None):
        ran.append(label if pads else f"{label} replicas")
        spans.append(span)
        scale = 1.0 if "-40" in " ".join(header) else 1.45
        offsets = {"term": 0.0, "swing": 0.0, "swing_term_code": 28}
        if not pads:
            return cal.Parameters.fit(synthetic.replica(scale), offsets), offsets
        return synthetic.parameters(vcc, scale), offsets

    def bring_up(path, folder, emphasis):
        point = cal.CalibrationPoint.load(path)
        term, modulation = point.expected_codes(emphasis, calibrate.THRESHOLD)
        return dict(term_code=term, mod_code=modulation, data_en=1, term_fault=0, swing_fault=0)

    monkeypatch.setattr(calibrate, "fitted_point", fitted_point)
    monkeypatch.setattr(calibrate, "bring_up", bring_up)
    monkeypatch.setenv("CORNER", "tt")
    monkeypatch.delenv("SIGNOFF_HEADER", raising=False)
    return ran


def test_nominal_run_fits_both_temperatures_at_its_vcc_and_runs_no_check(monkeypatch, tmp_path):
    ran = stand_in(monkeypatch)
    found = calibrate.codes(tmp_path, calibrate.header_for, 27, 2.5)
    assert sorted(ran) == ["fit_t-40_v2.5", "fit_t105_v2.5"]
    assert found["check"] is None and found["model"].supplies == [2.5]
    assert found["point"].temp == 27
    assert cal.CalibrationPoint.load(found["path"]).replica_ohm == found["point"].replica_ohm
    assert found[0]["term_code"] == found[7]["term_code"]


def test_a_run_below_the_corners_vcc_fits_the_whole_box(monkeypatch, tmp_path):
    ran = stand_in(monkeypatch)
    found = calibrate.codes(tmp_path, calibrate.header_for, 27, 2.4375)
    assert len([label for label in ran if label.startswith("fit_")]) == 4
    assert found["model"].supplies == [2.375, 2.5] and found["point"].vcc == 2.4375


def test_fit_keeps_the_whole_box_for_its_other_callers(monkeypatch, tmp_path):
    ran = stand_in(monkeypatch)
    model, comparators, checked = calibrate.fit(tmp_path, calibrate.header_for, 2.5)
    assert len(ran) == 4 and len(comparators) == 4 and checked is None
    assert model.supplies == [2.375, 2.5]
    with pytest.raises(calibrate.CalibrateError):
        calibrate.fit(tmp_path, calibrate.header_for, 2.5, supplies=[2.4])


def test_fit_check_runs_the_point_itself_once_more(monkeypatch, tmp_path):
    ran = stand_in(monkeypatch)
    found = calibrate.codes(tmp_path, calibrate.header_for, 27, 2.5, check=True)
    assert len([label for label in ran if label.startswith("fit_")]) == 2
    assert ran[-1] == "check" and found["check"].temp == 27
    assert "fit check at 27 C 2.5 V" in calibrate.fit_check(found["point"], found["check"], found[0]["term_code"],
                                                            found[0]["mod_code"])


def test_sample_runs_one_point(monkeypatch, tmp_path):
    ran = stand_in(monkeypatch)
    found = calibrate.codes(tmp_path, calibrate.header_for, 27, 2.5, sample=True)
    assert ran == ["direct replicas"]
    assert found["model"] is None
    assert found["point"].pad_ohm == {} and found[0]["term_code"] is not None


def test_run_at_a_box_corner_takes_its_own_point_with_the_pads(monkeypatch, tmp_path):
    ran = stand_in(monkeypatch)
    found = calibrate.codes(tmp_path, calibrate.header_for, 105, 2.5)
    assert ran == ["direct"] and found["check"] is None and found["model"] is None
    assert found["point"].temp == 105 and found[7]["term_code"] is not None
    assert stand_in.spans == [None]


def test_a_sample_takes_the_dc_deck_at_its_own_span(monkeypatch, tmp_path):
    stand_in(monkeypatch)
    calibrate.codes(tmp_path, calibrate.header_for, 27, 2.5, sample=True)
    assert stand_in.spans == [None]


def test_replica_point_takes_the_dc_offset_for_both_loops(monkeypatch, tmp_path):
    import replicas

    monkeypatch.setattr(replicas, "replica_tables", lambda folder, header, label, codes, emphasis: {"codes": codes})
    monkeypatch.setattr(replicas, "comparator_offset", lambda folder, header, label, span=None: -2.5e-3)

    def no_transient(*arguments, **keywords):
        raise AssertionError("calibration ran the comparator's transient deck")

    monkeypatch.setattr(replicas, "comparator_figures", no_transient)
    tables, offsets = calibrate.replica_point(tmp_path, [], "t", 29)
    assert tables == {"codes": [29]}
    assert offsets == {"term": -2.5e-3, "swing": -2.5e-3}

    def garbled(folder, header, label, span=None):
        raise replicas.ReplicaError("the latch outputs cross 0 times over the sweep")

    monkeypatch.setattr(replicas, "comparator_offset", garbled)
    with pytest.raises(calibrate.CalibrateError):
        calibrate.replica_point(tmp_path, [], "t", 29)


def stage_values():
    values = {}
    for data, levels in (("high", (1.95, 1.60)), ("low", (1.60, 1.95))):
        for node, value in zip(("stp", "stn", "padp", "padn"), (*levels, *levels)):
            values[f"{data}_{node}"] = value
        values[f"{data}_drvp"], values[f"{data}_drvn"] = (8e-3, 21e-3) if data == "high" else (21e-3, 8e-3)
    return values


def test_pad_run_reads_both_data_levels(monkeypatch, tmp_path):
    monkeypatch.setattr(calibrate.spice, "run", lambda text, folder, label: ("", stage_values()))
    run = calibrate.pad_run(tmp_path, ["* test header", ".param vdd=1.2 vcc=2.5"], "t", 0, 26, 32)
    assert run.high_v == (1.95, 1.60) and run.low_v == (1.60, 1.95)
    assert run.swing_mvppd() == pytest.approx(700.0)


def test_pad_run_with_a_level_missing_fails(monkeypatch, tmp_path):
    values = stage_values()
    del values["low_stn"]
    monkeypatch.setattr(calibrate.spice, "run", lambda text, folder, label: ("", values))
    with pytest.raises(calibrate.spice.SimulationError):
        calibrate.pad_run(tmp_path, ["* test header", ".param vdd=1.2 vcc=2.5"], "t", 0, 26, 32)
