import math
import unittest

import numpy

from tests import context  # noqa: F401
from benchlib import linear, wave

FREF = 40e6
N = 16
ICP = 20e-6
C1 = 160e-12
KVCO = 2.5 * N * FREF


def second_order(damping, r=None):
    """Type-2 second-order loop: no C2, no regulator pole, no delay."""
    r = r or 2 * damping / math.sqrt(ICP * KVCO * C1 / N)
    return linear.Loop(ICP, r, C1, 1e-22, KVCO, 1e15, N, FREF, delay=0)


def textbook(damping):
    """Natural frequency (rad/s), -3 dB bandwidth (Hz) and peaking (dB) of the type-2 loop."""
    natural = math.sqrt(ICP * KVCO / (N * C1))
    x = 1 + 2 * damping ** 2
    bandwidth = natural * math.sqrt(x + math.sqrt(x * x + 1)) / (2 * math.pi)
    peak = (math.sqrt(1 + 8 * damping ** 2) - 1) / (4 * damping ** 2)
    power = (1 + 4 * damping ** 2 * peak) / ((1 - peak) ** 2 + 4 * damping ** 2 * peak)
    return natural, bandwidth, 10 * math.log10(power)


def typical():
    return linear.Loop(ICP, 4.7e3, C1, 5.3e-12, KVCO, 30e6, N, FREF)


class Bandwidth(unittest.TestCase):
    def test_type_two_textbook(self):
        for damping in (0.5, 0.7, 1.0):
            _, expected, peaking = textbook(damping)
            found, found_peaking = linear.bandwidth(second_order(damping))
            self.assertAlmostEqual(found / expected, 1, places=4)
            self.assertAlmostEqual(found_peaking, peaking, places=3)

    def test_twice_the_gain_is_wider(self):
        low, _ = linear.bandwidth(second_order(0.7))
        loop = second_order(0.7)
        loop.icp *= 2
        high, _ = linear.bandwidth(loop)
        self.assertGreater(high / low, 1.3)

    def test_sweep_that_misses_the_corner_raises(self):
        with self.assertRaises(wave.MeasurementError):
            linear.bandwidth(typical(), start=1e3, stop=1e5)
        with self.assertRaises(wave.MeasurementError):
            linear.bandwidth(typical(), start=1e7, stop=1e9)


class StepError(unittest.TestCase):
    def test_type_two_step(self):
        damping = 0.7
        natural, _, _ = textbook(damping)
        damped = natural * math.sqrt(1 - damping ** 2)
        t = numpy.arange(20) / FREF
        expected = -1e-9 * numpy.exp(-damping * natural * t) * (
            numpy.cos(damped * t) - damping * natural / damped * numpy.sin(damped * t))
        found = linear.step_error(second_order(damping), 1e-9, t)
        numpy.testing.assert_allclose(found, expected, atol=0.1e-12)

    def test_sign_follows_the_step(self):
        t = numpy.array([0.0, 1 / FREF])
        later = linear.step_error(typical(), 1e-9, t)
        earlier = linear.step_error(typical(), -1e-9, t)
        self.assertLess(later[0], 0)
        numpy.testing.assert_allclose(later, -earlier)

    def test_bad_times_raise(self):
        with self.assertRaises(wave.MeasurementError):
            linear.step_error(typical(), 1e-9, [-1e-9])
        with self.assertRaises(wave.MeasurementError):
            linear.step_error(typical(), 1e-9, [float("nan")])
        with self.assertRaises(wave.MeasurementError):
            linear.step_error(typical(), 1e-9, [1e-6], span=0.5e-6)


class Fold(unittest.TestCase):
    def test_images_of_the_reference(self):
        numpy.testing.assert_allclose(linear.fold([5e6, 35e6, 45e6, 40e6, 20e6], FREF),
                                      [5e6, 5e6, 5e6, 0, 20e6])


