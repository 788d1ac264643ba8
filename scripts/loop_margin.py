#!/usr/bin/env python3
import argparse
import csv
import math
import shutil
import sys
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from spicelib import RawRead

from kit_sim import CELL, NETLIST, PORTS, cell_netlist, corners, fixture_lines, hierarchy, ngspice, prepare
from kit_sim import SimError as MarginError

ROOT = Path(__file__).resolve().parent.parent
OUT = ROOT / "build" / "loop_margin"
RESULTS = "results.csv"

TARGET_DEG = 60.0
LOSS_DEG = 5.0  # a point that loses more against the schematic run is listed
MAX_WORKERS = 4
START_UA = 10.0  # both inputs, where a plain operating point converges at every corner
WALK_STEP = 0.02
WALK_STEPS = (WALK_STEP, WALK_STEP / 4)
SWEEP = "dec 50 1 10g"
OP_MATCH_V = 1e-3  # the ac run's operating point must land on the walk's end point

# instance and terminal moved onto the probe, and the net it leaves
LOOPS = {
    "n1": ("XMLS1", 1, "IX"),
    "n3": ("XMLS3", 1, "IXB"),
    "n2": ("XMFN2", 1, "G2"),
    "buffer": ("XMFO", 1, "XF"),
}
POINTS = [(2.0, 2.0), (2.0, 20.0), (20.0, 2.0), (20.0, 20.0)]

PROBE_SOURCE = "VTIAN"
PROBE_INJECTOR = "ITIAN"
PROBE_NET = "TIAN_IN"


@dataclass
class Result:
    loop: str
    corner: str
    ix_ua: float
    iy_ua: float
    unity_gain_hz: float = math.nan
    margin_deg: float = math.nan
    crossings: int = 0
    start_phase_deg: float = 0.0
    start: str = ""
    reason: str = ""
    walk_step: float = WALK_STEP

    @property
    def measured(self):
        return not self.reason


# NETLIST
def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def insert_probe(netlist, loop):
    """Cell netlist with the loop broken at its terminal and Tian's probe across the break.

    The probe source runs from the driving net to the moved terminal and the injector feeds the
    driving net, so both are 0 V and 0 A at dc and the operating point is that of the cell.
    """
    instance, terminal, net = LOOPS[loop]
    lines = logical_lines(netlist)
    start = next((k for k, line in enumerate(lines) if line.lower().startswith(f".subckt {CELL} ")), None)
    if start is None:
        raise MarginError(f"no subcircuit {CELL}")
    end = next((k for k in range(start, len(lines)) if lines[k].lower().startswith(".ends")), None)
    if end is None:
        raise MarginError(f"subcircuit {CELL} has no .ends")
    ports = [p.upper() for p in lines[start].split()[2:]]
    if sorted(ports) != sorted(PORTS):
        raise MarginError(f"subcircuit {CELL} has ports {' '.join(ports)}")
    if any(PROBE_NET.lower() in line.lower().split() for line in lines[start:end]):
        raise MarginError(f"net {PROBE_NET} is already used in {CELL}")

    matches = [k for k in range(start + 1, end) if lines[k].split()[:1] and lines[k].split()[0].upper() == instance]
    if len(matches) != 1:
        raise MarginError(f"{CELL} has {len(matches)} instances named {instance}")
    fields = lines[matches[0]].split()
    if len(fields) < terminal + 3 or fields[terminal + 1].upper() != net:
        found = fields[terminal + 1] if len(fields) > terminal + 1 else "nothing"
        raise MarginError(f"{instance} terminal {terminal + 1} is on {found}, not {net}")
    fields[terminal + 1] = PROBE_NET
    lines[matches[0]] = " ".join(fields)

    probe = [
        f"{PROBE_SOURCE} {net} {PROBE_NET} dc 0 ac 1",
        f"{PROBE_INJECTOR} 0 {net} dc 0 ac 0",
    ]
    return "\n".join(lines[:end] + probe + lines[end:]) + "\n"


