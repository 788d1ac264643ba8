import io
import math
import os
import shutil
import sys
import tempfile
import unittest
from concurrent.futures import ThreadPoolExecutor
from contextlib import redirect_stdout
from pathlib import Path

import numpy as np

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_sim  # noqa: E402
import trim_characterise as tc  # noqa: E402
from kit_sim import SimError  # noqa: E402

DESIGNED = math.log(6) / (32 * 5)

NETLIST = """.subckt squaring_reciprocal IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS
XRT VREFA VREFB VSS rppd w=0.5u l=3.4u
XMTCF TFD VREFA TFS VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMTCD TDD TNC TDX VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMTIP TON TRIMOFF VDD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMTIN TON TRIMOFF VSS VSS sg13_hv_nmos w=2u l=0.5u ng=1
XMTSFL VREFB TRIMOFF TFD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMTSFH VREFA TON TFD VDD sg13_hv_pmos w=4u l=0.5u ng=1
XMTSDL VREFB TON TDD VSS sg13_hv_nmos w=4u l=0.5u ng=1
XMTSDH VREFA TRIMOFF TDD VSS sg13_hv_nmos w=4u l=0.5u ng=1
.ends
"""


# SYNTHETIC CODES
def trim(low=-0.36, high=0.36):
    """ln Iz by code, straight from code 0 to the mid code and from there to code 63."""
    codes = np.arange(tc.CODES)
    below = low * (tc.MID_CODE - codes) / tc.MID_CODE
    above = high * (codes - tc.MID_CODE) / (tc.CODES - 1 - tc.MID_CODE)
    return np.where(codes <= tc.MID_CODE, below, above)


def currents(ln_iz):
    return 10e-6 * np.exp(ln_iz)


def unmet(ln_iz, shift_pct=0.0, designed=None, off_shift_pct=0.0):
    """The limits missed, against a designed step equal to the mean step unless one is given."""
    iz = currents(ln_iz)
    iz_it0 = iz[tc.MID_CODE] / (1 + shift_pct / 100)
    found = tc.figures(iz, iz_it0, iz_it0 * (1 + off_shift_pct / 100))
    return tc.unmet(found, found.step if designed is None else designed)


def moved(ln_iz, code, by):
    """ln Iz with every code above code moved by by, so the step from code changes by by."""
    ln_iz = ln_iz.copy()
    ln_iz[code + 1:] += by
    return ln_iz


class Limits(unittest.TestCase):
    def test_range_just_past_each_side(self):
        self.assertEqual(unmet(trim(-0.301, 0.301)), [])
        [reason] = unmet(trim(-0.299, 0.301))
        self.assertIn("range below the mid code -0.2990", reason)
        [reason] = unmet(trim(-0.301, 0.299))
        self.assertIn("range above the mid code +0.2990", reason)

    def test_a_dip_and_a_rise_in_either_direction(self):
        rising = moved(trim(), 10, -0.02)
        falling = moved(-trim(), 50, 0.02)
        for ln_iz, code in [(rising, 10), (falling, 50)]:
            found = tc.figures(currents(ln_iz), currents(ln_iz)[tc.MID_CODE])
            self.assertFalse(found.monotonic)
            self.assertEqual(found.reversals, [code])
        self.assertIn("1 steps against the trim, the largest from code 10", " ".join(unmet(rising)))
        self.assertTrue(tc.figures(currents(-trim()), 10e-6).monotonic)

    def test_largest_reversal_whichever_comes_first(self):
        for small, large in [(10, 40), (40, 10)]:
            ln_iz = moved(moved(trim(), small, -0.013), large, -0.02)
            self.assertEqual(tc.reversals(ln_iz), [large, small])

    def test_worst_dnl_whichever_comes_first(self):
        step = 0.72 / 63
        for small, large in [(5, 50), (50, 5)]:
            ln_iz = moved(moved(trim(), small, 0.5 * step), large, 0.8 * step)
            dnl, code = tc.worst_dnl(ln_iz)
            self.assertEqual(code, large)
            mean = np.mean(np.diff(ln_iz))
            self.assertAlmostEqual(dnl, (np.diff(ln_iz)[large]) / mean - 1)

    def test_mid_code_shift_just_past_either_sign(self):
        for shift in [0.499, -0.499]:
            self.assertEqual(unmet(trim(), shift), [])
        for shift in [0.501, -0.501]:
            [reason] = unmet(trim(), shift)
            self.assertIn(f"mid-code shift {shift:+.3f} %", reason)

    def test_trim_off_shift_just_past_the_resolution(self):
        self.assertEqual(tc.RESOLUTION_PCT, 0.1)
        for shift in [0.099, -0.099]:
            self.assertEqual(unmet(trim(), off_shift_pct=shift), [])
        for shift in [0.101, -0.101]:
            [reason] = unmet(trim(), off_shift_pct=shift)
            self.assertIn(f"trim-off shift {shift:+.3f} % beyond the 0.1 % resolution", reason)

    def test_trim_off_shift_without_a_value_fails(self):
        iz = currents(trim())
        found = tc.figures(iz, iz[tc.MID_CODE])
        [reason] = tc.unmet(found, found.step)
        self.assertIn("trim-off shift +nan %", reason)


