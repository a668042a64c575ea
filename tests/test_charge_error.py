import numpy as np
import pytest

from tsmon.charge_error import COLUMNS, BenchError, figures, loop_levels, main

VBE, VBE_R, VDDA = 0.6472, 0.6899, 3.3
BITS = [0, 0, 1, 1, 0, 0, 1, 0, 0, 1] + [0, 0, 1, 0, 0, 0, 0, 0, 1, 0] + [0, 0, 1, 1, 0, 0, 1, 0, 0, 1]
RESETS = [int(k % 5 == 0) for k in range(30)]
MODES = ["t"] * 10 + ["g"] * 10 + ["s"] * 10
LINES = {"t": (0, 0), "g": (0, 1), "s": (1, 1)}
NETLIST = """
.subckt integrator1 VDDA VSS sum plate bot_a bot_c
xca0 sum bot_a cap_cmim w=1.775u l=1.775u $ unit
xcc0 sum bot_c cap_cmim w=1.775u l=1.775u
""" + "".join(f"xci{index} sum plate cap_cmim w=1.775u l=1.775u\n" for index in range(40)) + ".ends integrator1\n"
LOG = f"""
vbe_l_static = {VBE}
vbe_r_static = {VBE_R}
vdda_static = {VDDA}
static_drift_uv = 0.4
"""


def ideal(mode, bit):
    delta = VBE_R - VBE
    vref = VBE + 16.0 * delta
    signal = {"t": 16.0 * delta, "g": 8.0 * delta, "s": 8.0 * delta + VDDA / 10.0}[mode]
    return 0.25 * (signal - bit * vref)


def waves(errors, slopes=(0.0, 0.0), curvatures=(0.0, 0.0), offset=2e-3, vlogic=1.2, edge=2e-9):
    """A run of the bench's pattern in which each cycle adds ideal + error + slope L + curvature L^2, with L = u1 - vcm at its end."""
    vcm = 1.4
    times, held = [], []
    level, plate = [], []
    charge = 0.0
    for k in range(30):
        fall = (k + 1) * 1e-6
        if RESETS[k]:
            after = 0.0
        else:
            mode, bit = MODES[k], BITS[k]
            after = charge
            for _ in range(30):
                level = after + offset
                after = charge + ideal(mode, bit) + errors[(mode, bit)] + slopes[bit] * level + curvatures[bit] * level**2
        grid = fall + np.arange(0.0, 1e-6, 2.5e-9)
        times.append(grid)
        held.append(np.where(grid < fall + 60e-9, charge, after))
        charge = after
    time = np.concatenate(times)
    time = np.concatenate(([0.0, 0.5e-6], time, [31e-6, 31.005e-6, 31.01e-6]))
    ci1 = np.concatenate(([0.0, 0.0], np.concatenate(held), [charge] * 3))
    phase = np.mod(time, 1e-6)
    clk = np.clip(np.minimum((phase - 0.5e-6) / edge, (1e-6 - phase) / edge), 0.0, 1.0) * vlogic
    clk[0] = 0.0
    index = np.clip(np.floor(time / 1e-6 - 1.003).astype(int), -1, 29)

    def line(values):
        return np.array([vlogic * values[k] if k >= 0 else 0.0 for k in index])

    phi2 = (phase < 0.5e-6 + 140e-9) & (time > 1e-6)
    sum_node = np.full_like(time, vcm + offset)
    columns = {
        "time": time,
        "v(clk)": clk,
        "v(run)": np.where(index >= 0, vlogic, 0.0),
        "v(bs)": line(BITS),
        "v(rst)": line(RESETS),
        "v(mode0)": line([LINES[mode][1] for mode in MODES]),
        "v(mode1)": line([LINES[mode][0] for mode in MODES]),
        "v(u1)": np.where(phi2, sum_node + ci1, sum_node),
        "v(vcm)": np.full_like(time, vcm),
        "v(xi1.plate)": sum_node + ci1,
        "v(xi1.sum)": sum_node,
    }
    names = ["time"] + list(COLUMNS)
    rows = np.column_stack([columns[name] for name in names])
    return " ".join(names) + "\n" + "\n".join(" ".join(f"{value:.12e}" for value in row) for row in rows) + "\n"


ERRORS = {("t", 0): -0.95e-3, ("t", 1): -1.14e-3, ("g", 0): -1.13e-3, ("g", 1): -1.28e-3, ("s", 0): -1.05e-3, ("s", 1): +0.40e-3}


