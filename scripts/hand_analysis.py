#!/usr/bin/env python3
import argparse
import math
import os
import re
import subprocess
import sys
from concurrent.futures import ThreadPoolExecutor

import numpy as np

from kit_sim import (
    CELL, SimError, cell_netlist, fixture_lines, header, hierarchy, prepare, read_table, run, temperature)

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
PANLOOP = os.path.join(ROOT, "target/release/panloop")
BLOCK = os.path.join(ROOT, "blocks/squaring_reciprocal.toml")
NETLIST = os.path.join(ROOT, "build/squaring_reciprocal/squaring_reciprocal.spice")
CASES = os.path.join(ROOT, "tests/cases/hand_analysis")
UNBUFFERED = os.path.join(CASES, "unbuffered_loop.inc")
FORCING = os.path.join(CASES, "forced_loop.inc")
MISSES = os.path.join(CASES, "misses.txt")
RUNS = os.path.join(ROOT, "build/hand_analysis")
RESISTOR = "rppd"

# a prediction holds when it is within 0.05 percentage points of ngspice, or within 1 % of the
# simulated error where that is larger (the unbuffered loop)
TOLERANCE_POINTS = 0.05
TOLERANCE_RELATIVE = 0.01

JUNCTIONS = ["z", "x1", "y", "x2"]

COLUMNS = ["i_x", "i_xb", "i_y", "i_z", "ic_z", "ic_x1", "ic_y", "ic_x2", "vcb_z", "vcb_x1", "vcb_y", "vcb_x2"]
VBE_COLUMNS = ["vbe_z", "vbe_x1", "vbe_y", "vbe_x2"]
CELL_COLUMNS = ["v(walk)"] + COLUMNS + ["vref_difference", "ib_x2", "rt_ohms"]

# the cell's walk from (10, 10) uA; index: (Ix, Iy)
WALK = [(10e-6, 10e-6), (20e-6, 10e-6), (20e-6, 2e-6), (20e-6, 20e-6), (10e-6, 20e-6), (5e-6, 20e-6), (2e-6, 20e-6)]
CELL_POINTS = {0: (10e-6, 10e-6), 2: (20e-6, 2e-6), 6: (2e-6, 20e-6)}
CELL_CORNERS = ["tt", "ss_hot"]
UNBUFFERED_CORNERS = ["tt", "ss_hot"]

# loops forced ideally, each at a point where one small term of the cell is large:
# junctions, corner, Ix, Iy, collector-base voltages of Qz, Qx1, Qy, Qx2, and VREFA - VREFB
FORCED = [
    ("early_loop", "tt", 10e-6, 10e-6, (0.4, -0.2, 0.4, -0.2), 0.0),
    ("early_loop", "tt", 10e-6, 10e-6, (0.2, 0.2, 0.2, 0.2), 0.03),
    ("base_resistance_loop", "ss_hot", 5e-6, 200e-6, (0.45, -0.1, 0.45, -0.1), 0.0),
]

# every junction of a forced loop stays inside the cell's VCE window
VCE_WINDOW = (0.4, 1.2)


def tolerance(simulated_pct):
    return max(TOLERANCE_POINTS, TOLERANCE_RELATIVE * abs(simulated_pct))


def within(simulated_pct, predicted_pct):
    return abs(predicted_pct - simulated_pct) <= tolerance(simulated_pct)


def unit_names(netlist_text, top=None):
    """Instance paths of each loop junction's units, such as xqz_3 or xarray.xqz_3, from the top
    level or from the subcircuit top down through the subcircuits of the text."""
    names = {j: [] for j in JUNCTIONS}
    try:
        units = hierarchy.units(netlist_text, top)
    except hierarchy.NetlistError as e:
        raise SimError(str(e)) from None
    for unit in units:
        match = re.fullmatch(r"XQ(Z|X1|Y|X2)_\d+", unit.name, re.IGNORECASE)
        if match:
            names[match.group(1).lower()].append(unit.path)
    empty = [j for j in JUNCTIONS if not names[j]]
    if empty:
        raise SimError(f"no units of {', '.join(empty)} in the netlist")
    return names


