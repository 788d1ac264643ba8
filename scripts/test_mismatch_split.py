import io
import os
import re
import shutil
import sys
import tempfile
import unittest
from contextlib import redirect_stdout
from pathlib import Path

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import kit_sim  # noqa: E402
import mismatch_split  # noqa: E402
from mismatch_split import SplitError  # noqa: E402

# one sample of signoff's 200-sample run with the 8/2 um fixture mirror, its run folder as signoff left it
SAMPLE = kit_sim.ROOT / "tests" / "cases" / "mismatch_split" / "tt_sample_31310186"
PROBES = ["VDN1", "VDN2", "VDP1", "VDP2", "VCQ1", "VCQ2", "VRR1", "VRR2"]
FIRSTS = {"XMN1": 0.0, "XMP1": 0.0, "XQ1": 0.0, "XR1": 0.0}


def two_of_each(models, sections=("mos_tt_mismatch", "hbt_typ_mismatch", "res_typ_mismatch")):
    """Two devices of every scaled kind, each first one ahead of its twin in the draw order."""
    mos, hbt, res = sections
    return "\n".join([
        "* two devices of each scaled kind",
        f".lib {models}/cornerMOShv.lib {mos}",
        f".lib {models}/cornerHBT.lib {hbt}",
        f".lib {models}/cornerRES.lib {res}",
        ".option seed=4242",
        "VG G 0 1.2",
        "VP P 0 2.1",
        "VS S 0 3.3",
        "VB B 0 0.8",
        "XMN1 DN1 G 0 0 sg13_hv_nmos w=1u l=0.5u ng=1",
        "VDN1 DN1 0 1.5",
        "XMN2 DN2 G 0 0 sg13_hv_nmos w=1u l=0.5u ng=1",
        "VDN2 DN2 0 1.5",
        "XMP1 DP1 P S S sg13_hv_pmos w=1u l=0.5u ng=1",
        "VDP1 DP1 0 1.8",
        "XMP2 DP2 P S S sg13_hv_pmos w=1u l=0.5u ng=1",
        "VDP2 DP2 0 1.8",
        "XQ1 CQ1 B 0 0 npn13G2 nx=1 le=0.9u we=0.07u",
        "VCQ1 CQ1 0 1",
        "XQ2 CQ2 B 0 0 npn13G2 nx=1 le=0.9u we=0.07u",
        "VCQ2 CQ2 0 1",
        "XR1 RR1 0 0 rppd w=0.5u l=5u",
        "VRR1 RR1 0 1",
        "XR2 RR2 0 0 rppd w=0.5u l=5u",
        "VRR2 RR2 0 1",
        ".control",
        "set numdgt=15",
        "op",
        "print " + " ".join(f"i({name.lower()})" for name in PROBES),
        ".endc",
        ".end",
        "",
    ])


def currents(deck, folder):
    log = kit_sim.run(deck, folder)
    found = dict(re.findall(r"^i\((\w+)\) = (\S+)", log, re.MULTILINE))
    missing = [name for name in PROBES if name.lower() not in found]
    if missing:
        raise SplitError(f"no current of {', '.join(missing)} in {folder}")
    return {name: float(found[name.lower()]) for name in PROBES}


# SCALED DRAW ORDER
class SmallDeck(unittest.TestCase):
    @classmethod
    def setUpClass(cls):
        cls.folder = tempfile.TemporaryDirectory()
        root = Path(cls.folder.name)
        cls.models = mismatch_split.copy_models(root / "models")
        kit = mismatch_split.kit_models()
        copy = mismatch_split.with_models(two_of_each(kit), cls.models)
        cls.kit = currents(two_of_each(kit), root / "kit")
        cls.full = currents(copy, root / "full")
        cls.firsts_off = currents(mismatch_split.scaled(copy, FIRSTS), root / "firsts_off")
        cls.typical = currents(two_of_each(kit, ("mos_tt", "hbt_typ", "res_typ")), root / "typical")

    @classmethod
    def tearDownClass(cls):
        cls.folder.cleanup()

    def test_every_scale_at_one_is_the_kit(self):
        self.assertEqual(self.full, self.kit)

    def test_twins_differ(self):
        # the seed must give each pair a visible mismatch, or the next tests prove nothing
        for first, second in (("VDN1", "VDN2"), ("VDP1", "VDP2"), ("VCQ1", "VCQ2"), ("VRR1", "VRR2")):
            self.assertGreater(abs(self.kit[first] / self.kit[second] - 1), 1e-4, first)

    def test_a_scaled_device_keeps_its_twin_draw(self):
        for name in ("VDN2", "VDP2", "VCQ2", "VRR2"):
            self.assertEqual(self.firsts_off[name], self.full[name], name)

    def test_a_scaled_device_moves(self):
        for name in ("VDN1", "VDP1", "VCQ1", "VRR1"):
            self.assertNotEqual(self.firsts_off[name], self.full[name], name)

    def test_scale_zero_is_the_typical_model(self):
        for name in ("VDN1", "VDP1", "VCQ1", "VRR1"):
            self.assertAlmostEqual(self.firsts_off[name] / self.typical[name], 1, places=12, msg=name)


