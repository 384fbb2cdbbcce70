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


def test_bias_check_takes_the_first_point_of_every_block_and_the_5_mv_limit():
    import numpy as np
    waves = {"v(xcbi.nbias)": np.array([0.5440, 0.60]), "v(xrt0.nbias)": np.array([0.5409, 0.50]),
             "v(ck1)": np.array([0.0, 1.2])}
    assert lane.check_bias(waves, 0.5429) == pytest.approx(0.0020)
    for first, second in ((0.5480, 0.5429), (0.5429, 0.5480), (0.5378, 0.5429), (0.5429, 0.5378)):
        with pytest.raises(lane.LaneError):
            lane.check_bias({"v(xcbi.nbias)": np.array([first, 0.5429]), "v(xrt0.nbias)": np.array([second, 0.5429])},
                            0.5429)


@pytest.mark.parametrize("waves", [{}, {"v(vbn)": [0.5429]}, {"v(xfm.nbias)": [float("nan")]}])
def test_bias_check_without_a_block_node_or_with_a_garbled_one_fails(waves):
    import numpy as np
    with pytest.raises(lane.LaneError):
        lane.check_bias({name: np.array(values) for name, values in waves.items()}, 0.5429)


def test_the_clock_section_feeds_each_block_from_its_own_output():
    import bias_cell
    lines = lane.clock_section(0.55)
    nodes = bias_cell.block_nodes(lines)
    assert {"xcbi.nbias", "xcbq.nbias", "xd4.nbias", "xc2c.nbias", "xr2c.nbias"} <= set(nodes)
    currents = [line.split()[-2] for line in lines if line.split()[-1:] and line.split()[-1] in bias_cell.BIAS_NODES]
    assert len(currents) == len(set(currents)) == len(nodes)
    assert all(current in bias_cell.OUTPUTS for current in currents)
    assert not any(" vbn " in line for line in lines if line.split()[-1:] and line.split()[-1] in bias_cell.BIAS_NODES)


def test_the_bias_check_stops_the_run_at_t_0_before_the_transient_goes_on():
    lines = lane.transient(1e-9, [".save v(xpd.nbias)"], "x.raw", bias=0.5429)
    control = lines[lines.index(".control"):]
    assert control.index("stop when time > 0") < control.index("run") < control.index("resume") < control.index("write x.raw")
    test = next(line for line in control if line.startswith("if abs(vbn_start"))
    assert "0.542900" in test and test.endswith("> 0.005")
    assert control.index(test) < control.index("quit") < control.index("delete all") < control.index("resume")
    assert not any(line.startswith("stop") for line in lane.transient(1e-9, [], "x.raw"))


@pytest.mark.parametrize("found", [0.5480, 0.5378, float("nan")])
def test_the_bias_value_check_fails_off_its_limit(found):
    with pytest.raises(lane.LaneError):
        lane.check_bias_value(found, 0.5429)
    assert lane.check_bias_value(0.5470, 0.5429) == 0.5470


def test_code_nodesets_follow_each_bit():
    line, = lane.code_nodesets(["c0", "c1"], [1, 0])
    sets = dict(item.split("=") for item in line.split()[1:])
    vcc, vdd = lane.spice.corner()["vcc"], lane.spice.corner()["vdd"]
    assert float(sets["v(c0)"]) == vcc and float(sets["v(c0b)"]) == 0 and float(sets["v(xsc0.lt)"]) == vcc
    assert float(sets["v(c1)"]) == 0 and float(sets["v(c1b)"]) == vcc and float(sets["v(xsc1.inb)"]) == vdd


def test_the_final_mux_selects_on_q_inverted_one_quarter_period_ahead_of_i():
    # I's p side crosses 72.5 ps into the run; Q inverted rises 31.25 ps before each I rise.
    i_rise = lane.CLOCK_DELAYS["i"] + lane.CLOCK_EDGE / 2
    assert i_rise == pytest.approx(72.5e-12)
    assert (i_rise - lane.select_rise()) % lane.CLOCK_PERIOD == pytest.approx(31.25e-12)
    assert lane.FINAL_MUX_CLOCKS[:2] == ("c8qn", "c8qp")


