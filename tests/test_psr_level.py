import unittest

import numpy

from tests import context  # noqa: F401
import psr
from benchlib.wave import MeasurementError


class Steady(unittest.TestCase):
    def test_mean_of_a_still_level(self):
        self.assertAlmostEqual(psr.steady([0.9312, 0.9315, 0.9318]), 0.9315, places=6)

    def test_level_that_moves_raises(self):
        with self.assertRaises(MeasurementError):
            psr.steady([0.93, 0.932])
        with self.assertRaises(MeasurementError):
            psr.steady([0.932, 0.93])
        self.assertAlmostEqual(psr.steady([0.93, 0.9319], drift=2e-3), 0.93095, places=6)

    def test_garbled_or_short_input_raises(self):
        for values in ([0.93], [], [0.93, numpy.nan], [[0.93, 0.93]]):
            with self.assertRaises(MeasurementError):
                psr.steady(values)


class Search(unittest.TestCase):
    def test_search_runs_at_the_level_given(self):
        from tests.test_psr import ModelRing
        ring = ModelRing(gain=2.4, f0=600e6, v0=0.99)
        band, points = ring.searched_band(640e6, 0.8)
        self.assertEqual(set(ring.runs), {0.8})
        self.assertEqual(points[0]["vctrl"], 0.8)
        self.assertEqual(band, 7)
        # at 1.1 V the model ring runs at 780 MHz in every band, so no bit is kept
        self.assertEqual(ModelRing(gain=2.4, f0=600e6, v0=0.99).searched_band(640e6, 1.1)[0], 0)

    def test_search_defaults_to_the_bias_level(self):
        from tests.test_psr import ModelRing
        ring = ModelRing(gain=2.4, f0=600e6, v0=0.99)
        ring.vmid = 1.1
        self.assertEqual(ring.searched_band(640e6)[0], 0)
        self.assertEqual(set(ring.runs), {1.1})


if __name__ == "__main__":
    unittest.main()
