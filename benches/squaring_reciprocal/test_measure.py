import itertools
import math
import os
import shutil
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(__file__))
import measure  # noqa: E402
from measure import MeasureError  # noqa: E402

ROOT = os.path.join(os.path.dirname(__file__), "..", "..")
CASES = os.path.join(ROOT, "tests", "cases", "measure")


def grid_table(errors_pct, vce=(0.8,)):
    """Transfer table with one grid point for each error, 20 dc rows apart."""
    walk, ix, ixb, iy, iz = [], [], [], [], []
    for k, error in enumerate(errors_pct):
        for sub in range(measure.GRID_STEPS if k < len(errors_pct) - 1 else 1):
            walk.append(k + sub / measure.GRID_STEPS)
            ix.append(10e-6)
            ixb.append(10e-6)
            iy.append(5e-6)
            iz.append(20e-6 * (1 + error / 100))
    table = {"v(walk)": walk, "i_x": ix, "i_xb": ixb, "i_y": iy, "i_z": iz}
    for n, v in enumerate(vce):
        table[f"vce_{n}"] = [v] * len(walk)
    return table


def step_waveforms(shape, initial=10e-6, final=12e-6):
    """dc table of two points and a tran table with a hold, a 10 ns jump and a response."""
    dc = {"v(walk)": [0.0, 0.5, 1.0], "i_z": [initial, (initial + final) / 2, final]}
    time, walk, iz = [], [], []
    for n in range(11):
        time.append(n * 1e-7)
        walk.append(0.0)
        iz.append(initial)
    for n, z in enumerate(shape(initial, final)):
        time.append(1.01e-6 + n * 1e-7)
        walk.append(1.0)
        iz.append(z)
    return dc, {"time": time, "v(walk)": walk, "i_z": iz}


class Transfer(unittest.TestCase):
    def test_worst_error_by_magnitude_in_both_orders(self):
        for errors in ([0.4, -1.2, 0.9], [0.9, -1.2, 0.4], [-1.2, 0.4, 0.9]):
            figures = measure.transfer(grid_table(errors))
            self.assertAlmostEqual(figures["error_pct"], 1.2, places=9)
            self.assertAlmostEqual(figures["error_signed_pct"], -1.2, places=9)

    def test_hand_point(self):
        # Ix = Ixb = 10 uA, Iy = 5 uA gives 20 uA; 20.3 uA is +1.5 %
        table = grid_table([1.5])
        self.assertAlmostEqual(measure.transfer(table)["error_pct"], 1.5, places=9)
        table["i_xb"] = [5e-6] * len(table["i_xb"])  # then 10 uA is nominal and 20.3 uA is +103 %
        self.assertAlmostEqual(measure.transfer(table)["error_pct"], 103.0, places=9)

    def test_vce_window_over_every_hbt_in_both_orders(self):
        for vce in ((0.55, 1.05), (1.05, 0.55)):
            figures = measure.transfer(grid_table([0.1, 0.2], vce=vce))
            self.assertEqual((figures["vce_min_v"], figures["vce_max_v"]), (0.55, 1.05))

    def test_only_grid_points_count(self):
        table = grid_table([0.1, 0.2])
        table["i_z"][5] *= 1.5  # a point between grid points
        self.assertAlmostEqual(measure.transfer(table)["error_pct"], 0.2, places=9)

    def test_walk_missing_a_grid_point_fails(self):
        table = grid_table([0.1, 0.2, 0.3])
        for name in table:
            del table[name][-1]  # the sweep stops one row short of point 2
        with self.assertRaisesRegex(MeasureError, "never reaches grid point 2"):
            measure.transfer(table)

    def test_missing_column_fails(self):
        table = grid_table([0.1])
        del table["i_xb"]
        with self.assertRaisesRegex(MeasureError, "no column i_xb"):
            measure.transfer(table)

    def test_no_vce_column_fails(self):
        table = grid_table([0.1], vce=())
        with self.assertRaisesRegex(MeasureError, "no vce_"):
            measure.transfer(table)

    def test_zero_current_fails(self):
        table = grid_table([0.1])
        table["i_z"] = [0.0] * len(table["i_z"])
        with self.assertRaisesRegex(MeasureError, "not positive"):
            measure.transfer(table)