class GridStep(unittest.TestCase):
    def test_step_of_the_deck(self):
        self.assertEqual(mismatch_split.grid_step("dc VGRID 0 15 0.025\nx\ndc VGRID 0 15 0.025\n"), "0.025")

    def test_unequal_or_missing_steps_fail(self):
        for text in ("dc VGRID 0 15 0.05\ndc VGRID 0 15 0.025\n", "dc VGRID 0 15 0.025\ndc VGRID 0 15 0.05\n",
                     "dc VWALK 0 2 0.02\n"):
            with self.subTest(text=text), self.assertRaisesRegex(mismatch_split.SplitError, "not one"):
                mismatch_split.grid_step(text)


# FULL SAMPLE
class IdealIy(unittest.TestCase):
    DECK = ".control\nrun\n.endc\ndc VGRID 0 15 0.025\n"

    def test_ideal_iy_from_vmdy_where_the_deck_has_a_mirror(self):
        text = mismatch_split.with_control("VMDY FDY FDYM 0\n" + self.DECK, 32)
        self.assertIn("let i_yset = i(vmdy)", text)
        self.assertNotIn("let i_yset = i(vmy)", text)

    def test_ideal_iy_is_the_pin_current_without_a_mirror(self):
        text = mismatch_split.with_control(self.DECK, 32)
        self.assertIn("let i_yset = i(vmy)", text)
        self.assertIn("wrdata split_room.dat v(grid) i_set i_yset i_y i_z i_x i_xb", text)


class FullSample(unittest.TestCase):
    def test_copy_reproduces_the_sample(self):
        sample = mismatch_split.read_sample(SAMPLE)
        with tempfile.TemporaryDirectory() as folder:
            out = Path(folder)
            models = mismatch_split.copy_models(out / "models")
            [result] = mismatch_split.run_all([(sample, "all", {}, None)], models, out, 1)
        self.assertIsNotNone(result.figures, result.reason)
        self.assertEqual(mismatch_split.reproduced(sample, result.figures), [])


    def test_a_failed_run_gives_no_figure(self):
        with tempfile.TemporaryDirectory() as folder:
            root = Path(folder)
            broken = root / SAMPLE.name
            shutil.copytree(SAMPLE, broken)
            cells = (broken / "cells.spice").read_text().replace(" rppd ", " rppd_unknown ")
            (broken / "cells.spice").write_text(cells)
            output = io.StringIO()
            with redirect_stdout(output):
                status = mismatch_split.main([str(broken), "--out", str(root / "out"), "--workers", "2",
                                              "--trace", "never"])
            self.assertEqual(status, 1)
            self.assertIn("MISMATCH SPLIT FAIL (10 runs failed", output.getvalue())
            self.assertTrue((root / "out" / SAMPLE.name / "failed_all.log").is_file())
            self.assertIn("all,,", (root / "out" / SAMPLE.name / "split.csv").read_text())


# MODEL TEXT
class ModelText(unittest.TestCase):
    def test_draws_are_scaled_in_place(self):
        text = ".subckt r 1 2\n.param mm_ok=1\n+w='agauss(w, s/sqrt(m*l), (mm_ok != 1 ? 0 : 1))'\n" \
               "+n='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'\n.ends r\n"
        scaled, count = mismatch_split.scaled_draws(text)
        self.assertEqual(count, 2)
        self.assertIn("w='w + mmscale*(agauss(w, s/sqrt(m*l), (mm_ok != 1 ? 0 : 1)) - w)'", scaled)
        self.assertIn("n='mmscale*gauss(1, 1, (mm_ok != 1 ? 0 : 1))'", scaled)
        self.assertIn("mm_ok=1 mmscale=1", mismatch_split.with_scale_parameter(scaled, "r.lib"))

    def test_a_drawing_subcircuit_without_mm_ok_is_refused(self):
        scaled, _ = mismatch_split.scaled_draws(".subckt r 1 2\n+w='agauss(w, 1, 1)'\n.ends r\n")
        with self.assertRaisesRegex(SplitError, "subcircuit r draws"):
            mismatch_split.with_scale_parameter(scaled, "r.lib")

    def test_an_unknown_instance_is_refused(self):
        with self.assertRaisesRegex(SplitError, "no instance XNONE"):
            mismatch_split.scaled("XA 1 2 rppd w=1u\n", {"XNONE": 0.0})


