"""Decimator test streams"""

import numpy as np

RATIO = 128
SEED = 20613


def ones(count):
    return np.ones(count, dtype=int)


def zeros(count):
    return np.zeros(count, dtype=int)


def alternating(count, first=1):
    return (np.arange(count) + 1 - first) % 2 == 0


def modulated(count, amplitude, cycles, seed):
    """First-order loop bits for a sine of the given amplitude (1 is full scale)."""
    rng = np.random.default_rng(seed)
    phase = rng.uniform(0, 2 * np.pi)
    signal = amplitude * np.sin(2 * np.pi * cycles * np.arange(count) / count + phase)
    state = rng.uniform(-0.5, 0.5)
    bits = np.empty(count, dtype=int)
    for index, value in enumerate(signal):
        bits[index] = 1 if state > 0 else 0
        state += value - (1 if bits[index] else -1)
    return bits


def cases():
    """Named bitstreams, each run from reset."""
    rng = np.random.default_rng(SEED)
    frame = RATIO

    # steps between full-scale patterns, away from frame edges
    steps = np.concatenate([
        ones(5 * frame + 37),
        zeros(3 * frame + 90),
        alternating(4 * frame + 11),
        ones(2 * frame + 1),
        alternating(3 * frame + 64, first=0),
        zeros(4 * frame + 5),
        ones(3 * frame),
    ])

    return {
        "random": rng.integers(0, 2, 64 * frame),
        "random_dense": (rng.random(24 * frame) < 0.97).astype(int),
        "random_sparse": (rng.random(24 * frame) < 0.03).astype(int),
        "sine": modulated(48 * frame, 0.89, 3, SEED),
        "all_ones": ones(260 * frame + 77),
        "all_zeros": zeros(260 * frame + 3),
        "alternating": alternating(12 * frame).astype(int),
        "steps": steps.astype(int),
    }
