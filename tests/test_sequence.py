import pytest

from tsmon.conversion import TERMS, Constants
from tsmon.sequence import LogError, figures, main

CONSTANTS = Constants(a=600.0, b=0.28, c=-273.15, n=1.0, g=1.0)
VBE, VBE_R = 0.700, 0.7416


def log(d_t=4100, d_g=2000, d_s=4200, state=0, extra=""):
    return f"""
 Reference value :  1.0e-05
vbe_l_op = {VBE}
vbe_r_op = {VBE_R}
conversion_t = {d_t}
conversion_state = {state}
conversion_g = {d_g}
conversion_state = {state}
conversion_s = {d_s}
conversion_state = {state}
temperature_code = {d_t - d_g}
supply_code = {d_s - d_g}
set_state = {state}
{extra}"""


def test_known_answer():
    vref = VBE + 16.0 * (VBE_R - VBE)
    d_g = round(8.0 * (VBE_R - VBE) / vref * TERMS)
    d_s = d_g + round(3.3 / (10.0 * vref) * TERMS)
    mu_t = 0.5
    d_t = d_g + round(mu_t * TERMS / 2.0)
    values = figures(log(d_t, d_g, d_s), 27.0, 3.3, CONSTANTS)
    assert values["pair_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert values["offset_raw_mv"] == pytest.approx(0.0, abs=3.0)
    assert values["temperature_reading_c"] == pytest.approx(600.0 * 0.5 / (1.0 - 0.14) - 273.15, abs=0.2)
    assert values["temperature_reading_error_c"] == pytest.approx(values["temperature_reading_c"] - 27.0)


def test_pair_error_sign_and_scale():
    vref = VBE + 16.0 * (VBE_R - VBE)
    d_g = 2000
    high = figures(log(4100, d_g, d_g + round(1.02 * 3.3 / (10.0 * vref) * TERMS)), 27.0, 3.3, CONSTANTS)
    low = figures(log(4100, d_g, d_g + round(0.98 * 3.3 / (10.0 * vref) * TERMS)), 27.0, 3.3, CONSTANTS)
    assert high["pair_error_pct"] == pytest.approx(2.0, abs=0.1)
    assert low["pair_error_pct"] == pytest.approx(-2.0, abs=0.1)


def test_offset_sign():
    vref = VBE + 16.0 * (VBE_R - VBE)
    ideal = 8.0 * (VBE_R - VBE) / vref * TERMS
    up = figures(log(d_g=round(ideal) + 20), 27.0, 3.3, CONSTANTS)["offset_raw_mv"]
    down = figures(log(d_g=round(ideal) - 20), 27.0, 3.3, CONSTANTS)["offset_raw_mv"]
    assert up == pytest.approx(1000.0 * 10.0 * vref * 20 / TERMS, abs=1.0)
    assert down == pytest.approx(-up, abs=2.0)


def test_missing_value():
    text = log().replace("conversion_g = 2000\n", "")
    with pytest.raises(LogError, match="conversion_g"):
        figures(text, 27.0, 3.3, CONSTANTS)


def test_garbled_value():
    with pytest.raises(LogError, match="unreadable"):
        figures(log().replace("supply_code = 2200", "supply_code = 22x0"), 27.0, 3.3, CONSTANTS)


def test_state_b_first():
    with pytest.raises(LogError, match="state A"):
        figures(log(state=1), 27.0, 3.3, CONSTANTS)


def test_codes_must_match_conversions():
    with pytest.raises(LogError, match="disagree"):
        figures(log().replace("supply_code = 2200", "supply_code = -2200"), 27.0, 3.3, CONSTANTS)


def test_dead_pair():
    with pytest.raises(LogError, match="no working pair"):
        figures(log().replace(f"vbe_r_op = {VBE_R}", "vbe_r_op = 0.69"), 27.0, 3.3, CONSTANTS)


def test_main_fails_without_log(tmp_path, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_TEMP", "27")
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert main([str(tmp_path / "run.log")]) == 1
    assert "does not exist" in capsys.readouterr().err


def test_main_fails_without_temperature(tmp_path, monkeypatch):
    (tmp_path / "run.log").write_text(log())
    monkeypatch.delenv("SIGNOFF_TEMP", raising=False)
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    assert main([str(tmp_path / "run.log")]) == 1