def collector_sums(names, prefix):
    saves, lets = [], []
    for j in JUNCTIONS:
        vectors = [f"@q.{prefix}{path}.qnpn13g2[ic]" for path in names[j]]
        saves += vectors
        lets.append(f"let ic_{j} = " + " + ".join(vectors))
    return saves, lets


def reference_resistor(netlist_text):
    """Instance path of the rppd that joins VREFA and VREFB in the cell (Rt, such as xrt)."""
    try:
        resistors = hierarchy.units(netlist_text, CELL, RESISTOR)
    except hierarchy.NetlistError as e:
        raise SimError(str(e)) from None
    found = [r.path for r in resistors if sorted(n.lower() for n in r.nets[:2]) == ["vrefa", "vrefb"]]
    if not found:
        raise SimError(f"no {RESISTOR} joins VREFA and VREFB in the cell")
    if len(found) > 1:
        raise SimError(f"{len(found)} {RESISTOR} resistors join VREFA and VREFB in the cell ({', '.join(found)})")
    return found[0]


def pwl(values):
    return ", ".join(f"{k},{v * 1e6:g}u" for k, v in enumerate(values))


def cell_deck(corner, netlist_text):
    """The cell's walk, with the text (cell_netlist) as cell.spice in the run folder."""
    names = unit_names(netlist_text, CELL)
    saves, lets = collector_sums(names, "xdut.")
    bases = [f"@q.xdut.{path}.qnpn13g2[ib]" for path in names["x2"]]
    # nr1 is the r3_cmc device inside the kit's rppd subcircuit
    rt = f"@n.xdut.{reference_resistor(netlist_text)}.nr1[r_dc]"
    return header(corner) + "\n".join([
        ".include cell.spice",
        *fixture_lines(),
        "VWALK WALK 0 0",
        f"BIX FD 0 I = pwl(v(walk), {pwl([p[0] for p in WALK])})",
        f"BIY FDY 0 I = pwl(v(walk), {pwl([p[1] for p in WALK])})",
        ".save all " + " ".join(saves + bases + [rt]),
        ".control",
        f"dc VWALK 0 {len(WALK) - 1} 0.05",
        "let i_x = i(vmx)",
        "let i_xb = i(vmxb)",
        "let i_y = i(vmy)",
        "let i_z = -i(vz)",
        *lets,
        "let vcb_z = v(xdut.cz) - v(xdut.vrefa)",
        "let vcb_x1 = v(xdut.cx1) - v(xdut.n2)",
        "let vcb_y = v(iy) - v(xdut.n2)",
        "let vcb_x2 = v(xdut.cx2) - v(xdut.vrefb)",
        "let vref_difference = v(xdut.vrefa) - v(xdut.vrefb)",
        "let ib_x2 = " + " + ".join(bases),
        f"let rt_ohms = {rt}",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata table.dat " + " ".join(CELL_COLUMNS),
        ".endc",
        ".end",
        "",
    ])


def unbuffered_loop():
    """Unit counts and RA of the unbuffered loop, read from its deck."""
    with open(UNBUFFERED) as f:
        text = f.read()
    names = unit_names(text)
    match = re.search(r"^RA\s+\S+\s+\S+\s+(\S+)", text, re.MULTILINE)
    if not match:
        raise SimError(f"{UNBUFFERED} has no RA")
    return [len(names[j]) for j in JUNCTIONS], match.group(1), names


def temperature_walk(corner):
    # a plain operating point fails at 125 C with self-heating on, so the temperature is swept from 27 C
    temp = temperature(corner)
    return f"dc temp 27 {temp:g} {1 if temp >= 27 else -1}"


def unbuffered_deck(corner, ix, iy):
    _, _, names = unbuffered_loop()
    saves, lets = collector_sums(names, "")
    return header(corner) + "\n".join([
        f".param ix={ix * 1e6:g}u iy={iy * 1e6:g}u",
        f".include {UNBUFFERED}",
        ".save all " + " ".join(saves),
        ".control",
        temperature_walk(corner),
        f"let i_x = {ix:g} + 0 * v(vref)",
        "let i_xb = i_x",
        f"let i_y = {iy:g} + 0 * v(vref)",
        "let i_z = i(vmz)",
        *lets,
        "let vcb_z = v(cz) - v(vrefa)",
        "let vcb_x1 = v(cx1) - v(n2)",
        "let vcb_y = v(cy) - v(n2)",
        "let vcb_x2 = v(cx2) - v(vref)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata table.dat i_x i_xb i_y i_z ic_z ic_x1 ic_y ic_x2 vcb_z vcb_x1 vcb_y vcb_x2",
        ".endc",
        ".end",
        "",
    ])


