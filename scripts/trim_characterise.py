#!/usr/bin/env python3
import argparse
import csv
import math
import re
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

from hand_analysis import trim_step  # noqa: E402
from kit_sim import (  # noqa: E402
    CELL, FIXTURE, MID_CODE, NETLIST, SimError, cell_netlist, corners, fixture_lines, ngspice, prepare, read_table,
    trim_sources)

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "trim_characterise"

BITS = 6
CODES = 2**BITS
INPUT_UA = 10.0  # Ix and Iy, where a plain operating point converges at every corner
TT_TEMPERATURES = {"tt_cold": -40, "tt_hot": 125}

RANGE_MIN = 0.30  # ln Iz on each side of the mid code
SHIFT_MAX_PCT = 0.5
PREDICTION_TOLERANCE = 0.10

# trim current devices; for It = 0 their drains move from VREFB to VREFA
TRIM_DRAINS = ("XMTCF", "XMTCD")
DAC_CURRENT = "@n.xdut.xmtcd.nsg13_hv_nmos[ids]"
# dc resistance of Rt that the r3_cmc model reports at its operating point
RT_RESISTANCE = "@n.xdut.xrt.nr1[r_dc]"
TABLE_COLUMNS = [f"v(trim{k})" for k in range(BITS)] + ["iz", "idac", "rt"]
# TRIM sources by bit, as kit_sim writes them
SOURCES = [line.split()[0] for line in trim_sources()]

BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19


@dataclass
class Condition:
    name: str
    temperature: float
    iz: np.ndarray = None
    idac: np.ndarray = None
    rt: np.ndarray = None
    iz_it0: float = math.nan
    reason: str = ""

    @property
    def measured(self):
        return not self.reason


@dataclass
class Figures:
    step: float
    low: float
    high: float
    dnl: float
    dnl_code: int
    reversals: list
    shift_pct: float

    @property
    def monotonic(self):
        return not self.reversals


# CONDITIONS
def setting(model_lines, pattern):
    found = [m.group(1) for m in (re.fullmatch(pattern, line) for line in model_lines) if m]
    if len(found) != 1:
        raise SimError(f"the header has {len(found)} lines matching {pattern}")
    return float(found[0])


def temperature(model_lines):
    return setting(model_lines, r"\.temp (\S+)")


def supply(model_lines):
    return setting(model_lines, r"\.param vdd=(\S+)")


def conditions(table=None):
    """Condition name to (title, model lines): the corners, then the tt corner at other temperatures."""
    table = dict(table or corners())
    if "tt" not in table:
        raise SimError("the limits file has no tt corner")
    title, lines = table["tt"]
    temperature(lines)  # exactly one .temp line to move
    for name, temp in TT_TEMPERATURES.items():
        moved = [f".temp {temp}" if re.fullmatch(r"\.temp \S+", line) else line for line in lines]
        table[name] = (f"{title}, moved to {temp} C", moved)
    return table


# NETLIST
def without_trim_current(netlist):
    """The cell with It = 0: the trim current devices drain into VREFA, so Rt carries none of their current."""
    lines = netlist.splitlines()
    for device in TRIM_DRAINS:
        found = [k for k, line in enumerate(lines) if line.split()[:1] and line.split()[0].upper() == device]
        if len(found) != 1:
            raise SimError(f"the netlist has {len(found)} lines of {device}")
        fields = lines[found[0]].split()
        drain = fields[1] if len(fields) > 1 else "nothing"
        if drain.upper() != "VREFB":
            raise SimError(f"{device} drains into {drain}, not VREFB")
        fields[1] = "VREFA"
        lines[found[0]] = " ".join(fields)
    return "\n".join(lines) + "\n"