class Step(unittest.TestCase):
    def test_monotonic_response_is_zero(self):
        dc, tran = step_waveforms(lambda a, b: [a + (b - a) * (1 - 0.5**n) for n in range(1, 40)])
        self.assertEqual(measure.step(dc, tran)["overshoot_pct"], 0.0)

    def test_overshoot_hand_value_rising_and_falling(self):
        # 10 to 12 uA peaking at 12.5 uA is 25 % of the step, and the mirror image falling
        ring = [0.5, 1.25, 0.9, 1.0] + [1.0] * 10
        dc, tran = step_waveforms(lambda a, b: [a + (b - a) * r for r in ring])
        self.assertAlmostEqual(measure.step(dc, tran)["overshoot_pct"], 25.0, places=9)
        dc, tran = step_waveforms(lambda a, b: [a + (b - a) * r for r in ring], initial=12e-6, final=10e-6)
        self.assertAlmostEqual(measure.step(dc, tran)["overshoot_pct"], 25.0, places=9)

    def test_undershoot_before_rising_is_not_overshoot(self):
        shape = [-0.3, 0.5, 1.0] + [1.0] * 10
        dc, tran = step_waveforms(lambda a, b: [a + (b - a) * r for r in shape])
        self.assertEqual(measure.step(dc, tran)["overshoot_pct"], 0.0)

    def test_worst_step_in_both_orders(self):
        ring_small = [0.5, 1.05] + [1.0] * 5
        ring_large = [0.5, 1.15] + [1.0] * 5
        for first, second in ((ring_small, ring_large), (ring_large, ring_small)):
            dc = {"v(walk)": [0.0, 1.0, 2.0], "i_z": [10e-6, 12e-6, 10e-6]}
            time, walk, iz = [0.0, 1e-6], [0.0, 0.0], [10e-6, 10e-6]
            t = 1.01e-6
            for r in first:
                time.append(t), walk.append(1.0), iz.append(10e-6 + 2e-6 * r)
                t += 1e-7
            t += 1e-8
            for r in second:
                time.append(t), walk.append(2.0), iz.append(12e-6 - 2e-6 * r)
                t += 1e-7
            figures = measure.step(dc, {"time": time, "v(walk)": walk, "i_z": iz})
            self.assertAlmostEqual(figures["overshoot_pct"], 15.0, places=6)

    def test_slow_transition_is_continuation_not_a_step(self):
        dc, tran = step_waveforms(lambda a, b: [b] * 10)
        tran["time"] = [t if n < 11 else t + 5e-6 for n, t in enumerate(tran["time"])]
        with self.assertRaisesRegex(MeasureError, "holds no step"):
            measure.step(dc, tran)

    def test_just_unsettled_leaves_no_figure(self):
        dc, tran = step_waveforms(lambda a, b: [b * 1.0101] * 10)
        with self.assertRaisesRegex(MeasureError, "not settled"):
            measure.step(dc, tran)
        dc, tran = step_waveforms(lambda a, b: [b * 1.0099] * 10)
        self.assertGreater(measure.step(dc, tran)["overshoot_pct"], 0.0)

    def test_step_without_operating_point_fails(self):
        dc, tran = step_waveforms(lambda a, b: [b] * 10)
        dc = {"v(walk)": [0.0], "i_z": [10e-6]}
        with self.assertRaises(MeasureError):
            measure.step(dc, tran)


