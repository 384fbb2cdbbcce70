import numpy as np
import pytest

from wachtel import spice, stress

CELLS = spice.ROOT / "tests/cases/stress_cells.sp"
FOLDER = spice.ROOT / "build/runs/measure/tests"

# drain of the first leg peaks at 1.5 V for 20 ps, then settles back to 1.0 V
SOURCES = """
Vhigh high 0 pwl(0 1.0 100p 1.0 110p 1.5 130p 1.5 140p 1.0 300p 1.0)
Vlow low 0 1.0
Vhv hv 0 2.5
Vg g 0 0.3
Xhv hv g 0 hv_leg
"""


def simulate(name, order):
    top = SOURCES + f"Xpair {order} g 0 pair\n"
    found = stress.devices(CELLS.read_text(), top)
    body = top + "\n".join(stress.save_lines(found)) + f"\n.tran 5p 300p\n.control\nrun\nwrite {name}.raw\n.endc\n"
    spice.run(spice.deck(f"MOS stress {name}", [], body, extra=(f".include {CELLS}",)), FOLDER, name)
    return found, spice.read_raw(FOLDER / f"{name}.raw")


@pytest.fixture(scope="module")
def runs():
    return {order: simulate(f"stress_{order.replace(' ', '_')}", order) for order in ("high low", "low high")}


def test_flattened_names_match_ngspice(runs):
    found, waves = runs["high low"]
    assert [device.name for device in found] == ["xhv.xm1", "xpair.x1.xm1", "xpair.x2.xm1"]
    assert found[1].nodes == ("xpair.x1.d", "g", "0", "0")
    assert "v(xpair.x1.d)" in waves and "v(xpair.x2.d)" in waves


def test_overstressed_lv_flagged_and_others_not(runs):
    found, waves = runs["high low"]
    by_name = {level.device: level for level in stress.levels(found, waves)}
    assert by_name["xpair.x1.xm1"].volts == pytest.approx(1.5, abs=0.01)
    assert by_name["xpair.x1.xm1"].ratio > 1.0
    assert by_name["xpair.x2.xm1"].volts == pytest.approx(1.0, abs=0.01)
    assert by_name["xpair.x2.xm1"].ratio < 1.0
    assert by_name["xhv.xm1"].volts == pytest.approx(2.5, abs=0.01)
    assert by_name["xhv.xm1"].ratio == pytest.approx(2.5 / 3.6, abs=0.01)


@pytest.mark.parametrize("order, expected", [("high low", "xpair.x1.xm1"), ("low high", "xpair.x2.xm1")])
def test_worst_device_in_both_orders(runs, order, expected):
    found, waves = runs[order]
    result = stress.worst(found, waves)
    assert result.device == expected
    assert result.pair in ("d-s", "d-b")
    assert result.volts == pytest.approx(1.5, abs=0.01)
    assert result.ratio == pytest.approx(1.5 / 1.32, abs=0.01)


def test_peak_before_start_left_out(runs):
    found, waves = runs["high low"]
    result = stress.worst(found, waves, begin=200e-12)
    assert result.device == "xpair.x1.xm1"
    assert result.volts == pytest.approx(1.0, abs=0.01)


def synthetic(values):
    device = stress.Device("xm1", "sg13_lv_pmos", ("nd", "ng", "ns", "nb"), 1.32)
    time = np.linspace(0.0, 1e-9, 5)
    waves = {"time": time}
    for node, level in zip(("nd", "ng", "ns", "nb"), values):
        waves[f"v({node})"] = np.full(time.size, level)
    return device, waves


@pytest.mark.parametrize("values, pair, volts", [
    ((1.0, 0.2, 0.1, 0.0), "d-b", 1.0),
    ((1.0, 1.2, 0.1, 0.3), "g-s", 1.1),
    ((1.0, 0.5, -0.3, 0.0), "d-s", 1.3),
    ((0.0, 0.1, 1.0, -0.2), "s-b", 1.2),
    ((0.4, -0.9, 0.0, 0.2), "d-g", 1.3),
    ((0.0, 0.2, -1.4, 0.0), "g-s", 1.6),
    ((0.1, 0.0, 0.1, 1.2), "g-b", 1.2),
])
def test_each_pair_and_sign(values, pair, volts):
    device, waves = synthetic(values)
    result = stress.worst([device], waves)
    assert result.pair == pair
    assert result.volts == pytest.approx(volts)
    assert result.ratio == pytest.approx(volts / 1.32)


def test_peak_in_time_not_last_value():
    device, waves = synthetic((0.5, 0.0, 0.0, 0.0))
    waves["v(nd)"] = np.array([0.5, 0.5, -1.4, 0.5, 0.5])
    assert stress.worst([device], waves).volts == pytest.approx(1.4)


