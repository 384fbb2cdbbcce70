"""Calibration part of the link model: what the comparators see at a trial code, and what the pads get."""

import json
from dataclasses import asdict, dataclass, field
from pathlib import Path

CODES = 64
THRESHOLD_STEP_A = 50e-6
TARGET_STEP_MVPPD = 20.0


@dataclass
class CalibrationPoint:
    """The analog side at one corner, temperature and vcc, as tables over the 64 codes.

    replica_ohm[c]          term_replica at trial code c, at the replica current (4 x 50 ohm at the right code)
    rref_ohm                the reference resistor as the comparator sees it
    replica_current_a       the current in each of term_replica and rref
    swing_current_a[e][m]   swing_replica's tail current at emphasis code e and trial DAC code m
    swing_load_ohm[c]       the swing replica's load at termination code c, at its own drop
    threshold_load_ohm[c]   the threshold's load at termination code c, at its own drop
    threshold_current_a[t]  threshold DAC current at threshold code t
    pad_ohm[e][c]           each pad side's small-signal resistance at live code c, emphasis e
    pad_swing_mvppd[e][m]   the pads' settled swing at DAC code m at the point's termination code
    term_offset_v, swing_offset_v   comparator offsets referred to the plus input
    """

    corner: str
    temp: float
    vcc: float
    replica_ohm: list
    rref_ohm: float
    replica_current_a: float
    swing_current_a: dict
    swing_load_ohm: list
    threshold_load_ohm: list
    threshold_current_a: list
    pad_ohm: dict = field(default_factory=dict)
    pad_swing_mvppd: dict = field(default_factory=dict)
    pad_swing_term_code: int = -1
    term_offset_v: float = 0.0
    swing_offset_v: float = 0.0

    # comparator inputs, plus minus minus, before the swap

    def term_input_v(self, trial):
        return self.replica_current_a * (self.replica_ohm[trial] - self.rref_ohm)

    def swing_input_v(self, trial, term_code, emphasis, threshold):
        load = self.swing_current_a[emphasis][trial] * self.swing_load_ohm[term_code]
        reference = self.threshold_current_a[threshold] * self.threshold_load_ohm[term_code]
        return reference - load

    def decision(self, loop, swap, *arguments):
        """The comparator's output bit for loop 'term' or 'swing' with cmp_swap = swap."""
        if loop == "term":
            v_in, offset = self.term_input_v(*arguments), self.term_offset_v
        elif loop == "swing":
            v_in, offset = self.swing_input_v(*arguments), self.swing_offset_v
        else:
            raise ValueError(f"no comparator {loop!r}")
        seen = -v_in if swap else v_in
        return int(seen + offset > 0)

    def save(self, path):
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        data = json.loads(Path(path).read_text())
        for key in ("swing_current_a", "pad_ohm", "pad_swing_mvppd"):
            data[key] = {int(code): values for code, values in data.get(key, {}).items()}
        point = cls(**data)
        point.check()
        return point

    def check(self):
        tables = {"replica_ohm": self.replica_ohm, "swing_load_ohm": self.swing_load_ohm,
                  "threshold_load_ohm": self.threshold_load_ohm, "threshold_current_a": self.threshold_current_a,
                  **{f"swing_current_a[{e}]": values for e, values in self.swing_current_a.items()}}
        for name, values in tables.items():
            if len(values) != CODES:
                raise ValueError(f"{name} has {len(values)} codes, not {CODES}")


def target_mvppd(threshold):
    """The pads' swing that threshold code t asks for, with 50 ohm a side and the 100 ohm far end."""
    return TARGET_STEP_MVPPD * threshold
