"""Stico decimator model tests"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from model.decimator import FULL_SCALE, RATIO, sinc2, wrap  # noqa: E402


def triangle_filter(bits):
    """Sinc2 words by direct convolution with the triangular window, no wrapping."""
    signs = np.where(np.asarray(bits) == 1, 1, -1)
    window = np.convolve(np.ones(RATIO, dtype=int), np.ones(RATIO, dtype=int))
    frames = len(signs) // RATIO
    words = []
    for frame in range(2, frames + 1):
        last = frame * RATIO
        span = signs[last - len(window):last][::-1]
        words.append(int(np.dot(window, span)))
    return np.array(words)


@pytest.mark.parametrize("bit, sign", [(1, 1), (0, -1)])
def test_constant_input_gives_full_scale(bit, sign):
    print(f"constant {bit} over 40 frames")
    codes = sinc2(np.full(40 * RATIO, bit))
    assert len(codes) == 39
    assert np.all(codes == sign * FULL_SCALE)


def test_first_frame_is_dropped():
    print("words of one and of two frames")
    assert len(sinc2(np.ones(RATIO))) == 0
    assert len(sinc2(np.ones(2 * RATIO - 1))) == 0
    assert list(sinc2(np.ones(2 * RATIO))) == [FULL_SCALE]


def test_alternating_input_gives_zero():
    print("alternating bits over 10 frames")
    assert np.all(sinc2(np.arange(10 * RATIO) % 2) == 0)


@pytest.mark.parametrize("seed, density", [(3, 0.5), (4, 0.97), (5, 0.03)])
def test_random_bits_match_the_triangular_window(seed, density):
    print(f"random bits, density {density}")
    bits = (np.random.default_rng(seed).random(300 * RATIO + 17) < density).astype(int)
    assert np.array_equal(sinc2(bits), triangle_filter(bits))


def test_step_lands_within_two_frames():
    print("step from 0 to 1 in the middle of frame 5")
    bits = np.concatenate([np.zeros(5 * RATIO + 64, dtype=int), np.ones(5 * RATIO - 64, dtype=int)])
    codes = sinc2(bits)
    assert codes[0] == -FULL_SCALE
    assert codes[-1] == FULL_SCALE
    assert np.all(np.diff(codes) >= 0)


def test_wrap():
    print("two's complement wrap at 16 bits")
    assert wrap(32767) == 32767
    assert wrap(32768) == -32768
    assert wrap(-32769) == 32767
    assert wrap(65536 + 5) == 5


@pytest.mark.parametrize("bad", [[0, 1, 2], [[0, 1], [1, 0]], [0.5, 1], ["1", "0"]])
def test_garbled_bits_fail(bad):
    print(f"garbled input {bad!r}")
    with pytest.raises(ValueError):
        sinc2(bad)
