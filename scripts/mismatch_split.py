#!/usr/bin/env python3
import argparse
import csv
import math
import os
import queue
import re
import shutil
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np

import kit_sim
from kit_sim import SimError as SplitError

ROOT = kit_sim.ROOT
OUT = ROOT / "build" / "mismatch_split"
SCALE = "mmscale"

# MODEL FILES WITH A SCALED DRAW
SCALED_FILES = ("sg13g2_moshv_mod_mismatch.lib", "sg13g2_hbt_mod_mismatch.lib", "resistors_mod_mismatch.lib")
MISMATCH_SECTIONS = {"cornerMOShv.lib": "mos_", "cornerHBT.lib": "hbt_", "cornerRES.lib": "res_"}
DRAW = re.compile(r"\b(a?gauss)\(", re.IGNORECASE)

# DEVICE GROUPS
FIXTURE_DEVICES = ("XMFD", "XMFX", "XMFXB")  # the IX and IXB mirror; IY's, where the deck has one, joins them
MOS_MODELS = {"sg13_hv_nmos", "sg13_hv_pmos"}
HBT_MODELS = {"npn13g2", "npn13g2_5t", "npn13g2l", "npn13g2l_5t", "npn13g2v", "npn13g2v_5t"}
RESISTOR_MODELS = {"rppd", "rhigh", "rsil"}
GROUPS = ("fixture", "cell_mos", "hbt", "resistor")

# FIGURES
SEARCH_POINT = (5e-6, 10e-6)  # A, the code search's Ix and Iy at 27 C
GRID_POINTS = 16
WALKS = {"cold": -40, "hot": 125, "room": 27}  # in the bench's order
TRACE_DRIFT = 0.015  # ln; a cell-MOS-only worst cold drift above this is traced device by device
TRACE_SHOWN = 5
POST_DIGITS = 6  # measure.py prints its figures with %.6g
MISS_TOLERANCE_PCT = 1e-3


@dataclass
class Sample:
    folder: Path
    seed: int
    code: int
    post: dict
    deck: str
    cells: str
    groups: dict


@dataclass
class Result:
    sample: str
    variant: str
    device: str = None  # the one cell MOS device scaled off, in a trace run
    figures: dict = None
    reason: str = ""


# KIT MODEL COPY
def closing(text, opening):
    depth = 0
    for index in range(opening, len(text)):
        if text[index] == "(":
            depth += 1
        elif text[index] == ")":
            depth -= 1
            if depth == 0:
                return index
    raise SplitError(f"unbalanced parentheses after {text[opening - 6:opening + 30]!r}")


def first_argument(inner):
    depth = 0
    for index, character in enumerate(inner):
        depth += {"(": 1, ")": -1}.get(character, 0)
        if character == "," and depth == 0:
            return inner[:index].strip()
    raise SplitError(f"a draw with one argument: {inner!r}")


def scaled_draws(text):
    """Every agauss and gauss call of a model file scaled by mmscale, and the number of calls.

    The call itself stays in place, so each device still takes its own number from the random stream
    whatever its scale.
    """
    pieces = []
    position = 0
    count = 0
    for match in DRAW.finditer(text):
        if match.start() < position:
            raise SplitError(f"a draw inside a draw at {text[match.start():match.start() + 40]!r}")
        end = closing(text, match.end() - 1) + 1
        call = text[match.start():end]
        nominal = first_argument(text[match.end():end - 1])
        if not re.fullmatch(r"[\w.]+", nominal):
            nominal = f"({nominal})"
        if match[1].lower() == "agauss":
            scaled = f"{nominal} + {SCALE}*({call} - {nominal})"
        else:
            # nsmm_* counts standard deviations, so the whole draw is the variation
            scaled = f"{SCALE}*{call}"
        pieces += [text[position:match.start()], scaled]
        position = end
        count += 1
    pieces.append(text[position:])
    return "".join(pieces), count