def trim_drivers(fixture_text):
    """Line number, element and pin of each fixture element on a TRIM pin."""
    found = []
    for number, line in enumerate(fixture_text.splitlines(), 1):
        # inline comments start at ; or at a $ after a space
        fields = re.split(r";|\s\$", line, maxsplit=1)[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        pins = [node.upper() for node in fields[1:] if re.fullmatch(r"TRIM\d+", node, re.IGNORECASE)]
        found += [(number, fields[0], pin) for pin in pins]
    return found


def check_fixture(fixture_text, name="fixture"):
    """Fails if the fixture drives a TRIM pin, since the decks here write their own TRIM sources."""
    found = trim_drivers(fixture_text)
    if found:
        listed = ", ".join(f"{pin} by {element} on line {number}" for number, element, pin in found)
        raise SimError(f"{name} drives {listed}; the trim decks drive TRIM[{BITS - 1}:0] themselves "
                       "and would double the sources")


# DECKS
def bench(title, model_lines, cell, code):
    """The cell in the benches' fixture at Ix = Iy = 10 uA with the trim at code."""
    return [
        f"* {title}",
        *model_lines,
        f".include {cell}",
        *fixture_lines(code),
        f"IX FD 0 {INPUT_UA:g}u",
        f"IY VDDF FY {INPUT_UA:g}u",
    ]


def measure_lines(table):
    return [
        "op",
        "let iz = -i(vz)",
        f"let idac = {DAC_CURRENT}",
        f"let rt = {RT_RESISTANCE}",
        f"wrdata {table} {' '.join(TABLE_COLUMNS)}",
        "unset wr_vecnames",
    ]


def control(body):
    return [".control", "set wr_singlescale", "set wr_vecnames", "set appendwrite", *body, ".endc", ".end", ""]


def codes_deck(title, model_lines, cell):
    """Every code in order, one operating point each; TRIM5 is the outer loop."""
    body = []
    for k in reversed(range(BITS)):
        body += [f"foreach level{k} 0 {supply(model_lines):g}", f"alter {SOURCES[k]} dc = $level{k}"]
    body += measure_lines("table.dat") + ["end"] * BITS
    return "\n".join(bench(title, model_lines, cell, 0) + control(body))


def mid_code_deck(title, model_lines, cell):
    return "\n".join(bench(title, model_lines, cell, MID_CODE) + control(measure_lines("table_it0.dat")))


# TABLES
def decode(levels, vdd):
    """Trim code of each row from the six TRIM pin voltages, a bit set above VDD / 2."""
    bits = np.asarray(levels, dtype=float) > vdd / 2
    return (bits * (1 << np.arange(len(bits)))[:, None]).sum(axis=0)


def read_codes(path, vdd, codes):
    """Iz, DAC current and Rt by row; the rows must hold exactly the codes asked, in order."""
    table = read_table(path, TABLE_COLUMNS)
    found = decode([table[f"v(trim{k})"] for k in range(BITS)], vdd)
    if len(found) != len(codes):
        raise SimError(f"{Path(path).name} holds {len(found)} rows, not {len(codes)}")
    wrong = np.flatnonzero(found != np.asarray(codes))
    if wrong.size:
        row = wrong[0]
        raise SimError(f"{Path(path).name} row {row + 1} holds code {found[row]}, not {codes[row]}")
    if not np.all(table["iz"] > 0):
        raise SimError(f"{Path(path).name} has an Iz that is not positive")
    return table


# FIGURES
def ranges(ln_iz, mid=MID_CODE):
    return float(ln_iz[0] - ln_iz[mid]), float(ln_iz[-1] - ln_iz[mid])


def worst_dnl(ln_iz):
    """Largest |step / mean step - 1| in LSB, and the code the step leaves."""
    steps = np.diff(ln_iz)
    step = np.mean(steps)
    if step == 0:
        return math.inf, 0
    dnl = np.abs(steps / step - 1)
    code = int(np.argmax(dnl))
    return float(dnl[code]), code


def reversals(ln_iz):
    """Codes whose step to the next code runs against the trim's direction, the largest first."""
    steps = np.diff(ln_iz) * (1 if ln_iz[-1] >= ln_iz[0] else -1)
    return sorted(np.flatnonzero(steps <= 0).tolist(), key=lambda code: (steps[code], code))


def shift_pct(iz_mid, iz_it0):
    return 100 * (iz_mid / iz_it0 - 1)


def figures(iz, iz_it0):
    ln_iz = np.log(np.asarray(iz, dtype=float))
    low, high = ranges(ln_iz)
    dnl, dnl_code = worst_dnl(ln_iz)
    return Figures(float(np.mean(np.diff(ln_iz))), low, high, dnl, dnl_code, reversals(ln_iz),
                   shift_pct(iz[MID_CODE], iz_it0))


def unmet(found):
    """A reason for each limit missed."""
    reasons = []
    if not found.low <= -RANGE_MIN:
        reasons.append(f"range below the mid code {found.low:+.4f}, not down to -{RANGE_MIN:.2f}")
    if not found.high >= RANGE_MIN:
        reasons.append(f"range above the mid code {found.high:+.4f}, not up to +{RANGE_MIN:.2f}")
    if not found.monotonic:
        reasons.append(f"{len(found.reversals)} steps against the trim, the largest from code {found.reversals[0]}")
    if not abs(found.shift_pct) <= SHIFT_MAX_PCT:
        reasons.append(f"mid-code shift {found.shift_pct:+.3f} % beyond {SHIFT_MAX_PCT:g} %")
    return reasons


# PREDICTION
def thermal_voltage(temperature_c):
    return BOLTZMANN * (temperature_c + 273.15) / CHARGE


def step_prediction(condition, code=MID_CODE):
    """Simulated and predicted ln Iz step from code to code + 1, with the LSB current and Rt used."""
    simulated = math.log(condition.iz[code + 1] / condition.iz[code])
    # rise of the DAC's sink current at VREFB
    it_lsb = condition.idac[code + 1] - condition.idac[code]
    rt = (condition.rt[code] + condition.rt[code + 1]) / 2
    return simulated, trim_step(it_lsb, rt, thermal_voltage(condition.temperature)), it_lsb, rt


def prediction_holds(simulated, predicted, tolerance=PREDICTION_TOLERANCE):
    return np.sign(predicted) == np.sign(simulated) and abs(predicted - simulated) <= tolerance * abs(simulated)


# RUNS
def measure(name, title, model_lines, netlist, netlist_it0, out):
    condition = Condition(name, math.nan)
    folder = out / name
    try:
        condition.temperature = temperature(model_lines)
        vdd = supply(model_lines)
        shutil.rmtree(folder, ignore_errors=True)
        prepare(folder)
        (folder / "cell.spice").write_text(netlist)
        (folder / "cell_it0.spice").write_text(netlist_it0)

        heading = f"trim codes of {CELL} at {title}, Ix = Iy = {INPUT_UA:g} uA"
        (folder / "codes.sp").write_text(codes_deck(heading, model_lines, "cell.spice"))
        ngspice(folder, "codes.sp")
        table = read_codes(folder / "table.dat", vdd, list(range(CODES)))
        condition.iz, condition.idac, condition.rt = table["iz"], table["idac"], table["rt"]

        heading = f"mid code of {CELL} with It = 0 at {title}, Ix = Iy = {INPUT_UA:g} uA"
        (folder / "it0.sp").write_text(mid_code_deck(heading, model_lines, "cell_it0.spice"))
        ngspice(folder, "it0.sp")
        condition.iz_it0 = float(read_codes(folder / "table_it0.dat", vdd, [MID_CODE])["iz"][0])
    except SimError as e:
        condition.reason = str(e)
    except OSError as e:
        condition.reason = f"{e.filename or folder}: {e.strerror}"
    return condition


# REPORT
HEADING = f"{'condition':<10} {'temp_c':>6} {'step':>8} {'range_low':>9} {'range_high':>10} " \
          f"{'dnl_lsb':>7} {'dnl_code':>8} {'monotonic':>9} {'shift_pct':>9}"


def row_text(condition, found):
    return (f"{condition.name:<10} {condition.temperature:>6g} {found.step:>8.5f} {found.low:>+9.4f} "
            f"{found.high:>+10.4f} {found.dnl:>7.3f} {found.dnl_code:>8d} {'yes' if found.monotonic else 'no':>9} "
            f"{found.shift_pct:>+9.3f}")


def write_tables(results, out):
    out.mkdir(parents=True, exist_ok=True)
    measured = [c for c in results if c.measured]
    with open(out / "trim_figures.csv", "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["condition", "temp_c", "step", "range_low", "range_high", "dnl_lsb", "dnl_code",
                         "monotonic", "shift_pct", "verdict"])
        for condition in results:
            if not condition.measured:
                writer.writerow([condition.name, f"{condition.temperature:g}"] + [""] * 7 + ["not measured"])
                continue
            found = figures(condition.iz, condition.iz_it0)
            writer.writerow([condition.name, f"{condition.temperature:g}", f"{found.step:.6f}", f"{found.low:.5f}",
                             f"{found.high:.5f}", f"{found.dnl:.4f}", found.dnl_code,
                             "yes" if found.monotonic else "no", f"{found.shift_pct:.4f}",
                             "unmet" if unmet(found) else "met"])
    with open(out / "trim_codes.csv", "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["code"] + [f"iz_ua_{c.name}" for c in measured])
        for code in range(CODES):
            writer.writerow([code] + [f"{1e6 * c.iz[code]:.8g}" for c in measured])


def draw(results, names, path):
    figure, axes = plt.subplots(figsize=(7.5, 4.6))
    for condition in results:
        if condition.measured and condition.name in names:
            axes.plot(range(CODES), np.log(1e6 * condition.iz), marker=".", label=condition.name)
    axes.axvline(MID_CODE, color="grey", linewidth=0.5)
    axes.set_xlabel("trim code")
    axes.set_ylabel("ln (Iz / 1 uA)")
    axes.set_title(f"{CELL}, Ix = Iy = {INPUT_UA:g} uA")
    axes.grid(True, linewidth=0.3)
    axes.legend()
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, bbox_inches="tight")
    plt.close(figure)


