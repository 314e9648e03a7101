import unittest

import numpy

from tests import context  # noqa: F401
import bands
from benchlib.wave import MeasurementError


def square(frequency, stop, step=5e-12, high=1.8, duty=0.5, delay=0.0):
    """Smooth clock with edges of about 1/20 period and the given duty cycle."""
    t = numpy.arange(0, stop, step)
    offset = numpy.cos(numpy.pi * duty)
    shape = numpy.tanh(6 * (numpy.sin(2 * numpy.pi * frequency * (t - delay)) - offset))
    return t, high / 2 * (1 + shape)


class RingFrequency(unittest.TestCase):
    def test_known_frequency(self):
        t, v = square(600e6, 40e-9)
        self.assertAlmostEqual(bands.ring_frequency(t, v, 0.9, 10e-9, 40e-9) / 600e6, 1, delta=1e-4)

    def test_duty_does_not_matter(self):
        t, v = square(450e6, 40e-9, duty=0.3)
        self.assertAlmostEqual(bands.ring_frequency(t, v, 0.9, 10e-9, 40e-9) / 450e6, 1, delta=1e-4)

    def test_only_the_window_counts(self):
        slow_t, slow_v = square(300e6, 20e-9)
        fast_t, fast_v = square(900e6, 20e-9, delay=20e-9)
        t = numpy.concatenate([slow_t, fast_t + 20e-9])
        v = numpy.concatenate([slow_v, fast_v])
        self.assertAlmostEqual(bands.ring_frequency(t, v, 0.9, 21e-9, 40e-9) / 900e6, 1, delta=1e-3)

    def test_stalled_ring_reads_zero(self):
        t = numpy.linspace(0, 40e-9, 1000)
        self.assertEqual(bands.ring_frequency(t, numpy.full_like(t, 1.5), 0.9, 10e-9, 40e-9), 0.0)

    def test_too_few_edges_read_zero(self):
        t, v = square(100e6, 40e-9)
        self.assertEqual(bands.ring_frequency(t, v, 0.9, 10e-9, 40e-9), 0.0)

    def test_window_outside_the_run_raises(self):
        t, v = square(600e6, 40e-9)
        with self.assertRaises(MeasurementError):
            bands.ring_frequency(t, v, 0.9, 10e-9, 50e-9)

    def test_garbled_input_raises(self):
        t, v = square(600e6, 40e-9)
        v[100] = numpy.nan
        with self.assertRaises(MeasurementError):
            bands.ring_frequency(t, v, 0.9, 10e-9, 40e-9)
        with self.assertRaises(MeasurementError):
            bands.ring_frequency(t, v[:-1], 0.9, 10e-9, 40e-9)


class NormalisedGain(unittest.TestCase):
    def test_known_gain(self):
        # f = 1.5 GHz/V * (v - 0.6): Kn at 0.99 V is 1 / 0.39 V
        f = lambda v: 1.5e9 * (v - 0.6)
        gain = bands.normalised_gain(0.96, f(0.96), 1.02, f(1.02), f(0.99))
        self.assertAlmostEqual(gain, 1 / 0.39, places=9)

    def test_falling_frequency_gives_negative_gain(self):
        self.assertAlmostEqual(bands.normalised_gain(0.96, 600e6, 1.02, 540e6, 570e6),
                               -60e6 / 0.06 / 570e6, places=9)

    def test_points_in_wrong_order_raise(self):
        with self.assertRaises(MeasurementError):
            bands.normalised_gain(1.02, 600e6, 0.96, 540e6, 570e6)

    def test_stalled_point_raises(self):
        with self.assertRaises(MeasurementError):
            bands.normalised_gain(0.96, 0.0, 1.02, 600e6, 570e6)
        with self.assertRaises(MeasurementError):
            bands.normalised_gain(0.96, numpy.nan, 1.02, 600e6, 570e6)


class Overlap(unittest.TestCase):
    def test_known_share_of_the_narrower_band(self):
        # shared 400 to 500 MHz over the narrower span of 200 MHz
        self.assertAlmostEqual(bands.overlap_pct((300e6, 500e6), (400e6, 800e6)), 50.0, places=9)
        self.assertAlmostEqual(bands.overlap_pct((400e6, 800e6), (300e6, 500e6)), 50.0, places=9)

    def test_gap_is_negative(self):
        self.assertAlmostEqual(bands.overlap_pct((300e6, 400e6), (450e6, 650e6)), -50.0, places=9)

    def test_stalled_bottom_is_allowed(self):
        self.assertAlmostEqual(bands.overlap_pct((0.0, 500e6), (0.0, 800e6)), 100.0, places=9)

    def test_bad_band_raises(self):
        with self.assertRaises(MeasurementError):
            bands.overlap_pct((500e6, 300e6), (400e6, 800e6))
        with self.assertRaises(MeasurementError):
            bands.overlap_pct((300e6,), (400e6, 800e6))
        with self.assertRaises(MeasurementError):
            bands.overlap_pct((300e6, numpy.nan), (400e6, 800e6))

    def test_smallest_pair_is_picked_in_either_order(self):
        bands_up = [(100e6, 500e6), (200e6, 600e6), (550e6, 900e6)]
        share, index = bands.smallest_overlap(bands_up)
        self.assertEqual(index, 1)
        self.assertAlmostEqual(share, 100 * 50e6 / 350e6, places=9)
        bands_down = [(100e6, 450e6), (420e6, 900e6), (500e6, 1000e6)]
        share, index = bands.smallest_overlap(bands_down)
        self.assertEqual(index, 0)
        self.assertAlmostEqual(share, 100 * 30e6 / 350e6, places=9)

    def test_one_band_raises(self):
        with self.assertRaises(MeasurementError):
            bands.smallest_overlap([(100e6, 500e6)])


class Coverage(unittest.TestCase):
    def test_extremes_from_any_band(self):
        self.assertEqual(bands.coverage([(300e6, 700e6), (250e6, 900e6), (400e6, 800e6)]), (250e6, 900e6))
        self.assertEqual(bands.coverage([(400e6, 800e6), (250e6, 900e6), (300e6, 700e6)]), (250e6, 900e6))

    def test_garbled_bands_raise(self):
        with self.assertRaises(MeasurementError):
            bands.coverage([])
        with self.assertRaises(MeasurementError):
            bands.coverage([(300e6, 700e6, 1.0)])
        with self.assertRaises(MeasurementError):
            bands.coverage([(300e6, numpy.inf)])


if __name__ == "__main__":
    unittest.main()
