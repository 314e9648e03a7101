import math
import unittest

import numpy

from tests import context  # noqa: F401
import psr
from benchlib import wave


class Secant(unittest.TestCase):
    def test_line_is_solved_in_one_step(self):
        points = [(0.8, 400e6), (1.0, 500e6)]
        self.assertAlmostEqual(psr.secant(points, 480e6, 0.65, 1.4), 0.96, places=12)

    def test_falling_line_and_order(self):
        points = [(1.0, 500e6), (0.8, 400e6)]
        self.assertAlmostEqual(psr.secant(points, 450e6, 0.65, 1.4), 0.9, places=12)

    def test_clipped_to_the_control_range(self):
        points = [(0.8, 400e6), (1.0, 500e6)]
        self.assertEqual(psr.secant(points, 900e6, 0.65, 1.4), 1.4)
        self.assertEqual(psr.secant(points, 10e6, 0.65, 1.4), 0.65)

    def test_flat_or_short_input_raises(self):
        with self.assertRaises(wave.MeasurementError):
            psr.secant([(0.8, 400e6), (1.0, 400e6)], 480e6, 0.65, 1.4)
        with self.assertRaises(wave.MeasurementError):
            psr.secant([(0.8, 400e6)], 480e6, 0.65, 1.4)


class FirstStep(unittest.TestCase):
    def test_step_from_the_gain_guess(self):
        vctrl = psr.first_step(1.0, 600e6, 640e6, 0.65, 1.4)
        self.assertAlmostEqual(vctrl, 1.0 + math.log(640 / 600) / psr.GAIN_GUESS, places=12)
        self.assertLess(psr.first_step(1.0, 700e6, 640e6, 0.65, 1.4), 1.0)

    def test_step_is_limited(self):
        self.assertAlmostEqual(psr.first_step(1.0, 100e6, 640e6, 0.65, 1.5), 1.0 + psr.FIRST_STEP, places=12)
        self.assertAlmostEqual(psr.first_step(1.2, 4000e6, 640e6, 0.65, 1.5), 1.2 - psr.FIRST_STEP, places=12)
        self.assertEqual(psr.first_step(1.3, 300e6, 640e6, 0.65, 1.4), 1.4)

    def test_dead_ring_goes_to_the_top(self):
        self.assertEqual(psr.first_step(1.0, 0.0, 640e6, 0.65, 1.4), 1.4)

    def test_given_gain_sets_the_step(self):
        vctrl = psr.first_step(1.0, 600e6, 640e6, 0.65, 1.4, gain=2.2)
        self.assertAlmostEqual(vctrl, 1.0 + math.log(640 / 600) / 2.2, places=12)
        with self.assertRaises(wave.MeasurementError):
            psr.first_step(1.0, 600e6, 640e6, 0.65, 1.4, gain=0.0)


class ModelRing(psr.Ring):
    """Ring points from an exponential tuning law, counted, in place of transients."""

    def __init__(self, gain=2.4, f0=600e6, v0=0.99):
        super().__init__(env=type("Corner", (), {"vdd": 1.8})())
        self.gain, self.f0, self.v0 = gain, f0, v0
        self.runs = []

    def simulate(self, band, vctrl):
        self.runs.append(round(vctrl, 6))
        self.count += 1
        frequency = self.f0 * math.exp(self.gain * (vctrl - self.v0))
        return {"band": band, "vctrl": vctrl, "frequency": frequency, "vs": vctrl - 0.01,
                "current": 1e-3 + 4e-3 * (vctrl - 0.9)}


class OperatingPoint(unittest.TestCase):
    def test_start_within_tolerance_ends_the_search(self):
        ring = ModelRing(f0=636e6)
        best = ring.operating_point(640e6, 5, [ring.point(5, 0.99)], gain=2.2)
        self.assertEqual(best["vctrl"], 0.99)
        # one more run for the conductance only
        self.assertEqual(ring.runs, [0.99, round(0.99 + psr.CONDUCTANCE_STEP, 6)])
        self.assertAlmostEqual(best["conductance"], 4e-3, places=9)

    def test_search_uses_the_given_gain_and_converges(self):
        ring = ModelRing(f0=560e6, gain=2.3)
        best = ring.operating_point(640e6, 7, [ring.point(7, 0.99)], gain=2.2)
        self.assertAlmostEqual(ring.runs[1], 0.99 + math.log(640 / 560) / 2.2, places=6)
        self.assertLess(abs(best["frequency"] / 640e6 - 1), psr.TOLERANCE)
        self.assertEqual(len(ring.runs), 2)  # the start serves for the conductance
        slow = ModelRing(f0=560e6)
        slow.operating_point(640e6, 7, [slow.point(7, 0.99)])
        self.assertAlmostEqual(slow.runs[1], 0.99 + math.log(640 / 560) / psr.GAIN_GUESS, places=6)

    def test_search_that_cannot_reach_raises(self):
        ring = ModelRing(f0=100e6, gain=0.5)
        with self.assertRaises(wave.MeasurementError):
            ring.operating_point(640e6, 7, [ring.point(7, 0.99)], gain=2.2)