def probe_node(loop):
    """Name of the driving net as ngspice saves it from the bench's top level."""
    net = LOOPS[loop][2]
    return net.lower() if net in PORTS else f"xdut.{net.lower()}"


def hbt_instances(netlist, dummies=False):
    """ngspice names of the VBIC devices inside every npn13G2 instance of the cell, through loop_core.

    With dummies, only those of the dummies: collector, base and emitter on one net."""
    try:
        units = hierarchy.units(netlist, CELL)
    except hierarchy.NetlistError as e:
        raise MarginError(str(e)) from None
    return [f"q.xdut.{unit.path}.qnpn13g2" for unit in units
            if not dummies or len({net.lower() for net in unit.nets[:3]}) == 1]


# DECKS
def bench(title, model_lines, sources):
    return "\n".join([f"* {title}", *model_lines, ".include cell.spice", *fixture_lines(), *sources]) + "\n"


def walk_deck(title, model_lines, ix_ua, iy_ua, step=WALK_STEP):
    sources = [
        "VWALK WALK 0 0",
        f"BIX FD 0 I = pwl(v(walk), 0,{START_UA:g}u, 1,{ix_ua:g}u)",
        f"BIY FDY 0 I = pwl(v(walk), 0,{START_UA:g}u, 1,{iy_ua:g}u)",
        ".control",
        f"dc VWALK 0 1 {step:g}",
        "write walk.raw",
        ".endc",
        ".end",
    ]
    return bench(title, model_lines, sources)


def ac_deck(title, model_lines, ix_ua, iy_ua, nodesets, hbts_off, loop):
    node = probe_node(loop)
    source = f"v.xdut.{PROBE_SOURCE.lower()}"
    injector = f"i.xdut.{PROBE_INJECTOR.lower()}"
    measure = [f"let probe_v = v({node})", f"let probe_i = i({source})", "write loop.raw probe_v probe_i"]
    sources = [
        f"IX FD 0 {ix_ua:g}u",
        f"IY FDY 0 {iy_ua:g}u",
        *(f".nodeset v({name})={value:.12g}" for name, value in nodesets.items()),
        ".control",
        *(f"alter @{name}[off]=1" for name in hbts_off),
        "op",
        "write op.raw",
        f"ac {SWEEP}",
        *measure,
        "set appendwrite",
        f"alter @{source}[acmag]=0",
        f"alter @{injector}[acmag]=1",
        f"ac {SWEEP}",
        *measure,
        ".endc",
        ".end",
    ]
    return bench(title, model_lines, sources)


# RAW FILES
def read_plots(path):
    path = Path(path)
    if not path.exists():
        raise MarginError(f"no {path.name}")
    if path.stat().st_size == 0:
        raise MarginError(f"{path.name} is empty")
    try:
        raw = RawRead(str(path), traces_to_read="*", verbose=False)
        plots = []
        for plot in raw.plots:
            traces = {}
            for name in plot.get_trace_names():
                traces[name.lower()] = np.asarray(plot.get_trace(name).get_wave(0))
            plots.append((plot.get_plot_name(), traces))
    except MarginError:
        raise
    except Exception as e:
        raise MarginError(f"{path.name} cannot be read ({type(e).__name__}: {e})")
    if not plots:
        raise MarginError(f"{path.name} holds no plot")
    return plots


def end_point(path):
    """Node voltages at the last step of the walk, which must reach walk = 1."""
    _, traces = read_plots(path)[0]
    walk = traces.get("v(walk)")
    if walk is None or len(walk) == 0:
        raise MarginError(f"{Path(path).name} has no walk")
    if abs(walk[-1] - 1) > 1e-9:
        raise MarginError(f"the dc walk stopped at {walk[-1]:.3f} of the way")
    voltages = {}
    for trace, values in traces.items():
        node = trace[2:-1] if trace.startswith("v(") else None
        # internal device nodes (name#node) take no nodeset
        if node and "#" not in node and node not in ("walk", "v-sweep"):
            if not np.isfinite(values[-1]):
                raise MarginError(f"the walk ends with {trace} = {values[-1]}")
            voltages[node] = float(np.real(values[-1]))
    return voltages


