import numpy as np
import pytest

from wachtel.prbs import PERIOD, prbs7, recurrence_errors


def test_known_start():
    # x^7 + x^6 + 1 from the all-ones state
    expected = "0000001000001100001010001111"
    assert "".join(map(str, prbs7(len(expected)))) == expected


def test_period_and_balance():
    bits = prbs7(3 * PERIOD)
    assert PERIOD == 127
    assert np.array_equal(bits[:PERIOD], bits[PERIOD:2 * PERIOD])
    assert int(bits[:PERIOD].sum()) == 64
    for shift in range(1, PERIOD):
        assert not np.array_equal(bits[shift:shift + PERIOD], bits[:PERIOD])


def test_every_state_lies_on_one_sequence():
    reference = prbs7(2 * PERIOD)
    for state in (0x01, 0x40, 0x55):
        bits = prbs7(PERIOD, state)
        assert any(np.array_equal(bits, reference[k:k + PERIOD]) for k in range(PERIOD))


@pytest.mark.parametrize("state", [0, 128, -1])
def test_bad_state_fails(state):
    with pytest.raises(ValueError):
        prbs7(10, state)


def test_clean_stream_has_no_recurrence_error():
    assert recurrence_errors(prbs7(254)) == 0
    assert recurrence_errors(prbs7(254, 0x2A)) == 0


@pytest.mark.parametrize("index, errors", [(100, 3), (0, 1), (3, 2), (247, 2), (253, 1)])
def test_flipped_bit_counted_where_expected(index, errors):
    # a flip at n breaks the checks at n, n + 6 and n + 7 that exist, and only from the eighth bit on
    bits = prbs7(254)
    bits[index] ^= 1
    assert recurrence_errors(bits) == errors


def test_two_flips_seven_apart_share_a_check():
    bits = prbs7(254)
    bits[[100, 107]] ^= 1
    # checks at 100, 106, 107, 113, 114; the one at 107 sees both flips and passes
    assert recurrence_errors(bits) == 4


@pytest.mark.parametrize("bits", [[0, 1, 1, 0, 1, 0, 1], [0, 1, 2, 0, 1, 0, 1, 1], [[0, 1], [1, 0]]])
def test_short_or_garbled_stream_fails(bits):
    with pytest.raises(ValueError):
        recurrence_errors(bits)
