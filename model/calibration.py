"""Calibration part of the link model: what the comparators see at a trial code, and what the pads get."""

import functools
import json
import math
from dataclasses import asdict, dataclass, field
from pathlib import Path

import numpy as np

CODES = 64
BITS = 6
THRESHOLD_STEP_A = 50e-6
TARGET_STEP_MVPPD = 20.0
SIDE_OHM = 50.0
FAR_END_OHM = 100.0

# term_replica is a quarter of a side and swing_replica an eighth of the main tail
REPLICA_SCALE = 4
SWING_SCALE = 8

# the fitted box: both temperature ends, the corner's vcc and 5 % below
TEMPERATURES = (-40.0, 105.0)
DROOP = 0.05
# A point may sit this far outside the box, to absorb rounding in a caller's temperature or vcc.
BOX_SLACK = 1e-6

# the pads' levels at a termination code
LEVEL_ITERATIONS = 50
LEVEL_TOLERANCE_V = 1e-6
CHORD_STEP_V = 0.005
# the DAC code at which the pads' table of resistances is read
TABLE_MOD_CODE = 32


class CalibrationError(ValueError):
    """A table or a fit input is missing, garbled or out of range."""


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(BITS)]


# The fixed leg is always on; column k + 1 is binary leg k.
LEG_MATRIX = np.array([[1, *code_bits(code)] for code in range(CODES)], dtype=float)


def target_mvppd(threshold):
    """The pads' swing that threshold code t asks for, with 50 ohm a side and the 100 ohm far end."""
    return TARGET_STEP_MVPPD * threshold


def swing_error_pct(swing_mvppd, threshold):
    """How far the pads' swing sits from the target of threshold code t, in % of the target."""
    if not (isinstance(threshold, int) and 0 < threshold < CODES):
        raise CalibrationError(f"threshold code {threshold!r} gives no target")
    if not (isinstance(swing_mvppd, (int, float)) and math.isfinite(swing_mvppd) and swing_mvppd > 0):
        raise CalibrationError(f"a swing of {swing_mvppd!r} mVppd is no swing")
    target = target_mvppd(threshold)
    return abs(swing_mvppd - target) / target * 100


def live_code(straight, swapped):
    """The logic's mean of two trip codes, rounded up at a half."""
    return (straight + swapped + 1) >> 1


def trip_code(up):
    """Where a tracker settles on decisions up[c]: the first code that says down, or None when it pins."""
    for code in range(1, CODES):
        if up[code - 1] and not up[code]:
            return code
    return None


def differential_load_ohm(side_ohm):
    """Both terminations against the far end, as the pads' switched current sees them at DC."""
    return 2 * side_ohm * FAR_END_OHM / (2 * side_ohm + FAR_END_OHM)


def _finite(values, name, positive=False):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError):
        raise CalibrationError(f"{name} is not a table of numbers") from None
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise CalibrationError(f"{name} holds a value that is not finite, or nothing")
    if positive and np.any(array <= 0):
        raise CalibrationError(f"{name} holds a value that is not positive")
    return array


