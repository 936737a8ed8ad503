#!/usr/bin/env python3
"""Self-test frequency against the AC f0 of the same corner."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path.cwd()
AC_DECK = "benches/selftest_ac.sp"
RUN_DECK = "benches/selftest_run.sp"
VVP = "build/control.vvp"
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)\s*$")
PARAMETERS = ("vddd", "test_in_offset")

# Self-test run length: EN, the hold release, the periods that the logic skips and counts,
# and two spare periods, so a part up to about 15 % slow still shows its count
EN_AT_S = 2e-6
RELEASE_S = 1.25e-6
SKIPPED_PERIODS = 4
COUNTED_PERIODS = 8
SPARE_PERIODS = 2

# ngspice lines that mean a run cannot be trusted although it went on
FATAL = (
    re.compile(r"^\s*Error\b"),
    re.compile(r"mismatched XSPICE/co-simulator"),
    re.compile(r"can not be reused"),
    re.compile(r"selftest_error"),
)


class BenchError(Exception):
    pass


def progress(message):
    # Name the bench that runs, since the model bench shares these helpers
    bench = Path(sys.argv[0]).stem.removesuffix("_bench")
    print(f"{bench}: {message}", file=sys.stderr, flush=True)


def environment_path(name, folder=False):
    value = os.environ.get(name)
    if not value:
        raise BenchError(f"{name} is not set")
    path = Path(value)
    if not (path.is_dir() if folder else path.is_file()):
        raise BenchError(f"{name} names no {'folder' if folder else 'file'}: {value}")
    return path


def signoff_paths():
    """Return the corner header, the cells' netlist and the run folder that signoff gives."""
    return (environment_path("SIGNOFF_HEADER"), environment_path("SIGNOFF_NETLIST"),
            environment_path("SIGNOFF_DIR", folder=True))


def prepare_folder(folder, vvp=None):
    """Give ngspice its settings in FOLDER, and the compiled logic under a lower-case name."""
    (folder / ".spiceinit").write_text(
        "set num_threads=1\nset ng_nomodcheck\nset norefvalue\nset numdgt=10\nset ngbehavior=hsa\n")
    if vvp is not None:
        link = folder / "control.vvp"
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(vvp)


def parameter_lines(header):
    """Return the corner's own values of the parameters that the decks set."""
    lines = []
    for name in PARAMETERS:
        match = re.search(rf"^\.param\s+{name}\s*=\s*(\S+)", header, re.MULTILINE | re.IGNORECASE)
        value = match.group(1) if match else os.environ.get(f"SIGNOFF_{name.upper()}")
        if value:
            lines.append(f".param {name}={value}")
    return lines


def compose(deck_path, header_path, netlist_path):
    """Return the deck with the corner header, the cells and absolute paths."""
    text = (ROOT / deck_path).read_text()
    title, _, body = text.partition("\n")
    body = body.replace("$ROOT/" + VVP, "./control.vvp").replace("$ROOT", str(ROOT))
    body = re.sub(r"^\.include\s+(?!/)(\S+)", lambda m: f".include {ROOT / m.group(1)}",
                  body, flags=re.MULTILINE)
    # Restate the corner's parameters after the deck's defaults, because the last
    # .param of a name is the one that ngspice keeps.
    overrides = "\n".join(parameter_lines(header_path.read_text()))
    body, count = re.subn(r"^\.end\s*$", overrides + "\n.end", body.rstrip() + "\n", flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{deck_path} has no single .end line")
    return f"{title}\n.include {header_path}\n.include {netlist_path}\n{body}"


def run_length(deck_text, f0, spare_periods=SPARE_PERIODS):
    """Stop the self-test run some spare periods after the count should finish at f0."""
    stop = EN_AT_S + RELEASE_S + (SKIPPED_PERIODS + COUNTED_PERIODS + spare_periods) / f0
    text, count = re.subn(r"^tran 10n 100u$", f"tran 10n {stop:.6g}", deck_text, flags=re.MULTILINE)
    if count != 1:
        raise BenchError(f"{RUN_DECK} has no single tran line to set")
    return text


def ac_f0(ac_figures):
    """Return the AC f0 of the reference run, which must be printed and positive."""
    if "f0_ac_hz" not in ac_figures:
        raise BenchError("no f0_ac_hz in the output")
    f0_ac = ac_figures["f0_ac_hz"]
    if not f0_ac > 0:
        raise BenchError(f"AC f0 {f0_ac:g} Hz is not positive")
    return f0_ac


def run(name, deck_text, folder, ngspice):
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    progress(f"running {name}")
    result = subprocess.run([ngspice, "-b", deck.name], cwd=folder, capture_output=True,
                            text=True, timeout=3600)
    log = result.stdout + result.stderr
    (folder / f"{name}.log").write_text(log)
    if result.returncode != 0:
        raise BenchError(f"{name}: ngspice exited with {result.returncode}")
    for line in log.splitlines():
        if any(pattern.search(line) for pattern in FATAL):
            raise BenchError(f"{name}: {line.strip()}")
    return parse_figures(log, name)


def figure_lines(log):
    """Yield the name and the printed text of every 'name = value' line of a log."""
    for line in log.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            yield match.group(1), match.group(2)


def parse_figures(log, name="ngspice"):
    """Return every 'name = number' line of an ngspice log."""
    figures = {}
    for figure, text in figure_lines(log):
        try:
            figures[figure] = float(text)
        except ValueError:
            raise BenchError(f"{name}: figure {figure} is not a number: {text}")
    return figures


def measure(ac_figures, run_figures):
    """Return the self-test figures from the two runs."""
    f0_ac = ac_f0(ac_figures)
    if "code" not in run_figures:
        raise BenchError("no code in the output")
    code = run_figures["code"]
    if not 0 < code < 4095:
        raise BenchError(f"code {code:g} is no valid count")
    f_osc = 64e6 / code
    result = {"f0_ac_hz": f0_ac, "code": code, "f_osc_hz": f_osc,
              "freq_error_pct": abs(f_osc / f0_ac - 1) * 100}
    for key, value in sorted(run_figures.items()):
        if key.startswith("bp_peak_mv_"):
            result[key] = value
    return result


def main():
    try:
        header, netlist, folder = signoff_paths()
        vvp = ROOT / VVP
        if not vvp.is_file():
            raise BenchError(f"{VVP} is not built")
        ngspice = os.environ.get("NGSPICE", "ngspice")

        # Give ngspice its settings and the compiled logic under a lower-case name
        prepare_folder(folder, vvp)

        # Run the AC reference and the self-test in separate processes, because the
        # co-simulation cannot run a second analysis in one ngspice process.
        ac_figures = run("selftest_ac", compose(AC_DECK, header, netlist), folder, ngspice)
        run_text = run_length(compose(RUN_DECK, header, netlist), ac_f0(ac_figures))
        run_figures = run("selftest_run", run_text, folder, ngspice)
        result = measure(ac_figures, run_figures)
    except (BenchError, OSError, subprocess.SubprocessError) as error:
        print(f"selftest: error: {error}", file=sys.stderr)
        return 1

    for key, value in result.items():
        print(f"{key} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
