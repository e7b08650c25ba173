#!/usr/bin/env python3
# ===========================================================================
# capacitor_ratios.py    z-domain design of the biquad's capacitor ratios
# ===========================================================================
"""Derive the integrator ratios of the Tow-Thomas loop from its z-domain
denominator and print the unit counts that the circuits use.

Both integrators sample in p1 and integrate in p2, so

    (z - 1) V1 = k_in X - k_1 V2        (z - 1 + k_Q) V2 = k_2 V1
    H(z) = k_in k_2 / ((z - 1)(z - 1 + k_Q) + k_1 k_2)

With a_1 = k_Q - 2 and a_0 = 1 - k_Q + k_1 k_2, |D(e^jw)|^2 is a quadratic in
c = cos w. It is maximally flat at DC when its slope in c vanishes at c = 1,
    a_1 (1 + a_0) + 4 a_0 = 0,
and it is then |D(1)|^2 + 4 a_0 (1 - c)^2, so the -3 dB point w0 needs
    4 a_0 (1 - cos w0)^2 = (k_1 k_2)^2.
The gain k_in / k_1 is 4. The split of k_1 k_2 is set for equal peak swing
at the two integrator outputs."""

import numpy as np

CLOCK_HZ = 20e6
CUTOFF_HZ = 1.00e6
GAIN = 4.0

# Unit counts of the circuits (53 fF units)
UNITS = {"Cin": 20, "C1": 5, "Cint1": 30, "C2": 14, "CQ": 13, "Cint2": 30}


def bisect(function, low, high, steps=200):
    value_low = function(low)
    for _ in range(steps):
        middle = (low + high) / 2
        if (function(middle) > 0) == (value_low > 0):
            low, value_low = middle, function(middle)
        else:
            high = middle
    return (low + high) / 2


def flat_kq(product):
    return bisect(lambda kq: (kq - 2) * (2 - kq + product) + 4 * (1 - kq + product), 0.0, 1.5)


def ideal_loop(cutoff=CUTOFF_HZ, clock=CLOCK_HZ):
    angle = 1 - np.cos(2 * np.pi * cutoff / clock)
    product = bisect(lambda p: 4 * (1 - flat_kq(p) + p) * angle ** 2 - p ** 2, 1e-4, 0.5)
    return product, flat_kq(product)


def figures(k_in, k_1, k_2, k_q, clock=CLOCK_HZ):
    """Cutoff, peaking and swing ratio of the loop, from its frequency response."""
    angle = np.linspace(1e-5, np.pi, 200001)
    z = np.exp(1j * angle)
    denominator = (z - 1) * (z - 1 + k_q) + k_1 * k_2
    output = np.abs(k_in * k_2 / denominator)
    first = np.abs(k_in * (z - 1 + k_q) / denominator)
    dc = k_in / k_1
    below = np.flatnonzero(output < dc / np.sqrt(2))[0]
    cutoff = np.interp(dc / np.sqrt(2), output[below:below - 2:-1], angle[below:below - 2:-1]) * clock / (2 * np.pi)
    return cutoff, 20 * np.log10(output.max() / dc), first.max() / output.max()


def main():
    product, k_q = ideal_loop()
    k_2 = bisect(lambda k: figures(GAIN * product / k, product / k, k, k_q)[2] - 1, 0.3, 0.6)
    k_1 = product / k_2
    print("Ideal loop")
    print(f"  k1 k2 = {product:.5f}   kQ = {k_q:.5f}")
    print(f"  equal swing: k2 = {k_2:.4f}, k1 = {k_1:.4f}, k_in = {GAIN * k_1:.4f}")
    units = UNITS
    ratios = (units["Cin"] / units["Cint1"], units["C1"] / units["Cint1"],
              units["C2"] / units["Cint2"], units["CQ"] / units["Cint2"])
    cutoff, peaking, swing = figures(*ratios)
    print("Unit counts " + ", ".join(f"{name} {count}" for name, count in units.items()))
    print(f"  k_in = {ratios[0]:.4f}  k1 = {ratios[1]:.4f}  k2 = {ratios[2]:.4f}  kQ = {ratios[3]:.4f}")
    print(f"  gain = {ratios[0] / ratios[1]:.4f}  cutoff = {cutoff / 1e6:.5f} MHz  peaking = {peaking:.4f} dB  "
          f"swing V1/V2 = {swing:.3f}")
    print(f"  branch sums: integrator 1 {(units['Cin'] + units['C1']) / units['Cint1']:.3f} Cint, "
          f"integrator 2 {(units['C2'] + units['CQ']) / units['Cint2']:.3f} Cint")


if __name__ == "__main__":
    main()
