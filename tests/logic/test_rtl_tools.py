import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "benches"))

import logic  # noqa: E402

SOURCES = [str(path) for path in logic.sources()]


def run(command):
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=False)
    assert done.returncode == 0, done.stdout[-2000:] + done.stderr[-2000:]
    return done.stdout + done.stderr


def test_lint_is_clean():
    output = run(["verilator", "--lint-only", "-Wall", "-Wno-UNUSEDSIGNAL", "--top-module", logic.TOP, *SOURCES])
    assert "%Warning" not in output and "%Error" not in output


def test_synthesis_has_no_latch():
    script = (f"read_slang {' '.join(SOURCES)} --top {logic.TOP}; synth -top {logic.TOP}; "
              "select -assert-none t:$dlatch t:$_DLATCH*; select -assert-min 500 t:$_DFF*")
    run(["yosys", "-q", "-p", script])


def test_no_initial_state_or_delay():
    for path in SOURCES:
        text = re.sub(r"//[^\n]*", "", Path(path).read_text())
        assert not re.search(r"\binitial\b", text), path
        assert not re.search(r"#\s*\d", text), path
