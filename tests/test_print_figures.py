import math

import pytest

from wachtel import spice


def test_figures_print_as_name_equals_value_with_the_cpu_seconds_last(capsys):
    spice.print_figures({"swing_mvppd": 731.912, "soa_warnings": 0})
    lines = capsys.readouterr().out.splitlines()
    assert lines[:2] == ["swing_mvppd = 731.912", "soa_warnings = 0"]
    name, value = lines[2].split(" = ")
    assert name == "cpu_s" and float(value) >= 0


@pytest.mark.parametrize("bad", [math.nan, math.inf, -math.inf])
def test_a_figure_that_is_not_finite_prints_nothing(bad, capsys):
    with pytest.raises(spice.SimulationError):
        spice.print_figures({"return_loss_db": 11.6, "boost_max_db": bad})
    assert capsys.readouterr().out == ""
