import math

import pytest

from tsmon.conversion import TERMS, Constants, ResultSet, delta_vbe, mu_supply, mu_temperature, reading

CONSTANTS = Constants(a=600.0, b=0.28, c=-273.15, n=1.0, g=1.0)


def codes_for(temperature_c, vdd, constants=CONSTANTS):
    offset = temperature_c - constants.c
    mu_t = offset / (constants.a + constants.b * offset)
    mu_s = vdd * mu_t / (160.0 * delta_vbe(temperature_c, constants))
    return round(mu_t * TERMS / 2.0), round(mu_s * TERMS)


@pytest.mark.parametrize("temperature_c, vdd", [(-40.0, 3.0), (27.0, 3.3), (85.0, 3.6)])
def test_known_answer(temperature_c, vdd):
    temperature_code, supply_code = codes_for(temperature_c, vdd)
    sets = [ResultSet(temperature_code, supply_code, 0), ResultSet(temperature_code, supply_code, 1)]
    temperature, supply = reading(sets, CONSTANTS)
    assert temperature == pytest.approx(temperature_c, abs=0.15)
    assert supply == pytest.approx(vdd, rel=2e-3)


def test_states_are_averaged():
    low, supply_low = codes_for(20.0, 3.3)
    high, supply_high = codes_for(34.0, 3.3)
    temperature, _ = reading([ResultSet(high, supply_high, 1), ResultSet(low, supply_low, 0)], CONSTANTS)
    assert 25.0 < temperature < 29.0


def test_sign_of_supply_code_matters():
    temperature_code, supply_code = codes_for(27.0, 3.3)
    _, supply = reading([ResultSet(temperature_code, -supply_code, 0), ResultSet(temperature_code, -supply_code, 1)], CONSTANTS)
    assert supply == pytest.approx(-3.3, rel=2e-3)


def test_factor_of_two_in_temperature_code_is_visible():
    temperature_code, supply_code = codes_for(27.0, 3.3)
    doubled = [ResultSet(2 * temperature_code, supply_code, state) for state in (0, 1)]
    temperature, supply = reading(doubled, CONSTANTS)
    assert temperature > 300.0 and abs(supply - 3.3) > 0.3
    half = [ResultSet(temperature_code // 2, supply_code, state) for state in (0, 1)]
    temperature, supply = reading(half, CONSTANTS)
    assert temperature < -100.0 and abs(supply - 3.3) > 0.1


def test_mu_scaling():
    assert mu_temperature(2064) == pytest.approx(0.5)
    assert mu_supply(-2064) == pytest.approx(-0.25)
    assert delta_vbe(26.85, CONSTANTS) == pytest.approx(0.0258520 * math.log(5.0), rel=1e-4)


@pytest.mark.parametrize("code", [0, -5, 4128, 9000, 12.5, "2000", None, True])
def test_bad_temperature_code(code):
    with pytest.raises(ValueError):
        mu_temperature(code)


@pytest.mark.parametrize("code", [TERMS + 1, -TERMS - 1, 1.0, "x"])
def test_bad_supply_code(code):
    with pytest.raises(ValueError):
        mu_supply(code)


def test_needs_both_states():
    temperature_code, supply_code = codes_for(27.0, 3.3)
    with pytest.raises(ValueError, match="state A and one state B"):
        reading([ResultSet(temperature_code, supply_code, 0), ResultSet(temperature_code, supply_code, 0)], CONSTANTS)
    with pytest.raises(ValueError):
        reading([ResultSet(temperature_code, supply_code, 1)], CONSTANTS)


def test_generated_constants_load():
    constants = Constants.load()
    assert 0.1 < constants.b < 0.5
    assert 0.9 < constants.n < 1.1


def test_dvbe_offset_term():
    shifted = Constants(a=600.0, b=0.28, c=-273.15, n=1.0, g=1.0, d=-0.002)
    assert delta_vbe(26.85, shifted) == pytest.approx(0.0258520 * math.log(5.0) - 0.002, rel=1e-4)
    assert delta_vbe(26.85, shifted) < delta_vbe(26.85, CONSTANTS)
