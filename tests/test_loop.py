import unittest

import numpy

from tests import context  # noqa: F401
import loop
from benchlib import wave


def trajectory(errors, period=25e-9):
    reference = 5e-9 + numpy.arange(len(errors)) * period
    return reference, reference + numpy.asarray(errors)


class LockFigures(unittest.TestCase):
    def test_decaying_step(self):
        errors = -1e-9 * numpy.exp(-numpy.arange(80) / 5.0)
        figures, error = loop.lock_figures(*trajectory(errors))
        self.assertAlmostEqual(figures["step_ps"], 1000, places=3)
        self.assertAlmostEqual(figures["lock_error_ps"], 1e3 * numpy.exp(-70 / 5.0), places=6)
        self.assertEqual(figures["cycles_to_lock"], int(numpy.ceil(5 * numpy.log(10))))
        self.assertLess(error[0], 0)

    def test_worst_of_the_tail_in_either_order(self):
        for first, second in ((30e-12, -80e-12), (-80e-12, 30e-12)):
            errors = numpy.zeros(80)
            errors[0] = 600e-12
            errors[72], errors[76] = first, second
            figures, _ = loop.lock_figures(*trajectory(errors))
            self.assertAlmostEqual(figures["lock_error_ps"], 80, places=6)

    def test_unlocked_loop(self):
        figures, _ = loop.lock_figures(*trajectory(numpy.full(80, 300e-12)))
        self.assertEqual(figures["cycles_to_lock"], 80)
        self.assertAlmostEqual(figures["lock_error_ps"], 300, places=6)

    def test_too_few_edges(self):
        with self.assertRaises(wave.MeasurementError):
            loop.lock_figures(*trajectory(numpy.zeros(5)))


class Secant(unittest.TestCase):
    def test_linear_tuning(self):
        vctrl = loop.secant([(1.0, 600e6), (1.04, 630e6)], 640e6)
        self.assertAlmostEqual(vctrl, 1.04 + 10e6 / (30e6 / 0.04), places=9)

    def test_flat_tuning_raises(self):
        with self.assertRaises(wave.MeasurementError):
            loop.secant([(1.0, 600e6), (1.1, 600e6)], 640e6)


class RingFit(unittest.TestCase):
    def test_straight_lines(self):
        frequency = [(0.97, 610e6), (1.03, 670e6), (1.00, 640e6)]
        current = [(0.98, 1.15e-3), (1.04, 1.45e-3)]
        fit = loop.fit_ring(frequency, current)
        self.assertAlmostEqual(fit["vs0"], 1.0, places=12)
        self.assertAlmostEqual(fit["f0"] / 640e6, 1, places=9)
        self.assertAlmostEqual(fit["kf"] / 1e9, 1, places=9)
        self.assertAlmostEqual(fit["g"] / 5e-3, 1, places=9)
        self.assertAlmostEqual(fit["i0"] / 1.25e-3, 1, places=9)

    def test_stalled_ring_raises(self):
        current = [(0.98, 1.15e-3), (1.04, 1.45e-3)]
        with self.assertRaises(wave.MeasurementError):
            loop.fit_ring([(0.97, 0.0), (1.03, 670e6)], current)
        with self.assertRaises(wave.MeasurementError):
            loop.fit_ring([(1.0, 640e6)], current)
        with self.assertRaises(wave.MeasurementError):
            loop.fit_ring([(1.0, 640e6), (1.0, 650e6)], current)


class RingCounts(unittest.TestCase):
    def test_sixteen_edges_per_feedback_cycle(self):
        clock = numpy.arange(200) / 640e6
        feedback = clock[3::16][:5] + 0.1e-9
        numpy.testing.assert_array_equal(loop.ring_counts(clock, feedback), [16] * 4)

    def test_a_missed_edge_shows(self):
        clock = numpy.delete(numpy.arange(100) / 640e6, 40)
        feedback = numpy.array([0.5, 16.5, 32.5, 48.5]) / 640e6
        numpy.testing.assert_array_equal(loop.ring_counts(clock, feedback), [16, 16, 15])

    def test_one_edge_raises(self):
        with self.assertRaises(wave.MeasurementError):
            loop.ring_counts(numpy.arange(10.0), [1.0])


