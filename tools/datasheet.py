#!/usr/bin/env python3
"""Curves of the datasheet, from signoff sim runs of the benches; writes doc/plots/*.png."""

import math
import subprocess
import sys
from pathlib import Path

import numpy as np

CONFIG = "signoff/tsmon.toml"
CORNERS = ("tt", "ss_cold", "ff_hot")
RUNS = Path("build/datasheet")
PLOTS = Path("doc/plots")


# footprint of one npn13G2 with nx = 1, with its base and collector contacts (an estimate)
NPN_UM2 = 20.0
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "g": 1e9}
PASSIVES = ("cap_cmim", "rppd", "rhigh", "rsil")


class DataError(RuntimeError):
    pass


def pyplot():
    # matplotlib only for the curves; the area count runs without it
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    return plt


def number(word, params=None):
    """A SPICE number with an optional scale, or a braced expression of the subcircuit's parameters."""
    word = word.strip().lower()
    if word.startswith("{") and word.endswith("}"):
        try:
            return float(eval(word[1:-1], {"__builtins__": {}, "sqrt": math.sqrt}, dict(params or {})))
        except Exception as error:
            raise DataError(f"cannot evaluate {word}: {error}") from None
    for suffix, scale in (("meg", 1e6),) + tuple(SCALE.items()):
        if word.endswith(suffix):
            try:
                return float(word[: -len(suffix)]) * scale
            except ValueError:
                break
    try:
        return float(word)
    except ValueError:
        raise DataError(f"{word!r} is not a number") from None


def subcircuits(text):
    """Each subcircuit of a netlist: its default parameters and its instance lines."""
    found, name = {}, None
    for line in text.splitlines():
        words = line.split(";")[0].split("$")[0].split()
        if not words:
            continue
        keyword = words[0].lower()
        if keyword == ".subckt":
            name = words[1]
            defaults = dict(word.lower().split("=", 1) for word in words[2:] if "=" in word)
            found[name] = (defaults, [])
        elif keyword == ".ends":
            name = None
        elif name and keyword.startswith("x"):
            found[name][1].append(words)
    return found


def device_area_um2(text, top=None):
    """Sum of the gate areas of the MOS, the plates of the MIM capacitors, the bodies of the
    resistors and the footprints of the bipolars under one subcircuit (the first one if top is
    None), through its own subcircuits, in square microns."""
    cells = subcircuits(text)
    if not cells:
        raise DataError("the netlist holds no subcircuit")
    top = top or next(iter(cells))

    def area(name, given, depth=0):
        if depth > 20:
            raise DataError(f"{name} nests too deep")
        defaults, lines = cells[name]
        params = {key: number(value) for key, value in defaults.items()}
        params.update(given)
        total = 0.0
        for words in lines:
            values = dict(word.lower().split("=", 1) for word in words if "=" in word)
            nodes = [word for word in words[1:] if "=" not in word]
            model = nodes[-1] if nodes else ""
            count = number(values.get("m", "1"), params)
            if model in cells:
                total += count * area(model, {key: number(value, params) for key, value in values.items()}, depth + 1)
            elif model == "npn13G2":
                total += NPN_UM2 * count * number(values.get("nx", "1"), params)
            elif model.startswith("sg13_") or model in PASSIVES:
                if "w" not in values or "l" not in values:
                    raise DataError(f"{words[0]} has no w or l")
                total += number(values["w"], params) * number(values["l"], params) * count * 1e12
        return total

    return area(top, {})


