"""Figures of the squaring-reciprocal benches, from the tables that each deck writes with wrdata.

Run by signoff after a deck as `python3 benches/squaring_reciprocal/measure.py BENCH`, in the
project's root, with the run folder in $SIGNOFF_DIR. A figure that cannot be measured is not
printed, so that its row fails; the reason goes to stderr and the exit status is 1. The startup
figure is the exception the locked row asks for: a current that never settles is printed as the
window's length, which is longer than the row's limit.
"""

import math
import os
import re
import sys
import tomllib

import hierarchy

NETLIST = "build/squaring_reciprocal/squaring_reciprocal.spice"
LIMITS = "signoff/squaring_reciprocal.limits.toml"
GRID_STEPS = 20  # dc points between two grid points of a walk
SETTLE = 0.01  # a response is settled within 1 % of its final value
STEP_EDGE = 1e-6  # s; a faster walk transition is a step, a slower one is continuation


class MeasureError(Exception):
    pass


def read_table(path):
    """Columns of a wrdata file written with wr_singlescale and wr_vecnames."""
    try:
        with open(path) as f:
            lines = [line.split() for line in f if line.strip()]
    except OSError as e:
        raise MeasureError(f"{path}: {e.strerror}")
    if len(lines) < 2:
        raise MeasureError(f"{path}: no data rows")
    names = [n.lower() for n in lines[0]]
    columns = {n: [] for n in names}
    if len(columns) != len(names):
        raise MeasureError(f"{path}: a column name appears twice")
    for number, row in enumerate(lines[1:], start=2):
        if len(row) != len(names):
            raise MeasureError(f"{path}:{number}: {len(row)} values for {len(names)} columns")
        for name, text in zip(names, row):
            try:
                value = float(text)
            except ValueError:
                raise MeasureError(f"{path}:{number}: {text} is not a number")
            if not math.isfinite(value):
                raise MeasureError(f"{path}:{number}: {text} is not finite")
            columns[name].append(value)
    return columns


def column(table, name):
    if name not in table:
        raise MeasureError(f"no column {name}")
    return table[name]


def grid_points(walk):
    """Row of each integer walk value, in walk order; the walk must reach every one."""
    rows = {}
    for row, value in enumerate(walk):
        k = round(value)
        if abs(value - k) < 1e-6 and k not in rows:
            rows[k] = row
    last = round(max(walk))
    missing = [k for k in range(last + 1) if k not in rows]
    if missing:
        raise MeasureError(f"the walk never reaches grid point {missing[0]}")
    return [rows[k] for k in range(last + 1)]


# TRANSFER
def transfer(table):
    """Worst |Iz Iy / (Ix Ixb) - 1| over the grid points, and the VCE window of the active HBTs."""
    rows = grid_points(column(table, "v(walk)"))
    ix, ixb, iy, iz = (column(table, n) for n in ("i_x", "i_xb", "i_y", "i_z"))
    vce = [table[n] for n in sorted(table) if n.startswith("vce_")]
    if not vce:
        raise MeasureError("no vce_ columns")
    worst = None
    for row in rows:
        if min(ix[row], ixb[row], iy[row], iz[row]) <= 0:
            raise MeasureError(f"a current at walk row {row} is not positive")
        error = 100 * (iz[row] * iy[row] / (ix[row] * ixb[row]) - 1)
        if worst is None or abs(error) > abs(worst[0]):
            worst = (error, row)
    error, row = worst
    return {
        "error_pct": abs(error),
        "error_signed_pct": error,
        "error_ix_ua": ix[row] * 1e6,
        "error_iy_ua": iy[row] * 1e6,
        "vce_max_v": max(v[r] for v in vce for r in rows),
        "vce_min_v": min(v[r] for v in vce for r in rows),
    }


# STEP
def holds(time, walk):
    """Spans (value, start, end) over which the walk stays on one grid point."""
    spans = []
    for t, w in zip(time, walk):
        k = round(w)
        on_point = abs(w - k) < 1e-9
        if on_point and spans and spans[-1][0] == k and spans[-1][3]:
            spans[-1][2] = t
        elif on_point:
            spans.append([k, t, t, True])
        elif spans:
            spans[-1][3] = False
    return [(k, start, end) for k, start, end, _ in spans]


def overshoot(time, iz, start, end, initial, final):
    """Largest excursion past `final` within [start, end], in percent of the step, never below 0."""
    if final == initial:
        raise MeasureError(f"the step at {start:.3g} s does not move Iz")
    window = [(t, z) for t, z in zip(time, iz) if start <= t <= end]
    if len(window) < 2:
        raise MeasureError(f"the step at {start:.3g} s has no samples")
    sense = 1 if final > initial else -1
    past = max(sense * (z - final) for _, z in window)
    if abs(window[-1][1] - final) > SETTLE * abs(final):
        raise MeasureError(f"the step at {start:.3g} s has not settled within 1 % by {end:.3g} s")
    return max(0.0, 100 * past / abs(final - initial))


