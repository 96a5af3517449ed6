#!/usr/bin/env python3
# -----------------------------------------------------------------------------
# khn.py  KHN biquad centre frequency, Q and gain
# -----------------------------------------------------------------------------
"""Centre frequency, Q and band-pass gain of the kimos KHN biquad.

Every resistor sits between opposite potentials, so a resistor R carries 2V/R
for a drive V. With the buffer gains g_s (Z of S to BP) and g_a (Z of A to LP)

    BP/IN = -(2 g_s/(R1 C1)) s / (s^2 + s 2 g_s/(R5 C1) + 4 g_s g_a/(R4 R5 C1 C2))
"""

import math


def omega0(r4, r5, c1, c2, g_s=1.0, g_a=1.0):
    return 2.0 * math.sqrt(g_s * g_a / (r4 * r5 * c1 * c2))


def f0(r4, r5, c1, c2, g_s=1.0, g_a=1.0):
    return omega0(r4, r5, c1, c2, g_s, g_a) / (2.0 * math.pi)


def q(r4, r5, c1, c2, g_s=1.0, g_a=1.0):
    return math.sqrt(g_a * r5 * c1 / (g_s * r4 * c2))


def h0(r1, r5):
    """Band-pass gain at f0 (inverting)."""
    return -r5 / r1


def response(frequency, r1, r4, r5, c1, c2, g_s=1.0, g_a=1.0):
    """Complex BP/IN at a frequency in Hz."""
    s = 2j * math.pi * frequency
    numerator = -(2.0 * g_s / (r1 * c1)) * s
    denominator = s * s + s * 2.0 * g_s / (r5 * c1) + 4.0 * g_s * g_a / (r4 * r5 * c1 * c2)
    return numerator / denominator


def design(unit_r, c, units_r1=4, units_r4=1, units_r5=4, g_s=1.0, g_a=1.0,
           k_s=1.0, k_a=1.0, k_b=1.0):
    """f0, Q and H0 of the filter built from unit resistors and equal banks.

    k_s, k_a and k_b are the shares of the ideal 2V/R that R1, R5 and R4
    carry. An X terminal that misses the mirror of its Y terminal lowers
    its string's current, as a larger resistor would.
    """
    r1, r4, r5 = units_r1 * unit_r / k_s, units_r4 * unit_r / k_b, units_r5 * unit_r / k_a
    return {
        "f0": f0(r4, r5, c, c, g_s, g_a),
        "q": q(r4, r5, c, c, g_s, g_a),
        "h0": h0(r1, r5),
    }


if __name__ == "__main__":
    import argparse

    parser = argparse.ArgumentParser(description="KHN figures from a unit resistor and bank")
    parser.add_argument("unit_r", type=float, help="unit resistor in ohm")
    parser.add_argument("c", type=float, help="bank capacitance in F")
    parser.add_argument("--gs", type=float, default=1.0)
    parser.add_argument("--ga", type=float, default=1.0)
    args = parser.parse_args()
    figures = design(args.unit_r, args.c, g_s=args.gs, g_a=args.ga)
    print(f"f0 = {figures['f0']:.6g}")
    print(f"q = {figures['q']:.6g}")
    print(f"h0 = {figures['h0']:.6g}")