def test_the_lane_transient_takes_its_own_first_step():
    assert lane.transient(1e-9, [], "x.raw", step=1e-13)[0].split()[1] == "1.00e-13"
    assert lane.transient(1e-9, [], "x.raw")[0].split()[1] == "1.00e-12"
    assert lane.LANE_STEP < lane.STEP


def test_the_output_stage_bias_nodes_are_checked_with_the_blocks():
    import bias_cell
    nodes = bias_cell.block_nodes(lane.output_stage(26, 32, 1e-9))
    assert nodes == ["xpd.nbias", "xdrv.nmod", "xdrv.nemp"]
    assert lane.BIAS_NODE in nodes


def test_the_lane_runs_on_klu_and_falls_back_on_sparse():
    assert (lane.LANE_SOLVER, lane.FALLBACK_SOLVER) == ("klu", "sparse")
    assert lane.clock_section(0.55)[0].split()[-1] == "klu"
    options = lane.clock_section(0.55, solver=lane.FALLBACK_SOLVER)[0].split()
    assert options[0] == ".option" and options[-1] == "sparse" and "klu" not in options


def failing(log_text, problem=None):
    """An attempt that writes log_text as its run's log and fails under KLU, and passes under Sparse."""
    calls = []

    def attempt(where, solver):
        calls.append((where, solver))
        if solver == "klu":
            (where / "lane.log").write_text(log_text)
            raise problem or lane.spice.SimulationError("ngspice failed on lane.sp")
        return "figures"
    return attempt, calls


@pytest.mark.parametrize("log_text", [
    "The temperature limiting function received NaN.\nError: Timestep too small\n",
    "Warning: non-convergence, node xcbi.xq1.t is nan\n",
    "Error: The operating point could not be simulated successfully.\n",
])
def test_no_operating_point_or_a_nan_under_klu_runs_again_under_sparse(tmp_path, log_text):
    attempt, calls = failing(log_text)
    assert lane.with_fallback(tmp_path, "lane", attempt) == ("figures", "sparse")
    assert calls == [(tmp_path, "klu"), (tmp_path / "sparse", "sparse")]


def test_a_value_that_is_not_finite_runs_again_under_sparse(tmp_path):
    attempt, calls = failing("no sign in the log", lane.NotFinite("v(rxp) holds a value that is not finite"))
    assert lane.with_fallback(tmp_path, "lane", attempt) == ("figures", "sparse")


def test_any_other_failure_under_klu_stops_the_bench(tmp_path):
    # a NaN note left by an earlier run in the same folder must not count
    (tmp_path / "lane_from_tt.log").write_text("The temperature limiting function received NaN.\n")
    attempt, calls = failing("Error: unknown subckt: xfoo\n")
    with pytest.raises(lane.spice.SimulationError):
        lane.with_fallback(tmp_path, "lane", attempt)
    attempt, calls = failing("", lane.LaneError("the 1 GHz CMOS clock does not start after the reset release"))
    with pytest.raises(lane.LaneError):
        lane.with_fallback(tmp_path, "lane", attempt)
    assert [solver for _, solver in calls] == ["klu"]


def test_a_run_that_passes_under_klu_is_not_made_again(tmp_path):
    calls = []
    found = lane.with_fallback(tmp_path, "lane", lambda where, solver: calls.append(solver) or "figures")
    assert found == ("figures", "klu") and calls == ["klu"]


def test_a_failure_under_sparse_too_stops_the_bench(tmp_path):
    def attempt(where, solver):
        (where / "lane.log").write_text("Error: The operating point could not be simulated successfully.\n")
        raise lane.spice.SimulationError("no operating point")
    with pytest.raises(lane.spice.SimulationError):
        lane.with_fallback(tmp_path, "lane", attempt)


def test_finite_waves_pass_and_a_nan_or_an_infinity_fails():
    import numpy as np
    waves = {"time": np.array([0.0, 1e-12]), "v(rxp)": np.array([0.1, -0.1])}
    assert lane.check_finite(waves) is waves
    for bad in (float("nan"), float("inf")):
        with pytest.raises(lane.NotFinite, match="v\\(rxp\\)"):
            lane.check_finite({**waves, "v(rxp)": np.array([0.1, bad])})


