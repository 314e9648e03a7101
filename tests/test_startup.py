import unittest

import numpy

from tests import context  # noqa: F401
import startup
from benchlib.wave import MeasurementError


class Lowest(unittest.TestCase):
    def test_picks_the_slowest_case_in_any_order(self):
        self.assertEqual(startup.lowest({"band0": 420e6, "band7": 700e6, "latched": 380e6}),
                         (380e6, "latched"))
        self.assertEqual(startup.lowest({"latched": 700e6, "band7": 380e6, "band0": 420e6}),
                         (380e6, "band7"))
        self.assertEqual(startup.lowest({"band7": 700e6, "latched": 420e6, "band0": 380e6}),
                         (380e6, "band0"))

    def test_dead_ring_wins(self):
        self.assertEqual(startup.lowest({"band0": 420e6, "band7": 0.0, "latched": 380e6}), (0.0, "band7"))

    def test_missing_case_raises(self):
        with self.assertRaises(MeasurementError):
            startup.lowest({"band0": 420e6, "band7": 700e6})
        with self.assertRaises(MeasurementError):
            startup.lowest({})

    def test_garbled_value_raises(self):
        with self.assertRaises(MeasurementError):
            startup.lowest({"band0": 420e6, "band7": numpy.nan, "latched": 380e6})
        with self.assertRaises(MeasurementError):
            startup.lowest({"band0": -1.0, "band7": 700e6, "latched": 380e6})


class Deck(unittest.TestCase):
    def test_kick_falls_after_the_power_up_interval(self):
        body, rise, fall, stop = startup.deck(1.8, 0, False, 0.99)
        self.assertEqual(rise, 0.0)
        self.assertAlmostEqual(fall, 1.5e-6, places=15)
        self.assertAlmostEqual(stop, 1.8e-6, places=15)
        self.assertIn(" uic", body)
        self.assertNotIn(".ic ", body)

    def test_latched_case_starts_from_the_pattern(self):
        body, rise, fall, stop = startup.deck(1.8, 0, True, 1.0)
        self.assertAlmostEqual(fall - rise, 1.5e-6, places=15)
        self.assertNotIn(" uic", body)
        line = next(line for line in body.splitlines() if line.startswith(".ic "))
        levels = dict(item.split("=") for item in line.split()[1:])
        # stage k of ring x equals stage k of ring y
        for x, y in (("p0", "p4"), ("p5", "p1"), ("p2", "p6"), ("p7", "p3")):
            self.assertEqual(levels[f"v({x})"], levels[f"v({y})"])
        self.assertNotEqual(levels["v(p0)"], levels["v(p5)"])


if __name__ == "__main__":
    unittest.main()
