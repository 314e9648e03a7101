import unittest

import numpy

from tests import context  # noqa: F401
import spacing
from benchlib import wave

PERIOD = 1 / 640e6


def edges(offsets=(0.0,) * 8, cycles=20, duty=(0.5,) * 8, shift=None):
    """Rising and falling edges of eight outputs, output k rising at k T/8 + offsets[k].

    shift(k, c) adds to the rising edge of output k in cycle c.
    """
    rises, falls = [], []
    for k in range(8):
        start = 1e-9 + numpy.arange(cycles) * PERIOD + k * PERIOD / 8 + offsets[k]
        if shift is not None:
            start = start + numpy.array([shift(k, c) for c in range(cycles)])
        rises.append(start)
        falls.append(start + duty[k] * PERIOD)
    return rises, falls


class Spacing(unittest.TestCase):
    def test_known_offsets_give_the_error_and_its_sign(self):
        offsets = (0, 1e-12, -2e-12, 0, 4e-12, 0, -5e-12, 2e-12)
        result = spacing.spacing(*edges(offsets), 0.0)
        self.assertAlmostEqual(result["error"], 5e-12, delta=1e-16)
        self.assertEqual(result["worst_phase"], 6)
        self.assertAlmostEqual(result["worst_error"], -5e-12, delta=1e-16)
        self.assertEqual(result["cycles"], 18)
        self.assertAlmostEqual(result["period"], PERIOD, delta=1e-18)
        self.assertAlmostEqual(result["duty_error"], 0.0, delta=1e-9)

    def test_worst_phase_in_either_order(self):
        for late, early in ((2, 5), (5, 2)):
            offsets = [0.0] * 8
            offsets[late], offsets[early] = 3e-12, -4e-12
            result = spacing.spacing(*edges(offsets), 0.0)
            self.assertEqual(result["worst_phase"], early)
            self.assertAlmostEqual(result["worst_error"], -4e-12, delta=1e-16)

    def test_one_cycle_in_four_shows(self):
        result = spacing.spacing(*edges(shift=lambda k, c: 3e-12 if k == 3 and c % 4 == 1 else 0.0), 0.0)
        self.assertAlmostEqual(result["error"], 3e-12, delta=1e-16)
        self.assertEqual(result["worst_phase"], 3)
        self.assertEqual(result["worst_cycle"] % 4, 1)

    def test_known_duty(self):
        duty = [0.5] * 8
        duty[4] = 0.47
        result = spacing.spacing(*edges(duty=duty), 0.0)
        self.assertAlmostEqual(result["duty_error"], 0.03, delta=1e-9)
        self.assertEqual(result["worst_duty_phase"], 4)
        self.assertAlmostEqual(result["worst_duty"], 0.47, delta=1e-9)
        self.assertAlmostEqual(result["error"], 0.0, delta=1e-16)

    def test_worst_duty_in_either_order(self):
        for low, high in ((2, 5), (5, 2)):
            duty = [0.5] * 8
            duty[low], duty[high] = 0.48, 0.53
            result = spacing.spacing(*edges(duty=duty), 0.0)
            self.assertEqual(result["worst_duty_phase"], high)
            self.assertAlmostEqual(result["duty_error"], 0.03, delta=1e-9)

    def test_missing_phase_fails(self):
        rises, falls = edges()
        with self.assertRaises(wave.MeasurementError):
            spacing.spacing(rises[:7], falls[:7], 0.0)
        rises[3] = numpy.delete(rises[3], 8)
        with self.assertRaises(wave.MeasurementError):
            spacing.spacing(rises, falls, 0.0)

    def test_too_few_cycles_fail(self):
        with self.assertRaises(wave.MeasurementError):
            spacing.spacing(*edges(cycles=17), 0.0)
        self.assertEqual(spacing.spacing(*edges(cycles=18), 0.0)["cycles"], 16)

    def test_phases_out_of_order_fail(self):
        rises, falls = edges()
        rises[2], rises[3] = rises[3], rises[2]
        falls[2], falls[3] = falls[3], falls[2]
        with self.assertRaises(wave.MeasurementError):
            spacing.spacing(rises, falls, 0.0)