# SAMPLE FOLDER
def fake_sample(folder, seed_line=".option seed=31310186", post_code=30):
    """A sample folder that passes every check unless told otherwise; it is never simulated."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    models = mismatch_split.kit_models()
    sources = [f"V{kind}{bit} {kind}{bit} 0 0" for kind in "FN" for bit in range(6)]
    (folder / "run.sp").write_text("\n".join([
        "* run at tt",
        f".lib {models}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {models}/cornerRES.lib res_typ_mismatch",
        f".lib {models}/cornerHBT.lib hbt_typ_mismatch",
        seed_line,
        ".include cells.spice",
        "XMFD FD FD VDDF VDDF sg13_hv_pmos w=8u l=2u ng=2",
        "XMFX FX FD VDDF VDDF sg13_hv_pmos w=8u l=2u ng=2",
        "XMFXB FXB FD VDDF VDDF sg13_hv_pmos w=8u l=2u ng=2",
        "VMX FX IX 0", "VMXB FXB IXB 0", "VMY FY IY 0", "VMD FD FDM 0", "VZ IZ 0 1.65",
        *sources,
        ".control", "op", "dc VGRID 0 15 0.025", ".endc", ".end", ""]))
    (folder / "cells.spice").write_text(".subckt core C B E\nXQ1 C B E E npn13G2 nx=1\n.ends core\n"
                                        ".subckt cell A B\nXM1 A B 0 0 sg13_hv_nmos w=1u l=1u\n.ends cell\n")
    (folder / "mismatch_search.dat").write_text("code miss step settled\n30 -0.004 0.0112 1\n")
    (folder / "post.log").write_text(f"trim_code = {post_code}\ntrim_miss_pct = -0.4\n"
                                     "trimmed_cold_error_pct = 4.5\ntrimmed_hot_error_pct = 2.4\n")
    return folder


class SampleFolder(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()
        self.root = Path(self.folder.name)

    def tearDown(self):
        self.folder.cleanup()

    def test_a_good_fake_is_read(self):
        sample = mismatch_split.read_sample(fake_sample(self.root / "good"))
        self.assertEqual((sample.seed, sample.code), (31310186, 30))
        self.assertEqual(sample.groups["cell_mos"], ["cell.XM1"])
        self.assertEqual(sample.groups["hbt"], ["core.XQ1"])

    def test_an_iy_mirror_joins_the_fixture(self):
        folder = fake_sample(self.root / "iy_mirror")
        added = ["XMFDY FDY FDY VDDF VDDF sg13_hv_pmos w=8u l=2u ng=2",
                 "XMFY FY FDY VDDF VDDF sg13_hv_pmos w=8u l=2u ng=2",
                 "XDUT IX IXB IY IZ IBIAS TRIM0 TRIM1 TRIM2 TRIM3 TRIM4 TRIM5 TRIMOFF VDD VSS squaring_reciprocal"]
        deck = (folder / "run.sp").read_text().replace("VMX FX IX 0", "\n".join([*added, "VMX FX IX 0"]))
        (folder / "run.sp").write_text(deck)
        sample = mismatch_split.read_sample(folder)
        self.assertEqual(sample.groups["fixture"], ["XMFD", "XMFX", "XMFXB", "XMFDY", "XMFY"])

        # its scale goes into the deck, the cell's into cells.spice
        deck, cells = mismatch_split.decks(sample, {"XMFY": 0.0, "cell.XM1": 0.0}, "/elsewhere")
        self.assertIn(f"{added[1]}\n+ mmscale=0\n", deck)
        self.assertEqual(deck.count("mmscale"), 1)
        self.assertIn("XM1 A B 0 0 sg13_hv_nmos w=1u l=1u\n+ mmscale=0\n", cells)

    def test_every_ix_mirror_device_is_needed(self):
        for name in mismatch_split.FIXTURE_DEVICES:
            folder = fake_sample(self.root / name)
            deck = (folder / "run.sp").read_text()
            (folder / "run.sp").write_text(re.sub(rf"^{name} .*\n", "", deck, flags=re.MULTILINE))
            with self.subTest(name), self.assertRaisesRegex(SplitError, f"no fixture device {name} of"):
                mismatch_split.read_sample(folder)

    def test_missing_folder(self):
        with self.assertRaisesRegex(SplitError, "no such sample folder"):
            mismatch_split.read_sample(self.root / "absent")

    def test_missing_file(self):
        folder = fake_sample(self.root / "no_cells")
        (folder / "cells.spice").unlink()
        with self.assertRaisesRegex(SplitError, "no cells.spice"):
            mismatch_split.read_sample(folder)

    def test_no_seed(self):
        with self.assertRaisesRegex(SplitError, "no .option seed"):
            mismatch_split.read_sample(fake_sample(self.root / "no_seed", seed_line="* seed lost"))

    def test_codes_disagree(self):
        with self.assertRaisesRegex(SplitError, "post.log has code 31"):
            mismatch_split.read_sample(fake_sample(self.root / "codes", post_code=31))

    def test_garbled_search_table(self):
        folder = fake_sample(self.root / "garbled")
        (folder / "mismatch_search.dat").write_text("code miss step settled\n30 -0.004 x 1\n")
        with self.assertRaisesRegex(SplitError, "mismatch_search.dat"):
            mismatch_split.read_sample(folder)

    def test_without_mismatch_sections(self):
        folder = fake_sample(self.root / "typical")
        deck = (folder / "run.sp").read_text().replace("hbt_typ_mismatch", "hbt_typ")
        (folder / "run.sp").write_text(deck)
        with self.assertRaisesRegex(SplitError, "cornerHBT.lib is not read with a mismatch section"):
            mismatch_split.read_sample(folder)


# RANKING AND LIMITS
class Ranking(unittest.TestCase):
    def test_largest_change_first_in_both_orders(self):
        # worst cold drift -4 % with all mismatch; XMB off leaves -3.1 %, XMA off -3.8 %
        for drifts in ({"XMA": -3.8, "XMB": -3.1}, {"XMB": -3.1, "XMA": -3.8}):
            ranking = mismatch_split.rank(-4.0, drifts)
            self.assertEqual([device for device, _, _ in ranking], ["XMB", "XMA"])
            self.assertAlmostEqual(ranking[0][1], 0.9)

    def test_a_device_that_offsets_counts_by_size(self):
        # XMC off makes the worst drift larger: it offsets another source by more than XMA adds
        for drifts in ({"XMA": -3.8, "XMC": -4.5}, {"XMC": -4.5, "XMA": -3.8}):
            self.assertEqual(mismatch_split.rank(-4.0, drifts)[0][:2], ("XMC", -0.5))


class Limits(unittest.TestCase):
    def test_trace_just_past_the_drift(self):
        others = {"fixture": -0.04, "hbt": -0.01, "resistor": -0.01}
        self.assertTrue(mismatch_split.needs_trace({**others, "cell_mos": -0.01501}))
        self.assertFalse(mismatch_split.needs_trace({**others, "cell_mos": -0.01499}))

    def test_trace_when_the_largest_group(self):
        others = {"fixture": -0.008, "hbt": 0.009, "resistor": -0.001}
        self.assertTrue(mismatch_split.needs_trace({**others, "cell_mos": -0.00901}))
        self.assertFalse(mismatch_split.needs_trace({**others, "cell_mos": -0.00899}))

    def test_printed_digits_just_past(self):
        self.assertTrue(mismatch_split.agrees(4.500595, 4.50059))
        self.assertFalse(mismatch_split.agrees(4.500596, 4.50059))

    def test_search_miss_just_past(self):
        sample = mismatch_split.Sample(Path("s"), 1, 30, {"trim_miss_pct": -0.4, "trimmed_cold_error_pct": 4.5,
                                                          "trimmed_hot_error_pct": 2.4}, "", "", {})
        found = {"cold_error_pct": 4.5, "hot_error_pct": 2.4}
        self.assertEqual(mismatch_split.reproduced(sample, {**found, "miss_pct": -0.4 + 0.99e-3}), [])
        self.assertEqual(len(mismatch_split.reproduced(sample, {**found, "miss_pct": -0.4 + 1.01e-3})), 1)


if __name__ == "__main__":
    unittest.main()