def check_operating_point(path, walk):
    _, traces = read_plots(path)[0]
    worst = (0.0, None)
    for node, expected in walk.items():
        values = traces.get(f"v({node})")
        if values is None or len(values) == 0:
            raise MarginError(f"{Path(path).name} has no v({node})")
        deviation = abs(float(np.real(values[0])) - expected)
        if not deviation <= worst[0]:
            worst = (deviation, node)
    if worst[0] > OP_MATCH_V:
        raise MarginError(f"the operating point is {1e3 * worst[0]:.3g} mV off the walk at {worst[1]}")


def read_probe(path):
    """Frequency and the probe's voltage and current from the voltage run, then the current run."""
    plots = read_plots(path)
    if len(plots) != 2:
        raise MarginError(f"{Path(path).name} holds {len(plots)} plots, not the two probe runs")
    runs = []
    for name, traces in plots:
        if not name.lower().startswith("ac"):
            raise MarginError(f"{Path(path).name} holds a {name} plot")
        missing = [n for n in ("frequency", "v(probe_v)", "i(probe_i)") if n not in traces]
        if missing:
            raise MarginError(f"{Path(path).name} has no {missing[0]}")
        runs.append((np.real(traces["frequency"]), traces["v(probe_v)"], traces["i(probe_i)"]))
    (frequency, v_voltage, i_voltage), (frequency_current, v_current, i_current) = runs
    if len(frequency) < 2 or len(frequency) != len(frequency_current) or \
            not np.allclose(frequency, frequency_current, rtol=1e-9):
        raise MarginError(f"{Path(path).name}: the two probe runs differ in frequency")
    if np.allclose(v_voltage, v_current) and np.allclose(i_voltage, i_current):
        raise MarginError(f"{Path(path).name}: the two probe runs are the same run")
    return frequency, v_voltage, i_voltage, v_current, i_current


# MARGIN
def loop_gain(v_voltage, i_voltage, v_current, i_current):
    """Tian's loop gain from the voltage run (probe source at 1 V) and the current run (1 A in).

    The sign is that of a return ratio: negative feedback gives T > 0 at low frequency, and the
    loop oscillates where T = -1. The phase margin is therefore 180 deg plus the phase of T at
    |T| = 1, with the phase unwrapped from the lowest frequency.
    """
    with np.errstate(all="ignore"):
        return -1 / (1 - 1 / (2 * (i_voltage * v_current - v_voltage * i_current) + v_voltage + i_current))


def unity_gain(frequency, gain):
    """(unity-gain frequency, phase margin, 0 dB crossings, start phase), at the crossing of least margin."""
    frequency = np.asarray(frequency, dtype=float)
    gain = np.asarray(gain, dtype=complex)
    if len(frequency) < 2 or len(frequency) != len(gain):
        raise MarginError("the loop gain has fewer than two points")
    if not (np.all(np.isfinite(frequency)) and np.all(frequency > 0) and np.all(np.diff(frequency) > 0)):
        raise MarginError("the frequencies are not positive and rising")
    if not np.all(np.isfinite(gain)) or np.any(gain == 0):
        raise MarginError("the loop gain is not finite and nonzero at every frequency")
    level = 20 * np.log10(np.abs(gain))
    phase = np.degrees(np.unwrap(np.angle(gain)))
    if level[0] <= 0:
        raise MarginError(f"the loop gain starts below 0 dB ({level[0]:.1f} dB at {frequency[0]:g} Hz)")

    # START BRANCH
    # The phase starts between -270 and 90 deg, so positive feedback at dc starts at -180 deg.
    # A reversed probe or a latch then falls from there to a negative margin. A gain whose phase
    # rises from -180 deg has a right-half-plane pole of its own (a negative conductance at the
    # break); its closed loop can be stable, and 180 + phase is again its distance from -1.
    if phase[0] > 90:
        phase -= 360

    crossings = []
    for k in np.nonzero((level[:-1] > 0) != (level[1:] > 0))[0]:
        share = level[k] / (level[k] - level[k + 1])
        log_f = math.log10(frequency[k]) + share * (math.log10(frequency[k + 1]) - math.log10(frequency[k]))
        crossings.append((180 + phase[k] + share * (phase[k + 1] - phase[k]), 10**log_f))
    if not crossings:
        raise MarginError(f"the loop gain stays above 0 dB up to {frequency[-1]:g} Hz")
    margin, unity = min(crossings)
    return unity, margin, len(crossings), phase[0]