def designed_condition(lsb_scale=1.0):
    """A tt condition whose every step and predicted step is lsb_scale times ln 6 / 160."""
    ut = tc.thermal_voltage(27)
    rt = np.full(tc.CODES, 1866.6)
    lsb = ut * DESIGNED / 1866.6
    idac = lsb * lsb_scale * np.arange(tc.CODES)
    iz = 10e-6 * np.exp(lsb * lsb_scale * 1866.6 / ut * (np.arange(tc.CODES) - tc.MID_CODE))
    return tc.Condition("tt", 27.0, iz=iz, idac=idac, rt=rt, iz_it0=10e-6, iz_off=10e-6)


class Prediction(unittest.TestCase):
    def condition(self, lsb_scale):
        ut = tc.thermal_voltage(27)
        rt = np.full(tc.CODES, 1866.6)
        lsb = ut * math.log(6) / (5 * 1866.6) / 32
        idac = lsb * lsb_scale * np.arange(tc.CODES)
        iz = 10e-6 * np.exp(lsb * 1866.6 / ut * (np.arange(tc.CODES) - tc.MID_CODE))
        return tc.Condition("tt", 27.0, iz=iz, idac=idac, rt=rt, iz_it0=10e-6, iz_off=10e-6)

    def test_doubled_and_swapped_step_caught(self):
        simulated, predicted, _, _ = tc.step_prediction(self.condition(1.0))
        self.assertAlmostEqual(predicted, math.log(6) / 160)
        self.assertTrue(tc.prediction_holds(simulated, predicted))
        for scale in [2.0, -1.0]:
            self.assertFalse(tc.prediction_holds(*tc.step_prediction(self.condition(scale))[:2]), scale)
        self.assertTrue(tc.prediction_holds(0.0112, 0.0112 * 1.099))
        self.assertFalse(tc.prediction_holds(0.0112, 0.0112 * 1.101))


class Designed(unittest.TestCase):
    def test_step_just_within_and_just_past_the_tolerance(self):
        for scale in [1.099, 0.901]:
            self.assertTrue(tc.designed_holds(DESIGNED * scale, DESIGNED), scale)
        for scale in [1.101, 0.899]:
            self.assertFalse(tc.designed_holds(DESIGNED * scale, DESIGNED), scale)
        self.assertEqual(unmet(trim(), designed=0.72 / 63 / 1.099), [])
        [reason] = unmet(trim(), designed=0.72 / 63 / 1.101)
        self.assertIn("+10.1 % from the designed", reason)

    def test_doubled_and_swapped_designed_step_fail(self):
        with redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(tc.report([designed_condition()], DESIGNED), 0)
        self.assertIn("TRIM MET", printed.getvalue())
        for designed, named in [(2 * DESIGNED, "-50.0 % from the designed 0.02240"),
                                (-DESIGNED, "-200.0 % from the designed -0.01120")]:
            with redirect_stdout(io.StringIO()) as printed:
                self.assertEqual(tc.report([designed_condition()], designed), 3)
            self.assertIn(f"tt         UNMET step 0.01120 is {named}", printed.getvalue())

    def test_designed_step_read_from_the_drawn_parts(self):
        core = "".join(f"XQTB_{k} C{k} B E VSS npn13G2\n" for k in range(6))
        segments = "".join(f"XRTC{k} R{k} R{k + 1} VSS rppd w=0.5u l=3.4u\n" for k in range(1, 6))
        with tempfile.TemporaryDirectory() as folder:
            drawn = Path(folder) / "cell.spice"
            drawn.write_text(NETLIST.replace(".ends", core + segments + ".ends"))
            self.assertAlmostEqual(tc.designed_step(drawn), DESIGNED, places=12)
            drawn.write_text(NETLIST.replace(".ends", core + ".ends"))
            with self.assertRaises(SimError) as caught:
                tc.designed_step(drawn)
            self.assertIn("6 units, 0 segments", str(caught.exception))


