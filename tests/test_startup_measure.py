import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import lane  # noqa: E402
import startup  # noqa: E402
from wachtel import soa  # noqa: E402

VDD = 1.2
EDGE = 20e-12
TIME = np.arange(0.0, 16e-9, 1e-12)
PERIOD = startup.PERIOD
RELEASE = 1.1663e-9
CLOCK_START = 72.5e-12                 # first c8i rise
CAPTURE = CLOCK_START + 10 * PERIOD    # the c8i rise after the release
# first edge of each clock after the capture, and its period
CLOCKS = {"c4": (270e-12, 2 * PERIOD), "c2": (546e-12, 4 * PERIOD), "c1": (1070e-12, 8 * PERIOD),
          "ck1": (1269e-12, 8 * PERIOD), "ck500": (2431e-12, 16 * PERIOD), "ck250": (4602e-12, 32 * PERIOD),
          "word_clk": (8767e-12, 64 * PERIOD)}


def levels(changes, first):
    """A 0/1 wave that starts at first and toggles at each of changes, with linear edges centred on them."""
    points, level = [(TIME[0], first)], first
    for change in changes:
        points += [(change - EDGE / 2, level), (change + EDGE / 2, 1 - level)]
        level = 1 - level
    times, values = zip(*points)
    return np.interp(TIME, times, values)


def running(start, period, first=0):
    """Toggles every half period from start to the end of the record."""
    return levels(np.arange(start, TIME[-1] - EDGE, period / 2), first)


def pair(wave, name, waves):
    waves[f"v({name}p)"] = 2.0 + 0.3 * wave
    waves[f"v({name}n)"] = 2.3 - 0.3 * wave


def record(capture=CAPTURE, word_first=0, glitch=None, reset_sign=1, late_clock=0.0, stuck=None):
    waves = {"time": TIME}
    pair(running(CLOCK_START, PERIOD), "c8i", waves)
    if late_clock:
        pair(running(CLOCK_START + late_clock, PERIOD), "c8i", waves)

    # reset: rstl held negative until the level shifter passes the release, rs8 falls after the capture
    pair(levels([RELEASE + 60e-12], 0 if reset_sign > 0 else 1), "rstl", waves)
    pair(levels([capture + 30e-12], 1), "rs8", waves)

    for name, (delay, period) in CLOCKS.items():
        start = capture + delay
        wave = running(start, period) if name != stuck else levels([], 0)
        if glitch == name:
            wave = np.maximum(wave, levels([RELEASE - 200e-12, RELEASE - 150e-12], 0))
        if name == "word_clk" and word_first:
            wave = 1 - running(start, period)
        if name.startswith("ck") or name == "word_clk":
            waves[f"v({name})"] = VDD * wave
        else:
            pair(wave, name, waves)
    return waves


# known answer

def test_capture_and_first_edges_of_a_clean_start():
    capture, starts, word_rise, moved = startup.measure(record(), RELEASE, VDD / 2)
    assert capture == pytest.approx(CAPTURE, abs=1e-15)
    for name, (delay, _) in CLOCKS.items():
        assert starts[name] == pytest.approx(CAPTURE + delay, abs=1e-15), name
    assert word_rise == pytest.approx(CAPTURE + CLOCKS["word_clk"][0], abs=1e-15)
    assert all(times.size == 0 for times in moved.values())


def test_a_later_capture_moves_every_first_edge_with_it():
    later = CAPTURE + 2 * PERIOD
    capture, starts, _, _ = startup.measure(record(capture=later), RELEASE, VDD / 2)
    assert capture == pytest.approx(later, abs=1e-15)
    assert starts["word_clk"] - capture == pytest.approx(CLOCKS["word_clk"][0], abs=1e-15)


def test_a_clock_that_moves_while_held_is_reported():
    _, _, _, moved = startup.measure(record(glitch="c2"), RELEASE, VDD / 2)
    assert list(moved["c2"]) == pytest.approx([RELEASE - 200e-12, RELEASE - 150e-12], abs=1e-15)
    assert all(times.size == 0 for name, times in moved.items() if name != "c2")


