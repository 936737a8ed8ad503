#!/usr/bin/env python3
"""Stock OpenROAD flow of the control logic, with its final checks."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
CONFIG = ROOT / "flow" / "config.mk"
SDC = ROOT / "flow" / "constraint.sdc"
CHECKS = ROOT / "flow" / "final_checks.tcl"
LIBERTY = "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_100C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}
PLACE = "sky130hd/control/base"
FLOW_TIMEOUT = 1800
CHECK_TIMEOUT = 300

NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"


class FlowError(Exception):
    pass


def progress(message):
    print(f"flow: {message}", file=sys.stderr, flush=True)


def only_match(pattern, text, what):
    """Return the groups of the one line that matches, or fail."""
    matches = re.findall(pattern, text, re.MULTILINE)
    if len(matches) != 1:
        raise FlowError(f"expected one {what}, found {len(matches)}")
    return matches[0]


def worst_slack(text, kind):
    """Return the worst slack (ns) that report_worst_slack printed for max or min."""
    return float(only_match(rf"^worst slack {kind} {NUMBER}\s*$", text, f"worst {kind} slack"))


def clear_checks(text):
    """Return the worst recovery and removal slack (ns) at the registers' clear pins."""
    endpoint = re.compile(rf"^\S+/RESET_B \(\S+\)\s+{NUMBER}\s+{NUMBER}\s+{NUMBER} \((MET|VIOLATED)\)\s*$")
    worst = {}
    for kind, check in (("max_delay/setup", "recovery"), ("min_delay/hold", "removal")):
        header = re.search(rf"^{re.escape(kind)} group asynchronous\s*$", text, re.MULTILINE)
        if not header:
            raise FlowError(f"no {check} table")

        # Read the endpoint lines between the rule under the heading and a blank line
        lines = text[header.end():].splitlines()
        rules = [index for index, line in enumerate(lines) if line.startswith("---")]
        if not rules:
            raise FlowError(f"{check} table has no heading")
        slacks = []
        for line in lines[rules[0] + 1:]:
            if not line.strip():
                break
            match = endpoint.match(line)
            if not match:
                raise FlowError(f"unreadable {check} line: {line!r}")
            slack = float(match.group(3))
            if (slack < 0) != (match.group(4) == "VIOLATED"):
                raise FlowError(f"{check} slack and verdict disagree: {line!r}")
            slacks.append(slack)
        if not slacks:
            raise FlowError(f"empty {check} table")
        worst[check] = min(slacks)
    return worst["recovery"], worst["removal"]


def layout_counts(text):
    """Return the unrouted nets and antenna violations that the final checks counted."""
    unrouted = int(only_match(r"^unrouted nets = (\d+)\s*$", text, "unrouted count"))
    antenna = int(only_match(r"\[INFO ANT-0002\] Found (\d+) net violations\.\s*$", text,
                             "antenna count"))
    return unrouted, antenna


def route_violations(log, report):
    """Return the detailed router's last violation count, checked against its report."""
    counts = re.findall(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.", log)
    if not counts:
        raise FlowError("no violation count in the route log")
    listed = len(re.findall(r"^\s*violation type:", report, re.MULTILINE))
    if report.strip() and listed == 0:
        raise FlowError("unreadable route DRC report")
    if listed != int(counts[-1]):
        raise FlowError(f"route log counts {counts[-1]} violations, its report lists {listed}")
    return listed


def run_flow(work, cores):
    """Run the stock flow from synthesis to the final database."""
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError("FLOW_HOME names no flow")
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)

    progress(f"running the flow in {work} on {cores} cores")
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(["make", "-f", str(Path(flow_home, "Makefile")),
                                 f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
                                 f"NUM_CORES={cores}", "finish"],
                                cwd=work, stdout=log, stderr=subprocess.STDOUT,
                                timeout=FLOW_TIMEOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow exited with {result.returncode}, see {work / 'flow.log'}")


def run_checks(work, corner):
    """Time the final database at one corner and count its layout faults."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise FlowError("PDK_ROOT is not set")
    liberty = Path(pdk, LIBERTY, CORNERS[corner])
    results = work / "results" / PLACE
    for needed in (liberty, results / "6_final.odb", results / "6_final.spef"):
        if not needed.is_file():
            raise FlowError(f"missing {needed}")

    progress(f"final checks at the {corner} corner")
    env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_CORNER=corner,
               FLOW_LIBERTY=str(liberty), FLOW_SDC=str(SDC))
    result = subprocess.run([os.environ.get("OPENROAD", "openroad"), "-exit", "-no_init",
                             str(CHECKS)], cwd=work, env=env, capture_output=True, text=True,
                            timeout=CHECK_TIMEOUT)
    text = result.stdout + result.stderr
    (work / f"final_checks_{corner}.log").write_text(text)
    if result.returncode != 0 or re.search(r"^\[ERROR", text, re.MULTILINE):
        raise FlowError(f"the {corner} checks failed, see final_checks_{corner}.log")
    return text


def main():
    cores = os.environ.get("NUM_CORES", "1")
    if not cores.isdigit() or int(cores) < 1:
        raise FlowError(f"NUM_CORES is not a count: {cores!r}")
    base = os.environ.get("SIGNOFF_DIR")
    work = (Path(base) if base else ROOT / "build") / "flow"
    work.mkdir(parents=True, exist_ok=True)

    run_flow(work, cores)

    setup, hold, recovery, removal, faults = {}, {}, {}, {}, set()
    for corner in CORNERS:
        text = run_checks(work, corner)
        setup[corner] = worst_slack(text, "max")
        hold[corner] = worst_slack(text, "min")
        recovery[corner], removal[corner] = clear_checks(text)
        faults.add(layout_counts(text))
        progress(f"{corner}: setup {setup[corner]:.3f} ns, hold {hold[corner]:.3f} ns, "
                 f"recovery {recovery[corner]:.3f} ns, removal {removal[corner]:.3f} ns")
    if len(faults) != 1:
        raise FlowError(f"the corners count different layout faults: {sorted(faults)}")
    unrouted, antenna = faults.pop()

    logs = work / "logs" / PLACE
    reports = work / "reports" / PLACE
    for needed in (logs / "5_2_route.log", reports / "5_route_drc.rpt"):
        if not needed.is_file():
            raise FlowError(f"missing {needed}")
    drc = route_violations((logs / "5_2_route.log").read_text(),
                           (reports / "5_route_drc.rpt").read_text())
    progress(f"{drc} routing DRC, {antenna} antenna and {unrouted} unrouted violations")

    # Report the worse corner of each check, which is the slow one for setup and
    # recovery and the fast one for hold and removal in every run so far.
    print(f"setup_slack_ns = {min(setup.values()):.4f}")
    print(f"hold_slack_ns = {min(hold.values()):.4f}")
    print(f"recovery_slack_ns = {min(recovery.values()):.4f}")
    print(f"removal_slack_ns = {min(removal.values()):.4f}")
    print(f"violations = {drc + antenna + unrouted}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