def margin_from_raw(path):
    frequency, *probe = read_probe(path)
    return unity_gain(frequency, loop_gain(*probe))


# RUNS
def folder_name(loop, corner, ix_ua, iy_ua):
    return f"{loop}_{corner}_{ix_ua:g}u_{iy_ua:g}u"


def measure(netlist, loop, corner, header, ix_ua, iy_ua, out):
    result = Result(loop, corner, ix_ua, iy_ua)
    folder = out / folder_name(loop, corner, ix_ua, iy_ua)
    try:
        title, model_lines = header
        shutil.rmtree(folder, ignore_errors=True)
        prepare(folder)
        (folder / "cell.spice").write_text(insert_probe(netlist, loop))

        name = f"loop {loop} of {CELL} at {title}, Ix = {ix_ua:g} uA, Iy = {iy_ua:g} uA"
        # WALK: where a step loses the operating point (n2 at ff_cold and (2, 20) uA with the
        # extracted array, at 0.04 of the way), the walk is run again at a quarter of the step
        for step in WALK_STEPS:
            (folder / "walk.sp").write_text(walk_deck(name + ", dc walk", model_lines, ix_ua, iy_ua, step))
            (folder / "walk.raw").unlink(missing_ok=True)
            try:
                ngspice(folder, "walk.sp")
            except MarginError as e:
                if step == WALK_STEPS[-1]:
                    raise
                shutil.copy(folder / "walk.log", folder / "walk_coarse.log")
                continue
            result.walk_step = step
            break
        walk = end_point(folder / "walk.raw")

        # OPERATING POINT STARTS
        # The ac run starts from nodesets of the walk's end point. Where that fails, it starts
        # again with every HBT switched off as well. Each start alone fails at Iz = 0.2 uA, the
        # nodesets at ss_hot and ff_hot and the off start at ss_cold: the npn13G2 model returns
        # NaN and gmin and source stepping never recover. The off flag sets only the first
        # guess, and the point reached must match the walk.
        # The array's dummies start off in both. They carry no current, and with them on the
        # nodeset start returns NaN at tt as well.
        failures = []
        starts = (("ac.sp", hbt_instances(netlist, dummies=True)), ("ac_hbts_off.sp", hbt_instances(netlist)))
        for deck, hbts_off in starts:
            for stale in ("op.raw", "loop.raw"):
                (folder / stale).unlink(missing_ok=True)
            (folder / deck).write_text(ac_deck(name + ", Tian probe", model_lines, ix_ua, iy_ua, walk,
                                               hbts_off, loop))
            try:
                ngspice(folder, deck)
                check_operating_point(folder / "op.raw", walk)
            except MarginError as e:
                failures.append(str(e))
                continue
            result.start = "hbts_off" if deck == "ac_hbts_off.sp" else "nodesets"
            break
        else:
            raise MarginError("; ".join(failures))
        figures = margin_from_raw(folder / "loop.raw")
        result.unity_gain_hz, result.margin_deg, result.crossings, result.start_phase_deg = figures
    except MarginError as e:
        result.reason = str(e)
    except OSError as e:
        result.reason = f"{e.filename or folder}: {e.strerror}"
    return result


# REPORT
def point_text(result):
    return f"{result.loop} {result.corner} ix={result.ix_ua:g}u iy={result.iy_ua:g}u"