class Startup(unittest.TestCase):
    SPAN = math.log(6) / 5  # ln Iz from the lowest to the mid code
    LIMIT = 0.5  # us, under every window below

    def op(self, iz=10e-6):
        return {"i_x": [10e-6], "i_xb": [10e-6], "i_y": [10e-6], "i_z": [iz]}

    def low(self, iz=7e-6):
        return self.op(iz), {"time": [0.0, 1e-6, 2e-6], "i_z": [0.0, iz, iz]}

    def off(self, iz=10e-6):
        return self.op(iz), {"time": [0.0, 1e-6, 2e-6], "i_z": [0.0, iz, iz]}

    def settling(self, iz, at_us, end_us=5):
        """A run at zero until `at_us`, then at `iz` to `end_us`, sampled every us."""
        time = list(range(end_us + 1))
        return {"time": [t * 1e-6 for t in time], "i_z": [0.0 if t < at_us else iz for t in time]}

    def startup(self, op, tran, low_op, low_tran, off=None, notes=None):
        off_op, off_tran = off or self.off()
        return measure.startup(op, tran, low_op, low_tran, off_op, off_tran, self.SPAN, self.LIMIT, notes=notes)

    def test_settle_hand_value(self):
        time = [n * 1e-6 for n in range(10)]
        iz = [0, 0, 5e-6, 9.95e-6, 10.2e-6, 10.05e-6, 10e-6, 10e-6, 10e-6, 10e-6]
        # 10.2 uA is 2 % off, so Iz settles at 5 us, later than the lowest code's 1 us
        figures = self.startup(self.op(), {"time": time, "i_z": iz}, *self.low())
        self.assertAlmostEqual(figures["settle_us"], 5.0)
        self.assertAlmostEqual(figures["settle_low_us"], 1.0)

    def test_later_of_the_two_codes_in_both_orders(self):
        early = {"time": [0.0, 1e-6, 2e-6], "i_z": [0.0, 10e-6, 10e-6]}
        late = {"time": [0.0, 1e-6, 2e-6, 3e-6], "i_z": [0.0, 0.0, 0.0, 7e-6]}
        low_op, low_early = self.low()
        self.assertAlmostEqual(self.startup(self.op(), early, low_op, late)["settle_us"], 3.0)
        mid_late = {"time": [0.0, 1e-6, 2e-6, 3e-6], "i_z": [0.0, 0.0, 0.0, 10e-6]}
        self.assertAlmostEqual(self.startup(self.op(), mid_late, low_op, low_early)["settle_us"], 3.0)

    def test_never_settled_prints_the_window(self):
        time = [n * 1e-6 for n in range(5)]
        notes = []
        figures = self.startup(self.op(), {"time": time, "i_z": [0, 1e-6, 9e-6, 10e-6, 10.2e-6]}, *self.low(),
                               notes=notes)
        self.assertAlmostEqual(figures["settle_mid_us"], 4.0)
        self.assertAlmostEqual(figures["settle_us"], 4.0)
        self.assertAlmostEqual(figures["settle_low_us"], 1.0)
        self.assertRegex(notes[0], "never stays")

    def test_lowest_code_never_settled_prints_its_window(self):
        tran = {"time": [0.0, 1e-6], "i_z": [10e-6, 10e-6]}
        low_op, _ = self.low()
        dead = {"time": [0.0, 1e-6, 2e-6, 3e-6], "i_z": [0.0, 1e-12, 1e-12, 1e-12]}
        figures = self.startup(self.op(), tran, low_op, dead)
        self.assertAlmostEqual(figures["settle_us"], 3.0)
        self.assertAlmostEqual(figures["settle_mid_us"], 0.0)

    def test_window_not_longer_than_the_limit_is_refused(self):
        tran = {"time": [0.0, 1e-6], "i_z": [10e-6, 10e-6]}
        with self.assertRaisesRegex(MeasureError, "not longer than the limit"):
            measure.startup(self.op(), tran, *self.low(), *self.off(), self.SPAN, 1.0)
        low_op, _ = self.low()
        short = {"time": [0.0, 0.9e-6], "i_z": [7e-6, 7e-6]}
        with self.assertRaisesRegex(MeasureError, "not longer than the limit"):
            measure.startup(self.op(), tran, low_op, short, *self.off(), self.SPAN, 0.95)
        low_tran = {"time": [0.0, 1e-6], "i_z": [7e-6, 7e-6]}
        measure.startup(self.op(), tran, low_op, low_tran, *self.off(), self.SPAN, 0.95)

    def test_operating_point_just_outside_five_percent_prints_the_window(self):
        tran = {"time": [0.0, 1e-6, 2e-6], "i_z": [10.6e-6] * 3}
        notes = []
        figures = self.startup(self.op(10.51e-6), tran, *self.low(), notes=notes)
        self.assertAlmostEqual(figures["settle_mid_us"], 2.0)
        self.assertRegex(notes[0], "from Ix")
        figures = self.startup(self.op(10.49e-6), {"time": [0.0, 1e-6], "i_z": [10.49e-6] * 2}, *self.low())
        self.assertAlmostEqual(figures["settle_mid_us"], 0.0)

    def test_operating_point_without_current_prints_the_window(self):
        tran = {"time": [0.0, 1e-6, 2e-6], "i_z": [0.0] * 3}
        notes = []
        figures = self.startup(self.op(0.0), tran, *self.low(), notes=notes)
        self.assertAlmostEqual(figures["settle_us"], 2.0)
        self.assertRegex(notes[0], "not positive")
        self.assertNotIn("low_code_ln_shift", figures)

    def test_lowest_code_just_under_half_the_span_prints_the_window(self):
        tran = {"time": [0.0, 1e-6], "i_z": [10e-6, 10e-6]}
        edge = 10e-6 * math.exp(-self.SPAN / 2)
        notes = []
        figures = self.startup(self.op(), tran, *self.low(edge * 1.001), notes=notes)
        self.assertAlmostEqual(figures["settle_low_us"], 2.0)
        self.assertRegex(notes[0], "under half")
        figures = self.startup(self.op(), tran, *self.low(edge * 0.999))
        self.assertAlmostEqual(figures["settle_low_us"], 1.0)
        # a trim source that never starts leaves the lowest code at the mid-code current
        figures = self.startup(self.op(), tran, *self.low(10e-6))
        self.assertAlmostEqual(figures["settle_us"], 2.0)

    def test_trim_off_run_settling_last_is_picked(self):
        low_op, _ = self.low()
        figures = self.startup(self.op(), self.settling(10e-6, 1), low_op, self.settling(7e-6, 2),
                               (self.op(), self.settling(10e-6, 4)))
        self.assertAlmostEqual(figures["settle_off_us"], 4.0)
        self.assertAlmostEqual(figures["settle_us"], 4.0)
        self.assertAlmostEqual(figures["settle_mid_us"], 1.0)
        self.assertAlmostEqual(figures["settle_low_us"], 2.0)

        # every order of three unequal times
        for mid, low, off in itertools.permutations([1, 2, 3]):
            with self.subTest(mid=mid, low=low, off=off):
                figures = self.startup(self.op(), self.settling(10e-6, mid), low_op, self.settling(7e-6, low),
                                       (self.op(), self.settling(10e-6, off)))
                self.assertAlmostEqual(figures["settle_us"], 3.0)
                settled = [figures[f"settle_{name}_us"] for name in ("mid", "low", "off")]
                self.assertEqual([round(value, 9) for value in settled], [mid, low, off])

    def test_trim_off_dead_or_off_target_prints_the_window(self):
        tran = {"time": [0.0, 1e-6], "i_z": [10e-6, 10e-6]}
        for iz, reason in ((0.0, "trim off: a current of the operating point is not positive"),
                           (10.51e-6, "trim off: the operating point is 5.10 % from Ix"),
                           (9.49e-6, "trim off: the operating point is -5.10 % from Ix")):
            with self.subTest(iz=iz):
                notes = []
                figures = self.startup(self.op(), tran, *self.low(), (self.op(iz), self.settling(iz, 1, 3)),
                                       notes=notes)
                self.assertAlmostEqual(figures["settle_off_us"], 3.0)
                self.assertAlmostEqual(figures["settle_us"], 3.0)
                self.assertAlmostEqual(figures["settle_mid_us"], 0.0)
                self.assertEqual(len(notes), 1, notes)
                self.assertIn(reason, notes[0])

        # just inside five percent is a valid state
        notes = []
        figures = self.startup(self.op(), tran, *self.low(), (self.op(10.49e-6), self.settling(10.49e-6, 1, 3)),
                               notes=notes)
        self.assertAlmostEqual(figures["settle_off_us"], 1.0)
        self.assertEqual(notes, [])

        # a valid state that the run never reaches
        notes = []
        figures = self.startup(self.op(), tran, *self.low(), (self.op(), self.settling(10.2e-6, 1, 3)), notes=notes)
        self.assertAlmostEqual(figures["settle_off_us"], 3.0)
        self.assertEqual(notes, ["trim off: Iz never stays within 1 % of its conducting-state value"])

    def test_trim_off_window_not_longer_than_the_limit_is_refused(self):
        tran = {"time": [0.0, 1e-6], "i_z": [10e-6, 10e-6]}
        low_op, _ = self.low()
        low_tran = {"time": [0.0, 1e-6], "i_z": [7e-6, 7e-6]}
        short = {"time": [0.0, 0.9e-6], "i_z": [10e-6, 10e-6]}
        with self.assertRaisesRegex(MeasureError, "window of 0.9 us is not longer than the limit of 0.95 us"):
            measure.startup(self.op(), tran, low_op, low_tran, self.op(), short, self.SPAN, 0.95)
        with self.assertRaisesRegex(MeasureError, "not longer than the limit"):
            measure.startup(self.op(), tran, low_op, low_tran, self.op(), short, self.SPAN, 0.9)
        figures = measure.startup(self.op(), tran, low_op, low_tran, self.op(), short, self.SPAN, 0.85)
        self.assertAlmostEqual(figures["settle_off_us"], 0.0)

    def test_missing_trim_off_column_fails(self):
        tran = {"time": [0.0, 1e-6], "i_z": [10e-6, 10e-6]}
        off_op, off_tran = self.off()
        for name in ("i_x", "i_xb", "i_y", "i_z"):
            with self.subTest(name), self.assertRaisesRegex(MeasureError, f"no column {name}"):
                self.startup(self.op(), tran, *self.low(), ({k: v for k, v in off_op.items() if k != name}, off_tran))
        for name in ("time", "i_z"):
            with self.subTest(name), self.assertRaisesRegex(MeasureError, f"no column {name}"):
                self.startup(self.op(), tran, *self.low(), (off_op, {k: v for k, v in off_tran.items() if k != name}))

    def test_garbled_operating_point_fails(self):
        tran = {"time": [0.0, 1e-6], "i_z": [10e-6, 10e-6]}
        with self.assertRaisesRegex(MeasureError, "no column i_z"):
            self.startup({"i_x": [10e-6], "i_xb": [10e-6], "i_y": [10e-6]}, tran, *self.low())
        with self.assertRaisesRegex(MeasureError, "no column time"):
            self.startup(self.op(), {"i_z": [10e-6]}, *self.low())

    def test_limit_from_the_limits_file(self):
        self.assertEqual(measure.startup_limit(os.path.join(ROOT, "signoff", "squaring_reciprocal.limits.toml")),
                         20.0)
        with tempfile.TemporaryDirectory() as folder:
            path = os.path.join(folder, "limits.toml")
            with open(path, "w") as f:
                f.write('[[spec]]\nname = "bandwidth"\nmin = 10\n')
            with self.assertRaisesRegex(MeasureError, "0 startup rows"):
                measure.startup_limit(path)
            with open(path, "w") as f:
                f.write("[[spec]\n")
            with self.assertRaisesRegex(MeasureError, "no spec table"):
                measure.startup_limit(path)
            with self.assertRaisesRegex(MeasureError, "no spec table"):
                measure.startup_limit(os.path.join(folder, "absent.toml"))

    def test_span_from_netlist(self):
        span = measure.designed_trim_span(os.path.join(CASES, "trim_core.spice"))
        self.assertAlmostEqual(span, math.log(6) / 5)
        for name in ("absent.spice", "wrdata.dat"):
            with self.assertRaises(MeasureError):
                measure.designed_trim_span(os.path.join(CASES, name))

    def test_span_through_loop_core(self):
        # 1:3 units in the array beside the cell, 4 segments in the cell
        span = measure.designed_trim_span(os.path.join(CASES, "trim_cell.spice"))
        self.assertAlmostEqual(span, math.log(3) / 4)
        with tempfile.TemporaryDirectory() as folder:
            alone = os.path.join(folder, "trim_cell.spice")
            shutil.copy(os.path.join(CASES, "trim_cell.spice"), alone)
            with self.assertRaisesRegex(MeasureError, "loop_core.spice: No such file"):
                measure.designed_trim_span(alone)


