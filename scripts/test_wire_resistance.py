import io
import subprocess
import os
import sys
import tempfile
import tomllib
import unittest
from contextlib import redirect_stderr, redirect_stdout

import klayout.db as db
import klayout.pex as pex

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import wire_resistance as wr  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
CASES = os.path.join(ROOT, "tests", "cases", "wire_resistance")
NUMBERS = {**wr.METALS, **{name: cut[0] for name, cut in wr.CUTS.items()}, **wr.ABOVE, "Metal2.pin": wr.METAL2_PIN}


def load_cases():
    with open(os.path.join(CASES, "cases.toml"), "rb") as f:
        return {case["name"]: case for case in tomllib.load(f)["case"]}


def write_case(case, folder):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(case["name"])
    for layer, *box in case["boxes"]:
        cell.shapes(layout.layer(*NUMBERS[layer])).insert(db.Box(*box))
    for metal, text, x, y in case["labels"]:
        cell.shapes(layout.layer(*wr.TEXTS[metal])).insert(db.Text(text, db.Trans(x, y)))
    path = os.path.join(folder, case["name"] + ".gds")
    layout.write(path)
    return path


def run(*args):
    out, err = io.StringIO(), io.StringIO()
    with redirect_stdout(out), redirect_stderr(err):
        status = wr.main(list(args))
    return status, out.getvalue(), err.getvalue()


class Folder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)
        self.cases = load_cases()

    def measure(self, name, corner):
        status, out, err = run(write_case(self.cases[name], self.folder.name), "--net", "N3", "--unit", "0,0",
                               "--corner", corner)
        self.assertEqual(status, 0, err)
        return float(out.split(": ")[1].split()[0])

    def assert_fails(self, message, *args):
        status, out, err = run(*args)
        self.assertNotEqual(status, 0)
        self.assertEqual(out, "")
        self.assertIn(message, err)


# HAND VALUES
class HandValues(Folder):
    def test_each_passing_case(self):
        for name, case in self.cases.items():
            if "fails" in case:
                continue
            for corner in ("typical", "high"):
                with self.subTest(case=name, corner=corner):
                    self.assertAlmostEqual(self.measure(name, corner), case[corner], delta=0.002)


# NETWORK SOLVER
def bridge(resistors, ports=True):
    """A network of (from, to, ohm) between nodes A, B, C and D, with A and B as the probes."""
    rnetwork = pex.RNetwork()
    kinds = {"A": pex.RNode.PolygonPort if ports else pex.RNode.Internal, "B": pex.RNode.VertexPort,
             "C": pex.RNode.Internal, "D": pex.RNode.Internal}
    nodes = {name: rnetwork.create_node(kind, k, 0) for k, (name, kind) in enumerate(kinds.items())}
    for a, b, ohm in resistors:
        rnetwork.create_element(ohm, nodes[a], nodes[b])
    return rnetwork


class Solver(unittest.TestCase):
    def test_unbalanced_bridge(self):
        # A-C 1, A-D 2, C-B 2, D-B 1 and 1 across C-D: the nodal equations give 7/5 ohm
        rnetwork = bridge([("A", "C", 1), ("A", "D", 2), ("C", "B", 2), ("D", "B", 1), ("C", "D", 1)])
        self.assertAlmostEqual(wr.resistance(rnetwork), 1.4, places=9)

    def test_floating_branch_carries_nothing(self):
        rnetwork = bridge([("A", "C", 3), ("C", "B", 4), ("C", "D", 100)])
        self.assertAlmostEqual(wr.resistance(rnetwork), 7.0, places=9)

    def test_no_path(self):
        with self.assertRaisesRegex(wr.WireError, "no path between the probes"):
            wr.resistance(bridge([("A", "C", 1), ("D", "B", 1)]))

    def test_missing_probe(self):
        with self.assertRaisesRegex(wr.WireError, "a probe fell outside"):
            wr.resistance(bridge([("A", "B", 1)], ports=False))


# NETS AND INPUTS THAT MUST FAIL
class Failures(Folder):
    def test_each_failing_case(self):
        for name, case in self.cases.items():
            if "fails" not in case:
                continue
            with self.subTest(case=name):
                self.assert_fails(case["fails"], write_case(case, self.folder.name), "--net", "N3", "--unit", "0,0")

    def test_unit_of_another_net(self):
        path = write_case(self.cases["track"], self.folder.name)
        self.assert_fails("no Metal4 label N1", path, "--net", "N1", "--unit", "0,0")

    def test_missing_gds(self):
        self.assert_fails("no such file", os.path.join(self.folder.name, "absent.gds"), "--net", "N3",
                          "--unit", "0,0")

    def test_garbled_gds(self):
        self.assert_fails("unreadable layout", os.path.join(CASES, "garbled.gds.txt"), "--net", "N3",
                          "--unit", "0,0")

    def test_truncated_gds(self):
        path = write_case(self.cases["track"], self.folder.name)
        with open(path, "rb") as f:
            stream = f.read()
        with open(path, "wb") as f:
            f.write(stream[: len(stream) // 2])
        self.assert_fails("unreadable layout", path, "--net", "N3", "--unit", "0,0")

    def test_garbled_point(self):
        path = write_case(self.cases["track"], self.folder.name)
        with redirect_stderr(io.StringIO()), self.assertRaises(SystemExit) as exit:
            wr.main([path, "--net", "N3", "--unit", "0;0"])
        self.assertNotEqual(exit.exception.code, 0)


if __name__ == "__main__":
    unittest.main()


class AgainstTheLibrary(unittest.TestCase):
    """The library's own network of the built loop_core, Qy and Qx2 units to the N3 pin."""

    GDS = os.path.join(ROOT, "build", "loop_core", "loop_core.gds")
    PANLOOP = os.path.join(ROOT, "target", "release", "panloop")
    AGREE = 0.10  # a missing via level moves the figure by 40 % or more, a factor of 2 by 50 %

    def library(self, unit, corner):
        done = subprocess.run([self.PANLOOP, "wiring", os.path.join(ROOT, "blocks", "loop_core.toml"), "--from",
                               f"{unit}_EM2", "--to", "N3", "--values", corner], capture_output=True, text=True)
        self.assertEqual(done.returncode, 0, done.stderr)
        figures = dict(line.split(" = ") for line in done.stdout.splitlines())
        return float(figures["resistance_ohms"]), figures["from_um"]

    def test_qy_and_qx2_units_agree(self):
        for path in (self.GDS, self.PANLOOP):
            self.assertTrue(os.path.exists(path), f"{path} is built by make")
        for unit in ("Y_1", "Y_2", "X2_1"):
            for corner in ("typical", "high"):
                ours, at = self.library(unit, corner)
                status, out, err = run(self.GDS, "--net", "N3", "--unit", at, "--corner", corner)
                self.assertEqual(status, 0, err)
                theirs = float(out.split(": ")[1].split()[0])
                self.assertLess(abs(ours / theirs - 1), self.AGREE, f"{unit} {corner}: {ours} against {theirs}")
