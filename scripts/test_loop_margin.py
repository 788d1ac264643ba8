import io
import math
import os
import re
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path
from unittest import mock

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_sim  # noqa: E402
import loop_margin as lm  # noqa: E402
from loop_margin import MarginError, Result  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "loop_margin"
HIERARCHY = ROOT / "tests" / "cases" / "hierarchy"
VIEW = ROOT / "views" / "squaring_reciprocal.spice"


# SYNTHETIC LOOPS
def two_pole(margin_deg, unity_hz=1e6, first_pole_hz=100.0, per_decade=50):
    """Two-pole loop gain that crosses 0 dB at unity_hz with exactly margin_deg, 1 Hz to 10 GHz."""
    first_lag = math.degrees(math.atan(unity_hz / first_pole_hz))
    second_pole_hz = unity_hz / math.tan(math.radians(180 - margin_deg - first_lag))
    dc_gain = math.hypot(1, unity_hz / first_pole_hz) * math.hypot(1, unity_hz / second_pole_hz)
    frequency = np.logspace(0, 10, 10 * per_decade + 1)
    s = 1j * frequency
    return frequency, dc_gain / ((1 + s / first_pole_hz) * (1 + s / second_pole_hz))


def shaped(level_points, phase_points, per_decade=50):
    """Loop gain with level (dB) and phase (deg) piecewise linear in log frequency."""
    x = np.linspace(0, 10, 10 * per_decade + 1)
    level = np.interp(x, *zip(*level_points))
    phase = np.interp(x, *zip(*phase_points))
    return 10**x, 10 ** (level / 20) * np.exp(1j * np.radians(phase))


def result(loop, margin, ix=2.0, iy=20.0, corner="tt"):
    return Result(loop, corner, ix, iy, unity_gain_hz=10e6, margin_deg=margin, crossings=1)


def report_text(results):
    out = io.StringIO()
    status = lm.report(results, stream=out)
    return status, out.getvalue().splitlines()


# TWO-POLE RAW FILE
class TwoPoleRaw(unittest.TestCase):
    # two_pole.txt is the ngspice output of two_pole.sp: a 6666.6667 dc gain with poles at
    # 100 Hz and 1 MHz crosses 0 dB at tan(30 deg) MHz with 180 - atan(5773.5) - 30 deg of margin
    UNITY_HZ = math.tan(math.radians(30)) * 1e6
    MARGIN_DEG = 180 - math.degrees(math.atan(UNITY_HZ / 100)) - 30

    def test_hand_margin_and_crossing(self):
        unity, margin, crossings, start = lm.margin_from_raw(CASES / "two_pole.txt")
        self.assertAlmostEqual(self.MARGIN_DEG, 60.0099, places=4)
        self.assertAlmostEqual(unity / self.UNITY_HZ, 1, delta=0.005)  # 10 points a decade in this file
        self.assertAlmostEqual(margin, self.MARGIN_DEG, delta=0.1)
        self.assertEqual(crossings, 1)
        self.assertAlmostEqual(start, -0.57, delta=0.01)  # atan(1 Hz / 100 Hz)

    def test_tian_gain_is_the_return_ratio(self):
        frequency, *probe = lm.read_probe(CASES / "two_pole.txt")
        s = 2j * np.pi * frequency
        expected = 6666.6667 / ((1 + s / (2 * np.pi * 100)) * (1 + s / (2 * np.pi * 1e6)))
        np.testing.assert_allclose(lm.loop_gain(*probe), expected, rtol=1e-6)
        self.assertGreater(lm.loop_gain(*probe)[0].real, 0)  # negative feedback reads positive


