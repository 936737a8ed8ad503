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


# Z current against the Z voltage
def z_voltage_sweeps(gain, static, relative, step=2e-6):
    vz = np.arange(0.4, 1.4001, 0.1)
    u = vz - 0.9
    pairs = []
    for current in (-step, 0.0, step):
        ix = current + 15e-9 + np.zeros_like(u)
        iz = gain * ((1 + relative[0] * u + relative[1] * u ** 2) * ix
                     + sum(value * u ** (power + 1) for power, value in enumerate(static)) + 30e-9)
        pairs.append((ix, iz))
    return vz, pairs


@pytest.mark.parametrize("gain", [0.5, -4.0])
def test_z_voltage_known_answer(gain):
    static = (-0.16e-6, -0.08e-6, -0.09e-6, -0.1e-6)
    vz, pairs = z_voltage_sweeps(gain, static, (-0.024, -0.015))
    result = fit.fit_z_voltage(vz, *pairs, gain, 0.9, 0.5)
    for value, expected in zip(result, static + (-0.024, -0.015)):
        assert value == pytest.approx(expected, rel=1e-4)


def test_z_voltage_within_its_span():
    vz, pairs = z_voltage_sweeps(-2.0, (0.02e-6, 0.0, 0.0, 0.0), (0.01, 0.0))
    result = fit.fit_z_voltage(vz, *pairs, -2.0, 0.9, 0.3)
    assert result[0] == pytest.approx(0.02e-6, rel=1e-4)
    assert result[4] == pytest.approx(0.01, rel=1e-4)


def test_z_voltage_with_a_swapped_gain_fails():
    vz, pairs = z_voltage_sweeps(0.5, (-0.16e-6, 0.0, 0.0, 0.0), (0.0, 0.0))
    with pytest.raises(fit.FitError, match="wrong sign"):
        fit.fit_z_voltage(vz, *pairs, -0.5, 0.9, 0.5)


def test_z_voltage_with_swapped_currents_fails():
    vz, (low, zero, high) = z_voltage_sweeps(0.5, (-0.16e-6, 0.0, 0.0, 0.0), (0.0, 0.0))
    with pytest.raises(fit.FitError, match="not in order"):
        fit.fit_z_voltage(vz, high, zero, low, 0.5, 0.9, 0.5)


def test_z_voltage_without_a_centre_point_fails():
    vz, pairs = z_voltage_sweeps(0.5, (-0.16e-6, 0.0, 0.0, 0.0), (0.0, 0.0))
    with pytest.raises(fit.FitError, match="no point at the centre"):
        fit.fit_z_voltage(vz + 0.05, *pairs, 0.5, 0.9, 0.5)


def test_z_voltage_with_a_short_sweep_fails():
    vz, pairs = z_voltage_sweeps(0.5, (-0.16e-6, 0.0, 0.0, 0.0), (0.0, 0.0))
    short = [(ix[:7], iz[:7]) for ix, iz in pairs]
    with pytest.raises(fit.FitError, match="differ in length"):
        fit.fit_z_voltage(vz, *short, 0.5, 0.9, 0.5)


def write_z_voltage_sweeps(folder, vz, pairs, step):
    for name, (ix, iz), current in zip(("m", "0", "p"), pairs, (-step, 0.0, step)):
        lines = [" v-sweep i(vz) i(vl)"]
        lines += [f" {v:.10e} {z:.10e} {x - current:.10e}" for v, z, x in zip(vz, iz, ix)]
        (folder / f"a_zv_{name}").write_text("\n".join(lines) + "\n")


def test_bench_reads_the_z_voltage_sweeps(tmp_path):
    print("fitting the Z voltage sweeps of conveyor A from their files")
    vz, pairs = z_voltage_sweeps(-2.0 * 1.01, (0.02e-6, 0.0, 0.03e-6, 0.0), (-0.004, 0.0))
    write_z_voltage_sweeps(tmp_path, vz, pairs, 2e-6)
    figures = {"a_zv_ix": 2e-6, "vdd": 1.8}
    result = model_bench.z_voltage(tmp_path, "a", figures, "i(vz)", -2.0, 0.01, 0.3)
    assert result[0] == pytest.approx(0.02e-6 * 1.01, rel=1e-4)
    assert result[2] == pytest.approx(0.03e-6 * 1.01, rel=1e-4)
    assert result[4] == pytest.approx(-0.004, rel=1e-4)


def test_bench_without_a_z_voltage_sweep_fails(tmp_path):
    vz, pairs = z_voltage_sweeps(-2.0, (0.02e-6, 0.0, 0.0, 0.0), (0.0, 0.0))
    write_z_voltage_sweeps(tmp_path, vz, pairs, 2e-6)
    (tmp_path / "a_zv_p").unlink()
    with pytest.raises(fit.FitError, match="no sweep file"):
        model_bench.z_voltage(tmp_path, "a", {"a_zv_ix": 2e-6, "vdd": 1.8}, "i(vz)", -2.0, 0.0, 0.3)


