"""Link model: the output stage's current, the pad network, the channel and the far-end eye."""

import math
from dataclasses import dataclass, field, replace

import numpy as np

from wachtel import farend
from wachtel.channel import LADDER, Ladder

UI = 62.5e-12
STEP = 1e-12
MU0 = 4e-7 * np.pi
EMPHASIS_CODES = range(8)
SLICES = 7

# Model waveforms start this long before the first bit and run on after the last one until the
# channel, its reflection and the far-end pads have settled.
LEAD = 8 * UI
TAIL = 5e-9

# The lane compares 256 far-end bits from five 1 GHz frames after its sources start.
COMPARED = 256
COMPARE_AFTER = 80


class LinkError(ValueError):
    """The model cannot be built or run from what it was given."""


def _finite(name, *values):
    for value in values:
        if not np.all(np.isfinite(np.asarray(value, dtype=float))):
            raise LinkError(f"{name} holds a value that is not finite")


# Passives

@dataclass(frozen=True)
class Inductor:
    """The pad inductor's spiral, with the expressions of its cell (Wheeler, sheet resistance, skin, oxide)."""

    turns: int = 2
    outer: float = 153e-6
    width: float = 15e-6
    space: float = 2.1e-6
    lscale: float = 1.0
    cscale: float = 1.0
    temp: float = 27.0

    @property
    def inner(self):
        return self.outer - 2 * self.turns * self.width - 2 * (self.turns - 1) * self.space

    @property
    def average(self):
        return (self.outer + self.inner) / 2

    @property
    def fill(self):
        return (self.outer - self.inner) / (self.outer + self.inner)

    @property
    def wire(self):
        return self.turns * 8 / (1 + np.sqrt(2)) * self.average

    @property
    def inductance(self):
        return self.lscale * 2.25 * MU0 * self.turns ** 2 * self.average / (1 + 3.55 * self.fill)

    @property
    def spiral_ohm(self):
        return 11e-3 * self.wire / self.width

    @property
    def cross_ohm(self):
        vias = math.floor((self.width / 1e-6 + 0.06) / 1.96)
        return 18e-3 * np.sqrt(2) * (2 * self.width + self.space) / self.width + 2 * 1.1 / vias ** 2

    @property
    def oxide_farad(self):
        return self.cscale * (self.wire * self.width * 3.233e-6 + 2 * self.wire * 31.175e-12)

    def skin_sections(self):
        """(R, L) of the three parallel R-L sections, at 27 C."""
        corner = 11e-3 / (np.pi * MU0 * 3e-6)
        return [(share * self.spiral_ohm, share * self.spiral_ohm / (2 * np.pi * ratio * corner))
                for share, ratio in ((0.81, 2), (1.53, 8), (4.87, 32))]

    def series_impedance(self, freq):
        omega = 2 * np.pi * np.asarray(freq, dtype=float)
        heat = self.temp - 27.0
        impedance = self.cross_ohm * (1 + 3.7e-3 * heat) + self.spiral_ohm * (1 + 3.8e-3 * heat) + 1j * omega * self.inductance
        for resistance, inductance in self.skin_sections():
            resistance *= 1 + 3.8e-3 * heat
            impedance = impedance + resistance * 1j * omega * inductance / (resistance + 1j * omega * inductance)
        return impedance


_SIDES = {}


def side_abcd(ladder, freq):
    """The ladder's lumped ABCD on a frequency grid, kept for the grids that fits and sweeps reuse."""
    freq = np.asarray(freq, dtype=float)
    key = (ladder, freq.size, float(freq[0]), float(freq[-1]))
    if key not in _SIDES:
        if len(_SIDES) > 16:
            _SIDES.clear()
        _SIDES[key] = ladder.side_abcd(freq, lumped=True)
    return _SIDES[key]


