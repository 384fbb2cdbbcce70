#!/usr/bin/env python3
"""Channel bench: differential loss at 8 GHz, and the transient pulse against the FFT of the AC sweep."""

import argparse
import resource
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

import numpy as np  # noqa: E402

from wachtel import channel, spice  # noqa: E402

# AC grid for the FFT, a 20 ns period. The ladder is below -200 dB at 100 GHz.
SPACING = 50e6
TOP = 100e9

# Pulse run
START = 20e-12
STOP = 3.6e-9
STEP = 1e-12

# Largest transient-to-FFT deviation that the bench accepts
PULSE_LIMIT = 5.0


def cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def same_netlist(text, expected, tolerance=1e-5):
    """Equal word for word, numbers to a relative tolerance, since the fit may round differently
    under another BLAS."""
    lines, wanted = text.split("\n"), expected.split("\n")
    if len(lines) != len(wanted):
        return False
    for line, want in zip(lines, wanted):
        words, want_words = line.split(), want.split()
        if len(words) != len(want_words):
            return False
        for word, want_word in zip(words, want_words):
            if word == want_word:
                continue
            try:
                value, target = float(word), float(want_word)
            except ValueError:
                return False
            if not abs(value - target) <= tolerance * abs(target):
                return False
    return True


def check_netlist(path=channel.NETLIST):
    """The generated ladder must be what the model writes today."""
    path = Path(path)
    if not path.is_file():
        raise spice.SimulationError(f"{path} is missing; run python3 -m wachtel.channel")
    if not same_netlist(path.read_text(), channel.LADDER.netlist()):
        raise spice.SimulationError(f"{path} is out of date with wachtel/channel.py; run python3 -m wachtel.channel")


def deck(title, sources, analysis):
    # 50 ohm a side at both ends, so the ports are 100 ohm differential
    body = "\n".join([
        *sources,
        "rsp sp inp 50", "rsn sn inn 50",
        "xchannel inp inn outp outn channel",
        "rlp outp 0 50", "rln outn 0 50",
        ".control", "set filetype=binary", *analysis, ".endc",
    ])
    return spice.deck(title, [], body, extra=[f".include {channel.NETLIST}"])


def read_sweep(path):
    """(frequency, Sdd21) from the AC raw file. The sources are 1 V and -1 V behind 50 ohm each."""
    try:
        waves = spice.read_raw(path)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from None
    for name in ("frequency", "v(outp)", "v(outn)"):
        if name not in waves:
            raise spice.SimulationError(f"{path} has no {name}")
    freq = waves["frequency"].real
    s21 = waves["v(outp)"] - waves["v(outn)"]
    spacing = SPACING if freq.size < 2 else freq[1] - freq[0]
    if freq.size < 2 or freq[0] != 0 or not np.allclose(np.diff(freq), spacing, rtol=1e-6, atol=0):
        raise spice.SimulationError(f"{path} is not a uniform sweep from 0 Hz")
    return freq, s21


def sweep(folder):
    points = int(round(TOP / SPACING)) + 1
    text = deck("channel AC sweep between 100 ohm ports",
                ["vp sp 0 dc 0 ac 1", "vn sn 0 dc 0 ac 1 180"],
                [f"ac lin {points} 0 {TOP:g}", "write sweep.raw v(outp) v(outn)"])
    before = cpu_seconds()
    spice.run(text, folder, "sweep")
    print(f"channel: AC sweep took {cpu_seconds() - before:.1f} s of CPU", file=sys.stderr)
    return read_sweep(Path(folder) / "sweep.raw")


def pulse_source(name, node, height):
    edge, width = channel.EDGE, channel.UI
    times = [0, START, START + edge, START + width, START + width + edge]
    levels = [0, 0, height, height, 0]
    return f"{name} {node} 0 pwl(" + " ".join(f"{t:.6e} {v:g}" for t, v in zip(times, levels)) + ")"


def transient(folder):
    """The far-end differential pulse for a 1 V pulse delivered into a matched port.
    Returns (time, voltage, CPU seconds of the run)."""
    text = deck("channel one-UI pulse",
                [pulse_source("vp", "sp", 1), pulse_source("vn", "sn", -1)],
                [f"tran {STEP:g} {STOP:g} 0 {STEP:g}", "write pulse.raw v(outp) v(outn)"])
    before = cpu_seconds()
    spice.run(text, folder, "pulse")
    cpu = cpu_seconds() - before
    path = Path(folder) / "pulse.raw"
    try:
        waves = spice.read_raw(path)
    except (OSError, ValueError) as error:
        raise spice.SimulationError(f"cannot read {path}: {error}") from None
    for name in ("time", "v(outp)", "v(outn)"):
        if name not in waves:
            raise spice.SimulationError(f"{path} has no {name}")
    time = waves["time"].real
    if time.size < 2 or time[-1] < STOP * (1 - 1e-6):
        raise spice.SimulationError(f"{path} stops before {STOP:g} s")
    return time, waves["v(outp)"] - waves["v(outn)"], cpu


def fft_pulse(freq, s21):
    time, voltage = channel.pulse_response(freq, s21, start=START)
    keep = time <= STOP
    return time[keep], voltage[keep]


def plot(path, freq, s21):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    band = (freq > 0) & (freq <= 20e9)
    shown = freq[band]
    curves = [("physical lines, telegrapher", channel.physical_s21(shown), "-"),
              ("ladder R(f), L, G(f), C, telegrapher", channel.LADDER.s21(shown), "--"),
              ("ladder, ngspice AC", s21[band], ":")]
    figure, axes = plt.subplots(figsize=(5.5, 3.4), dpi=100)
    for label, values, style in curves:
        axes.plot(shown / 1e9, -20 * np.log10(np.abs(values)), style, label=label)
    loss = channel.loss_db(freq, s21)
    axes.axvline(8, color="grey", linewidth=0.8)
    axes.annotate(f"{loss:.2f} dB at 8 GHz", (8, loss), xytext=(10.5, loss - 7), arrowprops=dict(arrowstyle="->"))
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("differential insertion loss (dB)")
    axes.set_xlim(0, 20)
    axes.invert_yaxis()
    axes.grid(alpha=0.3)
    axes.legend(fontsize=8, loc="lower left")
    figure.tight_layout()
    figure.savefig(path)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--plot", type=Path, help="write the insertion-loss plot here")
    args = parser.parse_args()

    folder = spice.run_folder("channel")
    try:
        check_netlist()
        freq, s21 = sweep(folder)
        loss = channel.loss_db(freq, s21)
        time, voltage, cpu = transient(folder)
        reference_time, reference = fft_pulse(freq, s21)
        error = channel.pulse_error_pct(time, voltage, reference_time, reference)
        if args.plot:
            plot(args.plot, freq, s21)
    except (spice.SimulationError, ValueError, OSError) as failure:
        print(f"channel bench failed: {failure}", file=sys.stderr)
        return 1

    print(f"channel: transient pulse run took {cpu:.1f} s of CPU", file=sys.stderr)
    print(f"loss_db = {loss:.3f}")
    print(f"pulse_err_pct = {error:.3f}")
    if error > PULSE_LIMIT:
        print(f"channel bench failed: the transient pulse is {error:.2f} % of its peak away from the FFT pulse, "
              f"over the bench's {PULSE_LIMIT:g} %", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
