import importlib.util
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
NOMINAL = ROOT / "tests" / "cases" / "model_nominal.params"
RUNNER = ROOT / "build" / "model" / "model.vvp"
TERMS = 8256
LINE = re.compile(r"^(\w+) = (-?\d+)$", re.M)

SPEC = importlib.util.spec_from_file_location("ideal_loop", ROOT / "tools" / "ideal_loop.py")
ideal_loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ideal_loop)


@pytest.fixture(scope="module", autouse=True)
def runner():
    subprocess.run(["make", "-s", "-f", "model/model.mk", "build/model/model.vvp"], cwd=ROOT, check=True)


def nominal():
    values = {}
    for line in NOMINAL.read_text().splitlines():
        words = line.split("#")[0].split()
        if words:
            values[words[0]] = words[1]
    return values


def write(tmp_path, values, name="model.params"):
    path = tmp_path / name
    path.write_text("".join(f"{key} {value}\n" for key, value in values.items()))
    return path


def run(*arguments):
    return subprocess.run(["vvp", "-n", str(RUNNER), *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)


def results(tmp_path, changes=None, sequences=None):
    values = nominal()
    values.update(changes or {})
    arguments = [f"+params={write(tmp_path, values)}"]
    if sequences is not None:
        arguments.append(f"+sequences={sequences}")
    done = run(*arguments)
    assert done.returncode == 0, done.stdout + done.stderr
    found = LINE.findall(done.stdout)
    names = [name for name, _ in found]
    count = names.count("set_state")
    assert names == ["temperature_code", "supply_code", "set_state"] * count + ["sequences_done"]
    assert int(found[-1][1]) == count
    return [
        {name: int(value) for name, value in found[3 * index:3 * index + 3]}
        for index in range(count)
    ]


def ideal(vbe_l, vbe_r, vdd=3.3):
    delta = vbe_r - vbe_l
    vref = vbe_l + 16.0 * delta
    return 16.0 * delta / vref, vdd / (10.0 * vref)


def mu_temperature(result):
    return 2.0 * result["temperature_code"] / TERMS


def mu_supply(result):
    return result["supply_code"] / TERMS


def test_nominal_known_answer(tmp_path):
    found = results(tmp_path)
    assert [result["set_state"] for result in found] == [0, 1]
    temperature, supply = ideal(0.6472, 0.68988)
    for result in found:
        assert mu_temperature(result) == pytest.approx(temperature, abs=3e-4)
        assert mu_supply(result) == pytest.approx(supply, abs=3e-4)


def test_sequences_alternate_states(tmp_path):
    assert [result["set_state"] for result in results(tmp_path, sequences=3)] == [0, 1, 0]


def test_each_state_takes_its_own_pair(tmp_path):
    pairs = {0: (0.6472, 0.68988), 1: (0.6530, 0.6980)}
    found = results(tmp_path, {"vbe_l_b": pairs[1][0], "vbe_r_b": pairs[1][1]})
    for result in found:
        temperature, supply = ideal(*pairs[result["set_state"]])
        assert mu_temperature(result) == pytest.approx(temperature, abs=3e-4)
        assert mu_supply(result) == pytest.approx(supply, abs=3e-4)
    assert abs(found[1]["temperature_code"] - found[0]["temperature_code"]) > 40


def test_doubled_supply_capacitor(tmp_path):
    temperature, supply = ideal(0.6472, 0.68988)
    for result in results(tmp_path, {"c_v": 10e-15}):
        assert mu_supply(result) == pytest.approx(2.0 * supply, abs=3e-4)
        assert mu_temperature(result) == pytest.approx(temperature, abs=3e-4)


def test_swapped_pair_outputs(tmp_path):
    normal, swapped = results(tmp_path, {"vbe_l_a": 0.68988, "vbe_r_a": 0.6472})
    assert swapped["set_state"] == 1
    assert mu_temperature(swapped) == pytest.approx(ideal(0.6472, 0.68988)[0], abs=3e-4)
    assert normal["set_state"] == 0
    assert normal["temperature_code"] <= 0
    assert normal["supply_code"] <= 0


@pytest.mark.parametrize("sign", [1, -1])
def test_supply_mode_charge_moves_the_supply_code(tmp_path, sign):
    vref = 0.6472 + 16.0 * (0.68988 - 0.6472)
    shift = sign * 1e-15 / (50e-15 * vref) * TERMS
    base = results(tmp_path)[0]
    moved = results(tmp_path, {"q_s": sign * 1e-15})[0]
    assert moved["supply_code"] - base["supply_code"] == pytest.approx(shift, abs=2)
    assert moved["temperature_code"] == base["temperature_code"]


def test_charge_common_to_the_modes_cancels(tmp_path):
    base = results(tmp_path)[0]
    moved = results(tmp_path, {"q_t": 1e-15, "q_g": 1e-15, "q_s": 1e-15})[0]
    assert abs(moved["temperature_code"] - base["temperature_code"]) <= 1
    assert abs(moved["supply_code"] - base["supply_code"]) <= 1


def test_low_gain_matches_the_leaky_loop(tmp_path):
    gain = 100.0
    share = (400 + 400 + 50 + 5) / 200 / (gain + 1.0)
    temperature, supply = ideal(0.6472, 0.68988)
    grounded = temperature / 2.0
    codes = [round(ideal_loop.convert(mu, leak=share) * TERMS) for mu in (temperature, grounded, grounded + supply)]
    result = results(tmp_path, {"ota1_gain": gain}, sequences=1)[0]
    assert result["temperature_code"] == codes[0] - codes[1]
    assert result["supply_code"] == codes[2] - codes[1]
    assert result["temperature_code"] != results(tmp_path, sequences=1)[0]["temperature_code"]


def test_comparator_offset_is_absorbed(tmp_path):
    base = results(tmp_path)[0]
    moved = results(tmp_path, {"cmp_offset": 0.06})[0]
    assert abs(moved["temperature_code"] - base["temperature_code"]) <= 2
    assert abs(moved["supply_code"] - base["supply_code"]) <= 2


def garbled(text):
    return lambda values: "".join(f"{key} {value}\n" for key, value in values.items()) + text


def dropped(name):
    return lambda values: "".join(f"{key} {value}\n" for key, value in values.items() if key != name)


def changed(name, value):
    return lambda values: "".join(f"{key} {value if key == name else old}\n" for key, old in values.items())


@pytest.mark.parametrize(
    "make, message",
    [
        (dropped("c_i1"), "gives no c_i1"),
        (garbled("vdd 3.3\n"), "second time"),
        (garbled("c_x 5e-15\n"), "unknown parameter c_x"),
        (changed("vdd", "3.3V"), "not a name and a number"),
        (changed("vdd", "three"), "not a name and a number"),
        (changed("vdd", "nan"), "not a name and a number"),
        (garbled("q_x\n"), "not a name and a number"),
        (changed("c_b", "-50e-15"), "not positive"),
        (changed("ota1_gain", "0"), "not positive"),
    ],
)
def test_bad_parameter_file_fails(tmp_path, make, message):
    path = tmp_path / "bad.params"
    path.write_text(make(nominal()))
    done = run(f"+params={path}")
    assert done.returncode != 0
    assert "error:" in done.stdout and message in done.stdout
    assert "temperature_code" not in done.stdout


def test_missing_parameter_file_fails(tmp_path):
    done = run(f"+params={tmp_path / 'none.params'}")
    assert done.returncode != 0 and "cannot read" in done.stdout
    done = run()
    assert done.returncode != 0 and "no parameter file" in done.stdout


@pytest.mark.parametrize("count", ["0", "two"])
def test_bad_sequence_count_fails(tmp_path, count):
    done = run(f"+params={write(tmp_path, nominal())}", f"+sequences={count}")
    assert done.returncode != 0 and "error:" in done.stdout
