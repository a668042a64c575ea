import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from tsmon import model_bench as bench
from tsmon.conversion import TERMS, Constants, ResultSet, delta_vbe

CASES = Path(__file__).resolve().parent / "cases"
CONSTANTS = Constants(a=600.0, b=0.28, c=-273.15, n=1.0, g=1.0)
KIT_MODELS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2" / "libs.tech" / "ngspice" / "models"
needs_kit = pytest.mark.skipif(not KIT_MODELS.is_dir(), reason="the IHP SG13G2 kit is not installed")
UNIT = 1.5e-15 * 1.775 ** 2 + 40e-18 * 4 * 1.775


def codes_for(temperature_c, vdd, constants=CONSTANTS):
    offset = temperature_c - constants.c
    mu_t = offset / (constants.a + constants.b * offset)
    mu_s = vdd * mu_t / (160.0 * delta_vbe(temperature_c, constants))
    return round(mu_t * TERMS / 2.0), round(mu_s * TERMS)


def point(temperature_c, supply, read_temperature=None, read_supply=None):
    temperature_code, supply_code = codes_for(read_temperature or temperature_c, read_supply or supply)
    sets = (ResultSet(temperature_code, supply_code, 0), ResultSet(temperature_code, supply_code, 1))
    return bench.Point(temperature_c, supply, sets)


def header(section):
    return f"* corner\n.lib {KIT_MODELS}/cornerCAP.lib {section}\n.temp 27\n"


# numbers

@pytest.mark.parametrize("text, value", [("1.775u", 1.775e-6), ("2.4378e-14", 2.4378e-14), ("10f", 1e-14),
                                         ("3meg", 3e6), ("2M", 2e-3), ("0.45U", 0.45e-6), ("-4", -4.0)])
def test_spice_number(text, value):
    assert bench.spice_number(text) == pytest.approx(value)


@pytest.mark.parametrize("text", ["", "abc", "1.2.3", "u5"])
def test_bad_spice_number(text):
    with pytest.raises(bench.BenchError):
        bench.spice_number(text)


def test_arithmetic_of_the_kit():
    assert bench.arithmetic("0.9*1.5E-15") == pytest.approx(1.35e-15)
    assert bench.arithmetic("'1.1*1.5E-15'") == pytest.approx(1.65e-15)
    with pytest.raises(bench.BenchError):
        bench.arithmetic("__import__('os').getcwd()")
    with pytest.raises(bench.BenchError):
        bench.arithmetic("1.5E-15 *")


# kit coefficients

@needs_kit
@pytest.mark.parametrize("section, scale", [("cap_typ", 1.0), ("cap_wcs_mismatch", 1.1), ("cap_bcs", 0.9)])
def test_kit_coefficients(section, scale):
    coefficients = bench.kit_coefficients(header(section))
    assert coefficients.area == pytest.approx(scale * 1.5e-15)
    assert coefficients.parasitic == pytest.approx(scale)
    assert coefficients.perimeter == pytest.approx(40e-18)
    assert coefficients.cmim(1.775, 1.775) == pytest.approx(scale * 1.5e-15 * 1.775 ** 2 + 40e-18 * 4 * 1.775)
    assert coefficients.drift(85.0) == pytest.approx(1.0 + 3.6e-6 * 58 + 2e-9 * 58 ** 2)


@needs_kit
def test_kit_coefficients_need_their_section():
    with pytest.raises(bench.BenchError, match="names no section"):
        bench.kit_coefficients("* corner\n.lib /x/cornerMOShv.lib mos_tt\n")
    with pytest.raises(bench.BenchError, match="has no section"):
        bench.kit_coefficients(header("cap_nokit"))


# capacitors of the netlist

COEFFICIENTS = bench.Coefficients(area=1.5e-15, perimeter=40e-18, tc1=3.6e-6, tc2=2e-9, tnom=27.0, parasitic=1.1)


