"""Known answers for the self-test command bench, with ngspice replaced by a stand-in."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
SCRIPT = ROOT / "scripts" / "selftest_bench.py"

FAKE_NGSPICE = """#!/usr/bin/env python3
import os, sys
deck = sys.argv[-1].removesuffix(".sp")
sys.stdout.write(os.environ.get("FAKE_" + deck.upper(), ""))
sys.exit(int(os.environ.get("FAKE_EXIT", "0")))
"""


@pytest.fixture
def bench(tmp_path):
    root = tmp_path / "root"
    (root / "benches").mkdir(parents=True)
    (root / "build").mkdir()
    for deck in ("selftest_ac.sp", "selftest_run.sp"):
        shutil.copy(ROOT / "benches" / deck, root / "benches" / deck)
    (root / "build" / "control.vvp").write_text("compiled logic stand-in\n")
    run_folder = tmp_path / "run"
    run_folder.mkdir()
    header = run_folder / "header.spice"
    header.write_text("* tt\n.param vdd=1.8\n.param vddd=1.8\n.param test_in_offset=0.05\n")
    netlist = run_folder / "cells.spice"
    netlist.write_text("* cells\n")
    fake = tmp_path / "ngspice"
    fake.write_text(FAKE_NGSPICE)
    fake.chmod(0o755)
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist),
               SIGNOFF_DIR=str(run_folder), NGSPICE=str(fake))
    return root, run_folder, env


def run_bench(bench, ac_output, run_output, exit_code=0):
    root, run_folder, env = bench
    env = dict(env, FAKE_SELFTEST_AC=ac_output, FAKE_SELFTEST_RUN=run_output, FAKE_EXIT=str(exit_code))
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=root, env=env,
                            capture_output=True, text=True, timeout=60)
    print(result.stdout, result.stderr)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, run_folder


def test_known_code_and_f0(bench):
    code, fig, _ = run_bench(bench, "f0_ac_hz = 205000\n", "bp_peak_mv_1 = 180\ncode = 320\n")
    assert code == 0
    assert fig["f_osc_hz"] == pytest.approx(200e3, rel=1e-6)
    assert fig["freq_error_pct"] == pytest.approx(100 * (1 - 200 / 205), abs=1e-3)
    assert fig["bp_peak_mv_1"] == 180


def test_doubled_code_halves_frequency(bench):
    code, fig, _ = run_bench(bench, "f0_ac_hz = 100000\n", "code = 640\n")
    assert code == 0
    assert fig["f_osc_hz"] == pytest.approx(100e3, rel=1e-6)
    assert fig["freq_error_pct"] == pytest.approx(0.0, abs=1e-6)


def test_fast_and_slow_errors_read_alike(bench):
    _, slow, _ = run_bench(bench, "f0_ac_hz = 200000\n", "code = 336.84\n")
    _, fast, _ = run_bench(bench, "f0_ac_hz = 200000\n", "code = 304.76\n")
    assert slow["freq_error_pct"] == pytest.approx(5.0, abs=0.01)
    assert fast["freq_error_pct"] == pytest.approx(5.0, abs=0.01)


def test_corner_parameters_come_last(bench):
    code, _, run_folder = run_bench(bench, "f0_ac_hz = 205000\n", "code = 320\n")
    assert code == 0
    deck = (run_folder / "selftest_run.sp").read_text().splitlines()
    assert deck[-2:] == [".param test_in_offset=0.05", ".end"] or deck[-1] == ".end"
    offsets = [line for line in deck if "test_in_offset=" in line]
    assert offsets[-1].strip() == ".param test_in_offset=0.05"
    assert "./control.vvp" in "\n".join(deck)


@pytest.mark.parametrize("ac_output, run_output, exit_code", [
    ("", "code = 320\n", 0),
    ("f0_ac_hz = 205000\n", "", 0),
    ("f0_ac_hz = 205000\n", "code = 4095\n", 0),
    ("f0_ac_hz = 205000\nError: no such vector\n", "code = 320\n", 0),
    ("f0_ac_hz = 205000\n", "Warning: mismatched XSPICE/co-simulator input counts: 11/0.\ncode = 320\n", 0),
    ("f0_ac_hz = 205000\n", "selftest_error: DONE never rose\n", 0),
    ("f0_ac_hz = garbled\n", "code = 320\n", 0),
    ("f0_ac_hz = 205000\n", "code = 320\n", 1),
])
def test_missing_or_garbled_output_fails(bench, ac_output, run_output, exit_code):
    code, fig, _ = run_bench(bench, ac_output, run_output, exit_code)
    assert code != 0
    assert "freq_error_pct" not in fig


def test_run_stops_after_the_count(bench):
    # 2 us to EN, 1.25 us to the release, then 4 + 8 + 2 periods of 200 kHz
    code, _, run_folder = run_bench(bench, "f0_ac_hz = 200000\n", "code = 320\n")
    assert code == 0
    lines = [line for line in (run_folder / "selftest_run.sp").read_text().splitlines()
             if line.startswith("tran ")]
    assert lines == ["tran 10n 7.325e-05"]


def test_slower_filter_runs_longer(bench):
    _, _, run_folder = run_bench(bench, "f0_ac_hz = 100000\n", "code = 640\n")
    lines = [line for line in (run_folder / "selftest_run.sp").read_text().splitlines()
             if line.startswith("tran ")]
    assert lines == ["tran 10n 0.00014325"]


def test_run_deck_without_its_tran_line_fails(bench):
    root, _, _ = bench
    deck = root / "benches" / "selftest_run.sp"
    deck.write_text(deck.read_text().replace("tran 10n 100u", "tran 10n 90u"))
    code, fig, _ = run_bench(bench, "f0_ac_hz = 205000\n", "code = 320\n")
    assert code != 0
    assert "freq_error_pct" not in fig


def test_missing_logic_fails(bench):
    root, _, _ = bench
    (root / "build" / "control.vvp").unlink()
    code, fig, _ = run_bench(bench, "f0_ac_hz = 205000\n", "code = 320\n")
    assert code != 0


def test_missing_run_folder_fails(bench):
    root, run_folder, env = bench
    env["SIGNOFF_DIR"] = str(run_folder / "absent")
    result = subprocess.run([sys.executable, str(SCRIPT)], cwd=root, env=env,
                            capture_output=True, text=True, timeout=60)
    print(result.stderr)
    assert result.returncode != 0 and "names no folder" in result.stderr