# faults that must stop the bench

def test_word_clk_that_leaves_reset_high_fails():
    with pytest.raises(startup.StartupError, match="fall"):
        startup.measure(record(word_first=1), RELEASE, VDD / 2)


def test_reset_of_the_wrong_sense_at_the_retimer_fails():
    with pytest.raises(startup.StartupError, match="retimer input"):
        startup.measure(record(reset_sign=-1), RELEASE, VDD / 2)


@pytest.mark.parametrize("name", ["c4", "ck500", "word_clk"])
def test_a_clock_that_never_starts_fails(name):
    with pytest.raises(startup.StartupError, match=name):
        startup.measure(record(stuck=name), RELEASE, VDD / 2)


def test_a_clock_that_starts_inside_the_held_window_fails():
    with pytest.raises(startup.StartupError, match="c8i"):
        startup.measure(record(late_clock=RELEASE - 0.3e-9), RELEASE, VDD / 2)


def test_a_missing_vector_fails():
    waves = record()
    del waves["v(ck250)"]
    with pytest.raises(KeyError):
        startup.measure(waves, RELEASE, VDD / 2)


# deck

def test_the_clock_section_leaves_out_the_q_clock_when_asked_and_nothing_else():
    both = lane.clock_section(0.55)
    lines = lane.clock_section(0.55, phases=("i",))
    assert len(both) - len(lines) == 5
    assert not any("ck8q" in line or "c8q" in line for line in lines)
    assert any(line.startswith("Xcbi ") for line in lines)
    assert any(line.startswith("Xcbq ") for line in both)


@pytest.mark.parametrize("phases", [("q",), ("i", "x"), ()])
def test_a_clock_section_without_i_or_with_an_unknown_phase_fails(phases):
    with pytest.raises(lane.LaneError):
        lane.clock_section(0.55, phases=phases)


def test_the_run_halts_on_the_first_word_clk_rise():
    lines = startup.halting_transient(10e-9, "x.raw", 0.6, 5e-12, ["xcbi.nbias"])
    assert lines.index("stop when v(word_clk) > 0.6000") + 1 == lines.index("run")
    assert lines.index("run") < lines.index("write x.raw")
    assert lines[0].split()[4] == "5.00e-12"
    assert "v(xcbi.nbias)" in next(line for line in lines if line.startswith(".save")).split()


def test_settling_puts_optran_ahead_of_the_run_only_when_asked():
    plain = startup.halting_transient(10e-9, "x.raw", 0.6, 5e-12, ["xcbi.nbias"])
    settled = startup.halting_transient(10e-9, "x.raw", 0.6, 5e-12, ["xcbi.nbias"], settle_step=50e-12)
    assert not any(line.startswith("optran") for line in plain)
    command = next(line for line in settled if line.startswith("optran"))
    assert command.split()[1:4] == ["0", "0", "0"]
    assert float(command.split()[4]) == pytest.approx(50e-12)
    assert float(command.split()[5]) == lane.SETTLE_TIME
    assert settled.index(".control") < settled.index(command) < settled.index("run")


def fake_run(outcomes, calls):
    """A stand-in for spice.run that writes each run's log and fails where outcomes says so."""
    def run(text, folder, name):
        calls.append(name)
        outcome = outcomes[len(calls) - 1]
        (folder / f"{name}.log").write_text(outcome)
        if outcome != "ok":
            raise lane.spice.SimulationError(f"ngspice failed on {name}")
        return "log of " + name, {}
    return run


@pytest.mark.parametrize("outcomes, used", [
    (["ok"], 0),
    (["The operating point could not be simulated", "ok"], 1),
    (["The operating point could not be simulated", "The operating point could not be simulated", "ok"], 2),
])
def test_each_settling_step_is_tried_only_after_the_one_before_finds_no_operating_point(
        tmp_path, monkeypatch, outcomes, used):
    calls = []
    monkeypatch.setattr(lane.spice, "run", fake_run(outcomes, calls))
    steps = []
    log, _, method = lane.simulate(tmp_path, "r", "title", [], lambda step: steps.append(step) or ["* body"], 0)
    assert method == used
    assert steps == lane.SETTLE_STEPS[:used + 1]
    assert log == "log of " + calls[-1]


