"""Known answers of the full-scale bench on an RLC stand-in."""
import math
import re
import subprocess
import sys
import tempfile
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "scripts"))

from benchmeasure import run_ngspice, stand_in  # noqa: E402
from selftest_bench import BenchError, parse_figures  # noqa: E402

AMPLITUDE = 0.5 / math.sqrt(2)


def bench_body():
    """Return the deck's replicas and measurement, without its title, includes and source."""
    lines = (ROOT / "benches" / "fullscale.sp").read_text().splitlines()[1:]
    keep = [line for line in lines if not line.startswith(".include") and not line.startswith("VIN ")]
    return "\n".join(keep) + "\n"


def run_bench(case="fullscale_standin", post=False, **params):
    """Run the deck on a stand-in, and the THD script after it if asked; return (figures, ok, log)."""
    body = bench_body().replace(".end\n", "")
    deck = stand_in(case, params) + "\n" + body + ".end\n"
    with tempfile.TemporaryDirectory() as folder:
        log, failed = run_ngspice(folder, deck)
        if post and not failed:
            script = subprocess.run([sys.executable, str(ROOT / "scripts" / "thd.py"), "--data", "fullscale_out.txt",
                                     "--fundamental-file", "fullscale_f0.txt", "--prefix", "fullscale_"],
                                    cwd=folder, env={"SIGNOFF_DIR": folder, "PATH": "/usr/bin:/bin"},
                                    capture_output=True, text=True, timeout=120)
            log += script.stdout + script.stderr
            failed = failed or script.returncode != 0
    try:
        figures = parse_figures(log)
    except BenchError:
        figures, failed = {}, True
    return figures, not failed, log


def figures_of(**params):
    figures, ok, log = run_bench(**params)
    print(f"fullscale on the stand-in {params}: {figures}")
    assert ok, log[-2000:]
    return figures


def test_linear_filter_reads_no_error():
    print("checking the RLC stand-in without distortion")
    fig = figures_of()
    assert fig["fullscale_f0_khz"] == pytest.approx(200.0, rel=2e-3)
    assert fig["fullscale_ac_gain_db"] == pytest.approx(-3.0103, abs=0.01)
    assert abs(fig["fullscale_gain_error_db"]) < 0.01
    assert abs(fig["fullscale_mean_error_mv"]) < 0.1


@pytest.mark.parametrize("k3", [-1.0, 1.0])
def test_cubic_term_moves_the_transient_gain_only(k3):
    expected = 20 * math.log10(1 + 0.75 * k3 * AMPLITUDE ** 2)
    print(f"checking a cubic term {k3} against {expected:.3f} dB")
    fig = figures_of(k3=k3)
    assert fig["fullscale_ac_gain_db"] == pytest.approx(-3.0103, abs=0.01)
    assert fig["fullscale_gain_error_db"] == pytest.approx(expected, abs=0.02)


@pytest.mark.parametrize("offs", [-0.012, 0.007])
def test_mean_error_known_answer(offs):
    print(f"checking an offset of {offs * 1000:g} mV")
    fig = figures_of(offs=offs)
    assert fig["fullscale_mean_error_mv"] == pytest.approx(offs * 1000, abs=0.1)


def test_headroom_known_answer():
    print("checking the headroom of each group against its VDSAT")
    fig = figures_of()
    expected = {"n1_nmos": 250.0, "n1_pmos": 200.0, "n3_nmos": 250.0, "n3_pmos": 200.0,
                "out_nmos": 1000 * (0.9 - AMPLITUDE - 0.25 - 0.05),
                "out_pmos": 1000 * (1.55 - 0.9 - AMPLITUDE - 0.05)}
    for group, value in expected.items():
        assert fig[f"fullscale_head_{group}_mv"] == pytest.approx(value, abs=1.0)
    assert fig["fullscale_headroom_mv"] == pytest.approx(200.0, abs=1.0)


@pytest.mark.parametrize("nlow, plow, expected", [(0.6, 1.5, -50.0), (0.3, 1.2, -100.0)])
def test_headroom_worst_in_both_orders(nlow, plow, expected):
    print(f"checking the least headroom with the n3 drains at {nlow} V and {plow} V")
    fig = figures_of(nlow=nlow, plow=plow)
    assert fig["fullscale_headroom_mv"] == pytest.approx(expected, abs=1.0)


def test_thd_of_cubic_term():
    ratio = (0.25 * AMPLITUDE ** 2) / (1 + 0.75 * AMPLITUDE ** 2)
    expected = 20 * math.log10(ratio)
    print(f"checking the THD of a cubic term against {expected:.2f} dBc")
    figures, ok, log = run_bench(post=True, k3=1.0)
    assert ok, log[-2000:]
    assert figures["fullscale_thd_dbc"] == pytest.approx(expected, abs=0.3)
    assert figures["fullscale_h3_dbc"] == pytest.approx(expected, abs=0.3)


def test_missing_mirror_drain_fails():
    print("checking a stand-in without the n3 NMOS drain")
    circuit = (CASES / "fullscale_standin.cir").read_text()
    assert "VBDN3 BDN3" in circuit
    figures, ok, _ = run_bench(case="fullscale_no_drain")
    print(f"without the drain: ok={ok} {figures}")
    assert not ok or "fullscale_headroom_mv" not in figures
