"""Bring-up and the background loop over the temperature and supply ramp, for benches/training.py."""

import json
import os
from pathlib import Path

import cocotb
from cocotb.triggers import FallingEdge, ReadOnly, RisingEdge
from cocotb.utils import get_sim_time

import harness
from model import calibration as cal


def load_model(path):
    data = json.loads(Path(path).read_text())
    points = {(point["temp"], point["vcc"]): cal.Parameters({name: _array(value) for name, value in
                                                              point["values"].items()})
              for point in data["points"]}
    return cal.model_from(data["blend"], data["corner"], points)


def _array(value):
    import numpy as np

    return np.asarray(value, dtype=float)


class Ramp:
    """The replica path along the ramp, with the pass's comparator offset on both loops (None keeps
    the fitted one).

    The pad path is left out of these points, because the decisions need only the replicas and a
    point without it costs a fraction of the time.
    """

    def __init__(self, model, plan, offset_v):
        self.model = model
        self.plan = plan
        self.offset_v = offset_v
        self.replica_names = [name for name in next(iter(model.points.values())).values
                              if not name.startswith("pad_")]

    def place(self, fraction):
        fraction = min(max(fraction, 0.0), 1.0)
        (temp_start, temp_end), (vcc_start, vcc_end) = self.plan["temps"], self.plan["supplies"]
        return temp_start + fraction * (temp_end - temp_start), vcc_start + fraction * (vcc_end - vcc_start)

    def point(self, fraction):
        temp, vcc = self.place(fraction)
        point = cal.point_from(self.model.corner, temp, vcc, self.model.parameters(temp, vcc, self.replica_names))
        if self.offset_v is not None:
            point.term_offset_v = point.swing_offset_v = self.offset_v
        return point


def snapshot(dut, fraction, temp, vcc):
    return {"time_ns": get_sim_time("ns"), "fraction": fraction, "temp": temp, "vcc": vcc,
            "term_code": int(dut.term_code.value), "mod_code": int(dut.mod_code.value),
            "emph_code": int(dut.emph_code.value), "data_en": int(dut.data_en.value),
            "term_fault": int(dut.u_term.fault.value), "swing_fault": int(dut.u_swing.fault.value)}


async def restart(dut, analog, point, registers):
    """Reset with the clocks and the analog side left running, as harness.start leaves them."""
    await FallingEdge(dut.clk)
    dut.rst_n.value = 0
    analog.point = point
    analog.evaluations = 0
    analog.late_changes.clear()
    for _ in range(10):
        await FallingEdge(dut.clk)
    dut.rst_n.value = 1
    for _ in range(4):
        await FallingEdge(dut.clk)
    for name, value in (registers or {}).items():
        await harness.write(dut, harness.REGISTER_NAMES[name], value)


@cocotb.test()
async def ramp(dut):
    plan = json.loads(Path(os.environ["TRAINING_PLAN"]).read_text())
    model = load_model(plan["model"])
    passes = []

    analog = None
    for offset_v in plan["offsets_v"]:
        ramp = Ramp(model, plan, offset_v)
        if analog is None:
            analog = await harness.start(dut, ramp.point(0.0), plan.get("registers"))
        else:
            await restart(dut, analog, ramp.point(0.0), plan.get("registers"))
        decisions = await harness.wait_running(dut)
        found = await harness.state(dut)

        # One point a decision pair: the ramp moves a small fraction of a code in that time.
        start_ns = get_sim_time("ns")
        records = []
        for pair in range(plan["ramp_pairs"] + plan["dwell_pairs"]):
            fraction = pair / plan["ramp_pairs"]
            analog.point = ramp.point(fraction)
            for _ in range(2):
                await RisingEdge(dut.cmp_clk)
            await ReadOnly()
            records.append(snapshot(dut, min(fraction, 1.0), analog.point.temp, analog.point.vcc))
            await FallingEdge(dut.clk)

        passes.append({"offset_v": offset_v, "bringup": found, "bringup_decisions": decisions,
                       "ramp_start_ns": start_ns, "late_changes": len(analog.late_changes), "records": records})

    Path(os.environ["TRAINING_RESULT"]).write_text(json.dumps({"passes": passes}) + "\n")
