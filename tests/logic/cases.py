"""Logic cases around the calibration model (cocotb, Icarus)."""

import os
import random

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge

import harness
from harness import (CONTROL, FAULT, PRBS_ERRORS, BACKGROUND, PRBS_CHECK, PRBS_GENERATE, PAIR_NS, ROOT,
                     mean_code, read, state, trips, wait_ns, wait_running, write)
from wachtel import bit_order, prbs

POINTS = {corner: os.environ.get(f"LOGIC_POINT_{corner.upper()}",
                                 str(ROOT / "tests" / "cases" / f"calibration_{corner}_synthetic.json"))
          for corner in ("tt", "slow", "fast")}
PAST_BRINGUP_NS = 100_000
THREE_SIGMA_V = 13.1e-3    # the comparator's, 8 mismatch samples at tt (replica bench, schematic)


def expected(point, term_code, emphasis, threshold=30):
    """Both loops' trip codes on a point, the swing at the live termination code and emphasis."""
    term = trips(point, "term")
    swing = trips(point, "swing", term_code, emphasis, threshold)
    return term, swing


def check_timing(analog):
    assert not analog.late_changes, f"trial code or cmp_swap changed while cmp_clk was high at {analog.late_changes[:3]} ns"


async def bring_up(dut, point, registers=None):
    analog = await harness.start(dut, point, registers)
    await wait_running(dut)
    return analog, await state(dut)


def check_calibrated(found, point, emphasis=7):
    term, swing = expected(point, found["term_code"], emphasis)
    assert found["term_fault"] == 0 and found["swing_fault"] == 0, found
    assert found["term_trips"] == term, (found["term_trips"], term)
    assert found["swing_trips"] == swing, (found["swing_trips"], swing)
    assert found["term_code"] == mean_code(*term), found
    assert found["mod_code"] == mean_code(*swing), found
    assert found["data_en"] == 1 and found["emph_code"] == emphasis, found


async def ordinary(dut, corner):
    point = harness.load(POINTS[corner])
    analog, found = await bring_up(dut, point)
    check_calibrated(found, point)
    dut._log.info("%s: term %d, mod %d after %d decisions", corner, found["term_code"], found["mod_code"],
                  analog.evaluations)
    await wait_ns(dut, 20 * PAIR_NS)
    assert await state(dut) == found
    check_timing(analog)
    return found


@cocotb.test()
async def bringup_tt(dut):
    found = await ordinary(dut, "tt")

    # reset values
    assert await read(dut, harness.EMPHASIS) == 7
    assert await read(dut, harness.THRESHOLD) == 30
    assert await read(dut, harness.TIMEOUT) == 64
    assert await read(dut, CONTROL) == BACKGROUND
    assert found["term_found"] == [1, 1] and found["swing_found"] == [1, 1]


@cocotb.test()
async def bringup_slow(dut):
    found = await ordinary(dut, "slow")
    assert found["term_code"] >= 50


@cocotb.test()
async def bringup_fast(dut):
    found = await ordinary(dut, "fast")
    assert found["term_code"] <= 9


async def offset_case(dut, offset):
    clean = harness.load(POINTS["tt"])
    point = harness.load(POINTS["tt"], term_offset_v=offset, swing_offset_v=offset)
    reference_term, reference_swing = expected(clean, mean_code(*trips(clean, "term")), 7)
    analog, found = await bring_up(dut, point)
    check_calibrated(found, point)
    for loop, reference, live in (("term", reference_term, found["term_code"]),
                                  ("swing", reference_swing, found["mod_code"])):
        trip = found[f"{loop}_trips"]
        assert trip[0] != trip[1], f"{loop}: an offset of {offset * 1e3:g} mV must split the trackers"
        assert abs(live - mean_code(*reference)) <= 1, (loop, live, reference)
        assert abs((trip[0] + trip[1]) / 2 - reference[0]) <= 0.5, (loop, trip, reference)

    # the trackers keep moving on their own trial codes while the live codes stay put
    trials = {"term_trial": set(), "mod_trial": set()}
    for _ in range(80):
        await RisingEdge(dut.cmp_clk)
        await ReadOnly()
        assert int(dut.term_code.value) == found["term_code"] and int(dut.mod_code.value) == found["mod_code"]
        for name, seen in trials.items():
            seen.add(int(getattr(dut, name).value))
    await FallingEdge(dut.clk)
    assert all(len(seen) >= 3 for seen in trials.values()), trials
    check_timing(analog)


@cocotb.test()
async def offset_plus_15mv(dut):
    await offset_case(dut, 15e-3)


@cocotb.test()
async def offset_minus_15mv(dut):
    await offset_case(dut, -15e-3)


@cocotb.test()
async def offset_plus_3sigma(dut):
    await offset_case(dut, THREE_SIGMA_V)


@cocotb.test()
async def offset_minus_3sigma(dut):
    await offset_case(dut, -THREE_SIGMA_V)