def with_scale_parameter(text, name):
    """mmscale=1 declared beside mm_ok=1 in every subcircuit that draws."""
    text = re.sub(r"(?<![\w.])mm_ok=1(?![\w.])", f"mm_ok=1 {SCALE}=1", text)
    blocks = re.findall(r"^\.subckt\s+(\S+)(.*?)^\.ends", text, re.MULTILINE | re.DOTALL | re.IGNORECASE)
    for subckt, body in blocks:
        if f"{SCALE}*" in body and len(re.findall(rf"(?<![\w.]){SCALE}=1\b", body)) != 1:
            raise SplitError(f"{name}: subcircuit {subckt} draws but declares no single mm_ok=1")
    return text


def kit_models():
    return Path(os.environ.get("PDK_ROOT", "")) / kit_sim.KIT / "libs.tech" / "ngspice" / "models"


def copy_models(destination, source=None):
    """The kit's ngspice model folder, with the mismatch draws of the scaled files under mmscale."""
    source = Path(source or kit_models())
    if not all((source / name).is_file() for name in SCALED_FILES):
        raise SplitError(f"{source}: not the kit's ngspice model folder (no {', '.join(SCALED_FILES)})")
    destination = Path(destination)
    if destination.exists():
        shutil.rmtree(destination)
    shutil.copytree(source, destination)
    for path in sorted(destination.iterdir()):
        # latin-1 keeps the kit's few non-UTF-8 bytes (a micro sign) as they are
        text = path.read_text(encoding="latin-1")
        if path.name in SCALED_FILES:
            text, count = scaled_draws(text)
            if count == 0:
                raise SplitError(f"{source / path.name}: no agauss or gauss draw")
            text = with_scale_parameter(text, path.name)
        path.write_text(absolute_includes(text, destination), encoding="latin-1")
    return destination


def absolute_includes(text, folder):
    """Every .include and .lib of a sibling file pointed at the copy.

    The kit's .spiceinit puts its own model folder on ngspice's sourcepath, and ngspice searches that
    before the including file's folder, so a relative name would read the kit's file, not the copy.
    """
    def moved(match):
        name = match[2].strip("'\"")
        if os.path.isabs(name) or not (folder / name).is_file():
            return match[0]
        return f"{match[1]}{folder / name}"
    return re.sub(r"^(\s*\.(?:include|lib)\s+)(\S+)", moved, text, flags=re.MULTILINE | re.IGNORECASE)


# NETLIST EDITS
def statements(lines):
    """(first, last) line index of every statement, continuation lines included."""
    found = []
    for index, line in enumerate(lines):
        stripped = line.strip()
        if stripped.startswith("+") and found:
            found[-1] = (found[-1][0], index)
        elif stripped and not stripped.startswith("*"):
            found.append((index, index))
    return found


def instances(text):
    """Subcircuit instances as key (scope.name, or the name at the top) to (model, last line index)."""
    lines = text.splitlines()
    scope = ""
    control = False
    found = {}
    for first, last in statements(lines):
        words = " ".join(line.strip().lstrip("+") for line in lines[first:last + 1]).split()
        keyword = words[0].lower()
        if control or keyword == ".control":
            control = keyword != ".endc"
        elif keyword == ".subckt":
            scope = words[1] if len(words) > 1 else ""
        elif keyword == ".ends":
            scope = ""
        elif keyword.startswith("x"):
            positional = []
            for word in words:
                if "=" in word:
                    break
                positional.append(word)
            key = f"{scope}.{words[0]}" if scope else words[0]
            found[key] = (positional[-1].lower(), last)
    return found


def scaled(text, scales):
    """The netlist with mmscale set on the instances named in scales (key to factor)."""
    found = instances(text)
    missing = [key for key in scales if key not in found]
    if missing:
        raise SplitError(f"no instance {', '.join(missing)} in the netlist")
    lines = text.splitlines()
    for key, scale in sorted(scales.items(), key=lambda item: -found[item[0]][1]):
        lines.insert(found[key][1] + 1, f"+ {SCALE}={scale:g}")
    return "\n".join(lines) + "\n"


