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

import kit_sim  # noqa: E402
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
# an op stops once Iz moves by less than ngspice's default reltol of 1e-3, so 0.1 % is the least shift it resolves
RESOLUTION_PCT = 0.1
PREDICTION_TOLERANCE = 0.10
# the corners' mean steps lie within 2 % of ln N / (32 k); a halved, doubled or reversed step is 50 % or more away
DESIGNED_TOLERANCE = 0.10

# switches that steer the trim currents into VREFB; for It = 0 their drains move to VREFA
TRIM_SWITCHES = ("XMTSFL", "XMTSDL")
DAC_CURRENT = "@n.xdut.xmtcd.nsg13_hv_nmos[ids]"
# dc resistance of Rt that the r3_cmc model reports at its operating point
RT_RESISTANCE = "@n.xdut.xrt.nr1[r_dc]"
TABLE_COLUMNS = [f"v(trim{k})" for k in range(BITS)] + ["v(trimoff)", "iz", "idac", "rt"]
# TRIM sources by bit, as kit_sim writes them
SOURCES = [line.split()[0] for line in trim_sources()[:BITS]]

# mismatch samples as signoff draws them at tt: library, typical section, mismatch section
MISMATCH_LIBRARIES = {
    "cornerMOSlv.lib": ("mos_tt", "mos_tt_mismatch"),
    "cornerMOShv.lib": ("mos_tt", "mos_tt_mismatch"),
    "cornerRES.lib": ("res_typ", "res_typ_mismatch"),
    "cornerCAP.lib": ("cap_typ", "cap_typ_mismatch"),
    "cornerHBT.lib": ("hbt_typ", "hbt_typ_mismatch"),
}
MISMATCH_CODES = list(range(24, 41))  # both sides of the major carry and of the carries at 28 and 36
LARGE_STEPS = (1.5, 2.0)  # designed steps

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
    iz_off: float = math.nan
    reason: str = ""

    @property
    def measured(self):
        return not self.reason


@dataclass
class Sample:
    seed: int
    codes: list
    iz: np.ndarray = None
    reason: str = ""

    @property
    def measured(self):
        return not self.reason


@dataclass
class Spread:
    largest: float
    largest_code: int
    smallest: float
    smallest_code: int
    reversals: list


@dataclass
class Figures:
    step: float
    low: float
    high: float
    dnl: float
    dnl_code: int
    reversals: list
    shift_pct: float
    off_shift_pct: float = math.nan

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
    """The cell with It = 0: the switches that TRIMOFF low turns on drain into VREFA, so Rt carries no trim current."""
    lines = netlist.splitlines()
    for device in TRIM_SWITCHES:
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
    """Line number, element and pin of each fixture element on a TRIM or TRIMOFF pin."""
    found = []
    for number, line in enumerate(fixture_text.splitlines(), 1):
        # inline comments start at ; or at a $ after a space
        fields = re.split(r";|\s\$", line, maxsplit=1)[0].split()
        if not fields or fields[0].startswith("*"):
            continue
        pins = [node.upper() for node in fields[1:] if re.fullmatch(r"TRIM(\d+|OFF)", node, re.IGNORECASE)]
        found += [(number, fields[0], pin) for pin in pins]
    return found


def check_fixture(fixture_text, name="fixture"):
    """Fails if the fixture drives a TRIM or TRIMOFF pin, since the decks here write their own sources."""
    found = trim_drivers(fixture_text)
    if found:
        listed = ", ".join(f"{pin} by {element} on line {number}" for number, element, pin in found)
        raise SimError(f"{name} drives {listed}; the trim decks drive TRIM[{BITS - 1}:0] and TRIMOFF "
                       "themselves and would double the sources")


def designed_step(path):
    """ln N / (32 k), from the 1:N PTAT core and the k resistor segments drawn in the cell."""
    try:
        return kit_sim.measure.designed_trim_span(str(path)) / MID_CODE
    except kit_sim.measure.MeasureError as e:
        raise SimError(str(e)) from None


