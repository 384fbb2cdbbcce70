"""Each deliberate slip in tests/slips must make its measurement tests fail."""

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SLIPS = ROOT / "tests" / "slips"
MODULES = ["test_eye.py", "test_edge_timing.py", "test_ui_width.py"]

# slip, the test module that must catch it
CAUGHT_BY = {
    "eye_threshold_ignored": "test_eye.py",
    "delay_after_mean": "test_edge_timing.py",
    "delay_after_side": "test_edge_timing.py",
    "duty_cycle_first_period": "test_edge_timing.py",
    "lag_mean": "test_ui_width.py",
}


def copy_tree(target):
    """The measurement code and its tests, laid out as in the project."""
    shutil.copytree(ROOT / "wachtel", target / "wachtel", ignore=shutil.ignore_patterns("__pycache__"))
    (target / "tests").mkdir()
    for module in MODULES:
        shutil.copy2(ROOT / "tests" / module, target / "tests" / module)


def run_tests(target, modules):
    # Run from the copy with no inherited PYTHONPATH, so the copy is what gets imported.
    environment = {key: value for key, value in os.environ.items() if key != "PYTHONPATH"}
    environment["PYTHONDONTWRITEBYTECODE"] = "1"
    command = [sys.executable, "-m", "pytest", "-q", "-x", "-p", "no:cacheprovider"]
    command += [f"tests/{module}" for module in modules]
    return subprocess.run(command, cwd=target, env=environment, capture_output=True, text=True)


def test_every_slip_is_listed():
    assert SLIPS.is_dir(), f"{SLIPS} is missing"
    assert sorted(path.stem for path in SLIPS.glob("*.patch")) == sorted(CAUGHT_BY)


def test_clean_copy_passes(tmp_path):
    copy_tree(tmp_path)
    result = run_tests(tmp_path, MODULES)
    assert result.returncode == 0, result.stdout + result.stderr


@pytest.mark.parametrize("slip", sorted(CAUGHT_BY))
def test_slip_is_caught(slip, tmp_path):
    patch = shutil.which("patch")
    assert patch, "the patch command is not installed"
    path = SLIPS / f"{slip}.patch"
    assert path.read_text().startswith("Deliberate test bug"), f"{path.name} does not say it is a test bug"

    copy_tree(tmp_path)
    applied = subprocess.run([patch, "-p1", "-F0", "--no-backup-if-mismatch", "-i", str(path)],
                             cwd=tmp_path, capture_output=True, text=True, timeout=30)
    assert applied.returncode == 0, applied.stdout + applied.stderr

    # pytest exits with 1 when tests fail, and with 2 or more when it could not run them.
    result = run_tests(tmp_path, [CAUGHT_BY[slip]])
    assert result.returncode == 1, result.stdout + result.stderr
    assert " failed" in result.stdout
