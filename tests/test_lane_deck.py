import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane  # noqa: E402
from wachtel import eye, farend, prbs, stress  # noqa: E402

HEADER = ["* test header", ".param vdd=1.2 vcc=2.5"]
SOLUTION = {f"{instance}.{node}": 0.5 for instance in lane.CONVERTERS for node in lane.CONVERTER_NODES}


def fills(**changed):
    found = {"options": [".option klu"], "data sources": lane.data_section(prbs.prbs7(48), 3e-9, 3),
             "codes": lane.code_section(29, 26, 5e-9, 6e-9),
             "node sets": lane.lane_nodesets(0.5429, SOLUTION, 29, 26),
             "analysis": [".tran 1p 1n", ".control", "run", ".endc"]}
    found.update(changed)
    return found


def section(lines, label):
    """The lines of one filled section, without its label."""
    at = lines.index(label)
    end = lines.index("", at)
    return lines[at + 1:end]


def test_the_deck_takes_the_header_cells_and_fills():
    lines = lane.lane_deck(fills(), HEADER, lane.lane_parameters(3.2e-9))
    text = "\n".join(lines)
    assert lines[0].startswith("* lane: ") and lines[-1] == ".end"
    assert "* test header" in lines and ".lib cornerMOSlv.lib mos_tt" not in text
    assert "../" not in text
    assert f".include {lane.SLICE_CELL}" in lines and f".include {lane.CHANNEL}" in lines
    cells = section(lines, "* cells")
    assert cells == [f".include {ROOT / 'cells' / (name + '.sp')}" for name in lane.CELLS]
    assert section(lines, "* options") == [".option klu"]
    assert ".param data_start=3.200000e-09 frame=1.000000e-09" in lines


def test_the_sixteen_sources_sit_behind_their_resistors_on_the_slice_inputs():
    lines = lane.lane_deck(fills(), HEADER)
    sources = section(lines, "* data sources")
    assert len(sources) == 32
    for stream in range(16):
        assert f"Rs{stream} s{stream}_src s{stream} {lane.SOURCE_OHM}" in sources
        assert any(line.startswith(f"Vs{stream} s{stream}_src 0 PWL(") for line in sources)
    # the slice takes every source and code on the net of its own port name
    instance = re.sub(r"\n\+", " ", "\n".join(lines))
    words = next(line.split() for line in instance.splitlines() if line.startswith("Xtx "))
    assert words[-1] == "slice" and [word.lower() for word in words[1:-1]] == lane.SLICE_PORTS[:-1] + ["0"]
    assert lane.SLICE_PORTS[-1] == "vss"


def test_the_codes_reach_the_ports_with_the_modulation_step_alone_moving():
    codes = lane.code_section(29, 26, 5e-9, 6e-9)
    level = {line.split()[1]: line.split(None, 3)[3] for line in codes}
    assert [level[f"term_code{bit}"] for bit in range(6)] == ["{vdd}", "0", "{vdd}", "{vdd}", "{vdd}", "0"]
    assert [level[f"term_trial{bit}"] for bit in range(6)] == [level[f"term_code{bit}"] for bit in range(6)]
    assert all(level[f"emph_on{bit}"] == "{vdd}" for bit in range(7))
    # threshold 30 at its reset value: bits 1 to 4
    assert [level[f"thr_code{bit}"] for bit in range(6)] == ["0", "{vdd}", "{vdd}", "{vdd}", "{vdd}", "0"]
    # 26 to 25 moves bits 0 and 1, up and down in that order
    moving = [name for name, value in level.items() if value.startswith("PWL")]
    assert moving == ["mod_code0", "mod_code1"]
    assert level["mod_code0"] == "PWL(0 0 6.0000e-09 0 6.1000e-09 {vdd})"
    assert level["mod_code1"] == "PWL(0 {vdd} 6.0000e-09 {vdd} 6.1000e-09 0)"
    assert all(not value.startswith("PWL") for value in map(level.get, [f"mod_trial{bit}" for bit in range(6)]))


def test_the_node_sets_name_slice_nodes_and_ports_only():
    names = re.findall(r"v\(([^)]+)\)", " ".join(lane.lane_nodesets(0.5429, SOLUTION, 29, 26)))
    assert names and all(name in lane.SLICE_PORTS or name.startswith("xtx.") for name in names)
    assert "rst_n" in names and "xtx.rst1_n" in names and "xtx.xbias.nref" in names
    assert "xtx.xc2c.vctl" in names and "xtx.xsm5.lb" in names and "xtx.xsh0.lt" in names
    assert len(names) == len(set(names))