def _table(values, name, positive=False):
    array = _finite(values, name, positive)
    if array.shape != (CODES,):
        raise CalibrationError(f"{name} has {array.size} codes, not {CODES}")
    return array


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
    pad_ohm[e][c]           a pad side's small-signal resistance at live code c, emphasis e, mean of both pads
    pad_swing_mvppd[e][m]   the pads' settled swing at DAC code m at the point's termination code
    pad_swing_outside[e]    DAC codes whose pads sit past the measured legs, so their swing is not known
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
    pad_swing_outside: dict = field(default_factory=dict)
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

    def pad_swing(self, emphasis, mod_code):
        """The pads' swing at DAC code mod_code, refused where the model has no pad path or no legs."""
        if emphasis not in self.pad_swing_mvppd:
            raise CalibrationError(f"the point has no pad path at emphasis code {emphasis}")
        if mod_code in self.pad_swing_outside.get(emphasis, []):
            raise CalibrationError(f"at termination code {self.pad_swing_term_code} and DAC code {mod_code} the pads "
                                   "sit past the measured legs")
        return self.pad_swing_mvppd[emphasis][mod_code]

    # what ideal trackers would settle on

    def trip_codes(self, loop, *arguments):
        """(straight, swapped) trip codes over every trial code, with the logic's unswapping."""
        found = []
        for swap in (0, 1):
            up = [bool(self.decision(loop, swap, *self._trial(loop, code, arguments)) ^ swap) for code in range(CODES)]
            found.append(trip_code(up))
        return tuple(found)

    @staticmethod
    def _trial(loop, code, arguments):
        return (code,) if loop == "term" else (code, *arguments)

    def expected_codes(self, emphasis, threshold):
        """Live termination and modulation codes that bring-up should find, or None where a tracker pins."""
        straight, swapped = self.trip_codes("term")
        if straight is None or swapped is None:
            return None, None
        term = live_code(straight, swapped)
        straight, swapped = self.trip_codes("swing", term, emphasis, threshold)
        if straight is None or swapped is None:
            return term, None
        return term, live_code(straight, swapped)

    # file

    def save(self, path):
        self.check()
        Path(path).write_text(json.dumps(asdict(self), indent=1) + "\n")

    @classmethod
    def load(cls, path):
        try:
            data = json.loads(Path(path).read_text())
            for key in ("swing_current_a", "pad_ohm", "pad_swing_mvppd", "pad_swing_outside"):
                data[key] = {int(code): values for code, values in data.get(key, {}).items()}
            point = cls(**data)
        except (json.JSONDecodeError, TypeError, ValueError, AttributeError) as error:
            raise CalibrationError(f"{path}: {error}") from None
        point.check()
        return point

    def check(self):
        tables = {"replica_ohm": self.replica_ohm, "swing_load_ohm": self.swing_load_ohm,
                  "threshold_load_ohm": self.threshold_load_ohm, "threshold_current_a": self.threshold_current_a}
        for key in ("swing_current_a", "pad_ohm", "pad_swing_mvppd"):
            tables.update({f"{key}[{e}]": values for e, values in getattr(self, key).items()})
        if not self.swing_current_a:
            raise CalibrationError("swing_current_a has no emphasis code")
        # A shorted rref or replica is a case the logic must meet, so zero passes here.
        for name, values in tables.items():
            if np.any(_table(values, name) < 0):
                raise CalibrationError(f"{name} holds a negative value")
        _finite([self.temp, self.vcc, self.term_offset_v, self.swing_offset_v], "temperature, vcc and offsets")
        if np.any(_finite([self.rref_ohm, self.replica_current_a], "rref_ohm and replica_current_a") < 0):
            raise CalibrationError("rref_ohm or replica_current_a is negative")


@dataclass
class Pads:
    """What the pads get at one point beside the CalibrationPoint: each pad's own termination and the
    current that the data switches between them."""

    ohm_high: dict      # [e][c] at the pad that sits high (smaller drop)
    ohm_low: dict       # [e][c] at the other pad
    current_a: dict     # [e][m]
    drops_v: dict = field(default_factory=dict)    # [e][c] (high pad, low pad) below vcc

    def term_gap_pct(self, point, code, emphasis):
        """(high pad, low pad): the pads' small-signal ohms against the replica's chord scaled to a side."""
        replica = point.replica_ohm[code] / REPLICA_SCALE
        return tuple(100 * (table[emphasis][code] / replica - 1) for table in (self.ohm_high, self.ohm_low))

    def swing_gap_pct(self, point, code, emphasis):
        """The pads' switched current against eight times the swing replica's at DAC code m."""
        replica = SWING_SCALE * point.swing_current_a[emphasis][code]
        return 100 * (self.current_a[emphasis][code] / replica - 1)


# fits at one point