def with_models(text, models, kit=None):
    """The deck's .lib and .include lines moved from the kit's model folder to models."""
    kit = str(kit or kit_models())
    lines = text.splitlines()
    moved = 0
    for index, line in enumerate(lines):
        words = line.split()
        if len(words) >= 2 and words[0].lower() in (".lib", ".include"):
            path = words[1].strip("'\"")
            if os.path.dirname(path) == kit:
                words[1] = str(Path(models) / os.path.basename(path))
                lines[index] = " ".join(words)
                moved += 1
    if moved == 0:
        raise SplitError(f"the deck reads no model file from {kit}")
    return "\n".join(lines) + "\n"


def grid_step(text):
    """The step of the deck's grid walks, which must all be alike."""
    steps = set(re.findall(r"^dc\s+VGRID\s+0\s+\d+\s+(\S+)\s*$", text, re.MULTILINE | re.IGNORECASE))
    if len(steps) != 1:
        raise SplitError(f"the deck's grid walks have {len(steps)} steps ({', '.join(sorted(steps))}), not one")
    return steps.pop()


def control(code, step, iy_set="vmy"):
    """Fixed code, then the grid walked at -40 C, 125 C and 27 C at the bench's step, with the fixture's
    outputs; iy_set names the source that measures the ideal Iy (VMY itself where IY was ideal)."""
    lines = [".control", "set wr_singlescale", "set wr_vecnames", "set numdgt=15"]
    for bit in range(6):
        value = code >> bit & 1
        lines += [f"alter vn{bit} dc = {value}", f"alter vf{bit} dc = {value}"]
    for name, temperature in WALKS.items():
        lines += [
            f"option temp = {temperature}",
            f"dc VGRID 0 15 {step}",
            "let i_z = -i(vz)",
            "let i_set = i(vmd)",
            "let i_y = i(vmy)",
            f"let i_yset = i({iy_set})",
            "let i_x = i(vmx)",
            "let i_xb = i(vmxb)",
            f"wrdata split_{name}.dat v(grid) i_set i_yset i_y i_z i_x i_xb",
        ]
    return lines + [".endc"]


def with_control(text, code):
    lines = text.splitlines()
    starts = [k for k, line in enumerate(lines) if line.strip().lower() == ".control"]
    ends = [k for k, line in enumerate(lines) if line.strip().lower() == ".endc"]
    if len(starts) != 1 or len(ends) != 1 or ends[0] < starts[0]:
        raise SplitError("no single .control block")
    # decks from before the IY mirror fed IY from an ideal source, so its pin current is the set one
    iy_set = "vmdy" if re.search(r"^VMDY\s", text, re.MULTILINE | re.IGNORECASE) else "vmy"
    return "\n".join(lines[:starts[0]] + control(code, grid_step(text), iy_set) + lines[ends[0] + 1:]) + "\n"


# SAMPLE FOLDER
def read_figures(path):
    values = {}
    for line in path.read_text().splitlines():
        found = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if found:
            try:
                values[found[1]] = float(found[2])
            except ValueError:
                raise SplitError(f"{path}: {found[1]} is {found[2]}, not a number") from None
    return values


