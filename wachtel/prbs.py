"""PRBS7 (x^7 + x^6 + 1): generator and recurrence check."""

import numpy as np

PERIOD = 127


def prbs7(count, state=0x7F):
    """count bits of PRBS7 from a nonzero 7-bit state; b[n] = b[n-6] xor b[n-7]."""
    if not 0 < state < 128:
        raise ValueError("a PRBS7 state is a nonzero 7-bit number")
    bits = [(state >> k) & 1 for k in range(7)]
    while len(bits) < count + 7:
        bits.append(bits[-6] ^ bits[-7])
    return np.array(bits[7:count + 7], dtype=np.uint8)


def recurrence_errors(bits):
    """Bits that break b[n] = b[n-6] xor b[n-7], counted from the eighth bit on."""
    bits = np.asarray(bits, dtype=np.uint8)
    if bits.ndim != 1 or bits.size < 8:
        raise ValueError("the recurrence needs at least 8 bits")
    if np.any(bits > 1):
        raise ValueError("bits must be 0 or 1")
    return int(np.count_nonzero(bits[7:] != (bits[1:-6] ^ bits[:-7])))