# DECKS
def bench(title, model_lines, cell, code, off=False):
    """The cell in the benches' fixture at Ix = Iy = 10 uA with the trim at code, and TRIMOFF high when off."""
    return [
        f"* {title}",
        *model_lines,
        f".include {cell}",
        *fixture_lines(code, off),
        f"IX FD 0 {INPUT_UA:g}u",
        f"IY FDY 0 {INPUT_UA:g}u",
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


def mid_code_deck(title, model_lines, cell, table, off=False):
    return "\n".join(bench(title, model_lines, cell, MID_CODE, off) + control(measure_lines(table)))


def walk_deck(title, model_lines, cell, codes):
    """The given codes in order, one operating point each."""
    vdd = supply(model_lines)
    body = []
    for code in codes:
        body += [f"alter {SOURCES[k]} dc = {vdd if code >> k & 1 else 0:g}" for k in range(BITS)]
        body += measure_lines("table.dat")
    return "\n".join(bench(title, model_lines, cell, codes[0]) + control(body))


def mismatch_lines(model_lines, seed):
    """The tt header with the kit's mismatch sections, drawn from seed."""
    lines, swapped, seeds = [], [], 0
    for line in model_lines:
        fields = line.split()
        library = Path(fields[1]).name if fields[:1] == [".lib"] and len(fields) == 3 else None
        if library in MISMATCH_LIBRARIES and fields[2] == MISMATCH_LIBRARIES[library][0]:
            line = f".lib {fields[1]} {MISMATCH_LIBRARIES[library][1]}"
            swapped.append(library)
        elif re.fullmatch(r"\.option seed=\S+", line.strip()):
            line = f".option seed={seed}"
            seeds += 1
        lines.append(line)
    for library, (typical, _) in MISMATCH_LIBRARIES.items():
        if swapped.count(library) != 1:
            raise SimError(f"the header has {swapped.count(library)} lines of {library} {typical}")
    if seeds != 1:
        raise SimError(f"the header has {seeds} .option seed lines")
    return lines


# TABLES
def decode(levels, vdd):
    """Trim code of each row from the six TRIM pin voltages, a bit set above VDD / 2."""
    bits = np.asarray(levels, dtype=float) > vdd / 2
    return (bits * (1 << np.arange(len(bits)))[:, None]).sum(axis=0)


def read_codes(path, vdd, codes, off=False):
    """Iz, DAC current and Rt by row; the rows must hold exactly the codes asked, in order, and TRIMOFF as asked."""
    table = read_table(path, TABLE_COLUMNS)
    found = decode([table[f"v(trim{k})"] for k in range(BITS)], vdd)
    if len(found) != len(codes):
        raise SimError(f"{Path(path).name} holds {len(found)} rows, not {len(codes)}")
    wrong = np.flatnonzero(found != np.asarray(codes))
    if wrong.size:
        row = wrong[0]
        raise SimError(f"{Path(path).name} row {row + 1} holds code {found[row]}, not {codes[row]}")
    wrong = np.flatnonzero((table["v(trimoff)"] > vdd / 2) != off)
    if wrong.size:
        raise SimError(f"{Path(path).name} row {wrong[0] + 1} has TRIMOFF {'low' if off else 'high'}")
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


def figures(iz, iz_it0, iz_off=math.nan):
    ln_iz = np.log(np.asarray(iz, dtype=float))
    low, high = ranges(ln_iz)
    dnl, dnl_code = worst_dnl(ln_iz)
    return Figures(float(np.mean(np.diff(ln_iz))), low, high, dnl, dnl_code, reversals(ln_iz),
                   shift_pct(iz[MID_CODE], iz_it0), shift_pct(iz_off, iz_it0))


def condition_figures(condition):
    return figures(condition.iz, condition.iz_it0, condition.iz_off)


def designed_holds(step, designed, tolerance=DESIGNED_TOLERANCE):
    return abs(step - designed) <= tolerance * abs(designed)


def from_designed_pct(step, designed):
    return 100 * (step / designed - 1)


def spread(ln_iz, codes, designed):
    """Largest and smallest step in designed steps with the codes they leave, and each code not above the one before."""
    rises = np.diff(ln_iz)
    steps = rises / designed
    high, low = int(np.argmax(steps)), int(np.argmin(steps))
    return Spread(float(steps[high]), codes[high], float(steps[low]), codes[low],
                  [codes[k + 1] for k in np.flatnonzero(rises <= 0)])


def unmet(found, designed):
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
    if not abs(found.off_shift_pct) <= RESOLUTION_PCT:
        reasons.append(f"trim-off shift {found.off_shift_pct:+.3f} % beyond the {RESOLUTION_PCT:g} % resolution")
    if not designed_holds(found.step, designed):
        reasons.append(f"step {found.step:.5f} is {from_designed_pct(found.step, designed):+.1f} % from the designed "
                       f"{designed:.5f}, beyond {100 * DESIGNED_TOLERANCE:g} %")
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
        (folder / "it0.sp").write_text(mid_code_deck(heading, model_lines, "cell_it0.spice", "table_it0.dat"))
        ngspice(folder, "it0.sp")
        condition.iz_it0 = float(read_codes(folder / "table_it0.dat", vdd, [MID_CODE])["iz"][0])

        heading = f"mid code of {CELL} with TRIMOFF high at {title}, Ix = Iy = {INPUT_UA:g} uA"
        (folder / "off.sp").write_text(mid_code_deck(heading, model_lines, "cell.spice", "table_off.dat", off=True))
        ngspice(folder, "off.sp")
        condition.iz_off = float(read_codes(folder / "table_off.dat", vdd, [MID_CODE], off=True)["iz"][0])
    except SimError as e:
        condition.reason = str(e)
    except OSError as e:
        condition.reason = f"{e.filename or folder}: {e.strerror}"
    return condition


def measure_sample(seed, title, model_lines, netlist, out, codes=MISMATCH_CODES):
    """Iz over the codes for the mismatch sample drawn from seed."""
    sample = Sample(seed, list(codes))
    folder = out / f"sample_{seed}"
    try:
        lines = mismatch_lines(model_lines, seed)
        vdd = supply(lines)
        shutil.rmtree(folder, ignore_errors=True)
        prepare(folder)
        (folder / "cell.spice").write_text(netlist)
        heading = (f"trim codes {codes[0]} to {codes[-1]} of {CELL} at {title}, mismatch seed {seed}, "
                   f"Ix = Iy = {INPUT_UA:g} uA")
        (folder / "codes.sp").write_text(walk_deck(heading, lines, "cell.spice", sample.codes))
        ngspice(folder, "codes.sp")
        sample.iz = read_codes(folder / "table.dat", vdd, sample.codes)["iz"]
    except SimError as e:
        sample.reason = str(e)
    except OSError as e:
        sample.reason = f"{e.filename or folder}: {e.strerror}"
    return sample


# REPORT
HEADING = f"{'condition':<10} {'temp_c':>6} {'step':>8} {'designed':>8} {'from_designed_pct':>17} " \
          f"{'range_low':>9} {'range_high':>10} {'dnl_lsb':>7} {'dnl_code':>8} {'monotonic':>9} {'shift_pct':>9} " \
          f"{'off_shift_pct':>13}"


def row_text(condition, found, designed):
    return (f"{condition.name:<10} {condition.temperature:>6g} {found.step:>8.5f} {designed:>8.5f} "
            f"{from_designed_pct(found.step, designed):>+17.1f} {found.low:>+9.4f} {found.high:>+10.4f} "
            f"{found.dnl:>7.3f} {found.dnl_code:>8d} {'yes' if found.monotonic else 'no':>9} {found.shift_pct:>+9.3f} "
            f"{found.off_shift_pct:>+13.4f}")


def write_tables(results, designed, out):
    out.mkdir(parents=True, exist_ok=True)
    measured = [c for c in results if c.measured]
    with open(out / "trim_figures.csv", "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["condition", "temp_c", "step", "designed_step", "range_low", "range_high", "dnl_lsb",
                         "dnl_code", "monotonic", "shift_pct", "off_shift_pct", "verdict"])
        for condition in results:
            if not condition.measured:
                writer.writerow([condition.name, f"{condition.temperature:g}"] + [""] * 9 + ["not measured"])
                continue
            found = condition_figures(condition)
            writer.writerow([condition.name, f"{condition.temperature:g}", f"{found.step:.6f}", f"{designed:.6f}",
                             f"{found.low:.5f}", f"{found.high:.5f}", f"{found.dnl:.4f}", found.dnl_code,
                             "yes" if found.monotonic else "no", f"{found.shift_pct:.4f}", f"{found.off_shift_pct:.5f}",
                             "unmet" if unmet(found, designed) else "met"])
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


