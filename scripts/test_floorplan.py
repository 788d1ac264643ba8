import tempfile
import unittest
from pathlib import Path

import floorplan as fp


def lef(path, width, height):
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text(f"MACRO x\n  SIZE {width} BY {height} ;\nEND x\n")


class LefSize(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.path = Path(self.folder.name) / "a.lef"

    def test_reads_the_size(self):
        lef(self.path, "24.920", "12.120")
        self.assertEqual(fp.lef_size(self.path), (24.92, 12.12))

    def test_missing_file_fails(self):
        with self.assertRaises(fp.PlanError):
            fp.lef_size(self.path)

    def test_garbled_or_doubled_size_fails(self):
        for text in ["MACRO x\n  SIZE 1.0 BY ;\n", "MACRO x\n  SIZE a BY 2 ;\n", "  SIZE 1 BY 2 ;\n  SIZE 1 BY 2 ;\n",
                     "  SIZE 0 BY 2 ;\n"]:
            with self.subTest(text):
                self.path.write_text(text)
                with self.assertRaises(fp.PlanError):
                    fp.lef_size(self.path)


class BandLines(unittest.TestCase):
    def test_reads_and_refuses(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "rows.txt"
            path.write_text("sr_a: 11 tracks, 0 in the band below\nsr_b: 3 tracks, 2 in the band below\nsr_mim: 5 capacitors\n")
            self.assertEqual(fp.band_lines(path), {"sr_a": 0, "sr_b": 2})
            path.write_text("sr_a: 11 tracks\n")
            with self.assertRaises(fp.PlanError):
                fp.band_lines(path)
            with self.assertRaises(fp.PlanError):
                fp.band_lines(Path(folder) / "none.txt")


class Pack(unittest.TestCase):
    def test_side_by_side_when_they_fit(self):
        placed, height = fp.pack({"a": (20.0, 5.0), "b": (30.0, 4.0)}, band=56.0, gap=1.0, tries=10)
        self.assertEqual(height, 5.0)
        xs = sorted(x for _, x, _, _, _ in placed)
        self.assertEqual(xs, [0.0, 21.0] if placed[0][0] == "a" else [0.0, 31.0])

    def test_stacked_when_they_do_not(self):
        # 30 + 1 + 26 = 57 > 56, so b goes over a: 5 + 1 + 4
        placed, height = fp.pack({"a": (30.0, 5.0), "b": (26.0, 4.0)}, band=56.0, gap=1.0, tries=10)
        self.assertEqual(height, 10.0)

    def test_unequal_heights_in_both_orders(self):
        one = fp.pack({"tall": (20.0, 12.0), "low": (30.0, 4.0), "mid": (25.0, 6.0)}, band=56.0, gap=1.0, tries=50)
        two = fp.pack({"mid": (25.0, 6.0), "low": (30.0, 4.0), "tall": (20.0, 12.0)}, band=56.0, gap=1.0, tries=50)
        self.assertEqual(one[1], two[1])
        for placed, _ in (one, two):
            for i, (_, x0, y0, w0, h0) in enumerate(placed):
                for _, x1, y1, w1, h1 in placed[i + 1:]:
                    apart = x0 + w0 + 1.0 <= x1 + 1e-9 or x1 + w1 + 1.0 <= x0 + 1e-9 or \
                        y0 + h0 + 1.0 <= y1 + 1e-9 or y1 + h1 + 1.0 <= y0 + 1e-9
                    self.assertTrue(apart, placed)

    def test_a_cell_wider_than_the_band_is_refused(self):
        with self.assertRaises(fp.PlanError):
            fp.pack({"a": (56.005, 5.0)}, band=56.0, tries=1)
        placed, height = fp.pack({"a": (56.0, 5.0)}, band=56.0, tries=1)
        self.assertEqual(height, 5.0)

    def test_cells_first_sit_side_by_side_at_the_bottom(self):
        placed, _ = fp.pack({"a": (10.0, 2.0), "b": (10.0, 9.0), "c": (10.0, 3.0)}, band=56.0, gap=1.0, tries=5,
                            first=("c", "a"))
        where = {n: (x, y) for n, x, y, _, _ in placed}
        self.assertEqual(where["c"], (0.0, 0.0))
        self.assertEqual(where["a"], (11.0, 0.0))


class Spacing(unittest.TestCase):
    def test_wells_of_two_nets_keep_nbl_d(self):
        self.assertEqual(fp.spacing("sr_pmos", "sr_level_shift", 1.0), 2.2)
        self.assertEqual(fp.spacing("sr_level_shift", "sr_pmos", 1.0), 2.2)
        self.assertEqual(fp.spacing("sr_pmos", "sr_pmos", 1.0), 1.0)
        self.assertEqual(fp.spacing("sr_pmos", "sr_dac", 1.0), 1.0)
        self.assertEqual(fp.spacing("sr_dac", "sr_pmos", 1.0), 1.0)

    def test_the_wider_gap_is_kept_in_the_stack(self):
        cells = {"sr_pmos": (30.0, 5.0), "sr_level_shift": (7.0, 5.0)}
        placed, _ = fp.pack(cells, band=56.0, gap=1.0, tries=5)
        where = {n: x for n, x, _, _, _ in placed}
        self.assertAlmostEqual(abs(where["sr_pmos"] - where["sr_level_shift"]) - (30.0 if where["sr_pmos"] == 0 else 7.0),
                               2.2)


class Plan(unittest.TestCase):
    def test_stack_area_by_hand(self):
        with tempfile.TemporaryDirectory() as folder:
            build = Path(folder)
            lef(build / "loop_core" / "loop_core.lef", 56.0, 30.0)
            rows = build / "squaring_reciprocal"
            for name in fp.ROWS:
                lef(rows / f"{name}.lef", 20.0 if name in fp.NEXT_TO_ARRAY else 50.0, 2.0)
            lef(rows / f"{fp.MIM}.lef", 40.0, 40.0)
            text = "".join(f"{n}: 3 tracks, {1 if n == 'sr_dac' else 0} in the band below\n" for n in fp.ROWS)
            (rows / "squaring_reciprocal.rows.txt").write_text(text + "sr_mim: 5 capacitors\n")
            result = fp.plan(build)
            # the two 20 um rows side by side next to the array, the seven of 50 um one over the
            # other, sr_dac with one band line (2.48 um)
            height = 30.0 + 1.0 + 2.0 + 6 * (1.0 + 2.0) + 1.0 + 2.48
            self.assertAlmostEqual(result["height"], height)
            self.assertIn(f"stack_area_um2 = {56.0 * height:.1f}", fp.report(result))

    def test_rows_next_to_the_array_that_do_not_fit_are_refused(self):
        with self.assertRaises(fp.PlanError):
            fp.pack({"a": (30.0, 2.0), "b": (26.0, 2.0)}, band=56.0, gap=1.0, tries=1, first=("a", "b"))

    def test_a_mim_taller_than_the_stack_is_refused(self):
        with tempfile.TemporaryDirectory() as folder:
            build = Path(folder)
            lef(build / "loop_core" / "loop_core.lef", 56.0, 10.0)
            rows = build / "squaring_reciprocal"
            for name in fp.ROWS:
                lef(rows / f"{name}.lef", 20.0, 1.0)
            lef(rows / f"{fp.MIM}.lef", 40.0, 40.0)
            (rows / "squaring_reciprocal.rows.txt").write_text(
                "".join(f"{n}: 1 tracks, 0 in the band below\n" for n in fp.ROWS))
            with self.assertRaises(fp.PlanError):
                fp.plan(build)


if __name__ == "__main__":
    unittest.main()
