import os
import random
import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CELLS = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
WAIT_CYCLES, CYCLES = 64, 128
SEQUENCES = 2
LINE = re.compile(r"^(conversion_[tgs]|conversion_state|temperature_code|supply_code|set_state) = (\S+)$")


def comparator_pattern():
    generator = random.Random(20260101)
    return [generator.randint(0, 1) for _ in range(WAIT_CYCLES + 3 * SEQUENCES * CYCLES + 16)]


def expected_lines(pattern):
    lines = []
    for sequence in range(SEQUENCES):
        results = []
        for mode in "tgs":
            start = WAIT_CYCLES + (3 * sequence + "tgs".index(mode)) * CYCLES
            bits = [0] + pattern[start + 1:start + CYCLES]
            ones = total = 0
            for bit in bits:
                ones += bit
                total += ones
            results.append(total)
            lines += [f"conversion_{mode} = {total}", f"conversion_state = {sequence % 2}"]
        d_t, d_g, d_s = results
        lines += [f"temperature_code = {d_t - d_g}", f"supply_code = {d_s - d_g}", f"set_state = {sequence % 2}"]
    return lines


def printed_lines(text):
    return [match[0] for match in map(LINE.match, text.splitlines()) if match]


def run(command, cwd=ROOT, env=None):
    result = subprocess.run(command, cwd=cwd, env=env, capture_output=True, text=True)
    assert result.returncode == 0, f"{command[0]} failed:\n{result.stdout}\n{result.stderr}"
    return result.stdout


@pytest.fixture(scope="module")
def builds(tmp_path_factory):
    folder = tmp_path_factory.mktemp("cosim")
    pattern = comparator_pattern()
    (folder / "pattern.txt").write_text("\n".join(map(str, pattern)) + "\n")
    run(["yosys", "-q", "-c", "flow/synth.tcl"], env={**os.environ, "SYNTH_OUT": str(folder)})
    bench = [str(ROOT / "benches/cosim/control_cosim.sv"), str(ROOT / "tests/cases/cosim_drive.sv")]
    run(["iverilog", "-g2012", "-o", str(folder / "rtl.vvp"), *bench, str(ROOT / "rtl/tsmon_control.sv")])
    run(["iverilog", "-g2012", "-gno-specify", "-o", str(folder / "gates.vvp"), *bench, str(folder / "tsmon_control_gates.v"),
         str(CELLS / "sg13g2_stdcell.v"), str(CELLS / "sg13g2_udp.v")])
    cycles = 3 + WAIT_CYCLES + 3 * SEQUENCES * CYCLES + 4
    plusargs = [f"+pattern={folder / 'pattern.txt'}", f"+cycles={cycles}"]
    return {
        "pattern": pattern,
        "rtl": run(["vvp", "-n", str(folder / "rtl.vvp"), *plusargs]),
        "gates": run(["vvp", "-n", str(folder / "gates.vvp"), *plusargs]),
    }


def test_rtl_known_answer(builds):
    assert printed_lines(builds["rtl"]) == expected_lines(builds["pattern"])


def test_gates_match_rtl(builds):
    rtl = printed_lines(builds["rtl"])
    assert len(rtl) == 9 * SEQUENCES
    assert printed_lines(builds["gates"]) == rtl


def test_both_states_covered(builds):
    states = [line for line in printed_lines(builds["gates"]) if line.startswith("set_state")]
    assert states == ["set_state = 0", "set_state = 1"]