def step(dc, tran):
    """Worst overshoot over every fast walk transition, against the dc operating points."""
    dc_rows = grid_points(column(dc, "v(walk)"))
    dc_iz = column(dc, "i_z")
    time, walk, iz = column(tran, "time"), column(tran, "v(walk)"), column(tran, "i_z")
    spans = holds(time, walk)
    figures = {}
    worst = None
    for (k0, _, end0), (k1, start1, end1) in zip(spans, spans[1:]):
        if start1 - end0 >= STEP_EDGE:
            continue
        if max(k0, k1) >= len(dc_rows):
            raise MeasureError(f"grid point {max(k0, k1)} has no operating point")
        value = overshoot(time, iz, end0, end1, dc_iz[dc_rows[k0]], dc_iz[dc_rows[k1]])
        figures[f"overshoot_{k0}_{k1}_pct"] = value
        worst = value if worst is None else max(worst, value)
    if worst is None:
        raise MeasureError("the walk holds no step")
    figures["overshoot_pct"] = worst
    return figures


# STARTUP
def settle_time(time, iz, target):
    """First time after which Iz stays within 1 % of `target` to the end of the run, or None."""
    settled = None
    for t, z in zip(time, iz):
        inside = abs(z - target) <= SETTLE * target
        if inside and settled is None:
            settled = t
        elif not inside:
            settled = None
    return settled


def startup_limit(path=LIMITS):
    """The startup row's limit in us, from the locked limits file."""
    try:
        with open(path, "rb") as f:
            rows = tomllib.load(f)["spec"]
    except (OSError, KeyError, tomllib.TOMLDecodeError) as e:
        raise MeasureError(f"{path}: no spec table ({e})")
    found = [row["max"] for row in rows if row.get("name") == "startup" and "max" in row]
    if len(found) != 1:
        raise MeasureError(f"{path}: {len(found)} startup rows with a max")
    return float(found[0])


def designed_trim_span(path):
    """ln Iz from the lowest code to the mid code, ln N / k, from the PTAT core of 1:N and its k segments.

    The units are read from loop_core's netlist when the cell instantiates it."""
    try:
        with open(path) as f:
            text = hierarchy.with_array(f.read(), path)
    except OSError as e:
        raise MeasureError(f"{path}: {e.strerror}")
    except hierarchy.NetlistError as e:
        raise MeasureError(str(e))
    units = len(re.findall(r"^XQTB_\d+ ", text, re.MULTILINE))
    segments = len(re.findall(r"^XRTC\d+ ", text, re.MULTILINE))
    if units < 2 or segments < 1:
        raise MeasureError(f"{path}: no PTAT core of the trim ({units} units, {segments} segments)")
    return math.log(units) / segments


def conducting_state(op, tolerance):
    """Iz of an operating point, or None with the reason when it is no valid conducting state.

    A valid Iz is positive and, when a tolerance is given, lies within it of Ix^2 / Iy."""
    ix, ixb, iy, iz = (column(op, n)[0] for n in ("i_x", "i_xb", "i_y", "i_z"))
    if min(ix, ixb, iy, iz) <= 0:
        return None, "a current of the operating point is not positive"
    error = iz * iy / (ix * ixb) - 1
    if tolerance is not None and abs(error) > tolerance:
        return None, f"the operating point is {100 * error:.2f} % from Ix^2 / Iy"
    return iz, ""


def window_us(tran, limit_us):
    """Length of a transient run in us, which must be longer than the row's limit."""
    time = column(tran, "time")
    length = 1e6 * (time[-1] - time[0])
    if length <= limit_us:
        raise MeasureError(f"the window of {length:g} us is not longer than the limit of {limit_us:g} us")
    return length


def startup(op, tran, low_op, low_tran, off_op, off_tran, span, limit_us, tolerance=0.05, notes=None):
    """Largest settling time of the mid code, the lowest code and the trim off; the lowest must move Iz
    by half the designed span, and the mid code and the trim off must lie within `tolerance` of Ix^2 / Iy.

    A run whose Iz never stays within 1 % of a valid conducting-state value is given its window's
    length, a lower bound on its settling time, and the reason goes to `notes`."""
    notes = [] if notes is None else notes
    windows = [window_us(table, limit_us) for table in (tran, low_tran, off_tran)]
    mid, reason = conducting_state(op, tolerance)
    if mid is None:
        notes.append(f"mid code: {reason}")
    low, reason = conducting_state(low_op, None)
    if low is None:
        notes.append(f"lowest code: {reason}")
    off, reason = conducting_state(off_op, tolerance)
    if off is None:
        notes.append(f"trim off: {reason}")
    figures = {}
    if mid is not None and low is not None:
        moved = math.log(low / mid)
        figures["low_code_ln_shift"] = moved
        if abs(moved) < span / 2:
            notes.append(f"lowest code: moves ln Iz by {moved:+.4f}, under half the designed {span:.4f}")
            low = None
    times = []
    runs = (("mid", "mid code", mid, tran), ("low", "lowest code", low, low_tran), ("off", "trim off", off, off_tran))
    for (name, label, target, table), window in zip(runs, windows):
        settled = None
        if target is not None:
            settled = settle_time(column(table, "time"), column(table, "i_z"), target)
            if settled is None:
                notes.append(f"{label}: Iz never stays within 1 % of its conducting-state value")
        value = window if settled is None else 1e6 * settled
        figures[f"settle_{name}_us"] = value
        times.append(value)
    return {"settle_us": max(times), **figures}


