# ===========================================================================
# synthetic.py    known filter responses for the measurement tests
# ===========================================================================

import numpy as np


def biquad_samples(stimulus, k_in, k_1, k_2, k_q):
    """Held output samples of the two-integrator loop, both integrators sampling in p1.

    The loop starts settled on the first input value."""
    second = k_in / k_1 * stimulus[0]
    first = k_q * second / k_2
    output = []
    for value in stimulus:
        output.append(second)
        first, second = first + k_in * value - k_1 * second, second + k_2 * first - k_q * second
    return np.array(output)


def design(cutoff_hz, clock_hz=20e6, gain=4.0, k_2=0.45):
    """Ratios of a maximally flat loop with the given -3 dB frequency."""
    angle = 1 - np.cos(2 * np.pi * cutoff_hz / clock_hz)

    def flat_kq(product):
        low, high = 0.0, 1.5
        for _ in range(100):
            kq = (low + high) / 2
            value = (kq - 2) * (2 - kq + product) + 4 * (1 - kq + product)
            low, high = (kq, high) if value > 0 else (low, kq)
        return (low + high) / 2

    low, high = 1e-4, 0.5
    for _ in range(100):
        product = (low + high) / 2
        kq = flat_kq(product)
        value = 4 * (1 - kq + product) * angle ** 2 - product ** 2
        low, high = (product, high) if value > 0 else (low, product)
    k_1 = product / k_2
    return gain * k_1, k_1, k_2, flat_kq(product)


def clocked_record(samples, clock_hz=20e6, points=100, edge_s=1e-9, hold_s=2e-9, vdd=1.8, rest=None):
    """A clock with 1 ns edges, and a value that each falling edge plus hold_s reads as one sample.

    The value holds its sample from the falling edge to the next rising edge; while the clock is
    high it reads rest (the next sample by default), so sampling on the wrong edge reads the wrong
    value. Returns time, clock and value."""
    period = 1 / clock_hz
    time = np.arange(len(samples) * points) * period / points
    phase = time % period
    half = period / 2
    clock = vdd * np.clip(np.minimum(phase / edge_s, (half + edge_s - phase) / edge_s), 0, 1)
    index = np.minimum((time // period).astype(int), len(samples) - 1)
    held = np.asarray(samples, dtype=float)[index]
    following = np.asarray(samples if rest is None else rest, dtype=float)[np.minimum(index + 1, len(samples) - 1)]
    value = np.where((phase > edge_s / 2) & (phase < half + edge_s / 2), following, held)
    return time, clock, value