def test_known_answer():
    values = figures(LOG, waves(ERRORS), NETLIST)
    assert values["ci1_units"] == 40
    assert values["clean_cycles"] == 18
    assert values["error_t0_mv"] == pytest.approx(-0.95, abs=1e-4)
    assert values["error_s1_mv"] == pytest.approx(0.40, abs=1e-4)
    assert values["reference_error_t_mv"] == pytest.approx(-0.19, abs=1e-4)
    assert values["reference_error_g_mv"] == pytest.approx(-0.15, abs=1e-4)
    assert values["reference_error_s_mv"] == pytest.approx(1.45, abs=1e-4)
    assert values["mode_error_tg_mv"] == pytest.approx(0.18, abs=1e-4)
    assert values["mode_error_sg_mv"] == pytest.approx(0.08, abs=1e-4)
    assert values["leak_per_cycle"] == pytest.approx(0.0, abs=1e-6)
    for bit in (0, 1):
        assert values[f"slope_bit{bit}"] == pytest.approx(0.0, abs=1e-6)
        assert values[f"curvature_bit{bit}_per_v"] == pytest.approx(0.0, abs=1e-5)
    assert values["fit_residual_mv"] < 1e-4


def conditional_levels(mu):
    """Mean and mean square of u1 after bit 0 and bit 1 over conversions near mu, from the loop of doc/design.md."""
    sums, squares, counts = [0.0, 0.0], [0.0, 0.0], [0, 0]
    for x in mu + np.linspace(-0.005, 0.005, 41):
        u1 = u2 = 0.0
        for cycle in range(128):
            bit = int(cycle > 0 and 8.0 * u1 + 8.0 * u2 > 0.0)
            if cycle > 0:
                u2 += 0.5 * u1
            u1 += 0.25 * (x - bit)
            if cycle > 0:
                sums[bit] += u1
                squares[bit] += u1**2
                counts[bit] += 1
    return [total / count for total, count in zip(sums, counts)], [total / count for total, count in zip(squares, counts)]


def test_charge_is_taken_where_the_loop_leaves_u1():
    slopes, curvatures = (-0.4e-3, 1.2e-3), (3e-3, -5e-3)
    values = figures(LOG, waves(ERRORS, slopes, curvatures), NETLIST)
    for bit in (0, 1):
        assert values[f"slope_bit{bit}"] == pytest.approx(slopes[bit], rel=1e-3)
        assert values[f"curvature_bit{bit}_per_v"] == pytest.approx(curvatures[bit], rel=1e-2)
    assert values["leak_per_cycle"] == pytest.approx(-0.4e-3, rel=1e-3)
    vref = VBE + 16.0 * (VBE_R - VBE)
    for mode in "tgs":
        mu = ideal(mode, 0) / (ideal(mode, 0) - ideal(mode, 1))
        means, squares = conditional_levels(mu)
        for bit in (0, 1):
            expected = ERRORS[(mode, bit)] + slopes[bit] * means[bit] * vref + curvatures[bit] * squares[bit] * vref**2
            assert values[f"error_{mode}{bit}_mv"] == pytest.approx(1000.0 * expected, abs=1e-3)
        assert means[0] > 0.02 and means[1] < -0.02


def test_loop_levels_known_answer():
    # at mu = 1/2 the loop repeats 1, 1, 0, 0 and leaves u1 at 0, -1/8, 0, +1/8
    (after_zero, after_one), (square_zero, square_one) = loop_levels(0.5, a1=0.25, spread=0.0, inputs=1)
    assert after_one == pytest.approx(-0.0625, abs=1e-6)
    assert after_zero == pytest.approx(0.0625, abs=2e-3)
    assert square_one == pytest.approx(0.0078125, abs=1e-6)
    assert square_zero == pytest.approx(0.0078125, abs=2e-4)


def test_mu_errors_against_the_charge_balance():
    # a bit-1 step that removes too little charge shrinks the reference, so mu_t' reads high
    errors = {key: 0.0 for key in ERRORS}
    errors[("t", 1)] = errors[("g", 1)] = 1e-3
    values = figures(LOG, waves(errors), NETLIST)
    vref = VBE + 16.0 * (VBE_R - VBE)
    assert values["mu_t_prime_error_pct"] == pytest.approx(100.0 * (vref / (vref - 4e-3) - 1.0), rel=1e-3)
    errors = {key: 0.0 for key in ERRORS}
    errors[("t", 0)] = 0.5e-3
    values = figures(LOG, waves(errors), NETLIST)
    assert values["mode_error_tg_mv"] == pytest.approx(0.5, abs=1e-4)
    mu_t = (16.0 * (VBE_R - VBE) + 4 * 0.5e-3) / (vref + 4 * 0.5e-3)
    mu_g = 8.0 * (VBE_R - VBE) / vref
    assert values["mu_t_prime_error_pct"] == pytest.approx(100.0 * (2 * (mu_t - mu_g) / (16.0 * (VBE_R - VBE) / vref) - 1.0), rel=1e-3)


