#!/usr/bin/env python3
"""Writes tsmon/constants.json from the front end's sweep at tt."""

import json
import math
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
TEMPERATURES = list(range(-40, 90, 5))
BOLTZMANN_OVER_Q = 8.617333262e-5
NAMES = ("vbe_l_a", "vbe_r_a", "vbe_l_b", "vbe_r_b")


def sweep():
    command = ["signoff", "sim", "signoff/tsmon.toml", "frontend", "--corner", "tt", "--out", "build/fit",
               "--at", "temp=" + ",".join(map(str, TEMPERATURES))]
    done = subprocess.run(command, cwd=ROOT, capture_output=True, text=True, check=True)
    rows = {}
    for line in done.stdout.splitlines():
        match = re.match(r"frontend tt temp=(-?[\d.]+)\b.*?:\s*(.*)$", line)
        if match:
            values = dict(re.findall(r"(\w+)=(-?[\d.eE+-]+)", match[2]))
            rows[float(match[1])] = [float(values[name]) for name in NAMES]
    if sorted(rows) != [float(t) for t in TEMPERATURES]:
        raise SystemExit(f"the sweep gave temperatures {sorted(rows)}; its output was:\n{done.stdout}{done.stderr}")
    return np.array(TEMPERATURES, float), np.array([rows[float(t)] for t in TEMPERATURES])


def ideal_mu(vbe, vbe_r):
    delta = vbe_r - vbe
    return 16.0 * delta / (vbe + 16.0 * delta)


def fit(temperatures, mu):
    best = None
    for b in np.linspace(0.0, 0.6, 6001):
        basis = np.column_stack([mu / (1.0 - b * mu), np.ones_like(mu)])
        (a, c), *_ = np.linalg.lstsq(basis, temperatures, rcond=None)
        error = np.max(np.abs(basis @ [a, c] - temperatures))
        if best is None or error < best[0]:
            best = (error, a, b, c)
    return best


def main():
    temperatures, values = sweep()
    mu = (ideal_mu(values[:, 0], values[:, 1]) + ideal_mu(values[:, 2], values[:, 3])) / 2.0
    error, a, b, c = fit(temperatures, mu)
    delta = (values[:, 1] - values[:, 0] + values[:, 3] - values[:, 2]) / 2.0
    thermal = BOLTZMANN_OVER_Q * (temperatures + 273.15) * math.log(5.0)
    (n, d), *_ = np.linalg.lstsq(np.column_stack([thermal, np.ones_like(thermal)]), delta, rcond=None)
    dvbe_error = np.max(np.abs((n * thermal + d) / delta - 1.0))
    table = {
        "generated_by": "tools/fit_constants.py from the frontend bench at tt, -40 to 85 C; do not edit",
        "a": round(float(a), 6), "b": round(float(b), 6), "c": round(float(c), 6), "n": round(float(n), 6), "g": 1.0,
        "d": round(float(d), 7), "fit_error_c": round(float(error), 4), "dvbe_fit_error": round(float(dvbe_error), 5),
    }
    (ROOT / "tsmon" / "constants.json").write_text(json.dumps(table, indent=2) + "\n")
    print(json.dumps(table, indent=2))
    return 0


if __name__ == "__main__":
    sys.exit(main())
