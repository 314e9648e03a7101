import math
import unittest

import numpy

from tests import context  # noqa: F401
import divider
from benchlib import wave

PERIOD = 1e-9


def fb_edges(counts, start=3.2e-9, period=PERIOD):
    """fb rising edges whose successive gaps hold the given numbers of clock cycles."""
    return start + period * numpy.concatenate(([0], numpy.cumsum(counts)))


class Settings(unittest.TestCase):
    def test_each_setting_gives_its_modulus(self):
        for n, (m4, a0, a1) in divider.SETTINGS.items():
            self.assertEqual(4 * (3 + m4) + a0 + 2 * a1, n)

    def test_order_covers_every_setting(self):
        self.assertEqual(sorted(divider.ORDER), sorted(divider.SETTINGS))


class CycleCounts(unittest.TestCase):
    def test_whole_periods(self):
        counts = divider.cycle_counts(fb_edges([13, 13, 13]), PERIOD)
        numpy.testing.assert_allclose(counts, [13, 13, 13])

    def test_period_scales_the_count(self):
        counts = divider.cycle_counts(fb_edges([16, 16]), 2 * PERIOD)
        numpy.testing.assert_allclose(counts, [8, 8])

    def test_garbled_input_raises(self):
        with self.assertRaises(wave.MeasurementError):
            divider.cycle_counts([1e-9, float("nan"), 3e-9], PERIOD)
        with self.assertRaises(wave.MeasurementError):
            divider.cycle_counts([3e-9, 2e-9], PERIOD)
        for period in (0.0, -PERIOD, float("nan"), float("inf")):
            with self.assertRaises(wave.MeasurementError):
                divider.cycle_counts(fb_edges([12, 12]), period)


class Divides(unittest.TestCase):
    def test_every_setting_passes_at_its_own_count(self):
        for n in divider.SETTINGS:
            self.assertTrue(divider.divides(fb_edges([n] * 6), PERIOD, n))

    def test_neighbouring_count_fails(self):
        self.assertFalse(divider.divides(fb_edges([13] * 6), PERIOD, 12))
        self.assertFalse(divider.divides(fb_edges([13] * 6), PERIOD, 14))

    def test_first_period_is_left_to_settle(self):
        self.assertTrue(divider.divides(fb_edges([7, 15, 15, 15, 15]), PERIOD, 15))

    def test_edges_before_start_are_ignored(self):
        edges = fb_edges([5, 9, 14, 14, 14, 14, 14])
        self.assertTrue(divider.divides(edges, PERIOD, 14, start=edges[2]))
        self.assertFalse(divider.divides(edges, PERIOD, 14, start=edges[0]))

    def test_one_slip_after_settling_fails(self):
        self.assertFalse(divider.divides(fb_edges([15, 15, 15, 16, 15]), PERIOD, 15))
        self.assertFalse(divider.divides(fb_edges([15, 15, 15, 15, 14]), PERIOD, 15))

    def test_too_few_periods_fail(self):
        self.assertFalse(divider.divides(fb_edges([16, 16, 16]), PERIOD, 16))
        self.assertFalse(divider.divides([], PERIOD, 16))

    def test_twice_the_clock_fails(self):
        self.assertFalse(divider.divides(fb_edges([12] * 6), PERIOD / 2, 12))

    def test_tolerance(self):
        self.assertTrue(divider.divides(fb_edges([14.1, 13.9, 14.1, 13.9, 14.1]), PERIOD, 14))
        self.assertFalse(divider.divides(fb_edges([14, 14, 14.3, 13.7, 14]), PERIOD, 14))

    def test_unknown_setting_raises(self):
        with self.assertRaises(wave.MeasurementError):
            divider.divides(fb_edges([17] * 6), PERIOD, 17)


class Search(unittest.TestCase):
    def test_threshold_is_bracketed(self):
        limit = 2.0e9
        calls = []

        def passes(frequency):
            calls.append(frequency)
            return frequency <= limit

        found = divider.search(passes, 640e6, 3e9, steps=7)
        resolution = (3e9 / 640e6) ** (1 / 2 ** 7)
        self.assertLessEqual(found, limit)
        self.assertGreater(found * resolution, limit)
        self.assertEqual(len(calls), 7)
        self.assertIn(found, calls)

    def test_everything_fails(self):
        self.assertEqual(divider.search(lambda f: False, 640e6, 3e9, steps=5), 640e6)

    def test_everything_passes(self):
        found = divider.search(lambda f: True, 640e6, 3e9, steps=7)
        self.assertLess(found, 3e9)
        self.assertGreater(found, 3e9 / (3e9 / 640e6) ** (1 / 2 ** 7) * 0.999)

    def test_empty_range_raises(self):
        for low, high in ((3e9, 640e6), (0.0, 1e9), (1e9, 1e9)):
            with self.assertRaises(wave.MeasurementError):
                divider.search(lambda f: True, low, high)


