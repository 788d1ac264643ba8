import contextlib
import io
import os
import re
import tempfile
import unittest
from unittest import mock

import transfer_deck
from transfer_deck import DeckError

CASES = os.path.join(transfer_deck.ROOT, "tests", "cases", "transfer_deck")


def case(name):
    return os.path.join(CASES, name)


def vce_lines(text):
    return [line for line in text.splitlines() if line.startswith("let vce_")]


class Junctions(unittest.TestCase):
    def test_two_junctions_give_two_vce_lines(self):
        text = transfer_deck.deck(case("two_junctions.spice"))
        self.assertEqual(vce_lines(text), [
            "let vce_a = v(out) - v(xdut.mid)",
            "let vce_b = v(xdut.mid) - v(vss)",
        ])
        self.assertTrue(text.splitlines()[-3].endswith("i_z vce_a vce_b"))

    def test_port_and_inner_nets(self):
        ports = ["OUT", "IN", "VSS"]
        self.assertEqual(transfer_deck.voltage("OUT", ports), "v(out)")
        self.assertEqual(transfer_deck.voltage("vss", ports), "v(vss)")
        self.assertEqual(transfer_deck.voltage("MID", ports), "v(xdut.mid)")

    def test_cell_is_instantiated_on_its_ports(self):
        lines = transfer_deck.deck(case("two_junctions.spice")).splitlines()
        self.assertIn("XDUT OUT IN VSS pair", lines)

    def test_deck_names_its_netlist(self):
        second = transfer_deck.deck(case("two_junctions.spice")).splitlines()[1]
        self.assertIn("--write from tests/cases/transfer_deck/two_junctions.spice;", second)

    def test_units_that_disagree_fail(self):
        with self.assertRaisesRegex(DeckError, "XQA_2 has collector OUT and emitter VSS, XQA_1 has OUT and MID"):
            transfer_deck.deck(case("disagreeing_units.spice"))

    def test_junctions_through_loop_core_give_the_flat_deck(self):
        flat = transfer_deck.deck(case("two_junctions.spice")).splitlines()
        through = transfer_deck.deck(case("hier_pair.spice")).splitlines()
        self.assertEqual(through[2:], flat[2:])
        self.assertIn("--write from tests/cases/transfer_deck/hier_pair.spice;", through[1])

    def test_array_ports_map_by_position(self):
        text = transfer_deck.deck(case("hier_pair.spice"), case("swapped_loop_core.spice"))
        self.assertEqual(vce_lines(text), ["let vce_a = v(in) - v(xdut.mid)", "let vce_b = v(xdut.mid) - v(vss)"])

    def test_bad_array_fails(self):
        for netlist, array, message in [("hier_pair.spice", "absent.spice", "absent.spice: No such file"),
                                        ("hier_pair.spice", "two_junctions.spice", "no subcircuit loop_core"),
                                        ("hier_short_instance.spice", None, "XARRAY has 3 nets for the 4 ports")]:
            with self.subTest(netlist), self.assertRaisesRegex(DeckError, message):
                transfer_deck.deck(case(netlist), array and case(array))

    def test_missing_and_malformed_netlists_fail(self):
        for name, message in [("absent.spice", "No such file"),
                              ("no_subckt.spice", "no .subckt line"),
                              ("no_junction.spice", "no npn13g2 instance"),
                              ("misnamed_unit.spice", "XQA is not named XQ<junction>_<unit>"),
                              ("missing_substrate.spice", "XQA_1 has no C B E S nets")]:
            with self.subTest(name), self.assertRaisesRegex(DeckError, message):
                transfer_deck.deck(case(name))


class Walk(unittest.TestCase):
    def test_every_grid_point_once(self):
        grid = {(ix, iy) for ix in (2, 5, 10, 20) for iy in (2, 5, 10, 20)}
        self.assertEqual(len(transfer_deck.WALK), len(grid))
        self.assertEqual(set(transfer_deck.WALK), grid)
        self.assertEqual(transfer_deck.WALK[0], (10, 10))

    def test_each_move_changes_one_input(self):
        for before, after in zip(transfer_deck.WALK, transfer_deck.WALK[1:]):
            self.assertEqual(sum(b != a for b, a in zip(before, after)), 1, (before, after))