def report(results, target=TARGET_DEG, stream=None, schematic=None):
    """Print one line a run, the least margin and the verdict; return the exit status.

    With schematic, the margins of a schematic run by point (read_results), each measured point
    also gets its change against that run, and the points that lost more than LOSS_DEG are listed.
    A point that the schematic run did not measure fails.
    """
    stream = stream or sys.stdout
    losses, unmatched = [], 0
    for result in results:
        if result.measured:
            line = f"{point_text(result)} unity_gain_mhz={result.unity_gain_hz / 1e6:.4g} " \
                   f"phase_margin_deg={result.margin_deg:.2f}"
            if result.crossings > 1:
                line += f" crossings={result.crossings}"
            if abs(result.start_phase_deg) > 90:
                line += f" low_frequency_phase_deg={result.start_phase_deg:.0f}"
            if result.start == "hbts_off":
                line += " start=hbts_off"
            if schematic is not None:
                before = schematic.get(point_text(result))
                if before is None:
                    line += " change_deg=none (no schematic figure)"
                    unmatched += 1
                else:
                    change = result.margin_deg - before
                    line += f" change_deg={change:+.2f}"
                    if change < -LOSS_DEG:
                        losses.append((change, result))
        else:
            line = f"{point_text(result)} FAIL {result.reason}"
        print(line, file=stream)

    measured = [r for r in results if r.measured]
    missing = len(results) - len(measured)
    under = [r for r in measured if not r.margin_deg >= target]
    if measured:
        least = min(measured, key=lambda r: r.margin_deg)
        print(f"least_margin_deg={least.margin_deg:.2f} {point_text(least)}", file=stream)
    else:
        print("least_margin_deg=none", file=stream)

    if schematic is not None:
        for change, result in sorted(losses, key=lambda loss: loss[0]):
            print(f"lost_deg={-change:.2f} {point_text(result)}", file=stream)
        print(f"MARGIN CHANGE {len(losses)} of {len(measured)} measured points lost more than {LOSS_DEG:g} deg "
              f"against the schematic run", file=stream)
        if unmatched:
            print(f"MARGIN CHANGE FAIL {unmatched} points have no schematic figure", file=stream)

    if results and not missing and not under and not unmatched:
        print("LOOP MARGIN MET", file=stream)
        return 0
    counts = f"{len(under)} of {len(results)} under {target:g} deg"
    if missing or not results:
        print(f"LOOP MARGIN UNMET ({counts}, {missing} not measured)", file=stream)
        return 1
    if unmatched:
        print(f"LOOP MARGIN UNMET ({counts}, {unmatched} without a schematic figure)", file=stream)
        return 1
    print(f"LOOP MARGIN UNMET ({counts})", file=stream)
    return 3


# RESULTS FILE
COLUMNS = ["loop", "corner", "ix_ua", "iy_ua", "unity_gain_hz", "margin_deg", "crossings", "start", "reason"]


def write_results(results, path):
    path.parent.mkdir(parents=True, exist_ok=True)
    with open(path, "w", newline="") as f:
        writer = csv.writer(f)
        writer.writerow(COLUMNS)
        for result in results:
            figures = ["", "", "", ""]
            if result.measured:
                figures = [f"{result.unity_gain_hz:.9g}", f"{result.margin_deg:.6f}", result.crossings, result.start]
            writer.writerow([result.loop, result.corner, f"{result.ix_ua:g}", f"{result.iy_ua:g}", *figures,
                             result.reason])


