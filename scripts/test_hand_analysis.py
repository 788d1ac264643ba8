import contextlib
import importlib.util
import io
import math
import os
import tempfile
import unittest
from unittest import mock

import hand_analysis as ha
from kit_sim import CELL, SimError, cell_netlist, header, read_table

CASES = os.path.join(ha.ROOT, "tests/cases/hand_analysis")
HIERARCHY = os.path.join(ha.ROOT, "tests/cases/hierarchy")
RT_LINE = "XRT VREFA VREFB VSS rppd w=0.5u l=3.4u\n"


def cell_with_rt(lines=RT_LINE):
    """The cut-down cell through loop_core, with the given resistor lines ahead of its MOS device."""
    return cell_netlist(os.path.join(HIERARCHY, "squaring_reciprocal.spice")).replace("XMCZ ", lines + "XMCZ ", 1)


def figures(error, **terms):
    out = {"error_pct": f"{error}", "reference_gain": "1.0"}
    out.update({f"term_{k}_pct": f"{v}" for k, v in terms.items()})
    return out


class Tolerance(unittest.TestCase):
    def test_just_inside_and_past_the_points(self):
        self.assertTrue(ha.within(-1.0, -1.049))
        self.assertFalse(ha.within(-1.0, -1.051))
        self.assertTrue(ha.within(-1.0, -0.951))
        self.assertFalse(ha.within(-1.0, -0.949))

    def test_relative_part_for_large_errors(self):
        self.assertAlmostEqual(ha.tolerance(-20.0), 0.2)
        self.assertTrue(ha.within(-20.0, -20.19))
        self.assertFalse(ha.within(-20.0, -20.21))

    def test_factor_of_two_and_swapped_sign_fall_outside(self):
        # the emitter-resistance term at (2, 20) uA, tt, doubled or with its sign swapped
        self.assertFalse(ha.within(-1.0, -2.0))
        self.assertFalse(ha.within(-1.0, +1.0))


class Errors(unittest.TestCase):
    def test_hand_values(self):
        # Iz 1.5 % high at balanced units: 18 x 2 over 6 x 6
        row = {"ic_z": 10.15e-6, "ic_y": 10e-6, "ic_x1": 10e-6, "ic_x2": 10e-6,
               "i_z": 20.3e-6, "i_y": 10e-6, "i_x": 10e-6, "i_xb": 20e-6}
        loop, pins = ha.simulated_errors(row, [18, 6, 2, 6])
        self.assertAlmostEqual(loop, 1.5, places=9)
        self.assertAlmostEqual(pins, 1.5, places=9)

    def test_reference_gain(self):
        # VREFA 30 mV above VREFB triples Iz by design; a loop that gives exactly that has no error
        row = {"ic_z": 3e-6, "ic_y": 1e-6, "ic_x1": 1e-6, "ic_x2": 1e-6,
               "i_z": 3e-6, "i_y": 1e-6, "i_x": 1e-6, "i_xb": 1e-6}
        self.assertAlmostEqual(ha.simulated_errors(row, [1, 1, 1, 1], 3.0)[0], 0.0)
        self.assertAlmostEqual(ha.simulated_errors(row, [1, 1, 1, 1], 1.5)[0], 100.0)

    def test_unbalanced_units(self):
        # 36 x 4 over 12 x 12 is balanced too; 18 x 4 over 6 x 6 doubles the loop's Iz
        row = {"ic_z": 2e-6, "ic_y": 1e-6, "ic_x1": 1e-6, "ic_x2": 1e-6,
               "i_z": 2e-6, "i_y": 1e-6, "i_x": 1e-6, "i_xb": 1e-6}
        self.assertAlmostEqual(ha.simulated_errors(row, [36, 12, 4, 12])[0], 100.0)
        self.assertAlmostEqual(ha.simulated_errors(row, [18, 6, 4, 6])[0], 0.0)


