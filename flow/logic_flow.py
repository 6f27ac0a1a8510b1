#!/usr/bin/env python3
import json
import os
import re
import subprocess
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
WORK = ROOT / "build/flow"
REPORTS = WORK / "reports/sky130hd/mode_reg/base"
LOGS = WORK / "logs/sky130hd/mode_reg/base"
CORNERS = {"slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib", "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib"}
SLACK = r"(-?\d+(?:\.\d+)?)"

FINAL_OUTPUTS = [
    WORK / "results/sky130hd/mode_reg/base/6_final.odb",
    REPORTS / "5_route_drc.rpt",
    *(WORK / f"timing_{corner}.rpt" for corner in CORNERS),
    WORK / "routed.log",
    WORK / "mode_reg_routed.json",
]


class ReportError(Exception):
    pass


def shown(path):
    return path.relative_to(ROOT) if path.is_relative_to(ROOT) else path


def read(path):
    try:
        return path.read_text()
    except OSError:
        raise ReportError(f"{shown(path)} is missing")


def one_match(pattern, text, path, what):
    found = re.findall(pattern, text, re.MULTILINE)
    if len(found) != 1:
        raise ReportError(f"{shown(path)}: expected one {what} line, found {len(found)}")
    return found[0]


# FLOW
def flow_is_fresh():
    sources = [ROOT / "rtl/mode_reg.sv", *(ROOT / "flow").iterdir()]
    newest_source = max(source.stat().st_mtime for source in sources)
    return all(path.exists() and path.stat().st_mtime > newest_source for path in FINAL_OUTPUTS)


def run_flow():
    # Progress goes to stderr, so stdout keeps only the figures.
    result = subprocess.run([str(ROOT / "flow/run.sh")], cwd=ROOT, stdout=sys.stderr)
    if result.returncode != 0:
        raise ReportError(f"flow/run.sh failed with exit code {result.returncode}")


# NETLIST UNDER TEST
def check_netlist():
    # The figures belong to the channel's mode register only if it simulates the routed netlist.
    path = Path(os.environ.get("SIGNOFF_NETLIST", ROOT / "build/spice/mode_reg.spice"))
    block = re.search(r"^\.subckt mode_reg\b.*?^\.ends\b", read(path), re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not block:
        raise ReportError(f"{shown(path)} has no mode_reg subcircuit")
    simulated = Counter(line.split()[-1] for line in block.group().splitlines() if line[:1] in ("X", "x"))

    routed_json = WORK / "mode_reg_routed.json"
    try:
        cells = json.loads(read(routed_json))["modules"]["mode_reg"]["cells"]
        routed = Counter(cell["type"] for cell in cells.values())
    except (ValueError, KeyError, TypeError, AttributeError):
        raise ReportError(f"{shown(routed_json)} is not the routed netlist of mode_reg")
    if simulated != routed:
        raise ReportError(f"the mode_reg subcircuit in {shown(path)} differs from {shown(routed_json)}")


# REPORTS
def corner_slacks(corner):
    path = WORK / f"timing_{corner}.rpt"
    text = read(path)
    if one_match(r"^liberty (\S+)$", text, path, "liberty") != CORNERS[corner]:
        raise ReportError(f"{shown(path)} was not timed with {CORNERS[corner]}")
    if one_match(r"^check_setup (\w+)$", text, path, "check_setup") != "clean":
        raise ReportError(f"{shown(path)}: check_setup found missing or conflicting constraints")
    setup = float(one_match(rf"^worst slack max {SLACK}$", text, path, "setup slack"))
    hold = float(one_match(rf"^worst slack min {SLACK}$", text, path, "hold slack"))
    return setup, hold


def routing_violations():
    path = REPORTS / "5_route_drc.rpt"
    count = 0
    for line in read(path).splitlines():
        if line.startswith("violation type:"):
            count += 1
        elif line.strip() and not line[0].isspace():
            raise ReportError(f"{shown(path)}: cannot parse '{line}'")

    # The router's last summary must agree with its report.
    log = LOGS / "5_2_route.log"
    totals = re.findall(r"^\[INFO DRT-0199\]\s+Number of violations = (\d+)\.$", read(log), re.MULTILINE)
    if not totals:
        raise ReportError(f"{shown(log)}: no violation count")
    if int(totals[-1]) != count:
        raise ReportError(f"{shown(path)} lists {count} violations, the router counted {totals[-1]}")
    return count


def antenna_violations():
    path = WORK / "routed.log"
    return int(one_match(r"^\[INFO ANT-0002\] Found (\d+) net violations\.$", read(path), path, "antenna count"))


def main():
    try:
        if not flow_is_fresh():
            run_flow()
        missing = [str(shown(path)) for path in FINAL_OUTPUTS if not path.exists()]
        if missing:
            raise ReportError(f"the flow left no {', '.join(missing)}")
        check_netlist()
        slacks = [corner_slacks(corner) for corner in CORNERS]
        violations = routing_violations() + antenna_violations()
    except ReportError as error:
        sys.exit(f"logic_flow.py: error: {error}")

    print(f"setup_slack_ns = {min(setup for setup, _ in slacks):.3f}")
    print(f"hold_slack_ns = {min(hold for _, hold in slacks):.3f}")
    print(f"violations = {violations}")


if __name__ == "__main__":
    main()