def forced_name(junctions, corner, ix, iy, vcb, offset):
    return (f"{junctions} {corner} ix={ix * 1e6:g}u iy={iy * 1e6:g}u "
            f"vcb={','.join(f'{v:+g}' for v in vcb)} offset={offset * 1e3:g}m")


def forced_units(junctions):
    """Instance names of each junction's units in a forced loop's junction file."""
    with open(os.path.join(CASES, f"{junctions}.inc")) as f:
        return unit_names(f.read())


def forced_deck(junctions, corner, ix, iy, vcb, offset):
    saves, lets = collector_sums(forced_units(junctions), "")
    settings = " ".join(f"vcb_{j}={v:g}" for j, v in zip(JUNCTIONS, vcb))
    return header(corner) + "\n".join([
        f".param ix={ix * 1e6:g}u iy={iy * 1e6:g}u offset={offset:g} {settings}",
        f".include {FORCING}",
        f".include {os.path.join(CASES, junctions + '.inc')}",
        ".save all " + " ".join(saves),
        ".control",
        temperature_walk(corner),
        f"let i_x = {ix:g} + 0 * v(vrefb)",
        "let i_xb = i_x",
        f"let i_y = {iy:g} + 0 * v(vrefb)",
        "let i_z = i(vmz)",
        *lets,
        "let vcb_z = v(cz) - v(vrefa)",
        "let vcb_x1 = v(cx1) - v(n2)",
        "let vcb_y = v(cy) - v(n2)",
        "let vcb_x2 = v(cx2) - v(vrefb)",
        "let vbe_z = v(vrefa) - v(n1)",
        "let vbe_x1 = v(n2) - v(n1)",
        "let vbe_y = v(n2) - v(n3)",
        "let vbe_x2 = v(vrefb) - v(n3)",
        "set wr_singlescale",
        "set wr_vecnames",
        "wrdata table.dat " + " ".join(COLUMNS + VBE_COLUMNS),
        ".endc",
        ".end",
        "",
    ])


def vce_outside(row, window=VCE_WINDOW):
    """Junctions whose VCE lies outside the window, as 'Qy 1.25 V'."""
    low, high = window
    found = []
    for j in JUNCTIONS:
        vce = row[f"vcb_{j}"] + row[f"vbe_{j}"]
        if not low <= vce <= high:
            found.append(f"Q{j} {vce:.4f} V")
    return found


def row_at(table, key, value):
    found = np.flatnonzero(np.abs(table[key] - value) < 1e-6)
    if found.size == 0:
        raise SimError(f"the run did not reach {key} = {value}")
    return {name: column[found[-1]] for name, column in table.items()}


def simulated_errors(row, units, gain=1.0):
    """Loop error from the junctions' collector currents, and error at the pins, in percent.

    The gain of a reference offset is the analysis's own ideal, so both errors are taken against the
    same Iz and the comparison holds Iz against Iz."""
    balance = units[1] * units[3] / (units[0] * units[2]) / gain
    loop = row["ic_z"] * row["ic_y"] / (row["ic_x1"] * row["ic_x2"]) * balance - 1
    pins = row["i_z"] * row["i_y"] / (row["i_x"] * row["i_xb"]) * balance - 1
    return 100 * loop, 100 * pins


def parse_figures(text):
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+) = (\S+)\s*", line)
        if not match:
            raise SimError(f"unread line from panloop analyse: {line!r}")
        figures[match.group(1)] = match.group(2)
    for key in ["error_pct", "reference_gain"]:
        if key not in figures:
            raise SimError(f"panloop analyse printed no {key}")
        try:
            float(figures[key])
        except ValueError:
            raise SimError(f"unread {key} {figures[key]!r}") from None
    return figures


