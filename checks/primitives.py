#!/usr/bin/env python3
import argparse
import os
import sys
import tomllib
from collections import Counter
from dataclasses import dataclass, field
from fractions import Fraction

import klayout.db as db

# LAYERS
ACTIV = (1, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
PSD = (14, 0)
VIA1 = (19, 0)
TRANS = (26, 0)  # HBT marker
VIA2 = (29, 0)
METAL3 = (30, 0)
EMWIND = (33, 0)  # emitter window
VIA3 = (49, 0)
METAL4 = (50, 0)
TEXT = (63, 0)

STACK = [METAL1, VIA1, METAL2, VIA2, METAL3, VIA3, METAL4]  # bottom up, each touching the next
LABELS = {METAL1: (8, 25), METAL2: (10, 25), METAL3: (30, 25), METAL4: (50, 25)}
NEEDED = {
    TRANS: "TRANS",
    EMWIND: "EmWind",
    ACTIV: "Activ",
    PSD: "pSD",
    CONT: "Cont",
    METAL1: "Metal1",
    METAL2: "Metal2",
    TEXT: "TEXT",
}
TERMINALS = {"C": METAL1, "B": METAL1, "E": METAL2}  # kit label of each terminal, and the metal under it

# RULES
CENTROID_SPAN = Fraction(1, 2)  # centroid: each junction's centroid within 1/2 pitch of its group centre, x and y
SINGLE_UNIT_SPAN = Fraction(1, 2)  # single_unit: a junction's only unit within 1/2 pitch of its group centre
RULES = ["read", "layers", "arrays", "guard_ring", "row_end_dummies", "junctions", "centroid", "single_unit"]
DEFAULT_GROUP = "array"  # rows of an array that no table group claims


class Fault(Exception):
    pass


class TableError(Exception):
    pass


@dataclass
class Verdict:
    ok: bool
    rule: str
    subject: str
    message: str

    def __str__(self):
        return f"{'pass' if self.ok else 'FAIL'} {self.rule} {self.subject}: {self.message}"


@dataclass
class Group:
    name: str
    array: int  # arrays numbered from 1, lowest first, then leftmost
    rows: list  # row indices from the bottom
    junctions: dict = field(default_factory=dict)  # junction name to collector net


@dataclass
class CellSpec:
    arrays: int
    groups: list = field(default_factory=list)


@dataclass
class Unit:
    at: tuple  # emitter window centre, nm
    tie: db.Box  # substrate-tie ring extent, dbu
    nets: tuple  # collector, base, emitter

    @property
    def dummy(self):
        return len(set(self.nets)) == 1


@dataclass
class Array:
    units: list
    tie: db.Box
    dbu: float

    def where(self):
        corner = um(self.tie.left * self.dbu * 1000, self.tie.bottom * self.dbu * 1000)
        return f"the HBT array with its ring's lower-left corner at {corner}"

    def rows(self):
        ys = sorted({u.at[1] for u in self.units})
        return [sorted((u for u in self.units if u.at[1] == y), key=lambda u: u.at[0]) for y in ys]


# PLAIN GEOMETRY
def um(x, y):
    return f"({float(x) / 1000:.3f}, {float(y) / 1000:.3f}) um"


def count(n, word):
    return f"{n} {word}" if n == 1 else f"{n} {word}s"


def nm(value):
    return str(round(float(value)))


def most_common(steps):
    if not steps:
        return None
    counts = Counter(steps)
    return min(counts, key=lambda s: (-counts[s], s))


def pitch_of(points):
    """The step most neighbours sit at in x (within a row) and in y (between rows); None where there is none."""
    rows = {}
    for x, y in points:
        rows.setdefault(y, []).append(x)
    x_steps = []
    for xs in rows.values():
        xs = sorted(set(xs))
        x_steps += [b - a for a, b in zip(xs, xs[1:])]
    ys = sorted(rows)
    return most_common(x_steps), most_common([b - a for a, b in zip(ys, ys[1:])])


def group_centre(points):
    xs = [p[0] for p in points]
    ys = [p[1] for p in points]
    return Fraction(min(xs) + max(xs), 2), Fraction(min(ys) + max(ys), 2)


def centroid(points):
    n = len(points)
    return Fraction(sum(p[0] for p in points), n), Fraction(sum(p[1] for p in points), n)


def excess(dx, dy, pitch, span):
    """Largest offset as a share of the allowed one; over 1 fails. An axis without a pitch allows no offset."""
    worst = Fraction(0)
    for d, p in ((dx, pitch[0]), (dy, pitch[1])):
        if p is None:
            if d != 0:
                return float("inf")
            continue
        worst = max(worst, abs(Fraction(d)) / (Fraction(p) * span))
    return worst


def row_end_faults(rows):
    """(row, side, unit) for each row end that is not a dummy; rows hold names bottom up, None for a dummy."""
    faults = []
    for r, row in enumerate(rows):
        if not row:
            continue
        for side, unit in (("left", row[0]), ("right", row[-1])):
            if unit is not None:
                faults.append((r, side, unit))
    return faults


def ring_around(activ, footprint):
    """The merged Activ polygon one of whose holes holds the whole footprint, or None."""
    for polygon in activ.merged().each():
        holes = db.Region()
        for h in range(polygon.holes()):
            holes.insert(db.Polygon(list(polygon.each_point_hole(h))))
        if polygon.holes() and (footprint - holes).is_empty():
            return polygon
    return None


# CELLS TABLE
def read_table(path):
    try:
        with open(path, "rb") as f:
            data = tomllib.load(f)
    except OSError as e:
        raise TableError(f"cannot be read ({e.strerror})")
    except tomllib.TOMLDecodeError as e:
        raise TableError(f"is not TOML ({e})")

    def whole(value, least):
        return isinstance(value, int) and not isinstance(value, bool) and value >= least

    table = {}
    for cell, entry in data.items():
        if not isinstance(entry, dict):
            raise TableError(f"{cell} is not a table of its own")
        unknown = sorted(set(entry) - {"arrays", "group"})
        if unknown:
            raise TableError(f"{cell} has unknown keys {', '.join(unknown)}")
        arrays = entry.get("arrays")
        if not whole(arrays, 0):
            raise TableError(f"{cell} needs arrays = a whole number of 0 or more")
        groups = []
        claimed = set()
        for g in entry.get("group", []):
            if not isinstance(g, dict) or sorted(set(g) - {"name", "array", "rows", "junctions"}):
                raise TableError(f"a group of {cell} has keys other than name, array, rows and junctions")
            name, array, rows = g.get("name"), g.get("array", 1), g.get("rows")
            if not isinstance(name, str) or not name or name == DEFAULT_GROUP:
                raise TableError(f"a group of {cell} needs a name other than {DEFAULT_GROUP}")
            if not whole(array, 1) or array > arrays:
                raise TableError(f"group {name} of {cell} names array {array}, the cell has {arrays}")
            if not isinstance(rows, list) or not rows or not all(whole(r, 0) for r in rows):
                raise TableError(f"group {name} of {cell} needs rows = a list of row numbers from 0")
            taken = claimed & {(array, r) for r in rows}
            if taken or name in [x.name for x in groups]:
                raise TableError(f"group {name} of {cell} repeats a name or a row of another group")
            claimed |= {(array, r) for r in rows}
            named = junctions_named(g["junctions"], name, cell) if "junctions" in g else {}
            groups.append(Group(name, array, sorted(set(rows)), named))
        table[cell] = CellSpec(arrays, groups)
    return table


def junctions_named(junctions, group, cell):
    where = f"group {group} of {cell}"
    pairs = junctions.items() if isinstance(junctions, dict) else []
    if not pairs or not all(k and isinstance(v, str) and v for k, v in pairs):
        raise TableError(f"{where} needs junctions = a table of junction names to collector nets")
    nets = Counter(junctions.values())
    shared = sorted(n for n in nets if nets[n] > 1)
    if shared:
        names = ", ".join(k for k, v in junctions.items() if v == shared[0])
        raise TableError(f"{where} names collector net {shared[0]} for more than one junction ({names})")
    return dict(junctions)


# LAYOUT
def read_gds(path):
    try:
        with open(path, "rb") as f:
            head = f.read(4)
    except OSError as e:
        raise Fault(f"cannot be read ({e.strerror})")
    # KLayout also reads OASIS, DXF, CIF and GDS text: insist on a GDS HEADER record first
    if head != b"\x00\x06\x00\x02":
        raise Fault("is not a GDS stream (no HEADER record at its start)")
    layout = db.Layout()
    try:
        layout.read(path)
    except RuntimeError as e:
        raise Fault(f"is not a readable GDS ({str(e).splitlines()[0]})")
    return layout


def has_shapes(layout, top, layer):
    index = layout.find_layer(*layer)
    return index is not None and not top.begin_shapes_rec(index).at_end()


def region(layout, top, layer):
    index = layout.find_layer(*layer)
    return db.Region() if index is None else db.Region(top.begin_shapes_rec(index))


class Nets:
    """Nets of the flattened layout, named by their labels; an unlabelled net by where it was first probed."""

    def __init__(self, layout, top):
        self.l2n = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        self.layers = {}
        for layer in STACK:
            index = layout.find_layer(*layer)
            name = f"{layer[0]}_{layer[1]}"
            self.layers[layer] = self.l2n.make_layer(name) if index is None else self.l2n.make_layer(index, name)
        for a, b in zip(STACK, STACK[1:]):
            self.l2n.connect(self.layers[a])
            self.l2n.connect(self.layers[a], self.layers[b])
        self.l2n.connect(self.layers[STACK[-1]])
        for metal, label in LABELS.items():
            index = layout.find_layer(*label)
            if index is not None:
                self.l2n.connect(self.layers[metal], self.l2n.make_text_layer(index, f"{label[0]}_{label[1]}"))
        self.l2n.extract_netlist()
        self.nm = layout.dbu * 1000
        self.unnamed = {}

    def at(self, layer, point):
        net = self.l2n.probe_net(self.layers[layer], point)
        if net is None:
            return None
        if net.name:
            return net.name
        return self.unnamed.setdefault(net.cluster_id, f"unnamed net at {um(point.x * self.nm, point.y * self.nm)}")


def survey(layout, top):
    """Flattens the layout in place; returns its HBT arrays, lowest first, then leftmost, and its nets."""
    layout.flatten(top.cell_index(), -1, True)
    scale = Fraction(layout.dbu).limit_denominator(10**9) * 1000
    nets = Nets(layout, top)
    windows = region(layout, top, EMWIND)
    activ = list(region(layout, top, ACTIV).each())
    texts = list(db.Texts(top.begin_shapes_rec(layout.find_layer(*TEXT))).each())

    # UNITS
    units = []
    for marker in region(layout, top, TRANS).merged().each():
        box = marker.bbox()
        where = um(box.center().x * scale, box.center().y * scale)
        inside = windows.interacting(db.Region(marker))
        if inside.is_empty():
            raise Fault(f"the HBT marker at {where} holds no emitter window")
        centre = inside.bbox().center()
        ties = [p.bbox() for p in activ if p.bbox().contains(box.p1) and p.bbox().contains(box.p2)]
        if not ties:
            raise Fault(f"the HBT at {where} has no substrate-tie ring on Activ around it")
        tie = min(ties, key=lambda b: b.area())
        found = []
        for terminal, metal in TERMINALS.items():
            spots = [t for t in texts if t.string == terminal and box.contains(db.Point(t.x, t.y))]
            if len(spots) != 1:
                raise Fault(f"the HBT at {where} has {len(spots)} {terminal} labels on TEXT, not one")
            net = nets.at(metal, db.Point(spots[0].x, spots[0].y))
            if net is None:
                raise Fault(f"the HBT at {where} has no metal under its {terminal} label")
            found.append(net)
        units.append(Unit((centre.x * scale, centre.y * scale), tie, tuple(found)))

    # ARRAYS: units whose tie rings touch
    parent = list(range(len(units)))

    def root(i):
        while parent[i] != i:
            parent[i] = parent[parent[i]]
            i = parent[i]
        return i

    for i, a in enumerate(units):
        for j in range(i + 1, len(units)):
            if a.tie.touches(units[j].tie):
                parent[root(j)] = root(i)
    members = {}
    for i, u in enumerate(units):
        members.setdefault(root(i), []).append(u)
    arrays = []
    for group in members.values():
        tie = db.Box()
        for u in group:
            tie += u.tie
        arrays.append(Array(group, tie, layout.dbu))
    return sorted(arrays, key=lambda a: (a.tie.bottom, a.tie.left)), nets


def ground_of(array):
    nets = sorted({u.nets[0] for u in array.units if u.dummy})
    return nets[0] if len(nets) == 1 else None


def junctions_of(units):
    """Unit positions of each junction among the units, named by collector net."""
    by_nets = {}
    for u in units:
        if not u.dummy:
            by_nets.setdefault(u.nets, []).append(u.at)
    collectors = Counter(n[0] for n in by_nets)
    return {(n[0] if collectors[n[0]] == 1 else "/".join(n)): points for n, points in by_nets.items()}


def groups_of(array, number, groups):
    """(name, units, junction names) of each common-centroid group of an array; rows no table group claims form
    the default, which names no junctions."""
    rows = array.rows()
    out = []
    claimed = set()
    for g in groups:
        if g.array != number:
            continue
        beyond = [r for r in g.rows if r >= len(rows)]
        if beyond:
            raise Fault(f"group {g.name} names row {beyond[0]}, {array.where()} has {len(rows)} rows")
        claimed |= set(g.rows)
        out.append((g.name, [u for r in g.rows for u in rows[r]], g.junctions))
    rest = [u for r, row in enumerate(rows) if r not in claimed for u in row]
    if rest:
        out.insert(0, (DEFAULT_GROUP, rest, {}))
    return out


def group_offsets(array, number, groups):
    """(group, junction, dx, dy, units) of every junction of every group of the array, in nm; a junction goes
    by the table's name where its group names it."""
    out = []
    for name, units, named in groups_of(array, number, groups):
        centre = group_centre([u.at for u in units])
        name_of = {net: junction for junction, net in named.items()}
        for net, points in junctions_of(units).items():
            cx, cy = centroid(points)
            dx, dy = cx - centre[0], cy - centre[1]
            out.append((name, name_of.get(net, net), dx, dy, len(points)))
    return out


# RULES
def judge_ring(array, layout, top, nets):
    footprint = db.Region()
    for u in array.units:
        footprint.insert(u.tie)
    ring = ring_around(region(layout, top, ACTIV), footprint)
    if ring is None:
        return f"no closed guard ring around {array.where()}"
    ring_region = db.Region(ring)
    if not (ring_region - region(layout, top, PSD)).is_empty():
        return f"the guard ring around {array.where()} is not wholly under pSD"
    contacts = list(region(layout, top, CONT).inside(ring_region).each())
    if not contacts:
        return f"the guard ring around {array.where()} has no contacts"
    on = {nets.at(METAL1, c.bbox().center()) for c in contacts}
    if None in on:
        return f"the guard ring around {array.where()} has contacts without Metal1"
    ground = ground_of(array)
    if ground is None:
        return f"the guard ring around {array.where()} has no single dummy net to be compared with"
    if on != {ground}:
        return f"the guard ring around {array.where()} is on {', '.join(sorted(on))}, the array's dummies on {ground}"
    return None


def judge_rows(array):
    rows = [[None if u.dummy else u for u in row] for row in array.rows()]
    faults = row_end_faults(rows)
    if faults:
        r, side, u = faults[0]
        return f"row {r} of {array.where()} ends on the {side} in junction {u.nets[0]} at {um(*u.at)}, not a dummy"
    nets = sorted({u.nets[0] for u in array.units if u.dummy})
    if len(nets) != 1:
        return f"the dummies of {array.where()} are on {len(nets)} nets ({', '.join(nets)}), not one ground net"
    return None


def judge_junctions(arrays, groups):
    faults = []
    judged = []
    for number, array in enumerate(arrays, 1):
        for name, units, named in groups_of(array, number, groups):
            if not named:
                continue
            judged.append(name)
            found = junctions_of(units)
            lacking = [f"no junction {j} (collector {net})" for j, net in named.items() if net not in found]
            extra = [f"an unnamed junction {net}" for net in found if net not in named.values()]
            if lacking or extra:
                faults.append(f"group {name} of {array.where()} has {' and '.join(lacking + extra)}")
    if not judged:
        return [], "nothing to judge: no group of the table names its junctions"
    return faults, f"exactly the named junctions in {count(len(judged), 'group')} ({', '.join(judged)})"


def judge_offsets(arrays, groups, span, single):
    items = []
    for number, array in enumerate(arrays, 1):
        pitch = pitch_of([u.at for u in array.units])
        for group, junction, dx, dy, n in group_offsets(array, number, groups):
            if not single or n == 1:
                items.append(((junction, dx, dy), pitch, group, array))
    if not items:
        if single:
            return True, "nothing to judge: no junction has a single unit in its group"
        return False, "no junction in any HBT array"
    pick = max(items, key=lambda i: excess(i[0][1], i[0][2], i[1], span))
    (junction, dx, dy), pitch, group, array = pick
    half = " x ".join("none" if p is None else nm(p * span) for p in pitch)
    what = f"junction {junction}'s only unit" if single else f"junction {junction} centroid"
    where = f"the centre of {array.where()}" if group == DEFAULT_GROUP else f"the centre of group {group} of {array.where()}"
    if excess(dx, dy, pitch, span) > 1:
        return False, f"{what} is {nm(dx)} nm, {nm(dy)} nm from {where}, over half a pitch ({half} nm)"
    found = count(len(items), "single unit" if single else "junction")
    return True, f"{found}, worst {junction} at {nm(dx)} nm, {nm(dy)} nm from {where}, within half a pitch ({half} nm)"


def judge(layout, top, spec, cell):
    later = RULES[RULES.index("layers"):]
    if not (has_shapes(layout, top, TRANS) or has_shapes(layout, top, EMWIND)):
        if spec.arrays == 0:
            return [Verdict(True, r, cell, "nothing to judge: no HBT, and the table expects none") for r in later]
    missing = [f"{name} {layer[0]}/{layer[1]}" for layer, name in NEEDED.items() if not has_shapes(layout, top, layer)]
    if missing:
        reason = f"no shapes on {', '.join(missing)}, needed to find and judge the HBT arrays"
        return [Verdict(False, "layers", cell, reason)] + not_judged(later[1:], cell, "HBT layers are missing")
    out = [Verdict(True, "layers", cell, "HBT layers present")]

    try:
        arrays, nets = survey(layout, top)
    except Fault as e:
        return out + [Verdict(False, "arrays", cell, str(e))] + not_judged(later[2:], cell, "the HBTs were not read")
    units = sum(len(a.units) for a in arrays)
    if len(arrays) != spec.arrays:
        reason = f"found {count(len(arrays), 'HBT array')} of {count(units, 'unit')}, the table expects {spec.arrays}"
        return out + [Verdict(False, "arrays", cell, reason)] + not_judged(later[2:], cell, "wrong number of arrays")
    out.append(Verdict(True, "arrays", cell, f"{count(len(arrays), 'HBT array')} of {count(units, 'unit')}, as the table says"))
    if not arrays:
        return out + [Verdict(True, r, cell, "nothing to judge: the table expects no HBT array") for r in later[2:]]

    ring = [m for m in (judge_ring(a, layout, top, nets) for a in arrays) if m]
    out.append(verdict_of(ring, "guard_ring", cell, f"closed, contacted ring under pSD on the dummies' net around {count(len(arrays), 'array')}"))
    rows = [m for m in (judge_rows(a) for a in arrays) if m]
    out.append(verdict_of(rows, "row_end_dummies", cell, "a dummy at both ends of every row, all on one net"))
    try:
        faults, good = judge_junctions(arrays, spec.groups)
        out.append(verdict_of(faults, "junctions", cell, good))
    except Fault as e:
        out.append(Verdict(False, "junctions", cell, str(e)))
    for rule, span, single in (("centroid", CENTROID_SPAN, False), ("single_unit", SINGLE_UNIT_SPAN, True)):
        try:
            ok, message = judge_offsets(arrays, spec.groups, span, single)
        except Fault as e:
            ok, message = False, str(e)
        out.append(Verdict(ok, rule, cell, message))
    return out


def verdict_of(faults, rule, cell, good):
    if not faults:
        return Verdict(True, rule, cell, good)
    more = f" (and {len(faults) - 1} more)" if len(faults) > 1 else ""
    return Verdict(False, rule, cell, faults[0] + more)


def not_judged(rules, cell, reason):
    return [Verdict(False, r, cell, f"not judged: {reason}") for r in rules]


def check_gds(path, table, table_name):
    try:
        layout = read_gds(path)
        tops = layout.top_cells()
        if len(tops) != 1:
            names = ", ".join(sorted(c.name for c in tops))
            return [Verdict(False, "read", path, f"has {len(tops)} top cells ({names}), not one")]
        cell = tops[0].name
        if cell not in table:
            return [Verdict(False, "read", cell, f"{path}: cell {cell} is not in {table_name}")]
        return [Verdict(True, "read", cell, path)] + judge(layout, tops[0], table[cell], cell)
    except Fault as e:
        return [Verdict(False, "read", path, str(e))]
    except Exception as e:
        return [Verdict(False, "crash", path, f"the checker crashed: {type(e).__name__}: {e}")]


def check(paths, table_path):
    try:
        table = read_table(table_path)
    except TableError as e:
        return [Verdict(False, "table", table_path, str(e))] + [
            Verdict(False, "read", p, f"not judged: {table_path} cannot be used") for p in paths
        ]
    verdicts = []
    for path in paths:
        verdicts += check_gds(path, table, table_path)
    return verdicts


def main(argv=None):
    parser = argparse.ArgumentParser(description="Checks the HBT arrays of built GDS files against our layout rules.")
    here = os.path.dirname(os.path.abspath(__file__))
    parser.add_argument("--cells", default=os.path.join(here, "cells.toml"), help="table of known cells")
    parser.add_argument("gds", nargs="+")
    args = parser.parse_args(argv)
    try:
        verdicts = check(args.gds, args.cells)
    except Exception as e:
        verdicts = [Verdict(False, "crash", "primitives", f"the checker crashed: {type(e).__name__}: {e}")]
    for v in verdicts:
        print(v)
    ok = bool(verdicts) and all(v.ok for v in verdicts)
    print("PRIMITIVES PASS" if ok else "PRIMITIVES FAIL")
    return 0 if ok else 1


if __name__ == "__main__":
    sys.exit(main())
