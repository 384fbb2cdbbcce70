"""Channel model: board trace and edge connector as two uncoupled 50 ohm RLGC lines."""

from dataclasses import dataclass
from pathlib import Path

import numpy as np

MU0 = 4e-7 * np.pi
LIGHT = 299792458.0
PORT = 50.0
UI = 62.5e-12
EDGE = 10e-12
NETLIST = Path(__file__).resolve().parent.parent / "benches/channel/channel.sp"


@dataclass(frozen=True)
class Segment:
    """A uniform single-ended line. Lengths in m, resistivity in ohm m."""

    name: str
    length: float
    impedance: float
    permittivity: float
    loss_tangent: float
    resistivity: float
    width: float
    thickness: float
    roughness: float

    def __post_init__(self):
        numbers = [self.length, self.impedance, self.permittivity, self.loss_tangent, self.resistivity, self.width,
                   self.thickness, self.roughness]
        if not all(np.isfinite(numbers)):
            raise ValueError(f"{self.name}: every parameter must be a finite number")
        if min(self.length, self.impedance, self.resistivity, self.width, self.thickness) <= 0:
            raise ValueError(f"{self.name}: length, impedance, resistivity and conductor size must be positive")
        if self.permittivity < 1 or self.loss_tangent < 0 or self.roughness < 1:
            raise ValueError(f"{self.name}: permittivity and roughness start at 1, loss tangent at 0")

    @property
    def velocity(self):
        return LIGHT / np.sqrt(self.permittivity)

    @property
    def delay(self):
        return self.length / self.velocity

    @property
    def inductance(self):
        return self.impedance / self.velocity

    @property
    def capacitance(self):
        return 1 / (self.impedance * self.velocity)

    @property
    def dc_resistance(self):
        return self.resistivity / (self.width * self.thickness)

    @property
    def skin_coefficient(self):
        """Skin resistance per metre and root hertz, current on both broad faces."""
        return self.roughness * np.sqrt(np.pi * MU0 * self.resistivity) / (2 * self.width)

    def resistance(self, freq):
        return self.dc_resistance + self.skin_coefficient * np.sqrt(freq)

    def conductance(self, freq):
        return self.loss_tangent * 2 * np.pi * np.asarray(freq) * self.capacitance

    def series_impedance(self, freq):
        # skin impedance has equal resistance and internal reactance
        omega = 2 * np.pi * np.asarray(freq)
        return self.resistance(freq) + 1j * (self.skin_coefficient * np.sqrt(freq) + omega * self.inductance)

    def shunt_admittance(self, freq):
        return self.conductance(freq) + 2j * np.pi * np.asarray(freq) * self.capacitance


# Stripline in FR4-class laminate, 0.1 mm wide in half-ounce copper. The
# roughness factor covers foil roughness and the return current in the planes.
TRACE = Segment("trace", length=0.305, impedance=50.0, permittivity=4.0, loss_tangent=0.020,
                resistivity=1.72e-8, width=0.10e-3, thickness=17.5e-6, roughness=1.5)

# Edge connector with its pads and vias: bronze contact beams in an LCP body
CONNECTOR = Segment("connector", length=0.015, impedance=50.0, permittivity=3.4, loss_tangent=0.010,
                    resistivity=1.1e-7, width=0.30e-3, thickness=0.10e-3, roughness=1.0)

SEGMENTS = (TRACE, CONNECTOR)


# Line algebra

def line_abcd(series, shunt, length):
    """ABCD matrix of a uniform line from its per-metre impedance and admittance, shape (2, 2, n)."""
    # written with sinh(x)/x so that 0 Hz, where the shunt vanishes, stays finite
    angle = np.sqrt(series * shunt) * length
    safe = np.where(angle == 0, 1, angle)
    ratio = np.where(angle == 0, 1, np.sinh(safe) / safe)
    return np.array([[np.cosh(angle), series * length * ratio], [shunt * length * ratio, np.cosh(angle)]])


def cascade(*matrices):
    total = matrices[0]
    for matrix in matrices[1:]:
        total = np.einsum("ijn,jkn->ikn", total, matrix)
    return total


def delay_abcd(freq, delay):
    """A matched lossless line of PORT ohms."""
    phase = 2 * np.pi * np.asarray(freq) * delay
    return np.array([[np.cos(phase), 1j * PORT * np.sin(phase)], [1j * np.sin(phase) / PORT, np.cos(phase)]])


