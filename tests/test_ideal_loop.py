import importlib.util
from pathlib import Path

import numpy as np
import pytest

SPEC = importlib.util.spec_from_file_location("ideal_loop", Path(__file__).resolve().parents[1] / "tools" / "ideal_loop.py")
ideal_loop = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(ideal_loop)


def test_integrate_known_answer():
    assert ideal_loop.integrate(0.1, 0.5, 1) == pytest.approx(0.1 - 0.125)
    assert ideal_loop.integrate(0.1, 0.5, 1, leak=0.01) == pytest.approx((0.1 - 0.125) / 1.01)
    assert ideal_loop.integrate(0.0, 0.3, 0, a1=0.5, leak=0.02) == pytest.approx(0.15 / 1.02)


def test_leak_pulls_either_sign_toward_zero():
    for u1 in (0.2, -0.2):
        plain = ideal_loop.integrate(u1, 0.5, 0)
        leaky = ideal_loop.integrate(u1, 0.5, 0, leak=0.05)
        assert abs(leaky) < abs(plain)
        assert np.sign(leaky) == np.sign(plain)


def test_no_leak_keeps_the_estimate():
    inputs = np.linspace(0.15, 0.85, 41)
    assert np.array_equal(ideal_loop.convert(inputs, leak=0.0), ideal_loop.convert(inputs))
    assert np.max(np.abs(ideal_loop.convert(inputs) - inputs)) < 3e-4


def test_scalar_and_array_agree():
    inputs = np.array([0.2567, 0.5134])
    assert [ideal_loop.convert(mu, leak=1e-2) for mu in inputs] == pytest.approx(list(ideal_loop.convert(inputs, leak=1e-2)))


def test_leak_cost_grows_with_the_leak():
    small, _ = ideal_loop.leak_cost(1e-4, centres=np.array([0.2, 0.8]), points=201)
    large, _ = ideal_loop.leak_cost(3e-2, centres=np.array([0.2, 0.8]), points=201)
    assert abs(small) < 2e-5
    assert abs(large) > 1e-4


def test_leak_cost_picks_the_worst_in_either_order():
    forward = ideal_loop.leak_cost(3e-2, centres=np.array([0.2, 0.8]), points=201)
    backward = ideal_loop.leak_cost(3e-2, centres=np.array([0.8, 0.2]), points=201)
    assert forward == pytest.approx(backward)
    shifts = [ideal_loop.leak_cost(3e-2, centres=np.array([centre]), points=201)[0] for centre in (0.2, 0.8)]
    assert abs(forward[0]) == pytest.approx(max(abs(shift) for shift in shifts))


def test_garbled_leak_fails(capsys):
    assert ideal_loop.main(["1e-3x"]) == 1
    assert "not numbers" in capsys.readouterr().err
