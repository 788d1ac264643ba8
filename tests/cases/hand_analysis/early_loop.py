#!/usr/bin/env python3
import argparse
import os
import sys

INCLUDE = os.path.join(os.path.dirname(os.path.abspath(__file__)), "early_loop.inc")
COMMAND = "python3 tests/cases/hand_analysis/early_loop.py --write"

DEVICE = "npn13G2 Nx=1 le=0.9u we=0.07u"

# junction, units, collector, base, emitter; the cell's counts and forced_loop.inc's nets
JUNCTIONS = [
    ("Z", 18, "CZ", "VREFA", "N1"),
    ("X1", 6, "CX1", "N2", "N1"),
    ("Y", 2, "CY", "N2", "N3"),
    ("X2", 6, "CX2", "VREFB", "N3"),
]


def text():
    counts = [str(units) for _, units, *_ in JUNCTIONS]
    lines = [
        f"* early_loop: the cell's four junctions at {', '.join(counts[:-1])} and {counts[-1]} units, for forced_loop.inc",
        f"* written by {COMMAND}; edit the script, not this file",
        "* Collector-base voltages set apart bring out the forward Early term, and an offset between",
        "* VREFA and VREFB brings out the reverse Early term.",
        "",
    ]
    for name, units, collector, base, emitter in JUNCTIONS:
        lines.append(f"* Q{name.lower()}, {units} units")
        lines += [f"XQ{name}_{k} {collector} {base} {emitter} 0 {DEVICE}" for k in range(1, units + 1)]
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes early_loop.inc, the early loop's junctions.")
    parser.add_argument("--write", action="store_true", help="replace early_loop.inc")
    parser.add_argument("--check", action="store_true", help="fail when early_loop.inc differs")
    args = parser.parse_args(argv)
    if args.check:
        with open(INCLUDE) as f:
            same = f.read() == text()
        print("EARLY LOOP PASS" if same else f"EARLY LOOP FAIL {INCLUDE} differs from {COMMAND}")
        return 0 if same else 1
    if args.write:
        with open(INCLUDE, "w") as f:
            f.write(text())
        return 0
    sys.stdout.write(text())
    return 0


if __name__ == "__main__":
    sys.exit(main())