def test_signs_of_bit_and_mode_are_kept():
    up = dict.fromkeys(ERRORS, 0.0)
    up[("g", 1)] = 0.3e-3
    down = dict.fromkeys(ERRORS, 0.0)
    down[("g", 0)] = 0.3e-3
    assert figures(LOG, waves(up), NETLIST)["reference_error_g_mv"] == pytest.approx(0.3, abs=1e-4)
    values = figures(LOG, waves(down), NETLIST)
    assert values["reference_error_g_mv"] == pytest.approx(-0.3, abs=1e-4)
    assert values["mode_error_tg_mv"] == pytest.approx(-0.3, abs=1e-4)
    assert values["mode_error_sg_mv"] == pytest.approx(-0.3, abs=1e-4)


def test_missing_static_voltage():
    with pytest.raises(BenchError, match="vbe_r_static"):
        figures(LOG.replace("vbe_r_static", "vbe_x"), waves(ERRORS), NETLIST)


def test_front_end_still_settling():
    with pytest.raises(BenchError, match="not settled"):
        figures(LOG.replace("static_drift_uv = 0.4", "static_drift_uv = 12.0"), waves(ERRORS), NETLIST)


def test_garbled_static_voltage():
    with pytest.raises(BenchError, match="unreadable"):
        figures(LOG.replace(str(VBE_R), "nan(ind)x"), waves(ERRORS), NETLIST)


def test_dead_pair():
    with pytest.raises(BenchError, match="no working pair"):
        figures(LOG.replace(str(VBE_R), str(VBE)), waves(ERRORS), NETLIST)


def test_missing_column():
    text = waves(ERRORS).replace("v(xi1.plate)", "v(xi1.top)", 1)
    with pytest.raises(BenchError, match="plate"):
        figures(LOG, text, NETLIST)


def test_garbled_row():
    lines = waves(ERRORS).splitlines()
    lines[500] = lines[500].replace("e", "x", 1)
    with pytest.raises(BenchError, match="not numbers"):
        figures(LOG, "\n".join(lines), NETLIST)


def test_truncated_run():
    lines = waves(ERRORS).splitlines()
    with pytest.raises(BenchError, match="fewer than two clean cycles"):
        figures(LOG, "\n".join(lines[: len(lines) // 2]), NETLIST)


def test_level_that_never_moves():
    # with every cycle at one level the leak and the charge cannot be told apart
    flat = waves(ERRORS)
    rows = [line.split() for line in flat.splitlines()]
    column = rows[0].index("v(u1)")
    for row in rows[1:]:
        row[column] = "1.4"
    with pytest.raises(BenchError, match="not separable"):
        figures(LOG, "\n".join(" ".join(row) for row in rows), NETLIST)


def test_dead_clock():
    lines = waves(ERRORS, vlogic=0.2).splitlines()
    with pytest.raises(BenchError, match="swing"):
        figures(LOG, "\n".join(lines), NETLIST)


def test_netlist_without_ci1():
    with pytest.raises(BenchError, match="sum and plate"):
        figures(LOG, waves(ERRORS), NETLIST.replace("sum plate", "sum other"))


def test_netlist_with_mixed_units():
    with pytest.raises(BenchError, match="more than one size"):
        figures(LOG, waves(ERRORS), NETLIST.replace("xcc0 sum bot_c cap_cmim w=1.775u", "xcc0 sum bot_c cap_cmim w=2u"))


def test_missing_file(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "cells.spice").write_text(NETLIST)
    assert main([str(tmp_path)]) == 1
    assert "charge_error.dat" in capsys.readouterr().err


def test_main_prints_figures(tmp_path, capsys):
    (tmp_path / "run.log").write_text(LOG)
    (tmp_path / "cells.spice").write_text(NETLIST)
    (tmp_path / "charge_error.dat").write_text(waves(ERRORS))
    assert main([str(tmp_path)]) == 0
    assert "reference_error_t_mv = -0.19" in capsys.readouterr().out
