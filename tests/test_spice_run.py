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


def test_a_mismatch_sample_is_told_by_its_header_not_its_seed(monkeypatch, tmp_path):
    nominal = tmp_path / "nominal.spice"
    nominal.write_text(".lib /kit/cornerMOSlv.lib mos_tt\n.lib /kit/cornerDIO.lib dio_tt\n.option seed=1\n")
    sample = tmp_path / "sample.spice"
    sample.write_text(".lib /kit/cornerMOSlv.lib mos_tt_mismatch\n.lib /kit/cornerDIO.lib dio_tt\n.option seed=3\n")
    monkeypatch.setenv("SIGNOFF_SEED", "1")
    monkeypatch.setenv("SIGNOFF_HEADER", str(nominal))
    assert not spice.mismatch_sample()
    monkeypatch.setenv("SIGNOFF_HEADER", str(sample))
    assert spice.mismatch_sample()
    monkeypatch.delenv("SIGNOFF_HEADER")
    assert not spice.mismatch_sample()
    monkeypatch.setenv("SIGNOFF_HEADER", str(tmp_path / "missing.spice"))
    with pytest.raises(OSError):
        spice.mismatch_sample()