def report(results, designed, stream=None):
    """Print the table, the unmet limits, the step prediction and the verdict; return the exit status."""
    stream = stream or sys.stdout
    print(f"designed step ln N / (32 k) = {designed:.5f}, within {100 * DESIGNED_TOLERANCE:g} % of each condition's "
          "mean step", file=stream)
    print(f"trim-off shift against It = 0 within the {RESOLUTION_PCT:g} % resolution of an op", file=stream)
    print(HEADING, file=stream)
    outside = 0
    for condition in results:
        if not condition.measured:
            print(f"{condition.name:<10} FAIL {condition.reason}", file=stream)
            continue
        found = condition_figures(condition)
        print(row_text(condition, found, designed), file=stream)
        reasons = unmet(found, designed)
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


# MISMATCH REPORT
def spreads(samples, designed):
    return {s.seed: spread(np.log(s.iz), s.codes, designed) for s in samples if s.measured}


def mismatch_report(samples, designed, stream=None):
    """Print the steps and reversals of each sample and over all; return the exit status."""
    stream = stream or sys.stdout
    found = spreads(samples, designed)
    print(f"designed step ln N / (32 k) = {designed:.5f}; steps below are in designed steps", file=stream)
    print(f"{'seed':>4} {'largest':>8} {'at':>7} {'smallest':>8} {'at':>7}  reversals", file=stream)
    for sample in samples:
        if not sample.measured:
            print(f"{sample.seed:>4} FAIL {sample.reason}", file=stream)
            continue
        each = found[sample.seed]
        print(f"{sample.seed:>4} {each.largest:>8.3f} {each.largest_code:>3d}-{each.largest_code + 1:<3d} "
              f"{each.smallest:>8.3f} {each.smallest_code:>3d}-{each.smallest_code + 1:<3d}  "
              f"{' '.join(map(str, each.reversals)) or 'none'}", file=stream)

    if found:
        largest = max(found, key=lambda seed: found[seed].largest)
        smallest = min(found, key=lambda seed: found[seed].smallest)
        print(f"largest step {found[largest].largest:.3f} from code {found[largest].largest_code}, seed {largest}",
              file=stream)
        print(f"smallest step {found[smallest].smallest:.3f} from code {found[smallest].smallest_code}, "
              f"seed {smallest}", file=stream)
        reversed_seeds = [seed for seed in found if found[seed].reversals]
        print(f"samples with a reversal: {len(reversed_seeds)} of {len(found)}"
              + "".join(f"; seed {seed} at {' '.join(map(str, found[seed].reversals))}" for seed in reversed_seeds),
              file=stream)
        for limit in LARGE_STEPS:
            above = sum(each.largest > limit for each in found.values())
            print(f"samples with a step above {limit:g} designed steps: {above} of {len(found)}", file=stream)

        print(f"{'step':>7} {'mean':>6} {'sigma':>6} {'lowest':>6} {'highest':>7}"
              + "".join(f" {f'above_{limit:g}':>9}" for limit in LARGE_STEPS), file=stream)
        codes = next(s.codes for s in samples if s.measured)
        steps = np.array([np.diff(np.log(s.iz)) for s in samples if s.measured]) / designed
        for k, column in enumerate(steps.T):
            sigma = np.std(column, ddof=1) if len(column) > 1 else 0.0
            print(f"{codes[k]:>3d}-{codes[k + 1]:<3d} {np.mean(column):>6.3f} {sigma:>6.3f} "
                  f"{np.min(column):>6.3f} {np.max(column):>7.3f}"
                  + "".join(f" {np.sum(column > limit):>9d}" for limit in LARGE_STEPS), file=stream)

    missing = sum(not s.measured for s in samples)
    if samples and not missing:
        print(f"TRIM MISMATCH REPORTED ({len(samples)} samples)", file=stream)
        return 0
    print(f"TRIM MISMATCH FAILED ({missing} of {len(samples)} samples not measured)", file=stream)
    return 1