@dataclass(frozen=True)
class Network:
    """One side of the line from the stage node (driver and termination) to the far-end receiver.

    The stage node carries the termination (termination_ohm with stage_farad beside it) and the
    inductor's own end capacitance. The inductor leads to the pad, whose cell and the inductor's
    other end load it, and the channel's ladder leads to the far-end pad and half the receiver.
    """

    termination_ohm: float = 50.0
    stage_farad: float = 100e-15
    pad_farad: float = 150e-15
    inductor: Inductor = field(default_factory=Inductor)
    ladder: Ladder = LADDER
    receiver_ohm: float = 50.0

    def __post_init__(self):
        _finite("the network", self.termination_ohm, self.stage_farad, self.pad_farad, self.receiver_ohm)
        if min(self.termination_ohm, self.receiver_ohm) <= 0 or min(self.stage_farad, self.pad_farad) < 0:
            raise LinkError("the network needs positive resistances and capacitances of at least zero")

    def receiver_admittance(self, freq):
        return 1 / self.receiver_ohm + 2j * np.pi * np.asarray(freq, dtype=float) * self.pad_farad

    def channel_input(self, freq):
        """Impedance at the near pad looking into the channel and its far-end load."""
        (a, b), (c, d) = side_abcd(self.ladder, freq)
        load = 1 / self.receiver_admittance(freq)
        return (a * load + b) / (c * load + d)

    def pad_to_far(self, freq):
        (a, b), _ = side_abcd(self.ladder, freq)
        load = 1 / self.receiver_admittance(freq)
        return load / (a * load + b)

    def stage_to_pad(self, freq):
        """Transimpedance from current into the stage node to the pad voltage, ohm."""
        omega = 2j * np.pi * np.asarray(freq, dtype=float)
        end = self.inductor.oxide_farad / 2
        pad = 1 / (omega * (end + self.pad_farad) + 1 / self.channel_input(freq))
        series = self.inductor.series_impedance(freq)
        stage = 1 / (1 / self.termination_ohm + omega * (self.stage_farad + end) + 1 / (series + pad))
        return stage * pad / (series + pad)

    def stage_to_far(self, freq):
        return self.stage_to_pad(freq) * self.pad_to_far(freq)


def respond(current, transfer, step=STEP):
    """Voltage of a network with transfer(freq) driven by a current sampled every step from rest at current[0].

    The current's changes are convolved with the transfer, padded so that nothing wraps round
    within the network's own settling. current must have settled at its end.
    """
    current = np.asarray(current, dtype=float)
    if current.ndim != 1 or current.size < 2:
        raise LinkError("a response needs a current of at least two samples")
    _finite("the current", current)
    size = 1 << int(np.ceil(np.log2(current.size + int(TAIL / step) + 1)))
    changes = np.zeros(size)
    changes[:current.size] = np.diff(current, prepend=current[0])
    freq = np.fft.rfftfreq(size, step)
    gain = transfer(freq)
    if abs(gain[0].imag) > 1e-9 * abs(gain[0]):
        raise LinkError("a transfer must be real at 0 Hz")
    response = np.cumsum(np.fft.irfft(np.fft.rfft(changes) * gain, n=size))
    return gain[0].real * current[0] + response[:current.size]


# Transmitter

def edges(bits, duty_error=0.0):
    """(times, signs): every data transition from the rest level (low), bit k starting at k UI.

    The final mux's A slots (even bits) start on time, and its B slots start duty_error late,
    so each A bit is that much longer than a UI and each B bit that much shorter.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or bits.size < 1 or np.any((bits != 0) & (bits != 1)):
        raise LinkError("bits must be a 1-D array of zeros and ones")
    previous = np.concatenate([[0], bits[:-1]]).astype(int)
    index = np.flatnonzero(bits != previous)
    signs = bits[index].astype(int) * 2 - 1
    times = index * UI + np.where(index % 2 == 1, duty_error, 0.0)
    return times, signs


def edge_sum(time, starts, signs, first, last, shape):
    """The sum over edges of sign * shape(time - start), where shape is 0 before first and 1 after last.

    Each edge evaluates shape only where it moves, and its settled part is added once through a
    running sum, so a long pattern costs a few samples an edge instead of the whole grid an edge.
    time must rise.
    """
    total = np.zeros(time.shape)
    settled = np.zeros(time.size + 1)
    for start, sign in zip(starts, signs):
        begin = np.searchsorted(time, start + first, side="left")
        end = np.searchsorted(time, start + last, side="right")
        if end > begin:
            total[begin:end] += sign * shape(time[begin:end] - start)
        settled[end] += sign
    return total + np.cumsum(settled)[:-1]


def base_drive(time, times, signs, delay, edge):
    """The slices' normalised base difference: -1 at rest, a linear edge of `edge` at each transition."""
    ramp = edge_sum(time, times + delay, signs, 0.0, edge, lambda offset: np.clip(offset / edge, 0.0, 1.0))
    return -1.0 + 2 * ramp