def write_x_sweep(path, ix, iz):
    lines = [" i-sweep v(x) i(vl) i(vzb)"] + [f" {x:.10e} 0.9 0.0 {z:.10e}" for x, z in zip(ix, iz)]
    path.write_text("\n".join(lines) + "\n")


def test_bench_takes_the_split_from_the_narrow_sweep(tmp_path):
    print("refitting the halves at n = 8 from the narrow sweep")
    narrow = np.arange(-4e-6, 4.0001e-6, 0.5e-6)
    wide = np.linspace(-20e-6, 20e-6, 9)
    write_x_sweep(tmp_path / "b_fine_n8", narrow, synthetic_z(narrow, -4.0, -0.028, 0.002, 2.4e-6, cubic=-8e8))
    write_x_sweep(tmp_path / "b_ix_n8", wide, synthetic_z(wide, -4.0, -0.028, 0.002, 2.4e-6, cubic=-8e8))
    wide_fit = {"ep": 0.096, "en": -0.122, "k": -7.7e8, "offset": 0.0, "rest": 2.4e-6, "residual": 0.0}
    halves = model_bench.small_signal_halves(tmp_path, "b", "i(vzb)", -4.0, 2.4e-6, wide_fit, -0.013)
    assert halves["ep"] - halves["en"] == pytest.approx(-0.030, abs=1e-3)
    assert (halves["ep"] + halves["en"]) / 2 == pytest.approx(-0.013, abs=1e-9)
    assert halves["k"] == pytest.approx(-8e8, rel=0.05)


def test_bench_keeps_the_wide_split_where_the_narrow_fit_has_no_valid_half(tmp_path):
    narrow = np.arange(-4e-6, 4.0001e-6, 0.5e-6)
    write_x_sweep(tmp_path / "b_fine_n8", narrow, synthetic_z(narrow, -4.0, 1.0, -1.0, 2.4e-6))
    wide_fit = {"ep": 0.096, "en": -0.122, "k": -7.7e8, "offset": 0.0, "rest": 2.4e-6, "residual": 0.0}
    halves = model_bench.small_signal_halves(tmp_path, "b", "i(vzb)", -4.0, 2.4e-6, wide_fit, -0.013)
    assert halves is wide_fit


def test_bench_without_the_narrow_sweep_fails(tmp_path):
    wide_fit = {"ep": 0.096, "en": -0.122, "k": -7.7e8, "offset": 0.0, "rest": 2.4e-6, "residual": 0.0}
    with pytest.raises(fit.FitError, match="no sweep file"):
        model_bench.small_signal_halves(tmp_path, "b", "i(vzb)", -4.0, 2.4e-6, wide_fit, -0.013)


# Split of the halves near the crossover, and the compression with the split held
@pytest.mark.parametrize("source_error, sink_error", [(0.012, -0.011), (-0.011, 0.012)])
def test_split_known_answer(source_error, sink_error):
    ix = np.arange(-4e-6, 4.0001e-6, 0.5e-6)
    iz = synthetic_z(ix, -4.0, source_error, sink_error, 2.4e-6, cubic=-5e8, offset=-0.3e-6)
    split = fit.split_halves_gain(ix, iz, -4.0, 2.4e-6)
    assert split == pytest.approx(source_error - sink_error, abs=1e-3)


@pytest.mark.parametrize("cubic", [-2e8, 1e8])
def test_compression_known_answer(cubic):
    ix = np.linspace(-20e-6, 20e-6, 9)
    iz = synthetic_z(ix, 0.5, 0.01, -0.012, 2.4e-6, cubic=cubic, offset=40e-9)
    assert fit.fit_compression(ix, iz, 0.5, 2.4e-6, 0.01, -0.012) == pytest.approx(cubic, rel=1e-6)


def test_compression_needs_points():
    with pytest.raises(fit.FitError, match="five or more"):
        fit.fit_compression(np.zeros(3), np.zeros(3), 0.5, 2.4e-6, 0.0, 0.0)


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


# Compliance edges at the full-scale X current
def logistic_sweep(edge, width, side, current, points=71, span=0.7, centre=0.9):
    vz = centre + np.linspace(-span, span, points)
    u = (vz - centre) * side
    return vz, current / (1 + np.exp((u - edge) / width))


@pytest.mark.parametrize("order", [1, -1])
def test_compliance_known_edges(order):
    print("fitting an edge of 0.32 V above and 0.41 V below the centre")
    vz, sourcing = logistic_sweep(0.32, 0.03, 1, 40e-6)
    _, sinking = logistic_sweep(0.41, 0.05, -1, -40e-6)
    hi, lo, width = fit.fit_compliance(vz, [sourcing, sinking][::order], 0.9)
    assert hi == pytest.approx(0.32, abs=0.005)
    assert lo == pytest.approx(-0.41, abs=0.005)
    assert width == pytest.approx(0.03, rel=0.15)


