#!/usr/bin/env python3
"""Logic bench: the cocotb cases around the calibration model and the reset test, in Icarus."""

import ast
import json
import math
import os
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import calibrate  # noqa: E402
from model.calibration import CalibrationPoint  # noqa: E402
from wachtel import spice  # noqa: E402

TESTS = ROOT / "tests" / "logic"
SOURCES = ROOT / "rtl" / "sources.f"
CASES = TESTS / "cases.py"
RESET_BENCH = TESTS / "reset_tb.sv"
TOP = "tx_logic"
RESET_SEED = 1
RESULT_KEYS = ("term_code", "mod_code", "emph_code", "data_en", "term_fault", "swing_fault",
               "term_trips", "swing_trips", "decisions")


class LogicError(RuntimeError):
    """The bench could not run or read a result."""


def sources(listing=SOURCES):
    paths = [ROOT / line.strip() for line in Path(listing).read_text().splitlines() if line.strip()]
    missing = [str(path) for path in paths if not path.is_file()]
    if not paths or missing:
        raise LogicError(f"RTL sources missing: {missing or listing}")
    return paths


def case_names(module=CASES):
    """Names of the cocotb tests in a module, in file order."""
    names = []
    for node in ast.parse(Path(module).read_text()).body:
        if isinstance(node, ast.AsyncFunctionDef):
            for decorator in node.decorator_list:
                target = decorator.func if isinstance(decorator, ast.Call) else decorator
                if ast.unparse(target) == "cocotb.test":
                    names.append(node.name)
    if not names:
        raise LogicError(f"{module} holds no cocotb test")
    return names


def case_results(path, names):
    """{case: passed} from a cocotb results file; every named case must be there exactly once."""
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise LogicError(f"no readable results in {path}: {error}") from error
    found = {}
    for case in tree.iter("testcase"):
        name = case.get("name")
        if name in found:
            raise LogicError(f"case {name} reported twice")
        failed = case.find("failure") is not None or case.find("error") is not None
        skipped = case.find("skipped") is not None
        found[name] = not (failed or skipped)
    missing = [name for name in names if name not in found]
    if missing:
        raise LogicError(f"cases without a result: {', '.join(missing)}")
    return {name: found[name] for name in names}


def reset_unknowns(text):
    """Unknown output bits from the reset test's printout."""
    values = {}
    for name in ("reset_checks", "reset_output_bits", "reset_unknowns"):
        match = re.search(rf"^{name} = (\d+)$", text, re.M)
        if not match:
            raise LogicError(f"the reset test printed no {name}")
        values[name] = int(match.group(1))
    if values["reset_checks"] < 2 or values["reset_output_bits"] < 1:
        raise LogicError("the reset test checked nothing")
    return values["reset_unknowns"]


SIMULATORS = {"icarus": "Icarus", "verilator": "Verilator"}


def _runner(folder, simulator="icarus"):
    try:
        from cocotb_tools.runner import get_runner
    except ImportError as error:
        raise LogicError(f"cocotb is not installed: {error}") from error
    if simulator not in SIMULATORS:
        raise LogicError(f"no simulator {simulator!r}; the bench runs {', '.join(SIMULATORS)}")
    runner = get_runner(simulator)
    folder.mkdir(parents=True, exist_ok=True)
    if simulator == "verilator":
        # Verilator's make calls python3 by name, and another interpreter than this one fails on the
        # venv's standard library. A build that had failed left objects that no longer linked.
        here = str(Path(sys.executable).parent)
        if os.environ.get("PATH", "").split(os.pathsep)[0] != here:
            os.environ["PATH"] = os.pathsep.join([here, os.environ.get("PATH", "")])
        shutil.rmtree(folder / "sim", ignore_errors=True)
    try:
        runner.build(sources=sources(), hdl_toplevel=TOP, build_dir=folder / "sim", timescale=("1ns", "1ps"),
                     always=True, log_file=folder / "build.log")
    except (RuntimeError, SystemExit) as error:
        raise LogicError(f"{SIMULATORS[simulator]} could not build the RTL (see {folder / 'build.log'}): "
                         f"{error}") from error
    return runner


def run_cocotb(folder, module, environment, testcase=None, simulator="icarus"):
    """Runs the cocotb module on a fresh build in Icarus or Verilator; returns the results file."""
    runner = _runner(folder, simulator)
    results = folder / f"{module}.xml"
    results.unlink(missing_ok=True)
    env = {"PYTHONPATH": os.pathsep.join([str(ROOT), str(TESTS)]), **environment}
    try:
        runner.test(hdl_toplevel=TOP, test_module=module, test_dir=TESTS, build_dir=folder / "sim",
                    results_xml=str(results), testcase=testcase, extra_env=env, log_file=folder / f"{module}.log")
    except (RuntimeError, SystemExit) as error:
        raise LogicError(f"the {module} run failed (see {folder / (module + '.log')}): {error}") from error
    return results


# Where the slow (105 C) and fast (-40 C) corners put the trip codes on transistors (blocks
# bench, schematic): the tt point is moved there, term and swing each by one factor on its table.
MOVED_TRIPS = {"slow": dict(term=58, swing=30), "fast": dict(term=8, swing=24)}
MOVED_EMPHASIS = 7
MOVED_THRESHOLD = 30


