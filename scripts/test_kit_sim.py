import os
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(__file__))
import kit_sim  # noqa: E402
from kit_sim import SimError, hierarchy  # noqa: E402

HIERARCHY = kit_sim.ROOT / "tests" / "cases" / "hierarchy"


def mismatch_deck(seed):
    """One npn13G2 unit at 10 uA under the kit's mismatch libraries, seeded in the deck."""
    models = f"{os.environ.get('PDK_ROOT', '')}/{kit_sim.KIT}/libs.tech/ngspice/models"
    return "\n".join([
        "* one mismatch sample",
        f".lib {models}/cornerMOShv.lib mos_tt_mismatch",
        f".lib {models}/cornerHBT.lib hbt_typ_mismatch",
        f".options seed={seed}",
        "I1 0 B 10u",
        "XQ B B 0 0 npn13G2 Nx=1 le=0.9u we=0.07u",
        ".control",
        "op",
        "print v(b)",
        ".endc",
        ".end",
        "",
    ])


def vbe(seed, folder):
    log = kit_sim.run(mismatch_deck(seed), folder)
    found = re.search(r"^v\(b\) = (\S+)", log, re.MULTILINE)
    if not found:
        raise kit_sim.SimError(f"no v(b) in {folder}")
    return float(found.group(1))


class Seed(unittest.TestCase):
    def test_options_seed_repeats_a_sample(self):
        with tempfile.TemporaryDirectory() as folder:
            first = vbe(7, os.path.join(folder, "first"))
            again = vbe(7, os.path.join(folder, "again"))
            other = vbe(8, os.path.join(folder, "other"))
        self.assertEqual(first, again)
        # 2.3 mV sigma at 10 uA, so two seeds differ by far more than the printed digits
        self.assertGreater(abs(first - other), 1e-5)


class TrimSources(unittest.TestCase):
    def test_mid_code_and_both_ends(self):
        self.assertEqual(kit_sim.trim_sources()[5], "VT5 TRIM5 0 {vdd}")
        self.assertEqual(kit_sim.trim_sources(0), [f"VT{k} TRIM{k} 0 0" for k in range(6)] + ["VTOFF TRIMOFF 0 0"])
        self.assertEqual(kit_sim.trim_sources(63), [f"VT{k} TRIM{k} 0 {{vdd}}" for k in range(6)]
                         + ["VTOFF TRIMOFF 0 0"])

    def test_trimoff_low_unless_off(self):
        self.assertEqual(kit_sim.trim_sources()[-1], "VTOFF TRIMOFF 0 0")
        self.assertEqual(kit_sim.trim_sources(off=True)[-1], "VTOFF TRIMOFF 0 {vdd}")
        self.assertEqual(kit_sim.trim_sources(5, off=True)[:-1], kit_sim.trim_sources(5)[:-1])
        self.assertEqual(len(kit_sim.trim_sources(off=True)), 7)
        self.assertIn("VTOFF TRIMOFF 0 {vdd}", kit_sim.fixture_lines(32, off=True))
        self.assertEqual(sum(line.startswith("VTOFF ") for line in kit_sim.fixture_lines(32, off=True)), 1)
        self.assertIn("VTOFF TRIMOFF 0 0", kit_sim.fixture_lines(0))


class CellNetlist(unittest.TestCase):
    def test_array_ahead_of_the_cell(self):
        cell = HIERARCHY / "squaring_reciprocal.spice"
        text = kit_sim.cell_netlist(cell)
        self.assertEqual(text, (HIERARCHY / "loop_core.spice").read_text() + cell.read_text())
        self.assertLess(text.index(".subckt loop_core"), text.index(".subckt squaring_reciprocal"))

    def test_flat_cell_is_left_as_it_is(self):
        self.assertEqual(kit_sim.cell_netlist(HIERARCHY / "flat.spice"), (HIERARCHY / "flat.spice").read_text())
        with self.assertRaisesRegex(SimError, "does not instantiate loop_core, so .* replaces nothing"):
            kit_sim.cell_netlist(HIERARCHY / "flat.spice", HIERARCHY / "extracted_loop_core.spice")

    def test_replacement_with_the_same_ports(self):
        text = kit_sim.cell_netlist(HIERARCHY / "squaring_reciprocal.spice", HIERARCHY / "extracted_loop_core.spice")
        self.assertTrue(text.startswith("* loop_core cut down as Magic extracts it"))
        self.assertNotIn("XQZ_1", text)

    def test_bad_hierarchies_fail(self):
        cell = HIERARCHY / "squaring_reciprocal.spice"
        for netlist, array, reason in [
                (cell, HIERARCHY / "reordered_loop_core.spice", "has ports CX1 CZ CY .*, not those of"),
                (cell, HIERARCHY / "flat.spice", "no subcircuit loop_core"),
                (cell, HIERARCHY / "absent.spice", "No such file"),
                (HIERARCHY / "defines_array.spice", None, "defines loop_core itself"),
                (HIERARCHY / "short_instance.spice", None, "XARRAY has 14 nets for the 15 ports of loop_core"),
                (HIERARCHY / "absent.spice", None, "No such file")]:
            with self.subTest(netlist.name), self.assertRaisesRegex(SimError, reason):
                kit_sim.cell_netlist(netlist, array)

    def test_missing_schematic_of_the_array_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            cell = os.path.join(folder, "squaring_reciprocal.spice")
            with open(cell, "w") as f:
                f.write((HIERARCHY / "squaring_reciprocal.spice").read_text())
            with self.assertRaisesRegex(SimError, "loop_core.spice: No such file"):
                kit_sim.cell_netlist(cell)

    def test_schematic_of_the_array_in_build_and_views(self):
        root = str(kit_sim.ROOT)
        self.assertEqual(hierarchy.array_path(f"{root}/build/squaring_reciprocal/squaring_reciprocal.spice"),
                         f"{root}/build/loop_core/loop_core.spice")
        self.assertEqual(hierarchy.array_path(f"{root}/views/squaring_reciprocal.spice"),
                         f"{root}/views/loop_core.spice")


if __name__ == "__main__":
    unittest.main()