def test_slice_nets_keep_port_names():
    assert lane.slice_net("txp") == "txp" and lane.slice_net("stp") == "xtx.stp"
    assert lane.slice_net(lane.BIAS_NODE) == "xtx.xpd.nbias"
    assert "xtx.xpd.nbias" in lane.slice_block_nodes()
    assert {"xtx.xdrv.nmod", "xtx.xdrv.nemp", "xtx.xcbi.nbias", "xtx.xfm.nbias"} <= set(lane.slice_block_nodes())


def test_every_leaf_of_the_slice_is_in_the_lane_cell_list():
    text = "\n".join([stress.netlist_text(lane.CELLS), lane.SLICE_CELL.read_text()])
    subcircuits = {match.lower() for match in re.findall(r"^\.subckt\s+(\S+)", text, re.M | re.I)}
    body = re.sub(r"\n\+", " ", lane.SLICE_CELL.read_text())
    used = {line.split()[-1].lower() for line in body.splitlines() if line.startswith(("X", "x"))}
    assert used <= subcircuits
    assert "slice" not in lane.CELLS
    devices = stress.devices(text + "\n" + lane.CHANNEL.read_text(), "\n".join(lane.lane_deck(fills(), HEADER)))
    assert any(device.name.startswith("xtx.xcmps.") for device in devices)


def test_a_missing_fill_fails():
    with pytest.raises(lane.LaneError, match="codes"):
        lane.lane_deck({name: value for name, value in fills().items() if name != "codes"}, HEADER)


def deck_copy(tmp_path):
    """A place for a changed copy of the lane deck, where its includes still resolve."""
    (tmp_path / "benches/lane").mkdir(parents=True)
    (tmp_path / "cells").symlink_to(ROOT / "cells")
    (tmp_path / "benches/channel").symlink_to(ROOT / "benches/channel")
    return tmp_path / "benches/lane/lane.sp"


def test_a_deck_without_a_section_fails(tmp_path):
    text = lane.LANE_DECK.read_text()
    path = deck_copy(tmp_path)
    path.write_text(text.replace("* node sets\n", "* starting guesses\n"))
    with pytest.raises(lane.LaneError, match="node sets"):
        lane.lane_deck(fills(), HEADER, path=path)
    path.write_text(text.replace("* codes\n", "* node sets\n"))
    with pytest.raises(lane.LaneError, match="twice"):
        lane.lane_deck(fills(), HEADER, path=path)


def test_a_fill_with_no_section_or_an_unknown_parameter_fails():
    with pytest.raises(lane.LaneError, match="probes"):
        lane.lane_deck(fills(probes=["Vprobe a 0 0"]), HEADER)
    with pytest.raises(lane.LaneError, match="data_stop"):
        lane.lane_deck(fills(), HEADER, dict(data_stop=1e-9))


def test_a_deck_whose_include_is_missing_fails(tmp_path):
    path = tmp_path / "lane.sp"
    path.write_text(lane.LANE_DECK.read_text())
    with pytest.raises(lane.LaneError, match="slice.sp"):
        lane.lane_deck(fills(), HEADER, path=path)


def test_check_bias_reads_nodes_inside_the_slice():
    import numpy as np
    waves = {"v(xtx.xpd.nbias)": np.array([0.5449, 0.5]), "v(xtx.xdrv.nmod)": np.array([0.5409, 0.5]),
             "v(xtx.stp)": np.array([9.0, 9.0])}
    assert lane.check_bias(waves, 0.5429) == pytest.approx(0.0020)
    with pytest.raises(lane.LaneError):
        lane.check_bias({**waves, "v(xtx.xcbi.nbias)": np.array([0.5529, 0.5])}, 0.5429)


def test_the_bias_check_reads_the_predriver_inside_the_slice():
    control = lane.transient(1e-9, [], "x.raw", bias=0.5429, bias_node=lane.slice_net(lane.BIAS_NODE))
    assert "let vbn_start = v(xtx.xpd.nbias)[0]" in control
    assert "let vbn_start = v(xpd.nbias)[0]" in lane.transient(1e-9, [], "x.raw", bias=0.5429)


