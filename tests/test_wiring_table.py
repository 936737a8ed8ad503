"""Known answers of the wiring table."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "wiring_table.py"
CASES = ROOT / "tests" / "cases"


def run_table(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *args],
                            capture_output=True, text=True, check=False)
    print(result.stdout, result.stderr, sep="\n")
    return result


def rows(text):
    table = {}
    for line in text.splitlines()[1:]:
        words = line.split()
        table[words[0]] = [float(word) for word in words[1:] if word != "over"]
    return table


def test_known_answer():
    result = run_table(str(CASES / "wiring_small.spice"))
    assert result.returncode == 0
    table = rows(result.stdout)

    # Sum both orders of a pair and leave out capacitors that are not wiring
    assert table["X"] == pytest.approx([18.5, 15.0, 3.5])
    assert table["gp"] == pytest.approx([3.0, 0.0, 3.0])
    assert table["gn"] == pytest.approx([4.5, 4.0, 0.5])
    assert table["X-gp"] == pytest.approx([3.0])
    assert table["X-gn"] == pytest.approx([0.5])
    assert table["all"] == pytest.approx([22.5])


def test_limit_flags_nets():
    result = run_table(str(CASES / "wiring_small.spice"), "--limit", "10")
    assert result.returncode == 0
    flagged = [line.split()[0] for line in result.stdout.splitlines() if line.endswith(" over")]
    assert flagged == ["X"]


def test_missing_netlist_fails(tmp_path):
    result = run_table(str(tmp_path / "conveyor_b.spice"))
    assert result.returncode != 0
    assert "No such file" in result.stderr


def test_garbled_value_fails():
    result = run_table(str(CASES / "wiring_garbled.spice"))
    assert result.returncode != 0
    assert "not a capacitance" in result.stderr


def test_netlist_without_wiring_fails(tmp_path):
    netlist = tmp_path / "conveyor_b.spice"
    netlist.write_text(".subckt conveyor_b VSS X\n.ends conveyor_b\n", encoding="ascii")
    result = run_table(str(netlist))
    assert result.returncode != 0
    assert "no wiring capacitors" in result.stderr