def s_from_abcd(matrix, port=PORT):
    """(S21, S11) between equal resistive ports."""
    a, b, c, d = matrix[0, 0], matrix[0, 1], matrix[1, 0], matrix[1, 1]
    denominator = a + b / port + c * port + d
    return 2 / denominator, (a + b / port - c * port - d) / denominator


def differential_s21(positive, negative):
    """Sdd21 between 100 ohm differential ports of two uncoupled sides, each an ABCD at 50 ohm."""
    return 0.5 * (s_from_abcd(positive)[0] + s_from_abcd(negative)[0])


def physical_s21(freq, segments=SEGMENTS):
    """Differential S21 of the physical lines from the telegrapher's equations."""
    freq = np.asarray(freq, dtype=float)
    side = cascade(*[line_abcd(s.series_impedance(freq), s.shunt_admittance(freq), s.length) for s in segments])
    return differential_s21(side, side)


# Ladder fits

def _fit(target, low, high, per_decade, complex_fit):
    """Weights of s/(s + w_k) terms, poles w_k spaced evenly in log f, fitted for relative error."""
    count = int(round(np.log10(high / low) * per_decade)) + 1
    poles = 2 * np.pi * np.logspace(np.log10(low), np.log10(high), count)
    freq = np.logspace(np.log10(low) + 0.5, np.log10(high) - 0.5, 600)
    s = 2j * np.pi * freq
    basis = s[:, None] / (s[:, None] + poles[None, :])
    goal = target(freq)
    weight = 1 / np.abs(goal)
    matrix, vector = basis * weight[:, None], goal * weight
    if complex_fit:
        matrix = np.vstack([matrix.real, matrix.imag])
        vector = np.concatenate([vector.real, vector.imag])
    else:
        matrix, vector = matrix.real, vector.real
    weights = np.linalg.lstsq(matrix, vector, rcond=None)[0]
    if np.any(weights <= 0):
        raise ValueError("ladder fit gave a non-positive element")
    return poles, weights


# Skin: sum of R_k || L_k in series, fitted to (1 + j) sqrt(f)
SKIN_POLES, SKIN_WEIGHTS = _fit(lambda f: np.sqrt(f) * (1 + 1j), 1e7, 1e11, 1.5, True)

# Dielectric: series R_k C_k shunts, real part fitted to omega
DIELECTRIC_POLES, DIELECTRIC_WEIGHTS = _fit(lambda f: 2 * np.pi * f + 0j, 3e7, 1e11, 1.5, False)


def _terms(freq, poles, weights):
    s = 2j * np.pi * np.atleast_1d(np.asarray(freq, dtype=float))
    return (weights * s[:, None] / (s[:, None] + poles)).sum(axis=1)