def fit_code_table(values, conductance=False):
    """A 64-code table as a base, six bit weights and what is left at each code.

    With conductance the table holds resistances of parallel legs, so the legs add as conductances
    and the remainder is a ratio. Otherwise the bits add as currents and the remainder is a difference.
    """
    values = _table(values, "code table", positive=conductance)
    target = 1 / values if conductance else values
    weights, *_ = np.linalg.lstsq(LEG_MATRIX, target, rcond=None)
    fitted = LEG_MATRIX @ weights
    rest = fitted * values if conductance else values - fitted
    return weights, rest


def code_table(weights, rest, conductance=False):
    fitted = LEG_MATRIX @ weights
    return rest / fitted if conductance else fitted + rest


@dataclass
class Legs:
    """One termination side's legs as built: the fixed leg and six binary legs, rsil in series with its switch.

    Each part is a small-signal resistance at each of the drops below vcc, so a side adds its legs'
    conductances at the drop where its pad sits.
    """

    drops_v: np.ndarray
    rsil_ohm: np.ndarray     # [drop, leg]
    switch_ohm: np.ndarray   # [drop, leg]

    def conductance(self, drop):
        if not self.drops_v[0] <= drop <= self.drops_v[-1]:
            raise CalibrationError(f"a drop of {drop:.3f} V lies outside the measured {self.drops_v[0]:g} to "
                                   f"{self.drops_v[-1]:g} V")
        return 1 / self.leg_ohm(drop)

    def leg_ohm(self, drops):
        """Each leg's resistance, rsil and switch, at each drop: [drop, leg], or [leg] for one drop."""
        return np.stack([np.interp(drops, self.drops_v, self.rsil_ohm[:, leg] + self.switch_ohm[:, leg])
                         for leg in range(BITS + 1)], axis=-1)

    def side_ohm(self, drop):
        return 1 / (LEG_MATRIX @ self.conductance(drop))

    def side_ohm_each(self, drops, codes=None):
        """A side at each code (every code by default), codes[k] read at drops[k]; drops past the
        measured ones read the end drop."""
        codes = np.arange(CODES) if codes is None else np.asarray(codes)
        drops = np.clip(np.asarray(drops, dtype=float), self.drops_v[0], self.drops_v[-1])
        return 1 / np.sum(LEG_MATRIX[codes] / self.leg_ohm(drops), axis=1)

    @functools.cached_property
    def leg_currents(self):
        """(drops, [drop, leg] amps): each leg's DC current, its conductance integrated from 0 V."""
        grid = np.linspace(0.0, self.drops_v[-1], int(round(self.drops_v[-1] / CHORD_STEP_V)) + 1)
        leg_ohm = self.leg_ohm(grid)
        steps = (1 / leg_ohm[1:] + 1 / leg_ohm[:-1]) / 2 * np.diff(grid)[:, None]
        return grid, np.vstack([np.zeros(BITS + 1), np.cumsum(steps, axis=0)])

    def current_each(self, drops, codes):
        """The DC current of a side at each code, codes[k] at drops[k] below vcc.

        The legs' small-signal conductance is integrated from 0 V, and held at the first measured
        drop below it, where the switches sit deep in triode, and at the last one past it, so that
        a level search can run past the legs and say so.
        """
        grid, amps = self.leg_currents
        drops = np.asarray(drops, dtype=float)
        past = np.maximum(drops - grid[-1], 0.0)
        last = 1 / (self.rsil_ohm[-1] + self.switch_ohm[-1])
        legs = np.array([np.interp(drops, grid, amps[:, leg]) + past * last[leg] for leg in range(BITS + 1)]).T
        return np.sum(LEG_MATRIX[np.asarray(codes)] * legs, axis=1)


