import unittest

import numpy

from tests import context  # noqa: F401
import hold
from benchlib import wave


class ErrorAt(unittest.TestCase):
    def setUp(self):
        self.t = numpy.linspace(0, 2e-6, 2001)
        self.vmid = numpy.full_like(self.t, 0.99)
        # first-order approach to vmid with a 0.3 us time constant
        self.vctrl = 0.99 * (1 - numpy.exp(-self.t / 0.3e-6))

    def test_known_settling(self):
        expected = 1e3 * 0.99 * numpy.exp(-1.7 / 0.3)
        self.assertAlmostEqual(hold.error_at(self.t, self.vctrl, self.vmid, 1.7e-6), expected, delta=1e-4)

    def test_sign_does_not_matter(self):
        above = 2 * self.vmid - self.vctrl
        self.assertAlmostEqual(hold.error_at(self.t, above, self.vmid, 1.7e-6),
                               hold.error_at(self.t, self.vctrl, self.vmid, 1.7e-6), places=9)

    def test_value_between_samples_is_interpolated(self):
        t = numpy.array([0.0, 1e-6, 2e-6])
        signal = numpy.array([0.0, 0.90, 1.00])
        reference = numpy.full(3, 1.0)
        self.assertAlmostEqual(hold.error_at(t, signal, reference, 1.7e-6), 30.0, places=9)

    def test_millivolts_not_volts(self):
        t = numpy.array([0.0, 2e-6])
        self.assertAlmostEqual(hold.error_at(t, numpy.array([1.0, 1.0]), numpy.array([0.99, 0.99]), 1e-6),
                               10.0, places=9)

    def test_bad_input_raises(self):
        with self.assertRaises(wave.MeasurementError):
            hold.error_at(self.t, self.vctrl, self.vmid, 2.5e-6)
        with self.assertRaises(wave.MeasurementError):
            hold.error_at(self.t, self.vctrl[:-1], self.vmid, 1.7e-6)
        with self.assertRaises(wave.MeasurementError):
            hold.error_at(self.t[::-1], self.vctrl, self.vmid, 1.7e-6)
        with self.assertRaises(wave.MeasurementError):
            hold.error_at(self.t[:1], self.vctrl[:1], self.vmid[:1], 0.0)
        broken = self.vctrl.copy()
        broken[500] = numpy.nan
        with self.assertRaises(wave.MeasurementError):
            hold.error_at(self.t, broken, self.vmid, 1.7e-6)


if __name__ == "__main__":
    unittest.main()