def slew(drive, reversal, sharpness, step=STEP):
    """Capacitor state of an emphasis slice and its current, from the normalised base drive.

    The emitter capacitor's voltage y (1 when it has settled after a rising edge) follows
    dy/dt = (2 / reversal) tanh(sharpness (u - y)), because the pair's tails limit the current
    that charges it. A full reversal from -1 to 1 therefore takes `reversal` seconds however
    closely edges follow one another, which a sum of step responses cannot do.
    Returns the current in units of the slice's switched current.
    """
    if not reversal > 0 or not sharpness > 0:
        raise LinkError("a slice needs a positive reversal time and sharpness")
    rate = 2.0 / reversal
    # substeps keep the explicit update well inside its stability limit
    substeps = max(1, int(np.ceil(4 * rate * sharpness * step)))
    small = step / substeps
    state, out = drive[0], np.empty(drive.size)
    previous = drive[0]
    for index, target in enumerate(drive):
        start_state = state
        for sub in range(1, substeps + 1):
            u = previous + (target - previous) * sub / substeps
            half = state + 0.5 * small * rate * math.tanh(sharpness * (u - state))
            state += small * rate * math.tanh(sharpness * (u - half))
        out[index] = (state - start_state) / step / rate
        previous = target
    return out


def slew_columns(drives, reversal, sharpness, step=STEP):
    """slew for many base drives at once, one a column of drives[sample, column], with the same
    update and substeps, so each column matches slew on it alone to rounding."""
    drives = np.asarray(drives, dtype=float)
    if drives.ndim != 2:
        raise LinkError("the drives must be a 2-D array of samples by columns")
    if not reversal > 0 or not sharpness > 0:
        raise LinkError("a slice needs a positive reversal time and sharpness")
    rate = 2.0 / reversal
    substeps = max(1, int(np.ceil(4 * rate * sharpness * step)))
    small = step / substeps
    state, previous = drives[0].copy(), drives[0].copy()
    out = np.empty(drives.shape)
    for index in range(drives.shape[0]):
        target = drives[index]
        start_state = state
        for sub in range(1, substeps + 1):
            u = previous + (target - previous) * sub / substeps
            half = state + 0.5 * small * rate * np.tanh(sharpness * (u - state))
            state = state + small * rate * np.tanh(sharpness * (u - half))
        out[index] = (state - start_state) / step / rate
        previous = target
    return out