# MARGIN
class Margin(unittest.TestCase):
    def test_just_under_and_just_over_the_target(self):
        for margin, status, verdict in ((59.9, 3, "LOOP MARGIN UNMET (1 of 1 under 60 deg)"),
                                        (60.1, 0, "LOOP MARGIN MET")):
            unity, measured, _, _ = lm.unity_gain(*two_pole(margin))
            self.assertAlmostEqual(measured, margin, delta=0.01)
            self.assertAlmostEqual(unity / 1e6, 1, delta=1e-3)
            got, lines = report_text([Result("n3", "ss_hot", 2, 20, unity, measured, 1)])
            self.assertEqual((got, lines[-1]), (status, verdict))

    def test_exactly_the_target_meets(self):
        self.assertEqual(report_text([result("n1", 60.0)])[0], 0)

    def test_least_of_three_crossings_in_both_orders(self):
        # 0 dB at 1 MHz falling, at 5.6 MHz rising and at 17 MHz falling again
        level = [(0, 40), (6, 0), (6.5, -6), (7.0, 6), (8, -20), (10, -60)]
        for early, late in ((-110, -150), (-150, -110)):
            phase = [(0, 0), (5.5, early), (6.5, early), (6.7, late), (10, late)]
            unity, margin, crossings, _ = lm.unity_gain(*shaped(level, phase))
            self.assertEqual(crossings, 3)
            self.assertAlmostEqual(margin, 30.0, delta=1e-6)
            self.assertAlmostEqual(math.log10(unity), 6.0 if early == -150 else 6.75, delta=0.01)

    def test_gain_that_starts_below_0db_fails(self):
        frequency, gain = two_pole(70)
        with self.assertRaisesRegex(MarginError, "starts below 0 dB"):
            lm.unity_gain(frequency, gain / 1e5)

    def test_gain_that_never_falls_to_0db_fails(self):
        frequency = np.logspace(0, 10, 501)
        with self.assertRaisesRegex(MarginError, "stays above 0 dB up to 1e\\+10 Hz"):
            lm.unity_gain(frequency, 100 / (1 + 1j * frequency / 1e9))

    def test_swapped_sign_falls_from_minus_180_deg(self):
        frequency, gain = two_pole(70)
        unity, margin, _, start = lm.unity_gain(frequency, -gain)
        self.assertAlmostEqual(start, -180.57, delta=0.01)
        self.assertAlmostEqual(margin, 70 - 180, delta=0.01)
        status, lines = report_text([Result("n1", "tt", 2, 2, unity, margin, 1, start)])
        self.assertEqual(status, 3)
        self.assertIn("phase_margin_deg=-110.00 low_frequency_phase_deg=-181", lines[0])

    def test_open_loop_right_half_plane_pole(self):
        # -K / ((1 - s/100 Hz) (1 + s/p)) starts at -180 deg and rises, so its margin at 1 MHz is
        # atan(1 MHz / 100 Hz) - atan(1 MHz / p); p = 1.80 MHz makes that 61 deg
        second_pole_hz = 1e6 / math.tan(math.radians(math.degrees(math.atan(1e4)) - 61))
        frequency = np.logspace(0, 10, 501)
        s = 1j * frequency
        dc_gain = math.hypot(1, 1e4) * math.hypot(1, 1e6 / second_pole_hz)
        gain = -dc_gain / ((1 - s / 100) * (1 + s / second_pole_hz))
        unity, margin, _, start = lm.unity_gain(frequency, gain)
        self.assertAlmostEqual(unity / 1e6, 1, delta=1e-3)
        self.assertAlmostEqual(margin, 61, delta=0.01)
        self.assertAlmostEqual(start, -179.43, delta=0.01)

    def test_non_finite_gain_fails(self):
        frequency, gain = two_pole(70)
        gain[100] = np.nan
        with self.assertRaisesRegex(MarginError, "not finite"):
            lm.unity_gain(frequency, gain)

    def test_falling_frequencies_fail(self):
        frequency, gain = two_pole(70)
        with self.assertRaisesRegex(MarginError, "not positive and rising"):
            lm.unity_gain(frequency[::-1], gain)


# REPORT
class Report(unittest.TestCase):
    def test_least_margin_in_both_orders(self):
        high, low = result("n1", 75.0, ix=20, iy=2), result("buffer", 62.0, corner="ff_hot")
        for results in ([high, low], [low, high]):
            status, lines = report_text(results)
            self.assertEqual(status, 0)
            self.assertEqual(lines[-2], "least_margin_deg=62.00 buffer ff_hot ix=2u iy=20u")

    def test_line_of_a_run(self):
        lines = report_text([Result("n3", "ss_hot", 2, 20, 21.62e6, 75.02, 1)])[1]
        self.assertEqual(lines[0], "n3 ss_hot ix=2u iy=20u unity_gain_mhz=21.62 phase_margin_deg=75.02")

    def test_missing_figure_fails_even_with_the_rest_met(self):
        reason = "ac.sp: Error: The operating point could not be simulated"
        status, lines = report_text([result("n1", 80.0), Result("n2", "ss_hot", 2, 20, reason=reason)])
        self.assertEqual(status, 1)
        self.assertEqual(lines[1], f"n2 ss_hot ix=2u iy=20u FAIL {reason}")
        self.assertEqual(lines[-1], "LOOP MARGIN UNMET (0 of 2 under 60 deg, 1 not measured)")

    def test_no_figure_at_all_fails(self):
        status, lines = report_text([Result("n1", "tt", 2, 2, reason="no loop.raw")])
        self.assertEqual((status, lines[-2]), (1, "least_margin_deg=none"))
        self.assertEqual(report_text([])[0], 1)