def test_two_devices_in_both_orders():
    # the LV device has the lower voltage but the higher ratio
    low = stress.Device("xlow", "sg13_lv_nmos", ("a", "0", "0", "0"), 1.32)
    high = stress.Device("xhigh", "sg13_hv_nmos", ("b", "0", "0", "0"), 3.6)
    waves = {"v(a)": np.array([0.0, 1.3]), "v(b)": np.array([0.0, 3.0])}
    for order in ([low, high], [high, low]):
        result = stress.worst(order, waves)
        assert result.device == "xlow"
        assert result.ratio == pytest.approx(1.3 / 1.32)


def test_save_lines_cover_every_node_but_ground():
    found = stress.devices(CELLS.read_text(), SOURCES + "Xpair high low g 0 pair\n")
    saved = " ".join(stress.save_lines(found, per_line=2))
    for name in ("v(hv)", "v(g)", "v(xpair.x1.d)", "v(xpair.x2.d)"):
        assert name in saved
    assert "v(0)" not in saved


def test_globals_and_kit_leaves():
    netlist = """
.global vcc
.subckt cell in out vss
XQ1 vcc in out vss npn13G2 Nx=1
XM1 out in vss vss sg13_hv_pmos w={2 * 1u} l = 0.45u
+ m=2
.ends
"""
    found = stress.devices(netlist, "X1 a b 0 cell\n")
    assert found == [stress.Device("x1.xm1", "sg13_hv_pmos", ("b", "a", "0", "0"), 3.6)]


def test_repeated_identical_subcircuit_counts_once():
    cell = ".subckt cell a b\nXM1 a b a b sg13_lv_nmos w=1u l=0.13u\n.ends\n"
    found = stress.devices(cell + cell, "X1 n1 n2 cell\n")
    assert found == [stress.Device("x1.xm1", "sg13_lv_nmos", ("n1", "n2", "n1", "n2"), 1.32)]


@pytest.mark.parametrize("netlist, top", [
    (".subckt cell a b\nXM1 a b a b sg13_lv_nmos\n", "X1 n1 n2 cell\n"),
    (".subckt cell a b\nXM1 a b a b sg13_lv_nmos\n.ends\n", "X1 n1 cell\n"),
    (".subckt cell a b\nXM1 a b a sg13_lv_nmos\n.ends\n", "X1 n1 n2 cell\n"),
    (".subckt cell a b\nXM1 a b a b sg13_lv_nmos\n.ends\n", "X1 n1 n2 celll\n"),
    (".subckt cell a b\nM1 a b a b sg13_lv_nmos\n.ends\n", "X1 n1 n2 cell\n"),
    (".subckt cell a b\nXM1 a b a b sg13_lv_nmos\n.ends other\n", "X1 n1 n2 cell\n"),
    (".subckt cell a b\nX1 a b cell\n.ends\n", "X1 n1 n2 cell\n"),
    (".subckt cell a b\nXM1 a b a b sg13_lv_nmos w={1u\n.ends\n", "X1 n1 n2 cell\n"),
    ("", "X1\n"),
    (".subckt cell a b\nXM1 a b a b sg13_lv_nmos\n.ends\n.subckt cell a b\nXM1 b a b a sg13_lv_nmos\n.ends\n",
     "X1 n1 n2 cell\n"),
])
def test_garbled_netlist_fails(netlist, top):
    with pytest.raises(stress.NetlistError):
        stress.devices(netlist, top)


def test_missing_node_fails():
    device, waves = synthetic((1.0, 0.0, 0.0, 0.0))
    del waves["v(ng)"]
    with pytest.raises(ValueError, match="ng"):
        stress.worst([device], waves)


def test_no_device_or_no_data_fails():
    device, waves = synthetic((1.0, 0.0, 0.0, 0.0))
    with pytest.raises(ValueError):
        stress.worst([], waves)
    with pytest.raises(ValueError):
        stress.worst([device], {})
    waves["v(nd)"] = np.array([1.0, np.nan, 0.0, 0.0, 0.0])
    with pytest.raises(ValueError):
        stress.worst([device], waves)


def test_netlist_text_follows_signoff(monkeypatch):
    monkeypatch.setenv("SIGNOFF_NETLIST", str(CELLS))
    assert stress.netlist_text(["anything"]) == CELLS.read_text()
    monkeypatch.delenv("SIGNOFF_NETLIST")
    with pytest.raises(FileNotFoundError):
        stress.netlist_text(["nocell"])