class CycleMean(unittest.TestCase):
    def test_frequency_and_mean_current(self):
        t = numpy.linspace(0, 40e-9, 40001)
        v = 0.5 + 0.5 * numpy.sin(2 * math.pi * 500e6 * t)
        current = 1e-3 + 0.4e-3 * numpy.sin(2 * math.pi * 500e6 * t)
        frequency, mean = psr.cycle_mean(t, v, current, 0.5, 10e-9)
        self.assertAlmostEqual(frequency / 500e6, 1, places=4)
        self.assertAlmostEqual(mean / 1e-3, 1, places=4)

    def test_garbled_input_raises(self):
        t = numpy.linspace(0, 40e-9, 401)
        with self.assertRaises(wave.MeasurementError):
            psr.cycle_mean(t, numpy.zeros(400), numpy.zeros_like(t), 0.5, 10e-9)
        with self.assertRaises(wave.MeasurementError):
            psr.cycle_mean(t[::-1], numpy.zeros_like(t), numpy.zeros_like(t), 0.5, 10e-9)

    def test_dead_ring_gives_zero(self):
        t = numpy.linspace(0, 40e-9, 401)
        frequency, mean = psr.cycle_mean(t, numpy.zeros_like(t), numpy.full_like(t, 2e-4), 0.5, 10e-9)
        self.assertEqual(frequency, 0.0)
        self.assertAlmostEqual(mean, 2e-4, places=12)


class Conductance(unittest.TestCase):
    def test_slope_in_either_order(self):
        self.assertAlmostEqual(psr.conductance((1.0, 1.0e-3), (1.05, 1.1e-3)), 2e-3, places=12)
        self.assertAlmostEqual(psr.conductance((1.05, 1.1e-3), (1.0, 1.0e-3)), 2e-3, places=12)

    def test_no_step_or_wrong_sign_raises(self):
        with self.assertRaises(wave.MeasurementError):
            psr.conductance((1.0, 1e-3), (1.0002, 1.1e-3))
        with self.assertRaises(wave.MeasurementError):
            psr.conductance((1.0, 1.1e-3), (1.05, 1.0e-3))


class PassiveLoad(unittest.TestCase):
    def test_current_and_conductance_are_kept(self):
        resistance, far_end, capacitance = psr.passive_load(1.0, 1.2e-3, 3e-3, 640e6)
        self.assertAlmostEqual(resistance, 1 / 3e-3, places=9)
        self.assertAlmostEqual((1.0 - far_end) / resistance, 1.2e-3, places=12)
        self.assertAlmostEqual(capacitance, 1.2e-3 / (2 * 640e6), places=20)

    def test_bad_input_raises(self):
        with self.assertRaises(wave.MeasurementError):
            psr.passive_load(1.0, 1.2e-3, -3e-3, 640e6)
        with self.assertRaises(wave.MeasurementError):
            psr.passive_load(1.0, 1.2e-3, 3e-3, 0)


class Sizing(unittest.TestCase):
    calibration = [(5.0, 60 + 5 * 57.0), (20.0, 60 + 20 * 57.0)]

    def test_resistor_length(self):
        length, count = psr.resistor_size(630.0, self.calibration)
        self.assertEqual(count, 1)
        self.assertAlmostEqual(length, 10.0, places=9)

    def test_short_resistor_is_paralleled(self):
        length, count = psr.resistor_size(100.0, self.calibration)
        self.assertGreater(count, 1)
        self.assertGreaterEqual(length, 2.0)
        self.assertAlmostEqual((60 + 57.0 * length) / count, 100.0, places=9)

    def test_falling_calibration_raises(self):
        with self.assertRaises(wave.MeasurementError):
            psr.resistor_size(630.0, list(reversed(self.calibration)))

    def test_capacitor_side(self):
        self.assertAlmostEqual(psr.capacitor_side(3.2e-12, (20.0, 0.8e-12)), 40.0, places=9)
        with self.assertRaises(wave.MeasurementError):
            psr.capacitor_side(3.2e-12, (20.0, 0.0))


class Worst(unittest.TestCase):
    frequency = numpy.logspace(5, 8, 61)

    def test_highest_value_in_either_order(self):
        for first, second in ((-40.0, -36.0), (-36.0, -40.0)):
            db = numpy.full(61, -60.0)
            db[10], db[50] = first, second
            value, at = psr.worst(self.frequency, db)
            self.assertEqual(value, -36.0)
            self.assertAlmostEqual(at, self.frequency[50] if second > first else self.frequency[10])

    def test_points_outside_the_band_are_ignored(self):
        frequency = numpy.logspace(4, 9, 101)
        db = numpy.full(101, -60.0)
        db[5] = -10.0
        db[95] = -12.0
        db[40] = -45.0
        self.assertEqual(psr.worst(frequency, db)[0], -45.0)

    def test_short_sweep_raises(self):
        with self.assertRaises(wave.MeasurementError):
            psr.worst(numpy.logspace(5, 7, 21), numpy.zeros(21))
        with self.assertRaises(wave.MeasurementError):
            psr.worst(self.frequency, numpy.zeros(60))