# AGAINST THE SCHEMATIC RUN
class Comparison(unittest.TestCase):
    def setUp(self):
        self.schematic = lm.read_results(CASES / "results_schematic.csv")

    def compare(self, results):
        out = io.StringIO()
        status = lm.report(results, stream=out, schematic=self.schematic)
        return status, out.getvalue().splitlines()

    def test_schematic_file(self):
        self.assertEqual(self.schematic, {"n1 tt ix=2u iy=20u": 70.0, "n3 ss_hot ix=20u iy=2u": 75.0,
                                          "buffer ff_hot ix=2u iy=2u": 80.0, "n2 ss_cold ix=20u iy=20u": None})
        self.assertEqual(lm.read_results(CASES / "results_schematic_reversed.csv"), self.schematic)

    def test_written_file_reads_back(self):
        results = [Result("n1", "tt", 2, 20, 12e6, 70.0, 1, start="nodesets"),
                   Result("n2", "ss_cold", 20, 20, reason="no loop.raw, as, a \"quoted\" reason")]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "run" / "results.csv"
            lm.write_results(results, path)
            self.assertEqual(lm.read_results(path), {"n1 tt ix=2u iy=20u": 70.0, "n2 ss_cold ix=20u iy=20u": None})

    def test_loss_just_past_5_deg(self):
        status, lines = self.compare([result("n1", 64.99), result("n3", 70.01, ix=20, iy=2, corner="ss_hot"),
                                      result("buffer", 75.0, ix=2, iy=2, corner="ff_hot")])
        self.assertTrue(lines[0].endswith("phase_margin_deg=64.99 change_deg=-5.01"))
        self.assertTrue(lines[1].endswith("change_deg=-4.99"))
        self.assertTrue(lines[2].endswith("change_deg=-5.00"))
        self.assertEqual(lines[4:], [
            "lost_deg=5.01 n1 tt ix=2u iy=20u",
            "MARGIN CHANGE 1 of 3 measured points lost more than 5 deg against the schematic run",
            "LOOP MARGIN MET",
        ])
        self.assertEqual(status, 0)

    def test_largest_loss_first_in_both_orders(self):
        small, large = result("n3", 69.0, ix=20, iy=2, corner="ss_hot"), result("n1", 61.0)
        for results in ([small, large], [large, small]):
            status, lines = self.compare(results)
            self.assertEqual(lines[3:5], ["lost_deg=9.00 n1 tt ix=2u iy=20u", "lost_deg=6.00 n3 ss_hot ix=20u iy=2u"])
            self.assertEqual(status, 0)

    def test_gain_is_not_a_loss(self):
        status, lines = self.compare([result("n1", 82.5)])
        self.assertTrue(lines[0].endswith("change_deg=+12.50"))
        self.assertEqual(lines[2],
                         "MARGIN CHANGE 0 of 1 measured points lost more than 5 deg against the schematic run")

    def test_point_without_a_schematic_figure_fails(self):
        status, lines = self.compare([result("n1", 70.0), result("n2", 70.0, ix=20, iy=20, corner="ss_cold"),
                                      result("n1", 70.0, corner="ff_cold")])
        self.assertEqual(status, 1)
        self.assertTrue(lines[1].endswith("change_deg=none (no schematic figure)"))
        self.assertTrue(lines[2].endswith("change_deg=none (no schematic figure)"))
        self.assertEqual(lines[-2:], ["MARGIN CHANGE FAIL 2 points have no schematic figure",
                                      "LOOP MARGIN UNMET (0 of 3 under 60 deg, 2 without a schematic figure)"])

    def test_missing_or_garbled_files_fail(self):
        for name, reason in (("absent.csv", "No such file"), ("empty.txt", "the first line is not loop,corner"),
                             ("results_wrong_header.csv", "the first line is not"),
                             ("results_header_only.csv", "no point"),
                             ("results_garbled.csv", "results_garbled.csv:3: a figure is not a number"),
                             ("results_short_row.csv", "results_short_row.csv:4: 6 fields, not 9"),
                             ("results_twice.csv", "results_twice.csv:6: n1 tt ix=2u iy=20u appears twice"),
                             ("garbled.txt", "garbled.txt: the first line is not")):
            with self.subTest(name), self.assertRaisesRegex(MarginError, reason):
                lm.read_results(CASES / name)

    def test_missing_file_stops_the_run(self):
        stderr = io.StringIO()
        with tempfile.TemporaryDirectory() as folder, mock.patch("sys.stderr", stderr), \
                mock.patch.object(lm, "measure") as measure:
            status = lm.main(["--against", str(Path(folder) / "results.csv"), "--corners", "tt", "--points", "2,20",
                              "--loops", "n1", "--out", folder])
        self.assertEqual(status, 1)
        self.assertIn("results.csv: No such file", stderr.getvalue())
        measure.assert_not_called()


