"""Clocks, reset, register access and the analog side for the logic testbench."""

import sys
from pathlib import Path

from cocotb import start_soon
from cocotb.clock import Clock
from cocotb.triggers import First, FallingEdge, ReadOnly, RisingEdge, Timer
from cocotb.utils import get_sim_time

ROOT = Path(__file__).resolve().parents[2]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

from model.calibration import CODES, CalibrationPoint  # noqa: E402

CLOCK_NS = 4
WORD_CLOCK_NS = 8
CMP_PERIOD_NS = 16 * CLOCK_NS
PAIR_NS = 2 * CMP_PERIOD_NS
RUNNING = 2

# register map
CONTROL, STATUS, FAULT, LIVE, TERM_TRIPS, SWING_TRIPS, EMPHASIS, THRESHOLD, TIMEOUT, PRBS_ERRORS = range(10)
REGISTER_NAMES = {"control": CONTROL, "emphasis": EMPHASIS, "threshold": THRESHOLD, "timeout": TIMEOUT}
BACKGROUND = 1 << 1
PRBS_GENERATE = 1 << 2
PRBS_CHECK = 1 << 3


class Analog:
    """The replicas and comparators: on each rising edge of cmp_clk the decisions follow from the
    point at the codes that the logic drives at that moment. stuck forces a comparator's output."""

    def __init__(self, dut, point):
        self.dut = dut
        self.point = point
        self.stuck = {"term": None, "swing": None}
        self.evaluations = 0
        self.late_changes = []

    def decisions(self):
        dut = self.dut
        swap = int(dut.cmp_swap.value)
        term = self.point.decision("term", swap, int(dut.term_trial.value))
        swing = self.point.decision("swing", swap, int(dut.mod_trial.value), int(dut.term_code.value),
                                    int(dut.emph_code.value), int(dut.thr_code.value))
        return (term if self.stuck["term"] is None else self.stuck["term"],
                swing if self.stuck["swing"] is None else self.stuck["swing"])

    async def evaluate(self):
        dut = self.dut
        while True:
            await RisingEdge(dut.cmp_clk)
            term, swing = self.decisions()
            dut.term_dec.value = term
            dut.swing_dec.value = swing
            self.evaluations += 1

    async def watch_timing(self):
        """Trial codes and cmp_swap may change only while cmp_clk is low."""
        dut = self.dut
        while True:
            await First(dut.term_trial.value_change, dut.mod_trial.value_change, dut.cmp_swap.value_change)
            await ReadOnly()
            if dut.rst_n.value == 1 and dut.cmp_clk.value == 1:
                self.late_changes.append(get_sim_time("ns"))
            await FallingEdge(dut.clk)


def load(path, **changes):
    point = CalibrationPoint.load(path)
    for name, value in changes.items():
        setattr(point, name, value)
    return point


async def start(dut, point, registers=None):
    """Clocks, the analog side and reset. Registers are written just after the release, well before
    bring-up reads them."""
    Clock(dut.clk, CLOCK_NS, unit="ns").start()
    Clock(dut.word_clk, WORD_CLOCK_NS, unit="ns").start()
    dut.rst_n.value = 0
    dut.data.value = 0
    dut.reg_addr.value = 0
    dut.reg_wdata.value = 0
    dut.reg_wr.value = 0
    dut.term_dec.value = 0
    dut.swing_dec.value = 0
    analog = Analog(dut, point)
    start_soon(analog.evaluate())
    start_soon(analog.watch_timing())
    await Timer(10 * CLOCK_NS, unit="ns")
    await FallingEdge(dut.clk)
    dut.rst_n.value = 1

    # the reset synchronizer holds the registers for two more edges
    for _ in range(4):
        await FallingEdge(dut.clk)
    for name, value in (registers or {}).items():
        await write(dut, REGISTER_NAMES[name], value)
    return analog


async def write(dut, address, value):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    dut.reg_wdata.value = value
    dut.reg_wr.value = 1
    await FallingEdge(dut.clk)
    dut.reg_wr.value = 0


async def read(dut, address):
    await FallingEdge(dut.clk)
    dut.reg_addr.value = address
    await RisingEdge(dut.clk)
    await ReadOnly()
    return int(dut.reg_rdata.value)


async def wait_running(dut, limit_pairs=2000):
    """Waits for the end of bring-up; returns the comparator decisions it took."""
    for count in range(2 * limit_pairs):
        await RisingEdge(dut.cmp_clk)
        if int(dut.u_bringup.stage.value) == RUNNING:
            return count
    raise AssertionError(f"bring-up did not end within {limit_pairs} decision pairs")


async def wait_ns(dut, nanoseconds):
    await Timer(nanoseconds, unit="ns")
    await FallingEdge(dut.clk)


async def state(dut):
    """Every register that describes the loops, as a dict."""
    live = await read(dut, LIVE)
    status = await read(dut, STATUS)
    fault = await read(dut, FAULT)
    found = {}
    for loop, address in (("term", TERM_TRIPS), ("swing", SWING_TRIPS)):
        value = await read(dut, address)
        found[loop] = {"trips": [value & 63, (value >> 8) & 63],
                       "found": [(value >> 6) & 1, (value >> 14) & 1]}
    return {
        "term_code": live & 63, "mod_code": (live >> 6) & 63, "emph_code": (live >> 12) & 7,
        "data_en": (status >> 2) & 1, "term_valid": (status >> 3) & 1, "swing_valid": (status >> 4) & 1,
        "term_fault": fault & 1, "swing_fault": (fault >> 1) & 1,
        "term_trips": found["term"]["trips"], "swing_trips": found["swing"]["trips"],
        "term_found": found["term"]["found"], "swing_found": found["swing"]["found"],
    }


def trips(point, loop, *arguments):
    """The straight and swapped trackers' trip codes on a point: the first code that says down."""
    def down(swap, code):
        return point.decision(loop, swap, code, *arguments) ^ swap == 0
    found = []
    for swap in (0, 1):
        codes = [code for code in range(CODES) if down(swap, code)]
        found.append(codes[0] if codes and codes[0] > 0 else None)
    return found


def mean_code(first, second):
    return (first + second + 1) >> 1
