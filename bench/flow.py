#!/usr/bin/env python3
import json
import math
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
LOG = ROOT / "build" / "flow.log"
DESIGN = "ihp-sg13g2/tripler_ctrl/base"
PERIOD_NS = 20.0
CORNERS = ("slow", "fast")


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run_flow():
    LOG.parent.mkdir(parents=True, exist_ok=True)
    with LOG.open("w") as log:
        result = subprocess.run([str(ROOT / "flow" / "run.sh")], cwd=ROOT, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode:
        tail = LOG.read_text(errors="replace").splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"flow/run.sh exited with {result.returncode}, log in {LOG.relative_to(ROOT)}")


# the detailed router's own metric, which must agree with the count in its final DRC report
def route_violations():
    metrics = WORK / "logs" / DESIGN / "5_2_route.json"
    report = WORK / "reports" / DESIGN / "5_route_drc.rpt"
    for path in (metrics, report):
        if not path.is_file():
            fail(f"{path.relative_to(ROOT)} is missing")
    figures = json.loads(metrics.read_text())
    count = figures.get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        fail(f"no detailedroute__route__drc_errors in {metrics.relative_to(ROOT)}")
    listed = len(re.findall(r"(?m)^violation type:", report.read_text()))
    if listed != count:
        fail(f"the router's metric gives {count} violations and its report lists {listed}")
    antenna = figures.get("detailedroute__antenna__violating__nets")
    if not isinstance(antenna, int):
        fail(f"no detailedroute__antenna__violating__nets in {metrics.relative_to(ROOT)}")
    return count, antenna


# flow/slack.tcl's last lines, from one Liberty with the final SPEF and the SDC's 5% derate
def slacks(corner):
    path = WORK / f"slack_{corner}.log"
    if not path.is_file():
        fail(f"{path.relative_to(ROOT)} is missing")
    text = path.read_text()
    found = {}
    for name in ("setup_slack_ns", "hold_slack_ns"):
        values = re.findall(rf"(?m)^{name} = (\S+)$", text)
        if len(values) != 1:
            fail(f"{path.relative_to(ROOT)} holds {len(values)} lines of {name}")
        try:
            value = float(values[0])
        except ValueError:
            fail(f"{name} in {path.relative_to(ROOT)} reads {values[0]!r}")
        # an unconstrained design reports an infinite slack
        if not math.isfinite(value) or abs(value) > PERIOD_NS:
            fail(f"{name} at {corner} is {value}, beyond the {PERIOD_NS} ns period")
        found[name] = value
    return found


run_flow()
violations, antenna_nets = route_violations()
corner_slacks = {corner: slacks(corner) for corner in CORNERS}

print(f"route_violations = {violations}")
print(f"antenna_nets = {antenna_nets}")
for name in ("setup_slack_ns", "hold_slack_ns"):
    print(f"{name} = {min(corner_slacks[corner][name] for corner in CORNERS):.4f}")
for corner in CORNERS:
    for kind in ("setup", "hold"):
        print(f"{kind}_slack_{corner}_ns = {corner_slacks[corner][kind + '_slack_ns']:.4f}")