class Parsing(unittest.TestCase):
    def test_figures(self):
        got = ha.parse_figures("corner = tt\nreference_gain = 1.000000\nerror_pct = -1.0750\n")
        self.assertEqual(got["error_pct"], "-1.0750")

    def test_garbled_or_missing_figures_fail(self):
        for text in ["corner = tt\n", "error_pct = abc\n", "error_pct -1.0\n", "error_pct = -1.0\nstray text\n", "",
                     "error_pct = -1.0\n", "reference_gain = x\nerror_pct = -1.0\n"]:
            with self.assertRaises(SimError, msg=repr(text)):
                ha.parse_figures(text)

    def test_unit_names(self):
        for deck, units in [("unbuffered_loop", [18, 6, 2, 6]), ("early_loop", [18, 6, 2, 6]),
                            ("base_resistance_loop", [1, 1, 1, 1])]:
            with open(os.path.join(CASES, f"{deck}.inc")) as f:
                names = ha.unit_names(f.read())
            self.assertEqual([len(names[j]) for j in ha.JUNCTIONS], units, deck)
        with self.assertRaises(SimError):
            ha.unit_names("XQZ_1 C B E 0 npn13G2\nXQX1_1 C B E 0 npn13G2\nXQX2_1 C B E 0 npn13G2\n")

    def test_unit_names_through_the_array(self):
        text = cell_with_rt()
        names = ha.unit_names(text, CELL)
        self.assertEqual(names, {"z": ["xarray.xqz_1", "xarray.xqz_2"], "x1": ["xarray.xqx1_1"], "y": ["xarray.xqy_1"],
                                 "x2": ["xarray.xqx2_1"]})
        deck = ha.cell_deck("tt", text)
        self.assertIn("\n.include cell.spice\n", deck)
        self.assertIn("let ic_z = @q.xdut.xarray.xqz_1.qnpn13g2[ic] + @q.xdut.xarray.xqz_2.qnpn13g2[ic]\n", deck)
        self.assertIn("let ic_x2 = @q.xdut.xarray.xqx2_1.qnpn13g2[ic]\n", deck)
        self.assertIn("let ib_x2 = @q.xdut.xarray.xqx2_1.qnpn13g2[ib]\n", deck)
        self.assertIn("let rt_ohms = @n.xdut.xrt.nr1[r_dc]\n", deck)
        self.assertIn("wrdata table.dat " + " ".join(ha.CELL_COLUMNS) + "\n", deck)

    def test_unit_names_of_a_flat_cell(self):
        with open(os.path.join(HIERARCHY, "flat.spice")) as f:
            names = ha.unit_names(f.read(), CELL)
        self.assertEqual(names["z"], ["xqz_1"])
        self.assertIn("let ic_y = @q.xdut.xqy_1.qnpn13g2[ic]", ha.collector_sums(names, "xdut.")[1])
        with self.assertRaisesRegex(SimError, "no subcircuit squaring_reciprocal"):
            ha.unit_names("XQZ_1 C B E 0 npn13G2\n", CELL)

    def test_forced_deck(self):
        deck = ha.forced_deck("early_loop", "tt", 10e-6, 10e-6, (0.4, -0.2, 0.4, -0.2), 0.03)
        self.assertIn(".param ix=10u iy=10u offset=0.03 vcb_z=0.4 vcb_x1=-0.2 vcb_y=0.4 vcb_x2=-0.2", deck)
        self.assertIn(f".include {ha.FORCING}", deck)
        self.assertIn("dc temp 27 27 1", deck)
        self.assertIn("let ic_y = @q.xqy_1.qnpn13g2[ic] + @q.xqy_2.qnpn13g2[ic]", deck)
        self.assertIn("dc temp 27 125 1", ha.forced_deck("base_resistance_loop", "ss_hot", 5e-6, 2e-4, (0.2,) * 4, 0.0))
        self.assertIn("dc temp 27 -40 -1", ha.forced_deck("base_resistance_loop", "ss_cold", 5e-6, 2e-4, (0.2,) * 4, 0.0))
        with self.assertRaises(OSError):
            ha.forced_deck("nokit_loop", "tt", 10e-6, 10e-6, (0.2,) * 4, 0.0)

    def test_unknown_corner_fails(self):
        with self.assertRaises(SimError):
            header("nokit")


class EarlyLoop(unittest.TestCase):
    def setUp(self):
        spec = importlib.util.spec_from_file_location("early_loop", os.path.join(CASES, "early_loop.py"))
        self.generator = importlib.util.module_from_spec(spec)
        spec.loader.exec_module(self.generator)

    def test_committed_file_is_what_the_generator_writes(self):
        with open(os.path.join(CASES, "early_loop.inc")) as f:
            self.assertEqual(f.read(), self.generator.text())

    def test_check_fails_on_an_edited_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "early_loop.inc")
            with open(path, "w") as f:
                f.write(self.generator.text().replace("XQY_2 ", "XQY_3 "))
            self.generator.INCLUDE = path
            with contextlib.redirect_stdout(io.StringIO()) as printed:
                self.assertEqual(self.generator.main(["--check"]), 1)
            self.assertIn("EARLY LOOP FAIL", printed.getvalue())


