import pytest

from wachtel import bit_order


def test_slot_table_follows_the_stage_order():
    first = bit_order.stage_first()
    slots = bit_order.line_slots()
    assert [bit_order.slot_of(stream, first) for stream in slots] == list(range(16))


def test_every_stage_flips_its_own_weight():
    first = bit_order.stage_first()
    for stage, weight in bit_order.WEIGHTS.items():
        turned = dict(first, **{stage: 1 - first[stage]})
        for stream in range(16):
            assert bit_order.slot_of(stream, turned) ^ bit_order.slot_of(stream, first) == weight


def test_a_garbled_table_fails(tmp_path):
    text = bit_order.DOC.read_text()
    broken = tmp_path / "bit_order.rst"
    broken.write_text(text.replace("\n15    9\n", "\n15    6\n"))
    with pytest.raises(ValueError):
        bit_order.line_slots(broken)
    broken.write_text(text.replace("Line slots\n", "Slots\n"))
    with pytest.raises(ValueError):
        bit_order.line_slots(broken)
    broken.write_text(text.replace("final_mux         1 UI      A", "final_mux         1 UI      C"))
    with pytest.raises(ValueError):
        bit_order.stage_first(broken)