@dataclass(frozen=True)
class Transmitter:
    """The output stage's differential current into the stage node, at one corner and set of codes.

    main is the current after a rising data edge at emphasis code 0, sampled every STEP from one
    UI before the edge and normalised from 0 (low) to 1 (settled high). The slices add their state
    current on top; each on slice switches slice_amps while its pair is steered.
    """

    main: np.ndarray
    low_amps: float
    swing_amps: float
    slice_amps: float
    reversal: float
    sharpness: float
    base_delay: float
    base_edge: float
    shift_per_slice: float = 0.0
    duty_error: float = 0.0

    def __post_init__(self):
        _finite("the transmitter", self.main, self.low_amps, self.swing_amps, self.slice_amps, self.reversal,
                self.sharpness, self.base_delay, self.base_edge, self.shift_per_slice, self.duty_error)
        if np.asarray(self.main).ndim != 1 or len(self.main) < 2 * int(UI / STEP):
            raise LinkError("the main step must be a 1-D array of at least two UI")
        if not (self.swing_amps > 0 and self.reversal > 0 and self.sharpness > 0 and self.base_edge > 0):
            raise LinkError("swing, reversal, sharpness and base edge must be positive")
        if self.slice_amps < 0:
            raise LinkError("a slice's current must not be negative")

    def current(self, time, bits, emphasis, swing_scale=1.0):
        """Differential current into the stage node (A) at the times given, bit 0 starting at 0 s."""
        check_codes(emphasis, swing_scale)
        times, signs = edges(bits, self.duty_error)
        total = self._main_current(time, times, signs, emphasis)
        if emphasis:
            drive = base_drive(time, times, signs, self.base_delay, self.base_edge)
            total = total + emphasis * self.slice_amps * slew(drive, self.reversal, self.sharpness,
                                                              time[1] - time[0])
        return swing_scale * total

    def currents(self, time, patterns, emphasis):
        """current for each bit pattern in patterns at swing scale 1, as [sample, pattern], with the
        slices of every pattern slewed together."""
        check_codes(emphasis, 1.0)
        found = [edges(bits, self.duty_error) for bits in patterns]
        total = np.stack([self._main_current(time, times, signs, emphasis) for times, signs in found], axis=1)
        if emphasis:
            drives = np.stack([base_drive(time, times, signs, self.base_delay, self.base_edge)
                               for times, signs in found], axis=1)
            total = total + emphasis * self.slice_amps * slew_columns(drives, self.reversal, self.sharpness,
                                                                      time[1] - time[0])
        return total

    def _main_current(self, time, times, signs, emphasis):
        main_time = np.arange(len(self.main)) * STEP - UI
        normalised = edge_sum(time, times, signs, main_time[0], main_time[-1],
                              lambda offset: np.interp(offset, main_time, self.main, left=0.0, right=1.0))
        return (1 + self.shift_per_slice * emphasis) * (self.low_amps + self.swing_amps * normalised)


def check_codes(emphasis, swing_scale):
    if emphasis not in EMPHASIS_CODES:
        raise LinkError(f"emphasis code {emphasis} is not one of 0 to 7")
    if not swing_scale > 0:
        raise LinkError("the swing scale must be positive")


# The link

@dataclass(frozen=True)
class Link:
    transmitter: Transmitter
    network: Network
    corner: str = ""
    # The far end's transfer on each FFT grid, kept because a long run of windows of one length
    # would evaluate it again for every window. replace() starts a new Link with an empty one.
    far_transfers: dict = field(default_factory=dict, init=False, repr=False, compare=False)
    # far ends at swing scale 1 that remember() worked out, by emphasis code and bits
    far_ends: dict = field(default_factory=dict, init=False, repr=False, compare=False)

    def grid(self, count):
        return np.arange(-LEAD, count * UI + TAIL, STEP)

    def stage_current(self, bits, emphasis, swing_scale=1.0):
        time = self.grid(len(bits))
        return time, self.transmitter.current(time, bits, emphasis, swing_scale)

    def pad(self, bits, emphasis, swing_scale=1.0):
        time, current = self.stage_current(bits, emphasis, swing_scale)
        return time, respond(current, self.network.stage_to_pad)

    def far_end(self, bits, emphasis, swing_scale=1.0):
        """(time_s, volts): the differential far-end voltage, bit 0 starting at 0 s."""
        kept = self.far_ends.get(_pattern_key(bits, emphasis))
        if kept is not None:
            check_codes(emphasis, swing_scale)
            return self.grid(len(bits)), swing_scale * kept
        time, current = self.stage_current(bits, emphasis, swing_scale)
        return time, respond(current, self.far_transfer)

    def remember(self, patterns, emphasis):
        """Works out the far end of each distinct pattern at swing scale 1, all patterns of one length,
        so that far_end() on any of them only scales it. The far end is linear in the swing scale."""
        distinct = {}
        for bits in patterns:
            distinct.setdefault(_pattern_key(bits, emphasis), np.asarray(bits, dtype=np.uint8))
        if not distinct:
            return
        if len({bits.size for bits in distinct.values()}) != 1:
            raise LinkError("the patterns to remember must all have one length")
        time = self.grid(next(iter(distinct.values())).size)
        currents = self.transmitter.currents(time, list(distinct.values()), emphasis)
        for column, key in enumerate(distinct):
            self.far_ends[key] = respond(currents[:, column], self.far_transfer)

    def far_transfer(self, freq):
        key = (freq.size, float(freq[-1]))
        if key not in self.far_transfers:
            self.far_transfers[key] = self.network.stage_to_far(freq)
        return self.far_transfers[key]

    def eye(self, bits, emphasis, swing_scale=1.0, count=COMPARED, after=COMPARE_AFTER):
        """The far-end eye and bit compare as the lane reads them, from bit `after` on."""
        bits = np.asarray(bits, dtype=np.uint8)
        time, volts = self.far_end(bits, emphasis, swing_scale)
        return farend.analyse(time, volts, bits, UI, after * UI, count)

    def best_emphasis(self, bits, swing_scale=1.0):
        """(code, {code: FarEnd}): the code with the highest eye, then the widest, over all eight."""
        eyes = {code: self.eye(bits, code, swing_scale) for code in EMPHASIS_CODES}
        best = max(eyes, key=lambda code: (eyes[code].errors == 0, eyes[code].eye.height, eyes[code].eye.width))
        return best, eyes

    def with_network(self, **changes):
        return replace(self, network=replace(self.network, **changes))


