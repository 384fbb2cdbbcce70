import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane  # noqa: E402

LOG = """
Using KLU as Direct Linear Solver

Initial Transient Solution
--------------------------

Node                                   Voltage
----                                   -------
vcc                                        2.5
xc2c.sp                               0.395649
XC2C.sn                               0.811805
vbn                                   0.542969

Source                                 Current
------                                 -------
vvcc#branch                         -0.0123
"""


def test_operating_point_reads_the_node_table_only():
    found = lane.operating_point(LOG)
    assert found == {"vcc": 2.5, "xc2c.sp": 0.395649, "xc2c.sn": 0.811805, "vbn": 0.542969}


@pytest.mark.parametrize("log", [
    "no solution here\n",
    "Initial Transient Solution\n--------------------------\n\nNode  Voltage\n----  -------\n\n",
    LOG.replace("0.395649", "nan"),
    LOG.replace("0.395649", "0.39x"),
])
def test_missing_or_garbled_solution_fails(log):
    with pytest.raises(lane.LaneError):
        lane.operating_point(log)


def test_converter_nodesets_take_every_loop_node_of_both_converters():
    solution = {f"{instance}.{node}": 0.1 * number
                for number, (instance, node) in enumerate((i, n) for i in lane.CONVERTERS for n in lane.CONVERTER_NODES)}
    line, = lane.converter_nodesets(solution)
    assert line.startswith(".nodeset ")
    assert f"v(xr2c.{lane.CONVERTER_NODES[-1]})={solution['xr2c.' + lane.CONVERTER_NODES[-1]]:.5f}" in line
    assert line.count("v(") == len(lane.CONVERTERS) * len(lane.CONVERTER_NODES)


def test_converter_nodesets_fail_on_a_missing_node():
    solution = {f"{instance}.{node}": 0.5 for instance in lane.CONVERTERS for node in lane.CONVERTER_NODES}
    del solution["xr2c.vctl"]
    with pytest.raises(lane.LaneError):
        lane.converter_nodesets(solution)


def test_bias_check_takes_the_first_point_and_the_2_mv_limit():
    import numpy as np
    waves = {"v(vbn)": np.array([0.5440, 0.60])}
    assert lane.check_bias(waves, 0.5429) == pytest.approx(0.5440)
    with pytest.raises(lane.LaneError):
        lane.check_bias({"v(vbn)": np.array([0.5451, 0.5429])}, 0.5429)
    with pytest.raises(lane.LaneError):
        lane.check_bias({"v(vbn)": np.array([0.5407, 0.5429])}, 0.5429)