@dataclass(frozen=True)
class Ladder:
    """Lumped realisation of the lines. The ladder carries 1/compression of the delay at full loss,
    and a lossless T line carries the rest."""

    segments: tuple = SEGMENTS
    compression: int = 8
    section_delay: float = 3e-12
    reference: float = 8e9

    def sections(self, segment):
        return max(1, int(np.ceil(segment.delay / self.compression / self.section_delay)))

    @property
    def line_delay(self):
        return sum(s.delay for s in self.segments) * (1 - 1 / self.compression)

    def inductance(self, segment):
        return segment.inductance / self.compression

    def capacitance(self, segment):
        """Bare shunt C, set so that the total C at the reference frequency is C / compression."""
        branches = segment.loss_tangent * segment.capacitance * _terms(self.reference, DIELECTRIC_POLES,
                                                                      DIELECTRIC_WEIGHTS)
        bare = segment.capacitance / self.compression - branches.imag[0] / (2 * np.pi * self.reference)
        if bare <= 0:
            raise ValueError(f"{segment.name}: dielectric branches leave no bare capacitance")
        return bare

    def series_impedance(self, segment, freq):
        freq = np.asarray(freq, dtype=float)
        skin = segment.skin_coefficient * _terms(freq, SKIN_POLES, SKIN_WEIGHTS)
        return segment.dc_resistance + skin + 2j * np.pi * freq * self.inductance(segment)

    def shunt_admittance(self, segment, freq):
        freq = np.asarray(freq, dtype=float)
        branches = segment.loss_tangent * segment.capacitance * _terms(freq, DIELECTRIC_POLES, DIELECTRIC_WEIGHTS)
        return branches + 2j * np.pi * freq * self.capacitance(segment)

    # per-metre values as the telegrapher's equations see them
    def resistance(self, segment, freq):
        return self.series_impedance(segment, freq).real

    def total_inductance(self, segment, freq):
        return self.series_impedance(segment, freq).imag / (2 * np.pi * np.asarray(freq))

    def conductance(self, segment, freq):
        return self.shunt_admittance(segment, freq).real

    def total_capacitance(self, segment, freq):
        return self.shunt_admittance(segment, freq).imag / (2 * np.pi * np.asarray(freq))

    def side_abcd(self, freq, lumped=False):
        """One side: each segment as a uniform line, or as its pi sections when lumped, then the T line."""
        freq = np.asarray(freq, dtype=float)
        parts = []
        for segment in self.segments:
            series = self.series_impedance(segment, freq)
            shunt = self.shunt_admittance(segment, freq)
            if not lumped:
                parts.append(line_abcd(series, shunt, segment.length))
                continue
            count = self.sections(segment)
            z, y = series * segment.length / count, shunt * segment.length / count
            section = np.array([[1 + z * y / 2, z], [y * (1 + z * y / 4), 1 + z * y / 2]])
            power = np.linalg.matrix_power(np.moveaxis(section, 2, 0), count)
            parts.append(np.moveaxis(power, 0, 2))
        parts.append(delay_abcd(freq, self.line_delay))
        return cascade(*parts)

    def s21(self, freq, lumped=False):
        """Differential S21 from the ladder's own R(f), L, G(f), C, with the T line's delay."""
        side = self.side_abcd(freq, lumped)
        return differential_s21(side, side)

    def side_resistance(self):
        """DC resistance of one side."""
        return sum(s.dc_resistance * s.length for s in self.segments)

    def netlist(self, command="python3 -m wachtel.channel"):
        """SPICE text of `channel inp inn outp outn`, one ladder and one T line a side, reference node 0."""
        lines = [f"* Generated by `{command}` from wachtel/channel.py; do not edit.",
                 "* Board trace and edge connector, two uncoupled 50 ohm lines, reference node 0."]
        for segment in self.segments:
            lines += ["", *self._cells(segment)]

        # pi sections: half a shunt at each end of a segment, a whole one between sections
        lines += ["", ".subckt channel_side in out"]
        node, index = "in", 0
        for segment in self.segments:
            name = f"channel_{segment.name}"
            lines.append(f"xh{index} {node} {name}_half")
            for section in range(1, self.sections(segment) + 1):
                index += 1
                lines.append(f"xs{index} {node} n{index} {name}_series")
                node = f"n{index}"
                kind = "half" if section == self.sections(segment) else "shunt"
                lines.append(f"xy{index} {node} {name}_{kind}")
        lines.append(f"t1 {node} 0 out 0 z0={PORT:g} td={self.line_delay:.6e} rel=10")
        lines += [".ends channel_side", "",
                  ".subckt channel inp inn outp outn",
                  "xp inp outp channel_side",
                  "xn inn outn channel_side",
                  ".ends channel", ""]
        return "\n".join(lines)

    def _cells(self, segment):
        """Series arm (R_dc, L, skin branches) and shunt arm (C, dielectric branches) of one section."""
        count = self.sections(segment)
        step = segment.length / count
        skin = segment.skin_coefficient * step
        name = f"channel_{segment.name}"
        lines = [f"* {segment.name}: {count} sections of {step * 1e3:.4g} mm",
                 f".subckt {name}_series a b",
                 f"rdc a s0 {segment.dc_resistance * step:.6e}",
                 f"l0 s0 s1 {self.inductance(segment) * step:.6e}"]
        for k, (pole, weight) in enumerate(zip(SKIN_POLES, SKIN_WEIGHTS), start=1):
            end = "b" if k == len(SKIN_POLES) else f"s{k + 1}"
            lines.append(f"rs{k} s{k} {end} {skin * weight:.6e}")
            lines.append(f"ls{k} s{k} {end} {skin * weight / pole:.6e}")
        lines.append(f".ends {name}_series")

        for kind, share in (("shunt", 1.0), ("half", 0.5)):
            dielectric = segment.loss_tangent * segment.capacitance * step * share
            lines += ["", f".subckt {name}_{kind} a", f"c0 a 0 {self.capacitance(segment) * step * share:.6e}"]
            for k, (pole, weight) in enumerate(zip(DIELECTRIC_POLES, DIELECTRIC_WEIGHTS), start=1):
                conductance = dielectric * weight
                lines.append(f"rd{k} a d{k} {1 / conductance:.6e}")
                lines.append(f"cd{k} d{k} 0 {conductance / pole:.6e}")
            lines.append(f".ends {name}_{kind}")
        return lines