def read_sample(folder):
    """A mismatch sample's run folder, checked: its deck, cell netlist, searched code and post figures."""
    folder = Path(folder)
    if not folder.is_dir():
        raise SplitError(f"{folder}: no such sample folder")
    paths = {name: folder / name for name in ("run.sp", "cells.spice", "mismatch_search.dat", "post.log")}
    for path in paths.values():
        if not path.is_file():
            raise SplitError(f"{folder}: no {path.name}, so not a finished mismatch run")
    deck = paths["run.sp"].read_text(errors="replace")
    cells = paths["cells.spice"].read_text(errors="replace")

    seed = re.search(r"^\.options?\s+seed\s*=\s*(\d+)", deck, re.MULTILINE | re.IGNORECASE)
    if not seed:
        raise SplitError(f"{paths['run.sp']}: no .option seed line, so not one mismatch sample")
    for library, section in MISMATCH_SECTIONS.items():
        if not re.search(rf"^\.lib\s+\S*/{re.escape(library)}\s+{section}\w*_mismatch\s*$", deck,
                         re.MULTILINE | re.IGNORECASE):
            raise SplitError(f"{paths['run.sp']}: {library} is not read with a mismatch section")
    try:
        with_models(deck, kit_models())
        with_control(deck, 0)
    except SplitError as e:
        raise SplitError(f"{paths['run.sp']}: {e}") from None
    if not re.search(r"^\.include\s+cells\.spice\s*$", deck, re.MULTILINE | re.IGNORECASE):
        raise SplitError(f"{paths['run.sp']}: cells.spice is not included")
    top = instances(deck)
    for name in FIXTURE_DEVICES:
        if top.get(name, ("",))[0] not in MOS_MODELS:
            raise SplitError(f"{paths['run.sp']}: no fixture device {name} of sg13_hv_pmos or sg13_hv_nmos")
    for source in [f"V{kind}{bit}" for kind in "FN" for bit in range(6)] + ["VMX", "VMXB", "VMD", "VMY", "VZ"]:
        if not re.search(rf"^{source}\s", deck, re.MULTILINE | re.IGNORECASE):
            raise SplitError(f"{paths['run.sp']}: no source {source}, so not the mismatch bench")

    try:
        search = kit_sim.read_table(paths["mismatch_search.dat"], ["code", "settled"])
    except SplitError as e:
        raise SplitError(f"{paths['mismatch_search.dat']}: {e}") from None
    code, settled = search["code"][0], search["settled"][0]
    post = read_figures(paths["post.log"])
    needed = ["trim_code", "trim_miss_pct", "trimmed_cold_error_pct", "trimmed_hot_error_pct"]
    absent = [name for name in needed if name not in post]
    if absent:
        raise SplitError(f"{paths['post.log']}: no {', '.join(absent)}")
    if settled != 1 or code != round(code) or not 0 <= code <= 63:
        raise SplitError(f"{paths['mismatch_search.dat']}: no settled code (code {code:g}, settled {settled:g})")
    if post["trim_code"] != code:
        raise SplitError(f"{folder}: post.log has code {post['trim_code']:g}, mismatch_search.dat {code:g}")

    cell_devices = instances(cells)
    groups = {
        "fixture": [key for key, (model, _) in top.items() if model in MOS_MODELS],
        "cell_mos": [key for key, (model, _) in cell_devices.items() if model in MOS_MODELS],
        "hbt": [key for key, (model, _) in cell_devices.items() if model in HBT_MODELS],
        "resistor": [key for key, (model, _) in cell_devices.items() if model in RESISTOR_MODELS],
    }
    for group in ("cell_mos", "hbt"):
        if not groups[group]:
            raise SplitError(f"{paths['cells.spice']}: no {group} instance")
    return Sample(folder, int(seed[1]), int(code), post, deck, cells, groups)


def variants(sample, off=0.0):
    """Name to device scales: every mismatch, none, each group off, and each group alone."""
    every = [key for group in GROUPS for key in sample.groups[group]]
    found = {"all": {}, "none": {key: off for key in every}}
    for group in GROUPS:
        found[f"no_{group}"] = {key: off for key in sample.groups[group]}
    for group in GROUPS:
        found[f"only_{group}"] = {key: off for key in every if key not in sample.groups[group]}
    return found


def decks(sample, scales, models):
    """run.sp and cells.spice of one variant."""
    top = {key: scale for key, scale in scales.items() if key in sample.groups["fixture"]}
    cell = {key: scale for key, scale in scales.items() if key not in sample.groups["fixture"]}
    deck = with_control(with_models(scaled(sample.deck, top), models), sample.code)
    return deck, scaled(sample.cells, cell)