# MISMATCH WALKS
def walk(*changes):
    """ln Iz over the mismatch codes at one designed step a code, each (code, by) moving the step from code by by."""
    ln_iz = DESIGNED * np.arange(len(tc.MISMATCH_CODES), dtype=float)
    for code, by in changes:
        ln_iz = moved(ln_iz, tc.MISMATCH_CODES.index(code), by * DESIGNED)
    return ln_iz


def sample(seed, *changes):
    return tc.Sample(seed, tc.MISMATCH_CODES, iz=currents(walk(*changes)))


class MismatchSteps(unittest.TestCase):
    def test_largest_and_smallest_whichever_comes_first(self):
        for first, second in [(27, 35), (35, 27)]:
            found = tc.spread(walk((first, 0.6), (second, 1.1)), tc.MISMATCH_CODES, DESIGNED)
            self.assertAlmostEqual(found.largest, 2.1)
            self.assertEqual(found.largest_code, second)
            found = tc.spread(walk((first, -0.3), (second, -0.6)), tc.MISMATCH_CODES, DESIGNED)
            self.assertAlmostEqual(found.smallest, 0.4)
            self.assertEqual(found.smallest_code, second)
            self.assertEqual(found.reversals, [])

    def test_reversals_of_either_size_in_either_order(self):
        for first, second in [(-1.5, -1.0), (-1.0, -1.5)]:
            found = tc.spread(walk((27, first), (35, second)), tc.MISMATCH_CODES, DESIGNED)
            self.assertEqual(found.reversals, [28, 36])
            self.assertAlmostEqual(found.smallest, -0.5)
            self.assertEqual(found.smallest_code, 27 if first < second else 35)
        self.assertEqual(tc.spread(walk((31, -0.999)), tc.MISMATCH_CODES, DESIGNED).reversals, [])

    def test_counts_above_the_large_steps(self):
        samples = [sample(1), sample(2, (31, 0.6)), sample(3, (27, 1.1), (39, -1.2)),
                   tc.Sample(4, tc.MISMATCH_CODES, reason="codes.sp: operating point failed")]
        with redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(tc.mismatch_report(samples, DESIGNED), 1)
        text = printed.getvalue()
        self.assertIn("   4 FAIL codes.sp: operating point failed", text)
        self.assertIn("largest step 2.100 from code 27, seed 3", text)
        self.assertIn("smallest step -0.200 from code 39, seed 3", text)
        self.assertIn("samples with a reversal: 1 of 3; seed 3 at 40", text)
        self.assertIn("samples with a step above 1.5 designed steps: 2 of 3", text)
        self.assertIn("samples with a step above 2 designed steps: 1 of 3", text)
        self.assertIn("TRIM MISMATCH FAILED (1 of 4 samples not measured)", text)
        with redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(tc.mismatch_report(samples[:3], DESIGNED), 0)

    def test_table_holds_the_measured_samples(self):
        samples = [sample(1), tc.Sample(2, tc.MISMATCH_CODES, reason="no table.dat"), sample(3, (31, 1.0))]
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "mismatch_codes.csv"
            tc.write_mismatch_table(samples, path)
            rows = path.read_text().splitlines()
        self.assertEqual(rows[0], "code,ln_iz_ua_seed_1,ln_iz_ua_seed_3")
        self.assertEqual([row.split(",")[0] for row in rows[1:]], [str(code) for code in tc.MISMATCH_CODES])
        self.assertAlmostEqual(float(rows[-1].split(",")[2]), math.log(10) + 17 * DESIGNED, places=7)