# RAW FILES
class RawFiles(unittest.TestCase):
    def test_bad_probe_files_fail(self):
        # garbled, truncated, one_run and identical_runs are cut or edited copies of two_pole.txt
        for name, reason in (("absent.txt", "no absent.txt"), ("empty.txt", "is empty"),
                             ("garbled.txt", "cannot be read"), ("truncated.txt", "cannot be read"),
                             ("one_run.txt", "holds 1 plots"), ("identical_runs.txt", "the same run"),
                             ("walk.txt", "holds 1 plots")):
            with self.subTest(name), self.assertRaisesRegex(MarginError, reason):
                lm.margin_from_raw(CASES / name)

    def test_walk_end_point(self):
        # walk.txt and the files below are written by cases.sp; no walk, sweep or device-internal node
        walk = lm.end_point(CASES / "walk.txt")
        self.assertEqual(sorted(walk), ["xdut.n1", "xdut.xqz_1.t"])
        self.assertAlmostEqual(walk["xdut.n1"], 0.6, places=12)
        self.assertAlmostEqual(walk["xdut.xqz_1.t"], 1e-4, places=12)

    def test_walk_that_stops_short_fails(self):
        with self.assertRaisesRegex(MarginError, "stopped at 0.600"):
            lm.end_point(CASES / "walk_short.txt")

    def test_operating_point_just_inside_and_outside_1_mv(self):
        walk = lm.end_point(CASES / "walk.txt")
        lm.check_operating_point(CASES / "op_near.txt", walk)
        with self.assertRaisesRegex(MarginError, "1.1 mV off the walk at xdut.n1"):
            lm.check_operating_point(CASES / "op_far.txt", walk)


