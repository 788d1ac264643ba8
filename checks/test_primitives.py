import io
import os
import subprocess
import sys
import tempfile
import tomllib
import unittest
from contextlib import redirect_stdout
from fractions import Fraction

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import primitives  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "checker")
PITCH = (5300, 5710)
TIE = 300  # width of a unit's substrate-tie ring
RING_GAP = 300
RING_WIDTH = 500


# SYNTHETIC ARRAYS
def box(layout, cell, layer, x0, y0, x1, y1):
    cell.shapes(layout.layer(*layer)).insert(db.Box(x0, y0, x1, y1))


def ring(layout, cell, layer, outer, inner, cut=0):
    """A closed ring, or with a slot `cut` nm wide through its right side."""
    shape = db.Region(outer) - db.Region(inner)
    if cut:
        y = (outer.bottom + outer.top) // 2
        shape -= db.Region(db.Box(inner.right - 1, y, outer.right + 1, y + cut))
    cell.shapes(layout.layer(*layer)).insert(shape)


def label(layout, cell, layer, text, x, y):
    cell.shapes(layout.layer(*layer)).insert(db.Text(text, db.Trans(x, y)))


def draw_array(layout, cell, case, origin):
    rows = list(reversed(case["rows"]))
    nudges = {(r, c): (dx, dy) for r, c, dx, dy in case.get("nudge", [])}
    dummy_nets = {(r, c): net for r, c, net in case.get("dummy_net", [])}
    omitted = set(case.get("omit", []))
    omit_label = tuple(case.get("omit_label", ()))
    px, py = PITCH
    for r, row in enumerate(rows):
        for c, name in enumerate(row.split()):
            cx, cy = origin[0] + c * px, origin[1] + r * py
            outer = db.Box(cx - px // 2, cy - py // 2, cx + px // 2, cy + py // 2)
            ring(layout, cell, primitives.ACTIV, outer, outer.enlarged(-TIE, -TIE))
            box(layout, cell, primitives.CONT, cx - 80, outer.bottom + 70, cx + 80, outer.bottom + 230)
            dx, dy = nudges.get((r, c), (0, 0))
            x, y = cx + dx, cy + dy
            if "TRANS" not in omitted:
                box(layout, cell, primitives.TRANS, x - 500, y - 1500, x + 500, y + 1500)
            if "EmWind" not in omitted:
                box(layout, cell, primitives.EMWIND, x - 50, y - 450, x + 50, y + 450)
            if name == "D":
                nets = {t: dummy_nets.get((r, c), "VSS") for t in "CBE"}
            else:
                nets = {"C": name, "B": name + "_B", "E": "E"}
            for terminal, (tx, ty) in (("C", (x, y + 1000)), ("B", (x, y - 1000)), ("E", (x, y))):
                metal = primitives.TERMINALS[terminal]
                box(layout, cell, metal, tx - 150, ty - 150, tx + 150, ty + 150)
                label(layout, cell, primitives.LABELS[metal], nets[terminal], tx, ty)
                if (r, c, terminal) != omit_label:
                    label(layout, cell, primitives.TEXT, terminal, tx, ty)

    # GUARD RING
    span = db.Box(origin[0] - px // 2, origin[1] - py // 2, origin[0] + (len(rows[0].split()) - 1) * px + px // 2,
                  origin[1] + (len(rows) - 1) * py + py // 2)
    inner = span.enlarged(RING_GAP, RING_GAP)
    outer = inner.enlarged(RING_WIDTH, RING_WIDTH)
    if case.get("ring", True):
        ring(layout, cell, primitives.ACTIV, outer, inner, case.get("ring_cut", 0))
        ring(layout, cell, primitives.METAL1, outer, inner)
        label(layout, cell, primitives.LABELS[primitives.METAL1], case.get("ring_net", "VSS"),
              outer.left + RING_WIDTH // 2, outer.bottom + RING_WIDTH // 2)
        if case.get("ring_contacts", True):
            for x in range(outer.left + 170, outer.right - 330, 500):
                box(layout, cell, primitives.CONT, x, outer.bottom + 170, x + 160, outer.bottom + 330)
    psd = outer.enlarged(400, 400)
    right = outer.right - case["psd_short"] if "psd_short" in case else psd.right
    box(layout, cell, primitives.PSD, psd.left, psd.bottom, right, psd.top)


def write_case(case, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["name"])
    draw_array(layout, cell, case, (0, 0))
    if case.get("second_array"):
        draw_array(layout, cell, case, (0, 40000))
    path = os.path.join(folder, case["name"] + ".gds")
    layout.write(path)
    return path


def load_cases():
    with open(os.path.join(CASES, "arrays.toml"), "rb") as f:
        return tomllib.load(f)["case"]


def run(paths, table):
    out = io.StringIO()
    with redirect_stdout(out):
        code = primitives.main(["--cells", table] + paths)
    return code, out.getvalue()


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.table = self.path("cells.toml")

    def path(self, name):
        return os.path.join(self.folder.name, name)

    def write_table(self, text):
        with open(self.table, "w") as f:
            f.write(text)


class Cases(Folder):
    def test_each_case(self):
        cases = load_cases()
        table = ""
        for c in cases:
            table += f"[{c['name']}]\narrays = 1\n"
            for name, rows in c.get("groups", {}).items():
                table += f"[[{c['name']}.group]]\nname = \"{name}\"\nrows = {rows}\n"
                named = c.get("junctions", {}).get(name)
                if named:
                    table += "junctions = {" + ", ".join(f'{j} = "{net}"' for j, net in named.items()) + "}\n"
        self.write_table(table)
        for case in cases:
            with self.subTest(case=case["name"]):
                code, out = run([write_case(case, self.folder.name)], self.table)
                last = out.splitlines()[-1]
                if case.get("passes"):
                    self.assertEqual((code, last), (0, "PRIMITIVES PASS"), out)
                else:
                    self.assertEqual((code, last), (1, "PRIMITIVES FAIL"), out)
                for text in case.get("says", []):
                    self.assertIn(text, out)


class HandCentroid(Folder):
    def test_centroid_against_hand_figure(self):
        # A at (row 0, column 1), (0, 2) and (1, 3) of a 2 x 5 grid: its centroid is at column 2 and row 1/3,
        # and the array centre at column 2 and row 1/2, so dx = 0 and dy = -5710 / 6 = -951.67 nm.
        case = {"name": "hand", "rows": ["D B B A D", "D A A B D"]}
        layout = db.Layout()
        layout.read(write_case(case, self.folder.name))
        arrays, _ = primitives.survey(layout, layout.top_cell())
        self.assertEqual(len(arrays), 1)
        offsets = {j: (dx, dy) for _, j, dx, dy, _ in primitives.group_offsets(arrays[0], 1, [])}
        self.assertEqual(offsets["A"], (Fraction(0), Fraction(-5710, 6)))
        self.assertEqual(offsets["B"], (Fraction(0), Fraction(5710, 6)))
        self.assertEqual(primitives.pitch_of([u.at for u in arrays[0].units]), (5300, 5710))


class Tolerance(unittest.TestCase):
    def test_half_pitch_is_the_limit_on_each_axis(self):
        half = Fraction(1, 2)
        self.assertEqual(primitives.excess(2650, 0, PITCH, half), 1)
        self.assertGreater(primitives.excess(2651, 0, PITCH, half), 1)
        self.assertGreater(primitives.excess(-2651, 0, PITCH, half), 1)
        self.assertEqual(primitives.excess(0, -2855, PITCH, half), 1)
        self.assertGreater(primitives.excess(0, 2856, PITCH, half), 1)

    def test_axis_without_pitch_allows_no_offset(self):
        self.assertEqual(primitives.excess(0, 0, (5300, None), Fraction(1, 2)), 0)
        self.assertEqual(primitives.excess(0, 1, (5300, None), Fraction(1, 2)), float("inf"))

    def test_row_end_faults_both_sides(self):
        self.assertEqual(primitives.row_end_faults([[None, "A", None]]), [])
        self.assertEqual(primitives.row_end_faults([["A", None]]), [(0, "left", "A")])
        self.assertEqual(primitives.row_end_faults([[None, "A"]]), [(0, "right", "A")])


class Inputs(Folder):
    def setUp(self):
        super().setUp()
        self.write_table("[good]\narrays = 1\n")
        self.good = write_case({"name": "good", "rows": ["D A B D"]}, self.folder.name)

    def assert_fails(self, paths, table, text):
        code, out = run(paths, table)
        self.assertEqual(code, 1, out)
        self.assertIn(text, out)

    def test_good_passes(self):
        self.assertEqual(run([self.good], self.table)[0], 0)

    def test_missing_gds_fails(self):
        self.assert_fails([self.path("absent.gds")], self.table, "FAIL read")

    def test_text_file_fails(self):
        self.assert_fails([os.path.join(CASES, "garbled.gds.txt")], self.table, "is not a GDS stream")

    def test_truncated_gds_fails(self):
        cut = self.path("cut.gds")
        with open(self.good, "rb") as f, open(cut, "wb") as g:
            g.write(f.read()[:300])
        self.assert_fails([cut], self.table, "is not a readable GDS")

    def test_unknown_cell_fails(self):
        self.write_table("[other]\narrays = 1\n")
        self.assert_fails([self.good], self.table, "cell good is not in")

    def test_two_top_cells_fail(self):
        layout = db.Layout()
        layout.read(self.good)
        layout.create_cell("stray")
        path = self.path("two.gds")
        layout.write(path)
        self.assert_fails([path], self.table, "has 2 top cells")

    def test_table_expecting_none_fails_on_an_array(self):
        self.write_table("[good]\narrays = 0\n")
        self.assert_fails([self.good], self.table, "the table expects 0")

    def test_missing_table_fails(self):
        self.assert_fails([self.good], self.path("absent.toml"), "FAIL table")

    def test_garbled_table_fails(self):
        self.assert_fails([self.good], os.path.join(CASES, "garbled_cells.toml"), "is not TOML")

    def test_bad_array_count_fails(self):
        self.write_table('[good]\narrays = "one"\n')
        self.assert_fails([self.good], self.table, "needs arrays")

    def test_garbled_junctions_fail(self):
        group = '[good]\narrays = 1\n[[good.group]]\nname = "row"\nrows = [0]\njunctions = '
        self.write_table(group + '{P = "A", Q = "B"}\n')
        self.assertEqual(run([self.good], self.table)[0], 0)
        for junctions, text in (('{P = 1, Q = "B"}', "group row of good needs junctions = a table"),
                                ('"A"', "group row of good needs junctions = a table"),
                                ('{P = "A", Q = "A"}', "names collector net A for more than one junction (P, Q)")):
            with self.subTest(junctions=junctions):
                self.write_table(group + junctions + "\n")
                self.assert_fails([self.good], self.table, "FAIL table")
                self.assert_fails([self.good], self.table, text)

    def test_no_file_named_fails(self):
        result = subprocess.run([sys.executable, os.path.join(ROOT, "checks", "primitives.py")], capture_output=True)
        self.assertNotEqual(result.returncode, 0)


class BuiltCells(unittest.TestCase):
    def test_built_cells_pass(self):
        cells = ["loop_core", "mirror_pair", "mirror_pair_pmos"]
        paths = [os.path.join(ROOT, "build", c, c + ".gds") for c in cells]
        code, out = run(paths, os.path.join(ROOT, "checks", "cells.toml"))
        self.assertEqual(code, 0, out)
        self.assertIn("pass junctions loop_core: exactly the named junctions in 2 groups (loop, ptat)", out)
        self.assertIn("pass centroid loop_core: 7 junctions", out)
        self.assertIn("pass single_unit loop_core: 2 single units", out)


if __name__ == "__main__":
    unittest.main()