class Waveforms(unittest.TestCase):
    def setUp(self):
        self.t = numpy.linspace(0, 20 * PERIOD, 8001)
        self.outputs = [0.9 + 0.9 * numpy.sin(2 * numpy.pi * (self.t / PERIOD - k / 8)) for k in range(8)]

    def test_sines_give_their_spacing(self):
        rises, falls = spacing.output_edges(self.t, self.outputs, 1.8)
        result = spacing.spacing(rises, falls, 0.0)
        self.assertLess(result["error"], 0.01e-12)
        self.assertLess(result["duty_error"], 1e-6)

    def test_garbled_waveforms_fail(self):
        garbled = list(self.outputs)
        garbled[5] = garbled[5].copy()
        garbled[5][100] = numpy.nan
        with self.assertRaises(wave.MeasurementError):
            spacing.output_edges(self.t, garbled, 1.8)
        backwards = self.t.copy()
        backwards[200] = backwards[198]
        with self.assertRaises(wave.MeasurementError):
            spacing.output_edges(backwards, self.outputs, 1.8)
        with self.assertRaises(wave.MeasurementError):
            spacing.output_edges(self.t, self.outputs[:7], 1.8)
        stuck = list(self.outputs)
        stuck[1] = 0.9 + 0.1 * numpy.sin(2 * numpy.pi * self.t / PERIOD)
        with self.assertRaises(wave.MeasurementError):
            spacing.output_edges(self.t, stuck, 1.8)


class Divider(unittest.TestCase):
    clock = numpy.arange(60) * PERIOD

    def test_counting_divider(self):
        counts = spacing.divider_counts(self.clock, self.clock[2::4] + 0.1e-9, self.clock[[6, 22, 38]] + 0.2e-9,
                                        self.clock[10], self.clock[26])
        self.assertEqual(counts.tolist(), [16, 16])

    def test_miscount_or_stalled_prescaler_fails(self):
        with self.assertRaises(wave.MeasurementError):
            spacing.divider_counts(self.clock, self.clock[2::4], self.clock[[6, 21]] + 0.2e-9,
                                   self.clock[10], self.clock[26])
        with self.assertRaises(wave.MeasurementError):
            spacing.divider_counts(self.clock, self.clock[2:18:4], self.clock[[6, 22]] + 0.2e-9,
                                   self.clock[10], self.clock[26])
        with self.assertRaises(wave.MeasurementError):
            spacing.divider_counts(self.clock, self.clock[2::4], self.clock[[6]], self.clock[10], self.clock[26])


class Coupling(unittest.TestCase):
    t = numpy.linspace(0, 40e-9, 401)

    def test_largest_drift_of_either_sign_and_order(self):
        for sign, large, small in ((1, 2, 6), (-1, 6, 2)):
            phases = [numpy.full(self.t.size, 0.5) for _ in range(8)]
            gates = [numpy.full(self.t.size, 0.83) for _ in range(8)]
            gates[large] = gates[large] + sign * 1e-3 * self.t / 10e-9
            gates[small] = gates[small] - sign * 0.5e-3 * self.t / 10e-9
            drift = spacing.coupling_drift(self.t, phases, gates, 10e-9, 30e-9)
            self.assertAlmostEqual(drift, 2e-3, delta=1e-12)

    def test_garbled_coupling_fails(self):
        phases = [numpy.full(self.t.size, 0.5) for _ in range(8)]
        gates = [numpy.full(self.t.size, 0.83) for _ in range(8)]
        gates[4] = gates[4].copy()
        gates[4][50] = numpy.nan
        with self.assertRaises(wave.MeasurementError):
            spacing.coupling_drift(self.t, phases, gates, 10e-9, 30e-9)
        with self.assertRaises(wave.MeasurementError):
            spacing.coupling_drift(self.t, phases[:7], gates[:7], 10e-9, 30e-9)
        with self.assertRaises(wave.MeasurementError):
            spacing.coupling_drift(self.t, phases, gates, 10e-9, 50e-9)


if __name__ == "__main__":
    unittest.main()