def source_grid(points):
    """A grid table from (Iset, Iyset, source gain, cell gain[, IY mirror gain]) a point:
    Ix = Ixb = Iset sqrt(source gain) and Iy = Iyset times the IY mirror's gain, 1 unless given."""
    table = {n: [] for n in ("v(grid)", "i_set", "i_yset", "i_x", "i_xb", "i_y", "i_z")}
    for k, (iset, iyset, source, cell, *mirror) in enumerate(points):
        ix = iset * math.sqrt(source)
        iy = iyset * (mirror[0] if mirror else 1.0)
        for name, value in (("v(grid)", float(k)), ("i_set", iset), ("i_yset", iyset), ("i_x", ix), ("i_xb", ix),
                            ("i_y", iy), ("i_z", cell * ix * ix / iy)):
            table[name].append(value)
    return table


class Mismatch(unittest.TestCase):
    HEADER = ["code", "miss", "step", "settled", "iz_untrimmed", "iz_trimmed", "iz_ideal"]

    def search(self, settled=1, trimmed=10.05e-6):
        values = [40, 0.004, 0.0112, settled, 8.9e-6, trimmed, 10e-6]
        return {n: [v] for n, v in zip(self.HEADER, values)}

    def grid(self, errors):
        """A two-point grid at Ix = Iy = 10 uA with the given relative errors of Iz, the source exact."""
        return source_grid([(10e-6, 10e-6, 1.0, 1 + e) for e in errors])

    def room(self, source=1.0, cell=1.0):
        """27 C grid with the search point (5, 10) uA second."""
        return source_grid([(10e-6, 10e-6, 1.0, 1.0), (5e-6, 10e-6, source, cell)])

    def test_hand_values(self):
        figures = measure.mismatch(self.search(), self.grid([0.01, -0.02]), self.grid([0.03, 0.0]), self.room())
        self.assertAlmostEqual(figures["iz_error_pct"], 0.5)
        self.assertAlmostEqual(figures["iz_error_untrimmed_pct"], -11.0)
        self.assertAlmostEqual(figures["trimmed_cold_error_pct"], 2.0)
        self.assertAlmostEqual(figures["trimmed_extreme_error_pct"], 3.0)
        self.assertAlmostEqual(figures["trimmed_room_error_pct"], 0.0)

    def test_source_and_cell_drift_hand_values(self):
        # the source reads 2 % low at the search point and 5 % low at a cold point, the cell 1 % high
        # at the search point and exact elsewhere
        cold = source_grid([(10e-6, 10e-6, 1.0, 1.0), (2e-6, 20e-6, 0.95, 1.0)])
        figures = measure.mismatch(self.search(), cold, self.grid([0.0, 0.0]), self.room(0.98, 1.01))
        self.assertAlmostEqual(figures["source_drift_pct"], 100 * (math.log(0.98) - math.log(0.95)))
        self.assertAlmostEqual(figures["cell_drift_pct"], 100 * math.log(1.01))
        self.assertAlmostEqual(figures["trimmed_cold_error_pct"], 5.0)

    def test_iy_mirror_counts_in_the_source(self):
        # the IY mirror gives 2 % over its input at one cold point, so Iz reads 1/1.02 of the ideal
        cold = source_grid([(10e-6, 10e-6, 1.0, 1.0), (2e-6, 20e-6, 1.0, 1.0, 1.02)])
        figures = measure.mismatch(self.search(), cold, self.grid([0.0, 0.0]), self.room())
        self.assertAlmostEqual(figures["trimmed_cold_error_pct"], 100 * (1 - 1 / 1.02))
        self.assertAlmostEqual(figures["source_drift_pct"], 100 * math.log(1.02))
        self.assertAlmostEqual(figures["cell_drift_pct"], 0.0)

        # the search point is found by the ideal Iy, not the pin's
        room = source_grid([(10e-6, 10e-6, 1.0, 1.0), (5e-6, 10e-6, 1.0, 1.0, 1.05)])
        figures = measure.mismatch(self.search(), self.grid([0.0, 0.0]), self.grid([0.0, 0.0]), room)
        self.assertAlmostEqual(figures["source_drift_pct"], 100 * math.log(1.05))

    def test_worst_drift_in_both_orders(self):
        small = source_grid([(10e-6, 10e-6, 1.01, 1.0), (2e-6, 2e-6, 1.0, 1.0)])
        large = source_grid([(10e-6, 10e-6, 1.0, 1.0), (2e-6, 2e-6, 0.96, 1.0)])
        for cold, hot in ((small, large), (large, small)):
            figures = measure.mismatch(self.search(), cold, hot, self.room())
            self.assertAlmostEqual(figures["source_drift_pct"], -100 * math.log(0.96))

    def test_worst_of_cold_and_hot_in_both_orders(self):
        small, large = self.grid([0.01, 0.0]), self.grid([0.0, -0.04])
        self.assertAlmostEqual(
            measure.mismatch(self.search(), small, large, self.room())["trimmed_extreme_error_pct"], 4.0)
        self.assertAlmostEqual(
            measure.mismatch(self.search(), large, small, self.room())["trimmed_extreme_error_pct"], 4.0)

    def test_code_past_either_end_leaves_no_figure(self):
        grids = (self.grid([0.0, 0.0]), self.grid([0.0, 0.0]), self.room())
        for code in (0, 63):
            search = self.search()
            search["code"] = [code]
            self.assertEqual(measure.mismatch(search, *grids)["trim_code"], code)
        for code in (-1, 64, 40.5):
            search = self.search()
            search["code"] = [code]
            with self.assertRaisesRegex(MeasureError, "not a code of TRIM"):
                measure.mismatch(search, *grids)

    def test_unsettled_search_leaves_no_figure(self):
        with self.assertRaisesRegex(MeasureError, "did not settle"):
            measure.mismatch(self.search(settled=0), self.grid([0.0, 0.0]), self.grid([0.0, 0.0]), self.room())

    def test_missing_column_and_grid_point_fail(self):
        search = self.search()
        del search["iz_ideal"]
        with self.assertRaisesRegex(MeasureError, "no column"):
            measure.mismatch(search, self.grid([0.0, 0.0]), self.grid([0.0, 0.0]), self.room())
        short = self.grid([0.0, 0.0])
        short["v(grid)"] = [0.0, 2.0]
        with self.assertRaisesRegex(MeasureError, "never reaches"):
            measure.mismatch(self.search(), short, self.grid([0.0, 0.0]), self.room())
        no_source = self.grid([0.0, 0.0])
        del no_source["i_xb"]
        with self.assertRaisesRegex(MeasureError, "no column i_xb"):
            measure.mismatch(self.search(), no_source, self.grid([0.0, 0.0]), self.room())
        no_ideal = self.grid([0.0, 0.0])
        del no_ideal["i_yset"]
        with self.assertRaisesRegex(MeasureError, "no column i_yset"):
            measure.mismatch(self.search(), no_ideal, self.grid([0.0, 0.0]), self.room())

    def test_room_grid_without_the_search_point_fails(self):
        # 5.06 uA is just past 1 % from the search's 5 uA
        room = source_grid([(10e-6, 10e-6, 1.0, 1.0), (5.06e-6, 10e-6, 1.0, 1.0)])
        with self.assertRaisesRegex(MeasureError, "no point at"):
            measure.mismatch(self.search(), self.grid([0.0, 0.0]), self.grid([0.0, 0.0]), room)
        room = source_grid([(10e-6, 10e-6, 1.0, 1.0), (5.04e-6, 10e-6, 1.0, 1.0)])
        measure.mismatch(self.search(), self.grid([0.0, 0.0]), self.grid([0.0, 0.0]), room)