@dataclass
class PadRun:
    """The output stage at DC at one emphasis, termination and DAC code, data held high and then low.

    Levels are the termination cell's nodes (stp, stn), currents are the driver's into each side.
    """

    emphasis: int
    term_code: int
    mod_code: int
    high_v: tuple   # (stp, stn) with the data high
    low_v: tuple    # (stp, stn) with the data low
    high_a: tuple
    low_a: tuple
    pad_high_v: tuple = (0.0, 0.0)   # (padp, padn), for the swing at the pads
    pad_low_v: tuple = (0.0, 0.0)

    def swing_mvppd(self):
        """Differential level with the data high less that with the data low; a swapped pair is refused."""
        swing = ((self.pad_high_v[0] - self.pad_high_v[1]) - (self.pad_low_v[0] - self.pad_low_v[1])) * 1e3
        if not swing > 0:
            raise CalibrationError(f"the pads read {swing:.1f} mVppd with the data high against low")
        return swing

    def switched_a(self):
        """The current that the data moves from one side to the other, mean of both sides."""
        moved = (abs(self.high_a[0] - self.low_a[0]) + abs(self.high_a[1] - self.low_a[1])) / 2
        if not moved > 0:
            raise CalibrationError("the data moves no current between the pads")
        return moved

    def drops_v(self, vcc):
        """(high pad, low pad) drops below vcc, each the mean over both sides and both data levels."""
        levels = sorted([*self.high_v, *self.low_v])
        return vcc - (levels[2] + levels[3]) / 2, vcc - (levels[0] + levels[1]) / 2


@dataclass
class Parameters:
    """Everything the model fits at one point, as flat arrays that blend between points."""

    values: dict

    @classmethod
    def fit(cls, replica, offsets, legs=None, pad_runs=None, vcc=None):
        """From the replica decks' tables, the comparator offsets, the termination legs and the pad runs.

        Without legs and pad runs the point holds the replica path alone.
        """
        found = {}
        for name in ("replica_ohm", "swing_load_ohm", "threshold_load_ohm"):
            found[name + "_legs"], found[name + "_rest"] = fit_code_table(replica[name], conductance=True)
        found["rref_ohm"] = _finite([replica["rref_ohm"]], "rref_ohm", positive=True)
        found["replica_current_a"] = _finite([replica["replica_current_a"]], "replica_current_a", positive=True)
        found["threshold_current_a_bits"], found["threshold_current_a_rest"] = fit_code_table(
            replica["threshold_current_a"])

        # The DAC's bits are the same at every emphasis code, so the slices' share is each code's base.
        swing = replica["swing_current_a"]
        emphasis_codes = sorted(int(code) for code in swing)
        if not emphasis_codes:
            raise CalibrationError("swing_current_a has no emphasis code")
        bases, rests = [], []
        weights = np.mean([fit_code_table(swing[code])[0] for code in emphasis_codes], axis=0)
        for code in emphasis_codes:
            table = _table(swing[code], f"swing_current_a[{code}]", positive=True)
            base = np.mean(table - LEG_MATRIX[:, 1:] @ weights[1:])
            bases.append(base)
            rests.append(table - base - LEG_MATRIX[:, 1:] @ weights[1:])
        found["swing_emphasis"] = np.array(emphasis_codes, dtype=float)
        found["swing_base_a"] = np.array(bases)
        found["swing_bit_a"] = weights[1:]
        found["swing_rest_a"] = np.array(rests)

        found["term_offset_v"] = _finite([offsets["term"]], "term offset")
        found["swing_offset_v"] = _finite([offsets["swing"]], "swing offset")

        if legs is None and pad_runs is None:
            return cls(found)
        if legs is None or not pad_runs or vcc is None:
            raise CalibrationError("the pad path needs the legs, the pad runs and vcc together")
        found["pad_drops_v"] = _finite(legs.drops_v, "leg drops")
        found["pad_rsil_ohm"] = _finite(legs.rsil_ohm, "leg rsil", positive=True)
        found["pad_switch_ohm"] = _finite(legs.switch_ohm, "leg switches", positive=True)
        found.update(_fit_pads(pad_runs, legs, vcc))
        return cls(found)


