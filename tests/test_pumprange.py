import unittest

import numpy

from tests import context  # noqa: F401
from benchlib import pumprange, wave

VCTRL = numpy.round(numpy.arange(0, 1.8 + 1e-9, 0.005), 6)


def sagging_top(v, knee=1.4, zero=1.8, current=20e-6):
    """Flat current that falls linearly to 0 between knee and zero."""
    return current * numpy.clip((zero - v) / (zero - knee), 0, 1)


def sagging_bottom(v, knee=0.5, current=20e-6):
    """Flat current that falls linearly to 0 below knee."""
    return current * numpy.clip(v / knee, 0, 1)


class RangeFromSweep(unittest.TestCase):
    def test_known_edges(self):
        result = pumprange.range_from_sweep(VCTRL, sagging_top(VCTRL), sagging_bottom(VCTRL), 0.99)
        low, high = result
        self.assertAlmostEqual(low, 0.45, places=9)
        self.assertAlmostEqual(high, 1.44, places=9)
        self.assertAlmostEqual(result.up, 20e-6, places=15)
        self.assertAlmostEqual(result.dn, 20e-6, places=15)
        self.assertEqual(result.vmid, 0.99)

    def test_up_sets_the_bottom_and_dn_the_top(self):
        up = sagging_top(VCTRL) * sagging_bottom(VCTRL, knee=0.6)
        dn = sagging_top(VCTRL, knee=1.2, zero=2.0) * sagging_bottom(VCTRL, knee=0.3)
        low, high = pumprange.range_from_sweep(VCTRL, up, dn, 0.99)
        self.assertAlmostEqual(low, 0.54, places=9)
        self.assertAlmostEqual(high, 1.28, places=9)
        low, high = pumprange.range_from_sweep(VCTRL, dn, up, 0.99)
        self.assertAlmostEqual(low, 0.54, places=9)
        self.assertAlmostEqual(high, 1.28, places=9)

    def test_rising_current_also_ends_the_range(self):
        up = 20e-6 * (1 + numpy.clip(VCTRL - 1.2, 0, None))
        dn = 20e-6 * (1 + numpy.clip(0.8 - VCTRL, 0, None) * 0.5)
        low, high = pumprange.range_from_sweep(VCTRL, up, dn, 1.0)
        self.assertAlmostEqual(high, 1.3, places=9)
        self.assertAlmostEqual(low, 0.6, places=9)

    def test_scale_moves_currents_not_range(self):
        up, dn = sagging_top(VCTRL), sagging_bottom(VCTRL)
        single = pumprange.range_from_sweep(VCTRL, up, dn, 0.99)
        double = pumprange.range_from_sweep(VCTRL, 2 * up, dn, 0.99)
        self.assertAlmostEqual(double.up, 2 * single.up, places=15)
        self.assertAlmostEqual(double[0], single[0], places=12)
        self.assertAlmostEqual(double[1], single[1], places=12)

    def test_flat_currents_span_the_sweep(self):
        flat = numpy.full_like(VCTRL, 20e-6)
        self.assertEqual(tuple(pumprange.range_from_sweep(VCTRL, flat, flat, 0.99)), (0.0, 1.8))

    def test_vmid_between_sweep_points(self):
        up = 20e-6 * (1 + 0.05 * (VCTRL - 1.0))
        result = pumprange.range_from_sweep(VCTRL, up, sagging_bottom(VCTRL), 0.9925)
        self.assertAlmostEqual(result.up, 20e-6 * (1 - 0.05 * 0.0075), places=15)

    def test_bad_input_raises(self):
        up, dn = sagging_top(VCTRL), sagging_bottom(VCTRL)
        cases = [
            (VCTRL[:-1], up, dn, 0.99),
            (VCTRL[::-1], up, dn, 0.99),
            (VCTRL, up, dn, 1.9),
            (VCTRL, -up, dn, 0.99),
            (VCTRL, up, numpy.zeros_like(dn), 0.99),
            (VCTRL[:2], up[:2], dn[:2], 0.001),
            (VCTRL, numpy.where(VCTRL > 1.0, numpy.nan, up), dn, 0.99),
            (VCTRL, up, dn, numpy.nan),
        ]
        for case in cases:
            with self.assertRaises(wave.MeasurementError):
                pumprange.range_from_sweep(*case)


if __name__ == "__main__":
    unittest.main()
