"""Known answers of the THD measurement."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

SCRIPT = Path(__file__).resolve().parents[1] / "scripts" / "thd.py"
TONE = 20e3


def write_wrdata(folder, time, value):
    # Write two column pairs as wrdata does for two vectors
    with open(folder / "thd_out.txt", "w", encoding="ascii") as handle:
        for point, level in zip(time, value):
            handle.write(f" {point:.10e}  {level:.10e}  {point:.10e}  {0.9:.10e} \n")


def simulator_grid(periods, points_per_period=300, seed=1):
    # Jitter the steps and repeat a point, like a transient with breakpoints
    rng = np.random.default_rng(seed)
    steps = (1 + 0.5 * rng.uniform(-1, 1, int(periods * points_per_period))) / (TONE * points_per_period)
    time = np.concatenate(([0.0], np.cumsum(steps)))
    time = time[time <= periods / TONE]
    return np.insert(time, len(time) // 2, time[len(time) // 2])


def tone(time, harmonics):
    phase = 2 * math.pi * TONE * time
    value = 0.9 + 0.5 * np.sin(phase + 0.3)
    for order, ratio in harmonics.items():
        value += 0.5 * ratio * np.sin(order * phase + 0.7 * order)
    return value


def run_thd(folder, *args):
    env = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(SCRIPT), *args], env=env,
                            capture_output=True, text=True, check=False)
    print(result.stdout.strip(), result.stderr.strip(), sep="\n")
    return result


def figures(folder, *args):
    result = run_thd(folder, *args)
    assert result.returncode == 0
    match = re.fullmatch(r"thd_dbc = (\S+)\nh2_dbc = (\S+)\nh3_dbc = (\S+)", result.stdout.strip())
    assert match, result.stdout
    return tuple(float(value) for value in match.groups())


def measured(folder, *args):
    return figures(folder, *args)[0]


def expected_dbc(harmonics):
    return 10 * math.log10(sum(ratio ** 2 for ratio in harmonics.values()))


@pytest.mark.parametrize("second, third", [(0.01, 0.002), (0.002, 0.01)])
def test_second_and_third_harmonics(tmp_path, second, third):
    print(f"checking H2 {second} and H3 {third} of the fundamental")
    time = simulator_grid(5.3)
    write_wrdata(tmp_path, time, tone(time, {2: second, 3: third}))
    total, h2, h3 = figures(tmp_path)
    assert h2 == pytest.approx(20 * math.log10(second), abs=0.1)
    assert h3 == pytest.approx(20 * math.log10(third), abs=0.1)
    assert total == pytest.approx(expected_dbc({2: second, 3: third}), abs=0.1)


def test_pure_sine(tmp_path):
    print("checking a pure sine")
    time = simulator_grid(5.3)
    write_wrdata(tmp_path, time, tone(time, {}))
    assert measured(tmp_path) < -100


@pytest.mark.parametrize("harmonics, tolerance", [
    ({2: 0.01}, 0.1),
    ({3: 0.001}, 0.2),
    ({2: 0.02, 3: 0.005}, 0.1),
    ({2: 0.005, 3: 0.02}, 0.1),
    ({4: 0.003, 9: 0.01}, 0.1),
])
def test_known_harmonics(tmp_path, harmonics, tolerance):
    target = expected_dbc(harmonics)
    print(f"checking harmonics {harmonics} against {target:.3f} dBc")
    time = simulator_grid(6.7)
    write_wrdata(tmp_path, time, tone(time, harmonics))
    assert abs(measured(tmp_path) - target) < tolerance


def test_harmonic_outside_range_ignored(tmp_path):
    print("checking that the 10th harmonic is left out")
    time = simulator_grid(4.0, points_per_period=600)
    write_wrdata(tmp_path, time, tone(time, {2: 0.01, 10: 0.05}))
    assert abs(measured(tmp_path) - (-40.0)) < 0.1


def test_fundamental_argument(tmp_path):
    print("checking the fundamental argument at 25 kHz")
    time = simulator_grid(5.0) * TONE / 25e3
    phase = 2 * math.pi * 25e3 * time
    write_wrdata(tmp_path, time, np.sin(phase) + 0.01 * np.sin(2 * phase))
    assert abs(measured(tmp_path, "--fundamental", "25e3") - (-40.0)) < 0.1


def test_missing_file(tmp_path):
    print("checking a missing file")
    result = run_thd(tmp_path)
    assert result.returncode != 0
    assert "no data file" in result.stderr


def test_empty_file(tmp_path):
    print("checking an empty file")
    (tmp_path / "thd_out.txt").write_text("")
    result = run_thd(tmp_path)
    assert result.returncode != 0
    assert "no data" in result.stderr


def test_garbled_file(tmp_path):
    print("checking a garbled file")
    time = simulator_grid(3.0)
    write_wrdata(tmp_path, time, tone(time, {}))
    with open(tmp_path / "thd_out.txt", "a", encoding="ascii") as handle:
        handle.write(" 1.5e-04 nan?x\n")
    result = run_thd(tmp_path)
    assert result.returncode != 0
    assert "not numeric" in result.stderr


def test_short_record(tmp_path):
    print("checking a record of 1.8 periods")
    time = simulator_grid(1.8)
    write_wrdata(tmp_path, time, tone(time, {2: 0.01}))
    result = run_thd(tmp_path)
    assert result.returncode != 0
    assert "at least 2" in result.stderr


def test_no_fundamental(tmp_path):
    print("checking a flat record")
    time = simulator_grid(3.0)
    write_wrdata(tmp_path, time, np.full_like(time, 0.9))
    result = run_thd(tmp_path)
    assert result.returncode != 0
    assert "no signal" in result.stderr


def write_single_column_pair(path, time, value):
    # Write one column pair, as the full-scale deck's wrdata of OUT alone
    with open(path, "w", encoding="ascii") as handle:
        for point, level in zip(time, value):
            handle.write(f" {point:.10e}  {level:.10e} \n")


def full_scale_record(folder, frequency, harmonics):
    time = simulator_grid(4.0) * TONE / frequency
    phase = 2 * math.pi * frequency * time
    value = 0.9 + 0.35 * np.sin(phase)
    for order, ratio in harmonics.items():
        value += 0.35 * ratio * np.sin(order * phase + 0.4 * order)
    write_single_column_pair(folder / "fullscale_out.txt", time, value)


FULL_SCALE_ARGS = ("--data", "fullscale_out.txt", "--fundamental-file", "fullscale_f0.txt", "--prefix", "fullscale_")


@pytest.mark.parametrize("second, third", [(0.03, 0.01), (0.01, 0.03)])
def test_fundamental_from_file(tmp_path, second, third):
    print(f"checking a 164.3 kHz tone read from the deck's file, H2 {second} and H3 {third}")
    full_scale_record(tmp_path, 164.3e3, {2: second, 3: third})
    (tmp_path / "fullscale_f0.txt").write_text("164300\n")
    result = run_thd(tmp_path, *FULL_SCALE_ARGS)
    assert result.returncode == 0
    match = re.fullmatch(r"fullscale_thd_dbc = (\S+)\nfullscale_h2_dbc = (\S+)\nfullscale_h3_dbc = (\S+)",
                         result.stdout.strip())
    assert match, result.stdout
    total, h2, h3 = (float(value) for value in match.groups())
    assert h2 == pytest.approx(20 * math.log10(second), abs=0.1)
    assert h3 == pytest.approx(20 * math.log10(third), abs=0.1)
    assert total == pytest.approx(expected_dbc({2: second, 3: third}), abs=0.1)


def test_fundamental_file_off_by_factor_of_two(tmp_path):
    print("checking that a frequency file at half the tone reads no clean fundamental")
    full_scale_record(tmp_path, 164.3e3, {2: 0.01})
    (tmp_path / "fullscale_f0.txt").write_text("82150\n")
    result = run_thd(tmp_path, *FULL_SCALE_ARGS)
    assert result.returncode != 0 or float(result.stdout.split()[2]) > -1


def test_missing_fundamental_file(tmp_path):
    print("checking a missing frequency file")
    full_scale_record(tmp_path, 164.3e3, {2: 0.01})
    result = run_thd(tmp_path, *FULL_SCALE_ARGS)
    assert result.returncode != 0
    assert "no fundamental file" in result.stderr


@pytest.mark.parametrize("text", ["", "164300 2\n", "f0?\n"])
def test_garbled_fundamental_file(tmp_path, text):
    print(f"checking a frequency file holding {text!r}")
    full_scale_record(tmp_path, 164.3e3, {2: 0.01})
    (tmp_path / "fullscale_f0.txt").write_text(text)
    result = run_thd(tmp_path, *FULL_SCALE_ARGS)
    assert result.returncode != 0
    assert "fullscale_f0.txt" in result.stderr