LADDER = Ladder()


# Measurements

def loss_db(freq, s21, at=8e9):
    """Insertion loss in positive dB at one frequency, interpolated in dB on the sweep."""
    freq, s21 = np.asarray(freq, dtype=float), np.asarray(s21)
    if freq.ndim != 1 or freq.shape != s21.shape or freq.size < 2:
        raise ValueError("loss_db needs a frequency sweep and an S21 of the same length")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(s21)) or np.any(np.diff(freq) <= 0):
        raise ValueError("loss_db needs finite S21 on rising frequencies")
    if not freq[0] <= at <= freq[-1]:
        raise ValueError(f"{at:g} Hz lies outside the sweep {freq[0]:g} to {freq[-1]:g} Hz")
    if np.any(s21 == 0):
        raise ValueError("S21 is zero somewhere on the sweep")
    return float(-np.interp(at, freq, 20 * np.log10(np.abs(s21))))


def trapezoid_spectrum(freq, height=1.0, width=UI, edge=EDGE, start=0.0):
    """Spectrum of a pulse `width` wide at half height with linear edges `edge` long (0 to 100 %),
    its first edge beginning at `start`."""
    freq = np.asarray(freq, dtype=float)
    centre = start + (edge + width) / 2
    return height * width * np.sinc(freq * width) * np.sinc(freq * edge) * np.exp(-2j * np.pi * freq * centre)


def pulse_response(freq, s21, height=1.0, width=UI, edge=EDGE, start=0.0, step=0.25e-12):
    """Response to a one-UI trapezoid pulse from S21 on a uniform grid that begins at 0 Hz.
    Returns (time, voltage) over one period 1/df, with height the pulse a matched port delivers."""
    freq, s21 = np.asarray(freq, dtype=float), np.asarray(s21)
    if freq.ndim != 1 or freq.shape != s21.shape or freq.size < 16:
        raise ValueError("pulse_response needs at least 16 points of S21 on a frequency grid of the same length")
    if not np.all(np.isfinite(freq)) or not np.all(np.isfinite(s21)):
        raise ValueError("pulse_response needs finite S21")
    spacing = freq[1] - freq[0]
    if freq[0] != 0 or spacing <= 0 or not np.allclose(np.diff(freq), spacing, rtol=1e-6, atol=0):
        raise ValueError("pulse_response needs a uniform frequency grid starting at 0 Hz")
    if abs(s21[0].imag) > 1e-6 * max(abs(s21[0]), 1e-12):
        raise ValueError("S21 at 0 Hz must be real")

    points = max(2 * (freq.size - 1), int(np.ceil(1 / (spacing * step))))
    points += points % 2
    spectrum = np.zeros(points // 2 + 1, dtype=complex)
    spectrum[:freq.size] = s21 * trapezoid_spectrum(freq, height, width, edge, start)
    spectrum[0] = spectrum[0].real
    voltage = np.fft.irfft(spectrum, n=points) * points * spacing
    time = np.arange(points) / (points * spacing)
    return time, voltage


def pulse_error_pct(time, voltage, reference_time, reference):
    """Largest deviation of a pulse from a reference pulse, in % of the reference's peak, over the
    times both cover."""
    time, voltage = np.asarray(time, dtype=float), np.asarray(voltage, dtype=float)
    reference_time, reference = np.asarray(reference_time, dtype=float), np.asarray(reference, dtype=float)
    for t, v in ((time, voltage), (reference_time, reference)):
        if t.ndim != 1 or t.shape != v.shape or t.size < 2:
            raise ValueError("pulse_error_pct needs time and voltage arrays of the same length")
        if not np.all(np.isfinite(t)) or not np.all(np.isfinite(v)) or np.any(np.diff(t) <= 0):
            raise ValueError("pulse_error_pct needs finite samples on rising times")
    low, high = max(time[0], reference_time[0]), min(time[-1], reference_time[-1])
    keep = (reference_time >= low) & (reference_time <= high)
    if keep.sum() < 2:
        raise ValueError("the pulses share no time span")
    peak = np.max(np.abs(reference[keep]))
    if peak == 0:
        raise ValueError("the reference pulse is zero")
    deviation = np.interp(reference_time[keep], time, voltage) - reference[keep]
    return float(100 * np.max(np.abs(deviation)) / peak)


def write(path=NETLIST, ladder=LADDER):
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(ladder.netlist())
    return path


if __name__ == "__main__":
    print(write())
