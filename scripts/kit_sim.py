import os
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "squaring_reciprocal.limits.toml"
BENCHES = ROOT / "benches" / "squaring_reciprocal"
FIXTURE = BENCHES / "fixture.inc"
KIT = "ihp-sg13g2"
CELL = "squaring_reciprocal"
NETLIST = ROOT / "build" / CELL / f"{CELL}.spice"
PORTS = ["IX", "IXB", "IY", "IZ", "IBIAS", "TRIM0", "TRIM1", "TRIM2", "TRIM3", "TRIM4", "TRIM5", "TRIMOFF", "VDD", "VSS"]

# the benches' own wrdata reader and netlist hierarchy, which signoff runs with the system python3
sys.path.insert(0, str(BENCHES))
import hierarchy  # noqa: E402
import measure  # noqa: E402
FAILURE_TEXT = re.compile(
    r"operating point failed|could not be simulated|simulation\(s\) aborted|timestep too small"
    r"|fatal error|^error", re.IGNORECASE | re.MULTILINE)


class SimError(Exception):
    pass


def corners(limits=LIMITS):
    """Corner name to (title, model lines), written as the sign-off tool writes them."""
    try:
        with open(limits, "rb") as f:
            table = tomllib.load(f)["corner"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise SimError(f"{limits}: no corner table ({e})")
    found = {}
    for corner in table:
        process = corner["process"]
        passives = [(kind, corner[kind]) for kind in ("res", "cap", "hbt") if kind in corner]
        title = f"{process}, {corner['vdd']:g} V, {corner['temp']} C"
        title += "".join(f", {kind} {value}" for kind, value in passives)
        choice = dict(passives)
        models = f"{os.environ.get('PDK_ROOT', '')}/{KIT}/libs.tech/ngspice/models"
        lines = [
            f".lib {models}/cornerMOSlv.lib mos_{process}",
            f".lib {models}/cornerMOShv.lib mos_{process}",
            f".lib {models}/cornerRES.lib res_{choice.get('res', 'typ')}",
            f".lib {models}/cornerCAP.lib cap_{choice.get('cap', 'typ')}",
            f".lib {models}/cornerHBT.lib hbt_{choice.get('hbt', 'typ')}",
            f".lib {models}/cornerDIO.lib dio_{process}",
            f".include {models}/sg13g2_bondpad.lib",
            ".option seed=1",
            f".temp {corner['temp']}",
            f".param vdd={corner['vdd']}",
        ]
        found[corner["name"]] = (title, lines)
    return found


def temperature(corner, limits=LIMITS):
    """The corner's temperature in C, from its header."""
    _, lines = header_of(corner, limits)
    return float(next(line.split()[1] for line in lines if line.startswith(".temp")))


def header_of(corner, limits=LIMITS):
    table = corners(limits)
    if corner not in table:
        raise SimError(f"unknown corner {corner}")
    return table[corner]


def header(corner, limits=LIMITS):
    title, lines = header_of(corner, limits)
    return "\n".join([f"* {title}", *lines, ""])


def cell_netlist(netlist=NETLIST, array=None):
    """The cell's netlist text, with loop_core's subcircuit ahead of it when the cell instantiates loop_core.

    loop_core's schematic is read from beside the cell's netlist (build/loop_core/ or views/). array,
    the path of another netlist of loop_core such as signoff's extracted one, replaces it and must
    have the same ports in the same order.
    """
    try:
        text = Path(netlist).read_text()
        return hierarchy.with_array(text, str(netlist), replacement=None if array is None else str(array))
    except OSError as e:
        raise SimError(f"{netlist}: {e.strerror}")
    except hierarchy.NetlistError as e:
        raise SimError(str(e)) from None


def prepare(folder):
    """A run folder with the kit's .spiceinit, since ngspice reads it only from here or HOME."""
    folder = Path(folder)
    spiceinit = Path(os.environ.get("PDK_ROOT", "")) / KIT / "libs.tech" / "ngspice" / ".spiceinit"
    if not spiceinit.is_file():
        raise SimError(f"no {spiceinit}")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit.read_text() + "\nset num_threads=1\n")
    return folder


def ngspice(folder, deck):
    """Runs one deck of the folder in batch mode; any failure text in its log fails the run."""
    folder = Path(folder)
    environment = dict(os.environ, PDK=KIT)
    try:
        done = subprocess.run(["ngspice", "-b", deck], cwd=folder, env=environment, capture_output=True,
                              text=True, errors="replace")
    except OSError as e:
        raise SimError(f"ngspice cannot start ({e.strerror})")
    log = done.stdout + done.stderr
    (folder / deck).with_suffix(".log").write_text(log)
    if done.returncode != 0:
        raise SimError(f"ngspice exited with {done.returncode} on {deck} in {folder}")
    failure = FAILURE_TEXT.search(log)
    if failure:
        line = log[log.rfind("\n", 0, failure.start()) + 1:].splitlines()[0].strip()
        raise SimError(f"{deck} in {folder}: {line}")
    return log


def run(deck, folder):
    """Writes the deck as run.sp in a prepared folder and runs it."""
    folder = prepare(folder)
    (folder / "run.sp").write_text(deck)
    return ngspice(folder, "run.sp")


MID_CODE = 32


def trim_sources(code=MID_CODE, off=False):
    """TRIM[5:0] held at `code`, a bit at VSS or {vdd}, and TRIMOFF at {vdd} when `off`."""
    bits = [f"VT{k} TRIM{k} 0 " + ("{vdd}" if code >> k & 1 else "0") for k in range(6)]
    return bits + ["VTOFF TRIMOFF 0 " + ("{vdd}" if off else "0")]


def fixture_lines(code=MID_CODE, off=False):
    """The benches' fixture around the cell as XDUT, with the rails at {vdd}, the trim at `code` and TRIMOFF
    high when `off`."""
    return [
        f".include {FIXTURE}",
        "VDD VDD 0 {vdd}",
        "VDDF VDDF 0 {vdd}",
        f"XDUT {' '.join(PORTS)} {CELL}",
        "VSS VSS 0 0",
        *trim_sources(code, off),
    ]


def read_table(path, columns):
    """The named columns of a wrdata table, as arrays; every one must be there."""
    try:
        table = measure.read_table(path)
        return {name: np.array(measure.column(table, name)) for name in columns}
    except measure.MeasureError as e:
        raise SimError(str(e)) from None