def _pattern_key(bits, emphasis):
    return emphasis, np.asarray(bits, dtype=np.uint8).tobytes()


# Fits from the output stage's decks

def on_grid(time, values, step=STEP):
    """A deck's waveform on a uniform grid from 0 s to its last time point."""
    time, values = np.asarray(time, dtype=float), np.asarray(values, dtype=float)
    if time.ndim != 1 or time.shape != values.shape or time.size < 2:
        raise LinkError("a waveform needs time and values of the same length")
    _finite("a waveform", time, values)
    if np.any(np.diff(time) < 0) or time[0] > 0:
        raise LinkError("a waveform's time must start at 0 s and never decrease")
    grid = np.arange(0.0, time[-1], step)
    return grid, np.interp(grid, time, values)


def level(grid, values, first, last):
    """Mean of a waveform between bit boundaries first and last (in UI)."""
    keep = (grid >= first * UI) & (grid < last * UI)
    if not keep.any():
        raise LinkError(f"the waveform has no samples between {first} and {last} UI")
    return float(values[keep].mean())


def fit_network(grid, current, pad, pad_farad, inductor, first_ohm=50.0, first_farad=100e-15):
    """The termination's resistance and the stage node's capacitance that carry the deck's current
    to its pad voltage, both on the same grid. Returns (Network, rms error in volts)."""
    from scipy.optimize import least_squares

    current, pad = np.asarray(current, dtype=float), np.asarray(pad, dtype=float)
    if current.shape != pad.shape or current.size < 16:
        raise LinkError("the network fit needs a current and a pad voltage of the same length")

    def network(values):
        return Network(termination_ohm=values[0], stage_farad=values[1] * 1e-15, pad_farad=pad_farad,
                       inductor=inductor)

    def residual(values):
        return respond(current, network(values).stage_to_pad, grid[1] - grid[0]) - pad

    found = least_squares(residual, [first_ohm, first_farad * 1e15], bounds=([5.0, 0.0], [500.0, 2000.0]))
    if not found.success:
        raise LinkError(f"the network fit did not converge: {found.message}")
    return network(found.x), float(np.sqrt(np.mean(found.fun ** 2)))


# The step deck's pattern: a step up at 4 UI held 16 UI, a step down at 20 UI held 16 UI, then
# the check section (isolated one at 36, isolated zero at 48, 1010 from 52 to 68).
STEP_BITS = np.array([0] * 4 + [1] * 16 + [0] * 16 + [1] + [0] * 7 + [1] * 4 + [0] + [1] * 3 + [0, 1] * 8 + [0] * 4,
                     dtype=np.uint8)
