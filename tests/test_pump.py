import math
import unittest

import numpy

from tests import context  # noqa: F401
import pump
from benchlib import wave

FREF = 40e6


def record(amplitudes, ramp=0.0, cycles=6, points=500, phase=0.7):
    """1 V plus a ramp (V a cycle) plus a sine at each harmonic k of the given peak amplitude,
    on an uneven time grid."""
    t = numpy.linspace(0, cycles / FREF, cycles * points + 1)
    t[1:-1] += 0.3 / FREF / points * numpy.sin(numpy.arange(1, t.size - 1))
    v = 1.0 + ramp * FREF * t
    for k, amplitude in amplitudes.items():
        v = v + amplitude * numpy.sin(2 * math.pi * k * FREF * t + phase * k)
    return t, v


class Ripple(unittest.TestCase):
    def test_sine_on_a_ramp_gives_its_amplitude(self):
        t, v = record({1: 7e-6}, ramp=0.5e-6)
        coefficients, drift = pump.ripple(t, v, 1.3 / FREF, 4)
        amplitudes = numpy.abs(coefficients.mean(axis=0))
        self.assertAlmostEqual(amplitudes[0], 7e-6, delta=7e-9)
        self.assertLess(amplitudes[1], 1e-8)
        self.assertLess(amplitudes[2], 1e-8)
        self.assertAlmostEqual(drift, 0.5e-6 * FREF, delta=1e-3 * 0.5e-6 * FREF)

    def test_every_cycle_reads_the_same(self):
        t, v = record({1: 7e-6}, ramp=-2e-6)
        coefficients, _ = pump.ripple(t, v, 0.5 / FREF, 4)
        for cycle in coefficients:
            self.assertAlmostEqual(abs(cycle[0]), 7e-6, delta=1e-8)
            self.assertLess(abs(cycle[0] - coefficients[0][0]), 1e-9)

    def test_ramp_alone_leaves_no_ripple(self):
        t, v = record({}, ramp=50e-6)
        coefficients, drift = pump.ripple(t, v, 0.2 / FREF, 4)
        self.assertLess(numpy.max(numpy.abs(coefficients)), 1e-9)
        self.assertAlmostEqual(drift, 50e-6 * FREF, delta=1e-6 * 50e-6 * FREF)

    def test_each_harmonic_lands_in_its_place(self):
        t, v = record({2: 4e-6, 3: 1e-6}, ramp=1e-6)
        amplitudes = numpy.abs(pump.ripple(t, v, 1.0 / FREF, 4)[0].mean(axis=0))
        self.assertLess(amplitudes[0], 1e-8)
        self.assertAlmostEqual(amplitudes[1], 4e-6, delta=4e-9)
        self.assertAlmostEqual(amplitudes[2], 1e-6, delta=2e-9)

    def test_short_record_fails(self):
        t, v = record({1: 7e-6}, cycles=3)
        with self.assertRaises(wave.MeasurementError):
            pump.ripple(t, v, 0.5 / FREF, 3)
        with self.assertRaises(wave.MeasurementError):
            pump.ripple(t, v, -0.1 / FREF, 2)
        with self.assertRaises(wave.MeasurementError):
            pump.ripple(t, v, 0.0, 1)

    def test_garbled_record_fails(self):
        t, v = record({1: 7e-6})
        broken = v.copy()
        broken[700] = numpy.nan
        with self.assertRaises(wave.MeasurementError):
            pump.ripple(t, broken, 0.5 / FREF, 4)
        with self.assertRaises(wave.MeasurementError):
            pump.ripple(t[::-1], v, 0.5 / FREF, 4)
        with self.assertRaises(wave.MeasurementError):
            pump.ripple(t, v[:-1], 0.5 / FREF, 4)
        sparse = numpy.linspace(0, 6 / FREF, 25)
        with self.assertRaises(wave.MeasurementError):
            pump.ripple(sparse, numpy.ones(25), 0.5 / FREF, 4)


class Settled(unittest.TestCase):
    def test_equal_cycles_pass(self):
        cycles = numpy.array([[5e-6, 2e-6j, 1e-6]] * 3)
        pump.settled(cycles)

    def test_a_change_in_the_last_cycle_fails(self):
        cycles = numpy.array([[5e-6, 2e-6j, 1e-6]] * 3)
        cycles[-1, 2] += 0.2e-6
        with self.assertRaises(wave.MeasurementError):
            pump.settled(cycles)
        pump.settled(cycles, share=0.05)

    def test_one_cycle_fails(self):
        with self.assertRaises(wave.MeasurementError):
            pump.settled(numpy.array([[5e-6, 2e-6, 1e-6]]))