class Correction(unittest.TestCase):
    def setUp(self):
        self.time = numpy.linspace(0, 20e-9, 2001)

    def pulse(self, height):
        return 1.0 + height * ((self.time > 10e-9) & (self.time < 11e-9))

    def test_early_fb_needs_vctrl_to_fall(self):
        self.assertEqual(loop.correction(self.time, self.pulse(-6e-3), 10e-9, -1e-9), 1)
        self.assertEqual(loop.correction(self.time, self.pulse(+6e-3), 10e-9, -1e-9), -1)

    def test_late_fb_needs_vctrl_to_rise(self):
        self.assertEqual(loop.correction(self.time, self.pulse(+6e-3), 10e-9, 1e-9), 1)
        self.assertEqual(loop.correction(self.time, self.pulse(-6e-3), 10e-9, 1e-9), -1)

    def test_no_response_raises(self):
        with self.assertRaises(wave.MeasurementError):
            loop.correction(self.time, numpy.ones_like(self.time), 10e-9, 1e-9)


class IdleDetector(unittest.TestCase):
    def setUp(self):
        self.time = numpy.linspace(0, 30e-9, 301)
        self.low = numpy.zeros_like(self.time)

    def test_dn_held_from_the_start_raises(self):
        dn = numpy.where(self.time < 25e-9, 1.8, 0.0)
        with self.assertRaises(wave.MeasurementError):
            loop.idle_detector(self.time, self.low, dn, 25e-9, 1.8)

    def test_pulses_after_the_edge_pass(self):
        dn = numpy.where(self.time > 25e-9, 1.8, 0.0)
        loop.idle_detector(self.time, self.low, dn, 25e-9, 1.8)

    def test_up_held_raises(self):
        up = numpy.where(self.time < 10e-9, 1.8, 0.0)
        with self.assertRaises(wave.MeasurementError):
            loop.idle_detector(self.time, up, self.low, 25e-9, 1.8)

    def test_edge_before_any_sample_raises(self):
        with self.assertRaises(wave.MeasurementError):
            loop.idle_detector(self.time, self.low, self.low, 0.1e-9, 1.8)



class Ripple(unittest.TestCase):
    def test_window_after_the_settling_period(self):
        self.assertEqual(loop.ripple_window(2e6, 1.3e-6), (0.5e-6, 1.0e-6))
        self.assertEqual(loop.ripple_window(2e6, 1.0e-6), (0.5e-6, 1.0e-6))
        with self.assertRaises(wave.MeasurementError):
            loop.ripple_window(2e6, 0.9e-6)

    def test_known_deviation(self):
        period = 1 / 640e6
        quiet = numpy.arange(1000) * period
        frequency = 2e6
        rippled = quiet + 15e-12 * numpy.sin(2 * numpy.pi * frequency * quiet)
        found = loop.ripple_deviation(quiet, rippled, 0.5e-6, 1.0e-6, period)
        self.assertAlmostEqual(found / 30e-12, 1, delta=0.01)
        # the window leaves out a larger disturbance before it, in either order of the runs
        rippled[:100] += 40e-12
        self.assertAlmostEqual(loop.ripple_deviation(quiet, rippled, 0.5e-6, 1.0e-6, period) / 30e-12, 1, delta=0.01)
        self.assertAlmostEqual(loop.ripple_deviation(rippled, quiet, 0.5e-6, 1.0e-6, period) / 30e-12, 1, delta=0.01)

    def test_bad_input_fails(self):
        period = 1 / 640e6
        quiet = numpy.arange(100) * period
        with self.assertRaises(wave.MeasurementError):
            loop.ripple_deviation(quiet, quiet + period / 2, 0, 1e-7, period)
        with self.assertRaises(wave.MeasurementError):
            loop.ripple_deviation(quiet, quiet, 1e-6, 2e-6, period)
        with self.assertRaises(wave.MeasurementError):
            loop.ripple_deviation(quiet[:1], quiet[:1], 0, 1e-7, period)
        broken = quiet.copy()
        broken[5] = numpy.nan
        with self.assertRaises(wave.MeasurementError):
            loop.ripple_deviation(quiet, broken, 0, 1e-7, period)


if __name__ == "__main__":
    unittest.main()
