#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
FLOW = ROOT / "flow"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"

# one OpenROAD run a corner, on the routed database and its extracted RC
READ_CORNER = """\
read_db {odb}
read_liberty {liberty}
read_sdc {sdc}
read_spef {spef}
set_propagated_clock [all_clocks]
report_units
check_setup -verbose
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
report_checks -path_delay max -digits 3
report_checks -path_delay min -digits 3
puts "== electrical"
report_check_types -max_slew -max_capacitance -max_fanout -violators
"""

READ_ROUTES = """\
read_db {odb}
check_antennas -report_file {antenna_report}

set unrouted 0
foreach net [[ord::get_db_block] getNets] {{
    if {{[$net getSigType] in {{POWER GROUND}}}} {{
        continue
    }}
    set pins [expr {{[llength [$net getITerms]] + [llength [$net getBTerms]]}}]
    if {{$pins >= 2 && [$net getWire] eq "NULL"}} {{
        incr unrouted
    }}
}}
puts "unrouted nets: $unrouted"
"""


class ReportError(ValueError):
    pass


def read_drc(text):
    """Violations in the detailed router's DRC report."""
    count = 0
    for line in text.splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line.startswith(("\t", " ")):
            raise ReportError(f"the DRC report has the unknown line {line!r}")
    return count


def read_timing(text):
    """Setup and hold slack of one corner's OpenROAD run, in ns."""
    # A name that matches nothing or an unconstrained port leaves the slack
    # looking good, so any warning of the timer or of check_setup fails.
    warnings = re.findall(r"^(?:\[WARNING|\[ERROR|Warning:|Error:).*$", text, re.M)
    if warnings:
        raise ReportError(f"the timing run warns: {warnings[0]}")
    units = re.findall(r"^\s*time\s+(\S+)\s*$", text, re.M)
    if units != ["1ns"]:
        raise ReportError(f"the timing run reports times in {units or 'no unit'}, not in 1ns")
    slacks = []
    for check in ("max", "min"):
        found = re.findall(rf"^worst slack {check} (\S+)\s*$", text, re.M)
        if len(found) != 1 or not re.fullmatch(NUMBER, found[0]):
            raise ReportError(f"the worst {check} slack is unreadable: {found}")
        slacks.append(float(found[0]))
    return tuple(slacks)


def read_routes(text):
    """Nets that break an antenna rule and signal nets without a wire."""
    antennas = re.findall(r"Found (\d+) net violations", text)
    unrouted = re.findall(r"^unrouted nets: (\d+)\s*$", text, re.M)
    if len(antennas) != 1 or len(unrouted) != 1:
        raise ReportError(f"the check run gives {len(antennas)} antenna counts and {len(unrouted)} unrouted counts, not one each")
    return int(antennas[0]), int(unrouted[0])


def figures(drc_text, routes_text, timing_texts):
    """The flow's figures; timing_texts maps each corner to its timing log."""
    if sorted(timing_texts) != sorted(CORNERS):
        raise ReportError(f"the timing runs are {sorted(timing_texts)}, not {sorted(CORNERS)}")
    slacks = {corner: read_timing(text) for corner, text in timing_texts.items()}
    antennas, unrouted = read_routes(routes_text)
    return {
        "violations": read_drc(drc_text) + antennas + unrouted,
        "setup_slack_ns": min(setup for setup, _ in slacks.values()),
        "hold_slack_ns": min(hold for _, hold in slacks.values()),
    }, slacks


def require(path):
    if not path.is_file():
        raise ReportError(f"{path} does not exist")
    return path


def report(path):
    return require(path).read_text(errors="replace")


def electrical_violators(text):
    _, marker, rest = text.partition("== electrical\n")
    if not marker:
        raise ReportError("the timing run has no electrical report")
    return sum("(VIOLATED)" in line for line in rest.splitlines())


def run(command, log, **options):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT, **options)
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-30:]
        raise ReportError(f"{command[0]} failed with {result.returncode}, see {log}:\n" + "\n".join(tail))


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/flow").resolve()
    orfs = work / "orfs"
    flow_home = Path(os.environ.get("FLOW_HOME", "/nonexistent"))
    library = flow_home / "platforms/ihp-sg13g2/lib"
    start = time.monotonic()
    try:
        shutil.rmtree(orfs, ignore_errors=True)
        work.mkdir(parents=True, exist_ok=True)

        run(["yosys", "-q", "-c", str(FLOW / "synth.tcl")], work / "synth.log", cwd=ROOT, env={**os.environ, "SYNTH_OUT": str(work)})
        variables = [f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={orfs}",
                     f"TSMON_NETLIST={work / 'tsmon_control_gates.v'}", f"TSMON_FLOW={FLOW}"]
        run(["make", "-C", str(flow_home), *variables, "finish"], work / "orfs.log")

        results = orfs / "results/ihp-sg13g2/tsmon_control/base"
        odb, spef = results / "6_final.odb", results / "6_final.spef"
        require(odb)
        require(spef)
        logs = {}
        for corner, name in CORNERS.items():
            script = work / f"timing_{corner}.tcl"
            script.write_text(READ_CORNER.format(odb=odb, liberty=library / name, sdc=FLOW / "constraint.sdc", spef=spef))
            logs[corner] = work / f"timing_{corner}.log"
            run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], logs[corner])
        script = work / "routes.tcl"
        script.write_text(READ_ROUTES.format(odb=odb, antenna_report=work / "antennas.rpt"))
        run(["openroad", "-no_init", "-no_splash", "-exit", str(script)], work / "routes.log")

        values, slacks = figures(report(orfs / "reports/ihp-sg13g2/tsmon_control/base/5_route_drc.rpt"),
                                 report(work / "routes.log"),
                                 {corner: report(log) for corner, log in logs.items()})
        electrical = {corner: electrical_violators(report(log)) for corner, log in logs.items()}
    except (ReportError, OSError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, (setup, hold) in slacks.items():
        print(f"{corner} corner: setup slack {setup:.4f} ns, hold slack {hold:.4f} ns, "
              f"{electrical[corner]} pins over a slew, capacitance or fanout limit")
    print(f"run time of the flow: {time.monotonic() - start:.0f} s")
    for name, value in values.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