# NETLIST
class Netlist(unittest.TestCase):
    def setUp(self):
        self.netlist = kit_sim.cell_netlist(VIEW)

    def test_probe_across_each_break(self):
        original = self.netlist.splitlines()
        for loop, (instance, terminal, net) in lm.LOOPS.items():
            with self.subTest(loop):
                lines = lm.insert_probe(self.netlist, loop).splitlines()
                self.assertEqual(len(lines), len(original) + 2)
                moved = [k for k, (a, b) in enumerate(zip(lines, original)) if a != b][0]
                self.assertEqual(lines[moved].split()[0], instance)
                self.assertEqual(original[moved].split()[terminal + 1], net)
                self.assertEqual(lines[moved].split()[terminal + 1], "TIAN_IN")
                self.assertEqual(lines[-3:], [f"VTIAN {net} TIAN_IN dc 0 ac 1", f"ITIAN 0 {net} dc 0 ac 0", ".ends"])

    def test_continuation_line(self):
        text = self.netlist.replace("XMLS3 VDD IXB G3 VSS sg13_hv_nmos w=2u l=2u ng=1",
                                    "XMLS3 VDD IXB G3 VSS sg13_hv_nmos\n+ w=2u l=2u ng=1")
        self.assertIn("XMLS3 VDD TIAN_IN G3 VSS sg13_hv_nmos w=2u l=2u ng=1", lm.insert_probe(text, "n3"))

    def test_n2_break_is_behind_the_level_shift_and_its_bypass(self):
        # LSY and CFY both join IY to G2, so a break at LSY's gate would leave CFY's path closed
        text = lm.insert_probe(self.netlist, "n2")
        self.assertIn("XMFN2 VDD TIAN_IN N2 VSS", text)
        self.assertIn("XMLSY VSS IY G2 G2", text)
        self.assertIn("XCFY IY G2 cap_cmim", text)

    def test_break_on_the_wrong_net_fails(self):
        text = self.netlist.replace("XMFO VREFA XF VDD", "XMFO VREFA VBP VDD")
        with self.assertRaisesRegex(MarginError, "XMFO terminal 2 is on VBP, not XF"):
            lm.insert_probe(text, "buffer")

    def test_missing_instance_subcircuit_or_port_fails(self):
        cases = ((self.netlist.replace("XMFN2 ", "XMFN29 "), "0 instances named XMFN2"),
                 (self.netlist.replace(".subckt squaring_reciprocal", ".subckt other"), "no subcircuit"),
                 (self.netlist.replace(" TRIMOFF VDD VSS", " VDD VSS", 1), "has ports"))
        for text, reason in cases:
            with self.subTest(reason), self.assertRaisesRegex(MarginError, reason):
                lm.insert_probe(text, "n2")

    def test_every_unit_of_the_view_is_listed(self):
        # flat or through loop_core, with or without the array's dummies
        hbts = lm.hbt_instances(self.netlist)
        units = [name for name in hbts
                 if re.fullmatch(r"q\.xdut\.(xarray\.)?xq(z|x1|y|x2|ref|ta|tb)_\d+\.qnpn13g2", name)]
        self.assertEqual(len(units), 40)
        self.assertEqual(len(set(hbts)), len(hbts))

    def test_hbts_through_the_array(self):
        hbts = lm.hbt_instances(kit_sim.cell_netlist(HIERARCHY / "squaring_reciprocal.spice"))
        self.assertEqual(hbts[:3], ["q.xdut.xarray.xqz_1.qnpn13g2", "q.xdut.xarray.xqz_2.qnpn13g2",
                                    "q.xdut.xarray.xqx1_1.qnpn13g2"])
        self.assertEqual(hbts[-1], "q.xdut.xarray.xqdummy_1.qnpn13g2")
        self.assertEqual(len(hbts), 9)
        self.assertEqual(lm.hbt_instances(kit_sim.cell_netlist(HIERARCHY / "squaring_reciprocal.spice"), dummies=True),
                         ["q.xdut.xarray.xqdummy_1.qnpn13g2"])

    def test_hbts_of_an_extracted_array(self):
        text = kit_sim.cell_netlist(HIERARCHY / "squaring_reciprocal.spice", HIERARCHY / "extracted_loop_core.spice")
        self.assertEqual(lm.hbt_instances(text), [f"q.xdut.xarray.x{k}.qnpn13g2" for k in range(4)])
        self.assertEqual(lm.hbt_instances(text, dummies=True), ["q.xdut.xarray.x2.qnpn13g2"])

    def test_hbts_of_a_flat_cell(self):
        hbts = lm.hbt_instances((HIERARCHY / "flat.spice").read_text())
        self.assertEqual(hbts, ["q.xdut.xqz_1.qnpn13g2", "q.xdut.xqx1_1.qnpn13g2", "q.xdut.xqy_1.qnpn13g2",
                                "q.xdut.xqx2_1.qnpn13g2"])
        self.assertEqual(lm.hbt_instances((HIERARCHY / "flat.spice").read_text(), dummies=True), [])

    def test_probe_beside_the_array(self):
        text = lm.insert_probe(kit_sim.cell_netlist(HIERARCHY / "squaring_reciprocal.spice").replace(
            "XMCZ IZ VCAS CZ", "XMLS1 VDD IX G1"), "n1")
        self.assertIn("XMLS1 VDD TIAN_IN G1", text)
        self.assertLess(text.index(".subckt loop_core"), text.index("VTIAN IX TIAN_IN"))


