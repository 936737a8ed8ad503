#!/usr/bin/env python3
"""Datasheet plots"""

import argparse
import csv
import math
import os
import sys

import numpy as np

GENERATOR = "scripts/plot_datasheet.py"
CODES = range(1, 9)
CLOCK_HZ = 8e6
COUNTED_PERIODS = 8
F0_STEP_HZ = 25e3

# wake bench timing, as in benches/wake.sp
FINAL_FROM_S = 14e-6
FINAL_TO_S = 16e-6
STEP_V = 0.4
BAND_FRACTION = 0.01

SELFTEST_COLUMNS = ("corner", "n", "code")
THD_COLUMNS = ("corner", "n", "frequency_hz", "thd_dbc")


class PlotError(Exception):
    pass


def progress(message):
    print(f"plot_datasheet: {message}", file=sys.stderr, flush=True)


def read_wrdata(path, names):
    if not os.path.isfile(path):
        raise PlotError(f"no data file {path}")

    # Check the header that wr_vecnames writes
    with open(path, encoding="ascii", errors="replace") as handle:
        lines = [line.split() for line in handle if line.strip()]
    if not lines:
        raise PlotError(f"{path} is empty")
    header = lines[0]
    if header != list(names):
        raise PlotError(f"{path} has columns {' '.join(header)}, expected {' '.join(names)}")

    # Read the numbers
    rows = []
    for number, fields in enumerate(lines[1:], start=2):
        if len(fields) != len(names):
            raise PlotError(f"{path} line {number} has {len(fields)} columns, expected {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError:
            raise PlotError(f"{path} line {number} is not numeric: {' '.join(fields)[:60]}")
    if len(rows) < 2:
        raise PlotError(f"{path} holds {len(rows)} data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise PlotError(f"{path} holds non-finite values")
    if np.any(np.diff(data[:, 0]) < 0):
        raise PlotError(f"{path} scale column is not monotonic")
    return data


def read_response(folder):
    curves = {}
    for n in CODES:
        data = read_wrdata(os.path.join(folder, f"response_n{n}"), ("frequency", "gain_db"))
        curves[n] = (data[:, 0], data[:, 1])
    return curves


def read_wake(folder):
    data = read_wrdata(os.path.join(folder, "wake.dat"), ("time", "v(out)", "v(in)", "v(en)", "v(xdut.hold)"))
    time = data[:, 0]
    if time[-1] < FINAL_TO_S:
        raise PlotError(f"wake record ends at {time[-1] * 1e6:.2f} us, before {FINAL_TO_S * 1e6:.0f} us")
    return {"time": time, "out": data[:, 1], "in": data[:, 2], "en": data[:, 3], "hold": data[:, 4]}


def edge_time(time, value, threshold):
    above = value > threshold
    rising = np.nonzero(~above[:-1] & above[1:])[0]
    if len(rising) == 0:
        raise PlotError(f"no rising edge through {threshold} V")
    index = rising[0]
    fraction = (threshold - value[index]) / (value[index + 1] - value[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def final_value(time, value):
    # Average over the same window as the bench, weighted by the time steps
    window = (time >= FINAL_FROM_S) & (time <= FINAL_TO_S)
    if np.count_nonzero(window) < 2:
        raise PlotError("too few samples in the final-value window")
    time, value = time[window], value[window]
    area = np.sum(np.diff(time) * (value[1:] + value[:-1]) / 2)
    return float(area / (time[-1] - time[0]))


def read_table(path, columns):
    if not os.path.isfile(path):
        raise PlotError(f"no record {path}")

    # Read the header and rows, skipping comment lines
    with open(path, encoding="utf-8", newline="") as handle:
        lines = [line for line in handle if line.strip() and not line.lstrip().startswith("#")]
    reader = csv.reader(lines)
    try:
        header = [name.strip() for name in next(reader)]
    except StopIteration:
        raise PlotError(f"{path} is empty")
    if tuple(header) != columns:
        raise PlotError(f"{path} has columns {','.join(header)}, expected {','.join(columns)}")
    rows = []
    for number, fields in enumerate(reader, start=2):
        if len(fields) != len(columns):
            raise PlotError(f"{path} row {number} has {len(fields)} fields, expected {len(columns)}")
        row = {"corner": fields[0].strip()}
        if not row["corner"]:
            raise PlotError(f"{path} row {number} has no corner")
        try:
            row["n"] = int(fields[1])
            for name, field in zip(columns[2:], fields[2:]):
                row[name] = float(field)
        except ValueError:
            raise PlotError(f"{path} row {number} is not numeric: {','.join(fields)[:60]}")
        if row["n"] not in CODES:
            raise PlotError(f"{path} row {number} has n = {row['n']}, outside 1 to 8")
        if not all(math.isfinite(row[name]) for name in columns[2:]):
            raise PlotError(f"{path} row {number} holds a non-finite value")
        rows.append(row)
    if not rows:
        raise PlotError(f"{path} holds no rows")
    return rows


def read_selftest(path):
    rows = read_table(path, SELFTEST_COLUMNS)
    seen = set()
    for row in rows:
        key = (row["corner"], row["n"])
        if key in seen:
            raise PlotError(f"{path} has two codes for {row['corner']} n = {row['n']}")
        seen.add(key)
        if not (row["code"] == int(row["code"]) and 0 < row["code"] <= 4095):
            raise PlotError(f"{path} code {row['code']} is not a 12-bit count")
    return rows


def read_thd(path):
    rows = read_table(path, THD_COLUMNS)
    for row in rows:
        if row["frequency_hz"] <= 0:
            raise PlotError(f"{path} frequency {row['frequency_hz']} Hz is not positive")
        if row["thd_dbc"] >= 0:
            raise PlotError(f"{path} THD {row['thd_dbc']} dBc is not below the carrier")
    return rows


def nominal_code(n):
    return CLOCK_HZ * COUNTED_PERIODS / (n * F0_STEP_HZ)


def figure(height=3.6):
    import matplotlib

    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    plt.rcParams.update({"font.size": 8})
    return plt, plt.figure(figsize=(6.0, height), dpi=110)


def save(plt, fig, path, source):
    fig.tight_layout()
    metadata = {"Software": GENERATOR, "Description": f"Generated by {GENERATOR} from {source}"}
    fig.savefig(path, metadata=metadata)
    plt.close(fig)
    progress(f"wrote {path}, {os.path.getsize(path)} bytes")


def plot_response(folder, path):
    curves = read_response(folder)
    plt, fig = figure()
    axis = fig.add_subplot(1, 1, 1)
    for n, (frequency, gain) in curves.items():
        axis.semilogx(frequency, gain, linewidth=1, label=f"n = {n}")
    axis.axhline(-3, color="grey", linewidth=0.6, linestyle=":")
    axis.set_xlim(1e3, 2e7)
    axis.set_ylim(-80, 5)
    axis.set_xlabel("Frequency (Hz)")
    axis.set_ylabel("|OUT/IN| (dB)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend(ncol=2, loc="lower left")
    save(plt, fig, path, folder)


def plot_wake(folder, path):
    wake = read_wake(folder)
    time = wake["time"]
    enable = edge_time(time, wake["en"], 0.9)
    final = final_value(time, wake["out"])
    band = BAND_FRACTION * STEP_V
    micro = (time - enable) * 1e6

    plt, fig = figure(4.6)
    top = fig.add_subplot(3, 1, (1, 2))
    top.plot(micro, wake["out"], linewidth=1, label="OUT")
    top.plot(micro, wake["in"], linewidth=0.8, linestyle="--", label="IN")
    top.axhspan(final - band, final + band, color="tab:green", alpha=0.3, label="final value ±1 % of the step")
    top.set_ylabel("Voltage (V)")
    top.grid(True, linewidth=0.3)
    top.legend(loc="lower right")

    # zoom on the band
    inset = top.inset_axes([0.45, 0.35, 0.5, 0.3])
    inset.plot(micro, (wake["out"] - final) * 1e3, linewidth=0.8)
    inset.axhspan(-band * 1e3, band * 1e3, color="tab:green", alpha=0.3)
    inset.set_ylim(-5 * band * 1e3, 5 * band * 1e3)
    inset.set_xlim(micro[0], micro[-1])
    inset.set_ylabel("OUT - final (mV)")
    inset.grid(True, linewidth=0.3)

    bottom = fig.add_subplot(3, 1, 3, sharex=top)
    bottom.plot(micro, wake["en"], linewidth=1, label="EN")
    bottom.plot(micro, wake["hold"], linewidth=1, label="HOLD")
    bottom.set_xlabel("Time from EN (us)")
    bottom.set_ylabel("Logic (V)")
    bottom.grid(True, linewidth=0.3)
    bottom.legend(loc="center right")
    top.set_xlim(micro[0], micro[-1])
    save(plt, fig, path, folder)


def plot_selftest(record, path):
    rows = read_selftest(record)
    plt, fig = figure()
    axis = fig.add_subplot(1, 1, 1)
    codes = np.array(list(CODES))
    axis.plot(codes, [nominal_code(n) for n in codes], color="grey", linestyle=":", label="nominal, 2560/n")
    for corner in sorted({row["corner"] for row in rows}):
        points = sorted((row["n"], row["code"]) for row in rows if row["corner"] == corner)
        axis.plot([n for n, _ in points], [code for _, code in points], marker="o", linewidth=1, label=corner)
    axis.set_yscale("log")
    axis.set_yticks([250, 500, 1000, 2000, 4000])
    axis.set_yticklabels(["250", "500", "1000", "2000", "4000"])
    axis.minorticks_off()
    axis.set_xlabel("n")
    axis.set_ylabel("CODE")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    save(plt, fig, path, record)


def plot_thd(record, path):
    rows = read_thd(record)
    plt, fig = figure()
    axis = fig.add_subplot(1, 1, 1)
    for corner, n in sorted({(row["corner"], row["n"]) for row in rows}):
        points = sorted((row["frequency_hz"], row["thd_dbc"]) for row in rows if (row["corner"], row["n"]) == (corner, n))
        axis.semilogx([f for f, _ in points], [t for _, t in points], marker="o", linewidth=1, label=f"{corner}, n = {n}")
    axis.set_xlabel("Input frequency (Hz)")
    axis.set_ylabel("THD, 1 Vpp (dBc)")
    axis.grid(True, which="both", linewidth=0.3)
    axis.legend()
    save(plt, fig, path, record)


PLOTS = {"response": plot_response, "wake": plot_wake, "selftest": plot_selftest, "thd": plot_thd}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("plot", choices=sorted(PLOTS))
    parser.add_argument("source", help="run folder of the bench, or the record table")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        progress(f"reading {args.source}")
        PLOTS[args.plot](args.source, args.png)
    except PlotError as error:
        print(f"plot_datasheet: error: {error}", file=sys.stderr)
        return 2
    return 0


if __name__ == "__main__":
    sys.exit(main())
