import unittest

import numpy

from tests import context  # noqa: F401
import bands
from benchlib.pumprange import ControlRange
from benchlib.wave import MeasurementError

# Power-law tuning curve f = k (v - v0)^a, so Kn = a / (v - v0)
V0, POWER, SCALE = 0.5, 1.25, 1.2e9
KN_LOW, KN_HIGH = 1.49, 3.19


def power_law(v, scale=SCALE, v0=V0):
    v = numpy.asarray(v, dtype=float)
    return numpy.where(v > v0, scale * numpy.clip(v - v0, 1e-9, None) ** POWER, 0.0)


def exact_edges(v0=V0):
    return v0 + POWER / KN_HIGH, v0 + POWER / KN_LOW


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


class Sweep(unittest.TestCase):
    def test_garbled_sweeps_raise(self):
        v = numpy.arange(0.7, 1.5, 0.1)
        f = power_law(v)
        cases = [(v[::-1], f), (numpy.r_[v[:3], v[2], v[4:]], f), (v[:2], f[:2]), (v, f[:-1]),
                 (v, numpy.r_[f[:3], numpy.nan, f[4:]]), (v, numpy.r_[f[:3], -1.0, f[4:]])]
        for vctrl, frequency in cases:
            with self.assertRaises(MeasurementError):
                bands.usable_span(vctrl, frequency, KN_LOW, KN_HIGH, 0.3, 1.55)

    def test_bad_limits_raise(self):
        v = numpy.arange(0.7, 1.5, 0.1)
        with self.assertRaises(MeasurementError):
            bands.usable_span(v, power_law(v), KN_HIGH, KN_LOW, 0.3, 1.55)
        with self.assertRaises(MeasurementError):
            bands.usable_span(v, power_law(v), KN_LOW, KN_HIGH, 1.55, 0.3)

    def test_running_stretches(self):
        self.assertEqual(bands.stretches([0, 0, 1, 2, 3, 0, 4, 5]), [(2, 4), (6, 7)])
        self.assertEqual(bands.stretches([0, 0, 0]), [])


class Gain(unittest.TestCase):
    def test_exponential_curve_has_constant_gain(self):
        v = numpy.arange(0.6, 1.4, 0.1)
        _, gains = bands.midpoint_gains(v, 1e8 * numpy.exp(2.2 * v))
        numpy.testing.assert_allclose(gains, 2.2, rtol=1e-9)

    def test_power_law_gain_between_points(self):
        v = numpy.arange(0.7, 1.5, 0.1)
        levels = numpy.linspace(0.85, 1.25, 9)
        _, gains = bands.tuning_curve(v, power_law(v), levels)
        numpy.testing.assert_allclose(gains, POWER / (levels - V0), rtol=1e-3)
        # the end intervals have no point beyond them, so they are read less well
        _, gains = bands.tuning_curve(v, power_law(v), [0.75, 1.35])
        numpy.testing.assert_allclose(gains, POWER / (numpy.array([0.75, 1.35]) - V0), rtol=1e-2)

    def test_values_follow_the_curve(self):
        v = numpy.arange(0.7, 1.5, 0.1)
        values, _ = bands.tuning_curve(v, power_law(v), [0.83, 1.17])
        numpy.testing.assert_allclose(numpy.exp(values), power_law([0.83, 1.17]), rtol=2e-3)

    def test_falling_curve_gives_negative_gain(self):
        v = numpy.arange(0.7, 1.5, 0.1)
        _, gains = bands.midpoint_gains(v, 1e9 * numpy.exp(-1.5 * v))
        numpy.testing.assert_allclose(gains, -1.5, rtol=1e-9)

    def test_limits_use_both_currents(self):
        low, high = bands.gain_limits(21e-6, 19e-6, 5000)
        self.assertAlmostEqual(low, 0.14 / (19e-6 * 5000), places=9)
        self.assertAlmostEqual(high, 0.30 / (21e-6 * 5000), places=9)
        self.assertEqual(bands.gain_limits(19e-6, 21e-6, 5000), (low, high))
        with self.assertRaises(MeasurementError):
            bands.gain_limits(0.0, 20e-6, 5000)
        with self.assertRaises(MeasurementError):
            bands.gain_limits(20e-6, numpy.nan, 5000)