# CORNERS
class Corners(unittest.TestCase):
    def test_headers_match_the_sign_off_decks(self):
        with mock.patch.dict(os.environ, {"PDK_ROOT": "/opt/pdk"}):
            headers = lm.corners()
        self.assertEqual(list(headers), ["tt", "ss_cold", "ss_hot", "ff_cold", "ff_hot"])
        models = "/opt/pdk/ihp-sg13g2/libs.tech/ngspice/models"
        # as in build/signoff/squaring_reciprocal.sim.ac/spec/ac/ss_hot/run.sp of 2026-12-22
        self.assertEqual(headers["ss_hot"], ("ss, 3 V, 125 C, res wcs, cap wcs, hbt wcs", [
            f".lib {models}/cornerMOSlv.lib mos_ss",
            f".lib {models}/cornerMOShv.lib mos_ss",
            f".lib {models}/cornerRES.lib res_wcs",
            f".lib {models}/cornerCAP.lib cap_wcs",
            f".lib {models}/cornerHBT.lib hbt_wcs",
            f".lib {models}/cornerDIO.lib dio_ss",
            f".include {models}/sg13g2_bondpad.lib",
            ".option seed=1",
            ".temp 125",
            ".param vdd=3.0",
        ]))
        title, lines = headers["tt"]
        self.assertEqual(title, "tt, 3.3 V, 27 C")
        self.assertEqual(lines[2:5], [f".lib {models}/cornerRES.lib res_typ", f".lib {models}/cornerCAP.lib cap_typ",
                                      f".lib {models}/cornerHBT.lib hbt_typ"])

    def test_limits_without_corners_fail(self):
        with self.assertRaisesRegex(MarginError, "no corner table"):
            lm.corners(CASES / "no_corners.toml")


# COMMAND LINE
class CommandLine(unittest.TestCase):
    def test_missing_netlist_fails_every_run(self):
        out = io.StringIO()
        with tempfile.TemporaryDirectory() as folder, redirect_stdout(out):
            status = lm.main(["--netlist", str(Path(folder) / "absent.spice"), "--corners", "tt,ss_hot",
                              "--points", "2,20", "--loops", "n3", "--out", folder])
        lines = out.getvalue().splitlines()
        self.assertEqual(status, 1)
        self.assertEqual(len([line for line in lines if " FAIL " in line]), 2)
        self.assertEqual(lines[-1], "LOOP MARGIN UNMET (0 of 2 under 60 deg, 2 not measured)")

    def test_array_with_other_ports_fails_every_run_and_is_written(self):
        out = io.StringIO()
        with tempfile.TemporaryDirectory() as folder, redirect_stdout(out):
            status = lm.main(["--netlist", str(HIERARCHY / "squaring_reciprocal.spice"),
                              "--array", str(HIERARCHY / "reordered_loop_core.spice"), "--corners", "tt",
                              "--points", "2,20", "--loops", "n1", "--out", folder])
            written = lm.read_results(Path(folder) / "results.csv")
        self.assertEqual(status, 1)
        self.assertIn("n1 tt ix=2u iy=20u FAIL", out.getvalue())
        self.assertIn("reordered_loop_core.spice: loop_core has ports CX1 CZ", out.getvalue())
        self.assertEqual(written, {"n1 tt ix=2u iy=20u": None})

    def test_unknown_names_and_bad_points_are_refused(self):
        for argv in (["--corners", "nokit_tt"], ["--loops", "n4"], ["--points", "2"], ["--points", "0,2"],
                     ["--workers", "5"]):
            with self.subTest(argv), redirect_stdout(io.StringIO()), \
                    mock.patch("sys.stderr", io.StringIO()), self.assertRaises(SystemExit) as exit:
                lm.main(argv)
            self.assertEqual(exit.exception.code, 2)