def test_capacitor_groups_by_bottom_plate():
    groups = bench.capacitor_groups((CASES / "model_bench_caps.spice").read_text(), COEFFICIENTS)
    assert groups["c_bank_a"].units == ("x1", "x2")
    assert groups["c_bank_a"].nominal == pytest.approx(2 * UNIT)
    assert groups["c_bank_a"].wiring == pytest.approx(25e-15)
    assert groups["c_bank_b"].units == ("x3", "x4", "x5")
    assert groups["c_bank_b"].wiring == pytest.approx(1.5e-15)
    assert groups["c_b"].nominal == pytest.approx(UNIT) and groups["c_b"].wiring == 0.0
    assert groups["c_v"].wiring == pytest.approx(0.4e-15)
    assert groups["c_i1"].nominal == pytest.approx(UNIT + 1.5e-15 * 1.775 * 3.55 + 40e-18 * 2 * (1.775 + 3.55))
    assert groups["c_i1"].wiring == pytest.approx(10e-15)
    assert groups["c_s2"].nominal == pytest.approx(2 * UNIT)
    assert groups["c_s2"].wiring == pytest.approx(2e-15 * 1.1)
    assert groups["c_i2"].units == ("xci0", "xci1", "xci2")


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("X7 sum bot_v", "X7 sum bot_w"), "for c_v"),
    (lambda text: text.replace(".subckt integrator2_core", ".subckt integrator2_spare"), "no subcircuit integrator2_core"),
    (lambda text: text.replace(".ends integrator1\n", ""), "opens inside"),
    (lambda text: text.replace("X8 sum plate", "X8 plate sum"), "bottom plate on sum"),
    (lambda text: text.replace("X6 sum bot_c cap_cmim l=1.775u w=1.775u", "X6 sum bot_c cap_cmim l=1.775u w=1.775u m=2"), "m copies"),
    (lambda text: text.replace("X6 sum bot_c cap_cmim l=1.775u w=1.775u", "X6 sum bot_c cap_cmim l=1.775u"), "has no w"),
    (lambda text: text.replace("X6 sum bot_c cap_cmim l=1.775u w=1.775u", "X6 sum bot_c cap_cmim l=1.775u w=wide"), "SPICE number"),
    (lambda text: text.replace("Cw2 bot_v sum 4e-16", "Cw2 bot_v sum"), "no value"),
    (lambda text: "", "no subcircuit integrator1"),
])
def test_garbled_netlist_fails(change, message):
    text = change((CASES / "model_bench_caps.spice").read_text())
    with pytest.raises(bench.BenchError, match=message):
        bench.capacitor_groups(text, COEFFICIENTS)


def test_sample_capacitors():
    groups = bench.capacitor_groups((CASES / "model_bench_caps.spice").read_text(), COEFFICIENTS)
    queries = bench.capacitor_queries(groups)
    assert queries["c_bank_a"] == ["@c.xi1.x1.c1[capacitance]", "@c.xi1.x2.c1[capacitance]"]
    assert queries["c_i2"][0] == "@c.xi2.xci0.c1[capacitance]"
    drift = COEFFICIENTS.drift(85.0)
    values = {}
    for name, group in groups.items():
        for index, query in enumerate(queries[name]):
            values[query] = group.nominal / len(group.units) * drift * (1.01 if index == 0 else 1.0)
    capacitors = bench.sample_capacitors(groups, values, COEFFICIENTS, 85.0)
    units, wiring = capacitors["c_bank_b"]
    assert units == pytest.approx(UNIT * (3 + 0.01))
    assert wiring == pytest.approx(1.5e-15)
    assert bench.capacitance(capacitors, COEFFICIENTS, 27.0)["c_bank_b"] == pytest.approx(UNIT * 3.01 + 1.5e-15)

    del values[queries["c_v"][0]]
    with pytest.raises(bench.BenchError, match="no value"):
        bench.sample_capacitors(groups, values, COEFFICIENTS, 85.0)
    values[queries["c_v"][0]] = 2.0 * UNIT
    with pytest.raises(bench.BenchError, match="c_v simulates"):
        bench.sample_capacitors(groups, values, COEFFICIENTS, 85.0)


# figures

@pytest.mark.parametrize("values, expected", [([1.0, -3.0, 2.0], -3.0), ([2.5, -1.0], 2.5), ([-1.0, 2.5], 2.5),
                                              ([-2.5, 1.0], -2.5), ([1.0, -2.5], -2.5), ([-3.0, 3.0], -3.0)])
def test_worst_keeps_the_sign(values, expected):
    assert bench.worst(values) == expected


@pytest.mark.parametrize("values", [[], [1.0, math.nan], [math.inf]])
def test_worst_needs_finite_values(values):
    with pytest.raises(bench.BenchError):
        bench.worst(values)


@pytest.mark.parametrize("order", [1, -1])
def test_temperature_error_known_answer(order):
    points = [point(-40.0, 3.3, read_temperature=-41.2), point(27.0, 3.3), point(85.0, 3.3, read_temperature=85.6)]
    assert bench.temperature_error(points[::order], CONSTANTS) == pytest.approx(-1.2, abs=0.1)
    points = [point(-40.0, 3.3, read_temperature=-40.6), point(27.0, 3.3), point(85.0, 3.3, read_temperature=86.2)]
    assert bench.temperature_error(points[::order], CONSTANTS) == pytest.approx(1.2, abs=0.1)


def test_temperature_error_averages_the_states():
    low, supply_low = codes_for(23.0, 3.3)
    high, supply_high = codes_for(31.0, 3.3)
    one = bench.Point(27.0, 3.3, (ResultSet(low, supply_low, 0), ResultSet(high, supply_high, 1)))
    assert abs(bench.temperature_error([one], CONSTANTS)) < 0.5


