import os
import re
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(__file__))
import kit_sim  # noqa: E402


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
        self.assertEqual(kit_sim.trim_sources(0), [f"VT{k} TRIM{k} 0 0" for k in range(6)])
        self.assertTrue(all(line.endswith("{vdd}") for line in kit_sim.trim_sources(63)))


if __name__ == "__main__":
    unittest.main()