class UsableSpan(unittest.TestCase):
    def test_window_edges_on_a_known_curve(self):
        low, high = exact_edges()
        for shift in numpy.linspace(0, 0.1, 6):
            v = numpy.arange(0.7 + shift, 1.55, 0.1)
            span = bands.usable_span(v, power_law(v), KN_LOW, KN_HIGH, 0.3, 1.55)
            self.assertAlmostEqual(span.low, low, delta=1e-3)
            self.assertAlmostEqual(span.high, high, delta=1e-3)
            self.assertAlmostEqual(span.f_low / power_law(low), 1, delta=4e-3)
            self.assertAlmostEqual(span.f_high / power_law(high), 1, delta=1e-3)
            self.assertFalse(span.open_low or span.open_high)

    def test_twice_the_gain_moves_both_edges(self):
        v = numpy.arange(0.7, 2.6, 0.1)
        span = bands.usable_span(v, power_law(v) ** 2, KN_LOW, KN_HIGH, 0.3, 2.6)
        self.assertAlmostEqual(span.low, V0 + 2 * POWER / KN_HIGH, delta=2e-3)
        self.assertAlmostEqual(span.high, V0 + 2 * POWER / KN_LOW, delta=2e-3)

    def test_stalled_band_has_no_span(self):
        v = numpy.arange(0.7, 1.55, 0.1)
        self.assertIsNone(bands.usable_span(v, numpy.zeros_like(v), KN_LOW, KN_HIGH, 0.3, 1.55))

    def test_band_outside_the_window_has_no_span(self):
        v = numpy.arange(0.7, 1.55, 0.1)
        self.assertIsNone(bands.usable_span(v, 1e8 * numpy.exp(5 * v), KN_LOW, KN_HIGH, 0.3, 1.55))
        self.assertIsNone(bands.usable_span(v, 1e8 * numpy.exp(1 * v), KN_LOW, KN_HIGH, 0.3, 1.55))

    def test_control_range_ends_the_span(self):
        v = numpy.r_[numpy.arange(0.7, 1.15, 0.1), 1.15]
        span = bands.usable_span(v, power_law(v), KN_LOW, KN_HIGH, 0.3, 1.15)
        self.assertAlmostEqual(span.high, 1.15, places=9)
        self.assertAlmostEqual(span.f_high / power_law(1.15), 1, delta=1e-3)
        self.assertFalse(span.open_high)

    def test_stall_is_never_the_end(self):
        # the ring stalls below 0.95 V while Kn there is still inside the window
        v = numpy.arange(0.65, 1.55, 0.1)
        f = numpy.where(v > 0.9, power_law(v), 0.0)
        span = bands.usable_span(v, f, KN_LOW, KN_HIGH, 0.3, 1.55)
        self.assertGreater(span.low, 0.9)
        self.assertTrue(span.open_low)
        self.assertGreater(span.f_low, 0)

    def test_widest_stretch_is_taken(self):
        v = numpy.arange(0.7, 1.55, 0.05)
        f = power_law(v)
        f[v > 1.345] = 0.0
        f[(v > 0.94) & (v < 0.96)] = 0.0
        span = bands.usable_span(v, f, KN_LOW, KN_HIGH, 0.3, 1.55)
        self.assertGreater(span.low, 0.95)
        self.assertTrue(span.open_high)


class Overlap(unittest.TestCase):
    def test_known_share_of_the_narrower_band(self):
        self.assertAlmostEqual(bands.overlap_pct((300e6, 500e6), (400e6, 800e6)), 50.0, places=9)
        self.assertAlmostEqual(bands.overlap_pct((400e6, 800e6), (300e6, 500e6)), 50.0, places=9)

    def test_gap_is_negative(self):
        self.assertAlmostEqual(bands.overlap_pct((300e6, 400e6), (450e6, 650e6)), -50.0, places=9)

    def test_stalled_end_raises(self):
        with self.assertRaises(MeasurementError):
            bands.overlap_pct((0.0, 500e6), (400e6, 800e6))

    def test_bad_band_raises(self):
        with self.assertRaises(MeasurementError):
            bands.overlap_pct((500e6, 300e6), (400e6, 800e6))
        with self.assertRaises(MeasurementError):
            bands.overlap_pct((300e6,), (400e6, 800e6))
        with self.assertRaises(MeasurementError):
            bands.overlap_pct((300e6, numpy.nan), (400e6, 800e6))

    def test_smallest_pair_is_picked_in_either_order(self):
        share, index = bands.smallest_overlap([(100e6, 500e6), (200e6, 600e6), (550e6, 900e6)])
        self.assertEqual(index, 1)
        self.assertAlmostEqual(share, 100 * 50e6 / 350e6, places=9)
        share, index = bands.smallest_overlap([(100e6, 450e6), (420e6, 900e6), (500e6, 1000e6)])
        self.assertEqual(index, 0)
        self.assertAlmostEqual(share, 100 * 30e6 / 350e6, places=9)

    def test_gap_between_bands_is_the_smallest(self):
        share, index = bands.smallest_overlap([(300e6, 500e6), (450e6, 700e6), (750e6, 900e6)])
        self.assertEqual(index, 1)
        self.assertAlmostEqual(share, -100 * 50e6 / 150e6, places=9)

    def test_one_band_raises(self):
        with self.assertRaises(MeasurementError):
            bands.smallest_overlap([(100e6, 500e6)])


