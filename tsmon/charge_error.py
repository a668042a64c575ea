"""Charge error of the first integrator a cycle, from the charge_error bench."""

import os
import re
import sys
from pathlib import Path

import numpy as np

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
STATIC = ("vbe_l_static", "vbe_r_static", "vdda_static", "static_drift_uv")
SETTLED_UV = 5.0
COLUMNS = ("v(clk)", "v(run)", "v(bs)", "v(rst)", "v(mode0)", "v(mode1)", "v(u1)", "v(vcm)", "v(xi1.plate)", "v(xi1.sum)")

# Ci1 is held and read 5 ns before each falling clk edge, u1 settles in phi2 before each rising edge.
HOLD_NS = 5.0
SETTLED_NS = 5.0

MODES = {(0, 0): "t", (0, 1): "g", (1, 1): "s"}

# units of Cu and the plate nodes in phi1 and in phi2 for bs = 0 and bs = 1
GROUPS = {
    "t": ((80, "vbe_r", "vbe_l", "vbe_r"), (80, "vbe_r", "vbe_l", "vbe_r"), (10, "gnd", "gnd", "vbe_l"), (1, "gnd", "gnd", "gnd")),
    "g": ((80, "vbe_r", "vbe_l", "vbe_r"), (80, "vbe_l", "vbe_l", "vbe_r"), (10, "gnd", "gnd", "vbe_l"), (1, "gnd", "gnd", "gnd")),
    "s": ((80, "vbe_r", "vbe_l", "vbe_r"), (80, "vbe_l", "vbe_l", "vbe_r"), (10, "gnd", "gnd", "vbe_l"), (1, "vdda", "gnd", "gnd")),
}


class BenchError(ValueError):
    pass


def read_static(text):
    """The operating-point voltages that the ideal steps rest on."""
    found = {}
    for line in text.splitlines():
        match = LINE.match(line)
        if match and match[1] in STATIC:
            try:
                found[match[1]] = float(match[2])
            except ValueError:
                raise BenchError(f"{match[1]} has the unreadable value {match[2]!r}") from None
    missing = [name for name in STATIC if name not in found]
    if missing:
        raise BenchError(f"the log holds no {', '.join(missing)}")
    if not abs(found["static_drift_uv"]) < SETTLED_UV:
        raise BenchError(f"the pair voltages still move by {found['static_drift_uv']} uV, so the front end has not settled")
    voltages = {"vbe_l": found["vbe_l_static"], "vbe_r": found["vbe_r_static"], "vdda": found["vdda_static"], "gnd": 0.0}
    delta = voltages["vbe_r"] - voltages["vbe_l"]
    if not 0.3 < voltages["vbe_l"] < 1.2 or not 0.0 < delta < 0.2 or not 2.5 < voltages["vdda"] < 4.0:
        raise BenchError(f"vbe_l {voltages['vbe_l']} V, vbe_r {voltages['vbe_r']} V at VDDA {voltages['vdda']} V is no working pair")
    return voltages


def read_waveforms(text):
    """Columns of a wrdata file written with one time scale and vector names."""
    lines = [line.split() for line in text.splitlines() if line.strip()]
    if not lines:
        raise BenchError("the waveform file is empty")
    names = lines[0]
    missing = [name for name in ("time",) + COLUMNS if name not in names]
    if missing:
        raise BenchError(f"the waveform file has no {', '.join(missing)}")
    try:
        rows = np.array([[float(word) for word in line] for line in lines[1:]])
    except ValueError:
        raise BenchError("the waveform file holds a line that is not numbers") from None
    if rows.ndim != 2 or rows.shape[0] < 100 or rows.shape[1] != len(names):
        raise BenchError("the waveform file has ragged or too few rows")
    if not np.all(np.isfinite(rows)) or np.any(np.diff(rows[:, 0]) <= 0.0):
        raise BenchError("the waveform file has a bad value or a time that does not rise")
    return {name: rows[:, index] for index, name in enumerate(names)}


def ci1_units(netlist):
    """Unit capacitors between the summing node and the Ci1 plate in integrator1."""
    body, inside = [], False
    for line in netlist.splitlines():
        words = line.split()
        if not words:
            continue
        if words[0].lower() == ".subckt":
            inside = len(words) > 1 and words[1] == "integrator1"
        elif words[0].lower() == ".ends":
            inside = False
        elif inside:
            body.append(words)
    capacitors = [words for words in body if len(words) > 3 and words[3] == "cap_cmim"]
    if not capacitors:
        raise BenchError("the netlist holds no integrator1 with cap_cmim units")
    sizes = {tuple(word for word in words[4:] if word.startswith(("w=", "l="))) for words in capacitors}
    if len(sizes) != 1:
        raise BenchError(f"integrator1 has cap_cmim of more than one size: {sorted(sizes)}")
    count = sum(1 for words in capacitors if {words[1], words[2]} == {"sum", "plate"})
    if count == 0:
        raise BenchError("integrator1 has no unit between sum and plate")
    return count