def test_compliance_edge_past_half_read_from_ten_percent():
    print("fitting an edge beyond the sweep from its 10 % point")
    vz, sourcing = logistic_sweep(0.75, 0.04, 1, 40e-6)
    _, sinking = logistic_sweep(2.0, 0.04, -1, -40e-6)
    hi, lo, _ = fit.fit_compliance(vz, [sourcing, sinking], 0.9)
    assert hi == pytest.approx(0.75, abs=0.01)
    assert lo == -10.0


def test_compliance_without_edges_keeps_the_defaults():
    vz = 0.9 + np.linspace(-0.7, 0.7, 71)
    flat = np.full_like(vz, 20e-6)
    assert fit.fit_compliance(vz, [flat, -flat], 0.9) == (10.0, -10.0, 0.02)


def test_compliance_without_the_centre_fails():
    vz = 0.9 + np.linspace(-0.7, 0.7, 70)
    flat = np.full_like(vz, 20e-6)
    with pytest.raises(fit.FitError, match="centre"):
        fit.fit_compliance(vz, [flat, flat], 0.9)


def test_compliance_of_unequal_sweeps_fails():
    vz, sourcing = logistic_sweep(0.32, 0.03, 1, 40e-6)
    with pytest.raises(fit.FitError, match="length"):
        fit.fit_compliance(vz, [sourcing, sourcing[:-1]], 0.9)


def write_compliance_sweeps(folder, vz, sweeps):
    for name, iz in zip(("p", "m"), sweeps):
        lines = [" v-sweep i(vz) i(vl)"] + [f" {v:.10e} {z:.10e} 0.0" for v, z in zip(vz, iz)]
        (folder / f"a_zw_{name}").write_text("\n".join(lines) + "\n")


def test_bench_reads_the_compliance_sweeps(tmp_path):
    print("fitting the compliance sweeps of conveyor A from their files")
    vz, sourcing = logistic_sweep(0.30, 0.03, 1, 40e-6)
    _, sinking = logistic_sweep(0.45, 0.03, -1, -40e-6)
    write_compliance_sweeps(tmp_path, vz, [sourcing, sinking])
    hi, lo, width = model_bench.compliance(tmp_path, "a", {"vdd": 1.8}, "i(vz)")
    assert (hi, lo) == (pytest.approx(0.30, abs=0.005), pytest.approx(-0.45, abs=0.005))
    assert width == pytest.approx(0.03, rel=0.15)


def test_bench_without_a_compliance_sweep_fails(tmp_path):
    vz, sourcing = logistic_sweep(0.30, 0.03, 1, 40e-6)
    write_compliance_sweeps(tmp_path, vz, [sourcing, -sourcing])
    (tmp_path / "a_zw_m").unlink()
    with pytest.raises(fit.FitError, match="no sweep file"):
        model_bench.compliance(tmp_path, "a", {"vdd": 1.8}, "i(vz)")


# Current limits of the halves at the full-scale X current
@pytest.mark.parametrize("order", [1, -1])
def test_current_limit_known_answer(order):
    print("fitting a sourcing half limited at 9.4 uA of X current and a free sinking half")
    largest = 9.4e-6
    sourcing = 2.0 * fit.limited(20e-6, largest)
    hi, lo = fit.fit_current_limits([sourcing, -0.99 * 40e-6][::order], 20e-6, -2.0)
    assert hi == pytest.approx(largest, rel=1e-6)
    assert lo == 1.0


def test_current_limit_of_the_sinking_half():
    largest = 8e-6
    sinking = -0.5 * fit.limited(9e-6, largest)
    hi, lo = fit.fit_current_limits([0.5 * 9e-6, sinking], 9e-6, 0.5)
    assert hi == 1.0
    assert lo == pytest.approx(largest, rel=1e-6)


def test_current_limit_above_the_step_is_not_read():
    print("checking that a limit well above the full-scale current is left out")
    hi, lo = fit.fit_current_limits([0.5 * fit.limited(9e-6, 25e-6), -0.5 * 9e-6], 9e-6, 0.5)
    assert (hi, lo) == (1.0, 1.0)


def test_current_limit_needs_both_signs():
    with pytest.raises(fit.FitError, match="both signs"):
        fit.fit_current_limits([30e-6, 35e-6], 20e-6, -2.0)


def test_current_limit_of_a_dead_output_fails():
    with pytest.raises(fit.FitError, match="zero"):
        fit.fit_current_limits([0.0, -35e-6], 20e-6, -2.0)


