#!/usr/bin/env python3
"""Self-checking testbench of the control logic."""

from icarus_run import BenchError, compile_and_run, main, progress, summary

NAME = "logic"
BENCH = "benches/logic/control_tb.sv"
TIMEOUT = 600


def run():
    log = compile_and_run(NAME, "control_tb", BENCH, TIMEOUT)
    figures = summary(log, "control_tb", ("checks", "failures"))
    reported = sum(1 for line in log.splitlines() if line.startswith("FAIL "))
    if figures["checks"] == 0:
        raise BenchError("the bench made no checks")
    if min(figures["failures"], 40) != reported:
        raise BenchError(f"{reported} failures reported against a count of {figures['failures']}")
    progress(NAME, f"{figures['checks']} checks")
    print(f"failures = {figures['failures']}")


if __name__ == "__main__":
    main(run)