def predict(arguments):
    result = subprocess.run([PANLOOP, "analyse", *arguments], capture_output=True, text=True)
    if result.returncode != 0:
        raise SimError(f"panloop analyse failed: {result.stderr.strip()}")
    return parse_figures(result.stdout)


def vcb_argument(row):
    return ",".join(f"{row['vcb_' + j]:.5f}" for j in JUNCTIONS)


def trim_offset(row):
    """VREFA - VREFB that the trim's current sets across Rt.

    Qx2's base current also flows in Rt, but the analysis adds that drop itself (its reference_b
    term), so it is taken off here with the run's own Rt and base current."""
    rt = row["rt_ohms"]
    if not (math.isfinite(rt) and rt > 0):
        raise SimError(f"Rt reads {rt} ohm in the run")
    return row["vref_difference"] - rt * row["ib_x2"]


def cell_points(corner, table, units):
    """One case a cell point, each predicted with the trim offset of its own row of the walk."""
    cases = []
    for index, (ix, iy) in CELL_POINTS.items():
        row = row_at(table, "v(walk)", index)
        figures = predict([BLOCK, "--corner", corner, "--ix", f"{row['ic_x1']:.6e}", "--iy", f"{row['ic_y']:.6e}",
                           "--vcb", vcb_argument(row), "--offset", f"{trim_offset(row):.6e}"])
        loop, pins = simulated_errors(row, units, float(figures["reference_gain"]))
        cases.append((f"cell {corner} ix={ix * 1e6:g}u iy={iy * 1e6:g}u", loop, pins, figures))
    return cases


def cell_case(corner, netlist):
    text = cell_netlist(netlist)
    folder = prepare(os.path.join(RUNS, f"cell_{corner}"))
    (folder / "cell.spice").write_text(text)
    run(cell_deck(corner, text), folder)
    table = read_table(os.path.join(folder, "table.dat"), CELL_COLUMNS)
    units = [len(v) for v in unit_names(text, CELL).values()]
    return cell_points(corner, table, units)


def unbuffered_case(corner, ix=20e-6, iy=2e-6):
    units, ra, _ = unbuffered_loop()
    folder = os.path.join(RUNS, f"unbuffered_{corner}")
    run(unbuffered_deck(corner, ix, iy), folder)
    table = read_table(os.path.join(folder, "table.dat"), ["temp-sweep"] + COLUMNS)
    row = row_at(table, "temp-sweep", temperature(corner))
    loop, pins = simulated_errors(row, units)
    figures = predict(["--units", ",".join(map(str, units)), "--separate", f"{ra},0", "--corner", corner,
                       "--ix", f"{ix:.6e}", "--iy", f"{iy:.6e}", "--vcb", vcb_argument(row)])
    return [(f"unbuffered {corner} ix={ix * 1e6:g}u iy={iy * 1e6:g}u", loop, pins, figures)]


def forced_case(index, junctions, corner, ix, iy, vcb, offset):
    name = forced_name(junctions, corner, ix, iy, vcb, offset)
    folder = os.path.join(RUNS, f"forced_{index}")
    run(forced_deck(junctions, corner, ix, iy, vcb, offset), folder)
    table = read_table(os.path.join(folder, "table.dat"), ["temp-sweep"] + COLUMNS + VBE_COLUMNS)
    row = row_at(table, "temp-sweep", temperature(corner))
    outside = vce_outside(row)
    if outside:
        raise SimError(f"{name}: VCE outside {VCE_WINDOW[0]} V to {VCE_WINDOW[1]} V ({', '.join(outside)})")
    units = [len(v) for v in forced_units(junctions).values()]
    figures = predict(["--units", ",".join(map(str, units)), "--separate", "0,0", "--offset", f"{offset:g}",
                       "--corner", corner, "--ix", f"{row['ic_x1']:.6e}", "--iy", f"{row['ic_y']:.6e}",
                       "--vcb", vcb_argument(row)])
    loop, pins = simulated_errors(row, units, float(figures["reference_gain"]))
    return [(name, loop, pins, figures)]


def listed_misses(path=MISSES):
    if not os.path.exists(path):
        return set()
    with open(path) as f:
        return {line.split("#")[0].strip() for line in f if line.split("#")[0].strip()}


