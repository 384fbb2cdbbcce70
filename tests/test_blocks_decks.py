import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import blocks  # noqa: E402

DECKS = sorted(path.name for path in blocks.DECKS.glob("*.sp"))
HEADER = ["* test header", ".param vdd=1.2 vcc=2.5"]


def test_every_deck_is_there():
    assert DECKS == ["comparator.sp", "comparator_dc.sp", "inductor.sp", "launch.sp", "pad.sp", "return_loss.sp", "stage_dc.sp", "stage_ref.sp",
                     "swing_replica.sp", "term_legs.sp", "term_ohm.sp",
                     "term_replica.sp", "termination_codes.sp", "tone.sp"]


@pytest.mark.parametrize("name", DECKS)
def test_deck_takes_the_header_and_cells(name):
    text = blocks.deck(name, header=HEADER)
    assert text.startswith("* blocks: ")
    assert ".lib cornerMOSlv.lib" not in text
    assert "../" not in text
    assert ".include output_stage.inc" not in text
    assert "* test header" in text
    assert text.rstrip().endswith(".end")


def test_codes_are_filled_in():
    text = blocks.deck("launch.sp", dict(emph_code=5, term_code=40, lscale=1.15), header=HEADER)
    assert ".param emph_code=5 term_code=40 mod_code=32" in text
    assert ".param lscale=1.15 cscale=1" in text


def test_unknown_parameter_fails():
    with pytest.raises(blocks.BlocksError):
        blocks.deck("launch.sp", dict(emphasis=5), header=HEADER)


def test_shorted_inductor():
    text = blocks.deck("return_loss.sp", header=HEADER, short_inductor=True)
    assert "Vindp padp stp 0" in text and "Vindn padn stn 0" in text
    assert "pad_inductor lscale" not in text
    assert "xind" not in text.split("write", 1)[1].split("\n", 1)[0]

    # the pad deck has no inductor to short
    with pytest.raises(blocks.BlocksError):
        blocks.deck("pad.sp", header=HEADER, short_inductor=True)


def test_code_alters_set_each_bit_and_the_thermometer():
    alters = blocks.code_alters(emph_code=3, term_code=41, mod_code=6)
    values = {line.split()[1]: line.split()[-1] for line in alters}
    assert [values[f"vc{bit}"] for bit in range(6)] == ["$&vdd_level", "0", "0", "$&vdd_level", "0", "$&vdd_level"]
    assert [values[f"vm{bit}"] for bit in range(6)] == ["0", "$&vdd_level", "$&vdd_level", "0", "0", "0"]
    assert [values[f"ve{bit}"] for bit in range(1, 8)] == ["$&vdd_level"] * 3 + ["0"] * 4


@pytest.mark.parametrize("codes", [dict(emph_code=8, term_code=0, mod_code=0), dict(emph_code=0, term_code=64, mod_code=0),
                                   dict(emph_code=0, term_code=0, mod_code=-1)])
def test_code_alters_out_of_range_fail(codes):
    with pytest.raises(blocks.BlocksError):
        blocks.code_alters(**codes)


def case(emphasis):
    return dict(emph_code=emphasis, term_code=29, mod_code=28)


def test_looped_deck_runs_its_control_once_a_case():
    lines = blocks.filled(blocks.DECKS / "tone.sp", blocks.CELLS, HEADER, case(1))
    looped = blocks.looped(lines, [("e1", case(1)), ("e5", case(5))])
    control = looped[looped.index(".control") + 1:looped.index(".endc")]
    assert control.count("run") == 2
    assert control[0] == 'echo "case e1"' and 'echo "case e5"' in control
    second = control[control.index('echo "case e5"'):]
    assert "alter ve5 dc = $&vdd_level" in second and "alter ve6 dc = 0" in second
    assert not any(line.startswith("alter") for line in control[:control.index('echo "case e5"')])
    assert "write tone_e1.raw" in control and "write tone_e5.raw" in control
    assert looped.index(".csparam vdd_level={vdd}") > looped.index(".endc")
    assert looped[-1] == ".end"


def test_looped_deck_refuses_repeated_labels():
    lines = blocks.filled(blocks.DECKS / "tone.sp", blocks.CELLS, HEADER, case(1))
    with pytest.raises(blocks.BlocksError):
        blocks.looped(lines, [("e1", case(1)), ("e1", case(2))])


LOG = "Circuit: x\ncase e1\nhigh_v = 1.5\nNo. of Data Rows : 9\ncase e5\nhigh_v = 0.5\nNo. of Data Rows : 9\n"


def test_sections_split_the_log_by_case():
    parts = blocks.sections(LOG, ["e1", "e5"])
    assert blocks.spice.printed(parts["e1"]) == {"high_v": 1.5}
    assert blocks.spice.printed(parts["e5"]) == {"high_v": 0.5}


@pytest.mark.parametrize("labels", [["e5", "e1"], ["e1"], ["e1", "e5", "e7"]])
def test_sections_in_another_order_or_missing_fail(labels):
    with pytest.raises(blocks.BlocksError):
        blocks.sections(LOG, labels)


def test_a_failed_measure_counts_only_in_its_own_case():
    log = LOG.replace("high_v = 0.5", "meas tran high_v avg pad_v failed!")
    parts = blocks.sections(log, ["e1", "e5"])
    assert blocks.spice.printed(parts["e1"]) == {"high_v": 1.5}
    assert "high_v" not in blocks.spice.printed(parts["e5"])


def test_term_replica_sweeps_its_code_and_prints_only_the_points_the_sweep_has():
    text = blocks.deck("term_replica.sp", header=HEADER)
    assert "dc vcode 0 63 1" in text and "while k < length(drop_rep)" in text
    assert "\nop\n" in text.split("dc vcode", 1)[1] and "alter vcode dc = 32" in text
    assert ".option reltol=1e-6 vntol=1e-9 abstol=1e-14" in text