RISE, FALL = 4, 20
FIT_END = 36
ISOLATED = ((36, 40), (48, 52))
ALTERNATING = (60, 68)
MAIN_LENGTH = 17


def main_step(grid, current):
    """(main, low, swing) from the step deck's current at emphasis code 0: the rise and the fall,
    each normalised from 0 to 1, averaged."""
    low = 0.5 * (level(grid, current, 2, RISE) + level(grid, current, FALL + 12, FALL + 15.5))
    high = level(grid, current, RISE + 12, FALL)
    swing = high - low
    if not abs(swing) > 0 or swing < 0:
        raise LinkError(f"the step deck's current swings {swing * 1e3:.3g} mA from low to high, not up")
    offsets = np.arange(0.0, MAIN_LENGTH * UI, grid[1] - grid[0]) - UI
    rise = (np.interp(RISE * UI + offsets, grid, current) - low) / swing
    fall = (high - np.interp(FALL * UI + offsets, grid, current)) / swing
    return 0.5 * (rise + fall), low, swing


def fit_transmitter(grid, current_off, current_on, duty_error=0.0):
    """The Transmitter from the step deck's current at emphasis codes 0 (current_off) and 7 (current_on),
    both on grid. The slices' parameters are fitted to the two steps alone, bits 0 to FIT_END."""
    from scipy.optimize import least_squares

    current_off, current_on = np.asarray(current_off, dtype=float), np.asarray(current_on, dtype=float)
    if current_off.shape != grid.shape or current_on.shape != grid.shape:
        raise LinkError("both currents must lie on the grid")
    if grid[-1] < FIT_END * UI:
        raise LinkError(f"the step deck must run at least {FIT_END} UI")
    main, low, swing = main_step(grid, current_off)
    _, low_on, swing_on = main_step(grid, current_on)
    shift = (swing_on / swing - 1) / SLICES
    base = Transmitter(main, low, swing, 0.0, 80e-12, 8.0, 30e-12, 20e-12, shift, 0.0)
    keep = grid < (FIT_END - 0.5) * UI
    time = grid[keep]
    target = current_on[keep] - base.current(time, STEP_BITS[:FIT_END], SLICES)
    peak = float(np.max(np.abs(target)))
    # a working output stage adds most of its swing again at code 7
    if not peak > 0.1 * swing:
        raise LinkError(f"emphasis code 7 adds only {1e3 * peak:.3g} mA to the steps")
    times, signs = edges(STEP_BITS[:FIT_END])

    def pulse(values):
        amps, reversal, sharpness, delay, edge = values
        drive = base_drive(time, times, signs, delay * 1e-12, edge * 1e-12)
        return SLICES * amps * 1e-3 * slew(drive, reversal * 1e-12, sharpness, time[1] - time[0])

    first = [1e3 * peak / SLICES, 80.0, 8.0, 30.0, 20.0]
    found = least_squares(lambda values: pulse(values) - target, first,
                          bounds=([0.0, 10.0, 1.0, 0.0, 2.0], [20.0, 400.0, 40.0, 150.0, 100.0]), x_scale=first)
    if not found.success:
        raise LinkError(f"the emphasis fit did not converge: {found.message}")
    amps, reversal, sharpness, delay, edge = found.x
    return Transmitter(main, low, swing, amps * 1e-3, reversal * 1e-12, sharpness, delay * 1e-12, edge * 1e-12,
                       shift, duty_error)


def deviation_pct(grid, model, deck, window, swing):
    """Largest distance between the model and the deck inside window (first and last UI), in % of swing."""
    keep = (grid >= window[0] * UI) & (grid < window[1] * UI)
    if not keep.any():
        raise LinkError(f"no samples between {window[0]} and {window[1]} UI")
    if not abs(swing) > 0:
        raise LinkError("the swing to compare against is zero")
    return float(100 * np.max(np.abs(np.asarray(model)[keep] - np.asarray(deck)[keep])) / abs(swing))