# WALK RETRY
class WalkRetry(unittest.TestCase):
    """A walk that loses its operating point is run again at a quarter of the step, once."""

    def run_with(self, fails):
        seen = []

        def fake(folder, deck):
            text = (Path(folder) / deck).read_text()
            step = float(re.search(r"^dc VWALK 0 1 (\S+)$", text, re.M)[1])
            seen.append((deck, step))
            if deck == "walk.sp" and step in fails:
                (Path(folder) / "walk.log").write_text("Error: Transient op failed, timestep too small\n")
                raise lm.MarginError(f"ngspice exited with 1 on walk.sp, step {step:g}")
            raise lm.MarginError(f"stopped after {deck}")

        with tempfile.TemporaryDirectory() as folder, mock.patch.object(lm, "ngspice", fake), \
                mock.patch.object(lm, "prepare", lambda f: Path(f).mkdir(parents=True, exist_ok=True)):
            netlist = kit_sim.cell_netlist(VIEW)
            result = lm.measure(netlist, "n2", "ff_cold", lm.corners()["ff_cold"], 2.0, 20.0, Path(folder))
        return seen, result

    def test_a_failed_walk_is_run_again_finer(self):
        seen, result = self.run_with(fails={0.02})
        self.assertEqual([s for d, s in seen if d == "walk.sp"], [0.02, 0.005])
        self.assertIn("stopped after walk.sp", result.reason)  # the fine walk ran, and its own error stands

    def test_two_failed_walks_leave_no_figure(self):
        seen, result = self.run_with(fails={0.02, 0.005})
        self.assertEqual(len(seen), 2)
        self.assertFalse(result.measured)
        self.assertIn("step 0.005", result.reason)