def _fit_pads(pad_runs, legs, vcc):
    """The pads' switched current as a base per emphasis code and one step a DAC code, and mV per mA.

    The swing scales with the termination through the differential load, so a run at one
    termination code gives the mV per mA at any other.
    """
    if not pad_runs:
        raise CalibrationError("no pad runs")
    emphasis_codes = sorted({run.emphasis for run in pad_runs})
    zero = [run for run in pad_runs if run.emphasis == emphasis_codes[0]]
    if len({run.mod_code for run in zero}) < 2:
        raise CalibrationError(f"the pad runs hold fewer than two DAC codes at emphasis code {emphasis_codes[0]}")
    slope, _ = np.polyfit([run.mod_code for run in zero], [run.switched_a() for run in zero], 1)
    found = {"pad_emphasis": np.array(emphasis_codes, dtype=float), "pad_step_a": np.array([slope])}
    # the tail grows with the DAC code, and the pads' common level with it
    common_slope, _ = np.polyfit([run.mod_code for run in zero], [_common_a(run, legs, vcc) for run in zero], 1)
    found["pad_level_common_step_a"] = np.array([common_slope])
    bases, per_amp, common, differential = [], [], [], []
    for code in emphasis_codes:
        runs = [run for run in pad_runs if run.emphasis == code]
        bases.append(np.mean([run.switched_a() - slope * run.mod_code for run in runs]))
        ratios, levels = [], []
        for run in runs:
            high, low = run.drops_v(vcc)
            side = np.mean([legs.side_ohm(drop)[run.term_code] for drop in (high, low)])
            ratios.append(run.swing_mvppd() / run.switched_a() / differential_load_ohm(side))
            levels.append((_common_a(run, legs, vcc) - common_slope * run.mod_code,
                           (low - high) / 2 / differential_load_ohm(side) / run.switched_a()))
        per_amp.append(np.mean(ratios))
        common.append(np.mean([level[0] for level in levels]))
        differential.append(np.mean([level[1] for level in levels]))
    found["pad_base_a"] = _finite(bases, "pads' current")
    found["pad_swing_ratio"] = _finite(per_amp, "pads' swing per amp", positive=True)
    found["pad_level_common_a"] = _finite(common, "pads' common current", positive=True)
    found["pad_level_split"] = _finite(differential, "pads' split", positive=True)
    return found


def _common_a(run, legs, vcc):
    """The DC current that a termination side carries in a run, mean of the high and the low pad."""
    return float(np.mean(legs.current_each(run.drops_v(vcc), [run.term_code] * 2)))


def pad_levels(legs, codes, common_a, split_a):
    """(high pad, low pad) drops below vcc at termination codes[k] with split_a[k] of split current.

    The two sides together carry twice the common current, and half the pads' difference is the
    split current through the differential load at the sides' resistance. A code far from the
    fitted one moves the pads by tenths of a volt, which moves its switches' resistance, so the
    levels are found again at each code.
    """
    codes = np.asarray(codes)
    split_a = np.broadcast_to(np.asarray(split_a, dtype=float), codes.shape)
    common_a = np.broadcast_to(np.asarray(common_a, dtype=float), codes.shape)
    high = low = np.full(codes.shape, (legs.drops_v[0] + legs.drops_v[-1]) / 2)
    for _ in range(LEVEL_ITERATIONS):
        side = (legs.side_ohm_each(high, codes) + legs.side_ohm_each(low, codes)) / 2
        half = split_a * differential_load_ohm(side)
        middle = (high + low) / 2
        # one Newton step on the common current, whose slope is the sides' conductance
        error = (legs.current_each(middle - half, codes) + legs.current_each(middle + half, codes)) / 2 - common_a
        slope = (1 / legs.side_ohm_each(middle - half, codes) + 1 / legs.side_ohm_each(middle + half, codes)) / 2
        middle = middle - error / slope
        moved = max(np.max(np.abs(middle - half - high)), np.max(np.abs(middle + half - low)))
        high, low = middle - half, middle + half
        if moved < LEVEL_TOLERANCE_V:
            return high, low
    raise CalibrationError(f"the pads' levels still moved {moved * 1e3:.3f} mV after {LEVEL_ITERATIONS} passes")


# the model over the box