async def hold(dut, analog, found, nanoseconds=PAST_BRINGUP_NS):
    """Checks on every comparator period that the live outputs stay as found."""
    outputs = ("term_code", "mod_code", "emph_code", "data_en")
    for _ in range(nanoseconds // harness.CMP_PERIOD_NS):
        await RisingEdge(dut.cmp_clk)
        await ReadOnly()
        now = {name: int(getattr(dut, name).value) for name in outputs}
        assert now == {name: found[name] for name in outputs}, (now, found)
    await FallingEdge(dut.clk)
    after = await state(dut)
    assert after["term_fault"] == found["term_fault"] and after["swing_fault"] == found["swing_fault"], after
    check_timing(analog)
    return after


def check_no_code(found, loop):
    code = {"term": "term_code", "swing": "mod_code"}[loop]
    assert found[f"{loop}_fault"] == 1, found
    assert found[code] == 32, f"{loop} must keep its reset code when no tracker found one: {found}"
    assert found["data_en"] == 0 and found["emph_code"] == 0, found


@cocotb.test()
async def rref_open(dut):
    # the rref node sits at its clamp, far from any replica reading
    point = harness.load(POINTS["tt"], rref_ohm=1e6)
    analog, found = await bring_up(dut, point)
    check_no_code(found, "term")
    assert found["term_found"] == [0, 0] and found["swing_fault"] == 0, found
    await hold(dut, analog, found)
    assert int(dut.term_trial.value) == 0


@cocotb.test()
async def rref_shorted(dut):
    point = harness.load(POINTS["tt"], rref_ohm=0.0)
    analog, found = await bring_up(dut, point)
    check_no_code(found, "term")
    await hold(dut, analog, found)
    assert int(dut.term_trial.value) == 63


@cocotb.test()
async def term_comparator_stuck(dut):
    point = harness.load(POINTS["tt"])
    analog = await harness.start(dut, point)
    analog.stuck["term"] = 1
    await wait_running(dut)
    found = await state(dut)
    check_no_code(found, "term")
    await hold(dut, analog, found)


@cocotb.test()
async def swing_comparator_stuck(dut):
    point = harness.load(POINTS["tt"])
    analog = await harness.start(dut, point)
    analog.stuck["swing"] = 0
    await wait_running(dut)
    found = await state(dut)
    check_no_code(found, "swing")
    assert found["term_fault"] == 0 and found["term_code"] == mean_code(*trips(point, "term")), found
    await hold(dut, analog, found)


@cocotb.test()
async def stuck_after_bringup(dut):
    point = harness.load(POINTS["tt"])
    analog, found = await bring_up(dut, point)
    check_calibrated(found, point)

    # the background trackers run to the rails and the loop holds its code
    analog.stuck["term"] = 1
    await wait_ns(dut, 40 * PAIR_NS)
    held = await state(dut)
    assert held["term_fault"] == 1 and held["swing_fault"] == 0, held
    assert held["term_code"] == found["term_code"] and held["data_en"] == 1 and held["emph_code"] == 7, held
    await hold(dut, analog, held)

    # a cleared fault brings the loop back once the comparator works again
    analog.stuck["term"] = None
    await write(dut, FAULT, 1)
    await wait_ns(dut, 80 * PAIR_NS)
    back = await state(dut)
    assert back["term_fault"] == 0 and back["term_code"] == found["term_code"], back
    assert back["term_trips"] == found["term_trips"], back


@cocotb.test()
async def time_out(dut):
    # the search from 32 needs 8 decision pairs at tt
    point = harness.load(POINTS["tt"])
    analog, found = await bring_up(dut, point, {"timeout": 4})
    check_no_code(found, "term")
    check_no_code(found, "swing")
    await hold(dut, analog, found)


@cocotb.test()
async def held_single_tracker(dut):
    # The straight tracker runs to code 0 while the swapped one finds its trip code. The offset lies
    # half way between the comparator input at code 0 and that at code 63, so it does so on any point
    # whose trip lies inside the range.
    fast = harness.load(POINTS["fast"])
    offset = -(fast.term_input_v(0) - fast.term_input_v(63)) / 2
    point = harness.load(POINTS["fast"], term_offset_v=offset)
    straight, swapped = trips(point, "term")
    assert straight is None and swapped is not None
    analog, found = await bring_up(dut, point)
    assert found["term_fault"] == 1 and found["term_code"] == swapped, found
    assert found["data_en"] == 1 and found["emph_code"] == 7, found
    await hold(dut, analog, found)


def shifted(point, codes):
    """The point with its replica tables moved up by codes, so that every trip code rises by as many."""
    def move(table):
        return [table[max(code - codes, 0)] for code in range(len(table))]
    point.replica_ohm = move(point.replica_ohm)
    point.swing_current_a = {emphasis: move(values) for emphasis, values in point.swing_current_a.items()}
    return point


@cocotb.test()
async def background_drift(dut):
    source = POINTS["tt"]
    analog, found = await bring_up(dut, harness.load(source))
    history = {"term_code": [(0, found["term_code"])], "mod_code": [(0, found["mod_code"])]}
    dwell = 60 * PAIR_NS

    for codes in (1, 2, 3):
        analog.point = shifted(harness.load(source), codes)
        for _ in range(dwell // harness.CMP_PERIOD_NS):
            await RisingEdge(dut.cmp_clk)
            await ReadOnly()
            for name, changes in history.items():
                value = int(getattr(dut, name).value)
                if value != changes[-1][1]:
                    changes.append((harness.get_sim_time("ns"), value))
        await FallingEdge(dut.clk)
        now = await state(dut)
        assert now["term_code"] == found["term_code"] + codes, (codes, now)
        assert now["mod_code"] == found["mod_code"] + codes, (codes, now)
        assert now["term_fault"] == 0 and now["swing_fault"] == 0, now

    for name, changes in history.items():
        for (before, old), (time, new) in zip(changes, changes[1:]):
            assert new - old == 1, f"{name} moved from {old} to {new}"
            assert before == 0 or time - before >= 16 * PAIR_NS, f"{name} moved twice in {time - before} ns"
    check_timing(analog)


def line_groups(samples):
    """The 64-bit groups in time order from the lines, by the bit-order table."""
    slots = bit_order.line_slots()
    bits = []
    for lines in samples:
        group = [0] * 64
        for stream in range(16):
            for index in range(4):
                group[16 * index + slots.index(stream)] = (lines >> (4 * stream + index)) & 1
        bits += group
    return bits


async def sample_lines(dut, count):
    samples = []
    for _ in range(count):
        await RisingEdge(dut.clk)
        await ReadOnly()
        samples.append(int(dut.lines.value))
    await FallingEdge(dut.clk)
    return samples


async def drive_words(dut, words):
    for word in words:
        await RisingEdge(dut.word_clk)
        await FallingEdge(dut.word_clk)
        dut.data.value = word


def word_of(bits):
    return sum(bit << position for position, bit in enumerate(bits))


@cocotb.test()
async def gearbox_bit_order(dut):
    point = harness.load(POINTS["tt"])
    analog = await harness.start(dut, point)
    held = await sample_lines(dut, 32)
    assert not any(held), "lines must stay at 0 while data is disabled"
    await wait_running(dut)

    generator = random.Random(7)
    sent = [generator.getrandbits(1) for _ in range(128 * 40)]
    words = [word_of(sent[128 * index:128 * (index + 1)]) for index in range(40)]
    driver = cocotb.start_soon(drive_words(dut, words))
    received = line_groups(await sample_lines(dut, 80))
    await driver

    # fixed latency, whole groups
    starts = [64 * offset for offset in range(len(received) // 64)
              if received[64 * offset:64 * offset + 128 * 30] == sent[:128 * 30]]
    assert starts, "the sent words do not appear on the lines in bit order"
    check_timing(analog)


class PrbsSource:
    """PRBS7 words to the core input, one a word_clk period; flip() breaks one bit of the next word."""

    def __init__(self, dut):
        self.dut = dut
        self.stream = [int(bit) for bit in prbs.prbs7(127 * 128)]
        self.flip_next = False

    async def run(self):
        for index in range(10_000):
            start = 128 * index % 127
            bits = (self.stream[start:] + self.stream[:start])[:128]
            if self.flip_next:
                bits[77] ^= 1
                self.flip_next = False
            await RisingEdge(self.dut.word_clk)
            await FallingEdge(self.dut.word_clk)
            self.dut.data.value = word_of(bits)


@cocotb.test()
async def prbs_generator_and_checker(dut):
    point = harness.load(POINTS["tt"])
    await harness.start(dut, point)
    await wait_running(dut)

    # generator on the lines
    await write(dut, CONTROL, BACKGROUND | PRBS_GENERATE)
    await sample_lines(dut, 4)
    received = line_groups(await sample_lines(dut, 64))
    assert prbs.recurrence_errors(received) == 0
    assert 0 < sum(received) < len(received)

    # checker on the core's word, then one flipped bit
    source = PrbsSource(dut)
    cocotb.start_soon(source.run())
    await wait_ns(dut, 10 * harness.WORD_CLOCK_NS)
    await write(dut, CONTROL, BACKGROUND | PRBS_CHECK)
    await write(dut, PRBS_ERRORS, 0)
    await wait_ns(dut, 20 * harness.WORD_CLOCK_NS)
    assert await read(dut, PRBS_ERRORS) == 0
    source.flip_next = True
    await wait_ns(dut, 10 * harness.WORD_CLOCK_NS)
    assert await read(dut, PRBS_ERRORS) == 3
    await write(dut, PRBS_ERRORS, 0)
    await wait_ns(dut, 10 * harness.WORD_CLOCK_NS)
    assert await read(dut, PRBS_ERRORS) == 0