# FIGURES
def walk(table):
    """Grid points of one walk: the ideal (Ix, Iy) in A, Iz Iyset / Iset^2 and the fixture's
    Ix Ixb Iyset / (Iset^2 Iy)."""
    try:
        rows = kit_sim.measure.grid_points(table["v(grid)"])
    except kit_sim.measure.MeasureError as e:
        raise SplitError(str(e)) from None
    if len(rows) != GRID_POINTS:
        raise SplitError(f"{len(rows)} grid points, not {GRID_POINTS}")
    iset, iyset, iy, iz, ix, ixb = (table[name][rows] for name in ("i_set", "i_yset", "i_y", "i_z", "i_x", "i_xb"))
    if min(iset.min(), iyset.min(), iy.min(), iz.min(), ix.min(), ixb.min()) <= 0:
        raise SplitError("a current of the grid is not positive")
    return {"points": list(zip(iset, iyset)), "ratio": iz * iyset / iset ** 2,
            "fixture": ix * ixb * iyset / (iset ** 2 * iy)}


def point_text(point):
    return f"{point[0] * 1e6:g}/{point[1] * 1e6:g}"


def figures(walks):
    """Residual at the fixed code and drift against the search point, each as its worst grid point."""
    room = walks["room"]
    search = [k for k, (ix, iy) in enumerate(room["points"])
              if math.isclose(ix, SEARCH_POINT[0], rel_tol=1e-6) and math.isclose(iy, SEARCH_POINT[1], rel_tol=1e-6)]
    if not search:
        raise SplitError(f"the grid has no search point {point_text(SEARCH_POINT)} uA")
    reference = math.log(room["ratio"][search[0]])
    found = {"miss_pct": 100 * reference}
    for name in ("cold", "hot"):
        points = walks[name]["points"]
        error = np.abs(walks[name]["ratio"] - 1)
        worst = int(np.argmax(error))
        found[f"{name}_error_pct"] = 100 * error[worst]
        found[f"{name}_error_at"] = point_text(points[worst])
        drift = np.log(walks[name]["ratio"]) - reference
        worst = int(np.argmax(np.abs(drift)))
        found[f"{name}_drift_pct"] = 100 * drift[worst]
        found[f"{name}_drift_at"] = point_text(points[worst])
    cold = walks["cold"]
    worst = int(np.argmax(np.abs(cold["ratio"] - 1)))
    found["fixture_search_pct"] = 100 * math.log(room["fixture"][search[0]])
    found["fixture_cold_pct"] = 100 * math.log(cold["fixture"][worst])
    found["fixture_cold_at"] = point_text(cold["points"][worst])
    found["fixture_points"] = {name: [(point_text(point), 100 * math.log(gain))
                                      for point, gain in zip(walks[name]["points"], walks[name]["fixture"])]
                               for name in WALKS}
    return found


def agrees(value, printed, digits=POST_DIGITS):
    """value rounds to a figure printed with %.{digits}g."""
    if printed == 0:
        return abs(value) < 1e-12
    unit = 10 ** (math.floor(math.log10(abs(printed))) - digits + 1)
    return abs(value - printed) <= 0.51 * unit


def reproduced(sample, found):
    """The all-mismatch run against the sample's own post figures: search miss, cold and hot residual.

    The search reaches its point along another sweep than the grid walk, so its miss is held only to
    the DC solution's own spread (about 1e-6 in ln), not to the printed digits.
    """
    problems = []
    if not abs(found["miss_pct"] - sample.post["trim_miss_pct"]) <= MISS_TOLERANCE_PCT:
        problems.append(f"miss_pct {found['miss_pct']:.7g} against trim_miss_pct {sample.post['trim_miss_pct']:.6g}")
    for ours, theirs in (("cold_error_pct", "trimmed_cold_error_pct"), ("hot_error_pct", "trimmed_hot_error_pct")):
        if not agrees(found[ours], sample.post[theirs]):
            problems.append(f"{ours} {found[ours]:.7g} against {theirs} {sample.post[theirs]:.6g}")
    return problems


