import subprocess

import pytest

from wachtel import spice


def fake_ngspice(output, code=0):
    calls = []

    def run(command, **options):
        calls.append(options)
        return subprocess.CompletedProcess(command, code, stdout=output, stderr="")
    return run, calls


def test_a_run_takes_no_wall_clock_limit(tmp_path, monkeypatch):
    run, calls = fake_ngspice("swing = 0.731\n")
    monkeypatch.setattr(spice.subprocess, "run", run)
    log, values = spice.run("* deck\n.end\n", tmp_path, "deck")
    assert values == {"swing": 0.731}
    assert "timeout" not in calls[0]
    assert (tmp_path / "deck.log").read_text() == log


@pytest.mark.parametrize("output, code", [
    ("swing = 0.731\n", 1),
    ("Error: Timestep too small\nswing = 0.731\n", 0),
    ("Error: The operating point could not be simulated successfully.\n", 0),
])
def test_an_exit_code_or_an_error_line_fails(tmp_path, monkeypatch, output, code):
    monkeypatch.setattr(spice.subprocess, "run", fake_ngspice(output, code)[0])
    with pytest.raises(spice.SimulationError):
        spice.run("* deck\n.end\n", tmp_path, "deck")
