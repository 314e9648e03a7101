import math
import unittest

import numpy

from tests import context  # noqa: F401
import bands
from benchlib.wave import MeasurementError

# Eight bands 9 % apart on f = k (v - 0.5)^1.25, so Kn = 1.25 / (v - 0.5)
V0, POWER, SCALE, STEP = 0.5, 1.25, 900e6, 1.09
LEVELS = numpy.round(numpy.arange(0.6, 1.51, 0.1), 6)


def band_frequency(band, v):
    v = numpy.asarray(v, dtype=float)
    return SCALE * STEP ** band * numpy.clip(v - V0, 0, None) ** POWER


def exact_lock(band, target):
    return V0 + (target / (SCALE * STEP ** band)) ** (1 / POWER)


def sweeps():
    return {band: (LEVELS, band_frequency(band, LEVELS)) for band in range(8)}


class LockLevel(unittest.TestCase):
    def test_known_level(self):
        for band, target in ((0, 480e6), (3, 560e6), (7, 640e6), (7, 450e6)):
            level = bands.lock_level(*sweeps()[band], target)
            self.assertAlmostEqual(level, exact_lock(band, target), delta=1e-3)

    def test_target_off_the_sweep_gives_none(self):
        self.assertIsNone(bands.lock_level(*sweeps()[0], 5e9))
        self.assertIsNone(bands.lock_level(*sweeps()[7], 50e6))

    def test_stalled_points_are_left_out(self):
        frequency = band_frequency(2, LEVELS)
        frequency[:2] = 0
        level = bands.lock_level(LEVELS, frequency, 560e6)
        self.assertAlmostEqual(level, exact_lock(2, 560e6), delta=1e-3)

    def test_garbled_input_raises(self):
        frequency = band_frequency(2, LEVELS)
        frequency[3] = numpy.nan
        with self.assertRaises(MeasurementError):
            bands.lock_level(LEVELS, frequency, 560e6)
        with self.assertRaises(MeasurementError):
            bands.lock_level(LEVELS[:-1], band_frequency(2, LEVELS), 560e6)
        with self.assertRaises(MeasurementError):
            bands.lock_level(*sweeps()[2], 0.0)


class SpanMargin(unittest.TestCase):
    def test_inside_takes_the_nearer_end(self):
        self.assertAlmostEqual(bands.span_margin(1.00, 0.90, 1.30), 0.10)
        self.assertAlmostEqual(bands.span_margin(1.25, 0.90, 1.30), 0.05)

    def test_outside_is_negative(self):
        self.assertAlmostEqual(bands.span_margin(0.85, 0.90, 1.30), -0.05)
        self.assertAlmostEqual(bands.span_margin(1.32, 0.90, 1.30), -0.02)

    def test_missing_or_empty_span_raises(self):
        for lock, low, high in ((1.0, None, 1.3), (math.nan, 0.9, 1.3), (1.0, 1.3, 0.9)):
            with self.assertRaises((MeasurementError, TypeError)):
                bands.span_margin(lock, low, high)


class SearchMargins(unittest.TestCase):
    def setUp(self):
        self.curves = sweeps()
        self.spans = {band: (0.80, 1.30) for band in range(8)}

    def at(self, vmid):
        return [float(band_frequency(band, vmid)) for band in range(8)]

    def test_known_case(self):
        # At 0.85 V the bands run at 242 to 443 MHz, so every N ends in band 7 and locks
        # above vmid, N = 12 at 0.8733 V, 73 mV above the span's low end.
        rows = bands.search_margins(self.at(0.85), self.curves, self.spans)
        self.assertEqual(sorted(rows), [12, 13, 14, 15, 16])
        for n, (band, lock, margin) in rows.items():
            self.assertEqual(band, 7)
            self.assertAlmostEqual(lock, exact_lock(7, n * 40e6), delta=1e-3)
            self.assertAlmostEqual(margin, min(lock - 0.80, 1.30 - lock), delta=1e-9)
        margin, n = bands.smallest_margin(rows)
        self.assertEqual(n, 12)
        self.assertAlmostEqual(margin, 0.0733, delta=1e-3)

    def test_search_picks_the_slower_neighbour(self):
        # At 1.0 V bands 2 and 3 run at 450 and 490 MHz, so N = 12 ends in band 2.
        rows = bands.search_margins(self.at(1.0), self.curves, self.spans)
        band, lock, _ = rows[12]
        self.assertEqual(band, 2)
        self.assertAlmostEqual(lock, exact_lock(2, 480e6), delta=1e-3)
        self.assertGreater(lock, 1.0)

    def test_worst_in_either_order(self):
        high = {12: (3, 1.10, 0.08), 13: (4, 1.00, -0.02), 14: (5, 1.05, 0.05)}
        low = {12: (3, 1.10, -0.02), 13: (4, 1.00, 0.08), 14: (5, 1.05, 0.05)}
        self.assertEqual(bands.smallest_margin(high), (-0.02, 13))
        self.assertEqual(bands.smallest_margin(low), (-0.02, 12))

    def test_worst_band_of_an_undecided_count(self):
        # At 1.0 V band 5 runs 3 % under 600 MHz, so the count may keep or drop its bit and
        # N = 15 can end in band 4 or 5. Band 4's lock lies 5 mV under its span's top.
        lock = exact_lock(4, 600e6)
        spans = dict(self.spans)
        spans[4] = (0.80, lock + 0.005)
        rows = bands.search_margins(self.at(1.0), self.curves, spans)
        self.assertEqual(rows[15][0], 5)
        self.assertAlmostEqual(rows[15][1], lock, delta=1e-3)
        self.assertAlmostEqual(rows[15][2], 0.005, delta=1e-3)

    def test_missing_span_or_lock_raises(self):
        spans = dict(self.spans)
        spans[7] = None
        with self.assertRaises(MeasurementError):
            bands.search_margins(self.at(0.85), self.curves, spans)
        short = dict(self.curves)
        short[7] = (LEVELS[:3], band_frequency(7, LEVELS[:3]))
        with self.assertRaises(MeasurementError):
            bands.search_margins(self.at(0.85), short, self.spans)
        with self.assertRaises(MeasurementError):
            bands.search_margins(self.at(1.0)[:7], self.curves, self.spans)
        with self.assertRaises(MeasurementError):
            bands.smallest_margin({})


if __name__ == "__main__":
    unittest.main()