class Model:
    """Fitted parameters at the box's four points, blended bilinearly in temperature and vcc.

    Resistances blend as resistances, because rsil and the switches move linearly with
    temperature and a blend of conductances would sit 3 to 4 % low mid-way. A model fitted at one
    vcc alone blends in temperature and holds at that vcc only.
    """

    blend = "box"

    def __init__(self, corner, points):
        """points: {(temp, vcc): Parameters} at the two temperatures and the two supplies, or one supply."""
        temps = sorted({temp for temp, _ in points})
        supplies = sorted({vcc for _, vcc in points})
        if len(temps) != 2 or len(supplies) not in (1, 2) or len(points) != 2 * len(supplies):
            raise CalibrationError(f"the fit needs two temperatures by one or two supplies, got {sorted(points)}")
        self.corner = corner
        self.temps, self.supplies = temps, supplies
        self.points = points
        keys = [set(parameters.values) for parameters in points.values()]
        if any(key != keys[0] for key in keys):
            raise CalibrationError("the fitted points hold different parameters")

    def weights(self, temp, vcc):
        (t0, t1), v0, v1 = self.temps, self.supplies[0], self.supplies[-1]
        x = (temp - t0) / (t1 - t0)
        y = (vcc - v0) / (v1 - v0) if v1 != v0 else (vcc - v0) / v0
        if len(self.supplies) == 1 and not abs(y) <= BOX_SLACK:
            raise CalibrationError(f"{vcc} V is not the fitted {v0} V")
        if not (-BOX_SLACK <= x <= 1 + BOX_SLACK and -BOX_SLACK <= y <= 1 + BOX_SLACK):
            raise CalibrationError(f"{temp} C and {vcc} V lie outside the fitted box {t0} to {t1} C, "
                                   f"{v0} to {v1} V")
        if len(self.supplies) == 1:
            return {(t0, v0): 1 - x, (t1, v0): x}
        return {(t0, v0): (1 - x) * (1 - y), (t0, v1): (1 - x) * y, (t1, v0): x * (1 - y), (t1, v1): x * y}

    def parameters(self, temp, vcc, names=None):
        """The blended parameters at (temp, vcc), all of them or those in names."""
        weights = self.weights(temp, vcc)
        first = next(iter(self.points.values())).values
        blended = {}
        for name in first if names is None else names:
            if name.endswith("_legs"):
                # leg conductances blend as leg resistances
                blended[name] = 1 / sum(weight * (1 / self.points[key].values[name]) for key, weight in weights.items())
            else:
                blended[name] = sum(weight * self.points[key].values[name] for key, weight in weights.items())
        return blended

    def at(self, temp, vcc, term_code=None):
        """The CalibrationPoint at (temp, vcc). The pad swing is given at term_code, by default the code
        that the trackers would settle on."""
        return point_from(self.corner, temp, vcc, self.parameters(temp, vcc), term_code)

    def pads(self, temp, vcc):
        return pads_from(self.parameters(temp, vcc))

    def pad_figures(self, temp, vcc, emphasis, term_code, mod_code):
        """pad_figures at (temp, vcc)."""
        return pad_figures(self.parameters(temp, vcc), emphasis, term_code, mod_code)

    def gaps(self, emphasis_codes=(0, 7)):
        """At every fitted point: the expected live codes and the replica-to-pad gap there."""
        rows = []
        for temp, vcc in sorted(self.points):
            point, pads = self.at(temp, vcc), self.pads(temp, vcc)
            term = point.pad_swing_term_code
            for emphasis in emphasis_codes:
                if emphasis not in point.swing_current_a:
                    continue
                _, modulation = point.expected_codes(emphasis, threshold=30)
                high, low = pads.term_gap_pct(point, term, emphasis)
                swing = pads.swing_gap_pct(point, modulation, emphasis) if modulation is not None else math.nan
                rows.append(dict(temp=temp, vcc=vcc, emphasis=emphasis, term_code=term, mod_code=modulation,
                                 term_gap_high_pct=high, term_gap_low_pct=low, swing_gap_pct=swing))
        return rows