def write_mismatch_table(samples, path):
    measured = [s for s in samples if s.measured]
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["code"] + [f"ln_iz_ua_seed_{s.seed}" for s in measured])
        for k, code in enumerate(measured[0].codes if measured else []):
            writer.writerow([code] + [f"{math.log(1e6 * s.iz[k]):.8f}" for s in measured])


def draw_steps(samples, designed, path):
    figure, axes = plt.subplots(figsize=(7.5, 4.6))
    for sample in samples:
        if sample.measured:
            middles = np.array(sample.codes[:-1]) + 0.5
            axes.plot(middles, np.diff(np.log(sample.iz)) / designed, color="tab:blue", alpha=0.3, linewidth=0.8)
    for level in (1.0, *LARGE_STEPS):
        axes.axhline(level, color="grey", linewidth=0.5, linestyle="-" if level == 1.0 else "--")
    axes.axhline(0, color="black", linewidth=0.5)
    axes.set_xlabel("trim code step")
    axes.set_ylabel("step / (ln N / (32 k))")
    axes.set_title(f"{CELL}, {sum(s.measured for s in samples)} mismatch samples, Ix = Iy = {INPUT_UA:g} uA")
    axes.grid(True, linewidth=0.3)
    path.parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=100, bbox_inches="tight")
    plt.close(figure)


