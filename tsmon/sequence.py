"""Figures of the whole-circuit sequence run, from its ngspice log."""

import os
import re
import sys
from pathlib import Path

from .conversion import TERMS, Constants, mu_supply, mu_temperature, supply_from_mu, temperature_from_mu

LINE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
INTEGERS = ("conversion_t", "conversion_g", "conversion_s", "conversion_state", "temperature_code", "supply_code", "set_state")
REALS = ("vbe_l_op", "vbe_r_op")


class LogError(ValueError):
    pass


def read_log(text):
    """Every value of the names that the figures rest on, in order of appearance."""
    found = {name: [] for name in INTEGERS + REALS}
    for line in text.splitlines():
        match = LINE.match(line)
        if not match or match[1] not in found:
            continue
        name, word = match[1], match[2]
        try:
            found[name].append(int(word) if name in INTEGERS else float(word))
        except ValueError:
            raise LogError(f"{name} has the unreadable value {word!r}") from None
    return found


def first(found, name):
    if not found[name]:
        raise LogError(f"the log holds no {name}")
    return found[name][0]


def figures(text, temperature_c, vdd, constants):
    found = read_log(text)
    if first(found, "conversion_state") != 0 or first(found, "set_state") != 0:
        raise LogError("the first sequence of the run is not in state A")
    d_t, d_g, d_s = (first(found, name) for name in ("conversion_t", "conversion_g", "conversion_s"))
    temperature_code, supply_code = first(found, "temperature_code"), first(found, "supply_code")
    if temperature_code != d_t - d_g or supply_code != d_s - d_g:
        raise LogError(f"the output codes {temperature_code}, {supply_code} disagree with the conversions {d_t}, {d_g}, {d_s}")
    vbe, vbe_r = first(found, "vbe_l_op"), first(found, "vbe_r_op")
    delta = vbe_r - vbe
    if not 0.0 < vbe < 1.2 or not 0.0 < delta < 0.2:
        raise LogError(f"the operating point vbe_l {vbe} V, vbe_r {vbe_r} V is no working pair")
    vref = vbe + 16.0 * delta
    ideal_pair = vdd / (10.0 * vref)
    reading = temperature_from_mu(mu_temperature(temperature_code), constants)
    rail = supply_from_mu(mu_supply(supply_code), mu_temperature(temperature_code), reading, constants)
    return {
        "temperature_reading_error_c": reading - temperature_c,
        "pair_error_pct": 100.0 * (mu_supply(supply_code) / ideal_pair - 1.0),
        "offset_raw_mv": 1000.0 * 10.0 * vref * (d_g / TERMS - 8.0 * delta / vref),
        "temperature_reading_c": reading,
        "rail_reading_v": rail,
    }


def environment_number(name):
    word = os.environ.get(name)
    if word is None:
        raise LogError(f"{name} is not set")
    try:
        return float(word)
    except ValueError:
        raise LogError(f"{name} is {word!r}, not a number") from None


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    try:
        path = Path(argv[0]) if argv else Path(os.environ.get("SIGNOFF_DIR", ".")) / "run.log"
        if not path.is_file():
            raise LogError(f"{path} does not exist")
        values = figures(path.read_text(errors="replace"), environment_number("SIGNOFF_TEMP"), environment_number("SIGNOFF_VDD"), Constants.load())
    except ValueError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in values.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
