import unittest
from unittest import mock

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
        self.assertAlmostEqual(stop, 2.5e-6, places=15)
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


class RunCase(unittest.TestCase):
    """run_case on written waveforms, with ngspice replaced by a known square wave."""

    env = mock.Mock(vdd=1.8)

    @staticmethod
    def square(end, frequency):
        t = numpy.arange(0.0, end, 1 / frequency / 40)
        t = numpy.append(t, float(f"{end:.12e}"))  # the end as ngspice writes it
        v = numpy.where((t * frequency) % 1 < 0.5, 0.0, 1.8)
        return {"time": t, "v(out0)": v, "v(vs)": t * 0, "v(vctrl)": t * 0}

    def test_end_rounded_below_the_sum_is_read(self):
        # 1.5 us + 300 ns is 1.8000000000000001e-06, written as 1.800000000000e-06
        stop = startup.POWER_UP + 300e-9
        self.assertLess(float(f"{stop:.12e}"), stop)
        with mock.patch.object(startup, "RUN", 300e-9), \
                mock.patch.object(startup.spice, "run", return_value=self.square(stop, 500e6)):
            frequency, before = startup.run_case(self.env, "band0")
        self.assertAlmostEqual(frequency / 500e6, 1.0, places=3)
        self.assertIsNone(before)

    def test_a_run_that_stops_early_fails(self):
        stop = startup.POWER_UP + startup.RUN / 2
        with mock.patch.object(startup.spice, "run", return_value=self.square(stop, 500e6)):
            with self.assertRaises(MeasurementError):
                startup.run_case(self.env, "band0")


if __name__ == "__main__":
    unittest.main()