class MismatchDecks(unittest.TestCase):
    def test_mismatch_libraries_and_seed(self):
        _, lines = kit_sim.corners()["tt"]
        drawn = tc.mismatch_lines(lines, 7)
        models = f"{os.environ.get('PDK_ROOT', '')}/{kit_sim.KIT}/libs.tech/ngspice/models"
        for library, section in [("cornerMOSlv", "mos_tt_mismatch"), ("cornerMOShv", "mos_tt_mismatch"),
                                 ("cornerRES", "res_typ_mismatch"), ("cornerCAP", "cap_typ_mismatch"),
                                 ("cornerHBT", "hbt_typ_mismatch"), ("cornerDIO", "dio_tt")]:
            self.assertIn(f".lib {models}/{library}.lib {section}", drawn)
        self.assertIn(".option seed=7", drawn)
        self.assertNotIn(".option seed=1", drawn)
        self.assertEqual(len(drawn), len(lines))

    def test_header_without_a_typical_section_fails(self):
        _, lines = kit_sim.corners()["tt"]
        for changed, named in [([line for line in lines if "cornerRES" not in line], "0 lines of cornerRES.lib"),
                               ([line.replace("mos_tt", "mos_ss") for line in lines], "0 lines of cornerMOSlv.lib"),
                               ([line for line in lines if "seed" not in line], "0 .option seed lines")]:
            with self.assertRaises(SimError) as caught:
                tc.mismatch_lines(changed, 1)
            self.assertIn(named, str(caught.exception))

    def test_walk_sets_every_code_once(self):
        deck = tc.walk_deck("t", [".temp 27", ".param vdd=3.3"], "cell.spice", tc.MISMATCH_CODES)
        self.assertEqual(deck.count("\nop\n"), len(tc.MISMATCH_CODES))
        self.assertEqual(deck.count("alter VT5 dc = 3.3"), 9)
        self.assertEqual(deck.count("alter VT5 dc = 0"), 8)
        self.assertIn("VT3 TRIM3 0 {vdd}\nVT4 TRIM4 0 {vdd}\nVT5 TRIM5 0 0\n", deck)