# RUNS
def run_variant(sample, variant, scales, device, models, folders, out):
    name = sample.folder.name
    folder = folders.get()
    try:
        deck, cells = decks(sample, scales, models)
        for old in folder.glob("split_*.dat"):
            old.unlink()
        (folder / "run.sp").write_text(deck)
        (folder / "cells.spice").write_text(cells)
        kit_sim.ngspice(folder, "run.sp")
        tables = {}
        for walk_name in WALKS:
            columns = ["v(grid)", "i_set", "i_yset", "i_y", "i_z", "i_x", "i_xb"]
            tables[walk_name] = walk(kit_sim.read_table(folder / f"split_{walk_name}.dat", columns))
        return Result(name, variant, device, figures(tables))
    except SplitError as e:
        keep = out / name
        keep.mkdir(parents=True, exist_ok=True)
        for kind in ("sp", "log"):
            if (folder / f"run.{kind}").is_file():
                shutil.copy(folder / f"run.{kind}", keep / f"failed_{variant}.{kind}")
        reason = str(e).replace(f" in {folder}", "")
        log = folder / "run.log"
        failure = kit_sim.FAILURE_TEXT.search(log.read_text(errors="replace")) if log.is_file() else None
        if failure and failure[0] not in reason:
            line = failure.string[failure.string.rfind("\n", 0, failure.start()) + 1:].splitlines()[0].strip()
            reason += f" ({line})"
        return Result(name, variant, device, reason=f"{reason}; see {keep / f'failed_{variant}.log'}")
    finally:
        folders.put(folder)


def run_all(jobs, models, out, workers):
    folders = queue.Queue()
    for index in range(workers):
        folders.put(kit_sim.prepare(out / "work" / f"worker_{index}"))
    with ThreadPoolExecutor(max_workers=workers) as pool:
        futures = [pool.submit(run_variant, sample, variant, scales, device, models, folders, out)
                   for sample, variant, scales, device in jobs]
        return [future.result() for future in futures]


# TRACE
def needs_trace(alone):
    """alone: group to its worst cold drift in ln with every other group off."""
    cell = alone.get("cell_mos")
    if cell is None:
        return False
    return abs(cell) > TRACE_DRIFT or all(abs(cell) >= abs(value) for value in alone.values())


def trace_jobs(sample, found, mode, off):
    """One run a cell MOS device scaled off alone, when the mode and the group figures ask for it."""
    alone = {group: found[f"only_{group}"]["cold_drift_pct"] / 100
             for group in GROUPS if found.get(f"only_{group}") is not None}
    if found.get("all") is None or mode == "never":
        return []
    if mode == "auto" and not (len(alone) == len(GROUPS) and needs_trace(alone)):
        return []
    return [(sample, f"no_{device}", {device: off}, device) for device in sample.groups["cell_mos"]]


def rank(every, drifts):
    """(device, change, drift) by the size of the change, largest first.

    every is the worst cold drift with all mismatch, drifts each device's with that device off; the
    change is how much the device adds to the worst |drift|, negative where it offsets another source.
    """
    changes = [(device, abs(every) - abs(drift), drift) for device, drift in drifts.items()]
    return sorted(changes, key=lambda item: -abs(item[1]))


# OUTPUT
COLUMNS = ["variant", "miss_pct", "cold_error_pct", "cold_error_at", "hot_error_pct", "hot_error_at",
           "cold_drift_pct", "cold_drift_at", "hot_drift_pct", "hot_drift_at", "fixture_search_pct",
           "fixture_cold_pct", "fixture_cold_at", "reason"]


def cell_text(value):
    return f"{value:.4f}" if isinstance(value, float) else str(value)