class Mask(unittest.TestCase):
    def test_corners_of_the_mask(self):
        values = psr.mask([1e5, 3e6, 6e6, 9.5e6, 1e8])
        self.assertAlmostEqual(values[0], -50.0, places=12)
        self.assertAlmostEqual(values[1], -50.0, places=12)
        self.assertAlmostEqual(values[2], -50 + 20 * math.log10(2), places=12)
        self.assertAlmostEqual(values[3], -50 + 20 * math.log10(9.5 / 3), places=12)
        self.assertAlmostEqual(values[4], -38.0, places=12)

    def test_margin_is_the_closest_approach(self):
        frequency = numpy.logspace(5, 8, 31)
        db = psr.mask(frequency) - 6.0
        db[5] = -47.0
        self.assertAlmostEqual(psr.mask_margin(frequency, db), -50.0 - (-47.0), places=9)
        db[5] = -60.0
        db[30] = -37.0
        self.assertAlmostEqual(psr.mask_margin(frequency, db), -1.0, places=9)

    def test_bad_input_raises(self):
        with self.assertRaises(wave.MeasurementError):
            psr.mask([0.0, 1e6])
        with self.assertRaises(wave.MeasurementError):
            psr.mask_margin(numpy.logspace(6, 8, 21), numpy.zeros(21))


class Pick(unittest.TestCase):
    def test_highest_and_lowest_in_either_order(self):
        for values in ({"480": -40.0, "640": -37.0}, {"640": -37.0, "480": -40.0}):
            self.assertEqual(psr.highest(values), "640")
            self.assertEqual(psr.lowest(values), "480")

    def test_empty_raises(self):
        with self.assertRaises(wave.MeasurementError):
            psr.highest({})
        with self.assertRaises(wave.MeasurementError):
            psr.lowest({})


class Pole(unittest.TestCase):
    def test_single_pole(self):
        frequency = numpy.logspace(5, 9, 161)
        gain = 20 * numpy.log10(5 / numpy.abs(1 + 1j * frequency / 30e6))
        self.assertAlmostEqual(psr.pole(frequency, gain) / 30e6, 1, places=2)

    def test_two_poles_give_the_lower_corner(self):
        frequency = numpy.logspace(5, 9, 161)
        response = 2 / ((1 + 1j * frequency / 40e6) * (1 + 1j * frequency / 400e6))
        value = psr.pole(frequency, 20 * numpy.log10(numpy.abs(response)))
        self.assertGreater(value, 36e6)
        self.assertLess(value, 40e6)

    def test_flat_gain_raises(self):
        with self.assertRaises(wave.MeasurementError):
            psr.pole(numpy.logspace(5, 9, 41), numpy.zeros(41))


class Tone(unittest.TestCase):
    def test_amplitude_with_offset_and_other_tone(self):
        t = numpy.linspace(0, 2e-6, 8001)
        v = 1.0 + 3e-4 * numpy.sin(2 * math.pi * 10e6 * t + 0.7) + 1e-3 * numpy.sin(2 * math.pi * 30e6 * t)
        self.assertAlmostEqual(psr.tone(t, v, 10e6, 10) / 3e-4, 1, places=3)

    def test_ratio_in_db(self):
        t = numpy.linspace(0, 2e-6, 8001)
        supply = 1.8 + 20e-3 * numpy.sin(2 * math.pi * 10e6 * t)
        output = 1.0 + 0.2e-3 * numpy.cos(2 * math.pi * 10e6 * t)
        ratio = 20 * math.log10(psr.tone(t, output, 10e6, 10) / psr.tone(t, supply, 10e6, 10))
        self.assertAlmostEqual(ratio, -40.0, places=2)

    def test_short_run_raises(self):
        t = numpy.linspace(0, 0.5e-6, 101)
        with self.assertRaises(wave.MeasurementError):
            psr.tone(t, numpy.zeros_like(t), 10e6, 10)


class DbAt(unittest.TestCase):
    def test_log_interpolation(self):
        frequency = numpy.array([1e6, 1e8])
        self.assertAlmostEqual(psr.db_at(frequency, numpy.array([-40.0, -20.0]), 1e7), -30.0, places=9)

    def test_outside_raises(self):
        with self.assertRaises(wave.MeasurementError):
            psr.db_at(numpy.array([1e6, 1e8]), numpy.array([-40.0, -20.0]), 2e8)


if __name__ == "__main__":
    unittest.main()