class AllPass(unittest.TestCase):
    """A fake run table, so that a run not in it would need a simulator and fail."""

    def table(self, failing, frequency=1e9):
        runs = divider.Divider(env=None, levels=(0.0, 1.7))
        for n in divider.SETTINGS:
            runs.results[(n, round(frequency))] = (n not in failing, None)
        return runs

    def test_passes_when_every_setting_passes(self):
        self.assertTrue(self.table(failing=()).all_pass(1e9))

    def test_any_failing_setting_fails_whichever_comes_first(self):
        first, last = divider.ORDER[0], divider.ORDER[-1]
        self.assertFalse(self.table(failing=(first,)).all_pass(1e9))
        self.assertFalse(self.table(failing=(last,)).all_pass(1e9))

    def test_stops_at_the_first_failure(self):
        runs = divider.Divider(env=None, levels=(0.0, 1.7))
        runs.results[(divider.ORDER[0], round(1e9))] = (False, None)
        self.assertFalse(runs.all_pass(1e9))


class RingFrequency(unittest.TestCase):
    def setUp(self):
        self.t = numpy.linspace(0, 40e-9, 40001)

    def test_steady_clock(self):
        v = 0.9 + 0.9 * numpy.sin(2 * math.pi * 900e6 * self.t)
        found = divider.settled_frequency(self.t, v, 0.9, 20e-9, 40e-9)
        self.assertAlmostEqual(found / 900e6, 1, places=4)

    def test_drifting_clock_raises(self):
        phase = 2 * math.pi * (800e6 * self.t + 0.5 * 5e15 * self.t ** 2)
        v = 0.9 + 0.9 * numpy.sin(phase)
        with self.assertRaises(wave.MeasurementError):
            divider.settled_frequency(self.t, v, 0.9, 20e-9, 40e-9)

    def test_stopped_ring_raises(self):
        with self.assertRaises(wave.MeasurementError):
            divider.settled_frequency(self.t, numpy.full_like(self.t, 0.7), 0.9, 20e-9, 40e-9)


class Swing(unittest.TestCase):
    def setUp(self):
        self.t = numpy.linspace(0, 10e-9, 10001)

    def test_levels_after_start(self):
        v = 0.85 + 0.8 * numpy.sin(2 * math.pi * 1e9 * self.t)
        v[self.t < 2e-9] = 1.8
        low, high = divider.swing(self.t, v, 2e-9)
        self.assertAlmostEqual(low, 0.05, places=4)
        self.assertAlmostEqual(high, 1.65, places=4)

    def test_flat_phase_raises(self):
        with self.assertRaises(wave.MeasurementError):
            divider.swing(self.t, 0.8 + 0.05 * numpy.sin(2 * math.pi * 1e9 * self.t), 2e-9)

    def test_garbled_input_raises(self):
        v = numpy.sin(2 * math.pi * 1e9 * self.t)
        v[100] = float("nan")
        with self.assertRaises(wave.MeasurementError):
            divider.swing(self.t, v, 0.0)
        with self.assertRaises(wave.MeasurementError):
            divider.swing(self.t, v[:-1], 0.0)
        with self.assertRaises(wave.MeasurementError):
            divider.swing(self.t, numpy.sin(self.t), 20e-9)


class Power(unittest.TestCase):
    def test_mean_current_times_supply(self):
        t = numpy.linspace(0, 10e-9, 1001)
        current = 50e-6 + 20e-6 * numpy.sin(2 * math.pi * 1e9 * t)
        self.assertAlmostEqual(divider.mean_power(t, current, 1.8, 1e-9, 9e-9) / 90e-6, 1, places=6)

    def test_reversed_meter_raises(self):
        t = numpy.linspace(0, 10e-9, 1001)
        with self.assertRaises(wave.MeasurementError):
            divider.mean_power(t, numpy.full_like(t, -50e-6), 1.8, 1e-9, 9e-9)


class Decks(unittest.TestCase):
    class Corner:
        vdd = 1.8

    def test_source_follows_the_ring(self):
        body, stop = divider.divider_deck(self.Corner, 16, 1e9, 0.02, 1.68)
        source = next(line for line in body.splitlines() if line.startswith("vsrc"))
        values = [float(x) for x in source[source.index("(") + 1:source.index(")")].split()]
        low, high, delay, rise, fall, width, period = values
        self.assertEqual((low, high), (0.02, 1.68))
        self.assertAlmostEqual(period, 1e-9)
        self.assertAlmostEqual(rise, divider.EDGE_SHARE * 1e-9)
        self.assertAlmostEqual(fall, rise)
        self.assertAlmostEqual(rise + width, 0.5e-9)
        self.assertAlmostEqual(delay, -rise / 2)
        self.assertGreaterEqual(stop, divider.CLOCK_SETTLE + (divider.SKIP + divider.COUNT + 1) * 16e-9)

    def test_setting_levels(self):
        lines = divider.setting(13).splitlines()
        self.assertEqual(lines, ["rm4 m4 0 1k", "ra0 a0 vdd 1k", "ra1 a1 0 1k"])
        lines = divider.setting(16).splitlines()
        self.assertEqual(lines, ["rm4 m4 vdd 1k", "ra0 a0 0 1k", "ra1 a1 0 1k"])


if __name__ == "__main__":
    unittest.main()
