"""Known answers of the noise bench's measurement."""

import math

import numpy as np
import pytest

from benchmeasure import run_measure

BOLTZMANN = 1.380649e-23
KELVIN = 300.15
SIGNAL_RMS = 0.5 / math.sqrt(2)


def expected_noise(n, stop_ratio):
    # Integrate 4kTR |H|^2 of the stand-in's series resistance from 10 Hz
    f0 = 25e3 * n
    inductance = 1 / ((2 * math.pi * f0) ** 2 * 1e-9)
    resistance = math.sqrt(inductance / 1e-9) / 0.70711
    frequency = np.logspace(1, math.log10(stop_ratio * f0), 200001)
    ratio = frequency / f0
    gain = 1 / ((1 - ratio ** 2) ** 2 + (ratio / 0.70711) ** 2)
    density = 4 * BOLTZMANN * KELVIN * resistance * gain
    return math.sqrt(np.sum(np.diff(frequency) * (density[1:] + density[:-1]) / 2))


def figures_of(case):
    figures, ok, log = run_measure("noise", case)
    print(f"noise on {case}: {figures}")
    return figures, ok, log


@pytest.mark.parametrize("n", [1, 8])
def test_noise_known_answer(n):
    print(f"checking the noise of a known resistance at n = {n}")
    figures, ok, log = figures_of("noise_standin")
    assert ok, log[-2000:]
    assert figures[f"f0_n{n}"] == pytest.approx(25e3 * n, rel=1e-3)
    for band, stop_ratio in (("f0", 1), ("10f0", 10)):
        noise = expected_noise(n, stop_ratio)
        print(f"expected {noise * 1e6:.4f} uV from 10 Hz to {band}")
        assert figures[f"noise_uv_{band}_n{n}"] == pytest.approx(noise * 1e6, rel=0.02)
        assert figures[f"dr_db_{band}_n{n}"] == pytest.approx(20 * math.log10(SIGNAL_RMS / noise), abs=0.2)
    assert figures[f"resistor_share_pct_n{n}"] == pytest.approx(100, abs=0.5)


def test_noise_wider_band_reads_more():
    print("checking that the band to 10 f0 holds more noise than the band to f0")
    figures, ok, log = figures_of("noise_standin")
    assert ok, log[-2000:]
    for n in (1, 8):
        assert figures[f"noise_uv_10f0_n{n}"] > figures[f"noise_uv_f0_n{n}"]
        assert figures[f"dr_db_10f0_n{n}"] < figures[f"dr_db_f0_n{n}"]


def test_noise_fails_without_a_minus_90_degree_point():
    print("checking a first-order stand-in, which has no f0")
    _, ok, log = figures_of("noise_first_order")
    assert not ok
    assert "fm90" in log


def test_noise_fails_without_the_resistor_segments():
    print("checking a stand-in without the R1 and R2 segment names")
    _, ok, log = figures_of("noise_no_segments")
    assert not ok
    assert "onoise_total_r.xcore.xr2a.rbody" in log