def ideal_step(mode, bit, voltages, units):
    """Step of u1 in V for one cycle, from the static pair voltages and the unit counts."""
    return sum(count * (voltages[phi1] - voltages[(zero, one)[bit]]) for count, phi1, zero, one in GROUPS[mode]) / units


def edges(time, clock, falling):
    threshold = 0.5 * (np.max(clock) + np.min(clock))
    above = clock > threshold
    index = np.flatnonzero(above[:-1] & ~above[1:] if falling else ~above[:-1] & above[1:])
    share = (threshold - clock[index]) / (clock[index + 1] - clock[index])
    return time[index] + share * (time[index + 1] - time[index])


def cycles(waves):
    """One record per clock cycle between two falling clk edges, with the bit it carries."""
    time = waves["time"]
    threshold = 0.5 * (np.max(waves["v(clk)"]) + np.min(waves["v(clk)"]))
    falls = edges(time, waves["v(clk)"], falling=True)
    rises = edges(time, waves["v(clk)"], falling=False)
    if len(falls) < 3:
        raise BenchError("the clock has fewer than three falling edges")
    if np.max(waves["v(clk)"]) - np.min(waves["v(clk)"]) < 0.5:
        raise BenchError("the clock does not swing")

    def at(name, instant):
        return float(np.interp(instant, time, waves[name]))

    def high(name, instant):
        return at(name, instant) > threshold

    records = []
    previous_middle = None
    for start, end in zip(falls[:-1], falls[1:]):
        inside = rises[(rises > start) & (rises < end)]
        if len(inside) != 1:
            raise BenchError(f"the clock cycle from {start * 1e6:.3f} us has {len(inside)} rising edges")
        hold_start, hold_end = start - HOLD_NS * 1e-9, end - HOLD_NS * 1e-9
        middle = inside[0] - SETTLED_NS * 1e-9
        mode_start = (int(high("v(mode1)", hold_start)), int(high("v(mode0)", hold_start)))
        mode_middle = (int(high("v(mode1)", middle)), int(high("v(mode0)", middle)))
        quiet = previous_middle is not None and all(
            high("v(run)", instant) and not high("v(rst)", instant) for instant in (previous_middle, middle)
        )
        if quiet and mode_start != mode_middle:
            quiet = False
        if quiet and mode_middle not in MODES:
            raise BenchError(f"mode1, mode0 = {mode_middle} at {middle * 1e6:.3f} us is no mode of the table")
        plate = at("v(xi1.plate)", hold_end) - at("v(xi1.sum)", hold_end)
        records.append({
            "valid": quiet,
            "mode": MODES.get(mode_middle),
            "bit": int(high("v(bs)", middle)),
            "step": plate - (at("v(xi1.plate)", hold_start) - at("v(xi1.sum)", hold_start)),
            "level": at("v(u1)", middle) - at("v(vcm)", middle),
        })
        previous_middle = middle
    return records


def fit(records, voltages, units):
    """Charge error of each mode and bit at u1 = vcm, with a slope and a curvature against u1 for each bit.

    The step of a cycle depends on the level of u1 at the end of its phi2, through finite gain,
    the floating Ci1 plate and the Ci1 switch charge, and differently after bit 0 and bit 1.
    """
    used = [record for record in records if record["valid"]]
    keys = [(mode, bit) for mode in "tgs" for bit in (0, 1)]
    for key in keys:
        if sum(1 for record in used if (record["mode"], record["bit"]) == key) < 2:
            raise BenchError(f"fewer than two clean cycles of mode {key[0]} with bit {key[1]}")
    for bit in (0, 1):
        levels = [record["level"] for record in used if record["bit"] == bit]
        if len({round(level, 2) for level in levels}) < 3 or np.ptp(levels) < 0.1:
            raise BenchError(f"u1 takes fewer than three levels 100 mV apart after bit {bit}, so its slope is not separable")
    matrix = np.zeros((len(used), len(keys) + 4))
    target = np.zeros(len(used))
    for row, record in enumerate(used):
        bit, level = record["bit"], record["level"]
        matrix[row, keys.index((record["mode"], bit))] = 1.0
        matrix[row, len(keys) + 2 * bit] = level
        matrix[row, len(keys) + 2 * bit + 1] = level**2
        target[row] = record["step"] - ideal_step(record["mode"], bit, voltages, units)
    solution, _, rank, _ = np.linalg.lstsq(matrix, target, rcond=None)
    if rank < matrix.shape[1]:
        raise BenchError("the levels of u1 in the clean cycles do not separate the slopes from the charge")
    residual = target - matrix @ solution
    errors = {key: float(solution[index]) for index, key in enumerate(keys)}
    shape = [(float(solution[len(keys) + 2 * bit]), float(solution[len(keys) + 2 * bit + 1])) for bit in (0, 1)]
    return errors, shape, float(np.sqrt(np.mean(residual**2))), len(used)