def read_results(path):
    """Phase margin by point of an earlier run's results file, None where that run measured none."""
    try:
        with open(path, newline="") as f:
            rows = list(csv.reader(f))
    except OSError as e:
        raise MarginError(f"{path}: {e.strerror}")
    except (csv.Error, UnicodeDecodeError) as e:
        raise MarginError(f"{path}: {e}")
    if not rows or rows[0] != COLUMNS:
        raise MarginError(f"{path}: the first line is not {','.join(COLUMNS)}")
    if len(rows) == 1:
        raise MarginError(f"{path}: no point")
    margins = {}
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS):
            raise MarginError(f"{path}:{number}: {len(row)} fields, not {len(COLUMNS)}")
        values = dict(zip(COLUMNS, row))
        if values["loop"] not in LOOPS:
            raise MarginError(f"{path}:{number}: unknown loop {values['loop']!r}")
        try:
            result = Result(values["loop"], values["corner"], float(values["ix_ua"]), float(values["iy_ua"]),
                            reason=values["reason"])
            if result.measured:
                result.margin_deg = float(values["margin_deg"])
        except ValueError:
            raise MarginError(f"{path}:{number}: a figure is not a number") from None
        if result.measured and not math.isfinite(result.margin_deg):
            raise MarginError(f"{path}:{number}: the margin is {values['margin_deg']}")
        key = point_text(result)
        if key in margins:
            raise MarginError(f"{path}:{number}: {key} appears twice")
        margins[key] = result.margin_deg if result.measured else None
    return margins


# COMMAND LINE
def names(values, known, kind):
    chosen = []
    for value in values:
        for name in value.split(","):
            if name not in known:
                raise argparse.ArgumentTypeError(f"unknown {kind} {name} (known: {', '.join(known)})")
            if name not in chosen:
                chosen.append(name)
    return chosen


def point(text):
    try:
        ix_ua, iy_ua = (float(v) for v in text.split(","))
    except ValueError:
        raise argparse.ArgumentTypeError(f"a point is IX,IY in uA, not {text}")
    if not (ix_ua > 0 and iy_ua > 0 and math.isfinite(ix_ua) and math.isfinite(iy_ua)):
        raise argparse.ArgumentTypeError(f"the currents of {text} must be positive")
    return ix_ua, iy_ua


def main(argv=None):
    parser = argparse.ArgumentParser(description="Phase margin of every loop of the squaring-reciprocal cell")
    parser.add_argument("--netlist", type=Path, default=NETLIST)
    parser.add_argument("--array", type=Path, default=None,
                        help="loop_core's netlist in place of its schematic, e.g. build/extracted/loop_core.spice")
    parser.add_argument("--against", type=Path, default=None,
                        help=f"the {RESULTS} of a schematic run, to print the change of every margin")
    parser.add_argument("--corners", nargs="+", default=None, help="names from the limits file, comma separated")
    parser.add_argument("--points", nargs="+", type=point, default=POINTS, help="IX,IY in uA")
    parser.add_argument("--loops", nargs="+", default=list(LOOPS), help=", ".join(LOOPS))
    parser.add_argument("--out", type=Path, default=OUT)
    parser.add_argument("--workers", type=int, default=MAX_WORKERS, choices=range(1, MAX_WORKERS + 1))
    args = parser.parse_args(argv)

    try:
        headers = corners()
    except MarginError as e:
        print(f"loop_margin: {e}", file=sys.stderr)
        return 1
    try:
        chosen_corners = names(args.corners or list(headers), headers, "corner")
        loops = names(args.loops, LOOPS, "loop")
    except argparse.ArgumentTypeError as e:
        parser.error(str(e))
    runs = [(loop, corner, ix, iy) for loop in loops for corner in chosen_corners for ix, iy in args.points]

    schematic = None
    if args.against is not None:
        try:
            schematic = read_results(args.against)
        except MarginError as e:
            print(f"loop_margin: {e}", file=sys.stderr)
            return 1

    out = args.out.resolve()
    try:
        netlist = cell_netlist(args.netlist, args.array)
    except MarginError as e:
        results = [Result(*run, reason=str(e)) for run in runs]
    else:
        if shutil.which("ngspice") is None:
            results = [Result(*run, reason="no ngspice on the path") for run in runs]
        else:
            with ThreadPoolExecutor(max_workers=args.workers) as pool:
                jobs = [pool.submit(measure, netlist, loop, corner, headers[corner], ix, iy, out)
                        for loop, corner, ix, iy in runs]
                results = [job.result() for job in jobs]
    write_results(results, out / RESULTS)
    return report(results, schematic=schematic)


if __name__ == "__main__":
    sys.exit(main())
