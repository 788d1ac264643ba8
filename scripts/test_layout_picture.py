import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import layout_picture  # noqa: E402

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
GDS = os.path.join(ROOT, "build", "mirror_pair", "mirror_pair.gds")


class LayoutPicture(unittest.TestCase):
    def test_draws_a_png(self):
        with tempfile.TemporaryDirectory() as folder:
            png = os.path.join(folder, "pair.png")
            layout_picture.main([GDS, png, "--width", "200", "--height", "100"])
            with open(png, "rb") as f:
                self.assertEqual(f.read(8), b"\x89PNG\r\n\x1a\n")

    def test_missing_gds_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaisesRegex(SystemExit, "no .*absent.gds"):
                layout_picture.main([os.path.join(folder, "absent.gds"), os.path.join(folder, "x.png")])


if __name__ == "__main__":
    unittest.main()
