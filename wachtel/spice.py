"""Running ngspice decks for the benches: corner header, cell netlist, one thread, strict errors."""

import math
import os
import re
import resource
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PDK = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2"
MODELS = PDK / "libs.tech/ngspice/models"

# Section names of the kit's corner libraries, by corner part.
SECTIONS = {
    "process": {"tt": "mos_tt", "ss": "mos_ss", "ff": "mos_ff"},
    "res": {"typ": "res_typ", "bcs": "res_bcs", "wcs": "res_wcs"},
    "cap": {"typ": "cap_typ", "bcs": "cap_bcs", "wcs": "cap_wcs"},
    "hbt": {"typ": "hbt_typ", "bcs": "hbt_bcs", "wcs": "hbt_wcs"},
}

# The locked corners, as the limits file states them.
CORNERS = {
    "tt": dict(process="tt", res="typ", cap="typ", hbt="typ", vdd=1.2, vcc=2.5, temp=27),
    "slow": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.14, vcc=2.375, temp=105),
    "fast": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=1.26, vcc=2.625, temp=-40),
}

# Crossings that the ranges allow beside the locked corners. They are run outside sign-off.
CROSSINGS = {
    "slow_cold": dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.14, vcc=2.375, temp=-40),
    "fast_hot_low": dict(process="ff", res="bcs", cap="bcs", hbt="bcs", vdd=1.14, vcc=2.375, temp=105),
    "slow_fast_passives": dict(process="ss", res="bcs", cap="bcs", hbt="wcs", vdd=1.14, vcc=2.375, temp=105),
    "fast_slow_passives": dict(process="ff", res="wcs", cap="wcs", hbt="bcs", vdd=1.26, vcc=2.625, temp=-40),
}

