# ----------------------------------------------------------------------------
# sinc3.py                 Bit-true sinc3 reference of the decimator
# ----------------------------------------------------------------------------

"""Bit-true reference of rtl/decimator.sv.

The bits are the values of bs at the rising clock edges after reset release, from bit 0. Word k ends on
bit 256 k + 255, so the first word ends on bit 255 and holds that bit. The filter starts from rest, and
the first three words (k = 0, 1, 2) are the settling words for which the decimator keeps valid low.
"""

import numpy as np

RATE   = 256
ORDER  = 3
WIDTH  = 25
SETTLE = 3


class BadStream(ValueError):
    """A bitstream that is empty, not one-dimensional or holds values other than 0 and 1."""


def check_bits(bits):
    """The bits as a list of Python ints, after checking that they are a non-empty run of 0 and 1."""
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise BadStream("a bitstream is a non-empty sequence of bits")
    if array.dtype.kind not in "biu":
        raise BadStream(f"a bitstream holds integers, not {array.dtype}")
    if np.any((array != 0) & (array != 1)):
        raise BadStream("a bitstream holds only 0 and 1")
    return [int(bit) for bit in array]


def cic(bits, rate=RATE, order=ORDER, width=WIDTH, delay=1):
    """Every output word of a CIC decimator with registers of this width, as rtl/decimator.sv computes it.

    Integrators run at the input rate and combs with this differential delay at the output rate, all
    modulo 2^width. Only whole blocks of rate bits give a word.
    """
    bits = check_bits(bits)
    mask = (1 << width) - 1
    integrators = [0] * order
    delays = [[0] * delay for _ in range(order)]
    words = []
    for number, bit in enumerate(bits):
        carry = bit
        for stage in range(order):
            integrators[stage] = (integrators[stage] + carry) & mask
            carry = integrators[stage]
        if number % rate != rate - 1:
            continue
        value = carry
        for stage in range(order):
            delayed = delays[stage]
            difference = (value - delayed[-1]) & mask
            delays[stage] = [value] + delayed[:-1]
            value = difference
        words.append(value)
    return words


def decimate(bits):
    """Every output word of the decimator, settling words included."""
    return cic(bits)


def valid_codes(bits):
    """The codes that the decimator flags as valid, which are the words after the settling ones."""
    return decimate(bits)[SETTLE:]


def kernel(rate=RATE, order=ORDER):
    """Integer impulse response of the sinc filter, (1 + z^-1 + ... + z^-(rate-1))^order."""
    taps = np.array([1], dtype=np.int64)
    for _ in range(order):
        taps = np.convolve(taps, np.ones(rate, dtype=np.int64))
    return taps