class LineModel(Model):
    """Fitted parameters at points along one straight line through temperature and vcc, blended
    linearly between neighbouring points, as resistances where Model blends resistances. A point
    off the line is refused.

    The training ramp is such a line, from one corner of the box to the opposite one. Along it the
    box's blend differs from this one only by the term in the product of the two moves (training
    page).
    """

    blend = "line"

    def __init__(self, corner, points):
        """points: {(temp, vcc): Parameters} at two or more distinct temperatures, all on one line."""
        places = sorted(points)
        temps = [temp for temp, _ in places]
        if len(places) < 2 or len(set(temps)) != len(temps):
            raise CalibrationError(f"a line needs two or more points at distinct temperatures, got {places}")
        self.corner = corner
        self.places = places
        self.temps = [temps[0], temps[-1]]
        self.supplies = sorted({vcc for _, vcc in places})
        self.points = points
        keys = [set(parameters.values) for parameters in points.values()]
        if any(key != keys[0] for key in keys):
            raise CalibrationError("the fitted points hold different parameters")
        for temp, vcc in places[1:-1]:
            self._fraction(temp, vcc)

    def _fraction(self, temp, vcc):
        (t0, v0), (t1, v1) = self.places[0], self.places[-1]
        x = (temp - t0) / (t1 - t0)
        off = (vcc - (v0 + x * (v1 - v0))) / (abs(v1 - v0) if v1 != v0 else v0)
        if not (-BOX_SLACK <= x <= 1 + BOX_SLACK and abs(off) <= BOX_SLACK):
            raise CalibrationError(f"{temp} C and {vcc} V lie off the fitted line from {t0} C, {v0} V to "
                                   f"{t1} C, {v1} V")
        return min(max(x, 0.0), 1.0)

    def weights(self, temp, vcc):
        self._fraction(temp, vcc)
        for start, end in zip(self.places, self.places[1:]):
            if temp <= end[0] or end == self.places[-1]:
                share = min(max((temp - start[0]) / (end[0] - start[0]), 0.0), 1.0)
                return {start: 1 - share, end: share}


def model_from(blend, corner, points):
    """A Model (blend "box") or a LineModel (blend "line") of the fitted points, as a model file names it."""
    kinds = {kind.blend: kind for kind in (Model, LineModel)}
    if blend not in kinds:
        raise CalibrationError(f"no model blends {blend!r}; known are {', '.join(kinds)}")
    return kinds[blend](corner, points)


def point_from(corner, temp, vcc, values, term_code=None):
    """A CalibrationPoint from one set of fitted parameters."""
    swing = {int(round(code)): (base + LEG_MATRIX[:, 1:] @ values["swing_bit_a"] + rest).tolist()
             for code, base, rest in zip(values["swing_emphasis"], values["swing_base_a"], values["swing_rest_a"])}
    point = CalibrationPoint(
        corner=corner, temp=float(temp), vcc=float(vcc),
        replica_ohm=code_table(values["replica_ohm_legs"], values["replica_ohm_rest"], True).tolist(),
        rref_ohm=float(values["rref_ohm"][0]),
        replica_current_a=float(values["replica_current_a"][0]),
        swing_current_a=swing,
        swing_load_ohm=code_table(values["swing_load_ohm_legs"], values["swing_load_ohm_rest"], True).tolist(),
        threshold_load_ohm=code_table(values["threshold_load_ohm_legs"], values["threshold_load_ohm_rest"],
                                      True).tolist(),
        threshold_current_a=code_table(values["threshold_current_a_bits"], values["threshold_current_a_rest"]).tolist(),
        term_offset_v=float(values["term_offset_v"][0]), swing_offset_v=float(values["swing_offset_v"][0]))

    if "pad_emphasis" not in values:
        point.check()
        return point
    pads = pads_from(values)
    for code in pads.ohm_high:
        point.pad_ohm[code] = ((np.array(pads.ohm_high[code]) + pads.ohm_low[code]) / 2).tolist()

    if term_code is None:
        straight, swapped = point.trip_codes("term")
        term_code = live_code(straight, swapped) if None not in (straight, swapped) else CODES // 2
    point.pad_swing_term_code = int(term_code)
    legs = _legs(values)
    codes = np.full(CODES, int(term_code))
    for index, code in enumerate(int(round(code)) for code in values["pad_emphasis"]):
        high, low, current = _pads_at(values, legs, index, codes, np.arange(CODES))
        outside = (high < legs.drops_v[0]) | (low > legs.drops_v[-1])
        point.pad_swing_outside[code] = np.flatnonzero(outside).tolist()
        point.pad_swing_mvppd[code] = _swing(values, legs, index, codes, high, low, current).tolist()
    point.check()
    return point