_ERROR = re.compile(
    r"^\s*((Error|ERROR|Fatal|FATAL)\b(?!\s*=)|error:)|simulation\(s\) aborted|interrupted due to error|"
    r"Timestep too small|no such command|is not a valid .* line, ignored|^Undefined parameter|"
    r"Unable to open input file|^Too (few|many) parameters for subcircuit|could not find a valid modelname",
    re.M,
)
_VALUE = re.compile(r"^\s*([A-Za-z_][\w.]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
_FAILED = re.compile(r"^\s*(?:error: measure\s+(\S+)|\.?meas(?:ure)?\s+\w+\s+(\S+).*failed!)", re.I | re.M)


class SimulationError(RuntimeError):
    """ngspice failed, or a result that the bench needs is missing."""


def corner():
    """The corner this run is at: signoff's environment, else the named corner (default tt)."""
    name = os.environ.get("SIGNOFF_CORNER", os.environ.get("CORNER", "tt"))
    if "SIGNOFF_CORNER" in os.environ:
        env = os.environ
        return dict(
            name=name, process=env["SIGNOFF_PROCESS"], res=env["SIGNOFF_RES"], cap=env["SIGNOFF_CAP"],
            hbt=env["SIGNOFF_HBT"], vdd=float(env["SIGNOFF_VDD"]), vcc=float(env["SIGNOFF_VCC"]),
            temp=float(env["SIGNOFF_TEMP"]),
        )
    known = {**CORNERS, **CROSSINGS}
    if name not in known:
        raise SimulationError(f"unknown corner {name}; the corners are {', '.join(known)}")
    return dict(name=name, **known[name])


def header_lines():
    """Model and corner lines. Under signoff this is $SIGNOFF_HEADER; standalone, the same kit sections."""
    if "SIGNOFF_HEADER" in os.environ:
        return [f".include {os.environ['SIGNOFF_HEADER']}"]
    return corner_header(corner())


def mismatch_sample():
    """Whether this run is one of signoff's mismatch samples: its header loads the kit's _mismatch sections.

    signoff sets SIGNOFF_SEED and an .option seed on nominal runs too, so neither tells a sample.
    """
    if "SIGNOFF_HEADER" not in os.environ:
        return False
    return re.search(r"^\.lib\s+\S+\s+\w+_mismatch\s*$", Path(os.environ["SIGNOFF_HEADER"]).read_text(), re.M) is not None


def mismatch_header(c, seed):
    """The corner c's model lines with the kit's mismatch sections and the seed, for samples outside sign-off.

    The diode section has no mismatch twin.
    """
    lines = [re.sub(r"^(\.lib \S+ (?!dio_)\w+)$", r"\1_mismatch", line) for line in corner_header(c)]
    return [*lines, f".option seed={int(seed)}"]


def corner_header(c):
    """Model and corner lines of the kit's sections for the corner c (a dict as in CORNERS)."""
    lines = [f".lib {MODELS}/cornerMOSlv.lib {SECTIONS['process'][c['process']]}",
             f".lib {MODELS}/cornerMOShv.lib {SECTIONS['process'][c['process']]}",
             f".lib {MODELS}/cornerRES.lib {SECTIONS['res'][c['res']]}",
             f".lib {MODELS}/cornerCAP.lib {SECTIONS['cap'][c['cap']]}",
             f".lib {MODELS}/cornerHBT.lib {SECTIONS['hbt'][c['hbt']]}",
             f".lib {MODELS}/cornerDIO.lib dio_{c['process']}",
             f".temp {c['temp']}", f".param vdd={c['vdd']}", f".param vcc={c['vcc']}"]
    return lines


def cell_lines(cells):
    """The cells' netlist. Under signoff this is $SIGNOFF_NETLIST, which must be read for the figures to count."""
    if "SIGNOFF_NETLIST" in os.environ:
        return [f".include {os.environ['SIGNOFF_NETLIST']}"]
    return [f".include {ROOT / 'cells' / (name + '.sp')}" for name in cells]


def deck(title, cells, body, extra=()):
    """A whole deck: title, corner header (the diode section brings the ESD models), cells, the bench's own lines."""
    lines = [f"* {title}", *header_lines(), *extra, *cell_lines(cells), body, ".end"]
    return "\n".join(lines) + "\n"


def run_folder(name):
    """Where a run writes: signoff's folder for this run, else build/runs/CORNER/NAME, so that corners can run side by side."""
    folder = Path(os.environ["SIGNOFF_DIR"]) if "SIGNOFF_DIR" in os.environ else ROOT / "build/runs" / corner()["name"] / name
    folder = folder / name if "SIGNOFF_DIR" in os.environ else folder
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def _init(folder):
    """One thread and the kit's compact models, for runs outside signoff."""
    if "SPICE_USERINIT_DIR" in os.environ:
        return {}
    osdi = sorted((PDK / "libs.tech/ngspice/osdi").glob("*.osdi"))
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10", *[f"osdi {path}" for path in osdi]]
    (folder / ".spiceinit").write_text("\n".join(lines) + "\n")
    return {"SPICE_USERINIT_DIR": str(folder), "PDK": "ihp-sg13g2"}


def run(text, folder, name):
    """Run a deck. Returns (log text, {measure: value}). Raises SimulationError on any ngspice error."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / f"{name}.sp"
    path.write_text(text)
    env = dict(os.environ, OPENBLAS_NUM_THREADS="1", **_init(folder))
    # No wall-clock limit here: on a machine busy with other runs the lane passed an hour of
    # wall time and gave no figure. Sign-off holds each bench to its own minutes.
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, env=env, capture_output=True, text=True)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    found = [log[log.rfind("\n", 0, match.start()) + 1:].split("\n", 1)[0].strip() for match in _ERROR.finditer(log)]
    if done.returncode != 0 or found:
        reason = found[0] if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {path}: {reason}")
    return log, printed(log)


def printed(log):
    """{name: value} of every NAME = VALUE line in an ngspice log, less the measures that failed in it."""
    failed = {a or b for a, b in _FAILED.findall(log)}
    return {key.lower(): float(value) for key, value in _VALUE.findall(log) if key.lower() not in failed}


def need(values, *names):
    """The named measures, or SimulationError naming the first that did not run."""
    missing = [name for name in names if name.lower() not in values]
    if missing:
        raise SimulationError(f"measure {missing[0]} gave no value")
    return [values[name.lower()] for name in names]


def cpu_seconds():
    """(CPU seconds of this process, of its finished children such as ngspice runs), user and system."""
    return tuple(usage.ru_utime + usage.ru_stime
                 for usage in (resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)))


def print_figures(figures):
    """Add the CPU seconds of this process and its ngspice runs, then print every figure as NAME = VALUE.

    A figure that is not finite raises SimulationError before anything is printed.
    """
    figures = {**figures, "cpu_s": sum(cpu_seconds())}
    for name, value in figures.items():
        if not math.isfinite(value):
            raise SimulationError(f"figure {name} is not finite")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def read_raw(path):
    """Waveforms of an ngspice binary raw file: {vector name: numpy array}."""
    import numpy as np

    data = Path(path).read_bytes()
    head, names, count, points = 0, [], 0, 0
    lines = []
    while True:
        end = data.index(b"\n", head)
        line = data[head:end].decode("latin-1")
        head = end + 1
        if line.startswith("Binary:"):
            break
        lines.append(line)
    flags = ""
    for number, line in enumerate(lines):
        key = line.split(":", 1)[0].strip().lower()
        if key == "no. variables":
            count = int(line.split(":", 1)[1])
        elif key == "no. points":
            points = int(line.split(":", 1)[1])
        elif key == "flags":
            flags = line.split(":", 1)[1].strip().lower()
        elif key == "variables":
            names = [lines[number + 1 + k].split()[1].lower() for k in range(count)]
    if not names or count == 0:
        raise SimulationError(f"{path} holds no waveform")
    kind = np.complex128 if "complex" in flags else np.float64
    values = np.frombuffer(data, dtype=kind, count=count * points, offset=head)
    if values.size < count * points:
        raise SimulationError(f"{path} is cut short")
    values = values.reshape(points, count)
    return {name: values[:, k] for k, name in enumerate(names)}
