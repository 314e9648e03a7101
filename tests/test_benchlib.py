import os
import pathlib
import tempfile
import unittest

import numpy

from tests import context  # noqa: F401
from benchlib import spice, wave


class WrittenEnd(unittest.TestCase):
    def test_end_rounded_just_below_is_the_end(self):
        stop = 1.5e-6 + 300e-9  # 1.8000000000000001e-06, written as 1.800000000000e-06
        self.assertEqual(wave.written_end([0.0, float(f"{stop:.12e}")], stop), 1.8e-6)

    def test_early_or_empty_run_fails(self):
        with self.assertRaises(wave.MeasurementError):
            wave.written_end([0.0, 1.7e-6], 1.8e-6)
        with self.assertRaises(wave.MeasurementError):
            wave.written_end([], 1.8e-6)


class Crossings(unittest.TestCase):
    def setUp(self):
        self.t = numpy.linspace(0, 100e-9, 100001)
        self.v = 0.9 + 0.9 * numpy.sin(2 * numpy.pi * 100e6 * self.t - 0.3)

    def test_rising_edges_of_a_sine(self):
        edges = wave.crossings(self.t, self.v, 0.9, "rise")
        expected = (0.3 / (2 * numpy.pi) + numpy.arange(edges.size)) * 10e-9
        numpy.testing.assert_allclose(edges, expected, atol=1e-14)

    def test_falling_edges_are_half_a_period_later(self):
        rise = wave.crossings(self.t, self.v, 0.9, "rise")
        fall = wave.crossings(self.t, self.v, 0.9, "fall")
        numpy.testing.assert_allclose(fall[:5] - rise[:5], 5e-9, atol=1e-14)

    def test_repeated_time_points_are_accepted(self):
        t = numpy.array([0, 1, 1, 2, 3.0])
        v = numpy.array([0, 0, 0, 1, 1.0])
        self.assertAlmostEqual(wave.crossings(t, v, 0.5)[0], 1.5)

    def test_bad_input_raises(self):
        with self.assertRaises(wave.MeasurementError):
            wave.crossings(self.t[::-1], self.v, 0.9)
        with self.assertRaises(wave.MeasurementError):
            wave.crossings(self.t, self.v[:-1], 0.9)
        with self.assertRaises(wave.MeasurementError):
            wave.crossings(self.t, self.v, 0.9, "both")


class Frequency(unittest.TestCase):
    def test_square_wave(self):
        t = numpy.linspace(0, 50e-9, 50001)
        v = numpy.where(numpy.sin(2 * numpy.pi * 640e6 * t + 0.1) > 0, 1.8, 0.0)
        self.assertAlmostEqual(wave.frequency(t, v, 0.9) / 640e6, 1, places=4)
        self.assertAlmostEqual(wave.frequency(t, v, 0.9, start=20e-9) / 640e6, 1, places=4)

    def test_flat_signal_gives_zero(self):
        t = numpy.linspace(0, 10e-9, 101)
        self.assertEqual(wave.frequency(t, numpy.zeros_like(t), 0.9), 0.0)


class Mean(unittest.TestCase):
    def test_ramp(self):
        t = numpy.linspace(0, 1, 11)
        self.assertAlmostEqual(wave.mean(t, 2 * t, 0.25, 0.75), 1.0)

    def test_window_outside_the_run(self):
        t = numpy.linspace(0, 1, 11)
        with self.assertRaises(wave.MeasurementError):
            wave.mean(t, t, 0.5, 2)


class PhaseErrors(unittest.TestCase):
    def test_late_feedback_is_positive(self):
        reference = numpy.arange(10) * 25e-9
        numpy.testing.assert_allclose(wave.phase_errors(reference, reference + 50e-12), 50e-12)
        numpy.testing.assert_allclose(wave.phase_errors(reference, reference - 70e-12), -70e-12)

    def test_nearest_edge_is_paired(self):
        reference = numpy.array([10e-9, 35e-9])
        feedback = numpy.array([1e-9, 9e-9, 36e-9, 60e-9])
        numpy.testing.assert_allclose(wave.phase_errors(reference, feedback), [-1e-9, 1e-9])

    def test_no_edges(self):
        with self.assertRaises(wave.MeasurementError):
            wave.phase_errors([], [1e-9])


class Table(unittest.TestCase):
    def write(self, text):
        handle, name = tempfile.mkstemp()
        os.write(handle, text.encode())
        os.close(handle)
        self.addCleanup(os.unlink, name)
        return name

    def test_reads_named_columns(self):
        name = self.write("time v(a) v(b)\n0 1 2\n1e-9 3 4\n2e-9 5 6\n")
        table = spice.read_table(name, 2)
        numpy.testing.assert_allclose(table["v(b)"], [2, 4, 6])

    def test_missing_file(self):
        with self.assertRaises(spice.SimulationError):
            spice.read_table("/nonexistent/data.txt", 1)

    def test_garbled_value(self):
        name = self.write("time v(a)\n0 1\n1e-9 nan\n2e-9 x\n")
        with self.assertRaises(spice.SimulationError):
            spice.read_table(name, 1)

    def test_wrong_column_count(self):
        name = self.write("time v(a)\n0 1\n1 2\n2 3\n")
        with self.assertRaises(spice.SimulationError):
            spice.read_table(name, 2)

    def test_environment_must_be_complete(self):
        with self.assertRaises(spice.SimulationError):
            spice.Environment({"SIGNOFF_HEADER": "x"})

    def test_fatal_log_lines(self):
        self.assertTrue(spice.FATAL.search("Error: no such vector v(x)"))
        self.assertTrue(spice.FATAL.search("doAnalyses: TRAN:  Timestep too small; time = 1e-9"))
        self.assertFalse(spice.FATAL.search("    lintnoi <<NAN, error = 7>>"))


if __name__ == "__main__":
    unittest.main()


class RingOutputs(unittest.TestCase):
    def test_buffered_phases_keep_every_buffer_and_drop_only_their_loads(self):
        loaded = spice.loaded_outputs().splitlines()
        bare = spice.buffered_phases().splitlines()
        buffers = [line for line in loaded if line.startswith("xbuffer")]
        self.assertEqual(len(buffers), 8)
        self.assertEqual([line for line in bare if line.startswith("xbuffer")], buffers)
        self.assertEqual([line for line in bare if line.startswith("cw_out")],
                         [line for line in loaded if line.startswith("cw_out")])
        self.assertFalse([line for line in bare if "sampler" in line or "prescaler" in line])
