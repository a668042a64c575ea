#!/usr/bin/env python3
"""Behavioural model of the CIFF loop with the timing of doc/design.md."""

import sys

import numpy as np

CYCLES = 128


def integrate(u1, mu, bit, a1=0.25, leak=0.0):
    """u1 after one phi2, in units of Vref.

    leak is the share of u1 that the first integrator loses a cycle, or a pair of shares for
    cycles of bit 0 and bit 1. It is taken on u1 at the end of phi2, as the charge_error bench
    fits it, because finite gain, the floating Ci1 plate and the Ci1 switch charge all follow
    the level that Ci1 holds.
    """
    share = np.where(bit, leak[1], leak[0]) if np.ndim(leak) else leak
    return (u1 + a1 * (mu - bit)) / (1.0 + share)


def convert(mu, a1=0.25, a2=0.5, delay=0, leak=0.0):
    """sinc2 estimate of one conversion, elementwise over an array of inputs."""
    mu = np.asarray(mu, dtype=float)
    k1, k2 = 2.0 / a1, 1.0 / (a1 * a2)
    u1 = np.zeros_like(mu)
    u2 = np.zeros_like(mu)
    decisions, bits = [], []
    for cycle in range(CYCLES):
        decisions.append((k1 * u1 + k2 * u2 > 0.0) if cycle > 0 else np.zeros(mu.shape, dtype=bool))
        source = cycle - delay
        bits.append(decisions[source] if cycle > 0 and source >= 1 else np.zeros(mu.shape, dtype=bool))
        if cycle > 0:
            u2 = u2 + a2 * u1
        u1 = integrate(u1, mu, bits[-1], a1, leak)
    weights = CYCLES - np.arange(CYCLES)
    estimate = np.tensordot(weights, np.array(bits, dtype=float), axes=1) / (CYCLES * (CYCLES + 1) / 2)
    return float(estimate) if estimate.ndim == 0 else estimate


def leak_cost(leak, centres=np.linspace(0.15, 0.85, 15), window=0.01, points=401):
    """Largest shift of the estimate that the leak makes, averaged over a small window of inputs.

    A single conversion moves by whole steps of 1/8256 wherever the leak flips a bit, so only
    the average over the window shows the systematic part.
    """
    shifts = []
    for centre in centres:
        inputs = centre + np.linspace(-window, window, points)
        shifts.append(float(np.mean(convert(inputs, leak=leak) - convert(inputs))))
    worst = int(np.argmax(np.abs(shifts)))
    return shifts[worst], float(centres[worst])


def main(argv=None):
    """Figures of the loop, then the cost of each leak given as SHARE or BIT0,BIT1."""
    argv = sys.argv[1:] if argv is None else argv
    try:
        leaks = [tuple(float(part) for part in word.split(",")) for word in argv]
    except ValueError:
        print(f"error: the leaks {argv} are not numbers", file=sys.stderr)
        return 1
    if any(len(leak) > 2 for leak in leaks):
        print("error: a leak has one share or one for each bit", file=sys.stderr)
        return 1
    inputs = np.linspace(0.15, 0.85, 301)
    worst = float(np.max(np.abs(convert(inputs) - inputs)))
    print(f"largest error of the sinc2 estimate over mu = 0.15 to 0.85: {worst:.2e}")
    for mu in (0.2567, 0.5134):
        print(f"mu = {mu}: bit one cycle late shifts the estimate by {convert(mu, delay=1) - convert(mu):+.2e}")
    for leak in leaks:
        shift, where = leak_cost(leak[0] if len(leak) == 1 else leak)
        words = " and ".join(f"{share:.2e}" for share in leak)
        print(f"leak of {words} a cycle: largest mean shift of the estimate {shift:+.2e}, near mu = {where:.2f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
