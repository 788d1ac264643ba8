import io
import math
import os
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_sim  # noqa: E402
import wiring_transfer as wt  # noqa: E402

PANLOOP = wt.ROOT / "target" / "release" / "panloop"
LOOP_CORE = wt.ROOT / "blocks" / "loop_core.toml"


def table(walk_end=2.0, ix=2e-6, ixb=2e-6, iy=20e-6, iz=0.2e-6):
    return {"v(walk)": np.array([0.0, walk_end]), "i_x": np.array([1e-5, ix]), "i_xb": np.array([1e-5, ixb]),
            "i_y": np.array([1e-5, iy]), "i_z": np.array([1e-5, iz])}


def point(change, corner="tt"):
    return wt.Point(corner, "typical", 2.0, 20.0, 0.0, change)


class Error(unittest.TestCase):
    def test_by_hand(self):
        # 0.198 uA x 20 uA against 2 uA x 2 uA is 1 % low
        self.assertAlmostEqual(wt.error_pct(table(iz=0.198e-6)), -1.0, places=9)

    def test_unfinished_walk_fails(self):
        with self.assertRaisesRegex(kit_sim.SimError, "end point"):
            wt.error_pct(table(walk_end=1.95))
        with self.assertRaisesRegex(kit_sim.SimError, "end point"):
            wt.error_pct({name: np.array([]) for name in table()})

    def test_current_that_is_not_positive_fails(self):
        with self.assertRaisesRegex(kit_sim.SimError, "not positive"):
            wt.error_pct(table(iz=-1e-9))


class Walk(unittest.TestCase):
    CASES = wt.ROOT / "tests" / "cases" / "wiring_transfer"

    def test_a_walk_that_fails_at_every_step_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(kit_sim.SimError) as caught:
                wt.simulate("tt", self.CASES / "unknown_model_array.spice", 2.0, 20.0, Path(folder))
        for step in wt.WALK_STEPS:
            self.assertIn(f"step {step:g}:", str(caught.exception))
        self.assertIn(f"step {wt.WALK_STEPS[-1]:g}, HBTs off:", str(caught.exception))

    def test_the_off_start_flags_every_hbt_of_the_cell(self):
        names = ["q.xdut.xarray.xqz_1.qnpn13g2", "q.xdut.xarray.xqx1_1.qnpn13g2"]
        text = wt.walk_deck("tt", 2.0, 20.0, 0.01, names)
        control = text[text.index(".control"):]
        self.assertLess(control.index("alter @q.xdut.xarray.xqx1_1.qnpn13g2[off]=1"), control.index("dc VWALK"))
        self.assertEqual(control.count("[off]=1"), 2)
        self.assertNotIn("[off]", wt.walk_deck("tt", 2.0, 20.0))

    def test_a_garbled_array_fails_before_any_run(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(kit_sim.SimError, "no .ends"):
                wt.simulate("tt", self.CASES / "garbled_array.spice", 2.0, 20.0, Path(folder))
            self.assertFalse((Path(folder) / "walk.sp").exists())


class Report(unittest.TestCase):
    def test_largest_in_both_orders(self):
        small, large = point(+0.2), point(-0.3, "ss_cold")
        for points in ([small, large], [large, small]):
            self.assertIs(wt.largest(points), large)

    def test_budget_edge(self):
        for change, word in ((-0.35, "within"), (-0.351, "over"), (+0.351, "over")):
            out = io.StringIO()
            wt.report([point(change)], out)
            self.assertIn(f"{word} the 0.35 % budget", out.getvalue())

    def test_no_point_fails(self):
        with self.assertRaises(kit_sim.SimError):
            wt.largest([])

    def test_missing_netlist_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            err = io.StringIO()
            sys.stderr, saved = err, sys.stderr
            try:
                status = wt.main(["--array-dir", folder, "--out", folder])
            finally:
                sys.stderr = saved
        self.assertEqual(status, 1)
        self.assertIn("no ", err.getvalue())


def unit_ohms(unit, net):
    done = subprocess.run([PANLOOP, "wiring", LOOP_CORE, "--from", f"{unit}_E", "--to", net], capture_output=True,
                          text=True)
    if done.returncode != 0:
        raise AssertionError(done.stderr)
    return float(dict(line.split(" = ") for line in done.stdout.splitlines())["resistance_ohms"])


class HandCalculation(unittest.TestCase):
    """At tt and (2, 20) uA the change follows the emitter drops around the loop:
    d ln Iz = (Ix (R_X1 + R_X2) - Iz R_Z - Iy R_Y) / UT, each R its units' paths to the pin in parallel.
    The paths share their taps and spine, which the parallel sum counts once a unit, so the hand
    figure is the larger."""

    def test_tt_2_20(self):
        units = {"Z": (18, "N1"), "X1": (6, "N1"), "Y": (2, "N3"), "X2": (6, "N3")}
        ohms = {}
        for name, (count, net) in units.items():
            ohms[name] = 1 / sum(1 / unit_ohms(f"{name}_{k}", net) for k in range(1, count + 1))
        ix, iy = 2e-6, 20e-6
        iz = ix * ix / iy
        thermal_voltage = 1.380649e-23 * 300.15 / 1.602176634e-19
        hand = 100 * math.expm1((ix * (ohms["X1"] + ohms["X2"]) - iz * ohms["Z"] - iy * ohms["Y"]) / thermal_voltage)
        with tempfile.TemporaryDirectory() as folder:
            simulated = wt.measure("tt", "typical", 2.0, 20.0, wt.ARRAY, Path(folder)).change_pct
        self.assertLess(hand, 0)
        self.assertLess(simulated, 0)
        self.assertTrue(0.6 < simulated / hand <= 1.0, f"simulated {simulated:.4f} % against {hand:.4f} % by hand")
