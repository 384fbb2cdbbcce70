import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import bias_cell  # noqa: E402
import term_bias  # noqa: E402


def test_every_block_unit_comes_from_its_own_netlist():
    for cell in {term_bias.BLOCKS[output].split()[0] for output in term_bias.BLOCKS}:
        lines = term_bias.bias_unit(cell)
        assert lines[0] == f".subckt {cell}_unit ibias vss" and lines[-1] == f".ends {cell}_unit"
        assert [line.split()[0] for line in lines[1:-1]] == ["xbd", "xbc", "xbs", "xbdec", "cwib"]


def test_the_final_mux_unit_carries_eight_fingers_and_a_retimer_one():
    fingers = lambda cell: next(line for line in term_bias.bias_unit(cell) if line.startswith("xbd ")).split()
    assert "m=8" in fingers("final_mux") and not any(word.startswith("m=") for word in fingers("cml_dff"))
    assert bias_cell.OUTPUTS["ifm"] == 8 and bias_cell.OUTPUTS["irt0"] == 1


def test_a_cell_without_its_whole_unit_fails(tmp_path, monkeypatch):
    cells = tmp_path / "cells"
    cells.mkdir()
    text = (ROOT / "cells/cml_dff.sp").read_text()
    (cells / "cml_dff.sp").write_text("\n".join(line for line in text.splitlines() if not line.startswith("xbdec")) + "\n")
    monkeypatch.setattr(term_bias, "ROOT", tmp_path)
    with pytest.raises(term_bias.measure.MeasurementError):
        term_bias.bias_unit("cml_dff")
    (cells / "cml_dff.sp").write_text(text.replace(".subckt cml_dff ", ".subckt other "))
    with pytest.raises(term_bias.measure.MeasurementError):
        term_bias.bias_unit("cml_dff")


def test_every_output_has_a_block_or_a_stand_in_and_sums_to_the_budget():
    assert set(term_bias.BLOCKS) | set(term_bias.STAND_INS) == set(bias_cell.OUTPUTS)
    assert sum(bias_cell.current(output) for output in bias_cell.OUTPUTS) == pytest.approx(2.3e-3)


def test_a_stand_in_needs_a_100_ua_output():
    assert any(" ipd " in line for line in bias_cell.stand_in("ipd", "vbn"))
    with pytest.raises(ValueError):
        bias_cell.stand_in("irt0", "vbn")
