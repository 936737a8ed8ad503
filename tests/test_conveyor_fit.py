"""Known answers of the conveyor model fit."""

import math
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "scripts"))

import conveyor_fit as fit  # noqa: E402
import model_bench  # noqa: E402
from selftest_bench import BenchError  # noqa: E402

CASES = ROOT / "tests" / "cases"


def synthetic_z(ix, gain, source_error, sink_error, rest, cubic=0.0, offset=0.0):
    source, sink = fit.split_halves(ix, rest)
    return gain * ((1 + source_error) * source - (1 + sink_error) * sink + cubic * ix ** 3) + offset


# Read the sweep files
def test_read_sweep_columns():
    sweep = fit.read_sweep(CASES / "model_sweep_small.txt")
    assert list(sweep) == ["i-sweep", "v(x)", "i(vl)", "i(vz)"]
    assert sweep["i(vz)"][0] == pytest.approx(3.8045285703e-05)
    assert sweep["i-sweep"][-1] == pytest.approx(2e-05)


def test_read_sweep_garbled_fails():
    with pytest.raises(fit.FitError, match="not numeric"):
        fit.read_sweep(CASES / "model_sweep_garbled.txt")


def test_read_sweep_missing_file_fails(tmp_path):
    with pytest.raises(fit.FitError, match="no sweep file"):
        fit.read_sweep(tmp_path / "a_ix_n1")


def test_missing_column_fails():
    sweep = fit.read_sweep(CASES / "model_sweep_small.txt")
    with pytest.raises(fit.FitError, match="no column"):
        fit.column(sweep, "i(vzb)")


# Split the Z current into its halves
@pytest.mark.parametrize("gain", [-2.0, 0.5])
def test_halves_known_answer(gain):
    ix = np.linspace(-20e-6, 20e-6, 9)
    iz = synthetic_z(ix, gain, 0.03, -0.02, 2.5e-6, cubic=-1.2e8, offset=40e-9)
    result = fit.fit_halves(ix, iz, gain)
    assert result["ep"] == pytest.approx(0.03, abs=2e-3)
    assert result["en"] == pytest.approx(-0.02, abs=2e-3)
    assert result["k"] == pytest.approx(-1.2e8, rel=0.05)
    assert result["rest"] == pytest.approx(2.5e-6, rel=0.1)


def test_halves_catch_a_factor_of_two():
    ix = np.linspace(-20e-6, 20e-6, 9)
    iz = synthetic_z(ix, -2.0, 0.0, 0.0, 2.5e-6)
    result = fit.fit_halves(ix, iz, -1.0)
    assert result["ep"] == pytest.approx(1.0, abs=0.01)
    assert result["en"] == pytest.approx(1.0, abs=0.01)


def test_halves_with_a_swapped_sign_fail():
    ix = np.linspace(-20e-6, 20e-6, 9)
    iz = synthetic_z(ix, -2.0, 0.0, 0.0, 2.5e-6)
    with pytest.raises(fit.FitError, match="wrong sign"):
        fit.fit_halves(ix, iz, 2.0)


def test_halves_need_points():
    with pytest.raises(fit.FitError):
        fit.fit_halves([0.0, 1e-6], [0.0, 1e-6], -2.0)


# Follower figures
def test_rx_known_answer():
    ix = np.linspace(-20e-6, 20e-6, 9)
    vx = 0.9 - 12.0 * ix + 0.5 * (ix / 20e-6) ** 2 * 1e-4
    assert fit.fit_rx(ix, vx) == pytest.approx(12.0, rel=0.05)


def test_rx_with_a_swapped_sign_fails():
    ix = np.linspace(-20e-6, 20e-6, 9)
    with pytest.raises(fit.FitError, match="not positive"):
        fit.fit_rx(ix, 0.9 + 12.0 * ix)


def test_transfer_known_answer():
    vy = np.arange(0.0, 1.8001, 0.05)
    u = vy - 0.9
    vx = np.clip(0.9 + 0.001 + 0.998 * u + 0.01 * u ** 2 - 0.02 * u ** 3, 0.05, 1.70)
    ix = (vx - 0.9) / 28.1e3
    result = fit.fit_transfer(vy, vx - 11.0 * ix, ix, 11.0, 0.9)
    assert result["vos"] == pytest.approx(0.001, abs=1e-5)
    assert result["a1"] == pytest.approx(0.998, abs=1e-4)
    assert result["a2"] == pytest.approx(0.01, abs=1e-4)
    assert result["a3"] == pytest.approx(-0.02, abs=1e-4)
    assert result["vlo"] == pytest.approx(0.05, abs=1e-6)
    assert result["vhi"] == pytest.approx(1.70, abs=1e-6)


def test_transfer_with_an_inverted_gain_fails():
    vy = np.arange(0.0, 1.8001, 0.05)
    with pytest.raises(fit.FitError, match="far from 1"):
        fit.fit_transfer(vy, 1.8 - vy, np.zeros_like(vy), 10.0, 0.9)


# Phase of each path
def test_lead_and_lag_times():
    frequency = 200e3
    lead = 1e-8
    angle = math.atan(2 * math.pi * frequency * lead)
    assert fit.lead_time(-2 * math.cos(angle), -2 * math.sin(angle), -1.0, frequency) == pytest.approx(lead, rel=1e-6)
    assert fit.lead_time(0.5 * math.cos(angle), -0.5 * math.sin(angle), 1.0, frequency) == pytest.approx(-lead, rel=1e-6)


def test_lead_of_an_inverted_path_fails():
    with pytest.raises(fit.FitError, match="outside"):
        fit.lead_time(2.0, 0.01, -1.0, 200e3)


