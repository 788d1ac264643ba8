"""Writes benches/squaring_reciprocal/transfer.sp, whose VCE list is derived from the cell's netlist.

`python3 benches/squaring_reciprocal/transfer_deck.py` prints the deck, `--write` replaces transfer.sp
and `--check` fails when the committed deck differs from what this script writes. Every npn13G2
instance of the netlist, named XQ<junction>_<unit>, gives its junction one VCE column. When the cell
instantiates loop_core, the units are read from views/loop_core.spice and their nets taken through
the instance. A dummy, with collector, base and emitter on one net, gives none. The grid tables of
mismatch.sp's BIX and BIY lines and the end of its grid sweeps are written from the same walk, and
the rest of that deck is its own.
"""

import argparse
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import hierarchy  # noqa: E402
from step_deck import TRIM_SOURCES, differs, pwl, table  # noqa: E402

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.normpath(os.path.join(HERE, "..", ".."))
DECK = os.path.join(HERE, "transfer.sp")
MISMATCH = os.path.join(HERE, "mismatch.sp")
NETLIST = os.path.join(ROOT, "views", "squaring_reciprocal.spice")
COMMAND = "python3 benches/squaring_reciprocal/transfer_deck.py --write"

MODEL = "npn13g2"
UNIT_NAME = re.compile(r"xq(\w+)_(\d+)", re.IGNORECASE)

# Ix, Iy in uA, in walk order; each move changes one input
WALK = [(10, 10), (20, 10), (20, 5), (10, 5), (5, 5), (5, 10), (2, 10), (2, 5),
        (2, 2), (5, 2), (10, 2), (20, 2), (20, 20), (10, 20), (5, 20), (2, 20)]


# mismatch.sp's parts that follow the walk
GRID_TABLE = re.compile(r"pwl\(v\(grid\),[^)]*\)")
GRID_SWEEP = re.compile(r"^(dc VGRID 0 )\d+ ", re.MULTILINE | re.IGNORECASE)


class DeckError(Exception):
    pass


def read_cell(path, array=None):
    """Name and ports of the netlist's first subcircuit, and its npn13G2 units through loop_core.

    array is loop_core's netlist, by default the one beside the cell's (views/loop_core.spice)."""
    try:
        with open(path) as f:
            text = f.read()
        _, subcircuits = hierarchy.parse(text, path)
        if not subcircuits:
            raise DeckError(f"{path}: no .subckt line")
        cell = next(iter(subcircuits.values()))
        units = hierarchy.units(hierarchy.with_array(text, path, schematic=array), cell.name, MODEL, path)
    except OSError as e:
        raise DeckError(f"{path}: {e.strerror}")
    except hierarchy.NetlistError as e:
        raise DeckError(str(e)) from None
    return cell.name, cell.ports, units


def junctions(units, path):
    """Junction name to (collector, emitter), in netlist order; all units of a junction must agree."""
    found, first_unit = {}, {}
    for unit in units:
        if len(unit.nets) != 4:
            raise DeckError(f"{path}: {unit.name} has no C B E S nets before {MODEL}")
        if len({net.lower() for net in unit.nets[:3]}) == 1:
            continue
        name = UNIT_NAME.fullmatch(unit.name)
        if name is None:
            raise DeckError(f"{path}: {unit.name} is not named XQ<junction>_<unit>")
        junction, nets = name.group(1).lower(), (unit.nets[0], unit.nets[2])
        if junction not in found:
            found[junction], first_unit[junction] = nets, unit.name
        elif [n.lower() for n in nets] != [n.lower() for n in found[junction]]:
            raise DeckError(
                f"{path}: {unit.name} has collector {nets[0]} and emitter {nets[1]}, "
                f"{first_unit[junction]} has {found[junction][0]} and {found[junction][1]}")
    if not found:
        raise DeckError(f"{path}: no {MODEL} instance")
    return found


def voltage(net, ports):
    """The bench ties each port to a node of the same name; inner nets sit in XDUT."""
    if net.lower() in (p.lower() for p in ports):
        return f"v({net.lower()})"
    return f"v(xdut.{net.lower()})"


def shown(path):
    relative = os.path.relpath(os.path.abspath(path), ROOT)
    return path if relative.startswith("..") else relative