@pytest.mark.parametrize("order", [1, -1])
def test_supply_error_known_answer(order):
    points = [point(27.0, 3.0, read_supply=3.0 * 1.012), point(85.0, 3.6, read_supply=3.6 * 0.994), point(-40.0, 3.3)]
    assert bench.supply_error_pct(points[::order], CONSTANTS) == pytest.approx(1.2, abs=0.1)
    points = [point(27.0, 3.0, read_supply=3.0 * 1.006), point(85.0, 3.6, read_supply=3.6 * 0.988), point(-40.0, 3.3)]
    assert bench.supply_error_pct(points[::order], CONSTANTS) == pytest.approx(-1.2, abs=0.1)


def test_supply_gain():
    sets = point(27.0, 3.3, read_supply=3.0).sets
    assert bench.supply_gain(sets, CONSTANTS) == pytest.approx(1.1, rel=2e-3)
    assert bench.supply_gain(sets, Constants(600.0, 0.28, -273.15, 1.0, g=5.0)) == pytest.approx(1.1, rel=2e-3)
    with pytest.raises(bench.BenchError):
        bench.supply_gain((ResultSet(sets[0].temperature_code, 0, 0), ResultSet(sets[0].temperature_code, 0, 1)), CONSTANTS)


@pytest.mark.parametrize("slope, offset, expected", [(-0.15, 29.0, 13), (0.15, 25.0, 13), (-0.15, 26.0, 0),
                                                     (-0.15, 40.0, 31), (-0.4, 31.18, 10), (-0.15, 27.0, 0)])
def test_trim_search(slope, offset, expected):
    reads = []

    def read(code):
        reads.append(code)
        return offset + slope * code

    code, readings = bench.trim_search(read)
    assert code == expected
    assert len(reads) == len(set(reads)) <= 8
    assert all(readings[one] == offset + slope * one for one in reads)


def test_cycle_charges_known_answer():
    c_i1, common, leak = 200e-15, 1.40, 0.03
    charges = {"t": -2.0e-15, "g": -2.1e-15, "s": 17.0e-15}
    levels = [1.41]
    for mode in ("t", "g", "s", "g"):
        levels.append(levels[-1] + charges[mode] / c_i1 - leak * (levels[-1] - common))
    found, share = bench.cycle_charges(levels, common, c_i1)
    assert share == pytest.approx(leak)
    assert found["q_t"] == pytest.approx(-2.0e-15)
    assert found["q_g"] == pytest.approx(-2.1e-15)
    assert found["supply_step"] == pytest.approx(19.1e-15)
    plain, share = bench.cycle_charges([1.41, 1.40, 1.3895, 1.4745, 1.464], common, c_i1)
    assert share == pytest.approx(0.0, abs=1e-12)
    assert plain["q_t"] == pytest.approx(-2.0e-15) and plain["q_g"] == pytest.approx(-2.1e-15)
    with pytest.raises(bench.BenchError, match="five cycles"):
        bench.cycle_charges(levels[:4], common, c_i1)
    with pytest.raises(bench.BenchError, match="moved u1"):
        bench.cycle_charges([1.41, 1.40, 1.39, 1.40, 1.39], common, c_i1)
    with pytest.raises(bench.BenchError, match="loses"):
        bench.cycle_charges([1.41, 1.40, 1.39, 1.48, 1.40], common, c_i1)


# model runner

GOOD = """VCD info: nothing dumped
temperature_code = 2110
supply_code = 1003
set_state = 0
temperature_code = 2114
supply_code = -7
set_state = 1
sequences_done = 2
"""


def test_parse_model_output():
    sets = bench.parse_model_output(GOOD)
    assert sets == (ResultSet(2110, 1003, 0), ResultSet(2114, -7, 1))


@pytest.mark.parametrize("text, message", [
    (GOOD.replace("sequences_done = 2\n", ""), "sequences_done = None"),
    (GOOD.replace("sequences_done = 2", "sequences_done = 3"), "not 2"),
    (GOOD.replace("supply_code = -7", "supply_code = -7.5"), "no integer"),
    (GOOD.replace("set_state = 1", "set_state = 2"), "neither 0 nor 1"),
    (GOOD.replace("supply_code = 1003\n", ""), "twice"),
    (GOOD.replace("set_state = 1\n", ""), "unfinished"),
    (GOOD + "error: parameter q_s is missing\n", "says"),
    ("", "0 results"),
])
def test_bad_model_output_fails(text, message):
    with pytest.raises(bench.BenchError, match=message):
        bench.parse_model_output(text)