class Coverage(unittest.TestCase):
    def test_extremes_from_any_band(self):
        self.assertEqual(bands.coverage([(300e6, 700e6), (250e6, 900e6), (400e6, 800e6)]), (250e6, 900e6))
        self.assertEqual(bands.coverage([(400e6, 800e6), (250e6, 900e6), (300e6, 700e6)]), (250e6, 900e6))

    def test_unequal_bands_in_both_orders(self):
        # the highest frequency sits in a lower band than the lowest frequency
        spans = [(350e6, 1300e6), (330e6, 1000e6), (500e6, 1100e6)]
        self.assertEqual(bands.coverage(spans), (330e6, 1300e6))
        self.assertEqual(bands.coverage(spans[::-1]), (330e6, 1300e6))

    def test_garbled_bands_raise(self):
        with self.assertRaises(MeasurementError):
            bands.coverage([])
        with self.assertRaises(MeasurementError):
            bands.coverage([(300e6, 700e6, 1.0)])
        with self.assertRaises(MeasurementError):
            bands.coverage([(300e6, numpy.inf)])


class NextLevels(unittest.TestCase):
    control = ControlRange(0.3, 1.55, 20e-6, 20e-6, 0.99)

    def test_window_inside_needs_both_sides(self):
        v = [0.99, 1.09, 1.19]
        self.assertEqual(bands.next_levels(v, power_law(v), KN_LOW, KN_HIGH, self.control), [0.89, 1.29])

    def test_bracketed_window_needs_nothing(self):
        v = numpy.round(numpy.arange(0.79, 1.40, 0.1), 6)
        self.assertEqual(bands.next_levels(v, power_law(v), KN_LOW, KN_HIGH, self.control), [])

    def test_stalled_neighbour_is_split(self):
        v = [0.79, 0.89, 0.99, 1.09, 1.19, 1.29, 1.39]
        f = numpy.where(numpy.array(v) > 0.8, power_law(v), 0.0)
        self.assertEqual(bands.next_levels(v, f, 2.0, KN_HIGH * 1.5, self.control), [0.84])

    def test_range_end_stops_the_sweep(self):
        v = [1.35, 1.45, 1.55]
        self.assertEqual(bands.next_levels(v, 1e8 * numpy.exp(2 * numpy.array(v)), KN_LOW, KN_HIGH,
                                           self.control), [1.25])
        v = [0.3, 0.4, 0.5]
        self.assertEqual(bands.next_levels(v, 1e8 * numpy.exp(2 * numpy.array(v)), KN_LOW, KN_HIGH,
                                           self.control), [0.6])

    def test_dead_band_climbs(self):
        self.assertEqual(bands.next_levels([0.89, 0.99, 1.09], [0.0] * 3, KN_LOW, KN_HIGH, self.control),
                         [1.19])


class Stall(unittest.TestCase):
    def test_bracket_below_the_lowest_running_point(self):
        self.assertEqual(bands.stall_bracket([0.45, 0.5, 0.55, 0.8], [0, 0, 1, 1]), (0.5, 0.55))
        self.assertEqual(bands.stall_bracket([0.55, 0.8], [1, 1]), (None, 0.55))
        self.assertEqual(bands.stall_bracket([0.5, 0.8], [0, 0]), (None, None))

    def test_stall_above_a_running_point_is_ignored(self):
        self.assertEqual(bands.stall_bracket([0.5, 0.6, 0.9, 1.5], [0, 1, 1, 0]), (0.5, 0.6))

    def test_probes_walk_then_halve(self):
        self.assertEqual(bands.next_probe([0.8, 0.9], [1, 1], 0.5), 0.5)
        self.assertEqual(bands.next_probe([0.5, 0.8, 0.9], [0, 1, 1], 0.5), 0.525)
        self.assertEqual(bands.next_probe([0.5, 0.8, 0.9], [1, 1, 1], 0.5), 0.475)
        self.assertEqual(bands.next_probe([0.5, 0.55, 0.8], [0, 1, 1], 0.5), 0.525)
        self.assertIsNone(bands.next_probe([0.5, 0.525, 0.8], [0, 1, 1], 0.5))

    def test_long_walk_down_doubles_then_halves(self):
        self.assertEqual(bands.next_probe([0.45, 0.475, 0.5, 0.8], [1, 1, 1, 1], 0.5), 0.4)
        self.assertEqual(bands.next_probe([0.4, 0.45, 0.475, 0.5, 0.8], [1, 1, 1, 1, 1], 0.5), 0.3)
        self.assertEqual(bands.next_probe([0.3, 0.4, 0.45, 0.5, 0.8], [0, 1, 1, 1, 1], 0.5), 0.35)
        self.assertEqual(bands.next_probe([0.1, 0.3, 0.4, 0.5, 0.8], [0, 1, 1, 1, 1], 0.5), 0.2)

    def test_first_probe_from_the_curve(self):
        v = numpy.arange(0.8, 1.4, 0.1)
        expected = V0 + (20e6 / SCALE) ** (1 / POWER)
        self.assertAlmostEqual(bands.stall_start(v, power_law(v), 20e6), expected, delta=0.005)
        self.assertAlmostEqual(bands.stall_start(v, power_law(v), 200e6), V0 + (200e6 / SCALE) ** (1 / POWER),
                               delta=0.005)


if __name__ == "__main__":
    unittest.main()
