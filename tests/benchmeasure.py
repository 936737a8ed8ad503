"""Run a bench's own .control measurement on a stand-in circuit with a known answer."""
import re
import subprocess
import sys
import tempfile
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from selftest_bench import BenchError, parse_figures  # noqa: E402


def control_block(bench):
    """Return the .control to .endc section of a bench deck."""
    text = (ROOT / "benches" / f"{bench}.sp").read_text()
    start = text.index(".control")
    end = text.index(".endc", start) + len(".endc")
    return text[start:end]


def stand_in(case, params=None):
    """Return tests/cases/CASE.cir with its .param values replaced."""
    circuit = (CASES / f"{case}.cir").read_text()
    for name, value in (params or {}).items():
        circuit, count = re.subn(rf"(?m)^(\.param\b.*?\b{name}=)\S+", rf"\g<1>{value}", circuit)
        if count != 1:
            raise KeyError(f"{case} has no parameter {name}")
    return circuit


def run_ngspice(folder, deck):
    """Run a deck in one thread in FOLDER; return (log, failed)."""
    (Path(folder) / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")
    (Path(folder) / "deck.sp").write_text(deck)
    result = subprocess.run(["ngspice", "-b", "deck.sp"], cwd=folder,
                            capture_output=True, text=True, timeout=300)
    log = result.stdout + result.stderr
    failed = result.returncode != 0 or re.search(r"^\s*Error", log, re.MULTILINE) is not None
    return log, failed


def run_measure(bench, case, params=None):
    """Run the bench's measurement on tests/cases/CASE.cir; return (figures, ok, log)."""
    deck = stand_in(case, params) + "\n" + control_block(bench) + "\n.end\n"
    with tempfile.TemporaryDirectory() as folder:
        log, failed = run_ngspice(folder, deck)
    try:
        figures = parse_figures(log)
    except BenchError:
        figures, failed = {}, True
    return figures, not failed, log