def _legs(values):
    return Legs(values["pad_drops_v"], values["pad_rsil_ohm"], values["pad_switch_ohm"])


def _pads_at(values, legs, index, term_codes, mod_codes):
    """(high pad, low pad, switched current) at the index-th fitted emphasis code, termination code
    term_codes[k] with DAC code mod_codes[k] (one DAC code for all of them may be given)."""
    mod_codes = np.asarray(mod_codes)
    current = values["pad_base_a"][index] + values["pad_step_a"][0] * mod_codes
    common = values["pad_level_common_a"][index] + values["pad_level_common_step_a"][0] * mod_codes
    high, low = pad_levels(legs, term_codes, common, values["pad_level_split"][index] * current)
    return high, low, current


def _swing(values, legs, index, term_codes, high, low, current):
    side = (legs.side_ohm_each(high, term_codes) + legs.side_ohm_each(low, term_codes)) / 2
    return current * differential_load_ohm(side) * values["pad_swing_ratio"][index]


def pad_figures(values, emphasis, term_code, mod_code):
    """(the pads' swing in mVppd, a pad side's small-signal ohms) at one emphasis, termination and DAC
    code: what point_from's pad_swing_mvppd and pad_ohm hold there, worked out for that code alone."""
    if "pad_emphasis" not in values:
        raise CalibrationError("the point has no pad path")
    fitted = [int(round(code)) for code in values["pad_emphasis"]]
    if emphasis not in fitted:
        raise CalibrationError(f"the point has no pad path at emphasis code {emphasis}")
    index = fitted.index(emphasis)
    legs = _legs(values)
    codes = np.array([int(term_code)])

    # the side's resistance as pads_from tables it, at the table's DAC code
    high, low, _ = _pads_at(values, legs, index, codes, TABLE_MOD_CODE)
    ohm = (legs.side_ohm_each(high, codes)[0] + legs.side_ohm_each(low, codes)[0]) / 2

    # the swing at the DAC code, with the pads' levels found again there
    high, low, current = _pads_at(values, legs, index, codes, [int(mod_code)])
    if high[0] < legs.drops_v[0] or low[0] > legs.drops_v[-1]:
        raise CalibrationError(f"at termination code {term_code} and DAC code {mod_code} the pads sit past the "
                               "measured legs")
    return float(_swing(values, legs, index, codes, high, low, current)[0]), float(ohm)


def pads_from(values):
    if "pad_emphasis" not in values:
        return Pads({}, {}, {})
    legs = _legs(values)
    pads = Pads({}, {}, {})
    for index, code in enumerate(int(round(code)) for code in values["pad_emphasis"]):
        high, low, _ = _pads_at(values, legs, index, np.arange(CODES), TABLE_MOD_CODE)
        pads.ohm_high[code] = legs.side_ohm_each(high).tolist()
        pads.ohm_low[code] = legs.side_ohm_each(low).tolist()
        pads.drops_v[code] = list(zip(high.tolist(), low.tolist()))
        pads.current_a[code] = (values["pad_base_a"][index] + values["pad_step_a"][0] * np.arange(CODES)).tolist()
    return pads


def box(vcc):
    """The four (temp, vcc) points of the fit at a corner whose vcc is given."""
    return [(temp, supply) for temp in TEMPERATURES for supply in (round(vcc * (1 - DROOP), 6), vcc)]