def deck(netlist=NETLIST, array=None):
    cell, ports, units = read_cell(netlist, array)
    found = junctions(units, netlist)
    vce = [f"let vce_{j} = {voltage(c, ports)} - {voltage(e, ports)}" for j, (c, e) in found.items()]
    columns = " ".join(f"vce_{j}" for j in found)
    return "\n".join([
        "* transfer: Iz over Ix, Iy in {2, 5, 10, 20} uA, reached by a dc walk from 10 uA",
        f"* written by {COMMAND} from {shown(netlist)}; edit the script, not this deck",
        ".include benches/squaring_reciprocal/fixture.inc",
        "",
        "VDD VDD 0 {vdd}",
        "VDDF VDDF 0 {vdd}",
        f"XDUT {' '.join(ports)} {cell}",
        "VSS VSS 0 0",
        "",
        "* a plain operating point fails at some grid points with self-heating on, so the sweep",
        f"* of WALK visits all {len(WALK)} in one continuation, one input at a time",
        "VWALK WALK 0 0",
        table("BIX", "FD 0", [p[0] for p in WALK]),
        table("BIY", "FDY 0", [p[1] for p in WALK]),
        "",
        "* TRIM[5:0] at the mid code",
        *TRIM_SOURCES,
        "",
        ".control",
        f"dc VWALK 0 {len(WALK) - 1} 0.05",
        "let i_x = i(vmx)",
        "let i_xb = i(vmxb)",
        "let i_y = i(vmy)",
        "let i_z = -i(vz)",
        *vce,
        "let ix_pin_min = vecmin(v(ix))",
        "let ix_pin_max = vecmax(v(ix))",
        "let ixb_pin_max = vecmax(v(ixb))",
        "let iy_pin_max = vecmax(v(iy))",
        "let ix_room_v = vecmin(v(vdd) - v(ix))",
        "let ixb_room_v = vecmin(v(vdd) - v(ixb))",
        "let iy_room_v = vecmin(v(vdd) - v(iy))",
        "print ix_pin_min ix_pin_max ixb_pin_max iy_pin_max ix_room_v ixb_room_v iy_room_v",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata transfer.dat v(walk) i_x i_xb i_y i_z {columns}",
        ".endc",
        ".end",
        "",
    ])


def mismatch(path=MISMATCH):
    """The mismatch deck at `path` with its grid tables and grid sweeps written from WALK."""
    try:
        with open(path, newline="") as f:
            lines = f.read().split("\n")
    except OSError as e:
        raise DeckError(f"{path}: {e.strerror}")
    for name, values in [("BIX", [p[0] for p in WALK]), ("BIY", [p[1] for p in WALK])]:
        found = [k for k, line in enumerate(lines) if line.upper().startswith(name + " ")]
        if len(found) != 1:
            raise DeckError(f"{shown(path)}: {len(found)} {name} lines, where one must hold the grid's table")
        number = found[0]
        if len(GRID_TABLE.findall(lines[number])) != 1:
            raise DeckError(f"{shown(path)}:{number + 1} {name} has no pwl(v(grid), ...) table on its line")
        lines[number] = GRID_TABLE.sub(lambda _: pwl("grid", values), lines[number])
    text, sweeps = GRID_SWEEP.subn(lambda m: f"{m.group(1)}{len(WALK) - 1} ", "\n".join(lines))
    if sweeps == 0:
        raise DeckError(f"{shown(path)}: no dc VGRID sweep")
    return text


def check_mismatch(path=MISMATCH):
    """Empty when the mismatch deck's grid parts are what this script writes, else the first differing line."""
    try:
        written = mismatch(path)
    except DeckError as e:
        return str(e)
    return differs(path, written, COMMAND)


def check(path=DECK, netlist=NETLIST, array=None):
    """Empty when the committed deck is what this script writes, else the first differing line."""
    try:
        written = deck(netlist, array)
    except DeckError as e:
        return str(e)
    return differs(path, written, COMMAND)


def main(argv=None):
    parser = argparse.ArgumentParser(description="Writes the transfer bench's deck from the cell's netlist.")
    parser.add_argument("--write", action="store_true", help="replace transfer.sp and the grid parts of mismatch.sp")
    parser.add_argument("--check", action="store_true", help="fail when transfer.sp or mismatch.sp differs")
    parser.add_argument("--netlist", default=NETLIST, help="the cell's netlist, views/squaring_reciprocal.spice")
    parser.add_argument("--array", default=None, help="loop_core's netlist, by default the one beside the cell's")
    args = parser.parse_args(argv)
    if args.check:
        problems = [p for p in (check(netlist=args.netlist, array=args.array), check_mismatch(MISMATCH)) if p]
        for problem in problems:
            print(f"TRANSFER DECK FAIL {problem}")
        if problems:
            return 1
        print("TRANSFER DECK PASS")
        return 0
    try:
        text = deck(args.netlist, args.array)
        grid = mismatch(MISMATCH) if args.write else None
    except DeckError as e:
        print(f"TRANSFER DECK FAIL {e}", file=sys.stderr)
        return 1
    if args.write:
        with open(DECK, "w") as f:
            f.write(text)
        with open(MISMATCH, "w", newline="") as f:
            f.write(grid)
        return 0
    sys.stdout.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
