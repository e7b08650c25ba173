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


def clocked_record(samples, clock_hz=20e6, step_s=0.5e-9, edge_s=1e-9, vdd=1.8, rest=None):
    """A clock with 1 ns edges, and a value that holds sample k while the clock is high in cycle k.

    While the clock is low the value reads rest (the next sample by default), so sampling on the
    wrong side of the falling edge reads the wrong value. Returns time, clock and value."""
    period = 1 / clock_hz
    points = round(period / step_s)
    time = np.arange(len(samples) * points) * period / points
    phase = time % period
    half = period / 2
    clock = vdd * np.clip(np.minimum(phase / edge_s, (half + edge_s - phase) / edge_s), 0, 1)
    index = np.minimum((time // period).astype(int), len(samples) - 1)
    given = np.asarray(samples, dtype=float)[index]
    other = np.asarray(samples if rest is None else rest, dtype=float)[np.minimum(index + 1, len(samples) - 1)]
    value = np.where((phase > edge_s / 2) & (phase < half + edge_s / 2), given, other)
    return time, clock, value


def macro_file(path, clock_hz, output, columns=None, ready_s=0.2e-6, common=0.9):
    """A whole-circuit wrdata file: clk, the macro's output ports around common, ready rising at
    ready_s, the gated clock 0.5 ns behind clk, and further columns as {name: function of time}."""
    time, clock, value = clocked_record(output, clock_hz)
    table = {"time": time, "v(clk)": clock, "v(outp)": common + value / 2, "v(outn)": common - value / 2,
             "v(ready)": np.where(time > ready_s, 1.8, 0.0), "v(xdut.gclk)": np.interp(time - 0.5e-9, time, clock, left=0.0)}
    for name, values in (columns or {}).items():
        table[name] = values(time)
    names = list(table)
    rows = np.column_stack([table[name] for name in names])
    path.write_text(" ".join(names) + "\n" + "\n".join(" ".join(f"{number:.10e}" for number in row) for row in rows) + "\n")
    return time