def fitted_point(folder):
    """The calibration point from the replica and comparator decks at tt, 27 C and 2.5 V."""
    tt = spice.CORNERS["tt"]
    header = spice.corner_header(spice.CORNERS["tt"])
    point, _, _ = calibrate.direct(folder, header, tt["temp"], tt["vcc"], label="tt", pads=False)
    return point


def moved(point, term, swing, emphasis=MOVED_EMPHASIS, threshold=MOVED_THRESHOLD):
    """A copy of point whose termination trips first at code term and whose swing trips at swing.

    The replica's table is scaled so that rref falls half way (geometrically) between codes term - 1
    and term, and the swing replica's currents so that the threshold does the same at swing.
    """
    point = CalibrationPoint(**{**point.__dict__})
    scale = point.rref_ohm / math.sqrt(point.replica_ohm[term - 1] * point.replica_ohm[term])
    point.replica_ohm = [ohm * scale for ohm in point.replica_ohm]
    live = point.expected_codes(emphasis, threshold)[0]
    if live is None:
        raise LogicError(f"the moved point has no termination code near {term}")
    wanted = point.threshold_current_a[threshold] * point.threshold_load_ohm[live] / point.swing_load_ohm[live]
    currents = point.swing_current_a[emphasis]
    factor = wanted / math.sqrt(currents[swing - 1] * currents[swing])
    point.swing_current_a = {code: [current * factor for current in values]
                             for code, values in point.swing_current_a.items()}
    return point


def case_points(folder):
    """The fitted tt point and the same point moved to the slow and fast corners' trip codes, as files."""
    folder.mkdir(parents=True, exist_ok=True)
    tt = fitted_point(folder)
    points = {"tt": tt, **{corner: moved(tt, **trips) for corner, trips in MOVED_TRIPS.items()}}
    environment = {}
    for corner, point in points.items():
        path = folder / f"calibration_{corner}.json"
        point.save(path)
        found = point.expected_codes(MOVED_EMPHASIS, MOVED_THRESHOLD)
        print(f"logic: {corner} point, live codes {found}", file=sys.stderr)
        environment[f"LOGIC_POINT_{corner.upper()}"] = str(path)
    return environment


def run_cases(folder, environment=None):
    names = case_names()
    return case_results(run_cocotb(folder, "cases", environment or {}), names)


def run_reset_test(folder):
    folder.mkdir(parents=True, exist_ok=True)
    program = folder / "reset.vvp"
    compile_command = ["iverilog", "-g2012", "-s", "reset_tb", "-o", str(program),
                       *map(str, sources()), str(RESET_BENCH)]
    for command in (compile_command, ["vvp", "-n", str(program), f"+seed={RESET_SEED}"]):
        try:
            done = subprocess.run(command, capture_output=True, text=True, check=False)
        except OSError as error:
            raise LogicError(f"{command[0]} cannot run: {error}") from error
        if done.returncode != 0:
            raise LogicError(f"{command[0]} failed: {done.stderr.strip() or done.stdout.strip()}")
    return reset_unknowns(done.stdout)


def run_bringup(point_json_path, folder, registers=None):
    """Bring-up of the RTL in Icarus against a calibration point; returns what the logic settled on.

    registers maps control, emphasis, threshold or timeout to a value written just after reset.
    decisions counts the comparator decisions from reset to the end of bring-up.
    """
    folder = Path(folder)
    result = folder / "bringup.json"
    result.unlink(missing_ok=True)
    environment = {"LOGIC_POINT": str(Path(point_json_path).resolve()),
                   "LOGIC_REGISTERS": json.dumps(registers or {}),
                   "LOGIC_RESULT": str(result.resolve())}
    outcome = case_results(run_cocotb(folder, "bringup_run", environment), ["bringup"])
    if not outcome["bringup"] or not result.is_file():
        raise LogicError(f"bring-up against {point_json_path} did not finish (see {folder / 'bringup_run.log'})")
    settled = json.loads(result.read_text())
    missing = [key for key in RESULT_KEYS if key not in settled]
    if missing:
        raise LogicError(f"bring-up result lacks {missing}")
    return {key: settled[key] for key in RESULT_KEYS}


def main():
    folder = spice.run_folder("logic")
    try:
        results = run_cases(folder, case_points(folder / "points"))
        unknowns = run_reset_test(folder)
    except (LogicError, calibrate.CalibrateError, spice.SimulationError) as error:
        print(f"logic bench cannot run: {error}", file=sys.stderr)
        return 1
    for name, passed in results.items():
        print(f"logic: {name} {'passed' if passed else 'FAILED'}", file=sys.stderr)
    print(f"logic: reset test {'passed' if unknowns == 0 else 'FAILED'} ({unknowns} unknown bits)", file=sys.stderr)
    failures = sum(not passed for passed in results.values()) + (unknowns > 0)
    spice.print_figures({"failures": failures, "cases": len(results) + 1, "reset_unknowns": unknowns})
    return 0


if __name__ == "__main__":
    sys.exit(main())
