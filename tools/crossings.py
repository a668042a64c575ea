"""Run each block's shortest bench at the crossings of the ranges and record the outcome in doc/crossings.md."""

import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

CONFIG = "tools/crossings.toml"
WORKERS = 4
CORNERS = {
    "ss_cold_high": "ss MOS, -40 C, 3.6 V, wcs passives, 1.08 V logic",
    "ff_hot_low": "ff MOS, 85 C, 3.0 V, bcs passives, 1.32 V logic",
    "ss_passives_bcs": "ss MOS, -40 C, 3.0 V, bcs res, cap and hbt, 1.08 V logic",
    "ff_passives_wcs": "ff MOS, 85 C, 3.6 V, wcs res, cap and hbt, 1.32 V logic",
}
BENCHES = {
    "frontend": [],
    "startup": ["--at", "ramp=1u,1m"],
    "ota": [],
    "loops": [],
    "decision": [],
    "clocks": [],
}
FIGURES = re.compile(r"^(\w+) (\S+?)(?: [^:]*)?: (.*=.*)$")
MISSED = re.compile(r"^row (\w+), missed")


class RunError(ValueError):
    pass


def outcome(bench, text):
    """Figure lines and missed rows of one signoff sim run."""
    figures, missed = [], []
    for line in text.splitlines():
        line = line.strip()
        match = FIGURES.match(line)
        if match and match[1] == bench:
            figures.append(match[3])
        match = MISSED.match(line)
        if match:
            missed.append(line)
    if not figures:
        raise RunError(f"bench {bench} printed no figures")
    return figures, missed


def run(bench, corner):
    out = Path("build/crossings") / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out)] + BENCHES[bench]
    result = subprocess.run(command, capture_output=True, text=True)
    try:
        return outcome(bench, result.stdout)
    except RunError as error:
        return [], [f"run failed ({error}; exit {result.returncode})"]


def report(results):
    lines = [
        "# Crossings",
        "",
        "Each block's shortest bench ran once, outside CI, at the crossings of the specification's ranges, with integrator1 extracted and the other blocks as schematics. "
        "The rows of signoff/tsmon.toml judge every figure, as at the three corners of the specification. "
        "The table is written by `make crossings` (tools/crossings.py).",
        "",
        "| crossing | conditions |",
        "|---|---|",
    ]
    lines += [f"| {name} | {words} |" for name, words in CORNERS.items()]
    lines += ["", "| bench | crossing | rows missed | figures |", "|---|---|---|---|"]
    for (bench, corner), (figures, missed) in results.items():
        misses = "<br>".join(missed) if missed else "none"
        lines.append(f"| {bench} | {corner} | {misses} | {'<br>'.join(figures)} |")
    return "\n".join(lines) + "\n"


def main():
    keys = [(bench, corner) for bench in BENCHES for corner in CORNERS]
    with ThreadPoolExecutor(WORKERS) as pool:
        results = dict(zip(keys, pool.map(lambda key: run(*key), keys)))
    Path("doc/crossings.md").write_text(report(results))
    failed = [key for key, (figures, _) in results.items() if not figures]
    for bench, corner in failed:
        print(f"error: {bench} at {corner} did not run", file=sys.stderr)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())
