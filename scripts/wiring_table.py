#!/usr/bin/env python3
# Wiring capacitance of signal nets
import argparse
import re
import sys
from collections import defaultdict

SIGNAL_NETS = [
    "X", "gp", "gn", "cp", "cn", "inp3", "inn3", "zp2", "zn2",
    "xz2_gp", "xz2_gn", "xz3_gp", "xz3_gn",
    "DN2", "DP2", "DN3", "DP3", "ZBP", "ZOUT",
]
PAIRS = [("X", "gp"), ("X", "gn")]
GROUND = "VSS"

UNITS = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}


def parse_value(text):
    match = re.fullmatch(r"([-+]?[0-9.]+(?:e[-+]?[0-9]+)?)(meg|[fpnum]?)(?:f|farad)?", text.lower())
    if not match:
        raise ValueError(f"not a capacitance: {text}")
    scale = 1e6 if match.group(2) == "meg" else UNITS[match.group(2)]
    return float(match.group(1)) * scale


def read_wiring(path):
    with open(path, encoding="ascii") as handle:
        lines = handle.read().splitlines()
    if not any(line.lower().startswith(".subckt") for line in lines):
        raise ValueError(f"{path}: no .subckt line")

    # Collect the wiring capacitors by net pair
    pairs = defaultdict(float)
    for number, line in enumerate(lines, 1):
        if not line.startswith("Cw"):
            continue
        words = line.split()
        if len(words) < 4:
            raise ValueError(f"{path}:{number}: short capacitor line")
        first, second = sorted(words[1:3])
        pairs[(first, second)] += parse_value(words[3]) * 1e15
    if not pairs:
        raise ValueError(f"{path}: no wiring capacitors (Cw...)")
    return pairs


def totals(pairs):
    signal = defaultdict(float)
    ground = defaultdict(float)
    for (first, second), value in pairs.items():
        for net, other in ((first, second), (second, first)):
            if other == GROUND:
                ground[net] += value
            else:
                signal[net] += value
    return signal, ground


def coupling(pairs, first, second):
    return pairs.get(tuple(sorted((first, second))), 0.0)


def main():
    parser = argparse.ArgumentParser(description="Print the wiring capacitance of the conveyor's signal nets.")
    parser.add_argument("netlist", nargs="?", default="build/extracted/conveyor_b.spice")
    parser.add_argument("--limit", type=float, default=40.0, help="fF a net, flagged above")
    options = parser.parse_args()

    print(f"wiring_table: reading {options.netlist}", file=sys.stderr)
    try:
        pairs = read_wiring(options.netlist)
    except (OSError, ValueError) as error:
        print(f"wiring_table: {error}", file=sys.stderr)
        return 1
    signal, ground = totals(pairs)

    # Print one row a net, then the couplings to X
    print(f"{'net':<8} {'total fF':>9} {'to VSS':>8} {'to others':>10}")
    over = 0
    for net in SIGNAL_NETS:
        total = signal[net] + ground[net]
        flag = " over" if total > options.limit else ""
        over += bool(flag)
        print(f"{net:<8} {total:>9.1f} {ground[net]:>8.1f} {signal[net]:>10.1f}{flag}")
    for first, second in PAIRS:
        print(f"{first + '-' + second:<8} {coupling(pairs, first, second):>9.1f}")
    print(f"{'all':<8} {sum(pairs.values()):>9.1f}")
    print(f"wiring_table: {over} of {len(SIGNAL_NETS)} nets over {options.limit:g} fF", file=sys.stderr)
    return 0


if __name__ == "__main__":
    sys.exit(main())
