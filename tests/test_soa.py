from pathlib import Path

import numpy as np
import pytest

from wachtel import soa

CASES = Path(__file__).resolve().parent / "cases"
FINISHED = "\nNo. of Data Rows : 100\n"


def test_warnings_counted_in_a_log():
    assert soa.warnings((CASES / "soa_warnings.log").read_text()) == 3


def test_clean_log_gives_zero():
    assert soa.warnings("Circuit: * clean" + FINISHED) == 0


@pytest.mark.parametrize("log", [None, "", "   \n", "Circuit: * cut short before the analysis\n"])
def test_missing_or_unfinished_log_fails(log):
    with pytest.raises(soa.SoaError):
        soa.warnings(log)


def test_unread_warning_line_fails():
    with pytest.raises(soa.SoaError):
        soa.warnings("Vce exceeded its limit somewhere" + FINISHED)


CELLS = [("main", "c1", "b1", "e1"), ("main", "c2", "b2", "e2"), ("slice", "c3", "b3", "e3")]


def waves(**nodes):
    time = np.linspace(0, 1e-9, 11)
    found = {"time": time}
    for name, value in nodes.items():
        found[f"v({name})"] = np.full(time.size, float(value)) if np.isscalar(value) else np.asarray(value)
    return found


def test_cell_stress_known_values():
    found = soa.cell_stress(waves(c1=2.0, b1=1.5, e1=0.7, c2=1.9, b2=2.0, e2=0.6, c3=2.1, b3=1.4, e3=0.65), CELLS)
    assert found["main"]["vce_max"] == pytest.approx(1.3)
    assert found["main"]["vbc_max"] == pytest.approx(0.1)
    assert found["main"]["emitter_min"] == pytest.approx(0.6)
    assert found["slice"]["vce_max"] == pytest.approx(1.45)
    assert found["slice"]["vbc_max"] == pytest.approx(-0.7)


def test_cell_stress_worst_in_either_order():
    one = dict(c1=2.0, b1=1.5, e1=0.7, c2=2.4, b2=1.5, e2=0.7, c3=2.0, b3=1.4, e3=0.7)
    two = dict(c1=2.4, b1=1.5, e1=0.7, c2=2.0, b2=1.5, e2=0.7, c3=2.0, b3=1.4, e3=0.7)
    assert soa.cell_stress(waves(**one), CELLS)["main"]["vce_max"] == pytest.approx(1.7)
    assert soa.cell_stress(waves(**two), CELLS)["main"]["vce_max"] == pytest.approx(1.7)


def test_begin_leaves_out_the_start():
    collector = np.full(11, 2.0)
    collector[0] = 3.0
    nodes = dict(c1=collector, b1=1.5, e1=0.7, c2=2.0, b2=1.5, e2=0.7, c3=2.0, b3=1.4, e3=0.7)
    assert soa.cell_stress(waves(**nodes), CELLS)["main"]["vce_max"] == pytest.approx(2.3)
    assert soa.cell_stress(waves(**nodes), CELLS, begin=0.15e-9)["main"]["vce_max"] == pytest.approx(1.3)


def test_missing_or_garbled_node_fails():
    nodes = dict(c1=2.0, b1=1.5, e1=0.7, c2=2.0, b2=1.5, e2=0.7, c3=2.0, b3=1.4)
    with pytest.raises(soa.SoaError):
        soa.cell_stress(waves(**nodes), CELLS)
    nodes["e3"] = [0.7] * 5
    with pytest.raises(soa.SoaError):
        soa.cell_stress(waves(**nodes), CELLS)
    with pytest.raises(soa.SoaError):
        soa.cell_stress({}, CELLS)