def test_the_calibration_node_sets_follow_the_reference():
    line, = lane.calibration_nodesets(0.5, lane.slice_net)
    sets = dict(item.split("=") for item in line.split()[1:])
    vcc = lane.spice.corner()["vcc"]
    assert float(sets["v(xtx.iswe)"]) == pytest.approx(0.5 + lane.SHIFT)
    assert float(sets["v(xtx.xswr.nmod)"]) == pytest.approx(0.5)
    assert float(sets["v(xtx.swload)"]) == pytest.approx(vcc - lane.REPLICA_DROP)


def test_a_lower_emphasis_code_moves_to_the_top_code_at_the_switch():
    codes = lane.code_section(29, 26, 5e-9, 6e-9, emphasis=4)
    level = {line.split()[1]: line.split(None, 3)[3] for line in codes}
    assert [level[f"emph_on{bit}"] for bit in range(4)] == ["{vdd}"] * 4
    assert [level[f"emph_on{bit}"] for bit in range(4, 7)] == ["PWL(0 0 5.0000e-09 0 5.1000e-09 {vdd})"] * 3
    assert lane.code_section(29, 26, 5e-9, 6e-9) == lane.code_section(29, 26, 5e-9, 6e-9, emphasis=7)


def test_the_emphasis_latches_start_in_the_state_of_the_lane_code():
    text = " ".join(lane.lane_nodesets(0.5429, SOLUTION, 29, 26, emphasis=4))
    vcc = lane.spice.corner()["vcc"]
    assert f"v(xtx.e4)={vcc:g}" in text and "v(xtx.e5)=0 " in text
    assert "v(xtx.xse4.lb)=0 " in text and f"v(xtx.xse5.lb)={vcc:g}" in text


def far_end(height, width, bits=256):
    return farend.FarEnd(0, 0, bits, 0, 0.0, eye.Eye(height, width, 0.0))


def test_model_figures_in_both_orders():
    high = lane.model_figures(far_end(0.30, 0.90), far_end(0.25, 0.80))
    assert high["model_height_err_pct"] == pytest.approx(20.0)
    assert high["model_width_err_pct"] == pytest.approx(12.5)
    assert high["model_eye_height_mv"] == pytest.approx(300.0) and high["model_eye_width_ui"] == 0.90
    low = lane.model_figures(far_end(0.25, 0.80), far_end(0.30, 0.90))
    assert low["model_height_err_pct"] == pytest.approx(100 * 0.05 / 0.30)
    assert low["model_width_err_pct"] == pytest.approx(100 * 0.10 / 0.90)


def test_model_figures_refuse_a_closed_eye_or_other_bits():
    with pytest.raises(lane.link_bench.LinkBenchError):
        lane.model_figures(far_end(0.30, 0.90), far_end(-0.01, 0.0))
    with pytest.raises(lane.link_bench.LinkBenchError):
        lane.model_figures(far_end(float("nan"), 0.90), far_end(0.25, 0.80))
    with pytest.raises(lane.LaneError):
        lane.model_figures(far_end(0.30, 0.90, bits=128), far_end(0.25, 0.80))


def test_every_buffer_cascode_gets_its_gate_and_foot_set():
    assert lane.slice_instances(lane.CASCODED) == ["xcbi", "xcbq", "xb2", "xbr", "xbr2"]
    vcc = lane.spice.corner()["vcc"]
    text = " ".join(lane.cascode_nodesets(lane.slice_net))
    for instance in ("xcbi", "xbr2"):
        assert f"v(xtx.{instance}.cg)={0.7 * vcc:.4g}" in text and f"v(xtx.{instance}.foot)=0.7" in text
    assert text.count(".foot)") == 5 and text.count(".cg)") == 5
    for cell in lane.CASCODED:
        netlist = (ROOT / "cells" / f"{cell}.sp").read_text()
        assert re.search(r"^xcas tail cg foot ", netlist, re.M) and re.search(r"^xcgbot cg ", netlist, re.M)


def test_a_slice_without_the_cells_named_fails(tmp_path):
    deck = tmp_path / "slice.sp"
    deck.write_text(".subckt slice a b\nXone a b cml_buffer\n.ends\n")
    assert lane.slice_instances(("cml_buffer",), deck) == ["xone"]
    with pytest.raises(lane.LaneError):
        lane.slice_instances(("clock_buffer",), deck)