class Check(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def copy(self, text):
        path = os.path.join(self.folder.name, "transfer.sp")
        with open(path, "w") as f:
            f.write(text)
        return path

    def test_committed_deck_is_written_by_the_script(self):
        self.assertEqual(transfer_deck.check(), "")

    def test_edited_deck_fails_at_its_line(self):
        lines = transfer_deck.deck().splitlines(keepends=True)
        number = next(n for n, line in enumerate(lines, start=1) if line.startswith("let vce_"))
        del lines[number - 1]
        problem = transfer_deck.check(self.copy("".join(lines)))
        self.assertIn(f"transfer.sp:{number} differs", problem)

    def test_missing_deck_and_bad_netlist_fail(self):
        self.assertIn("No such file", transfer_deck.check(os.path.join(self.folder.name, "absent.sp")))
        self.assertIn("no .subckt line", transfer_deck.check(netlist=case("no_subckt.spice")))

    def test_command_fails_with_its_reason(self):
        for argv, message in [(["--netlist", case("disagreeing_units.spice")], "XQA_2 has collector"),
                              (["--check", "--netlist", case("two_junctions.spice")], "differs")]:
            with self.subTest(argv):
                said = io.StringIO()
                with contextlib.redirect_stdout(said), contextlib.redirect_stderr(said):
                    status = transfer_deck.main(argv)
                self.assertEqual(status, 1)
                self.assertIn("TRANSFER DECK FAIL", said.getvalue())
                self.assertIn(message, said.getvalue())


class Mismatch(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        with open(transfer_deck.MISMATCH) as f:
            self.committed = f.read()

    def tearDown(self):
        self.folder.cleanup()

    def copy(self, text):
        path = os.path.join(self.folder.name, "mismatch.sp")
        with open(path, "w") as f:
            f.write(text)
        return path

    def line(self, text, name):
        return next(line for line in text.splitlines() if line.startswith(name + " "))

    def test_committed_deck_is_written_by_the_script(self):
        self.assertEqual(transfer_deck.check_mismatch(), "")
        self.assertEqual(transfer_deck.mismatch(), self.committed)

    def test_grid_tables_follow_the_walk(self):
        self.assertIn(transfer_deck.pwl("grid", [p[0] for p in transfer_deck.WALK]), self.line(self.committed, "BIX"))
        self.assertIn(transfer_deck.pwl("grid", [p[1] for p in transfer_deck.WALK]), self.line(self.committed, "BIY"))
        shorter = transfer_deck.WALK[:-1]
        with mock.patch.object(transfer_deck, "WALK", shorter):
            text = transfer_deck.mismatch()
        self.assertTrue(self.line(text, "BIX").startswith("BIX FDM 0 I = pwl(v(walk), 0,0, 1,0, 2,-5u) + pwl(v(grid), "))
        self.assertTrue(self.line(text, "BIY").endswith(f", {len(shorter) - 1},{shorter[-1][1]}u)"))
        self.assertEqual(text.count(f"\ndc VGRID 0 {len(shorter) - 1} 0.025\n"), 3)
        untouched = [line for line in text.splitlines() if not line.startswith(("BIX ", "BIY ", "dc VGRID"))]
        self.assertEqual(untouched, [line for line in self.committed.splitlines()
                                     if not line.startswith(("BIX ", "BIY ", "dc VGRID"))])

    def test_table_changed_by_hand_is_caught_and_rewritten(self):
        edited = self.committed.replace("pwl(v(grid), 0,10u, 1,10u, 2,5u,", "pwl(v(grid), 0,10u, 1,10u, 2,4u,", 1)
        self.assertNotEqual(edited, self.committed)
        path = self.copy(edited)
        number = next(n for n, line in enumerate(edited.splitlines(), start=1) if line.startswith("BIY "))
        self.assertIn(f"mismatch.sp:{number} differs", transfer_deck.check_mismatch(path))
        transfer = os.path.join(self.folder.name, "transfer.sp")
        with mock.patch.object(transfer_deck, "MISMATCH", path), mock.patch.object(transfer_deck, "DECK", transfer):
            self.assertEqual(transfer_deck.main(["--write"]), 0)
        with open(path) as f:
            self.assertEqual(f.read(), self.committed)

    def test_check_command_names_the_mismatch_deck(self):
        path = self.copy(self.committed.replace("dc VGRID 0 15 ", "dc VGRID 0 14 ", 1))
        said = io.StringIO()
        with mock.patch.object(transfer_deck, "MISMATCH", path), contextlib.redirect_stdout(said):
            self.assertEqual(transfer_deck.main(["--check"]), 1)
        self.assertIn("TRANSFER DECK FAIL", said.getvalue())
        self.assertIn("mismatch.sp:", said.getvalue())

    def test_deck_without_grid_lines_fails(self):
        lines = self.committed.splitlines(keepends=True)
        for name, text, message in [
                ("BIX", "".join(line for line in lines if not line.startswith("BIX ")), "0 BIX lines"),
                ("BIY", "".join(line for line in lines if not line.startswith("BIY ")), "0 BIY lines"),
                ("table", self.committed.replace("+ pwl(v(grid), ", "+ pwl(v(walk), ", 1), "BIX has no pwl(v(grid)"),
                ("sweep", self.committed.replace("dc VGRID", "dc VWALK"), "no dc VGRID sweep"),
                ("twice", self.committed.replace("BIY ", "BIY FDY 0 I = 0\nBIY ", 1), "2 BIY lines")]:
            with self.subTest(name):
                self.assertIn(message, transfer_deck.check_mismatch(self.copy(text)))
                with self.assertRaisesRegex(DeckError, re.escape(message)):
                    transfer_deck.mismatch(self.copy(text))
        self.assertIn("No such file", transfer_deck.check_mismatch(os.path.join(self.folder.name, "absent.sp")))


if __name__ == "__main__":
    unittest.main()