def report(results, stream=None):
    """Print the table, the unmet limits, the step prediction and the verdict; return the exit status."""
    stream = stream or sys.stdout
    print(HEADING, file=stream)
    outside = 0
    for condition in results:
        if not condition.measured:
            print(f"{condition.name:<10} FAIL {condition.reason}", file=stream)
            continue
        found = figures(condition.iz, condition.iz_it0)
        print(row_text(condition, found), file=stream)
        reasons = unmet(found)
        for reason in reasons:
            print(f"{condition.name:<10} UNMET {reason}", file=stream)
        outside += bool(reasons)

    typical = next((c for c in results if c.name == "tt" and c.measured), None)
    predicted_ok = False
    if typical is None:
        print("step prediction: FAIL no measured tt condition", file=stream)
    else:
        simulated, predicted, it_lsb, rt = step_prediction(typical)
        predicted_ok = prediction_holds(simulated, predicted)
        print(f"step prediction tt code {MID_CODE} to {MID_CODE + 1}: it_lsb_na={1e9 * it_lsb:.2f} rt_ohm={rt:.1f} "
              f"ut_mv={1e3 * thermal_voltage(typical.temperature):.3f} predicted={predicted:.5f} "
              f"simulated={simulated:.5f} difference_pct={100 * (predicted / simulated - 1):+.1f} "
              f"{'within' if predicted_ok else 'outside'} {100 * PREDICTION_TOLERANCE:g} %", file=stream)

    missing = sum(not c.measured for c in results)
    if results and not missing and typical is not None and not outside and predicted_ok:
        print("TRIM MET", file=stream)
        return 0
    counts = f"{outside} of {len(results)} conditions outside the limits"
    if not predicted_ok:
        counts += ", step prediction failed"
    if missing or typical is None or not results:
        print(f"TRIM UNMET ({counts}, {missing} not measured)", file=stream)
        return 1
    print(f"TRIM UNMET ({counts})", file=stream)
    return 3