def simulate(bench, corner, *extra):
    """One bench at one corner; returns its run folders.

    signoff sim also exits non-zero when a row is missed or not measured, so the run is judged
    by the data files that each reader needs, which a failed simulation does not leave."""
    out = RUNS / f"{bench}_{corner}"
    command = ["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(out), *extra]
    result = subprocess.run(command, capture_output=True, text=True)
    folders = sorted((out / "spec" / bench).glob(f"{corner}*"))
    if not folders or "Not a sign-off" not in result.stdout:
        raise DataError(f"{' '.join(command)} failed:\n{result.stdout}{result.stderr}")
    return folders


def columns(path, *indices):
    """Columns of a wrdata file, which holds an x and a y column for each vector."""
    if not path.is_file():
        raise DataError(f"{path} is missing")
    table = np.loadtxt(path, ndmin=2)
    if table.shape[0] < 2 or table.shape[1] <= max(indices):
        raise DataError(f"{path} holds {table.shape} values, too few for columns {indices}")
    return [table[:, index] for index in indices]


def figure(name):
    fig, axis = pyplot().subplots(figsize=(5.0, 3.2), dpi=100)
    return fig, axis


def save(fig, name):
    fig.tight_layout()
    fig.savefig(PLOTS / f"{name}.png")
    pyplot().close(fig)


def loop_gain():
    fig, (gain, phase) = pyplot().subplots(2, 1, figsize=(5.0, 4.2), dpi=100, sharex=True)
    for corner in CORNERS:
        (folder,) = simulate("ota", corner)
        frequency, magnitude, _, angle = columns(folder / "loop_gain.txt", 0, 1, 2, 3)
        gain.semilogx(frequency, magnitude, label=corner)
        phase.semilogx(frequency, angle, label=corner)
    gain.set_ylabel("loop gain (dB)")
    gain.axhline(0.0, color="grey", linewidth=0.5)
    gain.legend(fontsize=8)
    phase.set_ylabel("phase (deg)")
    phase.set_xlabel("frequency (Hz)")
    gain.set_title("first integrator, phi2 loop, extracted integrator1", fontsize=9)
    save(fig, "loop_gain")


def startup():
    fig, axis = figure("startup")
    for ramp in ("1u", "1m"):
        for corner in CORNERS:
            (folder,) = simulate("startup", corner, "--at", f"ramp={ramp}")
            time_us, error = columns(folder / "startup.txt", 1, 3)
            ramp_us = 1.0 if ramp == "1u" else 1000.0
            after = time_us - ramp_us
            keep = after > -ramp_us
            axis.semilogy(after[keep], np.maximum(error[keep], 1e-7), label=f"{corner}, {ramp}s ramp")
    axis.axhline(1e-3, color="grey", linewidth=0.5)
    axis.set_xlim(-5, 60)
    axis.set_xlabel("time after the end of the ramp (us)")
    axis.set_ylabel("largest bias error")
    axis.legend(fontsize=7)
    axis.set_title("front-end start-up from the zero state, schematic", fontsize=9)
    save(fig, "startup")


def points(folder):
    """The model bench's readings of one run: temperature, supply, reading and rail."""
    path = folder / "points.csv"
    if not path.is_file():
        raise DataError(f"{path} is missing")
    table = np.genfromtxt(path, delimiter=",", names=True)
    if table.size < 2 or not {"temperature_c", "supply_v", "reading_c", "rail_v"} <= set(table.dtype.names):
        raise DataError(f"{path} holds no readings")
    return table


def model_errors():
    """Temperature error against temperature with the mismatch samples, and supply error against VDD."""
    temperature_fig, temperature_axis = figure("temperature_error")
    supply_fig, supply_axis = figure("supply_error")
    colours = {"tt": "tab:blue", "ss_cold": "tab:orange", "ff_hot": "tab:green"}
    supplies = {"tt": 3.3, "ss_cold": 3.0, "ff_hot": 3.6}
    for corner in CORNERS:
        for index, folder in enumerate(simulate("model", corner, "--samples", "10")):
            table = points(folder)
            own = np.isclose(table["supply_v"], supplies[corner])
            label = corner if index == 0 else None
            temperature_axis.plot(table["temperature_c"][own], table["reading_c"][own] - table["temperature_c"][own],
                                  color=colours[corner], linewidth=0.8, alpha=0.7, label=label)
            for temperature in (-40.0, 27.0, 85.0):
                at = np.isclose(table["temperature_c"], temperature)
                order = np.argsort(table["supply_v"][at])
                error = 100.0 * (table["rail_v"][at] / table["supply_v"][at] - 1.0)
                supply_axis.plot(table["supply_v"][at][order], error[order], color=colours[corner], linewidth=0.8, alpha=0.7,
                                 label=label if temperature == 27.0 else None)
    for axis, limit in ((temperature_axis, 3.0), (supply_axis, 1.5)):
        axis.axhline(limit, color="grey", linewidth=0.5)
        axis.axhline(-limit, color="grey", linewidth=0.5)
        axis.legend(fontsize=8)
    temperature_axis.set_xlabel("temperature (C)")
    temperature_axis.set_ylabel("reading error (C)")
    temperature_axis.set_title("model fed by the transistor blocks, 10 mismatch samples a corner", fontsize=9)
    supply_axis.set_xlabel("VDDA (V)")
    supply_axis.set_ylabel("rail reading error (%)")
    supply_axis.set_title("model, -40, 27 and 85 C, 10 mismatch samples a corner", fontsize=9)
    save(temperature_fig, "temperature_error")
    save(supply_fig, "supply_error")


PARTS = {"loop_gain": loop_gain, "startup": startup, "model_errors": model_errors}


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    unknown = [name for name in argv if name not in PARTS]
    if unknown:
        print(f"error: unknown curves {unknown}; choose from {sorted(PARTS)}", file=sys.stderr)
        return 1
    PLOTS.mkdir(parents=True, exist_ok=True)
    for name in argv or PARTS:
        try:
            PARTS[name]()
        except DataError as error:
            print(f"error: {error}", file=sys.stderr)
            return 1
        print(f"done: {name}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
