import os
import tempfile
import unittest

import measure
import step_deck


class Walk(unittest.TestCase):
    def test_points_by_hand(self):
        points, moves = step_deck.walk()
        self.assertEqual(len(points), 13)
        self.assertEqual(points[:4], [(10, 10), (2, 2), (2.2, 2), (2, 2)])
        self.assertEqual(points[7:10], [(20, 20), (18, 20), (20, 20)])
        self.assertEqual(moves[:3], [step_deck.RAMP, step_deck.EDGE, step_deck.EDGE])

    def test_each_step_goes_both_ways(self):
        points, moves = step_deck.walk()
        steps = [(points[k - 1][0], points[k][0]) for k, move in enumerate(moves, start=1) if move == step_deck.EDGE]
        self.assertEqual(len(steps), 8)
        self.assertEqual(sum(after > before for before, after in steps), 4)

    def test_times_by_hand(self):
        _, moves = step_deck.walk()
        corners = step_deck.times(moves)
        self.assertEqual(corners[:4], [(0, 0), (10_000, 1), (15_000, 1), (15_010, 2)])
        self.assertEqual(corners[-1], (100_080, 12))

    def test_measure_tells_ramps_from_steps(self):
        self.assertLess(step_deck.EDGE * 1e-9, measure.STEP_EDGE)
        self.assertGreaterEqual(step_deck.RAMP * 1e-9, measure.STEP_EDGE)


class Check(unittest.TestCase):
    def setUp(self):
        self.folder = tempfile.TemporaryDirectory()

    def tearDown(self):
        self.folder.cleanup()

    def copy(self, text):
        path = os.path.join(self.folder.name, "step.sp")
        with open(path, "w") as f:
            f.write(text)
        return path

    def test_committed_deck_is_written_by_the_script(self):
        self.assertEqual(step_deck.check(), "")

    def test_edited_deck_fails_at_its_line(self):
        text = step_deck.deck().replace("5,18u", "5,18.5u")
        problem = step_deck.check(self.copy(text))
        self.assertIn("step.sp:12 differs", problem)

    def test_missing_short_and_garbled_decks_fail(self):
        self.assertIn("No such file", step_deck.check(os.path.join(self.folder.name, "absent.sp")))
        self.assertIn("in length", step_deck.check(self.copy("\n".join(step_deck.deck().splitlines()[:-3]))))
        self.assertNotEqual(step_deck.check(self.copy("\x00garbled\n")), "")


if __name__ == "__main__":
    unittest.main()