def write_csv(path, results, extra=None):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = (extra or []) + COLUMNS
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(names)
        for result, values in results:
            row = dict(values, variant=result.variant, reason=result.reason, **(result.figures or {}))
            writer.writerow([cell_text(row[name]) if name in row else "" for name in names])


def write_fixture(path, results):
    """The fixture's gain error ln(Ix Ixb / Iset^2) at every grid point, with its mismatch and without."""
    found = {result.variant: result.figures for result in results if result.figures is not None}
    chosen = [name for name in ("all", "no_fixture") if name in found]
    if not chosen:
        return
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(["walk", "temperature", "point"] + [f"{name}_pct" for name in chosen])
        for walk_name, temperature in WALKS.items():
            columns = [found[name]["fixture_points"][walk_name] for name in chosen]
            for index, (point, _) in enumerate(columns[0]):
                writer.writerow([walk_name, temperature, point] + [f"{column[index][1]:.4f}" for column in columns])


def table(results, stream):
    print(f"  {'variant':<34} {'miss%':>8} {'cold%':>8} {'at':>6} {'hot%':>8} {'at':>6} "
          f"{'drift-40':>9} {'at':>6} {'drift125':>9} {'at':>6}", file=stream)
    for result in results:
        if result.figures is None:
            print(f"  {result.variant:<34} FAIL {result.reason}", file=stream)
            continue
        f = result.figures
        print(f"  {result.variant:<34} {f['miss_pct']:+8.3f} {f['cold_error_pct']:8.3f} {f['cold_error_at']:>6} "
              f"{f['hot_error_pct']:8.3f} {f['hot_error_at']:>6} {f['cold_drift_pct']:+9.3f} {f['cold_drift_at']:>6} "
              f"{f['hot_drift_pct']:+9.3f} {f['hot_drift_at']:>6}", file=stream)


def report(sample, results, devices, ranking, stream):
    """One sample's tables; returns the reproduction failures."""
    figures_of = {result.variant: result.figures for result in results}
    post = sample.post
    print(f"{sample.folder.name} seed {sample.seed} code {sample.code} post: miss {post['trim_miss_pct']:+.6g} % "
          f"cold {post['trimmed_cold_error_pct']:.6g} % hot {post['trimmed_hot_error_pct']:.6g} %", file=stream)
    table(results, stream)
    problems = []
    every = figures_of.get("all")
    if every is not None:
        problems = reproduced(sample, every)
        print(f"  reproduced = {'no: ' + '; '.join(problems) if problems else 'yes'} (miss off by "
              f"{every['miss_pct'] - post['trim_miss_pct']:+.1e} %)", file=stream)
        print(f"  fixture_gain_search_pct = {every['fixture_search_pct']:+.4f}", file=stream)
        print(f"  fixture_gain_cold_pct = {every['fixture_cold_pct']:+.4f} at {every['fixture_cold_at']}", file=stream)
        nominal = figures_of.get("no_fixture")
        if nominal is not None:
            cold = dict(nominal["fixture_points"]["cold"])[every["fixture_cold_at"]]
            print(f"  fixture_gain_nominal_pct = {nominal['fixture_search_pct']:+.4f} at the search point, "
                  f"{cold:+.4f} at {every['fixture_cold_at']} -40 C", file=stream)
    if ranking is not None:
        print(f"  cell MOS devices by the change of the worst -40 C drift (all {every['cold_drift_pct']:+.3f} %):",
              file=stream)
        for device, change, drift in ranking[:TRACE_SHOWN]:
            print(f"    {device:<32} off {drift:+.3f} %  change {change:+.3f} %", file=stream)
    for result in devices:
        if result.figures is None:
            print(f"    {result.device:<32} FAIL {result.reason}", file=stream)
    return problems