class Sideband(unittest.TestCase):
    def test_known_spur(self):
        # 1.6 GHz/V and 10 uV at 40 MHz: 1.6e9 * 1e-5 / 8e7 = 2e-4
        self.assertAlmostEqual(pump.sideband_dbc(1.6e9, 10e-6, 1), 20 * math.log10(2e-4), places=9)

    def test_factor_of_two_is_six_db(self):
        base = pump.sideband_dbc(1.6e9, 10e-6, 1)
        self.assertAlmostEqual(pump.sideband_dbc(1.6e9, 20e-6, 1) - base, 6.0206, places=3)
        self.assertAlmostEqual(pump.sideband_dbc(3.2e9, 10e-6, 1) - base, 6.0206, places=3)
        self.assertAlmostEqual(pump.sideband_dbc(1.6e9, 10e-6, 2) - base, -6.0206, places=3)

    def test_bad_gain_or_amplitude_fails(self):
        for kv in (0.0, -1.6e9, float("nan"), float("inf")):
            with self.assertRaises(wave.MeasurementError):
                pump.sideband_dbc(kv, 10e-6, 1)
        for amplitude in (0.0, -1e-6, float("nan")):
            with self.assertRaises(wave.MeasurementError):
                pump.sideband_dbc(1.6e9, amplitude, 1)
        with self.assertRaises(wave.MeasurementError):
            pump.sideband_dbc(1.6e9, 10e-6, 0)


class Worst(unittest.TestCase):
    def test_highest_in_either_order(self):
        self.assertEqual(pump.worst({1: -80.0, 2: -70.0, 3: -75.0}), (2, -70.0))
        self.assertEqual(pump.worst({3: -75.0, 2: -70.0, 1: -80.0}), (2, -70.0))
        self.assertEqual(pump.worst({1: -70.0, 2: -80.0}), (1, -70.0))
        self.assertEqual(pump.worst({2: -80.0, 1: -70.0}), (1, -70.0))

    def test_empty_or_garbled_fails(self):
        with self.assertRaises(wave.MeasurementError):
            pump.worst({})
        with self.assertRaises(wave.MeasurementError):
            pump.worst({1: -80.0, 2: float("nan")})


class Gain(unittest.TestCase):
    def test_slope_in_either_order(self):
        self.assertAlmostEqual(pump.gain((0.98, 608e6), (1.02, 676e6)), 1.7e9, delta=1.0)
        self.assertAlmostEqual(pump.gain((1.02, 676e6), (0.98, 608e6)), 1.7e9, delta=1.0)

    def test_falling_flat_or_stalled_fails(self):
        with self.assertRaises(wave.MeasurementError):
            pump.gain((0.98, 676e6), (1.02, 608e6))
        with self.assertRaises(wave.MeasurementError):
            pump.gain((1.0, 640e6), (1.0, 650e6))
        with self.assertRaises(wave.MeasurementError):
            pump.gain((0.98, 0.0), (1.02, 676e6))


class ZeroDrift(unittest.TestCase):
    def test_line_through_two_runs(self):
        # drift 0.1 V/s a ps of lag, zero at 0.5 ps; harmonics 1 uV a ps
        runs = [(-2e-12, -0.25, numpy.array([1e-6, -2e-6j])), (2e-12, 0.15, numpy.array([5e-6, 2e-6j]))]
        lag, harmonics = pump.zero_drift(runs)
        self.assertAlmostEqual(lag, 0.5e-12, delta=1e-18)
        self.assertAlmostEqual(harmonics[0], 3.5e-6, delta=1e-15)
        self.assertAlmostEqual(harmonics[1], 0.5e-6j, delta=1e-15)
        again = pump.zero_drift(runs[::-1])
        self.assertAlmostEqual(again[0], lag, delta=1e-18)

    def test_bad_runs_fail(self):
        with self.assertRaises(wave.MeasurementError):
            pump.zero_drift([(1e-12, -0.1, [1e-6]), (1e-12, 0.1, [2e-6])])
        with self.assertRaises(wave.MeasurementError):
            pump.zero_drift([(-2e-12, 0.1, [1e-6]), (2e-12, -0.1, [2e-6])])
        # zero drift far beyond the runs
        with self.assertRaises(wave.MeasurementError):
            pump.zero_drift([(-2e-12, 1.0, [1e-6]), (2e-12, 1.1, [2e-6])])


class Transfer(unittest.TestCase):
    def setUp(self):
        self.frequency = numpy.logspace(3, 9, 601)
        self.pole = 30e6
        self.ratio = 0.975 / (1 + 1j * self.frequency / self.pole)

    def test_single_pole(self):
        dc, response = pump.transfer(self.frequency, self.ratio)
        self.assertAlmostEqual(dc, 0.975, places=6)
        for k in (1, 2, 3):
            self.assertAlmostEqual(response[k], 1 / math.hypot(1, k * FREF / self.pole), delta=2e-3)
        self.assertLess(response[2], response[1])

    def test_garbled_or_short_sweep_fails(self):
        broken = self.ratio.copy()
        broken[10] = numpy.nan
        with self.assertRaises(wave.MeasurementError):
            pump.transfer(self.frequency, broken)
        inside = self.frequency < 100e6
        with self.assertRaises(wave.MeasurementError):
            pump.transfer(self.frequency[inside], self.ratio[inside])
        high = self.frequency > 1e6
        with self.assertRaises(wave.MeasurementError):
            pump.transfer(self.frequency[high], self.ratio[high])
        with self.assertRaises(wave.MeasurementError):
            pump.transfer(self.frequency[::-1], self.ratio[::-1])


if __name__ == "__main__":
    unittest.main()
