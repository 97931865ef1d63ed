"""Stico sinc2 decimator, bit-true"""

import numpy as np

RATIO = 128
WIDTH = 16
FULL_SCALE = RATIO * RATIO


def wrap(value, width=WIDTH):
    """Two's complement wrap of an integer to width bits."""
    half = 1 << (width - 1)
    return ((value + half) % (1 << width)) - half


def sinc2(bits, ratio=RATIO):
    """Codes of the sinc2 decimator for the bits sampled from reset on.

    Each bit enters as +1 (BIT high, the DAC sinking) or -1. Two wrapping
    accumulators run at the clock rate and two combs at the output rate, as
    in the logic. Words are returned from the second frame on, the first
    whose window is full, so a constant input x gives FULL_SCALE * x.
    """
    bits = np.asarray(bits)
    if bits.ndim != 1 or not np.all(np.isin(bits, (0, 1))):
        raise ValueError("bits must be a sequence of 0 and 1")
    first = second = 0
    comb_first = comb_second = 0
    codes = []
    for count, bit in enumerate(bits, start=1):
        first = wrap(first + (1 if bit else -1))
        second = wrap(second + first)
        if count % ratio:
            continue

        # combs at the output rate
        difference = wrap(second - comb_first)
        comb_first = second
        code = wrap(difference - comb_second)
        comb_second = difference
        if count >= 2 * ratio:
            codes.append(code)
    return np.array(codes, dtype=int)