def test_parameter_text():
    parameters = {name: 1e-15 * index for index, name in enumerate(bench.PARAMETERS)}
    lines = bench.parameter_text(parameters).splitlines()
    assert [line.split()[0] for line in lines] == list(bench.PARAMETERS)
    assert float(lines[5].split()[1]) == pytest.approx(5e-15)
    with pytest.raises(bench.BenchError, match="missing"):
        bench.parameter_text({name: 1.0 for name in bench.PARAMETERS if name != "q_s"})
    with pytest.raises(bench.BenchError, match="nan"):
        bench.parameter_text(dict(parameters, q_t=math.nan))


# simulator output

def test_simulator_output():
    log = "OSDI(debug) n.x1: WARNING: V(i2,c) voltage is greater than specified by vmax\n" \
          "u1_0 = 1.4112930000e+00\n@c.xi1.x3.c1[capacitance] = 5.0573273413e-15\nv(vbe_l)[3] = 6.47e-01\n"
    bench.check_log(log, "deck")
    values = bench.values_of(log)
    assert values["u1_0"] == pytest.approx(1.411293)
    assert values["@c.xi1.x3.c1[capacitance]"] == pytest.approx(5.0573273413e-15)
    assert values["v(vbe_l)[3]"] == pytest.approx(0.647)
    for line in ("Error: no such vector u1_0", "doAnalyses: TRAN:  Timestep too small", "tran simulation(s) aborted",
                 "Warning from checkvalid: vector ota1_gain is not available or has zero length."):
        with pytest.raises(bench.BenchError):
            bench.check_log(log + line + "\n", "deck")


def test_singular_matrix_only_when_gmin_stepping_recovers():
    recovered = "Warning: singular matrix:  check node q.x1#baseBP\n\nNote: Starting dynamic gmin stepping\n" \
                "Note: Dynamic gmin stepping completed\n"
    bench.check_log(recovered, "deck")
    failed = "Warning: singular matrix:  check node q.x1#baseBP\n\nNote: Starting dynamic gmin stepping\n" \
             "Warning: Dynamic gmin stepping failed\n"
    with pytest.raises(bench.BenchError, match="singular"):
        bench.check_log(failed, "deck")
    with pytest.raises(bench.BenchError, match="singular"):
        bench.check_log("Warning: singular matrix:  check node q.x1#baseBP\n", "deck")


# decks

@pytest.mark.parametrize("template", ["frontend.sp", "integrator.sp", "comparator.sp"])
def test_front_end_comes_first(template):
    lines = (bench.DECKS / template).read_text().splitlines()
    assert lines[0] and not lines[0].startswith(("*", "."))
    instances = [line.split()[0] for line in lines[1:] if line[:1].lower() == "x"]
    assert instances[0] == "xfe"


def test_compose_places_the_queries(monkeypatch):
    monkeypatch.setenv("PDK_ROOT", "/kit")
    deck = bench.compose("integrator.sp", Path("/run/header.spice"), Path("/run/cells.spice"), control=["print x"])
    lines = deck.splitlines()
    assert lines[1:4] == ['.include "/run/header.spice"', '.include "/run/cells.spice"',
                          '.include "/kit/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"']
    assert lines[lines.index("* capacitors") + 1] == "print x"
    with pytest.raises(bench.BenchError, match="capacitors"):
        bench.compose("comparator.sp", Path("/h"), Path("/n"), control=["print x"])


def test_environment_must_be_complete(monkeypatch, tmp_path):
    (tmp_path / "header.spice").write_text("* corner\n")
    (tmp_path / "cells.spice").write_text("* cells\n")
    settings = {"SIGNOFF_DIR": str(tmp_path), "SIGNOFF_HEADER": str(tmp_path / "header.spice"),
                "SIGNOFF_NETLIST": str(tmp_path / "cells.spice"), "SIGNOFF_VDD": "3.3", "SIGNOFF_TEMP": "27"}
    for name, value in settings.items():
        monkeypatch.setenv(name, value)
    assert bench.environment()[3:] == (3.3, 27.0)
    monkeypatch.setenv("SIGNOFF_VDD", "three")
    with pytest.raises(bench.BenchError, match="no number"):
        bench.environment()
    monkeypatch.setenv("SIGNOFF_VDD", "3.3")
    monkeypatch.setenv("SIGNOFF_NETLIST", str(tmp_path / "missing.spice"))
    with pytest.raises(bench.BenchError, match="missing"):
        bench.environment()
    monkeypatch.delenv("SIGNOFF_HEADER")
    with pytest.raises(bench.BenchError, match="SIGNOFF_HEADER"):
        bench.environment()


def test_the_command_fails_outside_signoff(tmp_path):
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    done = subprocess.run([sys.executable, "-m", "tsmon.model_bench"], cwd=bench.ROOT, env=environment,
                          capture_output=True, text=True)
    assert done.returncode == 1
    assert done.stderr.startswith("error: SIGNOFF_DIR is not set")
