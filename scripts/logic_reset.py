#!/usr/bin/env python3
"""Reset test of the control logic."""

from icarus_run import BenchError, compile_and_run, main, progress, summary

NAME = "logic_reset"
BENCH = "benches/logic/reset_tb.sv"
TIMEOUT = 300


def run():
    log = compile_and_run(NAME, "reset_tb", BENCH, TIMEOUT)
    figures = summary(log, "reset_tb", ("blocks", "unknown_outputs"))
    reported = sum(1 for line in log.splitlines() if line.startswith("UNKNOWN "))
    if figures["blocks"] == 0:
        raise BenchError("the test checked no blocks")
    if (figures["unknown_outputs"] == 0) != (reported == 0):
        raise BenchError(f"{reported} unknown outputs reported against a count of "
                         f"{figures['unknown_outputs']}")
    progress(NAME, f"{figures['blocks']} blocks checked")
    print(f"unknown_outputs = {figures['unknown_outputs']}")


if __name__ == "__main__":
    main(run)