def loop_levels(mu, a1, a2=0.5, cycles=128, spread=0.005, inputs=41):
    """Mean and mean square of u1 at the end of phi2 after bit 0 and after bit 1, in units of Vref.

    Conversions at mu and around it are run on the behavioural CIFF loop, with the integrator
    reset and the forced first bit, and every cycle after the first counts.
    """
    mu = float(mu) + np.linspace(-spread, spread, inputs)
    k1, k2 = 2.0 / a1, 1.0 / (a1 * a2)
    u1 = np.zeros_like(mu)
    u2 = np.zeros_like(mu)
    sums, squares, counts = np.zeros(2), np.zeros(2), np.zeros(2)
    for cycle in range(cycles):
        bit = (k1 * u1 + k2 * u2 > 0.0) if cycle > 0 else np.zeros(mu.shape, dtype=bool)
        if cycle > 0:
            u2 = u2 + a2 * u1
        u1 = u1 + a1 * (mu - bit)
        if cycle > 0:
            for value in (0, 1):
                chosen = bit == bool(value)
                sums[value] += np.sum(u1[chosen])
                squares[value] += np.sum(u1[chosen] ** 2)
                counts[value] += np.count_nonzero(chosen)
    if np.any(counts == 0):
        raise BenchError(f"the loop at mu = {mu[inputs // 2]:.3f} never takes one of the bits")
    return sums / counts, squares / counts


def mu(step_zero, step_one):
    return step_zero / (step_zero - step_one)


def figures(log_text, wave_text, netlist_text):
    voltages = read_static(log_text)
    units = ci1_units(netlist_text)
    errors, shape, residual, count = fit(cycles(read_waveforms(wave_text)), voltages, units)
    vref = voltages["vbe_l"] + 16.0 * (voltages["vbe_r"] - voltages["vbe_l"])
    ideal = {(mode, bit): ideal_step(mode, bit, voltages, units) for mode in "tgs" for bit in (0, 1)}

    # charge error where the loop leaves u1 after each bit
    seen = {}
    for mode in "tgs":
        means, squares = loop_levels(mu(ideal[(mode, 0)], ideal[(mode, 1)]), a1=10.0 / units)
        for bit in (0, 1):
            slope, curvature = shape[bit]
            seen[(mode, bit)] = errors[(mode, bit)] + slope * means[bit] * vref + curvature * squares[bit] * vref**2

    real = {key: ideal[key] + seen[key] for key in ideal}
    mus = {name: {mode: mu(steps[(mode, 0)], steps[(mode, 1)]) for mode in "tgs"} for name, steps in (("ideal", ideal), ("real", real))}
    prime = {name: 2.0 * (values["t"] - values["g"]) for name, values in mus.items()}
    pair = {name: values["s"] - values["g"] for name, values in mus.items()}
    values = {}
    for mode in "tgs":
        for bit in (0, 1):
            values[f"error_{mode}{bit}_mv"] = 1000.0 * seen[(mode, bit)]
    for mode in "tgs":
        values[f"reference_error_{mode}_mv"] = 1000.0 * (seen[(mode, 1)] - seen[(mode, 0)])
    values["mode_error_tg_mv"] = 1000.0 * (seen[("t", 0)] - seen[("g", 0)])
    values["mode_error_sg_mv"] = 1000.0 * (seen[("s", 0)] - seen[("g", 0)])
    values["mu_t_prime_error_pct"] = 100.0 * (prime["real"] / prime["ideal"] - 1.0)
    values["supply_pair_error_pct"] = 100.0 * (pair["real"] / pair["ideal"] - 1.0)
    for bit in (0, 1):
        values[f"slope_bit{bit}"] = shape[bit][0]
        values[f"curvature_bit{bit}_per_v"] = shape[bit][1]
    values["leak_per_cycle"] = -0.5 * (shape[0][0] + shape[1][0])
    values["fit_residual_mv"] = 1000.0 * residual
    values["clean_cycles"] = count
    values["ci1_units"] = units
    return values


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        folder = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", "."))
        paths = [folder / name for name in ("run.log", "charge_error.dat", "cells.spice")]
        for path in paths:
            if not path.is_file():
                raise BenchError(f"{path} does not exist")
        values = figures(*(path.read_text(errors="replace") for path in paths))
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
