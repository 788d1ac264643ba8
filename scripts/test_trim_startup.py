import os
import re
import sys
import tempfile
import unittest
from pathlib import Path

sys.path.insert(0, os.path.dirname(__file__))
import kit_sim  # noqa: E402
from kit_sim import measure  # noqa: E402

NETLIST = kit_sim.NETLIST
DECK = kit_sim.BENCHES / "startup.sp"
LIMIT_US = measure.startup_limit(str(kit_sim.LIMITS))
TABLES = ["startup_op.dat", "startup_tran.dat", "startup_low_op.dat", "startup_low_tran.dat", "startup_off_op.dat",
          "startup_off_tran.dat"]


def startup_figures(netlist_text, folder):
    """The startup bench at tt on the given cell, measured as signoff's post does."""
    folder = kit_sim.prepare(folder)
    cell = Path(folder) / "cell.spice"
    cell.write_text(netlist_text)
    title, *body = DECK.read_text().splitlines()
    body = [line.replace("benches/squaring_reciprocal/fixture.inc", str(kit_sim.FIXTURE)) for line in body]
    (Path(folder) / "run.sp").write_text("\n".join([title, kit_sim.header("tt"), ".include cell.spice", *body]) + "\n")
    kit_sim.ngspice(folder, "run.sp")
    tables = [measure.read_table(str(Path(folder) / name)) for name in TABLES]
    return measure.startup(*tables, measure.designed_trim_span(str(NETLIST)), LIMIT_US)


class StartupDeviceRemoved(unittest.TestCase):
    def test_core_without_start_up_device_prints_the_window(self):
        text = kit_sim.cell_netlist(NETLIST)
        # deliberate test bug: the trim core's start-up device is left out of this copy
        removed = re.sub(r"^XMTST .*\n", "", text, flags=re.MULTILINE)
        self.assertNotEqual(removed, text, "no XMTST in the netlist")
        with tempfile.TemporaryDirectory() as folder:
            clean = startup_figures(text, os.path.join(folder, "clean"))
            self.assertLess(clean["settle_us"], LIMIT_US)
            self.assertLess(clean["settle_off_us"], LIMIT_US)
            dead = startup_figures(removed, os.path.join(folder, "removed"))
        self.assertGreater(dead["settle_us"], LIMIT_US)
        self.assertAlmostEqual(dead["settle_us"], 30.0, places=3)

        # with the trim off the cell must start whatever the trim core does
        self.assertLess(dead["settle_off_us"], LIMIT_US)


if __name__ == "__main__":
    unittest.main()