def test_the_lane_tries_newton_then_node_sets_from_its_own_operating_point_at_tt(tmp_path, monkeypatch):
    calls, decks = [], {}

    def run(text, folder, name):
        calls.append(name)
        decks[name] = text
        if name == "r":
            (folder / "r.log").write_text("The operating point could not be simulated")
            raise lane.spice.SimulationError("no operating point")
        if name == "r_tt":
            (folder / "r_tt.ic").write_text(".ic v(a) = 1.25\n.ic v(vcc) = 2.5\n.ic v(xb.c) = 0.5\n")
        return "log of " + name, {}
    monkeypatch.setattr(lane.spice, "run", run)
    body = ["Vvcc vcc 0 {vcc}", "R1 vcc a 1k", ".tran 1p 1n", ".control", "run", ".endc"]
    log, _, method = lane.simulate(tmp_path, "r", "title", [], lambda step: list(body), steps=[None, lane.TYPICAL])
    assert (method, calls) == (1, ["r", "r_tt", "r_from_tt"])
    assert log == "log of r_from_tt"
    # the seed runs the circuit at tt with an op in place of the transient
    assert "mos_tt" in decks["r_tt"] and ".tran" not in decks["r_tt"] and "wrnodev r_tt.ic" in decks["r_tt"]
    # every node but the supply's, ahead of the analysis
    lines = decks["r_from_tt"].splitlines()
    nodeset = next(line for line in lines if line.startswith(".nodeset"))
    assert nodeset.split()[1:] == ["v(a)=1.25", "v(xb.c)=0.5"]
    assert lines.index(nodeset) < lines.index(".tran 1p 1n")


def test_a_seed_run_that_writes_no_node_fails(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.spice, "run", lambda text, folder, name: ("", {}))
    with pytest.raises(lane.LaneError):
        lane.typical_nodesets("t", [], ["R1 a 0 1k"], tmp_path, "seed")
    def empty(text, folder, name):
        (folder / "seed.ic").write_text("* nothing\n")
        return "", {}
    monkeypatch.setattr(lane.spice, "run", empty)
    with pytest.raises(lane.LaneError):
        lane.typical_nodesets("t", [], ["R1 a 0 1k"], tmp_path, "seed")


def test_source_nodes_are_the_grounded_voltage_sources_only():
    lines = ["Vvcc vcc 0 {vcc}", "vbit b_src 0 PWL(0 0 1n 1)", "Vdiff a b 1", "Iref vcc iref 100u", "Rs b_src b 300"]
    assert lane.source_nodes(lines) == {"vcc", "b_src"}


def test_a_later_run_starts_at_the_method_that_worked(tmp_path, monkeypatch):
    calls = []
    monkeypatch.setattr(lane.spice, "run", fake_run(["ok"], calls))
    steps = []
    _, _, method = lane.simulate(tmp_path, "r", "title", [], lambda step: steps.append(step) or ["* body"], 2)
    assert (method, steps) == (2, [lane.SETTLE_STEPS[2]])


@pytest.mark.parametrize("outcomes", [
    ["Error: Timestep too small"],
    ["The operating point could not be simulated"] * 3,
])
def test_other_failures_and_the_last_method_failing_stop_the_bench(tmp_path, monkeypatch, outcomes):
    monkeypatch.setattr(lane.spice, "run", fake_run(outcomes, []))
    with pytest.raises(lane.spice.SimulationError):
        lane.simulate(tmp_path, "r", "title", [], lambda step: ["* body"], 0)


def test_only_a_missing_operating_point_counts_as_one(tmp_path):
    (tmp_path / "a.log").write_text("Error: The operating point could not be simulated successfully.\n")
    (tmp_path / "b.log").write_text("Error: Timestep too small\n")
    assert lane.no_operating_point(tmp_path, "a")
    assert not lane.no_operating_point(tmp_path, "b")
    assert not lane.no_operating_point(tmp_path, "c")


