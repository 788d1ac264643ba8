import io
import os
import sys
import unittest
from contextlib import redirect_stderr, redirect_stdout

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import coupling  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "coupling")


def run(*args):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = coupling.main(list(args))
    return status, out.getvalue(), err.getvalue()


def figures(*args):
    """Printed rows as (A, B) -> (coupling, total A, total B) in fF."""
    status, out, err = run(*args)
    if status:
        raise AssertionError(f"exit {status}: {err}")
    rows = [line.split() for line in out.splitlines()[1:]]
    return {(row[0], row[1]): tuple(float(value) for value in row[2:]) for row in rows}


def case(name):
    return os.path.join(CASES, name)


# HAND-SUMMED NETLISTS
class HandSums(unittest.TestCase):
    def test_pieces_join_their_net(self):
        # A-B is Cw0 + Cw1 + Cw2; net AB is no piece of A, so Cw6 counts only in A's total
        found = figures(case("pieces.spice"), "A-B")
        self.assertEqual(found[("A", "B")], (4.0, 17.0, 4.25))

    def test_both_orders_agree(self):
        forward = figures(case("pieces.spice"), "A-B")[("A", "B")]
        backward = figures(case("pieces.spice"), "B,A")[("B", "A")]
        self.assertEqual(forward[0], backward[0])
        self.assertEqual(forward[1:], backward[:0:-1])

    def test_subcircuit_net_and_continuation_line(self):
        found = figures(case("pieces.spice"), "x1/n-VSS")
        self.assertEqual(found[("x1_n", "VSS")][:2], (0.75, 1.0))

    def test_every_suffix(self):
        # 1f, 0.002p, 3e-15, 4fF and c=5e-15 between P and Q, 6000a from P to VSS
        found = figures(case("suffixes.spice"), "P-Q")
        self.assertAlmostEqual(found[("P", "Q")][0], 15.0, places=9)
        self.assertAlmostEqual(found[("P", "Q")][1], 21.0, places=9)

    def test_value_reader(self):
        self.assertAlmostEqual(coupling.farads("2.5f"), 2.5e-15)
        self.assertAlmostEqual(coupling.farads("1.5P"), 1.5e-12)
        self.assertAlmostEqual(coupling.farads("4.0136e-14"), 4.0136e-14)
        for text in ("1.2.3f", "fF", "12x", "1e", ""):
            with self.assertRaises(coupling.CouplingError, msg=text):
                coupling.farads(text)


# INPUTS THAT MUST FAIL
class Failures(unittest.TestCase):
    def assert_fails(self, message, *args):
        status, out, err = run(*args)
        self.assertNotEqual(status, 0)
        self.assertEqual(out, "")
        self.assertIn(message, err)

    def test_missing_file(self):
        self.assert_fails("no such file", case("absent.spice"))

    def test_empty_file(self):
        self.assert_fails("no capacitor", case("empty.spice"))

    def test_netlist_without_capacitor(self):
        self.assert_fails("no capacitor", case("no_capacitor.spice"), "C-E")

    def test_missing_net(self):
        self.assert_fails("no net N9", case("pieces.spice"), "A-N9")

    def test_model_name_is_no_net(self):
        self.assert_fails("no net npn13g2", case("pieces.spice"), "A-npn13g2")

    def test_garbled_value(self):
        self.assert_fails("garbled.spice:4: unreadable capacitance '1.2.3f'", case("garbled.spice"), "P-Q")

    def test_garbled_pair(self):
        self.assert_fails("a pair is two nets", case("pieces.spice"), "A")
        self.assert_fails("names one net twice", case("pieces.spice"), "A-A")


if __name__ == "__main__":
    unittest.main()