def characterise_mismatch(count, workers, title, model_lines, netlist, designed, png):
    with ThreadPoolExecutor(max_workers=workers) as pool:
        jobs = [pool.submit(measure_sample, seed, title, model_lines, netlist, OUT / "mismatch")
                for seed in range(1, count + 1)]
        samples = [job.result() for job in jobs]
    status = mismatch_report(samples, designed)
    write_mismatch_table(samples, OUT / "mismatch_codes.csv")
    draw_steps(samples, designed, png)
    return status


# COMMAND LINE
def positive(text):
    try:
        value = int(text)
    except ValueError:
        raise argparse.ArgumentTypeError(f"{text} is not a whole number")
    if value < 1:
        raise argparse.ArgumentTypeError(f"{value} is below 1")
    return value


def main(argv=None):
    parser = argparse.ArgumentParser(description="ln Iz of every trim code of the squaring-reciprocal cell")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--workers", type=positive, default=2)
    parser.add_argument("--mismatch", type=positive, metavar="SAMPLES",
                        help=f"walk codes {MISMATCH_CODES[0]} to {MISMATCH_CODES[-1]} at tt on mismatch samples "
                             "of seeds 1 to SAMPLES instead of the corners")
    parser.add_argument("--png", type=Path,
                        help="where the figure goes, by default build/trim_characterise/trim_codes.png or "
                             "mismatch_steps.png; --png doc/trim_codes.png refreshes the datasheet's")
    args = parser.parse_args(argv)

    try:
        netlist = cell_netlist(args.netlist)
        designed = designed_step(args.netlist)
        netlist_it0 = without_trim_current(netlist)
        table = conditions()
        mismatch_lines(table["tt"][1], 1)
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

    if args.mismatch:
        title, lines = table["tt"]
        return characterise_mismatch(args.mismatch, args.workers, title, lines, netlist, designed,
                                     args.png or OUT / "mismatch_steps.png")

    with ThreadPoolExecutor(max_workers=args.workers) as pool:
        jobs = [pool.submit(measure, name, title, lines, netlist, netlist_it0, OUT)
                for name, (title, lines) in table.items()]
        results = [job.result() for job in jobs]
    status = report(results, designed)
    write_tables(results, designed, OUT)
    draw(results, [name for name in table if name not in TT_TEMPERATURES], args.png or OUT / "trim_codes.png")
    return status


if __name__ == "__main__":
    sys.exit(main())