class Tables(unittest.TestCase):
    def test_reads_wrdata_file(self):
        table = measure.read_table(os.path.join(CASES, "wrdata.dat"))
        self.assertEqual(sorted(table), ["i_z", "v(walk)", "v-sweep"])
        self.assertEqual(table["i_z"], [1e-05, 1.1e-05])

    def test_garbled_files_fail(self):
        for name, message in (
            ("garbled_value.dat", "not a number"),
            ("short_row.dat", "values for 3 columns"),
            ("header_only.dat", "no data rows"),
            ("nan.dat", "not finite"),
            ("absent.dat", "No such file"),
        ):
            with self.subTest(name), self.assertRaisesRegex(MeasureError, message):
                measure.read_table(os.path.join(CASES, name))

    def test_command_fails_without_output_and_prints_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            result = subprocess.run(
                [sys.executable, os.path.join(os.path.dirname(__file__), "measure.py"), "transfer"],
                env=dict(os.environ, SIGNOFF_DIR=folder),
                capture_output=True,
                text=True,
            )
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("transfer.dat", result.stderr)

    STARTUP_OP = "i_x i_xb i_y i_z\n1e-05 1e-05 1e-05 {}\n"
    DEAD = "time i_z\n" + "".join(f"{n * 1e-6:g} 1e-12\n" for n in range(31))

    def run_startup(self, tables):
        with tempfile.TemporaryDirectory() as folder:
            for name, text in tables.items():
                with open(os.path.join(folder, name), "w") as f:
                    f.write(text)
            return subprocess.run(
                [sys.executable, os.path.join(os.path.dirname(__file__), "measure.py"), "startup"],
                cwd=ROOT, env=dict(os.environ, SIGNOFF_DIR=folder), capture_output=True, text=True)

    def dead_core(self):
        return {"startup_op.dat": self.STARTUP_OP.format("1e-05"), "startup_tran.dat": self.DEAD,
                "startup_low_op.dat": self.STARTUP_OP.format("7e-06"), "startup_low_tran.dat": self.DEAD,
                "startup_off_op.dat": self.STARTUP_OP.format("1e-05"), "startup_off_tran.dat": self.DEAD}

    def test_startup_command_prints_the_window_of_a_dead_core(self):
        result = self.run_startup(self.dead_core())
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("settle_us = 30\n", result.stdout)
        self.assertIn("settle_off_us = 30\n", result.stdout)
        self.assertIn("never stays", result.stderr)
        self.assertIn("measure startup: trim off: Iz never stays", result.stderr)

    def test_startup_command_fails_without_the_trim_off_run(self):
        for name in ("startup_off_op.dat", "startup_off_tran.dat"):
            tables = self.dead_core()
            del tables[name]
            with self.subTest(name):
                result = self.run_startup(tables)
                self.assertEqual(result.returncode, 1)
                self.assertEqual(result.stdout, "")
                self.assertIn(f"{name}: No such file", result.stderr)
        tables = self.dead_core()
        tables["startup_off_op.dat"] = "i_x i_xb i_y\n1e-05 1e-05 1e-05\n"
        result = self.run_startup(tables)
        self.assertEqual(result.returncode, 1)
        self.assertEqual(result.stdout, "")
        self.assertIn("no column i_z", result.stderr)

    def test_unknown_bench_is_a_usage_error(self):
        self.assertEqual(measure.main(["measure.py", "nokit"]), 2)


if __name__ == "__main__":
    unittest.main()