def summary(samples, by_sample, stream):
    names = ["all", "none"] + [f"no_{group}" for group in GROUPS] + [f"only_{group}" for group in GROUPS]
    for title, kind in (("worst residual at -40 C / 125 C in %, code fixed", "error"),
                        ("worst drift at -40 C / 125 C in % (100 ln), trim continuous", "drift")):
        print(title, file=stream)
        print(f"  {'sample':<20}" + "".join(f" {name:>15}" for name in names), file=stream)
        for sample in samples:
            found = {result.variant: result.figures for result in by_sample[sample.folder.name]}
            sign = "+" if kind == "drift" else ""
            cells = []
            for name in names:
                f = found.get(name)
                if f is None:
                    cells.append("FAIL")
                else:
                    cells.append(f"{f[f'cold_{kind}_pct']:{sign}.2f}/{f[f'hot_{kind}_pct']:{sign}.2f}")
            print(f"  {sample.folder.name:<20}" + "".join(f" {cell:>15}" for cell in cells), file=stream)


# COMMAND LINE
def main(argv=None):
    parser = argparse.ArgumentParser(description="Splits a mismatch sample's trimmed residual by device group")
    parser.add_argument("samples", nargs="+", type=Path, help="sample run folders, e.g. build/mc200/spec/mismatch/"
                        "tt_sample_31310186")
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--workers", type=int, default=2)
    parser.add_argument("--off", type=float, default=0.0, help="mismatch scale of a group that is off")
    parser.add_argument("--trace", choices=("auto", "always", "never"), default="auto",
                        help="scale each cell MOS device off alone")
    args = parser.parse_args(argv)
    if args.workers < 1:
        parser.error("--workers must be 1 or more")
    if not 0 <= args.off < 1:
        parser.error("--off must be at least 0 and under 1")
    started = time.monotonic()

    out = args.out.resolve()
    try:
        samples = [read_sample(folder) for folder in args.samples]
        names = [sample.folder.name for sample in samples]
        if len(set(names)) != len(names):
            raise SplitError("two sample folders have the same name")
        if shutil.which("ngspice") is None:
            raise SplitError("no ngspice on the path")
        models = copy_models(out / "models")
    except SplitError as e:
        print(f"mismatch_split: {e}", file=sys.stderr)
        return 1

    jobs = [(sample, variant, scales, None) for sample in samples
            for variant, scales in variants(sample, args.off).items()]
    results = run_all(jobs, models, out, args.workers)
    groups = {sample.folder.name: [r for r in results if r.sample == sample.folder.name] for sample in samples}

    jobs = []
    for sample in samples:
        found = {result.variant: result.figures for result in groups[sample.folder.name]}
        jobs += trace_jobs(sample, found, args.trace, args.off)
    device_results = run_all(jobs, models, out, args.workers) if jobs else []

    problems = []
    for sample in samples:
        name = sample.folder.name
        mine = groups[name]
        devices = [result for result in device_results if result.sample == name]
        ranking = None
        if devices:
            every = next(result.figures for result in mine if result.variant == "all")
            ranking = rank(every["cold_drift_pct"], {result.device: result.figures["cold_drift_pct"]
                                                     for result in devices if result.figures is not None})
            changes = {device: change for device, change, _ in ranking}
            write_csv(out / name / "trace.csv", [(result, {"device": result.device,
                                                           "change_pct": changes.get(result.device, "")})
                                                 for result in devices], ["device", "change_pct"])
        write_fixture(out / name / "fixture.csv", mine)
        write_csv(out / name / "split.csv", [(result, {}) for result in mine])
        problems += report(sample, mine, devices, ranking, sys.stdout)
        print()
    summary(samples, groups, sys.stdout)
    write_csv(out / "summary.csv", [(result, {"sample": result.sample}) for result in results], ["sample"])

    failed = [result for result in results + device_results if result.figures is None]
    print(f"wall_time_s = {time.monotonic() - started:.0f}")
    if failed or problems:
        print(f"MISMATCH SPLIT FAIL ({len(failed)} runs failed, {len(problems)} figures not reproduced)")
        return 1
    print(f"MISMATCH SPLIT DONE ({len(results) + len(device_results)} runs)")
    return 0


if __name__ == "__main__":
    sys.exit(main())
