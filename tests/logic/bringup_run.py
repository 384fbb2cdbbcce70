"""One bring-up against a calibration point, for benches/logic.py's run_bringup."""

import json
import os
from pathlib import Path

import cocotb

import harness


@cocotb.test()
async def bringup(dut):
    point = harness.load(os.environ["LOGIC_POINT"])
    registers = json.loads(os.environ.get("LOGIC_REGISTERS", "{}"))
    analog = await harness.start(dut, point, registers)
    await harness.wait_running(dut)
    decisions = analog.evaluations
    found = await harness.state(dut)
    settled = {key: found[key] for key in ("term_code", "mod_code", "emph_code", "data_en",
                                           "term_fault", "swing_fault", "term_trips", "swing_trips")}
    settled["decisions"] = decisions
    Path(os.environ["LOGIC_RESULT"]).write_text(json.dumps(settled) + "\n")
