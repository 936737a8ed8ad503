"""Compile and run an Icarus testbench of the control logic."""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

RTL = ("rtl/control.sv",)


class BenchError(Exception):
    pass


def progress(name, message):
    print(f"{name}: {message}", file=sys.stderr, flush=True)


def tool(variable, default):
    """Return the path of a tool, from its variable or the search path."""
    name = os.environ.get(variable, default)
    path = shutil.which(name)
    if path is None:
        raise BenchError(f"{name} not found (set {variable})")
    return path


def work_folder(name):
    """Return the run folder: the sign-off run's own, or one under build/."""
    base = os.environ.get("SIGNOFF_DIR")
    folder = Path(base) if base else Path("build") / name
    folder.mkdir(parents=True, exist_ok=True)
    return folder


def compile_and_run(name, top, bench, timeout):
    """Compile the bench with the RTL, run it and return what it printed."""
    folder = work_folder(name)
    compiled = folder / f"{name}.vvp"
    compiled.unlink(missing_ok=True)
    sources = [bench, *RTL]
    for source in sources:
        if not Path(source).is_file():
            raise BenchError(f"missing source {source}")

    progress(name, f"compiling {' '.join(sources)}")
    result = subprocess.run([tool("IVERILOG", "iverilog"), "-g2012", "-Wall", "-s", top,
                             "-o", str(compiled), *sources],
                            capture_output=True, text=True, timeout=300)
    (folder / f"{name}_compile.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0 or not compiled.is_file():
        sys.stderr.write(result.stdout + result.stderr)
        raise BenchError(f"iverilog exited with {result.returncode}")

    progress(name, "running")
    try:
        result = subprocess.run([tool("VVP", "vvp"), "-n", str(compiled)],
                                capture_output=True, text=True, timeout=timeout)
    except subprocess.TimeoutExpired as error:
        raise BenchError(f"simulation still running after {timeout} s") from error
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        sys.stderr.write(log[-4000:])
        raise BenchError(f"vvp exited with {result.returncode}")
    return log


def summary(log, prefix, fields):
    """Return the integer fields of the one summary line that the bench prints."""
    pattern = re.compile(rf"^{re.escape(prefix)}: summary "
                         + " ".join(rf"{field} = (\d+)" for field in fields) + r"\s*$")
    lines = [line for line in log.splitlines() if line.startswith(f"{prefix}: summary")]
    if len(lines) != 1:
        raise BenchError(f"expected one summary line from {prefix}, found {len(lines)}")
    match = pattern.match(lines[0])
    if not match:
        raise BenchError(f"unreadable summary line: {lines[0]!r}")
    return dict(zip(fields, (int(value) for value in match.groups())))


def main(run):
    """Run a bench function and turn its errors into a non-zero exit."""
    try:
        run()
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"error: {error}", file=sys.stderr)
        sys.exit(2)
