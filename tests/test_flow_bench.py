"""Known answers for the parsers of the logic flow script, and the script around a stand-in flow."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

import flow_bench  # noqa: E402


def case(name):
    return (CASES / name).read_text()


def test_worst_slack_known_answers():
    assert flow_bench.worst_slack(case("flow_checks_slow.txt"), "max") == pytest.approx(72.6509)
    assert flow_bench.worst_slack(case("flow_checks_slow.txt"), "min") == pytest.approx(0.842)
    assert flow_bench.worst_slack(case("flow_checks_violated.txt"), "max") == pytest.approx(-0.312)
    assert flow_bench.worst_slack(case("flow_checks_violated.txt"), "min") == pytest.approx(-0.045)


def test_clear_checks_pick_the_worst_in_any_order():
    assert flow_bench.clear_checks(case("flow_checks_slow.txt")) == pytest.approx((99.9091, 0.9924))
    assert flow_bench.clear_checks(case("flow_checks_fast.txt")) == pytest.approx((99.8414, 0.2558))
    assert flow_bench.clear_checks(case("flow_checks_violated.txt")) == pytest.approx((-0.312, -0.045))


def test_layout_counts():
    assert flow_bench.layout_counts(case("flow_checks_slow.txt")) == (0, 0)
    assert flow_bench.layout_counts(case("flow_checks_violated.txt")) == (2, 3)


def test_route_violations():
    assert flow_bench.route_violations(case("flow_route.log"), case("flow_route_drc.rpt")) == 2
    assert flow_bench.route_violations("[INFO DRT-0199]   Number of violations = 0.\n", "") == 0


@pytest.mark.parametrize("text", [
    case("flow_checks_garbled.txt"),
    case("flow_checks_slow.txt").replace("min_delay/hold group asynchronous", "min_delay/hold group clk"),
    case("flow_checks_slow.txt").replace("(MET)", "(VIOLATED)", 1),
    "",
])
def test_clear_checks_refuse_bad_input(text):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.clear_checks(text)


@pytest.mark.parametrize("text", [
    case("flow_checks_slow.txt").replace("worst slack max 72.6509\n", ""),
    case("flow_checks_slow.txt").replace("worst slack max 72.6509", "worst slack max 72.6509\nworst slack max 1.0"),
    case("flow_checks_slow.txt").replace("worst slack max 72.6509", "worst slack max INF"),
])
def test_worst_slack_refuses_bad_input(text):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.worst_slack(text, "max")


@pytest.mark.parametrize("text", [
    case("flow_checks_slow.txt").replace("unrouted nets = 0\n", ""),
    case("flow_checks_slow.txt").replace("[INFO ANT-0002] Found 0 net violations.", "[INFO ANT-0002] Found some."),
])
def test_layout_counts_refuse_bad_input(text):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.layout_counts(text)


@pytest.mark.parametrize("log, report", [
    ("[INFO DRT-0198] Complete detail routing.\n", ""),
    ("[INFO DRT-0199]   Number of violations = 0.\n", case("flow_route_drc.rpt")),
    ("[INFO DRT-0199]   Number of violations = 1.\n", "something unexpected\n"),
])
def test_route_violations_refuse_bad_input(log, report):
    with pytest.raises(flow_bench.FlowError):
        flow_bench.route_violations(log, report)


# Stand-in flow that writes the files the script reads
FAKE_MAKEFILE = """
PLACE := $(WORK_HOME)/results/sky130hd/control/base
LOGS := $(WORK_HOME)/logs/sky130hd/control/base
REPORTS := $(WORK_HOME)/reports/sky130hd/control/base
finish:
\tmkdir -p $(PLACE) $(LOGS) $(REPORTS)
\ttouch $(PLACE)/6_final.odb $(PLACE)/6_final.spef
\tcp $(FAKE_ROUTE_LOG) $(LOGS)/5_2_route.log
\tcp $(FAKE_ROUTE_REPORT) $(REPORTS)/5_route_drc.rpt
\texit $(FAKE_FLOW_EXIT)
"""

FAKE_OPENROAD = """#!/usr/bin/env python3
import os
print(open(os.environ["FAKE_CHECKS_" + os.environ["FLOW_CORNER"].upper()]).read())
"""


def run_flow(tmp_path, slow, fast, route_report="", flow_exit=0):
    flow_home = tmp_path / "flow_home"
    flow_home.mkdir()
    (flow_home / "Makefile").write_text(FAKE_MAKEFILE)
    openroad = tmp_path / "openroad"
    openroad.write_text(FAKE_OPENROAD)
    openroad.chmod(0o755)
    pdk = tmp_path / "pdk"
    liberty = pdk / flow_bench.LIBERTY
    liberty.mkdir(parents=True)
    for name in flow_bench.CORNERS.values():
        (liberty / name).write_text("library stand-in\n")
    report = tmp_path / "drc.rpt"
    report.write_text(route_report)
    count = route_report.count("violation type:")
    route_log = tmp_path / "route.log"
    route_log.write_text(f"[INFO DRT-0199]   Number of violations = {count}.\n")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    env = dict(os.environ, FLOW_HOME=str(flow_home), OPENROAD=str(openroad), PDK_ROOT=str(pdk),
               SIGNOFF_DIR=str(run_folder), NUM_CORES="1",
               FAKE_CHECKS_SLOW=str(CASES / slow), FAKE_CHECKS_FAST=str(CASES / fast),
               FAKE_ROUTE_LOG=str(route_log), FAKE_ROUTE_REPORT=str(report), FAKE_FLOW_EXIT=str(flow_exit))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_bench.py")], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def test_flow_reports_the_worse_corner(tmp_path):
    code, figures = run_flow(tmp_path, "flow_checks_slow.txt", "flow_checks_fast.txt")
    assert code == 0
    assert figures == pytest.approx({"setup_slack_ns": 72.6509, "hold_slack_ns": 0.1,
                                     "recovery_slack_ns": 99.8414, "removal_slack_ns": 0.2558,
                                     "violations": 0})


def test_flow_reports_the_worse_corner_swapped(tmp_path):
    code, figures = run_flow(tmp_path, "flow_checks_fast.txt", "flow_checks_slow.txt")
    assert code == 0
    assert figures["setup_slack_ns"] == pytest.approx(72.6509)
    assert figures["hold_slack_ns"] == pytest.approx(0.1)


def test_flow_adds_every_violation(tmp_path):
    code, figures = run_flow(tmp_path, "flow_checks_violated.txt", "flow_checks_violated.txt",
                             route_report=case("flow_route_drc.rpt"))
    assert code == 0
    assert figures["violations"] == 7
    assert figures["setup_slack_ns"] == pytest.approx(-0.312)


@pytest.mark.parametrize("slow, fast, flow_exit", [
    ("flow_checks_slow.txt", "flow_checks_fast.txt", 1),
    ("flow_checks_garbled.txt", "flow_checks_fast.txt", 0),
    ("flow_checks_slow.txt", "flow_checks_violated.txt", 0),
])
def test_flow_failures_give_no_figures(tmp_path, slow, fast, flow_exit):
    code, figures = run_flow(tmp_path, slow, fast, flow_exit=flow_exit)
    assert code != 0
    assert figures == {}


def test_flow_without_flow_home_fails(tmp_path):
    env = dict(os.environ, SIGNOFF_DIR=str(tmp_path))
    env.pop("FLOW_HOME", None)
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "flow_bench.py")], cwd=ROOT,
                            env=env, capture_output=True, text=True, timeout=60)
    assert result.returncode != 0
    assert result.stdout == ""