# HAND CALCULATION (needs ngspice and the IHP SG13G2 kit, a few seconds)
class HandCalculationNeedsKit(unittest.TestCase):
    """n1 loop at tt, Ix = 2 uA, Iy = 20 uA, against a hand model of the broken loop.

    The hand model is the chain LS1 follower, SN1 sink, N1 node, Qx1, CX1 cascode and IX node.
    The n2, n3 and buffer loops are taken as closed, so the bases of Qx1 (N2) and Qz (VREFA) are
    ac ground. Conductances and capacitances come from an ngspice operating point of the same
    run (PSP op values of the MOS devices, Ic and junction capacitances of the HBTs); the HBT
    transconductance is Ic / (nf Vt) by hand. RCX1 and CCX1 are computed from their geometry.
    """

    DEVICES = {
        "ls": "n.xdut.xmls1.nsg13_hv_nmos",
        "bls": "n.xdut.xmbls1.nsg13_hv_nmos",
        "sn": "n.xdut.xmsn1.nsg13_hv_nmos",
        "cx": "n.xdut.xmcx1.nsg13_hv_nmos",
        "mirror": "n.xmfx.nsg13_hv_pmos",
        "qx": "xqx1_1",  # looked up in the cell's HBTs
        "qz": "xqz_1",
    }
    MOS = ["gm", "gmb", "gds", "cgg", "cgs", "cgsol", "cgdol", "cjs", "cjd"]
    HBT = ["ic", "cbe", "cbc", "cbep", "cbcp"]

    def setUp(self):
        kit = Path(os.environ.get("PDK_ROOT", "")) / kit_sim.KIT
        if shutil.which("ngspice") is None or not (kit / "libs.tech" / "ngspice" / ".spiceinit").is_file():
            self.fail("this test needs ngspice on the path and the ihp-sg13g2 kit under $PDK_ROOT")
        self.folder = tempfile.TemporaryDirectory()
        self.addCleanup(self.folder.cleanup)

    def operating_point(self, run, netlist):
        """Device values at the run's operating point, from the same header, cell copy, nodesets and dummies off."""
        title, model_lines = lm.corners()["tt"]
        walk = lm.end_point(run / "walk.raw")
        prints = [f"print @{device}[{name}]" for key, device in self.devices.items()
                  for name in (self.HBT if key.startswith("q") else self.MOS)]
        sources = ["IX FD 0 2u", "IY FDY 0 20u", *(f".nodeset v({n})={v:.12g}" for n, v in walk.items()),
                   ".control", *(f"alter @{name}[off]=1" for name in lm.hbt_instances(netlist, dummies=True)), "op",
                   *prints, ".endc", ".end"]
        (run / "hand_op.sp").write_text(lm.bench("hand model values", model_lines, sources))
        log = kit_sim.ngspice(run, "hand_op.sp")
        found = {(m[1], m[2]): float(m[3]) for m in re.finditer(r"^@(\S+)\[(\w+)\] = (\S+)$", log, re.M)}
        self.assertEqual(len(found), len(prints), "the operating point did not give every device value")
        return lambda key, name: found[(self.devices[key], name)]

    def test_n1_margin_against_the_hand_model(self):
        out = Path(self.folder.name)
        netlist = kit_sim.cell_netlist(VIEW)
        hbts = {name.split(".")[-2]: name for name in lm.hbt_instances(netlist)}
        self.devices = {key: hbts[device] if key.startswith("q") else device for key, device in self.DEVICES.items()}
        run = lm.measure(netlist, "n1", "tt", lm.corners()["tt"], 2.0, 20.0, out)
        self.assertTrue(run.measured, run.reason)
        value = self.operating_point(out / lm.folder_name("n1", "tt", 2.0, 20.0), netlist)

        # compensation from the netlist: three rppd segments of 0.5/3.15 um at 260 ohm/sq, each with
        # two 35 ohm um ends, and cap_cmim 20x20 um at 1.5 fF/um2 plus 40 aF/um of edge
        resistance = 3 * (260 * 3.15 / (0.5 + 0.006) + 2 * 35 / 0.5)
        capacitance = 1.5e-15 * 400 + 40e-18 * 80

        thermal = 1.380649e-23 * 300.15 / 1.602176634e-19
        gm_qx1 = 6 * value("qx", "ic") / (1.018 * thermal)
        gm_qz = 18 * value("qz", "ic") / (1.018 * thermal)

        # G1, the LS1 follower driving the SN1 gate; SN1 drain overlap taken with its Miller gain
        gm_sn1, overlap_sn1 = value("sn", "gm"), value("sn", "cgdol")
        g_n1 = gm_qx1 + gm_qz + value("sn", "gds")
        g_g1 = value("ls", "gm") + value("ls", "gmb") + value("ls", "gds") + value("bls", "gds")
        cgs_ls = value("ls", "cgs") + value("ls", "cgsol")
        c_g1 = (cgs_ls + value("sn", "cgg") + value("sn", "cgsol") + overlap_sn1 * (1 + gm_sn1 / g_n1)
                + value("ls", "cjs") + value("bls", "cjd") + value("bls", "cgdol"))

        # N1, the emitters of Qx1 and Qz and the SN1 drain
        c_n1 = 6 * value("qx", "cbe") + 18 * value("qz", "cbe") + value("sn", "cjd")

        # CX1, the Qx1 collectors and the cascode source
        g_cx1 = value("cx", "gm") + value("cx", "gmb")
        c_cx1 = (6 * (value("qx", "cbc") + value("qx", "cbep") + value("qx", "cbcp"))
                 + value("cx", "cgs") + value("cx", "cgsol") + value("cx", "cjs"))

        # IX, with the RC, the mirror and cascode drains, and the LS1 gate on the other side of the probe
        c_ix = (value("cx", "cjd") + value("cx", "cgdol") + value("mirror", "cjd") + value("mirror", "cgdol")
                + value("ls", "cgg") + value("ls", "cgsol") + value("ls", "cgdol"))
        g_ix = value("mirror", "gds")

        frequency = np.logspace(0, 10, 20001)
        s = 2j * np.pi * frequency
        follower = (value("ls", "gm") + s * cgs_ls) / (g_g1 + s * c_g1)
        sink = gm_sn1 * (1 - s * overlap_sn1 / gm_sn1) / (g_n1 + s * (c_n1 + overlap_sn1))
        cascode = g_cx1 / (g_cx1 + s * c_cx1)
        node_ix = 1 / (1 / (resistance + 1 / (s * capacitance)) + s * c_ix + g_ix)
        gain = follower * sink * gm_qx1 * cascode * node_ix

        crossing = np.argmax(np.abs(gain) < 1)
        hand_unity = frequency[crossing]
        hand_margin = 180 + math.degrees(np.angle(gain[crossing]))
        print(f"\nn1 tt ix=2u iy=20u hand unity_gain_mhz={hand_unity / 1e6:.4g} phase_margin_deg={hand_margin:.2f}, "
              f"script unity_gain_mhz={run.unity_gain_hz / 1e6:.4g} phase_margin_deg={run.margin_deg:.2f}")

        # 20 % and 6 deg: a factor of 2 in frequency or a swapped sign (180 deg) falls far outside
        self.assertAlmostEqual(run.unity_gain_hz / hand_unity, 1, delta=0.2)
        self.assertAlmostEqual(run.margin_deg, hand_margin, delta=6)


if __name__ == "__main__":
    unittest.main()
