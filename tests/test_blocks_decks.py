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