class TrimOffset(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def table(self, replace=None, drop=None):
        """A cell walk of balanced currents whose VREFA - VREFB rises 1 uV a step from 40 uV."""
        columns = [c for c in ha.CELL_COLUMNS if c != drop]
        rows = []
        for step in range(len(ha.WALK)):
            values = {c: 1e-5 for c in ha.COLUMNS}
            values.update({f"vcb_{j}": 0.2 for j in ha.JUNCTIONS})
            values.update({"v(walk)": step, "vref_difference": 40e-6 + step * 1e-6, "ib_x2": 25e-9, "rt_ohms": 2000.0})
            rows.append(" ".join(f"{values[c]:g}" for c in columns))
        text = "\n".join([" ".join(columns), *rows]) + "\n"
        if replace:
            text = text.replace(*replace)
        path = os.path.join(self.folder.name, "table.dat")
        with open(path, "w") as f:
            f.write(text)
        return read_table(path, ha.CELL_COLUMNS)

    def points(self, table, gain="1.0"):
        calls = []

        def predict(arguments):
            calls.append(arguments)
            return dict(figures(-0.1), reference_gain=gain)

        with mock.patch.object(ha, "predict", predict):
            cases = ha.cell_points("tt", table, [1, 1, 1, 1])
        return cases, calls

    def test_each_point_passes_its_own_offset(self):
        _, calls = self.points(self.table())
        self.assertEqual(len(calls), len(ha.CELL_POINTS))
        for index, arguments in zip(ha.CELL_POINTS, calls):
            # 40 uV and 1 uV a step, less 25 nA of base current through 2 kohm
            expected = 40e-6 + index * 1e-6 - 50e-6
            self.assertEqual(arguments[arguments.index("--offset") + 1], f"{expected:.6e}")

    def test_simulated_error_is_taken_against_the_reference_gain(self):
        cases, _ = self.points(self.table())
        self.assertAlmostEqual(cases[0][1], 0.0)
        cases, _ = self.points(self.table(), gain="0.5")
        self.assertAlmostEqual(cases[0][1], 100.0)

    def test_garbled_or_missing_values_fail(self):
        with self.assertRaises(SimError):
            self.table(replace=(" 4.2e-05 ", " x "))
        for column in ["vref_difference", "ib_x2", "rt_ohms"]:
            with self.assertRaises(SimError, msg=column):
                self.table(drop=column)
        for rt in ["0", "-2000"]:
            with self.assertRaisesRegex(SimError, "Rt reads", msg=rt):
                self.points(self.table(replace=(" 2000\n", f" {rt}\n")))

    def test_reference_resistor(self):
        self.assertEqual(ha.reference_resistor(cell_with_rt()), "xrt")
        self.assertEqual(ha.reference_resistor(cell_with_rt("XRT VREFB VREFA VSS rppd w=0.5u l=3.4u\n")), "xrt")
        with self.assertRaisesRegex(SimError, "no rppd joins VREFA and VREFB"):
            ha.reference_resistor(cell_with_rt("XRC VREFA N2 VSS rppd w=0.5u l=3.4u\n"))
        with self.assertRaisesRegex(SimError, "2 rppd resistors join VREFA and VREFB in the cell \\(xrt, xrt2\\)"):
            ha.reference_resistor(cell_with_rt(RT_LINE + "XRT2 VREFA VREFB VSS rppd w=0.5u l=3.4u\n"))
        with self.assertRaisesRegex(SimError, "no rppd joins"):
            ha.cell_deck("tt", cell_netlist(os.path.join(HIERARCHY, "squaring_reciprocal.spice")))


class Window(unittest.TestCase):
    def row(self, vce):
        row = {f"vbe_{j}": 0.7 for j in ha.JUNCTIONS}
        row.update({f"vcb_{j}": 0.0 for j in ha.JUNCTIONS})
        row["vcb_y"] = vce - 0.7
        return row

    def test_just_inside_and_past_each_end(self):
        self.assertEqual(ha.vce_outside(self.row(0.4005)), [])
        self.assertEqual(ha.vce_outside(self.row(1.1995)), [])
        self.assertEqual(ha.vce_outside(self.row(0.3995)), ["Qy 0.3995 V"])
        self.assertEqual(len(ha.vce_outside(self.row(1.2005))), 1)

    def test_missing_voltage_fails(self):
        row = self.row(0.8)
        del row["vbe_x2"]
        with self.assertRaises(KeyError):
            ha.vce_outside(row)


class Tables(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, text):
        path = os.path.join(self.folder.name, "table.dat")
        with open(path, "w") as f:
            f.write(text)
        return path

    def test_missing_short_garbled_and_nan_tables_fail(self):
        with self.assertRaises(SimError):
            read_table(os.path.join(self.folder.name, "absent.dat"), ["a"])
        for text in ["a b\n", "a b\n1 2\n3 x\n", "a b\n1 2\n3\n", "a b\n1 nan\n", ""]:
            with self.assertRaises(SimError, msg=repr(text)):
                read_table(self.write(text), ["a", "b"])
        with self.assertRaises(SimError):
            read_table(self.write("a b\n1 2\n"), ["a", "c"])

    def test_point_not_reached_fails(self):
        table = read_table(self.write("v(walk) a\n0 1\n0.5 2\n1 3\n"), ["v(walk)", "a"])
        self.assertEqual(ha.row_at(table, "v(walk)", 1)["a"], 3)
        with self.assertRaises(SimError):
            ha.row_at(table, "v(walk)", 2)


class Verdict(unittest.TestCase):
    CASES = [("inside", -1.0, -1.0, figures(-1.03, emitter_resistance=-1.0)),
             ("outside", -1.0, -1.0, figures(-1.30, emitter_resistance=-1.0))]

    def judge(self, cases, misses):
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            status = ha.judge(cases, misses)
        return status, printed.getvalue()

    def test_unlisted_miss_fails_and_listed_miss_does_not(self):
        status, printed = self.judge(self.CASES, set())
        self.assertEqual(status, 3)
        self.assertIn("outside\n", printed)
        status, printed = self.judge(self.CASES, {"outside"})
        self.assertEqual(status, 0)
        self.assertIn("outside, listed miss", printed)
        self.assertEqual(self.judge(self.CASES[:1], set())[0], 0)

    def test_caught_only_where_both_fall_outside(self):
        report = ha.sensitivity(self.CASES)
        self.assertEqual([name for name, _ in report["emitter_resistance"]], ["inside", "outside"])
        # doubled: -1.07 is outside; swapped: -0.86 is outside by 0.09, so the margin is 0.02 points
        edge = [("edge", -1.0, -1.0, figures(-1.0, base_resistance=-0.07))]
        [(name, margin)] = ha.sensitivity(edge)["base_resistance"]
        self.assertAlmostEqual(margin, 0.02)
        # doubled: -1.04 stays inside, so a swapped sign alone does not count
        small = [("a", -1.0, -1.0, figures(-1.0, base_resistance=-0.04))]
        self.assertEqual(ha.sensitivity(small)["base_resistance"], [])

    def test_widest_margin_in_either_order(self):
        cases = [("narrow", -1.0, -1.0, figures(-1.0, forward_early=0.06)),
                 ("wide", -1.0, -1.0, figures(-1.0, forward_early=0.6))]
        for ordered in [cases, cases[::-1]]:
            with contextlib.redirect_stdout(io.StringIO()) as printed:
                self.assertEqual(ha.print_sensitivity(ordered), 0)
            self.assertIn("at 2 of 2 points, widest 0.550 points past the tolerance at wide", printed.getvalue())

    def test_term_caught_nowhere_is_counted(self):
        cases = [("a", -1.0, -1.0, figures(-1.0, base_resistance=-0.01, emitter_resistance=-1.0))]
        with contextlib.redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(ha.print_sensitivity(cases), 1)
        self.assertIn("term base_resistance: doubled and sign swapped both outside at no point", printed.getvalue())

    def test_misses_file(self):
        path = os.path.join(CASES, "misses.txt")
        self.assertIsInstance(ha.listed_misses(path), set)


class TrimStep(unittest.TestCase):
    def test_design_step_and_sign(self):
        # ln(6) / 5 of PTAT current in 32 LSBs through one unit of Rt: ln(6) / 160 a code
        ut, rt = 0.025852, 1866.6
        it_lsb = ut * math.log(6) / (5 * rt) / 32
        self.assertAlmostEqual(ha.trim_step(it_lsb, rt, ut), math.log(6) / 160)
        self.assertAlmostEqual(ha.trim_step(-it_lsb, rt, ut), -math.log(6) / 160)


if __name__ == "__main__":
    unittest.main()
