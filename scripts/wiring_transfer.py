#!/usr/bin/env python3
import argparse
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from kit_sim import NETLIST, ROOT, SimError, cell_netlist, fixture_lines, header, ngspice, prepare, read_table
from loop_margin import hbt_instances

ARRAY = ROOT / "build" / "loop_core"
OUT = ROOT / "build" / "wiring_transfer"

BUDGET_PCT = 0.35  # emitter wiring's share of the transfer error
POINTS = [(2.0, 20.0), (20.0, 2.0)]
CASES = [("tt", "typical"), ("ss_cold", "high")]  # the slow corner goes with the high-end wiring values
START_UA = 10.0
WALK_STEPS = (0.05, 0.02, 0.01)  # a walk that fails is run again at the next finer step
# After the first failure the walk starts once from every HBT flagged off, at the finest step: at
# ss_cold the wired array's first operating point returns NaN in the self-heating nodes, and gmin
# and source stepping never recover (the wired (2, 20) uA point with CFY at 4 x 4 um).
ATTEMPTS = ((WALK_STEPS[0], False), (WALK_STEPS[-1], True), *((s, False) for s in WALK_STEPS[1:]))


@dataclass
class Point:
    corner: str
    values: str
    ix_ua: float
    iy_ua: float
    schematic_pct: float
    wired_pct: float

    @property
    def change_pct(self):
        return self.wired_pct - self.schematic_pct


# DECK
def walk(ix_ua, iy_ua):
    """Iy first, then Ix, from the start point where a plain operating point converges."""
    ix = [START_UA, START_UA, ix_ua]
    iy = [START_UA, iy_ua, iy_ua]
    return [
        "VWALK WALK 0 0",
        "BIX FD 0 I = pwl(v(walk), " + ", ".join(f"{k},{v:g}u" for k, v in enumerate(ix)) + ")",
        "BIY FDY 0 I = pwl(v(walk), " + ", ".join(f"{k},{v:g}u" for k, v in enumerate(iy)) + ")",
    ]


CURRENTS = ["let i_x = i(vmx)", "let i_xb = i(vmxb)", "let i_y = i(vmy)", "let i_z = -i(vz)",
            "set wr_singlescale", "set wr_vecnames"]


def deck(corner, lines):
    return "\n".join([header(corner).rstrip("\n"), ".include cell.spice", *fixture_lines(), *lines, ".end"]) + "\n"


def walk_deck(corner, ix_ua, iy_ua, step=WALK_STEPS[0], hbts_off=()):
    # at ss_cold the wired array needs more than the default 50 iterations at some steps of the walk
    off = [f"alter @{name}[off]=1" for name in hbts_off]
    return deck(corner, [*walk(ix_ua, iy_ua), ".options itl1=1000 itl2=1000", ".control", *off,
                         f"dc VWALK 0 2 {step:g}", *CURRENTS, "wrdata walk.dat v(walk) i_x i_xb i_y i_z", ".endc"])


# MEASURE
def error_pct(table):
    """Iz Iy / (Ix Ixb) - 1 at the walk's end, in percent."""
    walk_values = table["v(walk)"]
    if len(walk_values) == 0 or abs(walk_values[-1] - 2) > 1e-9:
        raise SimError("the walk did not reach its end point")
    ix, ixb, iy, iz = (table[n][-1] for n in ("i_x", "i_xb", "i_y", "i_z"))
    if min(ix, ixb, iy, iz) <= 0:
        raise SimError("a current at the end point is not positive")
    return 100 * (iz * iy / (ix * ixb) - 1)


def simulate(corner, array, ix_ua, iy_ua, folder):
    """The transfer error at the walk's end, with `array` in place of loop_core's schematic."""
    folder = prepare(folder)
    netlist = cell_netlist(NETLIST, array=array)
    (folder / "cell.spice").write_text(netlist)
    failures = []
    for step, off in ATTEMPTS:
        (folder / "walk.dat").unlink(missing_ok=True)
        try:
            hbts = hbt_instances(netlist) if off else ()
            (folder / "walk.sp").write_text(walk_deck(corner, ix_ua, iy_ua, step, hbts))
            ngspice(folder, "walk.sp")
            return error_pct(read_table(folder / "walk.dat", ["v(walk)", "i_x", "i_xb", "i_y", "i_z"]))
        except SimError as e:
            failures.append(f"step {step:g}{', HBTs off' if off else ''}: {e}")
    raise SimError("; ".join(failures))


def measure(corner, values, ix_ua, iy_ua, array_dir, out):
    name = f"{corner}_{ix_ua:g}_{iy_ua:g}"
    plain = simulate(corner, array_dir / "loop_core.spice", ix_ua, iy_ua, out / f"{name}_schematic")
    wired = simulate(corner, array_dir / f"loop_core.wiring_{values}.spice", ix_ua, iy_ua, out / f"{name}_wired")
    return Point(corner, values, ix_ua, iy_ua, plain, wired)


# REPORT
def largest(points):
    """The point whose change has the largest magnitude."""
    if not points:
        raise SimError("no point was measured")
    return max(points, key=lambda p: abs(p.change_pct))


def report(points, stream=sys.stdout):
    print(f"{'corner':<8} {'values':<8} {'ix_ua':>6} {'iy_ua':>6} {'schematic %':>12} {'wired %':>9} {'change %':>9}",
          file=stream)
    for p in points:
        print(f"{p.corner:<8} {p.values:<8} {p.ix_ua:>6g} {p.iy_ua:>6g} {p.schematic_pct:>+12.3f} "
              f"{p.wired_pct:>+9.3f} {p.change_pct:>+9.3f}", file=stream)
    worst = largest(points)
    verdict = "within" if abs(worst.change_pct) <= BUDGET_PCT else "over"
    print(f"largest change = {worst.change_pct:+.3f} % at {worst.corner} with {worst.values} wiring, "
          f"({worst.ix_ua:g}, {worst.iy_ua:g}) uA, {verdict} the {BUDGET_PCT} % budget", file=stream)
    return worst


def main(argv=None):
    parser = argparse.ArgumentParser(description="Transfer error with loop_core's wiring resistance inserted.")
    parser.add_argument("--array-dir", type=Path, default=ARRAY, help="folder of loop_core's netlists")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--workers", type=int, default=2)
    args = parser.parse_args(argv)
    for path in [NETLIST, args.array_dir / "loop_core.spice",
                 *(args.array_dir / f"loop_core.wiring_{v}.spice" for _, v in CASES)]:
        if not path.is_file():
            print(f"wiring_transfer: no {path}", file=sys.stderr)
            return 1
    jobs = [(c, v, ix, iy) for c, v in CASES for ix, iy in POINTS]
    try:
        with ThreadPoolExecutor(max_workers=max(1, args.workers)) as pool:
            points = list(pool.map(lambda j: measure(*j, args.array_dir, args.out), jobs))
    except SimError as e:
        print(f"wiring_transfer: {e}", file=sys.stderr)
        return 1
    report(points)
    return 0


if __name__ == "__main__":
    sys.exit(main())
