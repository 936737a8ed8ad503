#!/usr/bin/env python3
"""Block benches at the crossings of the specification's ranges, or at every corner of the sweep."""

import argparse
import math
import re
import subprocess
import sys
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from selftest_bench import figure_lines

LIMIT_FILES = (
    "signoff/nepconveyorfilter.limits.toml",
    "signoff/nepconveyorfilter.toml",
    "signoff/conveyor_b.limits.toml",
)
ROWS = (
    "q", "f0_ratio", "attenuation", "settling", "startup", "sleep_current",
    "selftest", "stability", "stability_n1_q8", "stability_n1_q1", "zgain_ratio",
    "model_f0", "model_f0_ratio", "fullscale_headroom", "fullscale_gain", "fullscale_thd",
    "fullscale_mean",
)
BENCHES = ("selftest", "model", "response", "loop", "wake", "sleep", "zgain", "fullscale")
SWEEP_ROWS = (
    "q", "f0_ratio", "attenuation", "settling", "startup",
    "stability", "stability_n1_q8", "stability_n1_q1",
)
STUDIES = {
    "crossings": {
        "config": "crossings/crossings.toml",
        "out": "crossings/results.md",
        "build": "build/crossings",
        "rows": ROWS,
        "benches": BENCHES,
        "title": "Block benches at the crossings",
        "command": "make crossings",
        "what": "each bench at each crossing",
        "corner": "Crossing",
    },
    "sweep": {
        "config": "sweep/sweep.toml",
        "out": "sweep/results.md",
        "build": "build/sweep",
        "rows": SWEEP_ROWS,
        "benches": ("response", "loop", "wake"),
        "title": "Response, loop and wake benches at the 40 corners",
        "command": "make sweep",
        "what": "each bench at each corner",
        "corner": "Corner",
    },
}
LONG_BENCHES = {"selftest": 45 * 60}
TIMEOUT_S = 20 * 60
NUMBER = re.compile(r"^[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?$")


class CrossingError(Exception):
    pass


def progress(message):
    print(f"crossings: {message}", file=sys.stderr, flush=True)


def load_rows(root, names=None):
    """Return {row: (bench, figure, min, max)} of the rows judged at the crossings."""
    names = ROWS if names is None else names
    found = {}
    for name in LIMIT_FILES:
        with open(root / name, "rb") as handle:
            for spec in tomllib.load(handle).get("spec", []):
                if spec["name"] in names:
                    bench, _, figure = spec["figure"].partition(".")
                    found[spec["name"]] = (bench, figure, spec.get("min"), spec.get("max"))
    missing = [row for row in names if row not in found]
    if missing:
        raise CrossingError(f"no limit for rows {', '.join(missing)}")
    return {row: found[row] for row in names}


def load_corners(root, config=STUDIES["crossings"]["config"]):
    with open(root / config, "rb") as handle:
        corners = [corner["name"] for corner in tomllib.load(handle).get("corner", [])]
    if not corners:
        raise CrossingError(f"{config} has no corners")
    return corners


def parse_summary(text, bench, corner):
    """Return the figures of the summary line that signoff sim prints for BENCH at CORNER."""
    prefix = f"{bench} {corner}: "
    lines = [line for line in text.splitlines() if line.startswith(prefix)]
    if len(lines) != 1:
        raise CrossingError(f"{len(lines)} summary lines for {bench} at {corner}")
    figures = {}
    items = lines[0][len(prefix):].split(",")
    # A long summary ends in "... and N more", which cuts the last value short
    if re.search(r" and \d+ more$", items[-1]):
        items = items[:-1]
    for item in items:
        name, equals, value = item.strip().partition("=")
        if not equals or not name.strip():
            raise CrossingError(f"unreadable item '{item.strip()}' of {bench} at {corner}")
        figures[name.strip()] = value.strip()
    return figures


def run_log_figures(folder, bench, corner):
    """Return the figures printed in the run logs of BENCH at CORNER under FOLDER, as printed."""
    figures = {}
    for path in sorted((Path(folder) / "spec" / bench / corner).glob("*.log")):
        figures.update(figure_lines(path.read_text(errors="replace")))
    return figures


def add_run_log_figures(figures, folder, bench, corner):
    """Fill in the figures that the summary line cut off from the run logs."""
    for name, value in run_log_figures(folder, bench, corner).items():
        figures.setdefault(name, value)
    return figures


def figure_value(figures, name):
    """Return a printed figure as a number, or None with the reason."""
    if name not in figures:
        return None, f"no {name}"
    if not NUMBER.match(figures[name]):
        return None, f"{name} unreadable: {figures[name]}"
    return float(figures[name]), None


def judge(value, low, high):
    """Return 'met' or 'missed' of a figure against its limits."""
    if value is None:
        return "failed"
    if low is not None and value < low:
        return "missed"
    if high is not None and value > high:
        return "missed"
    return "met"


def worst(values, low, high):
    """Return the value with the least room to its limits, None if any run failed."""
    if low is None and high is None:
        raise CrossingError("a worst needs a limit")
    if not values or any(value is None for value in values):
        return None

    def room(value):
        return min(value - low if low is not None else math.inf,
                   high - value if high is not None else math.inf)

    return min(values, key=room)


def worst_corner(values, corners, low, high):
    """Return (worst value, its corner); (None, None) if any run failed."""
    value = worst(values, low, high)
    if value is None:
        return None, None
    return value, corners[values.index(value)]


