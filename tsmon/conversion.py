"""Temperature and rail from the codes of the conversion-control logic."""

import json
import math
from dataclasses import dataclass
from pathlib import Path

CYCLES = 128
TERMS = CYCLES * (CYCLES + 1) // 2
BOLTZMANN_OVER_Q = 8.617333262e-5
KELVIN = 273.15
CONSTANTS = Path(__file__).with_name("constants.json")


@dataclass(frozen=True)
class Constants:
    a: float
    b: float
    c: float
    n: float
    g: float = 1.0
    d: float = 0.0

    @classmethod
    def load(cls, path=CONSTANTS):
        table = json.loads(Path(path).read_text())
        return cls(**{name: float(table[name]) for name in ("a", "b", "c", "n", "g", "d")})


@dataclass(frozen=True)
class ResultSet:
    """One temperature, grounded and supply sequence as the logic reports it."""

    temperature_code: int
    supply_code: int
    state: int


def _code(value, name, low, high):
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{name} must be an integer code, not {value!r}")
    if not low <= value <= high:
        raise ValueError(f"{name} {value} lies outside {low} .. {high}")
    return value


def mu_temperature(temperature_code):
    """muT' = 2 (muT - mu0), from temperature_code = D_T - D_G."""
    return 2.0 * _code(temperature_code, "temperature_code", 1, TERMS // 2 - 1) / TERMS


def mu_supply(supply_code):
    """muS - mu0, from supply_code = D_S - D_G."""
    return _code(supply_code, "supply_code", -TERMS, TERMS) / TERMS


def temperature_from_mu(mu, constants):
    denominator = 1.0 - constants.b * mu
    if denominator <= 0.0:
        raise ValueError(f"muT' {mu:.5f} is beyond the range of the temperature curve")
    return constants.a * mu / denominator + constants.c


def delta_vbe(temperature_c, constants):
    """dVBE of the pair: n kT/q ln 5 and the offset d that the base and emitter resistances leave."""
    return constants.n * BOLTZMANN_OVER_Q * (temperature_c + KELVIN) * math.log(5.0) + constants.d


def supply_from_mu(mu_s, mu_t, temperature_c, constants):
    return constants.g * 160.0 * delta_vbe(temperature_c, constants) * mu_s / mu_t


def reading(sets, constants=None):
    """Temperature in C and rail in V from the last state A and state B sets."""
    constants = constants or Constants.load()
    sets = list(sets)
    states = sorted(one.state for one in sets)
    if states != [0, 1]:
        raise ValueError(f"a reading needs one state A and one state B set, not states {states}")
    mu_t = [mu_temperature(one.temperature_code) for one in sets]
    temperature = temperature_from_mu(sum(mu_t) / 2.0, constants)
    supplies = [supply_from_mu(mu_supply(one.supply_code), mu, temperature, constants) for one, mu in zip(sets, mu_t)]
    return temperature, sum(supplies) / 2.0
