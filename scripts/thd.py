#!/usr/bin/env python3
"""Total harmonic distortion of the thd bench output."""

import argparse
import math
import os
import sys

import numpy as np

DATA_FILE = "thd_out.txt"
HARMONICS = range(2, 10)
POINTS_PER_PERIOD = 512
MIN_PERIODS = 2

# The 9th harmonic needs several simulator points a period of its own.
MIN_POINTS_PER_PERIOD = 4 * max(HARMONICS)


class ThdError(Exception):
    pass


def progress(message):
    print(f"thd: {message}", file=sys.stderr, flush=True)


def read_wrdata(path):
    if not os.path.isfile(path):
        raise ThdError(f"no data file {path}")

    # Read the first column pair and allow one header line
    rows = []
    with open(path, encoding="ascii", errors="replace") as handle:
        for number, line in enumerate(handle, start=1):
            fields = line.split()
            if not fields:
                continue
            try:
                values = [float(field) for field in fields]
            except ValueError:
                if not rows and number == 1:
                    continue
                raise ThdError(f"{path} line {number} is not numeric: {line.strip()[:60]}")
            if len(values) < 2 or len(values) % 2:
                raise ThdError(f"{path} line {number} has {len(values)} columns, expected time and value pairs")
            rows.append(values[:2])

    if not rows:
        raise ThdError(f"{path} holds no data")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise ThdError(f"{path} holds non-finite values")
    return data[:, 0], data[:, 1]


def read_fundamental(path):
    if not os.path.isfile(path):
        raise ThdError(f"no fundamental file {path}")
    with open(path, encoding="ascii", errors="replace") as handle:
        fields = handle.read().split()
    if len(fields) != 1:
        raise ThdError(f"{path} holds {len(fields)} fields, expected one frequency")
    try:
        value = float(fields[0])
    except ValueError:
        raise ThdError(f"{path} is not a frequency: {fields[0][:60]}")
    progress(f"fundamental {value:.6g} Hz from {path}")
    return value


def clean_time(time, value):
    # Drop the repeated time points that ngspice writes at breakpoints
    keep = np.concatenate(([True], np.diff(time) > 0))
    if np.any(np.diff(time) < 0):
        raise ThdError("time column is not monotonic")
    return time[keep], value[keep]


def cubic_resample(time, value, target):
    # Interpolate with a four-point Lagrange cubic on the non-uniform grid
    # because linear interpolation of the simulator's steps adds harmonics
    # near -100 dBc.
    index = np.clip(np.searchsorted(time, target) - 2, 0, len(time) - 4)
    nodes = np.stack([time[index + k] for k in range(4)])
    samples = np.stack([value[index + k] for k in range(4)])
    result = np.zeros_like(target)
    for k in range(4):
        weight = np.ones_like(target)
        for j in range(4):
            if j != k:
                weight *= (target - nodes[j]) / (nodes[k] - nodes[j])
        result += weight * samples[k]
    return result


def thd_dbc(time, value, fundamental):
    return total_dbc(harmonic_levels(time, value, fundamental))


def total_dbc(levels):
    total = sum(10 ** (level / 10) for level in levels.values())
    result = 10 * math.log10(max(total, 1e-30))
    if not math.isfinite(result):
        raise ThdError("result is not finite")
    return result


def harmonic_levels(time, value, fundamental):
    """Return the level of each harmonic in HARMONICS against the fundamental, in dBc."""
    time, value = clean_time(time, value)
    if len(time) < 4:
        raise ThdError(f"only {len(time)} distinct time points")

    # Take the last whole number of periods
    span = time[-1] - time[0]
    periods = int(math.floor(span * fundamental * (1 + 1e-9)))
    if periods < MIN_PERIODS:
        raise ThdError(f"record covers {span * fundamental:.3f} periods of {fundamental:g} Hz, at least {MIN_PERIODS} are needed")
    start = time[-1] - periods / fundamental
    used = np.count_nonzero(time >= start - 1e-15)
    if used < MIN_POINTS_PER_PERIOD * periods:
        raise ThdError(f"{used} points over {periods} periods is too coarse for harmonic {max(HARMONICS)}")
    progress(f"using {periods} periods from {start:.6g} s to {time[-1]:.6g} s, {used} points")

    # Resample uniformly over exactly those periods
    count = periods * POINTS_PER_PERIOD
    target = start + np.arange(count) * (periods / fundamental) / count
    uniform = cubic_resample(time, value, target)

    # Read harmonic bins of the rectangular-window spectrum
    spectrum = np.abs(np.fft.rfft(uniform)) / count
    fundamental_power = spectrum[periods] ** 2
    if not spectrum[periods] > 1e-9 * np.max(np.abs(uniform)):
        raise ThdError("no signal at the fundamental")
    progress(f"fundamental {2 * spectrum[periods]:.6g} V peak")
    return {h: 10 * math.log10(max(spectrum[h * periods] ** 2 / fundamental_power, 1e-31)) for h in HARMONICS}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--fundamental", type=float, default=20e3, help="tone frequency in Hz (default 20e3)")
    parser.add_argument("--fundamental-file", help="file in the run folder that holds the tone frequency in Hz, written by the deck")
    parser.add_argument("--data", default=DATA_FILE, help=f"waveform file in the run folder (default {DATA_FILE})")
    parser.add_argument("--prefix", default="", help="prefix of the printed figure names")
    args = parser.parse_args(argv)

    folder = os.environ.get("SIGNOFF_DIR") or os.getcwd()
    path = os.path.join(folder, args.data)
    try:
        if args.fundamental_file:
            args.fundamental = read_fundamental(os.path.join(folder, args.fundamental_file))
        if not (math.isfinite(args.fundamental) and args.fundamental > 0):
            raise ThdError(f"fundamental {args.fundamental} Hz is not a positive frequency")
        progress(f"reading {path}")
        time, value = read_wrdata(path)
        levels = harmonic_levels(time, value, args.fundamental)
        result = total_dbc(levels)
    except ThdError as error:
        print(f"thd: error: {error}", file=sys.stderr)
        return 2
    print(f"{args.prefix}thd_dbc = {result:.3f}")
    print(f"{args.prefix}h2_dbc = {levels[2]:.3f}")
    print(f"{args.prefix}h3_dbc = {levels[3]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