def test_a_run_stopped_by_the_bias_check_at_t_0_moves_on_to_the_next_start(tmp_path, monkeypatch):
    calls = []

    def run(text, folder, name):
        calls.append(name)
        log = lane.BIAS_OFF if name == "r" else "ok"
        (folder / f"{name}.log").write_text(log)
        return log, {"vbn_start": 0.137 if name == "r" else 0.5963}
    monkeypatch.setattr(lane.spice, "run", run)
    monkeypatch.setattr(lane, "typical_nodesets", lambda *args: [".nodeset v(a)=1"])
    _, values, method = lane.simulate(tmp_path, "r", "title", [], lambda step: ["* body"], steps=[None, lane.TYPICAL])
    assert (method, calls, values["vbn_start"]) == (1, ["r", "r_from_tt"], 0.5963)


def test_the_last_start_stopped_by_the_bias_check_returns_for_the_bench_to_fail(tmp_path, monkeypatch):
    monkeypatch.setattr(lane.spice, "run", lambda text, folder, name: (lane.BIAS_OFF, {"vbn_start": 0.137}))
    _, values, method = lane.simulate(tmp_path, "r", "title", [], lambda step: ["* body"], steps=[None])
    assert method == 0
    with pytest.raises(lane.LaneError):
        lane.check_bias_value(values["vbn_start"], 0.5963)


def test_edges_count_only_moves_across_both_bands():
    square = np.tile([-0.3, -0.3, 0.3, 0.3], 5)
    assert startup.count_edges(square, -0.1, 0.1) == 9
    assert startup.count_edges(-square, -0.1, 0.1) == 9
    # ripple inside the band and a wave parked in the middle make no edge
    assert startup.count_edges(0.05 * square / 0.3, -0.1, 0.1) == 0
    assert startup.count_edges(np.full(20, 0.6), 0.4, 0.8) == 0
    # a single step, and one that goes half way and comes back
    assert startup.count_edges(np.array([0.0, 0.0, 1.2, 1.2]), 0.4, 0.8) == 1
    assert startup.count_edges(np.array([0.0, 0.7, 0.0, 0.7, 0.0]), 0.4, 0.8) == 0


@pytest.mark.parametrize("values, low, high", [
    (np.array([0.0, 1.0]), 0.8, 0.4),
    (np.array([0.0, np.nan, 1.0]), 0.4, 0.8),
    (np.array([0.5]), 0.4, 0.8),
])
def test_swapped_bands_or_a_garbled_wave_fail(values, low, high):
    with pytest.raises(startup.StartupError):
        startup.count_edges(values, low, high)


def test_the_iref_case_keeps_every_block_and_takes_the_reference_away_before_the_run():
    lines = startup.iref_zero_circuit(0.5439, 1e-9)
    assert startup.reference_source(lines) == "Iref vcc iref 100u"
    names = {line.split()[0].lower() for line in lines if line[:1] in "Xx"}
    assert {"xbias", "xcbi", "xcbq", "xd4", "xd2", "xd1", "xc2c", "xfm", "xpd", "xdrv", "xterm", "xpnp", "xpnn",
            "xch"} <= names
    rest = [line for line in lines if line.startswith("Rq8g")]
    assert len(rest) == 4 and all(line.split()[-1] == str(startup.REST_OHM) for line in rest)
    control = startup.iref_zero_control(lane.transient(10e-9, [], "x.raw"))
    order = [control.index(line) for line in ("op", "alter @iref[dc] = 0", f'echo "{startup.REMOVED}"',
                                               'echo "iref_source = $&@iref[dc]"', "run", "write x.raw")]
    assert order == sorted(order) and control.count("op") == 1


SOA_LINE = "Instance: q.xdrv.xmainp.qnpn13g2l Model: x |Vce|={:.2f} has exceeded Vce_max=1.6\n"