class Ripple(unittest.TestCase):
    def ripple(self, loop=None, **sens):
        values = {"kvs": 0.0, "buf_sens": 0.0, "div_sens": 0.0, "pfd_sens": 0.0, "pump_sens": 0.0}
        values.update(sens)
        return linear.Ripple(loop or typical(), **values)

    def share(self, ripple, path, frequency, rejection=1e-3):
        frequency = numpy.atleast_1d(numpy.asarray(frequency, dtype=float))
        terms = ripple.terms(frequency, numpy.full(frequency.size, rejection, dtype=complex))
        return ripple.peak_to_peak(frequency, *terms[path])

    def test_buffers_alone_above_the_bandwidth(self):
        # 100 kHz loop, so its correction is under 1 % at 10 MHz
        loop = second_order(0.7)
        loop.icp /= 30
        loop.r *= math.sqrt(30)
        ripple = self.ripple(loop, buf_sens=0.5e-12 / 1e-3)
        found = self.share(ripple, "buffers", 10e6)[0]
        self.assertAlmostEqual(found / (2 * 0.5e-9 * 20e-3), 1, places=2)

    def test_buffers_are_corrected_inside_the_bandwidth(self):
        ripple = self.ripple(buf_sens=0.5e-9)
        self.assertLess(self.share(ripple, "buffers", 10e3)[0], 0.05 * 2 * 0.5e-9 * 20e-3)

    def test_ring_is_high_passed(self):
        kvs = 1.6e9
        ripple = self.ripple(kvs=kvs)
        bandwidth, _ = linear.bandwidth(typical())
        for frequency, low, high in ((bandwidth / 30, 0, 0.05), (12 * bandwidth, 0.9, 1.1)):
            open_loop = 2 * kvs * 1e-3 * 20e-3 / (2 * math.pi * frequency * N * FREF)
            share = self.share(ripple, "ring", frequency)[0] / open_loop
            self.assertTrue(low <= share <= high, f"{frequency:g} Hz: {share:.3g}")

    def test_divider_is_low_passed(self):
        ripple = self.ripple(div_sens=0.2e-9)
        bandwidth, _ = linear.bandwidth(typical())
        whole = 2 * 0.2e-9 * 20e-3
        self.assertAlmostEqual(self.share(ripple, "divider", bandwidth / 30)[0] / whole, 1, delta=0.05)
        self.assertLess(self.share(ripple, "divider", 8 * bandwidth)[0], 0.2 * whole)

    def test_sampled_paths_fold(self):
        ripple = self.ripple(div_sens=0.2e-9)
        low = self.share(ripple, "divider", 3e6)[0]
        high = self.share(ripple, "divider", FREF - 3e6)[0]
        self.assertAlmostEqual(high / low, 1, places=9)

    def test_buffers_above_half_the_reference_beat_with_their_correction(self):
        ripple = self.ripple(buf_sens=0.5e-9)
        folded = self.share(ripple, "buffers", FREF - 2e6)[0]
        follow = abs(typical().closed_loop(2e6))
        self.assertAlmostEqual(folded / (2 * 0.5e-9 * 20e-3 * (1 + follow)), 1, places=9)

    def test_paths_add_as_complex_numbers(self):
        # A detector delay on fb that matches a divider delay of the other sign cancels it.
        ripple = self.ripple(div_sens=0.2e-9, pfd_sens=-0.2e-9)
        frequency = numpy.array([1e5, 1e6, 1e7])
        total, shares = ripple.sweep(frequency, numpy.full(3, 1e-3, dtype=complex))
        numpy.testing.assert_allclose(total, 0, atol=1e-18)
        numpy.testing.assert_allclose(shares["divider"], shares["pfd"])
        self.assertGreater(shares["divider"][0], 0)

    def test_pump_offset_moves_like_a_late_fb(self):
        pump = self.ripple(pump_sens=0.1e-9)
        divider = self.ripple(div_sens=0.1e-9)
        frequency = numpy.array([1e6])
        numpy.testing.assert_allclose(self.share(pump, "pump", frequency),
                                      self.share(divider, "divider", frequency))

    def test_ring_load_above_its_pole_falls(self):
        # Open loop well above the bandwidth: kvdd v / (2 pi f f_out), times the pole's share
        kvdd = 0.4e6
        frequency = 12 * linear.bandwidth(typical())[0]
        open_loop = 2 * kvdd * 20e-3 / (2 * math.pi * frequency * N * FREF)
        flat = self.share(self.ripple(kvdd=kvdd), "load", frequency)[0]
        self.assertAlmostEqual(flat / open_loop, 1, delta=0.1)
        poled = self.share(self.ripple(kvdd_slow=kvdd, kvdd_pole=frequency / 3), "load", frequency)[0]
        self.assertAlmostEqual(poled / flat, 1 / math.sqrt(10), delta=0.01)
        both = self.share(self.ripple(kvdd=kvdd, kvdd_slow=kvdd, kvdd_pole=1e15), "load", frequency)[0]
        self.assertAlmostEqual(both / flat, 2, delta=0.01)

    def test_ring_load_has_the_sign_of_the_ring_through_vs(self):
        # kvdd at a held vs acts as kvs times a rejection of one
        frequency = numpy.array([2e6, 8e6])
        load = self.ripple(kvdd=1e6)
        ring = self.ripple(kvs=1e6)
        numpy.testing.assert_allclose(load.terms(frequency, numpy.zeros(2, dtype=complex))["load"][0],
                                      ring.terms(frequency, numpy.ones(2, dtype=complex))["ring"][0])

    def test_vctrl_coupling_moves_the_ring_through_the_regulator(self):
        # A coupling of vctrl over vdd of c gives the ring kvco c reg(f) v, against the
        # ring path's kvs r v with kvs r = kvco c reg(f).
        loop = typical()
        ripple = self.ripple(loop)
        frequency = numpy.array([0.5e6, 3e6, 20e6])
        coupling = numpy.full(3, 2e-3 * numpy.exp(0.3j))
        found = ripple.terms(frequency, numpy.zeros(3, dtype=complex), coupling)["vctrl"][0]
        same = self.ripple(loop, kvs=loop.kvco).terms(frequency, coupling * loop.regulator(frequency))["ring"][0]
        numpy.testing.assert_allclose(found, same)
        doubled = ripple.terms(frequency, numpy.zeros(3, dtype=complex), 2 * coupling)["vctrl"][0]
        numpy.testing.assert_allclose(doubled, 2 * found)

    def test_garbled_input_raises(self):
        ripple = self.ripple(kvs=1e9)
        with self.assertRaises(wave.MeasurementError):
            ripple.terms(numpy.array([1e6]), numpy.array([1e-3]), numpy.array([1e-3, 1e-3]))
        with self.assertRaises(wave.MeasurementError):
            ripple.terms(numpy.array([1e6]), numpy.array([1e-3]), numpy.array([complex("nan")]))
        with self.assertRaises(wave.MeasurementError):
            self.ripple(kvdd_pole=0.0)
        with self.assertRaises(wave.MeasurementError):
            ripple.terms(numpy.array([1e6, 2e6]), numpy.array([1e-3]))
        with self.assertRaises(wave.MeasurementError):
            ripple.terms(numpy.array([1e6]), numpy.array([complex("nan")]))
        with self.assertRaises(wave.MeasurementError):
            self.ripple(kvs=float("nan"))


class Worst(unittest.TestCase):
    def test_either_order(self):
        self.assertEqual(linear.worst([1e6, 2e6], [30e-12, 50e-12]), (50e-12, 2e6))
        self.assertEqual(linear.worst([1e6, 2e6], [50e-12, 30e-12]), (50e-12, 1e6))

    def test_garbled_input_raises(self):
        with self.assertRaises(wave.MeasurementError):
            linear.worst([1e6], [1.0, 2.0])
        with self.assertRaises(wave.MeasurementError):
            linear.worst([1e6, 2e6], [1.0, float("nan")])
        with self.assertRaises(wave.MeasurementError):
            linear.worst([], [])


if __name__ == "__main__":
    unittest.main()