def test_the_converter_seed_holds_both_inputs_at_the_reset_levels(tmp_path, monkeypatch):
    decks = {}

    def run(text, folder, name):
        decks[name] = text
        (folder / "converters.ic").write_text(".ic v(xc2c.vctl) = 0.605\n.ic v(XR2C.sp) = 0.288\n")
        return "", {}
    monkeypatch.setattr(lane.spice, "run", run)
    found = lane.converter_seed(tmp_path, 0.5439)
    assert found == {"xc2c.vctl": 0.605, "xr2c.sp": 0.288}
    lines = decks["converters"].splitlines()
    vcc = lane.spice.corner()["vcc"]
    level = lambda node: float(next(line for line in lines if line.startswith(f"V{node} ")).split()[-1])
    assert level("c1n") == level("rs1p") == pytest.approx(vcc)
    assert level("c1p") == level("rs1n") == pytest.approx(vcc - lane.CML_SWING)
    assert any(line.startswith("Xc2c c1p c1n ck1 ") for line in lines)
    assert any(line.startswith("Xr2c rs1n rs1p rst1_n ") for line in lines)
    assert lines.index("op") < lines.index("wrnodev converters.ic")


def test_a_converter_seed_that_writes_nothing_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.spice, "run", lambda text, folder, name: ("", {}))
    with pytest.raises(lane.LaneError):
        lane.converter_seed(tmp_path, 0.5439)


def test_the_clock_section_carries_the_converter_node_sets_only_when_given():
    solution = {f"{instance}.{node}": 0.5 for instance in lane.CONVERTERS for node in lane.CONVERTER_NODES}
    plain = lane.clock_section(0.55)
    seeded = lane.clock_section(0.55, converters=solution)
    assert seeded[:len(plain)] == plain
    assert seeded[len(plain):] == lane.converter_nodesets(solution)
    del solution["xc2c.cm"]
    with pytest.raises(lane.LaneError):
        lane.clock_section(0.55, converters=solution)


def test_an_unknown_solver_fails():
    with pytest.raises(lane.LaneError):
        lane.clock_section(0.55, solver="nokit")


def test_the_pad_inductors_sit_between_the_stage_nodes_and_the_pads():
    lines = lane.output_stage(26, 32, 1e-9)
    instance = lambda name: next(line.split() for line in lines if line.split()[0].lower() == name)
    assert instance("xindp")[1:4] + instance("xindp")[-1:] == ["txp", "stp", "0", "pad_inductor"]
    assert instance("xindn")[1:4] + instance("xindn")[-1:] == ["txn", "stn", "0", "pad_inductor"]
    assert instance("xdrv")[5:7] == ["stp", "stn"] and instance("xterm")[1:3] == ["stp", "stn"]
    assert instance("xpnp")[1] == "txp" and instance("xpnn")[1] == "txn"
    assert instance("xch")[1:3] == ["txp", "txn"]
    assert "pad_inductor" in lane.CELLS


def test_the_modulation_code_steps_once_at_its_time_and_nothing_else_moves():
    before = lane.output_stage(26, 32, 1e-9)
    after = lane.output_stage(26, 32, 1e-9, step_time=5e-9)
    stepped = lane.code_bits(32 + lane.MODULATION_STEP, 6)
    changed = [line for line in after if line not in before]
    moving = [name for name, old, new in zip(lane.MOD, lane.code_bits(32, 6), stepped)
              if old != new]
    assert moving and sorted(line.split()[0] for line in changed) == sorted(f"V{name}" for name in moving)
    assert all("PWL(0" in line and "5.0000e-09" in line for line in changed)


def test_a_run_asked_for_under_sparse_runs_there_alone(tmp_path):
    calls = []
    found = lane.with_fallback(tmp_path, "lane", lambda where, solver: calls.append((where, solver)) or "figures",
                               first="sparse")
    assert found == ("figures", "sparse") and calls == [(tmp_path, "sparse")]
