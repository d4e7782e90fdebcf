import os
import sys
import tempfile
import unittest

import numpy as np

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, ROOT)
from char import logic, spice  # noqa: E402


class Crossing(unittest.TestCase):
    time = np.linspace(0.0, 1.0, 11)

    def test_rising_and_falling(self):
        self.assertAlmostEqual(spice.crossing(self.time, self.time, 0.55, True), 0.55)
        self.assertAlmostEqual(spice.crossing(self.time, 1 - self.time, 0.55, False), 0.45)

    def test_wrong_sense_finds_nothing(self):
        self.assertIsNone(spice.crossing(self.time, self.time, 0.5, False))
        self.assertIsNone(spice.crossing(self.time, 1 - self.time, 0.5, True))

    def test_only_after_the_given_time(self):
        pulse = np.array([0, 1, 0, 0, 1, 1, 1, 0, 0, 0, 0], dtype=float)
        self.assertAlmostEqual(spice.crossing(self.time, pulse, 0.5, True), 0.05)
        self.assertAlmostEqual(spice.crossing(self.time, pulse, 0.5, True, after=0.2), 0.35)


class Charge(unittest.TestCase):
    def test_delivered_less_the_standing_current(self):
        time = np.array([0.0, 1e-9, 1e-9, 2e-9])
        # a source delivers 1 mA for 1 ns over a standing 1 uA
        amperes = np.array([-1e-3 - 1e-6, -1e-3 - 1e-6, -1e-6, -1e-6])
        self.assertAlmostEqual(spice.charge(time, amperes) / 1e-12, 1.0, places=6)


class StartUp(unittest.TestCase):
    def test_one_thread_and_the_kit_models_by_absolute_path(self):
        lines = spice.spiceinit().splitlines()
        self.assertEqual(lines[0], "set num_threads=1")
        models = [line.split()[1] for line in lines[1:]]
        self.assertEqual([os.path.basename(m) for m in models], [m + ".osdi" for m in spice.OSDI])
        self.assertTrue(all(os.path.isabs(m) for m in models))

    def test_a_missing_kit_fails(self):
        saved = os.environ.get("PDK_ROOT")
        os.environ["PDK_ROOT"] = "/opt/pdk/nokit"
        try:
            with self.assertRaises(spice.SpiceError):
                spice.spiceinit()
        finally:
            os.environ["PDK_ROOT"] = saved


class Corners(unittest.TestCase):
    def test_the_locked_corners(self):
        found = {c.name: c for c in spice.corners(os.path.join(ROOT, "signoff", "gentle.limits.toml"))}
        self.assertEqual((found["tt"].vdd, found["tt"].temp, found["tt"].res), (1.2, 25.0, "typ"))
        self.assertEqual((found["ss"].vdd, found["ss"].temp, found["ss"].cap), (1.08, 125.0, "wcs"))

    def test_a_corner_without_supply_fails(self):
        with tempfile.NamedTemporaryFile("w", suffix=".toml", delete=False) as f:
            f.write('[[corner]]\nname = "tt"\ntemp = 25\n')
        with self.assertRaises(KeyError):
            spice.corners(f.name)


class Expressions(unittest.TestCase):
    def test_functions_of_the_cells(self):
        self.assertEqual([logic.Expression("!A")({"A": a}) for a in (0, 1)], [1, 0])
        self.assertEqual([logic.Expression("A ^ B")({"A": a, "B": b}) for a, b in ((0, 0), (0, 1), (1, 0), (1, 1))],
                         [0, 1, 1, 0])

    def test_xor_binds_before_and(self):
        self.assertEqual(logic.Expression("A & B ^ C")({"A": 1, "B": 1, "C": 1}), 0)
        self.assertEqual(logic.Expression("(A & B) ^ C")({"A": 1, "B": 0, "C": 1}), 1)

    def test_garbled_expressions_fail(self):
        for text in ("A $ B", "(A & B", "A B )"):
            with self.assertRaises((ValueError, IndexError, KeyError)):
                logic.Expression(text)({"A": 1, "B": 1})


if __name__ == "__main__":
    unittest.main()
