import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests/cases"
sys.path.insert(0, str(ROOT / "flow"))

from run_flow import ReportError, electrical_violators, figures, read_drc, read_routes, read_timing, report  # noqa: E402

DRC = (CASES / "flow_drc.rpt").read_text()
ROUTES = (CASES / "flow_routes.log").read_text()
TIMING = (CASES / "flow_timing.log").read_text()


def timing(setup, hold):
    return TIMING.replace("worst slack max 98.7020", f"worst slack max {setup}").replace("worst slack min 0.3640", f"worst slack min {hold}")


def test_drc_known_answer():
    assert read_drc(DRC) == 3
    assert read_drc("") == 0


def test_drc_garbled():
    with pytest.raises(ReportError, match="unknown line"):
        read_drc(DRC.replace("violation type: Short", "violation: Short", 1))


def test_timing_known_answer():
    assert read_timing(TIMING) == (98.702, 0.364)


def test_timing_negative_slack():
    assert read_timing(timing("-1.5e-1", "-0.0200")) == (-0.15, -0.02)


@pytest.mark.parametrize("text, reason", [
    (timing("98.7x", "0.3640"), "max slack is unreadable"),
    (timing("INF", "0.3640"), "max slack is unreadable"),
    (TIMING.replace("worst slack min 0.3640\n", ""), "min slack is unreadable"),
    (TIMING + "worst slack max 1.0\n", "max slack is unreadable"),
    (TIMING.replace(" time 1ns", " time 1ps"), "not in 1ns"),
    (TIMING.replace(" time 1ns\n", ""), "not in 1ns"),
    ("[WARNING STA-0366] port 'clock_in' not found.\n" + TIMING, "warns"),
    (TIMING.replace("worst slack max", "Warning: There is 1 output port missing set_output_delay.\n  swap\nworst slack max"), "warns"),
])
def test_timing_garbled(text, reason):
    with pytest.raises(ReportError, match=reason):
        read_timing(text)


def test_routes_known_answer():
    assert read_routes(ROUTES) == (2, 1)


@pytest.mark.parametrize("text", [
    ROUTES.replace("Found 2 net violations.", "Found net violations."),
    ROUTES.replace("unrouted nets: 1\n", ""),
    ROUTES + ROUTES,
])
def test_routes_garbled(text):
    with pytest.raises(ReportError, match="not one each"):
        read_routes(text)


def test_figures_sum_violations():
    values, _ = figures(DRC, ROUTES, {"slow": TIMING, "fast": TIMING})
    assert values["violations"] == 3 + 2 + 1


@pytest.mark.parametrize("slow, fast", [
    ((1.5, 0.40), (2.5, 0.20)),
    ((2.5, 0.20), (1.5, 0.40)),
])
def test_worst_of_both_corners(slow, fast):
    values, slacks = figures("", ROUTES, {"slow": timing(*slow), "fast": timing(*fast)})
    assert values["setup_slack_ns"] == 1.5
    assert values["hold_slack_ns"] == 0.20
    assert slacks == {"slow": slow, "fast": fast}


def test_figures_need_both_corners():
    with pytest.raises(ReportError, match="not"):
        figures(DRC, ROUTES, {"slow": TIMING})


def test_missing_report(tmp_path):
    with pytest.raises(ReportError, match="does not exist"):
        report(tmp_path / "5_route_drc.rpt")


def test_flow_fails_without_the_kit(tmp_path):
    environment = {**os.environ, "SIGNOFF_DIR": str(tmp_path), "FLOW_HOME": str(tmp_path / "nokit")}
    result = subprocess.run([sys.executable, str(ROOT / "flow/run_flow.py")], cwd=ROOT, env=environment, capture_output=True, text=True)
    assert result.returncode != 0
    assert "error:" in result.stderr
    assert "violations =" not in result.stdout


def test_electrical_known_answer():
    assert electrical_violators(TIMING) == 1
    assert electrical_violators(TIMING.replace("(VIOLATED)", "(MET)")) == 0
    assert electrical_violators(TIMING.replace("slack (MET)", "slack (VIOLATED)")) == 1


def test_electrical_report_missing():
    with pytest.raises(ReportError, match="no electrical report"):
        electrical_violators(TIMING.replace("== electrical\n", ""))
