import json
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[2]
sys.path[:0] = [str(ROOT), str(ROOT / "benches"), str(ROOT / "tests" / "logic"), str(ROOT / "rtl")]

import harness  # noqa: E402
import logic  # noqa: E402
import make_bit_order  # noqa: E402
import make_points  # noqa: E402
from wachtel import bit_order  # noqa: E402

CASES = ROOT / "tests" / "cases"
RESULTS = CASES / "logic_results.xml"
TT = CASES / "calibration_tt_synthetic.json"


def test_results_count_failures_errors_and_skips():
    names = ["bringup_tt", "rref_open", "time_out", "gearbox_bit_order", "drift"]
    found = logic.case_results(RESULTS, names)
    assert found == {"bringup_tt": True, "rref_open": False, "time_out": False,
                     "gearbox_bit_order": False, "drift": True}
    assert logic.case_results(RESULTS, list(reversed(names))) == found


def test_results_with_a_missing_duplicate_or_garbled_case_fail(tmp_path):
    with pytest.raises(logic.LogicError):
        logic.case_results(RESULTS, ["bringup_tt", "offset_plus_15mv"])
    text = RESULTS.read_text()
    doubled = tmp_path / "doubled.xml"
    doubled.write_text(text.replace('name="drift"', 'name="bringup_tt"'))
    with pytest.raises(logic.LogicError):
        logic.case_results(doubled, ["bringup_tt"])
    garbled = tmp_path / "garbled.xml"
    garbled.write_text(text[:len(text) // 2])
    with pytest.raises(logic.LogicError):
        logic.case_results(garbled, ["bringup_tt"])
    with pytest.raises(logic.LogicError):
        logic.case_results(tmp_path / "absent.xml", ["bringup_tt"])


def test_reset_printout_is_read_and_a_short_one_fails():
    text = (CASES / "logic_reset_output.txt").read_text()
    assert logic.reset_unknowns(text) == 5
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(text.replace("reset_unknowns = 5\n", ""))
    with pytest.raises(logic.LogicError):
        logic.reset_unknowns(text.replace("reset_checks = 421", "reset_checks = 0"))


def test_every_case_of_the_module_is_named(tmp_path):
    names = logic.case_names()
    assert len(names) == len(set(names)) >= 6
    for required in ("rref_open", "rref_shorted", "term_comparator_stuck", "time_out", "background_drift"):
        assert required in names
    empty = tmp_path / "empty.py"
    empty.write_text("import cocotb\n\nasync def helper(dut):\n    pass\n")
    with pytest.raises(logic.LogicError):
        logic.case_names(empty)


def test_a_missing_source_fails(tmp_path):
    listing = tmp_path / "sources.f"
    listing.write_text("rtl/tx_logic.sv\nrtl/no_such_module.sv\n")
    with pytest.raises(logic.LogicError):
        logic.sources(listing)


def test_generated_bit_order_matches_the_table(tmp_path):
    assert make_bit_order.render() == make_bit_order.TARGET.read_text()
    text = make_bit_order.TARGET.read_text()
    packed = text.split("{")[1].split("}")[0]
    slots = [int(item.split("'d")[1]) for item in packed.split(",")][::-1]
    first = bit_order.stage_first()
    assert slots == [bit_order.slot_of(stream, first) for stream in range(16)]
    broken = tmp_path / "bit_order.rst"
    broken.write_text(bit_order.DOC.read_text().replace("\n15    9\n", "\n15    6\n"))
    with pytest.raises(ValueError):
        make_bit_order.render(broken)


def test_synthetic_points_are_what_the_generator_writes():
    for corner in ("tt", "slow", "fast"):
        saved = json.loads((CASES / f"calibration_{corner}_synthetic.json").read_text())
        made = json.loads(json.dumps(make_points.point(corner).__dict__))
        made["swing_current_a"] = {str(key): value for key, value in made["swing_current_a"].items()}
        assert saved == made


def test_trip_codes_move_apart_with_the_offset_sign():
    assert harness.trips(harness.load(TT), "term") == [26, 26]
    raised = harness.trips(harness.load(TT, term_offset_v=15e-3), "term")
    lowered = harness.trips(harness.load(TT, term_offset_v=-15e-3), "term")
    assert raised[0] > 26 > raised[1]
    assert lowered[0] < 26 < lowered[1]
    assert harness.trips(harness.load(TT, rref_ohm=1e6), "term") == [None, None]
    assert harness.mean_code(25, 28) == 27 and harness.mean_code(28, 25) == 27


def test_bringup_settles_on_the_point_and_a_bad_point_fails(tmp_path):
    settled = logic.run_bringup(TT, tmp_path / "tt")
    assert settled["term_code"] == 26 and settled["term_trips"] == [26, 26]
    assert settled["mod_code"] == 20 and settled["data_en"] == 1 and settled["emph_code"] == 7
    assert settled["term_fault"] == 0 and settled["swing_fault"] == 0 and settled["decisions"] > 20

    shorted = tmp_path / "shorted.json"
    shorted.write_text(TT.read_text().replace('"rref_ohm": 200.0', '"rref_ohm": 0.0'))
    failed = logic.run_bringup(shorted, tmp_path / "shorted")
    assert failed["term_fault"] == 1 and failed["data_en"] == 0 and failed["emph_code"] == 0

    garbled = tmp_path / "garbled.json"
    garbled.write_text(TT.read_text()[:200])
    with pytest.raises(logic.LogicError):
        logic.run_bringup(garbled, tmp_path / "garbled")


def test_an_unknown_simulator_fails(tmp_path):
    with pytest.raises(logic.LogicError, match="no simulator"):
        logic.run_cocotb(tmp_path, "training_run", {}, simulator="nosim")