class Tables(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def write(self, name, codes, replace=None, off=False):
        rows = [" ".join(["fd"] + tc.TABLE_COLUMNS)]
        for code in codes:
            levels = [f"{3.3 if code >> k & 1 else 0:.8e}" for k in range(tc.BITS)] + [f"{3.3 if off else 0:.8e}"]
            rows.append(" ".join(["2.2e+00", *levels, f"{10e-6 * (1 + code / 100):.8e}", "1e-06", "1866.6"]))
        text = "\n".join(rows) + "\n"
        if replace:
            text = text.replace(*replace)
        path = Path(self.folder.name) / name
        path.write_text(text)
        return path

    def test_full_table_reads(self):
        table = tc.read_codes(self.write("full.dat", range(tc.CODES)), 3.3, list(range(tc.CODES)))
        self.assertAlmostEqual(table["iz"][tc.MID_CODE], 13.2e-6)

    def test_mismatch_walk_tables(self):
        codes = tc.MISMATCH_CODES
        table = tc.read_codes(self.write("walk.dat", codes), 3.3, codes)
        self.assertAlmostEqual(table["iz"][0], 12.4e-6)
        cases = [
            (Path(self.folder.name) / "absent.dat", "No such file"),
            (self.write("garbled.dat", codes, replace=("1.32000000e-05", "1.32000000e-0x")), "not a number"),
            (self.write("lower.dat", range(len(codes))), "row 1 holds code 0, not 24"),
        ]
        for path, message in cases:
            with self.assertRaises(SimError) as caught:
                tc.read_codes(path, 3.3, codes)
            self.assertIn(message, str(caught.exception))

    def test_missing_garbled_short_and_wrong_tables_fail(self):
        codes = list(range(tc.CODES))
        with self.assertRaises(SimError):
            tc.read_codes(Path(self.folder.name) / "absent.dat", 3.3, codes)
        cases = [
            (self.write("garbled.dat", codes, replace=("1.32000000e-05", "1.32000x00e-05")), "not a number"),
            (self.write("short.dat", codes[:40]), "holds 40 rows, not 64"),
            (self.write("order.dat", codes[:20] + codes[21:] + [20]), "row 21 holds code 21, not 20"),
        ]
        for path, message in cases:
            with self.assertRaises(SimError) as caught:
                tc.read_codes(path, 3.3, codes)
            self.assertIn(message, str(caught.exception))

    def test_trim_off_table(self):
        table = tc.read_codes(self.write("off.dat", [tc.MID_CODE], off=True), 3.3, [tc.MID_CODE], off=True)
        self.assertAlmostEqual(table["iz"][0], 13.2e-6)
        cases = [
            (Path(self.folder.name) / "absent.dat", "No such file"),
            (self.write("garbled.dat", [tc.MID_CODE], ("1.32000000e-05", "1.3200x000e-05"), off=True),
             "not a number"),
            (self.write("columns.dat", [tc.MID_CODE], ("v(trimoff) ", ""), off=True), "values for"),
            (self.write("on.dat", [tc.MID_CODE]), "row 1 has TRIMOFF low"),
            (self.write("code.dat", [0], off=True), "row 1 holds code 0, not 32"),
        ]
        for path, message in cases:
            with self.assertRaises(SimError) as caught:
                tc.read_codes(path, 3.3, [tc.MID_CODE], off=True)
            self.assertIn(message, str(caught.exception))
        with self.assertRaises(SimError) as caught:
            tc.read_codes(self.write("high.dat", [tc.MID_CODE], off=True), 3.3, [tc.MID_CODE])
        self.assertIn("row 1 has TRIMOFF high", str(caught.exception))


class Netlist(unittest.TestCase):
    def test_vrefb_switches_drain_into_vrefa(self):
        self.assertEqual(tc.TRIM_SWITCHES, ("XMTSFL", "XMTSDL"))
        text = tc.without_trim_current(NETLIST)
        changed = sorted(set(text.splitlines()) - set(NETLIST.splitlines()))
        self.assertEqual(changed, ["XMTSDL VREFA TON TDD VSS sg13_hv_nmos w=4u l=0.5u ng=1",
                                   "XMTSFL VREFA TRIMOFF TFD VDD sg13_hv_pmos w=4u l=0.5u ng=1"])
        self.assertEqual(len(text.splitlines()), len(NETLIST.splitlines()))
        self.assertNotIn(" VREFB ", text.replace("XRT VREFA VREFB VSS", ""))

    def test_missing_device_fails(self):
        for device in tc.TRIM_SWITCHES:
            text = "\n".join(line for line in NETLIST.splitlines() if not line.startswith(f"{device} "))
            with self.assertRaises(SimError) as caught:
                tc.without_trim_current(text)
            self.assertIn(f"the netlist has 0 lines of {device}", str(caught.exception))

    def test_device_not_on_vrefb_fails(self):
        for device, line in [("XMTSFL", "XMTSFL VREFB TRIMOFF TFD"), ("XMTSDL", "XMTSDL VREFB TON TDD")]:
            text = NETLIST.replace(line, line.replace("VREFB", "TFX"))
            with self.assertRaises(SimError) as caught:
                tc.without_trim_current(text)
            self.assertIn(f"{device} drains into TFX, not VREFB", str(caught.exception))
        with self.assertRaises(SimError) as caught:
            tc.without_trim_current(tc.without_trim_current(NETLIST))
        self.assertIn("XMTSFL drains into VREFA, not VREFB", str(caught.exception))


class Fixture(unittest.TestCase):
    PLAIN = "* Each deck drives TRIM[5:0] itself.\nVMX FX IX 0\nVZ IZ 0 {vdd/2} ; not TRIM0\nVW W 0 0 $ TRIM1 spare\n"

    def test_fixture_driving_trim_fails(self):
        tc.check_fixture(self.PLAIN)
        for line, named in [("VT3 TRIM3 0 {vdd}", "TRIM3 by VT3 on line 5"),
                            ("vt0 0 trim0 0", "TRIM0 by vt0 on line 5"),
                            ("VTOFF TRIMOFF 0 0", "TRIMOFF by VTOFF on line 5"),
                            ("RPD TRIM5 VSS 100k", "TRIM5 by RPD on line 5")]:
            with self.assertRaises(SimError) as caught:
                tc.check_fixture(self.PLAIN + line + "\n", "fixture.inc")
            self.assertIn(f"fixture.inc drives {named}", str(caught.exception))

    def test_benches_fixture_leaves_trim_to_the_decks(self):
        tc.check_fixture(tc.FIXTURE.read_text(), tc.FIXTURE.name)

    def test_each_trim_source_written_once(self):
        lines = [".temp 27", ".param vdd=3.3"]
        codes = tc.codes_deck("t", lines, "cell.spice")
        mid = tc.mid_code_deck("t", lines, "cell.spice", "table_it0.dat")
        for k in range(tc.BITS):
            self.assertEqual(codes.count(f"TRIM{k} 0"), 1)
            self.assertEqual(mid.count(f"TRIM{k} 0"), 1)
            self.assertIn(f"alter VT{k} dc = $level{k}", codes)
        self.assertIn("VT0 TRIM0 0 0\n", codes)
        self.assertIn("VT5 TRIM5 0 0\n", codes)
        self.assertEqual(codes.count("foreach level"), tc.BITS)
        self.assertIn("VT5 TRIM5 0 {vdd}\n", mid)
        self.assertIn("VT4 TRIM4 0 0\n", mid)
        self.assertNotIn("alter", mid)
        self.assertNotIn("VTOFF", codes.split(".control")[1])
        for deck in (codes, mid):
            self.assertEqual(deck.count("TRIMOFF 0"), 1)
            self.assertIn("VTOFF TRIMOFF 0 0\n", deck)

    def test_trim_off_deck(self):
        lines = [".temp 27", ".param vdd=3.3"]
        off = tc.mid_code_deck("t", lines, "cell.spice", "table_off.dat", off=True)
        self.assertEqual(off.count("TRIMOFF 0"), 1)
        self.assertIn("VTOFF TRIMOFF 0 {vdd}\n", off)
        self.assertIn(".include cell.spice\n", off)
        self.assertIn("wrdata table_off.dat v(trim0)", off)
        self.assertIn("v(trimoff) iz idac rt\n", off)
        self.assertIn("VT5 TRIM5 0 {vdd}\n", off)
        for k in range(tc.BITS - 1):
            self.assertIn(f"VT{k} TRIM{k} 0 0\n", off)
        self.assertEqual(off.count("\nop\n"), 1)
        self.assertIn(f"XDUT {' '.join(kit_sim.PORTS)} {kit_sim.CELL}\n", off)
        self.assertIn("IY FDY 0 10u", off)


# SIMULATED SAMPLES (needs ngspice and the ihp-sg13g2 kit, a few seconds)
class SeedRepeat(unittest.TestCase):
    def test_one_seed_repeats_exactly_and_another_differs(self):
        if shutil.which("ngspice") is None:
            self.fail("this test needs ngspice on the path")
        netlist = kit_sim.cell_netlist(kit_sim.NETLIST)
        title, lines = kit_sim.corners()["tt"]
        with tempfile.TemporaryDirectory() as folder, ThreadPoolExecutor(max_workers=3) as pool:
            jobs = [pool.submit(tc.measure_sample, seed, title, lines, netlist, Path(folder) / f"run_{k}", [31, 32])
                    for k, seed in enumerate([1, 1, 2])]
            first, again, other = [job.result() for job in jobs]
        for found in (first, again, other):
            self.assertTrue(found.measured, found.reason)
        self.assertTrue(np.array_equal(first.iz, again.iz))
        self.assertGreater(np.max(np.abs(np.log(other.iz / first.iz))), 1e-4)


class Verdict(unittest.TestCase):
    def test_unmeasured_condition_fails(self):
        iz = currents(trim())
        good = tc.Condition("tt", 27.0, iz=iz, idac=np.zeros(tc.CODES), rt=np.ones(tc.CODES), iz_it0=iz[32],
                            iz_off=iz[32])
        with redirect_stdout(io.StringIO()) as printed:
            status = tc.report([good, tc.Condition("ss_hot", 125.0, reason="no table.dat")], DESIGNED)
        self.assertEqual(status, 1)
        self.assertIn("ss_hot     FAIL no table.dat", printed.getvalue())
        self.assertIn("TRIM UNMET", printed.getvalue())

    def test_trim_off_shift_printed_and_written(self):
        inside, past = designed_condition(), designed_condition()
        inside.iz_off = 10e-6 * 1.00099
        past.name, past.iz_off = "tt_hot", 10e-6 * 1.00101
        with redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(tc.report([inside], DESIGNED), 0)
        self.assertIn("off_shift_pct", printed.getvalue())
        self.assertRegex(printed.getvalue(), r"\ntt .* \+0\.0990\n")
        with redirect_stdout(io.StringIO()) as printed:
            self.assertEqual(tc.report([inside, past], DESIGNED), 3)
        self.assertIn("tt_hot     UNMET trim-off shift +0.101 % beyond the 0.1 % resolution", printed.getvalue())
        with tempfile.TemporaryDirectory() as folder:
            tc.write_tables([inside, past, tc.Condition("ss_hot", 125.0, reason="no table_off.dat")], DESIGNED,
                            Path(folder))
            rows = (Path(folder) / "trim_figures.csv").read_text().splitlines()
        header = rows[0].split(",")
        self.assertEqual(header[-2:], ["off_shift_pct", "verdict"])
        self.assertEqual(rows[1].split(",")[-2:], ["0.09900", "met"])
        self.assertEqual(rows[2].split(",")[-2:], ["0.10100", "unmet"])
        self.assertEqual(len(rows[3].split(",")), len(header))
        self.assertEqual(rows[3].split(",")[-1], "not measured")


if __name__ == "__main__":
    unittest.main()