def test_halves_with_limits_known_answer():
    print("fitting the halves of a sweep whose sourcing half is limited")
    ix = np.linspace(-20e-6, 20e-6, 9)
    rest = 2.4e-6
    limits = (9.4e-6, 1.0)
    source, sink = fit.split_halves(ix, rest, limits)
    iz = -2.0 * (1.02 * (source - rest) - 0.99 * (sink - rest))
    result = fit.fit_halves(ix, iz, -2.0, rest, limits)
    assert result["ep"] == pytest.approx(0.02, abs=1e-6)
    assert result["en"] == pytest.approx(-0.01, abs=1e-6)
    assert abs(result["k"]) < 1e-3


def test_bench_reads_the_current_limits(tmp_path):
    print("fitting the current limits of conveyor A from its full-scale sweeps")
    vz = 0.9 + np.linspace(-0.7, 0.7, 71)
    sourcing = np.full_like(vz, 2.0 * fit.limited(20e-6, 9.4e-6))
    sinking = np.full_like(vz, -0.995 * 40e-6)
    write_compliance_sweeps(tmp_path, vz, [sinking, sourcing])
    hi, lo = model_bench.current_limits(tmp_path, "a", {"a_zw_ix": 20e-6, "vdd": 1.8}, "i(vz)", -2.0)
    assert hi == pytest.approx(9.4e-6, rel=1e-6)
    assert lo == 1.0
    assert model_bench.ordered((hi, lo), -2.0) == (lo, hi)
    assert model_bench.ordered((hi, lo), 0.5) == (hi, lo)


def test_bench_current_limits_without_the_centre_fail(tmp_path):
    vz = 0.95 + np.linspace(-0.7, 0.7, 71)
    flat = np.full_like(vz, 40e-6)
    write_compliance_sweeps(tmp_path, vz, [-flat, flat])
    with pytest.raises(fit.FitError, match="centre"):
        model_bench.current_limits(tmp_path, "a", {"a_zw_ix": 20e-6, "vdd": 1.8}, "i(vz)", -2.0)


# Halves held equal where the shared rest current gives no valid split
def write_code_sweeps(folder, prefix, column_name, ix, iz_of):
    for n in model_bench.CODES:
        lines = [f" i-sweep v(x) i(vl) {column_name}"] + [f" {x:.10e} 0.9 0.0 {z:.10e}" for x, z in zip(ix, iz_of(n))]
        (folder / f"{prefix}_n{n}").write_text("\n".join(lines) + "\n")


def test_bench_holds_the_halves_equal_without_a_valid_split(tmp_path):
    print("fitting the halves of every code with a rest current far from the sweep's own")
    wide = np.linspace(-20e-6, 20e-6, 9)
    gain_of = lambda n: -8 * n / 16  # noqa: E731
    write_code_sweeps(tmp_path, "b_ix", "i(vzb)", wide,
                      lambda n: synthetic_z(wide, gain_of(n), 1.0, -1.5, 2.4e-6))
    errors = {n: -0.013 * (1 + n / 8) for n in model_bench.CODES}
    halves = model_bench.fit_halves_by_code(tmp_path, "b_ix", "i(vzb)", gain_of, 2.4e-6, errors)
    for n in model_bench.CODES:
        assert halves[n]["ep"] == pytest.approx(errors[n], abs=1e-12)
        assert halves[n]["en"] == pytest.approx(errors[n], abs=1e-12)
        assert halves[n]["residual"] > 0


def test_bench_keeps_a_valid_split_of_every_code(tmp_path):
    wide = np.linspace(-20e-6, 20e-6, 9)
    gain_of = lambda n: -8 * n / 16  # noqa: E731
    write_code_sweeps(tmp_path, "b_ix", "i(vzb)", wide,
                      lambda n: synthetic_z(wide, gain_of(n), 0.03, -0.01, 2.4e-6))
    errors = {n: 0.0 for n in model_bench.CODES}
    halves = model_bench.fit_halves_by_code(tmp_path, "b_ix", "i(vzb)", gain_of, 2.4e-6, errors)
    for n in model_bench.CODES:
        assert halves[n]["ep"] - halves[n]["en"] == pytest.approx(0.04, abs=1e-6)
        assert halves[n]["ep"] == pytest.approx(0.02, abs=1e-6)


def test_bench_without_ac_errors_fails_on_an_invalid_split(tmp_path):
    wide = np.linspace(-20e-6, 20e-6, 9)
    gain_of = lambda n: -8 * n / 16  # noqa: E731
    write_code_sweeps(tmp_path, "b_ix", "i(vzb)", wide,
                      lambda n: synthetic_z(wide, gain_of(n), 1.0, -1.5, 2.4e-6))
    with pytest.raises(fit.HalfSignError):
        model_bench.fit_halves_by_code(tmp_path, "b_ix", "i(vzb)", gain_of, 2.4e-6)
