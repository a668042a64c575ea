#!/usr/bin/env python3
"""Behavioural model of the CIFF loop with the timing of doc/design.md."""

import sys

import numpy as np

CYCLES = 128


def convert(mu, a1=0.25, a2=0.5, delay=0):
    vref = 1.0
    k1, k2 = 2.0 / a1, 1.0 / (a1 * a2)
    u1 = u2 = 0.0
    decisions, bits = [], []
    for cycle in range(CYCLES):
        decisions.append(int(cycle > 0 and k1 * u1 + k2 * u2 > 0.0))
        source = cycle - delay
        bits.append(decisions[source] if cycle > 0 and source >= 1 else 0)
        if cycle > 0:
            u2 += a2 * u1
        u1 += a1 * (mu * vref - bits[-1] * vref)
    weights = CYCLES - np.arange(CYCLES)
    return float(np.dot(weights, bits)) / (CYCLES * (CYCLES + 1) / 2)


def main():
    inputs = np.linspace(0.15, 0.85, 301)
    worst = max(abs(convert(mu) - mu) for mu in inputs)
    print(f"largest error of the sinc2 estimate over mu = 0.15 to 0.85: {worst:.2e}")
    for mu in (0.2567, 0.5134):
        print(f"mu = {mu}: bit one cycle late shifts the estimate by {convert(mu, delay=1) - convert(mu):+.2e}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
