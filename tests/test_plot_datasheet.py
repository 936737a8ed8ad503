"""Readers of the datasheet plots."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "scripts" / "plot_datasheet.py"
CASES = ROOT / "tests" / "cases"

sys.path.insert(0, str(ROOT / "scripts"))
import plot_datasheet  # noqa: E402


def write_response(folder, skip=None):
    # Write ideal Butterworth curves in the format of the response bench
    frequency = np.logspace(2, 7, 501)
    for n in range(1, 9):
        if n == skip:
            continue
        ratio = frequency / (n * 25e3)
        gain = -10 * np.log10((1 - ratio ** 2) ** 2 + 2 * ratio ** 2)
        with open(folder / f"response_n{n}", "w", encoding="ascii") as handle:
            handle.write(" frequency         gain_db          \n")
            for point, level in zip(frequency, gain):
                handle.write(f" {point:.10e} {level:.10e} \n")


def run_plot(*args):
    result = subprocess.run([sys.executable, str(SCRIPT), *map(str, args)],
                            capture_output=True, text=True, check=False)
    print(result.stdout.strip(), result.stderr.strip(), sep="\n")
    return result


def test_response_known_curves(tmp_path):
    print("checking the response reader on ideal curves")
    write_response(tmp_path)
    curves = plot_datasheet.read_response(tmp_path)
    assert sorted(curves) == list(range(1, 9))
    for n, (frequency, gain) in curves.items():
        assert np.interp(np.log10(n * 25e3), np.log10(frequency), gain) == pytest.approx(-3.01, abs=0.05)
    frequency, gain = curves[8]
    assert gain[0] == pytest.approx(0, abs=1e-6)
    assert gain[-1] < -60


def test_response_plot(tmp_path):
    print("checking the response plot")
    write_response(tmp_path)
    result = run_plot("response", tmp_path, tmp_path / "response.png")
    assert result.returncode == 0
    picture = (tmp_path / "response.png").read_bytes()
    assert picture.startswith(b"\x89PNG")
    assert len(picture) < 100_000
    assert b"plot_datasheet.py" in picture


def test_response_missing_code(tmp_path):
    print("checking a response run without n = 5")
    write_response(tmp_path, skip=5)
    result = run_plot("response", tmp_path, tmp_path / "response.png")
    assert result.returncode != 0
    assert "no data file" in result.stderr
    assert "response_n5" in result.stderr
    assert not (tmp_path / "response.png").exists()


def test_response_garbled(tmp_path):
    print("checking a garbled response file")
    write_response(tmp_path)
    with open(tmp_path / "response_n3", "a", encoding="ascii") as handle:
        handle.write(" 2.1e+07 -7.0e+01x \n")
    with pytest.raises(plot_datasheet.PlotError, match="not numeric"):
        plot_datasheet.read_response(tmp_path)


def test_response_wrong_header(tmp_path):
    print("checking a response file with another vector")
    write_response(tmp_path)
    path = tmp_path / "response_n2"
    path.write_text(path.read_text().replace("gain_db", "phase", 1))
    with pytest.raises(plot_datasheet.PlotError, match="expected frequency gain_db"):
        plot_datasheet.read_response(tmp_path)


def test_wake_known_answer(tmp_path):
    print("checking the wake reader, EN edge and final value")
    (tmp_path / "wake.dat").write_text((CASES / "wake_small.dat").read_text())
    wake = plot_datasheet.read_wake(tmp_path)
    assert plot_datasheet.edge_time(wake["time"], wake["en"], 0.9) == pytest.approx(2.005e-6)
    # time-weighted over 14 us to 16 us, where a plain mean of the samples gives 1.29267 V
    assert plot_datasheet.final_value(wake["time"], wake["out"]) == pytest.approx(1.2932, abs=1e-6)


def test_wake_edge_rising_only():
    print("checking that a falling edge is not taken for EN")
    time = np.array([0.0, 1.0, 2.0, 3.0, 4.0])
    level = np.array([1.8, 0.0, 0.0, 1.8, 1.8])
    assert plot_datasheet.edge_time(time, level, 0.9) == pytest.approx(2.5)
    with pytest.raises(plot_datasheet.PlotError, match="no rising edge"):
        plot_datasheet.edge_time(time, level[::-1].copy() * 0, 0.9)


def test_wake_plot(tmp_path):
    print("checking the wake plot")
    (tmp_path / "wake.dat").write_text((CASES / "wake_small.dat").read_text())
    result = run_plot("wake", tmp_path, tmp_path / "wake.png")
    assert result.returncode == 0
    assert (tmp_path / "wake.png").read_bytes().startswith(b"\x89PNG")


def test_wake_short_record(tmp_path):
    print("checking a wake record that stops at 10 us")
    lines = (CASES / "wake_small.dat").read_text().splitlines()
    (tmp_path / "wake.dat").write_text("\n".join(lines[:7]) + "\n")
    result = run_plot("wake", tmp_path, tmp_path / "wake.png")
    assert result.returncode != 0
    assert "before 16 us" in result.stderr


def test_selftest_record():
    print("checking the self-test record case")
    rows = plot_datasheet.read_selftest(CASES / "selftest_code_record.csv")
    table = {(row["corner"], row["n"]): row["code"] for row in rows}
    assert table == {("tt", 1): 2554, ("tt", 2): 1277, ("tt", 4): 640, ("tt", 8): 319,
                     ("ss_cold", 8): 395, ("ss_cold", 1): 3140}


def test_selftest_nominal_code():
    print("checking the nominal code, 64 MHz over f0")
    assert plot_datasheet.nominal_code(8) == pytest.approx(320)
    assert plot_datasheet.nominal_code(1) == pytest.approx(2560)


def test_selftest_plot(tmp_path):
    print("checking the self-test plot from the record case")
    result = run_plot("selftest", CASES / "selftest_code_record.csv", tmp_path / "selftest.png")
    assert result.returncode == 0
    assert len((tmp_path / "selftest.png").read_bytes()) < 100_000


def test_selftest_garbled():
    print("checking a garbled self-test record")
    with pytest.raises(plot_datasheet.PlotError, match="not numeric"):
        plot_datasheet.read_selftest(CASES / "selftest_code_garbled.csv")


@pytest.mark.parametrize("body, message", [
    ("corner,n,code\ntt,9,300\n", "outside 1 to 8"),
    ("corner,n,code\ntt,0,300\n", "outside 1 to 8"),
    ("corner,n,code\ntt,8,4096\n", "12-bit"),
    ("corner,n,code\ntt,8,319.5\n", "12-bit"),
    ("corner,n,code\ntt,8,319\ntt,8,320\n", "two codes"),
    ("corner,n,code\ntt,8\n", "fields"),
    ("corner,n,code\n", "no rows"),
    ("n,code\n8,319\n", "expected corner,n,code"),
    ("", "empty"),
])
def test_selftest_bad_tables(tmp_path, body, message):
    print(f"checking a self-test record that must fail with '{message}'")
    path = tmp_path / "record.csv"
    path.write_text(body)
    with pytest.raises(plot_datasheet.PlotError, match=message):
        plot_datasheet.read_selftest(path)


def test_selftest_missing_record(tmp_path):
    print("checking a missing self-test record")
    result = run_plot("selftest", tmp_path / "none.csv", tmp_path / "selftest.png")
    assert result.returncode != 0
    assert "no record" in result.stderr


def test_thd_record():
    print("checking the THD record case")
    rows = plot_datasheet.read_thd(CASES / "thd_record.csv")
    assert [(row["n"], row["frequency_hz"], row["thd_dbc"]) for row in rows] == [
        (8, 2000, -52.5), (8, 20000, -47.1), (8, 100000, -41.0), (1, 2500, -50.0)]


def test_thd_plot(tmp_path):
    print("checking the THD plot from the record case")
    result = run_plot("thd", CASES / "thd_record.csv", tmp_path / "thd.png")
    assert result.returncode == 0
    assert (tmp_path / "thd.png").read_bytes().startswith(b"\x89PNG")


def test_thd_garbled():
    print("checking a THD record with swapped columns")
    with pytest.raises(plot_datasheet.PlotError, match="expected corner,n,frequency_hz,thd_dbc"):
        plot_datasheet.read_thd(CASES / "thd_garbled.csv")


@pytest.mark.parametrize("body, message", [
    ("corner,n,frequency_hz,thd_dbc\ntt,8,20000,47.1\n", "below the carrier"),
    ("corner,n,frequency_hz,thd_dbc\ntt,8,-20000,-47.1\n", "not positive"),
    ("corner,n,frequency_hz,thd_dbc\ntt,8,20000,nan\n", "non-finite"),
    ("corner,n,frequency_hz,thd_dbc\n,8,20000,-47.1\n", "no corner"),
])
def test_thd_bad_tables(tmp_path, body, message):
    print(f"checking a THD record that must fail with '{message}'")
    path = tmp_path / "record.csv"
    path.write_text(body)
    with pytest.raises(plot_datasheet.PlotError, match=message):
        plot_datasheet.read_thd(path)