def test_only_soa_lines_after_the_reference_is_taken_away_count():
    log = (SOA_LINE.format(1.72) * 2 + f"{startup.REMOVED}\n" + SOA_LINE.format(1.9) * 3 + "No. of Data Rows : 9\n")
    assert startup.soa_without_reference(log) == 3
    clean = SOA_LINE.format(1.72) * 5 + f"{startup.REMOVED}\nNo. of Data Rows : 9\n"
    assert startup.soa_without_reference(clean) == 0


@pytest.mark.parametrize("log", [None, SOA_LINE.format(1.9) + "No. of Data Rows : 9\n",
                                 f"{startup.REMOVED}\n{startup.REMOVED}\nNo. of Data Rows : 9\n"])
def test_a_log_without_exactly_one_marker_fails(log):
    with pytest.raises(startup.StartupError):
        startup.soa_without_reference(log)


def test_a_run_that_ends_before_its_analysis_after_the_marker_fails():
    with pytest.raises(soa.SoaError):
        startup.soa_without_reference("No. of Data Rows : 9\n" + f"{startup.REMOVED}\n" + SOA_LINE.format(1.9))


@pytest.mark.parametrize("lines", [["R1 a 0 1k"], ["Iref vcc iref 100u", "Iref vcc iref 100u"]])
def test_a_deck_without_exactly_one_reference_fails(lines):
    with pytest.raises(startup.StartupError):
        startup.reference_source(lines)


def quiet_slice(**changes):
    count = 200
    waves = {"time": np.linspace(0.0, 10e-9, count)}
    for name in startup.IREF_CML:
        waves[f"v({name}p)"] = np.full(count, 2.5)
        waves[f"v({name}n)"] = np.full(count, 2.49)
    for name in startup.CMOS:
        waves[f"v({name})"] = np.full(count, 0.02)
    for pad in startup.PADS:
        waves[f"v({pad})"] = np.full(count, 2.5)
    waves["v(xcbi.nbias)"] = np.full(count, 0.003)
    waves.update(changes)
    return waves


def test_a_quiet_slice_shows_no_edge_and_its_pads_at_rest():
    figures = startup.iref_zero_figures(quiet_slice(), VDD)
    assert figures["iref_zero_clock_edges"] == 0
    assert figures["iref_zero_txp_v"] == 2.5 and figures["iref_zero_pad_offset_mv"] == 0.0
    assert figures["iref_zero_bias_max_mv"] == pytest.approx(3.0)
    assert figures["iref_zero_c8i_mvpp"] == pytest.approx(0.0)


def test_a_clock_that_starts_without_iref_is_counted():
    started = quiet_slice(**{"v(ck1)": np.where(np.arange(200) % 20 < 10, 0.0, VDD)})
    assert startup.iref_zero_figures(started, VDD)["iref_zero_clock_edges"] == 19
    swapped = quiet_slice(**{"v(c4p)": np.where(np.arange(200) % 40 < 20, 2.2, 2.5),
                             "v(c4n)": np.where(np.arange(200) % 40 < 20, 2.5, 2.2)})
    assert startup.iref_zero_figures(swapped, VDD)["iref_zero_clock_edges"] == 9


def test_an_iref_run_without_a_bias_node_or_a_pad_fails():
    waves = quiet_slice()
    del waves["v(xcbi.nbias)"]
    with pytest.raises(startup.StartupError):
        startup.iref_zero_figures(waves, VDD)
    waves = quiet_slice()
    del waves["v(txn)"]
    with pytest.raises(KeyError):
        startup.iref_zero_figures(waves, VDD)


@pytest.mark.parametrize("values, problem", [({"iref_source": 1e-4}, startup.StartupError),
                                             ({}, lane.spice.SimulationError)])
def test_an_iref_run_whose_source_is_not_zero_or_unread_fails(tmp_path, monkeypatch, values, problem):
    monkeypatch.setattr(startup.spice, "run", lambda text, folder, name: ("", dict(values)))
    with pytest.raises(problem):
        startup.iref_zero(tmp_path, 0.5439, 1e-9, 5e-12, VDD)