# COMMAND LINE
def positive(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a whole number")
    if value < 1:
        raise argparse.ArgumentTypeError("at least one worker")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="ln Iz of every trim code of the squaring-reciprocal cell")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--workers", type=positive, default=2)
    parser.add_argument("--png", type=Path, default=OUT / "trim_codes.png",
                        help="where the figure goes; --png doc/trim_codes.png refreshes the datasheet's")
    args = parser.parse_args(argv)

    try:
        netlist = cell_netlist(args.netlist)
        netlist_it0 = without_trim_current(netlist)
        table = conditions()
        check_fixture(FIXTURE.read_text(), FIXTURE.name)
    except SimError as e:
        print(f"trim_characterise: {e}", file=sys.stderr)
        return 1
    except OSError as e:
        print(f"trim_characterise: {e.filename}: {e.strerror}", file=sys.stderr)
        return 1
    if shutil.which("ngspice") is None:
        print("trim_characterise: no ngspice on the path", file=sys.stderr)
        return 1

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = [pool.submit(measure, name, title, lines, netlist, netlist_it0, OUT)
                for name, (title, lines) in table.items()]
        results = [job.result() for job in jobs]
    status = report(results)
    write_tables(results, OUT)
    draw(results, [name for name in table if name not in TT_TEMPERATURES], args.png)
    return status


if __name__ == "__main__":
    sys.exit(main())