def test_in_phase_error():
    assert fit.in_phase_error(-2.02, -0.03, -2.0) == pytest.approx(0.01, rel=1e-6)
    assert fit.in_phase_error(0.495, 0.01, 0.5) == pytest.approx(-0.01, rel=1e-6)
    with pytest.raises(fit.FitError, match="off its nominal"):
        fit.in_phase_error(2.0, 0.0, -2.0)


def test_output_impedance_known_answer():
    load = 28.1e3
    impedance = complex(18.0, 280.0)
    vx = impedance / (load + impedance)
    result = fit.output_impedance(load, vx.real, vx.imag)
    assert result.real == pytest.approx(18.0, rel=1e-6)
    assert result.imag == pytest.approx(280.0, rel=1e-6)


def test_copied_capacitance_known_answer():
    frequency = 200e3
    load = 28.1e3
    load_driven = -2.0 * complex(1, -0.02)
    y_driven = load_driven * complex(1, 2 * math.pi * frequency * 0.4e-12 * load)
    assert fit.copied_capacitance(y_driven, load_driven, load, frequency) == pytest.approx(0.4e-12, rel=1e-6)
    assert fit.copied_capacitance(load_driven, y_driven, load, frequency) < 0


def test_pole_time():
    tau = 3e-8
    response = 1 / (1 + 2j * math.pi * 200e3 * tau)
    assert fit.pole_time(response.real, response.imag, 200e3) == pytest.approx(tau, rel=1e-6)
    with pytest.raises(fit.FitError, match="leads"):
        fit.pole_time(response.real, -response.imag, 200e3)


# Test pair
def test_pair_known_answer():
    dv = np.arange(-0.2, 0.2001, 0.05)
    current = 0.9e-6 * np.tanh((dv - 0.004) / 0.07) + 20e-9
    result = fit.fit_test_pair(dv, current)
    assert result["tail"] == pytest.approx(0.9e-6, rel=0.03)
    assert result["slope"] == pytest.approx(0.07, abs=0.003)
    assert result["offset"] == pytest.approx(0.004, abs=0.002)


def test_pair_that_damps_fails():
    dv = np.arange(-0.2, 0.2001, 0.05)
    with pytest.raises(fit.FitError, match="does not undamp"):
        fit.fit_test_pair(dv, -0.9e-6 * np.tanh(dv / 0.07))


# Z current against Y
def test_y_current_known_answer():
    vy = np.arange(0.4, 1.4001, 0.1)
    u = vy - 0.9
    ix = 30e-9 + 10e-9 * u
    iz = -2.0 * (ix + 40e-9 - 0.1e-6 * u - 0.2e-6 * u ** 2 + 0.05e-6 * u ** 3)
    first, second, third = fit.fit_y_current(vy, iz, ix, -2.0, 0.9)
    assert first == pytest.approx(-0.1e-6, rel=1e-6)
    assert second == pytest.approx(-0.2e-6, rel=1e-6)
    assert third == pytest.approx(0.05e-6, rel=1e-6)


def test_y_current_without_a_centre_point_fails():
    vy = np.arange(0.45, 1.4001, 0.1)
    with pytest.raises(fit.FitError, match="no point at the centre"):
        fit.fit_y_current(vy, np.zeros_like(vy), np.zeros_like(vy), -2.0, 0.9)


# Model card
def test_model_card_rejects_nan():
    assert "+ rx=11.5" in fit.model_card("conveyor_a_fit", {"rx": 11.5})
    with pytest.raises(fit.FitError, match="not finite"):
        fit.model_card("conveyor_a_fit", {"rx": float("nan")})


# Comparison of the two filters
def filter_figures(f0_one, f0_eight):
    figures = {f"f0_n{n}": 25e3 * n for n in range(1, 9)}
    figures.update({f"q_n{n}": 0.7 for n in range(1, 9)}, ratio_error_pct=0.5, q_error_pct=1.0)
    figures["f0_n1"] = f0_one
    figures["f0_n8"] = f0_eight
    return figures


@pytest.mark.parametrize("one, eight, worst", [(25.5e3, 201e3, 2.0), (25.1e3, 206e3, 3.0)])
def test_compare_takes_the_worst_n(one, eight, worst):
    result = model_bench.compare(filter_figures(25e3, 200e3), filter_figures(one, eight))
    assert result["f0_error_pct"] == pytest.approx(worst, rel=1e-6)


def test_compare_reads_a_low_model_as_an_error():
    result = model_bench.compare(filter_figures(25e3, 200e3), filter_figures(24.5e3, 200e3))
    assert result["f0_error_pct"] == pytest.approx(2.0, rel=1e-6)


def test_compare_with_a_missing_figure_fails():
    model = filter_figures(25e3, 200e3)
    del model["f0_n5"]
    with pytest.raises(BenchError, match="f0_n5"):
        model_bench.compare(filter_figures(25e3, 200e3), model)


# Cells of the model filter
def test_model_netlist_drops_conveyor_b():
    text = ".subckt bias A B\nM1 A B 0 0 n\n.ends bias\n.subckt conveyor_b Y X\nR1 Y X 1\n.ends conveyor_b\n"
    assert "conveyor_b" not in model_bench.model_netlist(text)
    assert ".subckt bias" in model_bench.model_netlist(text)
    with pytest.raises(BenchError, match="0 conveyor_b"):
        model_bench.model_netlist(".subckt bias A B\n.ends bias\n")


def test_bench_without_its_environment_fails(tmp_path):
    env = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(ROOT / "scripts" / "model_bench.py")], cwd=ROOT, env=env,
                            capture_output=True, text=True, check=False)
    assert result.returncode != 0
    assert "SIGNOFF_HEADER is not set" in result.stderr
