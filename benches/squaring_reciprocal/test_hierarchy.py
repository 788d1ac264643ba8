import unittest

import hierarchy
from hierarchy import NetlistError

TWO_LEVELS = """* two levels
.subckt inner C E S
XQA_1 C MID E S npn13G2 Nx=1
XR1 MID 0 S rppd w=0.5u l=3.4u
.ends
.subckt outer OUT VSS
XINNER OUT OUT VSS inner
XQB_1 OUT OUT 0 VSS npn13G2 Nx=1
.ends
"""


class Units(unittest.TestCase):
    def test_paths_and_nets_from_the_top(self):
        found = hierarchy.units(TWO_LEVELS, "outer")
        self.assertEqual([(u.path, u.name, u.nets) for u in found], [
            ("xinner.xqa_1", "XQA_1", ["OUT", "xinner.mid", "OUT", "VSS"]),
            ("xqb_1", "XQB_1", ["OUT", "OUT", "0", "VSS"]),
        ])

    def test_top_level_lines(self):
        text = "XQA_1 C B E 0 npn13G2 Nx=1\nXQB_1 C B E 0 pnpMPA a=1\n"
        self.assertEqual([u.path for u in hierarchy.units(text)], ["xqa_1"])

    def test_broken_hierarchies_fail(self):
        for text, top, reason in [
                (TWO_LEVELS, "other", "no subcircuit other"),
                (TWO_LEVELS.replace("XINNER OUT OUT VSS", "XINNER OUT VSS"), "outer", "XINNER has 2 nets for the 3"),
                (TWO_LEVELS.replace("XR1 MID 0 S rppd", "XLOOP C E S outer"), "outer", "instantiates outer inside"),
                (TWO_LEVELS.rsplit(".ends", 1)[0], "outer", "outer has no .ends"),
                (TWO_LEVELS + ".subckt inner A\n.ends\n", "outer", "inner is defined twice"),
                (".ends\n", None, ".ends outside a subcircuit")]:
            with self.subTest(reason), self.assertRaisesRegex(NetlistError, reason):
                hierarchy.units(text, top)


if __name__ == "__main__":
    unittest.main()
