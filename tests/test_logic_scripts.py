"""Known answers for the logic bench and reset test scripts, with Icarus replaced by stand-ins."""
import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"

FAKE_IVERILOG = """#!/usr/bin/env python3
import sys
output = sys.argv[sys.argv.index("-o") + 1]
open(output, "w").write("compiled stand-in\\n")
"""

FAKE_VVP = """#!/usr/bin/env python3
import os, sys
sys.stdout.write(open(os.environ["FAKE_LOG"]).read())
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""


@pytest.fixture
def tools(tmp_path):
    for name, text in (("iverilog", FAKE_IVERILOG), ("vvp", FAKE_VVP)):
        tool = tmp_path / name
        tool.write_text(text)
        tool.chmod(0o755)
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    return dict(os.environ, IVERILOG=str(tmp_path / "iverilog"), VVP=str(tmp_path / "vvp"),
                SIGNOFF_DIR=str(run_folder))


def run_script(script, env, log_text, tmp_path, exit_code=0):
    log = tmp_path / "fake.log"
    log.write_text(log_text)
    env = dict(env, FAKE_LOG=str(log), FAKE_EXIT=str(exit_code))
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / script)], cwd=ROOT, env=env,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    return result.returncode, result.stdout


def test_bench_counts_failures(tools, tmp_path):
    code, out = run_script("logic_bench.py", tools, (CASES / "logic_bench_failing.log").read_text(), tmp_path)
    assert code == 0
    assert out.strip() == "failures = 3"


def test_bench_clean_run(tools, tmp_path):
    code, out = run_script("logic_bench.py", tools,
                           "control_tb: reset and normal wake\ncontrol_tb: summary checks = 812 failures = 0\n",
                           tmp_path)
    assert code == 0
    assert out.strip() == "failures = 0"


@pytest.mark.parametrize("log", [
    "control_tb: reset and normal wake\n",
    (CASES / "logic_bench_garbled.log").read_text(),
    "control_tb: summary checks = 10 failures = 0\ncontrol_tb: summary checks = 10 failures = 0\n",
    "control_tb: summary checks = 0 failures = 0\n",
    "FAIL at 10.00 ns: hold released in sleep\ncontrol_tb: summary checks = 10 failures = 0\n",
])
def test_bench_unreadable_runs_fail(tools, tmp_path, log):
    code, out = run_script("logic_bench.py", tools, log, tmp_path)
    assert code != 0
    assert "failures" not in out


def test_bench_simulator_error_fails(tools, tmp_path):
    code, out = run_script("logic_bench.py", tools, "control_tb: summary checks = 5 failures = 0\n",
                           tmp_path, exit_code=1)
    assert code != 0
    assert out == ""


def test_bench_missing_compiler_fails(tools, tmp_path):
    env = dict(tools, IVERILOG=str(tmp_path / "nowhere" / "iverilog"))
    code, out = run_script("logic_bench.py", env, "control_tb: summary checks = 5 failures = 0\n", tmp_path)
    assert code != 0
    assert out == ""


def test_reset_counts_unknown_outputs(tools, tmp_path):
    code, out = run_script("logic_reset.py", tools, (CASES / "logic_reset_unknown.log").read_text(), tmp_path)
    assert code == 0
    assert out.strip() == "unknown_outputs = 2"


@pytest.mark.parametrize("log", [
    "reset_tb: checking 216 blocks in reset\n",
    "UNKNOWN in reset: block 3, done = x\nreset_tb: summary blocks = 216 unknown_outputs = 0\n",
    "reset_tb: summary blocks = 216 unknown_outputs = -1\n",
    "reset_tb: summary blocks = 0 unknown_outputs = 0\n",
])
def test_reset_unreadable_runs_fail(tools, tmp_path, log):
    code, out = run_script("logic_reset.py", tools, log, tmp_path)
    assert code != 0
    assert out == ""
