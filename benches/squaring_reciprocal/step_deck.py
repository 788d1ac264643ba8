"""Writes benches/squaring_reciprocal/step.sp, whose walk table is derived from the step list below.

`python3 benches/squaring_reciprocal/step_deck.py` prints the deck, `--write` replaces step.sp and
`--check` fails when the committed deck differs from what this script writes.
"""

import argparse
import os
import sys

DECK = os.path.join(os.path.dirname(os.path.abspath(__file__)), "step.sp")
COMMAND = "python3 benches/squaring_reciprocal/step_deck.py --write"

START = (10, 10)  # uA, where the walk's dc sweep begins

# Ix extreme, the point 10 % inside it, and Iy, in uA
STEPS = [(2, 2.2, 2), (20, 18, 2), (20, 18, 20), (2, 2.2, 20)]

# ns
RAMP = 10_000  # a slow walk between extremes, which the measure treats as continuation
HOLD = 5_000
EDGE = 10  # a step

PAIRS_A_LINE = 10

# TRIM[5:0] at the mid code, with the trim on
TRIM_SOURCES = [
    "VT0 TRIM0 0 0",
    "VT1 TRIM1 0 0",
    "VT2 TRIM2 0 0",
    "VT3 TRIM3 0 0",
    "VT4 TRIM4 0 0",
    "VT5 TRIM5 0 {vdd}",
    "VTOFF TRIMOFF 0 0",
]


def walk():
    """Input points and the moves into each: a ramp to every extreme, a step in and a step back."""
    points, moves = [START], []
    for extreme, inside, iy in STEPS:
        points += [(extreme, iy), (inside, iy), (extreme, iy)]
        moves += [RAMP, EDGE, EDGE]
    return points, moves


def times(moves):
    """(time in ns, walk value) corners of the WALK source: each move, then a hold."""
    corners, now = [(0, 0)], 0
    for index, move in enumerate(moves, start=1):
        now += move
        corners.append((now, index))
        now += HOLD
        corners.append((now, index))
    return corners


def microseconds(ns):
    return f"{ns / 1000:g}u"


def pwl(sweep, values):
    """Current in uA against the sweep's index, one value a point."""
    pairs = ", ".join(f"{k},{v:g}u" for k, v in enumerate(values))
    return f"pwl(v({sweep}), {pairs})"


def table(name, nodes, values):
    return f"{name} {nodes} I = {pwl('walk', values)}"


def deck():
    points, moves = walk()
    corners = times(moves)
    pairs = [f"{microseconds(t)} {k}" for t, k in corners]
    wrapped = [" ".join(pairs[i:i + PAIRS_A_LINE]) for i in range(0, len(pairs), PAIRS_A_LINE)]
    wrapped[-1] += ")"
    return "\n".join([
        "* step: Iz after steps of IX and IXB between each extreme and a point 10 % inside, Iy at 2 and 20 uA",
        f"* written by {COMMAND}; edit the script, not this deck",
        ".include benches/squaring_reciprocal/fixture.inc",
        "",
        "VDD VDD 0 {vdd}",
        "VDDF VDDF 0 {vdd}",
        "XDUT IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS squaring_reciprocal",
        "VSS VSS 0 0",
        "",
        "* WALK indexes the input points below; its dc sweep gives the operating point at each of them,",
        f"* and in time it ramps slowly between extremes and jumps in {EDGE} ns for each step",
        table("BIX", "FD 0", [p[0] for p in points]),
        table("BIY", "FDY 0", [p[1] for p in points]),
        "VWALK WALK 0 dc 0 pwl(",
        *[f"+ {line}" for line in wrapped],
        "",
        "* TRIM[5:0] at the mid code",
        *TRIM_SOURCES,
        "",
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        f"dc VWALK 0 {len(moves)} 0.05",
        "let i_z = -i(vz)",
        "wrdata step_dc.dat v(walk) i_z",
        f"tran 2n {microseconds(corners[-1][0])}",
        "let i_z = -i(vz)",
        "wrdata step_tran.dat v(walk) i_z",
        ".endc",
        ".end",
        "",
    ])


def differs(path, written, command):
    """Empty when the file at `path` holds `written`, else its first line that differs."""
    try:
        with open(path) as f:
            committed = f.read()
    except OSError as e:
        return f"{path}: {e.strerror}"
    if committed == written:
        return ""
    for number, (ours, theirs) in enumerate(zip(written.splitlines(), committed.splitlines()), start=1):
        if ours != theirs:
            return f"{path}:{number} differs from {command}: {theirs!r} against {ours!r}"
    return f"{path} differs from {command} in length"


def check(path=DECK):
    """Empty when the committed deck is what this script writes, else the first differing line."""
    return differs(path, deck(), COMMAND)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the step bench's deck from its step list.")
    parser.add_argument("--write", action="store_true", help="replace step.sp")
    parser.add_argument("--check", action="store_true", help="fail when step.sp differs")
    args = parser.parse_args(argv)
    if args.check:
        problem = check()
        if problem:
            print(f"STEP DECK FAIL {problem}")
            return 1
        print("STEP DECK PASS")
        return 0
    if args.write:
        with open(DECK, "w") as f:
            f.write(deck())
        return 0
    sys.stdout.write(deck())
    return 0


if __name__ == "__main__":
    sys.exit(main())