def run_bench(root, corner, bench, logs, study=STUDIES["crossings"]):
    """Run one bench at one corner; return (figures, reason of failure or None)."""
    out = f"{study['build']}/{corner}/{bench}"
    command = ["signoff", "sim", study["config"], bench, "--corner", corner, "--samples", "0",
               "-j", "1", "--out", out]
    timeout = LONG_BENCHES.get(bench, TIMEOUT_S)
    progress(f"{bench} at {corner} started")
    try:
        result = subprocess.run(command, cwd=root, capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        output = error.stdout or ""
        if isinstance(output, bytes):
            output = output.decode(errors="replace")
        (logs / f"{corner}.{bench}.log").write_text(output)
        progress(f"{bench} at {corner} timed out after {timeout} s")
        return {}, f"timed out after {timeout} s"
    text = result.stdout + result.stderr
    (logs / f"{corner}.{bench}.log").write_text(text)
    try:
        figures = parse_summary(text, bench, corner)
    except CrossingError as error:
        reason = f"exit {result.returncode}" if result.returncode else str(error)
        progress(f"{bench} at {corner} failed: {reason}")
        return {}, reason
    if result.returncode:
        progress(f"{bench} at {corner} failed: exit {result.returncode}")
        return figures, f"exit {result.returncode}"
    add_run_log_figures(figures, root / out, bench, corner)
    progress(f"{bench} at {corner} done")
    return figures, None


def read_bench(root, corner, bench, logs, study=STUDIES["crossings"]):
    """Read one bench at one corner from the last run's logs; return (figures, reason)."""
    path = logs / f"{corner}.{bench}.log"
    if not path.exists():
        return {}, "no log of an earlier run"
    try:
        figures = parse_summary(path.read_text(errors="replace"), bench, corner)
    except CrossingError as error:
        return {}, str(error)
    return add_run_log_figures(figures, root / study["build"] / corner / bench, bench, corner), None


def cell(value, verdict, reason):
    if value is None:
        return f"failed ({reason or 'no figure'})"
    return f"{value:.4g} {verdict}"


def render(rows, corners, results, revision, study=STUDIES["crossings"]):
    """Return the results table as Markdown; results[(corner, bench)] = (figures, reason)."""
    header = [study["corner"]]
    for row, (bench, figure, low, high) in rows.items():
        bound = f"≤ {high:g}" if high is not None else f"≥ {low:g}"
        header.append(f"{row} ({bench}.{figure}, {bound})")
    header.append("Rows missed or failed")
    lines = [
        f"# {study['title']}",
        "",
        f"Generated by `{study['command']}` from revision {revision}.",
        f"Conveyor B from its extracted layout and the other blocks from their schematics, one `signoff sim --samples 0` run of {study['what']}, judged "
        "against the specification's limits.",
        "",
        "| " + " | ".join(header) + " |",
        "|" + "---|" * len(header),
    ]
    columns = {row: [] for row in rows}
    for corner in corners:
        cells, bad = [corner], []
        for row, (bench, figure, low, high) in rows.items():
            figures, reason = results[(corner, bench)]
            value, missing = (None, reason) if reason else figure_value(figures, figure)
            verdict = judge(value, low, high)
            columns[row].append(value)
            cells.append(cell(value, verdict, missing))
            if verdict != "met":
                bad.append(row)
        cells.append(", ".join(bad) if bad else "none")
        lines.append("| " + " | ".join(cells) + " |")
    cells, where = ["worst"], ["worst at"]
    for row, (bench, figure, low, high) in rows.items():
        value, corner = worst_corner(columns[row], corners, low, high)
        cells.append(cell(value, judge(value, low, high), "a run failed"))
        where.append(corner or "")
    cells.append("")
    where.append("")
    lines.append("| " + " | ".join(cells) + " |")
    lines.append("| " + " | ".join(where) + " |")
    return "\n".join(lines) + "\n"


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("study", nargs="?", choices=sorted(STUDIES), default="crossings")
    parser.add_argument("--revision", required=True)
    parser.add_argument("--out")
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--only", nargs="*", choices=BENCHES,
                        help="run these benches and read the others from the last run's logs")
    args = parser.parse_args()
    study = STUDIES[args.study]
    benches = study["benches"]
    fresh = set(benches if args.only is None else args.only)
    out = args.out or study["out"]

    root = Path.cwd()
    rows = load_rows(root, study["rows"])
    corners = load_corners(root, study["config"])
    logs = root / study["build"] / "logs"
    logs.mkdir(parents=True, exist_ok=True)

    # run the longest benches first
    jobs = [(corner, bench) for bench in benches for corner in corners]
    with ThreadPoolExecutor(args.jobs) as pool:
        futures = {job: pool.submit(run_bench if job[1] in fresh else read_bench, root, *job, logs, study)
                   for job in jobs}
        results = {job: future.result() for job, future in futures.items()}

    table = render(rows, corners, results, args.revision, study)
    if args.only is not None:
        kept = [bench for bench in benches if bench not in fresh]
        table += (f"\nOnly {', '.join(sorted(fresh)) or 'no bench'} ran for this table. "
                  f"The figures of {', '.join(kept)} are read from the logs of the run before it.\n")
    (root / out).write_text(table)
    progress(f"wrote {out}")
    failed = sum(1 for _, reason in results.values() if reason)
    if failed:
        progress(f"{failed} runs failed")
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