def _window(grid, window):
    keep = (grid >= window[0] * UI) & (grid < window[1] * UI)
    if keep.sum() < 2:
        raise LinkError(f"no samples between {window[0]} and {window[1]} UI")
    return keep


def peak_error_pct(grid, model, deck, window):
    """Error of the model's largest excursion from its level at the window's start, in % of the deck's."""
    keep = _window(grid, window)
    model, deck = np.asarray(model, dtype=float)[keep], np.asarray(deck, dtype=float)[keep]
    excursion = deck - deck[0]
    peak = int(np.argmax(np.abs(excursion)))
    if not abs(excursion[peak]) > 0:
        raise LinkError("the deck shows no excursion in the window")
    modelled = model - model[0]
    found = modelled[int(np.argmax(np.abs(modelled)))]
    return float(100 * abs(found - excursion[peak]) / abs(excursion[peak]))


def amplitude_error_pct(grid, model, deck, window):
    """Error of the model's peak-to-peak inside the window, in % of the deck's."""
    keep = _window(grid, window)
    model, deck = np.asarray(model, dtype=float)[keep], np.asarray(deck, dtype=float)[keep]
    span = np.ptp(deck)
    if not span > 0:
        raise LinkError("the deck is flat in the window")
    return float(100 * abs(np.ptp(model) - span) / span)


def bathtub(time, volts, centre, count, phases, jitter):
    """Estimated error rate at each sampling phase (UI from the eye centre) from the waveform's own
    crossings and a Gaussian random jitter of `jitter` seconds rms.

    Every crossing between the count bits that follow centre ends one bit and starts the next,
    so it costs the bit before it when it moves left of the sampling instant and the bit after
    it when it moves right of the next one.
    """
    from scipy.special import erfc

    time, volts = np.asarray(time, dtype=float), np.asarray(volts, dtype=float)
    if time.shape != volts.shape or time.size < 2:
        raise LinkError("a bathtub needs time and voltage of the same length")
    _finite("a bathtub's waveform", time, volts)
    if not jitter > 0 or count < 2:
        raise LinkError("a bathtub needs a positive jitter and at least two bits")
    above = volts > 0
    index = np.flatnonzero(above[1:] != above[:-1])
    crossings = time[index] - volts[index] * (time[index + 1] - time[index]) / (volts[index + 1] - volts[index])
    crossings = crossings[(crossings > centre) & (crossings < centre + count * UI)]
    if crossings.size == 0:
        raise LinkError("the waveform has no crossings in the compared bits")
    offset = np.mod((crossings - centre) / UI, 1.0)
    sigma = jitter / UI
    phases = np.asarray(phases, dtype=float)[:, None]
    tail = lambda distance: 0.5 * erfc(distance / (sigma * np.sqrt(2)))
    return (tail(offset[None, :] - phases) + tail(phases - offset[None, :] + 1)).sum(axis=1) / count


def bathtub_width(phases, rate, target):
    """Width in UI of the phases around the lowest rate where the rate stays under target (0 if none)."""
    phases, rate = np.asarray(phases, dtype=float), np.asarray(rate, dtype=float)
    if phases.shape != rate.shape or phases.size < 3 or np.any(np.diff(phases) <= 0):
        raise LinkError("a bathtub needs rising phases and a rate at each")
    if not 0 < target < 1:
        raise LinkError("the target rate lies between 0 and 1")
    best = int(np.argmin(rate))
    if rate[best] >= target:
        return 0.0
    left = best
    while left > 0 and rate[left - 1] < target:
        left -= 1
    right = best
    while right < rate.size - 1 and rate[right + 1] < target:
        right += 1
    if left == 0 or right == rate.size - 1:
        raise LinkError("the bathtub stays under the target at the end of its phases")

    def edge(inside, outside):
        low, high = np.log10(max(rate[inside], 1e-300)), np.log10(rate[outside])
        share = (np.log10(target) - low) / (high - low)
        return phases[inside] + share * (phases[outside] - phases[inside])

    return float(edge(right, right + 1) - edge(left, left - 1))
