import re
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path[:0] = [str(ROOT), str(ROOT / "benches")]

import code_step  # noqa: E402


def test_deck_takes_the_corner_and_cells():
    text = code_step.deck_text()
    assert text.startswith("* code_step: ")
    assert ".lib cornerMOSlv.lib" not in text
    assert "../" not in text and ".include blocks/far_end.inc" not in text
    assert "Xch padp padn rxp rxn channel" in text
    assert text.rstrip().endswith(".end")


def test_every_stepped_bit_has_one_edge_a_step():
    text = code_step.deck_text()
    edges = {name: line.count("+edge}") for name, line in re.findall(r"^V(\w+) \w+_in 0 (PWL\(.*\))$", text, re.M)}
    assert edges == {**{f"m{k}": 2 for k in range(6)}, "e4": 1, **{f"c{k}": 1 for k in range(6)}}


def test_every_block_reads_its_own_supply():
    text = code_step.deck_text()
    for block, (name, _) in code_step.BLOCKS.items():
        if name.startswith("i(vs"):
            source = name[2:-1]
            assert re.search(rf"^{source} vcc vcc_\w+ 0$", text, re.M | re.I), block


def test_step_times_come_from_the_deck():
    steps = code_step.step_times(code_step.deck_text())
    assert steps["mod"] == pytest.approx((5e-9, 45e-9))
    assert steps["emp"] == pytest.approx((85e-9, 205e-9))
    assert steps["term"] == pytest.approx((205e-9, 245e-9))


def test_missing_step_time_fails():
    text = code_step.deck_text().replace("t_term=205n", "t_term=205")
    with pytest.raises(code_step.BlocksError):
        code_step.step_times(text)