def judge(cases, misses):
    """Prints one line a case and the verdict; returns the exit status."""
    outside, unlisted = 0, 0
    for name, loop, pins, figures in cases:
        predicted = float(figures["error_pct"])
        held = within(loop, predicted)
        verdict = "within" if held else ("outside, listed miss" if name in misses else "outside")
        print(f"{name} simulated_pct={loop:+.3f} pins_pct={pins:+.3f} predicted_pct={predicted:+.3f} "
              f"difference_pct={predicted - loop:+.3f} tolerance_pct={tolerance(loop):.3f} {verdict}")
        if not held:
            outside += 1
            unlisted += name not in misses
    print(f"HAND ANALYSIS {'MET' if outside == 0 else 'UNMET'} {len(cases) - outside} of {len(cases)} within "
          f"{TOLERANCE_POINTS} points or {TOLERANCE_RELATIVE * 100:g} % of the simulated error")
    if unlisted:
        return 3
    return 0


def sensitivity(cases):
    """For each term, the cases where a factor of 2 in it and its sign swapped would both fall outside,
    each with the smaller of the two distances past the tolerance, in points."""
    names = sorted({key for *_, figures in cases for key in figures if key.startswith("term_")})
    report = {}
    for key in names:
        caught = []
        for name, loop, _, figures in cases:
            predicted, term = float(figures["error_pct"]), float(figures.get(key, 0.0))
            doubled, swapped = predicted + term, predicted - 2 * term
            if not within(loop, doubled) and not within(loop, swapped):
                margin = min(abs(doubled - loop), abs(swapped - loop)) - tolerance(loop)
                caught.append((name, margin))
        report[key[len("term_"):-len("_pct")]] = caught
    return report


def print_sensitivity(cases):
    """Prints where each term is caught; returns the number of terms caught nowhere."""
    unchecked = 0
    for term, caught in sensitivity(cases).items():
        if caught:
            name, margin = max(caught, key=lambda c: c[1])
            print(f"term {term}: doubled and sign swapped both outside at {len(caught)} of {len(cases)} points, "
                  f"widest {margin:.3f} points past the tolerance at {name}")
        else:
            print(f"term {term}: doubled and sign swapped both outside at no point")
            unchecked += 1
    return unchecked


def trim_step(it_lsb, rt, ut):
    """Change of ln Iz for one trim code up.

    it_lsb is the rise of the DAC's sink current at VREFB for that code; it lowers VREFB by
    it_lsb * rt, and Iz follows exp((VREFA - VREFB) / ut), so a higher code raises Iz."""
    return it_lsb * rt / ut


def main(argv=None):
    parser = argparse.ArgumentParser(description="Holds panloop analyse against ngspice at fixed points.")
    parser.add_argument("--netlist", default=NETLIST)
    parser.add_argument("--jobs", type=int, default=2)
    parser.add_argument("--terms", action="store_true", help="print each case's predicted terms")
    args = parser.parse_args(argv)
    jobs = [lambda c=c: cell_case(c, args.netlist) for c in CELL_CORNERS]
    jobs += [lambda c=c: unbuffered_case(c) for c in UNBUFFERED_CORNERS]
    jobs += [lambda i=i, case=case: forced_case(i, *case) for i, case in enumerate(FORCED)]
    cases, failed = [], 0
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        for future in [pool.submit(job) for job in jobs]:
            try:
                cases += future.result()
            except (SimError, OSError) as e:
                print(f"FAIL {e}")
                failed += 1
    status = judge(cases, listed_misses())
    unchecked = print_sensitivity(cases)
    if args.terms:
        for name, _, _, figures in cases:
            terms = " ".join(f"{k[5:-4]}={v}" for k, v in figures.items() if k.startswith("term_"))
            print(f"{name} beta_z={figures['beta_z']} beta_x2={figures['beta_x2']} {terms}")
    if failed:
        print(f"HAND ANALYSIS FAIL {failed} runs gave no figure")
        return 1
    if unchecked:
        print(f"HAND ANALYSIS FAIL {unchecked} terms are caught at no point")
        return 1
    return status


if __name__ == "__main__":
    sys.exit(main())