# MISMATCH
def grid_error(table):
    """Worst |Iz Iy / Ix^2 - 1| over the grid points, against the ideal input currents."""
    rows = grid_points(column(table, "v(grid)"))
    ix, iy, iz = (column(table, n) for n in ("i_set", "i_yset", "i_z"))
    worst = 0.0
    for row in rows:
        if min(ix[row], iy[row], iz[row]) <= 0:
            raise MeasureError(f"a current at grid row {row} is not positive")
        worst = max(worst, abs(iz[row] * iy[row] / ix[row] ** 2 - 1))
    return 100 * worst


SEARCH_POINT = (5e-6, 10e-6)  # Ix, Iy of the code search


def search_row(table, point=SEARCH_POINT):
    """Row of the grid point at the search's ideal currents, within 1 % of each."""
    for row in grid_points(column(table, "v(grid)")):
        if all(abs(column(table, n)[row] / target - 1) < 0.01 for n, target in zip(("i_set", "i_yset"), point)):
            return row
    raise MeasureError(f"the grid has no point at ({point[0] * 1e6:g}, {point[1] * 1e6:g}) uA")


def logs(table, row):
    """ln of the sources' gain Ix Ixb Iyset / (Iset^2 Iy) and of the cell's own error Iz Iy / (Ix Ixb) at a row."""
    iset, iyset, ix, ixb, iy, iz = (column(table, n)[row] for n in ("i_set", "i_yset", "i_x", "i_xb", "i_y", "i_z"))
    if min(iset, iyset, ix, ixb, iy, iz) <= 0:
        raise MeasureError(f"a current at grid row {row} is not positive")
    return math.log(ix * ixb * iyset / (iset**2 * iy)), math.log(iz * iy / (ix * ixb))


def drifts(tables, room):
    """Largest move of the source's gain and of the cell's own error, in percent of ln, away from the
    search point at 27 C over the grids of `tables`."""
    source_reference, cell_reference = logs(room, search_row(room))
    source, cell = 0.0, 0.0
    for table in tables:
        for row in grid_points(column(table, "v(grid)")):
            source_log, cell_log = logs(table, row)
            source = max(source, abs(source_log - source_reference))
            cell = max(cell, abs(cell_log - cell_reference))
    return 100 * source, 100 * cell


def mismatch(search, cold, hot, room):
    """Error of one sample before and after its code search, the trimmed sample's worst at -40 C and 125 C,
    and how far its source and the cell alone drift from the search point."""
    code, miss, settled, untrimmed, trimmed, ideal = (
        column(search, n)[0] for n in ("code", "miss", "settled", "iz_untrimmed", "iz_trimmed", "iz_ideal"))
    if settled != 1:
        raise MeasureError(f"the code search did not settle (last code {code:g})")
    if code != round(code) or not 0 <= code <= 63:
        raise MeasureError(f"the code search ended on {code:g}, which is not a code of TRIM[5:0]")
    if min(untrimmed, trimmed, ideal) <= 0:
        raise MeasureError("a current of the search is not positive")
    cold_pct, hot_pct = grid_error(cold), grid_error(hot)
    source_pct, cell_pct = drifts([cold, hot], room)
    return {
        "trim_code": code,
        "trim_miss_pct": 100 * miss,
        "iz_error_pct": 100 * (trimmed / ideal - 1),
        "iz_error_untrimmed_pct": 100 * (untrimmed / ideal - 1),
        "trimmed_cold_error_pct": cold_pct,
        "trimmed_hot_error_pct": hot_pct,
        "trimmed_extreme_error_pct": max(cold_pct, hot_pct),
        "trimmed_room_error_pct": grid_error(room),
        "source_drift_pct": source_pct,
        "cell_drift_pct": cell_pct,
    }


BENCHES = {
    "transfer": (transfer, ["transfer.dat"]),
    "step": (step, ["step_dc.dat", "step_tran.dat"]),
    "startup": (startup, ["startup_op.dat", "startup_tran.dat", "startup_low_op.dat", "startup_low_tran.dat",
                          "startup_off_op.dat", "startup_off_tran.dat"]),
    "mismatch": (mismatch, ["mismatch_search.dat", "mismatch_cold.dat", "mismatch_hot.dat", "mismatch_room.dat"]),
}


def main(argv):
    if len(argv) != 2 or argv[1] not in BENCHES:
        print(f"usage: measure.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    function, files = BENCHES[argv[1]]
    folder = os.environ.get("SIGNOFF_DIR", ".")
    try:
        tables = [read_table(os.path.join(folder, f)) for f in files]
        notes = []
        if argv[1] == "startup":
            figures = startup(*tables, designed_trim_span(NETLIST), startup_limit(), notes=notes)
        else:
            figures = function(*tables)
    except MeasureError as e:
        print(f"measure {argv[1]}: {e}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"measure {argv[1]}: {note}; the window is printed", file=sys.stderr)
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
